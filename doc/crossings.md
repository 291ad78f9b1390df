# Crossings

Each block's shortest bench, run once at the supply, temperature and passive crossings that
the specification's five corners leave out. The five corners stay the sign-off; these runs
look for a figure that turns between them. The configuration benches/crossings.toml includes
signoff/dac.toml whole and only adds these corners (dvdd follows vdd); it is not run by CI.

Made by `make crossings` (all benches) or `make crossings BENCHES="loop startup"` (some), which
run analysis/crossings.py: one `signoff sim` a bench over every crossing, two ngspice runs at
once. The tables give the figures as printed. The row states (met, missed, not measured) are
signoff's own, quoted below each table as that bench's `signoff sim` run printed them. Linearity
runs without mismatch (`--samples 0`), so its DNL and INL are the systematic part only, and
signoff leaves out the rows that hold mismatch samples (dnl, inl, fullscale).

| crossing | MOS | avdd, dvdd (V) | temp (C) | res, cap, hbt |
|---|---|---|---|---|
| ss_hv_cold | ss | 1.32 | -40 | wcs, wcs, wcs |
| ss_hv_hot | ss | 1.32 | 85 | wcs, wcs, wcs |
| ff_lv_cold | ff | 1.08 | -40 | bcs, bcs, bcs |
| tt_lv_cold | tt | 1.08 | -40 | typ, typ, typ |
| tt_lv_hot | tt | 1.08 | 85 | typ, typ, typ |
| tt_hv_cold | tt | 1.32 | -40 | typ, typ, typ |
| tt_hv_hot | tt | 1.32 | 85 | typ, typ, typ |
| ss_fastrc_cold | ss | 1.08 | -40 | bcs, bcs, bcs |
| ss_fastrc_hot | ss | 1.08 | 85 | bcs, bcs, bcs |
| ff_slowrc_cold | ff | 1.32 | -40 | wcs, wcs, wcs |
| ff_slowrc_hot | ff | 1.08 | 85 | wcs, wcs, wcs |

## loop

Run on 2026-12-23, tree b9605b4, signoff exit 0, 0.6 minutes wall:

    signoff sim benches/crossings.toml loop --corner ss_hv_cold,ss_hv_hot,ff_lv_cold,tt_lv_cold,tt_lv_hot,tt_hv_cold,tt_hv_hot,ss_fastrc_cold,ss_fastrc_hot,ff_slowrc_cold,ff_slowrc_hot --out build/crossings/loop --samples 0 -j 2

| figure | ss_hv_cold | ss_hv_hot | ff_lv_cold | tt_lv_cold | tt_lv_hot | tt_hv_cold | tt_hv_hot | ss_fastrc_cold | ss_fastrc_hot | ff_slowrc_cold | ff_slowrc_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|
| pm_deg | 88.89 | 87.22 | 82 | 84.12 | 84.98 | 86.83 | 85.4 | 82.11 | 83.81 | 89.97 | 86.42 |
| ugf_mhz | 8.946 | 6.534 | 9.907 | 8.049 | 5.506 | 10.34 | 7.603 | 7.715 | 5.152 | 9.7 | 5.773 |
| dc_loop_gain | 3781 | 2227 | 2938 | 3080 | 1740 | 3612 | 1793 | 2948 | 1752 | 3686 | 1624 |
| irppd_ua | 230.9 | 226.4 | 280.1 | 252.7 | 247 | 253.5 | 248.7 | 279.5 | 273 | 231 | 225.6 |
| m7_vds_margin_mv | 577.5 | 529.6 | 405.9 | 373.6 | 323.3 | 612.5 | 561.5 | 305 | 246.4 | 677.5 | 393.7 |
| m4_vds_margin_mv | 182.6 | 312.6 | 158.6 | 128.3 | 190.6 | 212.2 | 344 | 105.8 | 138.2 | 231.7 | 237.1 |
| m8_vds_margin_mv | 182.4 | 312.8 | 159.3 | 128.5 | 191.5 | 212.3 | 344.7 | 105.2 | 138 | 232.3 | 239.2 |
| m4_cascode_margin_mv | 441.5 | 211.4 | 206.8 | 246.6 | 87.56 | 402.8 | 171.4 | 259.8 | 127.4 | 392.8 | 51.82 |
| m8_cascode_margin_mv | 422 | 225.1 | 249.2 | 258.8 | 129.3 | 416.1 | 215.3 | 224.2 | 117.1 | 450.5 | 142 |
| replica_cs_margin_mv | 34.49 | 32.24 | 34.63 | 33.72 | 31.34 | 35.12 | 32.52 | 38.47 | 38.32 | 30.87 | 22.63 |
| cpu_s | 5.99 | 4.04 | 5.37 | 4.16 | 3.24 | 4.7 | 3.82 | 4.72 | 4.16 | 3.7 | 3.47 |

Rows as signoff printed them: not kept for this run.

## startup

Run on 2026-12-23, tree b9605b4 with local changes, signoff exit 0, 2.3 minutes wall:

    signoff sim benches/crossings.toml startup --corner ss_hv_cold,ss_hv_hot,ff_lv_cold,tt_lv_cold,tt_lv_hot,tt_hv_cold,tt_hv_hot,ss_fastrc_cold,ss_fastrc_hot,ff_slowrc_cold,ff_slowrc_hot --out build/crossings/startup --samples 0 -j 2

| figure | ss_hv_cold | ss_hv_hot | ff_lv_cold | tt_lv_cold | tt_lv_hot | tt_hv_cold | tt_hv_hot | ss_fastrc_cold | ss_fastrc_hot | ff_slowrc_cold | ff_slowrc_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|
| settle_us | 0.08953 | 0.131 | 0.06603 | 0.08695 | 0.1294 | 0.07618 | 0.1105 | 0.08592 | 0.1151 | 0.0909 | 0.1384 |
| vref_settle_ns | 12.41 | 12.8 | 12.07 | 13 | 10.08 | 13.05 | 12.23 | 11.65 | 10.53 | 13.13 | 9.638 |
| cpu_s | 20.15 | 20.86 | 21.54 | 22.06 | 21.48 | 22.37 | 22.92 | 21.53 | 21.44 | 22.67 | 20.49 |

Rows as signoff printed them: not kept for this run.

## linearity

Run on 2026-12-23, tree b9605b4 with local changes, signoff exit 0, 0.7 minutes wall:

    signoff sim benches/crossings.toml linearity --corner ss_hv_cold,ss_hv_hot,ff_lv_cold,tt_lv_cold,tt_lv_hot,tt_hv_cold,tt_hv_hot,ss_fastrc_cold,ss_fastrc_hot,ff_slowrc_cold,ff_slowrc_hot --out build/crossings/linearity --samples 0 -j 2

| figure | ss_hv_cold | ss_hv_hot | ff_lv_cold | tt_lv_cold | tt_lv_hot | tt_hv_cold | tt_hv_hot | ss_fastrc_cold | ss_fastrc_hot | ff_slowrc_cold | ff_slowrc_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|
| fs_error_pct | 0.06211 | 0.281 | -0.03278 | -0.179 | 0.08217 | 0.1913 | 0.4446 | -0.4167 | -0.2326 | 0.3825 | 0.4966 |
| fs_ma | 3.696 | 3.633 | 4.481 | 4.036 | 3.955 | 4.063 | 3.996 | 4.453 | 4.358 | 3.709 | 3.628 |
| irppd_ua | 230.9 | 226.4 | 280.1 | 252.7 | 247 | 253.5 | 248.7 | 279.5 | 273 | 231 | 225.6 |
| dnl_lsb | 3e-05 | 0 | 2e-05 | 1e-05 | 6e-05 | 1e-05 | 2e-05 | 1e-05 | 1e-05 | 5e-05 | 4e-05 |
| inl_lsb | 2e-05 | 0 | 2e-05 | 1e-05 | 6e-05 | 1e-05 | 2e-05 | 1e-05 | 1e-05 | 5e-05 | 4e-05 |
| cs_vds_margin_mv | 43.67 | 49.6 | 41.9 | 37.94 | 43.35 | 47.19 | 55.02 | 38.29 | 42.78 | 46.09 | 43.86 |
| cas_vds_margin_mv | 373.6 | 305.6 | 235.4 | 197.8 | 130.7 | 409.1 | 338.8 | 134.3 | 62.71 | 474.9 | 196.1 |
| sw_vds_margin_mv | 353.9 | 189.1 | 240.8 | 286 | 122.1 | 306.8 | 142.4 | 350.2 | 193.3 | 244.4 | 56.41 |
| vdsat_cs_mv | 147 | 211 | 152.7 | 149.7 | 214.5 | 149.8 | 214.9 | 155.4 | 222.5 | 144.5 | 207.5 |
| vdsat_cas_mv | 97.16 | 141.3 | 103.1 | 102 | 146.7 | 99.51 | 143.9 | 102.9 | 148.2 | 98.35 | 144.7 |
| vdsat_sw_mv | 138.4 | 180.2 | 152.2 | 146.4 | 189.1 | 146.4 | 189 | 145.8 | 187.6 | 144.8 | 188.7 |
| tail_v | 0.6614 | 0.7076 | 0.533 | 0.4875 | 0.5353 | 0.7056 | 0.7526 | 0.4309 | 0.4762 | 0.7639 | 0.5921 |
| outp_low_v | 1.154 | 1.077 | 0.926 | 0.9199 | 0.8465 | 1.159 | 1.084 | 0.9269 | 0.8571 | 1.153 | 0.8372 |
| dr3_repeat_ppm | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| cpu_s | 8.6 | 2.52 | 7.75 | 6.25 | 2.47 | 7.69 | 2.39 | 7.88 | 3.93 | 6.17 | 2.22 |

Rows as signoff printed them: not kept for this run.

## driver

Run on 2026-12-23, tree 88cf3b2, signoff exit 0, 16.3 minutes wall:

    signoff sim benches/crossings.toml driver --corner ss_hv_cold,ss_hv_hot,ff_lv_cold,tt_lv_cold,tt_lv_hot,tt_hv_cold,tt_hv_hot,ss_fastrc_cold,ss_fastrc_hot,ff_slowrc_cold,ff_slowrc_hot --out build/crossings/driver --samples 0 -j 2

| figure | ss_hv_cold | ss_hv_hot | ff_lv_cold | tt_lv_cold | tt_lv_hot | tt_hv_cold | tt_hv_hot | ss_fastrc_cold | ss_fastrc_hot | ff_slowrc_cold | ff_slowrc_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|
| cas_margin_lsb_mv | 348.5 | 278.8 | 240 | 186.3 | 122.3 | 398.7 | 331.2 | 137.2 | 71.61 | 453.9 | 175.6 |
| cas_margin_msb_mv | 348.6 | 278.8 | 240.1 | 186.3 | 122.3 | 398.7 | 331.2 | 137.2 | 71.61 | 453.9 | 175.6 |
| ckb_lag_ps | 5.036 | 2.787 | 5.112 | 6.591 | 3.888 | 4.139 | 2.082 | 8.326 | 4.954 | 3.273 | 2.968 |
| clkbuf_ps | 67.56 | 71.96 | 72.21 | 85.57 | 84.16 | 59.4 | 62.07 | 100.9 | 100.8 | 51.81 | 71.12 |
| cross_pct_lsb | 92.24 | 91.16 | 92.44 | 93.2 | 91.81 | 91.18 | 90.05 | 94.18 | 92.93 | 90.72 | 91.15 |
| cross_pct_msb | 92.23 | 91.16 | 92.44 | 93.2 | 91.81 | 91.18 | 90.05 | 94.19 | 92.93 | 90.72 | 91.15 |
| d_after_ck_ps | 108.4 | 106.2 | 105.1 | 103.5 | 102.6 | 108.8 | 107.3 | 102.6 | 100.9 | 109.9 | 104.7 |
| fall_end_lsb_ps | 261.4 | 287.2 | 279.5 | 347.6 | 351.1 | 222.6 | 242.6 | 435.2 | 438.6 | 189.7 | 286.7 |
| fall_end_msb_ps | 261.4 | 287.2 | 279.5 | 347.6 | 351 | 222.6 | 242.6 | 435.3 | 438.7 | 189.7 | 286.7 |
| gate_charge_lsb_fc | 1.996 | 1.968 | 1.75 | 1.726 | 1.698 | 2.024 | 1.99 | 1.7 | 1.679 | 2.056 | 1.724 |
| gate_charge_msb_fc | 31.94 | 31.49 | 28.01 | 27.61 | 27.16 | 32.39 | 31.85 | 27.19 | 26.86 | 32.89 | 27.59 |
| gl55 | -6.854e-06 | 1.042e-05 | 2.159e-05 | 0.0005457 | 0.001458 | 2.549e-07 | 4.184e-05 | 0.04964 | 0.05482 | 4.096e-06 | 0.0002862 |
| gl65 | 1.32 | 1.32 | 1.08 | 1.08 | 1.08 | 1.32 | 1.32 | 1.098 | 1.096 | 1.32 | 1.08 |
| gm55 | -6.854e-06 | 1.042e-05 | 2.159e-05 | 0.0005457 | 0.001458 | 2.549e-07 | 4.184e-05 | 0.04964 | 0.05482 | 4.096e-06 | 0.0002862 |
| gm65 | 1.32 | 1.32 | 1.08 | 1.08 | 1.08 | 1.32 | 1.32 | 1.098 | 1.096 | 1.32 | 1.08 |
| hil | 1.32 | 1.32 | 1.08 | 1.08 | 1.08 | 1.32 | 1.32 | 1.08 | 1.08 | 1.32 | 1.08 |
| him | 1.32 | 1.32 | 1.08 | 1.08 | 1.08 | 1.32 | 1.32 | 1.08 | 1.08 | 1.32 | 1.08 |
| latch_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lol | 3.268e-07 | 1.074e-06 | 5.424e-07 | 4.8e-07 | 3.989e-06 | 1.422e-07 | 3.696e-06 | -1.753e-06 | -8.174e-06 | 2.556e-07 | 2.718e-05 |
| lom | 2.975e-07 | 6.655e-07 | 4.455e-07 | -7.453e-06 | -5.849e-06 | 1.426e-07 | 3.676e-06 | -0.0004088 | -0.0003331 | 2.559e-07 | 2.691e-05 |
| out_cmim_ff | 552.9 | 553.2 | 452.9 | 502.9 | 503.2 | 502.9 | 503.2 | 452.9 | 453.1 | 552.9 | 553.2 |
| out_node_ff | 812.2 | 828 | 717.1 | 782.6 | 781.3 | 760.9 | 762.1 | 717.8 | 718.1 | 809.9 | 817.1 |
| out_switch_ff | 243.3 | 258.9 | 246.2 | 233.6 | 234.6 | 242.1 | 241 | 249 | 249.1 | 241.1 | 246.1 |
| skew_ps | 0.005 | 0.006 | 0.006 | 0.008 | 0.008 | 0.004 | 0.004 | 0.011 | 0.01 | 0.004 | 0.006 |
| tb5 | 5.104e-09 | 5.107e-09 | 5.109e-09 | 5.123e-09 | 5.12e-09 | 5.096e-09 | 5.097e-09 | 5.14e-09 | 5.137e-09 | 5.088e-09 | 5.106e-09 |
| tc5 | 5.032e-09 | 5.032e-09 | 5.032e-09 | 5.031e-09 | 5.032e-09 | 5.032e-09 | 5.032e-09 | 5.031e-09 | 5.031e-09 | 5.033e-09 | 5.032e-09 |
| tc6 | 6.032e-09 | 6.032e-09 | 6.032e-09 | 6.031e-09 | 6.032e-09 | 6.032e-09 | 6.032e-09 | 6.031e-09 | 6.031e-09 | 6.033e-09 | 6.032e-09 |
| tck2q_lsb_ps | 191.3 | 206.2 | 198.8 | 250.1 | 247.7 | 161.5 | 171.7 | 314.5 | 312.9 | 135.1 | 198.5 |
| tck2q_msb_ps | 191.3 | 206.2 | 198.8 | 250.1 | 247.6 | 161.5 | 171.7 | 314.5 | 312.9 | 135.1 | 198.5 |
| tdl5 | 5.208e-09 | 5.21e-09 | 5.209e-09 | 5.22e-09 | 5.218e-09 | 5.2e-09 | 5.202e-09 | 5.234e-09 | 5.233e-09 | 5.194e-09 | 5.208e-09 |
| tfl5 | 5.292e-09 | 5.318e-09 | 5.31e-09 | 5.378e-09 | 5.382e-09 | 5.254e-09 | 5.274e-09 | 5.466e-09 | 5.469e-09 | 5.222e-09 | 5.318e-09 |
| tfl6 | 6.293e-09 | 6.319e-09 | 6.311e-09 | 6.379e-09 | 6.383e-09 | 6.255e-09 | 6.275e-09 | 6.466e-09 | 6.47e-09 | 6.223e-09 | 6.319e-09 |
| tfm5 | 5.292e-09 | 5.318e-09 | 5.31e-09 | 5.378e-09 | 5.382e-09 | 5.254e-09 | 5.274e-09 | 5.466e-09 | 5.469e-09 | 5.222e-09 | 5.318e-09 |
| tfm6 | 6.293e-09 | 6.319e-09 | 6.311e-09 | 6.379e-09 | 6.383e-09 | 6.255e-09 | 6.275e-09 | 6.466e-09 | 6.47e-09 | 6.223e-09 | 6.319e-09 |
| tk5 | 5.099e-09 | 5.104e-09 | 5.104e-09 | 5.117e-09 | 5.116e-09 | 5.092e-09 | 5.094e-09 | 5.132e-09 | 5.132e-09 | 5.085e-09 | 5.103e-09 |
| tk6 | 6.1e-09 | 6.104e-09 | 6.105e-09 | 6.118e-09 | 6.117e-09 | 6.092e-09 | 6.095e-09 | 6.132e-09 | 6.133e-09 | 6.085e-09 | 6.104e-09 |
| tl5 | 5.222e-09 | 5.237e-09 | 5.23e-09 | 5.28e-09 | 5.278e-09 | 5.193e-09 | 5.203e-09 | 5.344e-09 | 5.343e-09 | 5.167e-09 | 5.23e-09 |
| tl6 | 6.223e-09 | 6.238e-09 | 6.231e-09 | 6.281e-09 | 6.279e-09 | 6.194e-09 | 6.204e-09 | 6.345e-09 | 6.344e-09 | 6.168e-09 | 6.231e-09 |
| tm5 | 5.222e-09 | 5.237e-09 | 5.23e-09 | 5.28e-09 | 5.278e-09 | 5.193e-09 | 5.203e-09 | 5.344e-09 | 5.343e-09 | 5.167e-09 | 5.23e-09 |
| tm6 | 6.223e-09 | 6.238e-09 | 6.231e-09 | 6.281e-09 | 6.279e-09 | 6.194e-09 | 6.204e-09 | 6.345e-09 | 6.344e-09 | 6.168e-09 | 6.231e-09 |
| vcas_v | 0.5979 | 0.6012 | 0.4999 | 0.5481 | 0.55 | 0.5481 | 0.55 | 0.5979 | 0.6012 | 0.4999 | 0.5013 |
| vcs_v | 0.4267 | 0.3975 | 0.3491 | 0.3871 | 0.3572 | 0.3871 | 0.3572 | 0.4267 | 0.3975 | 0.3491 | 0.3189 |
| vl5 | 1.218 | 1.203 | 0.9983 | 1.007 | 0.9916 | 1.204 | 1.189 | 1.018 | 1.004 | 1.198 | 0.9845 |
| vl6 | 1.218 | 1.204 | 0.9989 | 1.007 | 0.9915 | 1.204 | 1.189 | 1.017 | 1.004 | 1.198 | 0.985 |
| vm5 | 1.218 | 1.203 | 0.9983 | 1.007 | 0.9916 | 1.204 | 1.189 | 1.018 | 1.004 | 1.198 | 0.9845 |
| vm6 | 1.218 | 1.204 | 0.9989 | 1.007 | 0.9915 | 1.204 | 1.189 | 1.017 | 1.004 | 1.198 | 0.985 |
| cpu_s | 158.9 | 168.7 | 180.6 | 177.6 | 157.2 | 154.8 | 149.6 | 166.4 | 162.8 | 152.7 | 165.1 |

Rows as signoff printed them: not kept for this run.

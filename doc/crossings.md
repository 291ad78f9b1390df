# Crossings

Each block's shortest bench, run once at the supply, temperature and passive crossings that
the specification's five corners leave out. The five corners stay the sign-off; these runs
look for a figure that turns between them. The configuration benches/crossings.toml includes
signoff/dac.toml whole and only adds these corners (dvdd follows vdd); it is not run by CI.

Made by `make crossings` (all benches) or `make crossings BENCHES="loop startup"` (some), which
run analysis/crossings.py: one `signoff sim` a bench over every crossing, two ngspice runs at
once. A figure outside a row's limit is marked **missed**. Linearity runs without mismatch
(`--samples 0`), so its DNL and INL are the systematic part only.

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

Run on 2026-12-22, tree 4a765c3 with local changes, signoff exit 0, 0.6 minutes wall:

    signoff sim benches/crossings.toml loop --corner ss_hv_cold,ss_hv_hot,ff_lv_cold,tt_lv_cold,tt_lv_hot,tt_hv_cold,tt_hv_hot,ss_fastrc_cold,ss_fastrc_hot,ff_slowrc_cold,ff_slowrc_hot --out /work/main/build/crossings/loop --samples 0 -j 2

| figure | limit | ss_hv_cold | ss_hv_hot | ff_lv_cold | tt_lv_cold | tt_lv_hot | tt_hv_cold | tt_hv_hot | ss_fastrc_cold | ss_fastrc_hot | ff_slowrc_cold | ff_slowrc_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| pm_deg | >= 55 | 88.89 | 87.22 | 82 | 84.11 | 84.98 | 86.83 | 85.4 | 82.11 | 83.81 | 89.97 | 86.42 |
| ugf_mhz |  | 8.947 | 6.534 | 9.907 | 8.049 | 5.506 | 10.34 | 7.603 | 7.715 | 5.152 | 9.7 | 5.774 |
| dc_loop_gain |  | 3781 | 2227 | 2938 | 3080 | 1740 | 3612 | 1793 | 2948 | 1752 | 3686 | 1624 |
| irppd_ua |  | 230.9 | 226.4 | 280.1 | 252.7 | 247 | 253.5 | 248.7 | 279.5 | 273 | 231 | 225.6 |
| m7_vds_margin_mv |  | 577.5 | 529.6 | 405.9 | 373.6 | 323.3 | 612.5 | 561.5 | 305 | 246.4 | 677.5 | 393.7 |
| m4_vds_margin_mv |  | 182.6 | 312.6 | 158.6 | 128.3 | 190.6 | 212.2 | 344 | 105.8 | 138.2 | 231.7 | 237.1 |
| m8_vds_margin_mv |  | 182.4 | 312.8 | 159.3 | 128.5 | 191.5 | 212.3 | 344.7 | 105.2 | 138 | 232.3 | 239.2 |
| m4_cascode_margin_mv |  | 441.5 | 211.4 | 206.8 | 246.6 | 87.56 | 402.8 | 171.4 | 259.8 | 127.4 | 392.8 | 51.82 |
| m8_cascode_margin_mv |  | 422 | 225.1 | 249.2 | 258.8 | 129.3 | 416.1 | 215.3 | 224.2 | 117.1 | 450.5 | 142 |
| replica_cs_margin_mv |  | 34.49 | 32.24 | 34.63 | 33.72 | 31.34 | 35.12 | 32.52 | 38.47 | 38.32 | 30.87 | 22.63 |
| cpu_s |  | 9.32 | 5.2 | 6.18 | 6.41 | 5.89 | 6.72 | 4.56 | 6.22 | 4.86 | 4.14 | 3.75 |

## startup

Run on 2026-12-22, tree 4a765c3 with local changes, signoff exit 0, 2.6 minutes wall:

    signoff sim benches/crossings.toml startup --corner ss_hv_cold,ss_hv_hot,ff_lv_cold,tt_lv_cold,tt_lv_hot,tt_hv_cold,tt_hv_hot,ss_fastrc_cold,ss_fastrc_hot,ff_slowrc_cold,ff_slowrc_hot --out /work/main/build/crossings/startup --samples 0 -j 2

| figure | limit | ss_hv_cold | ss_hv_hot | ff_lv_cold | tt_lv_cold | tt_lv_hot | tt_hv_cold | tt_hv_hot | ss_fastrc_cold | ss_fastrc_hot | ff_slowrc_cold | ff_slowrc_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| settle_us | <= 2 | 0.09109 | 0.131 | 0.0657 | 0.08926 | 0.1244 | 0.07589 | 0.106 | 0.0823 | 0.1151 | 0.0859 | 0.1334 |
| vref_settle_ns |  | 13.3 | 12.8 | 11.91 | 10.57 | 10.08 | 12.88 | 12.54 | 13.1 | 10.53 | 13.13 | 9.637 |
| cpu_s |  | 27.67 | 24.53 | 26.71 | 24.92 | 30.36 | 25.69 | 24.36 | 23.21 | 25.84 | 24.13 | 20.54 |

## linearity

Run on 2026-12-23, tree 2452c4b with local changes, signoff exit 0, 5.4 minutes wall:

    signoff sim benches/crossings.toml linearity --corner ss_hv_cold,ss_hv_hot,ff_lv_cold,tt_lv_cold,tt_lv_hot,tt_hv_cold,tt_hv_hot,ss_fastrc_cold,ss_fastrc_hot,ff_slowrc_cold,ff_slowrc_hot --out build/crossings/linearity --samples 0 -j 2

| figure | limit | ss_hv_cold | ss_hv_hot | ff_lv_cold | tt_lv_cold | tt_lv_hot | tt_hv_cold | tt_hv_hot | ss_fastrc_cold | ss_fastrc_hot | ff_slowrc_cold | ff_slowrc_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fs_error_pct | -3 to 3 | 0.06211 | 0.281 | -0.03278 | -0.179 | 0.08217 | 0.1913 | 0.4446 | -0.4167 | -0.2326 | 0.3825 | 0.4966 |
| fs_ma |  | 3.696 | 3.633 | 4.481 | 4.036 | 3.955 | 4.063 | 3.996 | 4.453 | 4.358 | 3.709 | 3.628 |
| irppd_ua |  | 230.9 | 226.4 | 280.1 | 252.7 | 247 | 253.5 | 248.7 | 279.5 | 273 | 231 | 225.6 |
| dnl_lsb | <= 0.5 | 0.0001 | 0.00024 | 0.00013 | 8e-05 | 0.00022 | 0.00015 | 0.00023 | 8e-05 | 0.00028 | 9e-05 | 0.00017 |
| inl_lsb | <= 0.75 | 0.0001 | 0.00022 | 0.00012 | 8e-05 | 0.0002 | 0.00014 | 0.00021 | 7e-05 | 0.00026 | 8e-05 | 0.00016 |
| cs_vds_margin_mv |  | 43.67 | 49.6 | 41.9 | 37.94 | 43.35 | 47.19 | 55.02 | 38.29 | 42.78 | 46.09 | 43.86 |
| cas_vds_margin_mv |  | 373.6 | 305.6 | 235.4 | 197.8 | 130.7 | 409.1 | 338.8 | 134.3 | 62.71 | 474.9 | 196.1 |
| sw_vds_margin_mv |  | 353.9 | 189.1 | 240.8 | 286 | 122.1 | 306.8 | 142.4 | 350.2 | 193.3 | 244.4 | 56.41 |
| vdsat_cs_mv |  | 147 | 211 | 152.7 | 149.7 | 214.5 | 149.8 | 214.9 | 155.4 | 222.5 | 144.5 | 207.5 |
| vdsat_cas_mv |  | 97.16 | 141.3 | 103.1 | 102 | 146.7 | 99.51 | 143.9 | 102.9 | 148.2 | 98.35 | 144.7 |
| vdsat_sw_mv |  | 138.4 | 180.2 | 152.2 | 146.4 | 189.1 | 146.4 | 189 | 145.8 | 187.6 | 144.8 | 188.7 |
| tail_v |  | 0.6614 | 0.7076 | 0.533 | 0.4875 | 0.5353 | 0.7056 | 0.7526 | 0.4309 | 0.4762 | 0.7639 | 0.5921 |
| outp_low_v |  | 1.154 | 1.077 | 0.926 | 0.9199 | 0.8465 | 1.159 | 1.084 | 0.9269 | 0.8571 | 1.153 | 0.8372 |
| dr3_repeat_ppm |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| cpu_s |  | 90.06 | 56.02 | 72.16 | 52.24 | 8.85 | 63.15 | 6.24 | 67.31 | 8.35 | 46.52 | 7.04 |

## driver

Run on 2026-12-23, tree 2452c4b with local changes, signoff exit 0, 16.3 minutes wall:

    signoff sim benches/crossings.toml driver --corner ss_hv_cold,ss_hv_hot,ff_lv_cold,tt_lv_cold,tt_lv_hot,tt_hv_cold,tt_hv_hot,ss_fastrc_cold,ss_fastrc_hot,ff_slowrc_cold,ff_slowrc_hot --out build/crossings/driver --samples 0 -j 2

| figure | limit | ss_hv_cold | ss_hv_hot | ff_lv_cold | tt_lv_cold | tt_lv_hot | tt_hv_cold | tt_hv_hot | ss_fastrc_cold | ss_fastrc_hot | ff_slowrc_cold | ff_slowrc_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cas_margin_lsb_mv |  | 334 | 262.6 | 226.7 | 156.9 | 93.13 | 380.7 | 310 | 105.2 | 31.69 | 439.2 | 154.3 |
| cas_margin_msb_mv |  | 334 | 262.6 | 226.8 | 156.9 | 93.13 | 380.7 | 310 | 105.2 | 31.69 | 439.2 | 154.3 |
| ckb_lag_ps |  | 2.661 | -0.09 | 1.922 | 3.734 | 0.627 | 1.715 | -0.85 | 5.614 | 1.939 | 0.578 | -0.773 |
| clkbuf_ps |  | 62.12 | 65.77 | 66.71 | 78.82 | 77.08 | 54.67 | 56.82 | 92.76 | 92.07 | 47.84 | 65.41 |
| cross_pct_lsb |  | 87 | 85.47 | 87.07 | 88.2 | 86.26 | 85.55 | 84.02 | 89.65 | 87.8 | 84.82 | 85.42 |
| cross_pct_msb |  | 87 | 85.47 | 87.07 | 88.2 | 86.26 | 85.55 | 84.02 | 89.65 | 87.8 | 84.82 | 85.42 |
| d_after_ck_ps |  | 113.8 | 112.4 | 110.6 | 110.2 | 109.7 | 113.5 | 112.5 | 110.7 | 109.6 | 113.8 | 110.4 |
| fall_end_lsb_ps |  | 244.8 | 269.3 | 260.3 | 326 | 330.2 | 208.3 | 227.5 | 410 | 413.9 | 176.9 | 267.6 |
| fall_end_msb_ps |  | 244.8 | 269.3 | 260.3 | 326 | 330.2 | 208.3 | 227.5 | 410 | 413.9 | 176.9 | 267.6 |
| gate_charge_lsb_fc |  | 1.892 | 1.853 | 1.657 | 1.647 | 1.606 | 1.91 | 1.867 | 1.634 | 1.599 | 1.932 | 1.623 |
| gate_charge_msb_fc |  | 30.27 | 29.65 | 26.51 | 26.36 | 25.69 | 30.56 | 29.87 | 26.14 | 25.58 | 30.92 | 25.97 |
| gl55 |  | 7.135e-06 | 3.627e-05 | 1.912e-05 | 0.000156 | 0.0004185 | 4.791e-06 | 2.077e-05 | 0.01311 | 0.01857 | 3.306e-06 | 0.0001032 |
| gl65 |  | 1.32 | 1.32 | 1.08 | 1.08 | 1.08 | 1.32 | 1.32 | 1.086 | 1.089 | 1.32 | 1.08 |
| gm55 |  | 7.135e-06 | 3.627e-05 | 1.912e-05 | 0.000156 | 0.0004185 | 4.791e-06 | 2.077e-05 | 0.01311 | 0.01857 | 3.306e-06 | 0.0001032 |
| gm65 |  | 1.32 | 1.32 | 1.08 | 1.08 | 1.08 | 1.32 | 1.32 | 1.086 | 1.089 | 1.32 | 1.08 |
| hil |  | 1.32 | 1.32 | 1.08 | 1.08 | 1.08 | 1.32 | 1.32 | 1.08 | 1.08 | 1.32 | 1.08 |
| him |  | 1.32 | 1.32 | 1.08 | 1.08 | 1.08 | 1.32 | 1.32 | 1.08 | 1.08 | 1.32 | 1.08 |
| latch_errors |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lol |  | 1.902e-08 | 2.866e-07 | 1.206e-07 | 7.495e-07 | 2.182e-06 | 1.179e-07 | 1.459e-06 | 7.898e-07 | 3.563e-07 | 1.809e-07 | 1.369e-05 |
| lom |  | 3.92e-08 | 3.201e-07 | 1.255e-07 | 9.889e-08 | 6.763e-07 | 1.234e-07 | 1.47e-06 | -0.0001481 | -0.0001458 | 1.825e-07 | 1.367e-05 |
| out_cmim_ff |  | 552.9 | 553.2 | 452.9 | 502.9 | 503.2 | 502.9 | 503.2 | 452.9 | 453.1 | 552.9 | 553.2 |
| out_node_ff |  | 830.4 | 827.1 | 732.5 | 766.8 | 767.5 | 762 | 761.6 | 717.5 | 717.6 | 811.3 | 816.9 |
| out_switch_ff |  | 227 | 258.1 | 263.6 | 248 | 248.4 | 243.2 | 242.6 | 248.6 | 248.6 | 240.1 | 247.8 |
| skew_ps | <= 10 | 0.005 | 0.005 | 0.007 | 0.009 | 0.009 | 0.004 | 0.004 | 0.014 | 0.012 | 0.004 | 0.006 |
| tb5 |  | 5.096e-09 | 5.097e-09 | 5.101e-09 | 5.114e-09 | 5.109e-09 | 5.089e-09 | 5.088e-09 | 5.129e-09 | 5.125e-09 | 5.081e-09 | 5.097e-09 |
| tc5 |  | 5.032e-09 | 5.032e-09 | 5.032e-09 | 5.031e-09 | 5.032e-09 | 5.032e-09 | 5.032e-09 | 5.031e-09 | 5.031e-09 | 5.033e-09 | 5.032e-09 |
| tc6 |  | 6.032e-09 | 6.032e-09 | 6.032e-09 | 6.031e-09 | 6.032e-09 | 6.032e-09 | 6.032e-09 | 6.031e-09 | 6.031e-09 | 6.033e-09 | 6.032e-09 |
| tck2q_lsb_ps |  | 187.2 | 202.4 | 193 | 244.9 | 243.4 | 157.6 | 168.2 | 310.3 | 309.4 | 131.1 | 193.6 |
| tck2q_msb_ps |  | 187.2 | 202.4 | 193 | 244.9 | 243.4 | 157.6 | 168.2 | 310.3 | 309.4 | 131.1 | 193.6 |
| tdl5 |  | 5.208e-09 | 5.21e-09 | 5.209e-09 | 5.22e-09 | 5.218e-09 | 5.2e-09 | 5.202e-09 | 5.234e-09 | 5.233e-09 | 5.194e-09 | 5.208e-09 |
| tfl5 |  | 5.276e-09 | 5.3e-09 | 5.291e-09 | 5.356e-09 | 5.361e-09 | 5.24e-09 | 5.259e-09 | 5.44e-09 | 5.444e-09 | 5.209e-09 | 5.299e-09 |
| tfl6 |  | 6.276e-09 | 6.301e-09 | 6.292e-09 | 6.357e-09 | 6.362e-09 | 6.24e-09 | 6.26e-09 | 6.441e-09 | 6.445e-09 | 6.21e-09 | 6.3e-09 |
| tfm5 |  | 5.276e-09 | 5.3e-09 | 5.291e-09 | 5.356e-09 | 5.361e-09 | 5.24e-09 | 5.259e-09 | 5.44e-09 | 5.444e-09 | 5.209e-09 | 5.299e-09 |
| tfm6 |  | 6.276e-09 | 6.301e-09 | 6.292e-09 | 6.357e-09 | 6.362e-09 | 6.24e-09 | 6.26e-09 | 6.441e-09 | 6.445e-09 | 6.21e-09 | 6.3e-09 |
| tk5 |  | 5.094e-09 | 5.098e-09 | 5.099e-09 | 5.11e-09 | 5.109e-09 | 5.087e-09 | 5.089e-09 | 5.123e-09 | 5.123e-09 | 5.081e-09 | 5.098e-09 |
| tk6 |  | 6.094e-09 | 6.098e-09 | 6.099e-09 | 6.111e-09 | 6.109e-09 | 6.087e-09 | 6.09e-09 | 6.124e-09 | 6.124e-09 | 6.081e-09 | 6.098e-09 |
| tl5 |  | 5.218e-09 | 5.233e-09 | 5.224e-09 | 5.275e-09 | 5.274e-09 | 5.189e-09 | 5.2e-09 | 5.34e-09 | 5.339e-09 | 5.163e-09 | 5.225e-09 |
| tl6 |  | 6.219e-09 | 6.234e-09 | 6.225e-09 | 6.276e-09 | 6.275e-09 | 6.19e-09 | 6.201e-09 | 6.341e-09 | 6.34e-09 | 6.164e-09 | 6.226e-09 |
| tm5 |  | 5.218e-09 | 5.233e-09 | 5.224e-09 | 5.275e-09 | 5.274e-09 | 5.189e-09 | 5.2e-09 | 5.34e-09 | 5.339e-09 | 5.163e-09 | 5.225e-09 |
| tm6 |  | 6.219e-09 | 6.234e-09 | 6.225e-09 | 6.276e-09 | 6.275e-09 | 6.19e-09 | 6.201e-09 | 6.341e-09 | 6.34e-09 | 6.164e-09 | 6.226e-09 |
| vcas_v |  | 0.5979 | 0.6012 | 0.4999 | 0.5481 | 0.55 | 0.5481 | 0.55 | 0.5979 | 0.6012 | 0.4999 | 0.5013 |
| vcs_v |  | 0.4267 | 0.3975 | 0.3491 | 0.3871 | 0.3572 | 0.3871 | 0.3572 | 0.4267 | 0.3975 | 0.3491 | 0.3189 |
| vl5 |  | 1.148 | 1.128 | 0.9404 | 0.9526 | 0.9317 | 1.129 | 1.109 | 0.9683 | 0.9484 | 1.12 | 0.9225 |
| vl6 |  | 1.149 | 1.128 | 0.9405 | 0.9525 | 0.9316 | 1.129 | 1.109 | 0.9682 | 0.9483 | 1.12 | 0.9226 |
| vm5 |  | 1.148 | 1.128 | 0.9404 | 0.9526 | 0.9317 | 1.129 | 1.109 | 0.9683 | 0.9484 | 1.12 | 0.9225 |
| vm6 |  | 1.149 | 1.128 | 0.9405 | 0.9525 | 0.9316 | 1.129 | 1.109 | 0.9682 | 0.9483 | 1.12 | 0.9226 |
| cpu_s |  | 137.7 | 139.3 | 141.2 | 142.4 | 159.1 | 160.5 | 137.6 | 144.3 | 140.3 | 131.8 | 145.8 |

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

Run on 2026-12-22, tree 4a765c3 with local changes, signoff exit 0, 13.8 minutes wall:

    signoff sim benches/crossings.toml linearity --corner ss_hv_cold,ss_hv_hot,ff_lv_cold,tt_lv_cold,tt_lv_hot,tt_hv_cold,tt_hv_hot,ss_fastrc_cold,ss_fastrc_hot,ff_slowrc_cold,ff_slowrc_hot --out /tmp/c_cross/linearity --samples 0 -j 1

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
| cpu_s |  | 83.04 | 184.3 | 73.7 | 71.36 | 38.21 | 60.65 | 54.93 | 72.13 | 58.72 | 68.26 | 52.47 |

## driver

Not run yet.

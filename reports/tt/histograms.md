# IRTEB histograms at tt, made by `tclsh irteb.tcl study`

Counted from errors.txt beside this file by lib/histogram.tcl. A bound on the wrong side of the real delay is a nonlinearity finding.

Signed error of the wire delay against the real stage (ps), estimate less real, over 536 pins, edges and input slews.

| Error (ps) | Elmore | single-pole (typ) | original lower bound | original upper bound | tightened lower bound | tightened upper bound | OpenSTA |
|---|---:|---:|---:|---:|---:|---:|---:|
| below -20 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| -20 to -10 | 0 | 0 | 44 | 0 | 36 | 0 | 0 |
| -10 to -5 | 0 | 0 | 16 | 0 | 24 | 0 | 0 |
| -5 to -2 | 0 | 0 | 166 | 0 | 102 | 0 | 18 |
| -2 to -1 | 0 | 0 | 232 | 0 | 154 | 0 | 20 |
| -1 to -0.5 | 0 | 8 | 68 | 0 | 152 | 0 | 18 |
| -0.5 to -0.2 | 34 | 28 | 10 | 0 | 44 | 0 | 44 |
| -0.2 to 0 | 433 | 431 | 0 | 0 | 24 | 0 | 274 |
| 0 to 0.2 | 69 | 69 | 0 | 0 | 0 | 22 | 78 |
| 0.2 to 0.5 | 0 | 0 | 0 | 0 | 0 | 32 | 8 |
| 0.5 to 1 | 0 | 0 | 0 | 30 | 0 | 110 | 8 |
| 1 to 2 | 0 | 0 | 0 | 84 | 0 | 136 | 12 |
| 2 to 5 | 0 | 0 | 0 | 348 | 0 | 162 | 40 |
| 5 to 10 | 0 | 0 | 0 | 28 | 0 | 38 | 16 |
| 10 to 20 | 0 | 0 | 0 | 44 | 0 | 36 | 0 |
| 20 and above | 0 | 0 | 0 | 2 | 0 | 0 | 0 |

Signed error of the wire delay against the real stage (%), estimate less real, over 536 pins, edges and input slews.

| Error (%) | Elmore | single-pole (typ) | original lower bound | original upper bound | tightened lower bound | tightened upper bound | OpenSTA |
|---|---:|---:|---:|---:|---:|---:|---:|
| below -100 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| -100 to -50 | 0 | 0 | 298 | 0 | 58 | 0 | 0 |
| -50 to -20 | 0 | 0 | 234 | 0 | 443 | 0 | 0 |
| -20 to -10 | 0 | 0 | 4 | 0 | 35 | 0 | 4 |
| -10 to -5 | 0 | 0 | 0 | 0 | 0 | 0 | 112 |
| -5 to -2 | 34 | 34 | 0 | 0 | 0 | 0 | 92 |
| -2 to -1 | 88 | 96 | 0 | 0 | 0 | 0 | 33 |
| -1 to 0 | 345 | 337 | 0 | 0 | 0 | 0 | 133 |
| 0 to 1 | 53 | 53 | 0 | 0 | 0 | 0 | 64 |
| 1 to 2 | 12 | 12 | 0 | 0 | 0 | 0 | 4 |
| 2 to 5 | 4 | 4 | 0 | 0 | 0 | 0 | 12 |
| 5 to 10 | 0 | 0 | 0 | 0 | 0 | 0 | 8 |
| 10 to 20 | 0 | 0 | 0 | 2 | 0 | 37 | 10 |
| 20 to 50 | 0 | 0 | 0 | 136 | 0 | 295 | 32 |
| 50 to 100 | 0 | 0 | 0 | 211 | 0 | 192 | 32 |
| 100 and above | 0 | 0 | 0 | 187 | 0 | 12 | 0 |

| Method | Median (ps) | Worst (ps) | Median (%) | Worst (%) | Wrong side of the real delay |
|---|---:|---:|---:|---:|---:|
| Elmore | -0.021 | -0.296 | -0.59 | 2.99 | - |
| single-pole (typ) | -0.021 | -0.642 | -0.61 | 2.99 | - |
| original lower bound | -1.859 | -14.824 | -54.72 | -92.20 | 0 |
| original upper bound | 3.003 | 20.208 | 80.34 | 248.75 | 0 |
| tightened lower bound | -1.391 | -13.547 | -37.83 | -69.35 | 0 |
| tightened upper bound | 1.702 | 19.716 | 46.24 | 124.52 | 0 |
| OpenSTA | -0.019 | 5.490 | -0.84 | 81.35 | - |

Plots: hist_elmore_ps.png, hist_elmore_pct.png, hist_single_ps.png, hist_single_pct.png, hist_min_original_ps.png, hist_min_original_pct.png, hist_max_original_ps.png, hist_max_original_pct.png, hist_min_ps.png, hist_min_pct.png, hist_max_ps.png, hist_max_pct.png, hist_sta_ps.png, hist_sta_pct.png.


# IRTEB histograms at tt, made by `tclsh irteb.tcl study`

Counted from errors.txt beside this file by lib/histogram.tcl. A bound on the wrong side of the real delay is a nonlinearity finding.

Signed error of the wire delay against the real stage (ps), estimate less real, over 436 pins, edges and input slews.

| Error (ps) | Elmore | single-pole (typ) | original lower bound | original upper bound | tightened lower bound | tightened upper bound | OpenSTA |
|---|---:|---:|---:|---:|---:|---:|---:|
| below -20 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| -20 to -10 | 0 | 0 | 44 | 0 | 36 | 0 | 0 |
| -10 to -5 | 0 | 0 | 16 | 0 | 24 | 0 | 0 |
| -5 to -2 | 0 | 0 | 82 | 0 | 18 | 0 | 18 |
| -2 to -1 | 0 | 0 | 216 | 0 | 138 | 0 | 20 |
| -1 to -0.5 | 0 | 8 | 68 | 0 | 152 | 0 | 18 |
| -0.5 to -0.2 | 34 | 28 | 10 | 0 | 44 | 0 | 40 |
| -0.2 to 0 | 367 | 365 | 0 | 0 | 24 | 0 | 270 |
| 0 to 0.2 | 35 | 35 | 0 | 0 | 0 | 22 | 70 |
| 0.2 to 0.5 | 0 | 0 | 0 | 0 | 0 | 32 | 0 |
| 0.5 to 1 | 0 | 0 | 0 | 30 | 0 | 110 | 0 |
| 1 to 2 | 0 | 0 | 0 | 84 | 0 | 136 | 0 |
| 2 to 5 | 0 | 0 | 0 | 262 | 0 | 76 | 0 |
| 5 to 10 | 0 | 0 | 0 | 14 | 0 | 24 | 0 |
| 10 to 20 | 0 | 0 | 0 | 44 | 0 | 36 | 0 |
| 20 and above | 0 | 0 | 0 | 2 | 0 | 0 | 0 |

Signed error of the wire delay against the real stage (%), estimate less real, over 436 pins, edges and input slews.

| Error (%) | Elmore | single-pole (typ) | original lower bound | original upper bound | tightened lower bound | tightened upper bound | OpenSTA |
|---|---:|---:|---:|---:|---:|---:|---:|
| below -100 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| -100 to -50 | 0 | 0 | 276 | 0 | 36 | 0 | 0 |
| -50 to -20 | 0 | 0 | 156 | 0 | 365 | 0 | 0 |
| -20 to -10 | 0 | 0 | 4 | 0 | 35 | 0 | 4 |
| -10 to -5 | 0 | 0 | 0 | 0 | 0 | 0 | 112 |
| -5 to -2 | 34 | 34 | 0 | 0 | 0 | 0 | 88 |
| -2 to -1 | 88 | 96 | 0 | 0 | 0 | 0 | 31 |
| -1 to 0 | 279 | 271 | 0 | 0 | 0 | 0 | 131 |
| 0 to 1 | 19 | 19 | 0 | 0 | 0 | 0 | 62 |
| 1 to 2 | 12 | 12 | 0 | 0 | 0 | 0 | 4 |
| 2 to 5 | 4 | 4 | 0 | 0 | 0 | 0 | 4 |
| 5 to 10 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 10 to 20 | 0 | 0 | 0 | 2 | 0 | 37 | 0 |
| 20 to 50 | 0 | 0 | 0 | 96 | 0 | 255 | 0 |
| 50 to 100 | 0 | 0 | 0 | 151 | 0 | 132 | 0 |
| 100 and above | 0 | 0 | 0 | 187 | 0 | 12 | 0 |

| Method | Median (ps) | Worst (ps) | Median (%) | Worst (%) | Wrong side of the real delay |
|---|---:|---:|---:|---:|---:|
| Elmore | -0.017 | -0.296 | -0.59 | 2.99 | - |
| single-pole (typ) | -0.017 | -0.642 | -0.61 | 2.99 | - |
| original lower bound | -1.697 | -14.824 | -57.82 | -92.20 | 0 |
| original upper bound | 2.878 | 20.208 | 86.05 | 248.75 | 0 |
| tightened lower bound | -0.977 | -13.547 | -36.62 | -69.35 | 0 |
| tightened upper bound | 1.173 | 19.716 | 44.85 | 124.52 | 0 |
| OpenSTA | -0.042 | -3.225 | -1.69 | -10.65 | - |

Plots: hist_elmore_ps.png, hist_elmore_pct.png, hist_single_ps.png, hist_single_pct.png, hist_min_original_ps.png, hist_min_original_pct.png, hist_max_original_ps.png, hist_max_original_pct.png, hist_min_ps.png, hist_min_pct.png, hist_max_ps.png, hist_max_pct.png, hist_sta_ps.png, hist_sta_pct.png.


# Accuracy per cell

Written by bin/betherm accuracy from build/signoff/betherm after `signoff run signoff/betherm.toml`.
The kit median is over the entries that signoff compared with the kit's tables at typ_1p20V_25C. The worst arc error is
over every delay and slew item of signoff's arcs check at all corners, against the slowest side state.

| Cell | Kit entries | Kit median error | Arc items | Worst arc error | Item |
|---|---|---|---|---|---|
| sg13g2_a21oi_1 | 1452 | 4.17% | 96 | 1.96% (-7.21 ps) | typ_1p20V_60C/delay/B1-Y/fall/between |
| sg13g2_buf_8 | 360 | 9.04% | 32 | 1.88% (-1.07 ps) | typ_1p20V_60C/slew/A-X/fall/between |
| sg13g2_dfrbp_1 | 672 | 2.73% | 96 | 3.69% (+10.18 ps) | typ_1p20V_m40C/delay/RESET_B-Q/fall/between |
| sg13g2_inv_1 | 360 | 5.30% | 32 | 2.23% (-16.33 ps) | typ_1p20V_25C/slew/A-Y/fall/between |
| sg13g2_mux2_1 | 1600 | 1.80% | 160 | 2.59% (-1.90 ps) | typ_1p20V_60C/slew/S-X/fall/between |
| sg13g2_nand2_1 | 640 | 4.94% | 64 | 2.25% (-2.02 ps) | typ_1p20V_25C/delay/A-Y/fall/between |
| sg13g2_nor3_2 | 2184 | 4.84% | 96 | 1.63% (-2.49 ps) | typ_1p20V_60C/delay/C-Y/rise/between |
| sg13g2_xor2_1 | 2160 | 1.79% | 192 | 3.14% (+2.29 ps) | typ_1p20V_125C/slew/B-X/rise/between |
| all | 9428 | 3.11% | | | |

The worst delay or slew item of each cell at each corner, against ngspice:

| Cell | typ_1p20V_m40C | typ_1p20V_25C | typ_1p20V_125C | typ_1p20V_60C |
|---|---|---|---|---|
| sg13g2_a21oi_1 | 1.42% (-8.45 ps) | 1.64% (+3.43 ps) | 0.65% (-1.37 ps) | 1.96% (-7.21 ps) |
| sg13g2_buf_8 | 0.50% (-1.79 ps) | 0.91% (-1.06 ps) | 0.58% (-1.65 ps) | 1.88% (-1.07 ps) |
| sg13g2_dfrbp_1 | 3.69% (+10.18 ps) | 1.63% (+9.74 ps) | 2.21% (+8.97 ps) | 1.99% (+8.03 ps) |
| sg13g2_inv_1 | 1.32% (-7.03 ps) | 2.23% (-16.33 ps) | 0.72% (-0.21 ps) | 1.53% (-2.32 ps) |
| sg13g2_mux2_1 | 1.87% (-6.00 ps) | 1.33% (-6.41 ps) | 2.51% (-1.95 ps) | 2.59% (-1.90 ps) |
| sg13g2_nand2_1 | 1.89% (+6.79 ps) | 2.25% (-2.02 ps) | 1.23% (-1.68 ps) | 1.05% (-9.95 ps) |
| sg13g2_nor3_2 | 1.05% (-2.90 ps) | 0.94% (-1.71 ps) | 0.93% (-0.48 ps) | 1.63% (-2.49 ps) |
| sg13g2_xor2_1 | 1.73% (-4.61 ps) | 2.07% (-8.65 ps) | 3.14% (+2.29 ps) | 1.16% (-3.72 ps) |

signoff's kit median of constraints at typ_1p20V_25C, kit_median_error_typ_1p20V_25C_constraints_pct, is 5.51%.

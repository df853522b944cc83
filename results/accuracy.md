# Accuracy per cell

Written by bin/betherm accuracy from build/signoff/betherm after `signoff run signoff/betherm.toml`.
The kit median is over the entries that signoff compared with the kit's tables at typ_1p20V_25C. The worst arc error is
over every delay and slew item of signoff's arcs check at all corners, against the slowest side state.

| Cell | Kit entries | Kit median error | Arc items | Worst arc error | Item |
|---|---|---|---|---|---|
| sg13g2_a21oi_1 | 1080 | 3.45% | 72 | 2.25% (-9.11 ps) | typ_1p20V_25C/slew/A1-Y/fall/between |
| sg13g2_buf_8 | 360 | 9.04% | 24 | 0.91% (-1.06 ps) | typ_1p20V_25C/delay/A-X/rise/between |
| sg13g2_dfrbp_1 | 672 | 2.73% | 72 | 3.69% (+10.18 ps) | typ_1p20V_m40C/delay/RESET_B-Q/fall/between |
| sg13g2_inv_1 | 320 | 5.18% | 24 | 3.01% (-8.80 ps) | typ_1p20V_125C/delay/A-Y/rise/between |
| sg13g2_mux2_1 | 1600 | 1.80% | 120 | 2.50% (-1.94 ps) | typ_1p20V_125C/slew/S-X/fall/between |
| sg13g2_nand2_1 | 640 | 4.94% | 48 | 2.25% (-2.02 ps) | typ_1p20V_25C/delay/A-Y/fall/between |
| sg13g2_nor3_2 | 1200 | 4.42% | 72 | 3.50% (-4.41 ps) | typ_1p20V_125C/delay/C-Y/fall/between |
| sg13g2_xor2_1 | 2160 | 1.79% | 144 | 3.14% (+2.29 ps) | typ_1p20V_125C/slew/B-X/rise/between |
| all | 8032 | 2.73% | | | |

signoff's kit median of constraints at typ_1p20V_25C, kit_median_error_typ_1p20V_25C_constraints_pct, is 4.87%.

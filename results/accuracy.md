# Accuracy per cell

Written by bin/betherm accuracy from build/signoff/betherm after `signoff run signoff/betherm.toml`.
The kit median is over the entries that signoff compared with the kit's tables at typ_1p20V_25C. The worst arc error is
over every delay and slew item of signoff's arcs check at all corners, against the slowest side state.

| Cell | Kit entries | Kit median error | Arc items | Worst arc error | Item |
|---|---|---|---|---|---|
| sg13g2_buf_8 | 288 | 8.65% | 24 | 1.60% (-2.07 ps) | typ_1p20V_25C/delay/A-X/rise/between |
| sg13g2_dfrbp_1 | 504 | 2.47% | 72 | 3.16% (+11.17 ps) | typ_1p20V_m40C/delay/RESET_B-Q/fall/between |
| sg13g2_inv_1 | 320 | 5.18% | 24 | 3.01% (-8.80 ps) | typ_1p20V_125C/delay/A-Y/rise/between |
| sg13g2_nand2_1 | 640 | 4.94% | 48 | 2.25% (-2.02 ps) | typ_1p20V_25C/delay/A-Y/fall/between |
| sg13g2_nor3_2 | 1200 | 4.42% | 72 | 3.50% (-4.41 ps) | typ_1p20V_125C/delay/C-Y/fall/between |
| sg13g2_xor2_1 | 1944 | 1.59% | 144 | 3.14% (+2.29 ps) | typ_1p20V_125C/slew/B-X/rise/between |
| all | 4896 | 3.12% | | | |

signoff's kit median of constraints at typ_1p20V_25C, kit_median_error_typ_1p20V_25C_constraints_pct, is 4.95%.

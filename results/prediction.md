# Prediction across the range

Written by `bin/betherm reference -report` at the end of `make full`, from the direct reference runs in build/reference/ and the predicted tables in build/tables/. Each predicted library is held entry by entry against direct ngspice runs at its own temperature, with the decks and measurements of characterisation. Energy is run on the first, middle and last slew rows of each cell's index over every load. doc/method.md, section "Prediction", gives the form and the bench.

| Figure | Bound |
|---|---|
| Leakage | 5% of the direct value |
| max_capacitance | 5% of the direct value |
| Pin capacitance | 5% of the direct value |
| Internal energy | 5% of the direct value or 1.134 fJ, whichever is larger |
| Constraints | 5% of the direct value or 2 ps, whichever is larger |

A library marked extrapolated lies outside the rated -40 to 125 C. For a figure with a floor, the last column counts the entries that 5% of the direct value alone would not allow. The quadratic columns give the same comparison for a plain quadratic in T through the same entry of the three anchors, with the leakage and max_capacitance read the same way from it. A cell whose quadratic gives a leakage or capacitance at or below zero, or no max_capacitance, has no usable value and is counted apart.

## Leakage

| Library | Worst error | Cell and entry | Beyond the bound | Quadratic worst | Quadratic beyond |
|---|---|---|---|---|---|
| betherm_typ_1p20V_m20C | -0.04% | sg13g2_nor3_2 !A&!B&!C | 0 of 56 | none | 0 of 0, 8 cells with no usable value |
| betherm_typ_1p20V_60C | +0.02% | sg13g2_a21oi_1 !A1&!A2&!B1 | 0 of 56 | +212.78% | 56 of 56 |
| betherm_typ_1p20V_105C | -0.01% | sg13g2_nor3_2 !A&B&!C | 0 of 56 | +66.15% | 56 of 56 |
| betherm_typ_1p20V_m55C (extrapolated) | +0.00% | sg13g2_inv_1 !A | 0 of 56 | +1604.54% | 56 of 56 |
| betherm_typ_1p20V_150C (extrapolated) | +0.00% | sg13g2_inv_1 !A | 0 of 56 | -53.24% | 56 of 56 |
| betherm_slow_1p08V_m20C | -0.07% | sg13g2_nand2_1 A&B | 0 of 56 | none | 0 of 0, 8 cells with no usable value |
| betherm_slow_1p08V_60C | +0.10% | sg13g2_nor3_2 A&B&!C | 0 of 56 | +723.69% | 56 of 56 |
| betherm_slow_1p08V_105C | +0.02% | sg13g2_nand2_1 !A&!B | 0 of 56 | +134.04% | 56 of 56 |

## max_capacitance

| Library | Worst error | Cell and entry | Beyond the bound | Quadratic worst | Quadratic beyond |
|---|---|---|---|---|---|
| betherm_typ_1p20V_m20C | -0.25% | sg13g2_nand2_1 Y, read beyond the table | 0 of 9 | -0.17% | 0 of 9 |
| betherm_typ_1p20V_60C | +0.43% | sg13g2_nand2_1 Y | 0 of 9 | +0.27% | 0 of 9 |
| betherm_typ_1p20V_105C | +0.40% | sg13g2_nand2_1 Y | 0 of 9 | +0.22% | 0 of 9 |
| betherm_typ_1p20V_m55C (extrapolated) | +0.61% | sg13g2_nand2_1 Y, read beyond the table | 0 of 9 | +0.48% | 0 of 9 |
| betherm_typ_1p20V_150C (extrapolated) | -0.99% | sg13g2_nand2_1 Y | 0 of 9 | -0.53% | 0 of 9 |
| betherm_slow_1p08V_m20C | -0.22% | sg13g2_nand2_1 Y | 0 of 9 | -0.19% | 0 of 9 |
| betherm_slow_1p08V_60C | +0.43% | sg13g2_nand2_1 Y | 0 of 9 | +0.35% | 0 of 9 |
| betherm_slow_1p08V_105C | +0.41% | sg13g2_nand2_1 Y | 0 of 9 | +0.32% | 0 of 9 |

## Pin capacitance

| Library | Worst error | Cell and entry | Beyond the bound | Quadratic worst | Quadratic beyond |
|---|---|---|---|---|---|
| betherm_typ_1p20V_m20C | -0.02% | sg13g2_a21oi_1 A2 rise_capacitance | 0 of 36 | -0.03% | 0 of 36 |
| betherm_typ_1p20V_60C | -0.02% | sg13g2_buf_8 A rise_capacitance | 0 of 36 | +0.02% | 0 of 36 |
| betherm_typ_1p20V_105C | -0.02% | sg13g2_xor2_1 B rise_capacitance | 0 of 36 | +0.01% | 0 of 36 |
| betherm_typ_1p20V_m55C (extrapolated) | +0.05% | sg13g2_a21oi_1 A2 rise_capacitance | 0 of 36 | +0.06% | 0 of 36 |
| betherm_typ_1p20V_150C (extrapolated) | +0.06% | sg13g2_xor2_1 B rise_capacitance | 0 of 36 | +0.02% | 0 of 36 |
| betherm_slow_1p08V_m20C | +0.65% | sg13g2_dfrbp_1 RESET_B rise_capacitance | 0 of 36 | +0.64% | 0 of 36 |
| betherm_slow_1p08V_60C | -0.28% | sg13g2_dfrbp_1 RESET_B rise_capacitance | 0 of 36 | -0.25% | 0 of 36 |
| betherm_slow_1p08V_105C | -0.21% | sg13g2_dfrbp_1 RESET_B rise_capacitance | 0 of 36 | -0.17% | 0 of 36 |

## Internal energy

| Library | Worst error | Cell and entry | Beyond the bound | Quadratic worst | Quadratic beyond | Beyond 5% alone |
|---|---|---|---|---|---|---|
| betherm_typ_1p20V_m20C | +1.17% (+0.3058 fJ) | sg13g2_dfrbp_1 CLK-Q_N rise_power [0,6] 0.0186 ns 0.2137 pF | 0 of 1542 | +1.19% (+0.309 fJ) | 0 of 1542 | 25 |
| betherm_typ_1p20V_60C | -0.93% (-0.1826 fJ) | sg13g2_dfrbp_1 RESET_B input fall_power when !CLK&D&!Q [7] 2.507 ns | 0 of 1542 | +1.08% (+0.4295 fJ) | 0 of 1542 | 21 |
| betherm_typ_1p20V_105C | -0.87% (-0.3145 fJ) | sg13g2_dfrbp_1 RESET_B-Q_N preset rise_power [0,7] 0.0186 ns 0.625 pF | 0 of 1542 | -0.81% (-0.2915 fJ) | 0 of 1542 | 29 |
| betherm_typ_1p20V_m55C (extrapolated) | -1.43% (-0.3805 fJ) | sg13g2_dfrbp_1 CLK-Q_N rise_power [0,6] 0.0186 ns 0.2137 pF | 0 of 1542 | -1.45% (-0.3854 fJ) | 0 of 1542 | 42 |
| betherm_typ_1p20V_150C (extrapolated) | +4.33% (+0.5596 fJ) | sg13g2_xor2_1 A-X@!B fall_power [0,9] 0.0186 ns 0.3089 pF | 0 of 1542 | +3.42% (+0.4415 fJ) | 0 of 1542 | 30 |
| betherm_slow_1p08V_m20C | +1.99% (+0.4161 fJ) | sg13g2_buf_8 A-X rise_power [9,9] 2.507 ns 5.004 pF | 0 of 1542 | +1.49% (+0.3116 fJ) | 0 of 1542 | 50 |
| betherm_slow_1p08V_60C | -2.63% (-0.6152 fJ) | sg13g2_dfrbp_1 CLK-Q fall_power [7,7] 2.507 ns 0.625 pF | 0 of 1542 | +1.95% (+0.4859 fJ) | 0 of 1542 | 96 |
| betherm_slow_1p08V_105C | +2.03% (+0.4684 fJ) | sg13g2_dfrbp_1 CLK-Q_N fall_power [7,7] 2.507 ns 0.625 pF | 0 of 1542 | +2.87% (+0.662 fJ) | 0 of 1542 | 51 |

## Constraints

| Library | Worst error | Cell and entry | Beyond the bound | Quadratic worst | Quadratic beyond | Beyond 5% alone |
|---|---|---|---|---|---|---|
| betherm_typ_1p20V_m20C | +2.01% (+0.6776 ps) | sg13g2_dfrbp_1 D CLK hold_rising fall_constraint [6,11] | 0 of 626 | +1.43% (+0.3668 ps) | 0 of 626 | 11 |
| betherm_typ_1p20V_60C | -11.22% (-1.024 ps) | sg13g2_dfrbp_1 D CLK hold_rising fall_constraint [5,10] | 0 of 626 | -5.52% (-0.5035 ps) | 0 of 626 | 16 |
| betherm_typ_1p20V_105C | -20.16% (-0.9488 ps) | sg13g2_dfrbp_1 D CLK hold_rising fall_constraint [5,10] | 0 of 626 | -10.23% (-0.4817 ps) | 0 of 626 | 17 |
| betherm_typ_1p20V_m55C (extrapolated) | +3.41% (+1.502 ps) | sg13g2_dfrbp_1 D CLK setup_rising fall_constraint [6,11] | 0 of 626 | -4.53% (-0.7558 ps) | 0 of 626 | 15 |
| betherm_typ_1p20V_150C (extrapolated) | +121.93% (+2.146 ps) | sg13g2_dfrbp_1 D CLK hold_rising fall_constraint [6,11] | 1 of 626, 1 left out | +13.36% (+0.9573 ps) | 0 of 626 | 39 |
| betherm_slow_1p08V_m20C | -2.44% (-0.941 ps) | sg13g2_dfrbp_1 RESET_B CLK removal_rising rise_constraint [0,6] | 0 of 506 | -36.28% (-1.181 ps) | 0 of 506 | 12 |
| betherm_slow_1p08V_60C | +13.39% (+1.046 ps) | sg13g2_dfrbp_1 D CLK hold_rising rise_constraint [1,5] | 0 of 506 | +16.02% (+1.252 ps) | 0 of 506 | 11 |
| betherm_slow_1p08V_105C | +2.42% (+0.844 ps) | sg13g2_dfrbp_1 D CLK hold_rising rise_constraint [2,5] | 0 of 506 | +3.14% (+1.094 ps) | 0 of 506 | 11 |

## Delay and slew

signoff re-simulates the delays and slews of each predicted library on and between grid points, within 5% or 2 ps. Its worst arc item at each predicted corner, from build/signoff/betherm-full/report.json:

| Library | Arc items passed | Worst arc error | Item |
|---|---|---|---|
| betherm_typ_1p20V_m20C | 259 of 259 | 3.03% (-3.14 ps) | sg13g2_nand2_1/typ_1p20V_m20C/delay/A-Y/rise/between |
| betherm_typ_1p20V_60C | 258 of 258 | 2.59% (-1.90 ps) | sg13g2_mux2_1/typ_1p20V_60C/slew/S-X/fall/between |
| betherm_typ_1p20V_105C | 259 of 259 | 2.36% (+8.98 ps) | sg13g2_dfrbp_1/typ_1p20V_105C/delay/RESET_B-Q/fall/between |
| betherm_typ_1p20V_m55C (extrapolated) | 259 of 259 | 2.87% (+6.43 ps) | sg13g2_dfrbp_1/typ_1p20V_m55C/delay/CLK-Q/rise/between |
| betherm_typ_1p20V_150C (extrapolated) | 257 of 257 | 2.94% (+12.58 ps) | sg13g2_dfrbp_1/typ_1p20V_150C/delay/RESET_B-Q/fall |
| betherm_slow_1p08V_m20C | 260 of 260 | 3.34% (+7.79 ps) | sg13g2_xor2_1/slow_1p08V_m20C/delay/B-X/fall/between |
| betherm_slow_1p08V_60C | 257 of 257 | 4.47% (+3.20 ps) | sg13g2_xor2_1/slow_1p08V_60C/slew/B-X/rise/between |
| betherm_slow_1p08V_105C | 258 of 258 | 3.59% (-7.12 ps) | sg13g2_inv_1/slow_1p08V_105C/slew/A-Y/fall/between |

## Cost

The predict step's CPU seconds for all cells of a library, against the job-seconds that characterising each anchor of the same section and supply took, as recorded with its jobs. The leakage runs over the device training temperatures are shared by the anchors and the predicted libraries of a section and supply, and are counted apart. The reference runs are the bench's own direct runs at the library's temperature, also as recorded with their jobs.

| Library | Predict (CPU s) | Anchors (job-seconds each) | Ratio to the mean anchor | Shared leakage runs (job-seconds) | Reference runs (job-seconds) |
|---|---|---|---|---|---|
| betherm_typ_1p20V_m20C | 0.08 | 1631, 1340, 1443 | 5.6e-5 | 38 | 990 |
| betherm_typ_1p20V_60C | 0.08 | 1631, 1340, 1443 | 5.4e-5 | 38 | 1195 |
| betherm_typ_1p20V_105C | 0.08 | 1631, 1340, 1443 | 5.7e-5 | 38 | 1560 |
| betherm_typ_1p20V_m55C (extrapolated) | 0.08 | 1631, 1340, 1443 | 5.4e-5 | 38 | 1032 |
| betherm_typ_1p20V_150C (extrapolated) | 0.08 | 1631, 1340, 1443 | 5.2e-5 | 38 | 878 |
| betherm_slow_1p08V_m20C | 0.08 | 1624, 1394, 1512 | 5.2e-5 | 40 | 971 |
| betherm_slow_1p08V_60C | 0.08 | 1624, 1394, 1512 | 5.2e-5 | 40 | 877 |
| betherm_slow_1p08V_105C | 0.08 | 1624, 1394, 1512 | 5.3e-5 | 40 | 838 |

## Misses

None.

## Left out of the written libraries

Each table below is left out of its predicted library's Liberty and listed in signoff/pending with its worst entry. Its entries beyond the bound:

- betherm_typ_1p20V_150C (extrapolated), sg13g2_dfrbp_1 constraint of D CLK hold_rising fall_constraint [6,11]: 3.906 predicted against 1.76 direct, +121.93% (+2.146 ps).

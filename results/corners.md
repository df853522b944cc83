# Corners of the full build

Written by `bin/betherm corners` at the end of `make full`, from build/signoff/betherm-full/report.json and the tables in build/tables/. signoff's verdict on that run is SIGNOFF PASS.

## Libraries

The kit medians are signoff's figures against the kit's tables of the same corner, where the kit ships one. The worst arc error is over signoff's delay and slew items of the corner, against the slowest side state.

| Library | Kit median, delays and slews | Kit median, constraints | Arc items passed | Worst arc error | Item | max_capacitance (pF) |
|---|---|---|---|---|---|---|
| betherm_typ_1p20V_m40C | no kit table | no kit table | 259 of 259 | 3.69% (+10.18 ps) | sg13g2_dfrbp_1/typ_1p20V_m40C/delay/RESET_B-Q/fall/between | 0.3261 to 5.314 |
| betherm_typ_1p20V_25C | 3.11% | 5.51% | 258 of 258 | 2.25% (-2.02 ps) | sg13g2_nand2_1/typ_1p20V_25C/delay/A-Y/fall/between | 0.3089 to 5.004 |
| betherm_typ_1p20V_125C | no kit table | no kit table | 260 of 260 | 3.14% (+2.29 ps) | sg13g2_xor2_1/typ_1p20V_125C/slew/B-X/rise/between | 0.2976 to 4.774 |
| betherm_typ_1p50V_25C | 3.04% | 7.68% | 259 of 259 | 3.37% (-3.77 ps) | sg13g2_inv_1/typ_1p50V_25C/delay/A-Y/rise/between | 0.4323 to 6.854 |
| betherm_slow_1p08V_125C | 2.83% | 5.60% | 258 of 258 | 2.74% (+10.33 ps) | sg13g2_dfrbp_1/slow_1p08V_125C/delay/CLK-Q/rise | 0.1976 to 3.231 |
| betherm_slow_1p08V_m40C | no kit table | no kit table | 259 of 259 | 4.05% (+18.19 ps) | sg13g2_dfrbp_1/slow_1p08V_m40C/delay/RESET_B-Q/fall/between | 0.205 to 3.43 |
| betherm_slow_1p08V_25C | no kit table | no kit table | 259 of 259 | 2.37% (-12.61 ps) | sg13g2_nand2_1/slow_1p08V_25C/delay/A-Y/fall/between | 0.1974 to 3.272 |
| betherm_slow_1p35V_125C | 2.62% | 7.77% | 256 of 256 | 2.64% (+6.46 ps) | sg13g2_dfrbp_1/slow_1p35V_125C/delay/CLK-Q/rise | 0.2917 to 4.653 |
| betherm_slow_1p35V_m40C | no kit table | no kit table | 259 of 259 | 2.20% (+7.51 ps) | sg13g2_dfrbp_1/slow_1p35V_m40C/delay/RESET_B-Q/fall/between | 0.3372 to 5.463 |
| betherm_fast_1p32V_m40C | 3.22% | 6.97% | 257 of 257 | 2.46% (-1.40 ps) | sg13g2_nand2_1/fast_1p32V_m40C/delay/A-Y/rise/between | 0.4869 to 7.811 |
| betherm_fast_1p65V_m40C | 2.99% | 8.09% | 260 of 260 | 15.34% (+0.33 ps) | sg13g2_nor3_2/fast_1p65V_m40C/delay/C-Y/fall | 0.6523 to 10.28 |

## Slowest output slew at the largest load

The greatest output transition in ns at each cell's last load, over its arcs, edges and input slews. An entry marked past lies beyond default_max_transition, 2.507 ns. The last load is the max_capacitance of typ 1.20 V 25 C, which is read at the smallest input slew, so larger input slews pass the limit there at that corner too.

| Library | sg13g2_inv_1 | sg13g2_nand2_1 | sg13g2_nor3_2 | sg13g2_a21oi_1 | sg13g2_mux2_1 | sg13g2_xor2_1 | sg13g2_buf_8 | sg13g2_dfrbp_1 |
|---|---|---|---|---|---|---|---|---|
| betherm_typ_1p20V_m40C | 2.403 | 2.467 | 2.450 | 2.433 | 2.363 | 2.423 | 2.362 | 2.363 |
| betherm_typ_1p20V_25C | 2.551 past | 2.542 past | 2.577 past | 2.568 past | 2.510 past | 2.559 past | 2.509 past | 2.510 past |
| betherm_typ_1p20V_125C | 2.687 past | 2.846 past | 2.677 past | 2.680 past | 2.631 past | 2.670 past | 2.629 past | 2.630 past |
| betherm_typ_1p50V_25C | 1.995 | 1.868 | 1.963 | 1.975 | 1.835 | 1.933 | 1.834 | 1.832 |
| betherm_slow_1p08V_125C | 3.877 past | 4.136 past | 3.898 past | 3.891 past | 3.878 past | 3.891 past | 3.876 past | 3.880 past |
| betherm_slow_1p08V_m40C | 3.652 past | 3.900 past | 3.796 past | 3.753 past | 3.652 past | 3.754 past | 3.652 past | 3.656 past |
| betherm_slow_1p08V_25C | 3.828 past | 3.881 past | 3.922 past | 3.896 past | 3.828 past | 3.896 past | 3.827 past | 3.831 past |
| betherm_slow_1p35V_125C | 2.746 past | 2.708 past | 2.715 past | 2.721 past | 2.698 past | 2.713 past | 2.697 past | 2.698 past |
| betherm_slow_1p35V_m40C | 2.346 | 2.228 | 2.375 | 2.362 | 2.297 | 2.349 | 2.296 | 2.297 |
| betherm_fast_1p32V_m40C | 1.788 | 1.891 | 1.796 | 1.797 | 1.612 | 1.748 | 1.611 | 1.609 |
| betherm_fast_1p65V_m40C | 1.523 | 1.538 | 1.450 | 1.482 | 1.237 | 1.413 | 1.234 | 1.223 |

## Which temperature is slow

For each arc, the share of its delay entries (cell_rise and cell_fall over the whole table) that are slower at -40 C than at 125 C at the same supply and model section, and the greatest (cold - hot) / hot with its table, input slew in ns and load in pF.

| Cell | Arc | 1.08 V cold slower | 1.08 V greatest | 1.35 V cold slower | 1.35 V greatest | 1.20 V cold slower | 1.20 V greatest |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | A to Y | 131 of 220 | +105.1%, +182.8 ps (cell_rise, 2.5074, 0.001) | 91 of 220 | +49.9%, +48.7 ps (cell_fall, 2.5074, 0.001) | 117 of 220 | +47.5%, +57.7 ps (cell_fall, 2.5074, 0.001) |
| sg13g2_nand2_1 | A to Y | 129 of 200 | +100.6%, +204.8 ps (cell_rise, 2.5074, 0.001) | 85 of 200 | +39.1%, +40.0 ps (cell_rise, 2.5074, 0.001) | 109 of 200 | +95.7%, +63.1 ps (cell_rise, 2.5074, 0.001) |
| sg13g2_nand2_1 | B to Y | 128 of 200 | +79.7%, +218.3 ps (cell_rise, 2.5074, 0.001) | 87 of 200 | +27.8%, +48.2 ps (cell_fall, 2.5074, 0.001) | 110 of 200 | +42.9%, +55.9 ps (cell_rise, 2.5074, 0.001) |
| sg13g2_nor3_2 | A to Y | 326 of 364 | +116.6%, +343.9 ps (cell_rise, 2.5074, 0.001) | 227 of 364 | +58.0%, +87.8 ps (cell_fall, 2.5074, 0.001) | 275 of 364 | +63.7%, +108.8 ps (cell_fall, 2.5074, 0.001) |
| sg13g2_nor3_2 | B to Y | 327 of 364 | +88.4%, +271.3 ps (cell_rise, 2.5074, 0.001) | 215 of 364 | +109.1%, +99.2 ps (cell_fall, 2.5074, 0.001) | 274 of 364 | +110.2%, +119.6 ps (cell_fall, 2.5074, 0.001) |
| sg13g2_nor3_2 | C to Y | 330 of 364 | +111.2%, +206.1 ps (cell_fall, 2.5074, 0.001) | 179 of 364 | +868.8%, +106.8 ps (cell_fall, 2.5074, 0.001) | 246 of 364 | +449.1%, +125.3 ps (cell_fall, 2.5074, 0.001) |
| sg13g2_a21oi_1 | A1 to Y | 191 of 264 | +109.4%, +319.3 ps (cell_rise, 2.5074, 0.001) | 117 of 264 | +28.8%, +36.5 ps (cell_rise, 0.9519, 0.001) | 155 of 264 | +54.5%, +71.1 ps (cell_rise, 2.5074, 0.001) |
| sg13g2_a21oi_1 | A2 to Y | 190 of 264 | +85.8%, +316.4 ps (cell_rise, 2.5074, 0.001) | 119 of 264 | +32.0%, +71.5 ps (cell_fall, 2.5074, 0.001) | 158 of 264 | +37.0%, +92.4 ps (cell_fall, 2.5074, 0.001) |
| sg13g2_a21oi_1 | B1 to Y | 195 of 264 | +83.8%, +199.8 ps (cell_fall, 2.5074, 0.001) | 121 of 264 | +70.6%, +66.5 ps (cell_fall, 2.5074, 0.001) | 160 of 264 | +68.0%, +79.0 ps (cell_fall, 2.5074, 0.001) |
| sg13g2_mux2_1 | A0 to X | 121 of 180 | +47.5%, +255.4 ps (cell_rise, 2.5074, 0.001) | 45 of 180 | +26.2%, +76.9 ps (cell_rise, 2.5074, 0.001) | 85 of 180 | +31.7%, +101.5 ps (cell_rise, 2.5074, 0.001) |
| sg13g2_mux2_1 | A1 to X | 122 of 180 | +47.5%, +255.5 ps (cell_rise, 2.5074, 0.001) | 45 of 180 | +26.2%, +76.9 ps (cell_rise, 2.5074, 0.001) | 84 of 180 | +31.7%, +101.5 ps (cell_rise, 2.5074, 0.001) |
| sg13g2_mux2_1 | S to X when !A0&A1 | 121 of 180 | +54.2%, +318.2 ps (cell_fall, 2.5074, 0.001) | 59 of 180 | +29.2%, +87.4 ps (cell_rise, 2.5074, 0.001) | 95 of 180 | +36.0%, +117.1 ps (cell_rise, 2.5074, 0.001) |
| sg13g2_mux2_1 | S to X when A0&!A1 | 120 of 180 | +49.5%, +260.6 ps (cell_rise, 2.5074, 0.001) | 45 of 180 | +17.3%, +61.0 ps (cell_fall, 2.5074, 0.001) | 83 of 180 | +24.1%, +73.2 ps (cell_rise, 2.5074, 0.001) |
| sg13g2_mux2_1 | S to X | 120 of 180 | +51.8%, +294.4 ps (cell_rise, 2.5074, 0.001) | 46 of 180 | +23.0%, +81.6 ps (cell_rise, 2.5074, 0.00855) | 84 of 180 | +36.0%, +117.1 ps (cell_rise, 2.5074, 0.001) |
| sg13g2_xor2_1 | A to X when !B | 136 of 200 | +72.3%, +336.0 ps (cell_fall, 2.5074, 0.001) | 65 of 200 | +23.4%, +63.4 ps (cell_fall, 2.5074, 0.001) | 99 of 200 | +38.6%, +94.6 ps (cell_fall, 2.5074, 0.001) |
| sg13g2_xor2_1 | A to X when B | 122 of 200 | +85.8%, +316.6 ps (cell_rise, 2.5074, 0.001) | 75 of 200 | +32.0%, +71.4 ps (cell_fall, 2.5074, 0.001) | 101 of 200 | +36.9%, +92.3 ps (cell_fall, 2.5074, 0.001) |
| sg13g2_xor2_1 | B to X when !A | 141 of 200 | +56.6%, +259.2 ps (cell_fall, 2.5074, 0.001) | 56 of 200 | +27.1%, +75.9 ps (cell_rise, 2.5074, 0.001) | 93 of 200 | +32.9%, +99.5 ps (cell_rise, 2.5074, 0.001) |
| sg13g2_xor2_1 | B to X when A | 126 of 200 | +109.3%, +319.6 ps (cell_rise, 2.5074, 0.001) | 72 of 200 | +28.1%, +38.6 ps (cell_rise, 1.263, 0.001) | 98 of 200 | +54.6%, +71.3 ps (cell_rise, 2.5074, 0.001) |
| sg13g2_xor2_1 | A to X | 131 of 200 | +72.3%, +336.0 ps (cell_fall, 2.5074, 0.001) | 71 of 200 | +26.2%, +86.9 ps (cell_fall, 2.5074, 0.00676) | 102 of 200 | +36.9%, +92.3 ps (cell_fall, 2.5074, 0.001) |
| sg13g2_xor2_1 | B to X | 136 of 200 | +56.6%, +259.2 ps (cell_fall, 2.5074, 0.001) | 69 of 200 | +27.1%, +75.9 ps (cell_rise, 2.5074, 0.001) | 100 of 200 | +32.9%, +99.5 ps (cell_rise, 2.5074, 0.001) |
| sg13g2_buf_8 | A to X | 137 of 200 | +58.0%, +259.2 ps (cell_fall, 2.5074, 0.001) | 71 of 200 | +25.5%, +67.7 ps (cell_rise, 2.5074, 0.001) | 109 of 200 | +30.8%, +90.0 ps (cell_rise, 2.5074, 0.001) |
| sg13g2_dfrbp_1 | CLK to Q rising_edge | 102 of 128 | +38.7%, +266.1 ps (cell_fall, 2.5074, 0.001) | 41 of 128 | +16.5%, +73.4 ps (cell_rise, 2.5074, 0.001) | 67 of 128 | +22.9%, +108.9 ps (cell_rise, 2.5074, 0.001) |
| sg13g2_dfrbp_1 | RESET_B to Q clear | 49 of 64 | +26.5%, +281.9 ps (cell_fall, 2.5074, 0.001) | 16 of 64 | +9.2%, +64.0 ps (cell_fall, 2.5074, 0.001) | 27 of 64 | +16.7%, +113.3 ps (cell_fall, 2.5074, 0.001) |
| sg13g2_dfrbp_1 | CLK to Q_N rising_edge | 97 of 128 | +42.1%, +264.9 ps (cell_rise, 2.5074, 0.001) | 43 of 128 | +19.2%, +77.0 ps (cell_fall, 2.5074, 0.001) | 69 of 128 | +25.5%, +109.7 ps (cell_fall, 2.5074, 0.001) |
| sg13g2_dfrbp_1 | RESET_B to Q_N preset | 47 of 64 | +28.1%, +281.9 ps (cell_rise, 2.5074, 0.001) | 16 of 64 | +10.3%, +67.5 ps (cell_rise, 2.5074, 0.001) | 27 of 64 | +17.9%, +114.5 ps (cell_rise, 2.5074, 0.001) |

- betherm_slow_1p08V_m40C against betherm_slow_1p08V_125C: 3775 of 5188 delay entries are slower at -40 C.
- betherm_slow_1p35V_m40C against betherm_slow_1p35V_125C: 2076 of 5188 delay entries are slower at -40 C.
- betherm_typ_1p20V_m40C against betherm_typ_1p20V_125C: 2927 of 5188 delay entries are slower at -40 C.

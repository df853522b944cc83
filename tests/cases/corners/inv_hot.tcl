cell sg13g2_inv_1
library betherm_slow_1p08V_125C
index_1 {0.0186 2.5074}
index_2 {0.001 0.5}
arcs {{pin Y related A sense negative_unate when {} cell_rise {{25e-12 450e-12} {60e-12 520e-12}} cell_fall {{18e-12 340e-12} {50e-12 390e-12}} rise_transition {{12e-12 3.1e-9} {280e-12 3.2e-9}} fall_transition {{9e-12 2.3e-9} {190e-12 2.4e-9}}}}
max_capacitance {Y 0.37e-12}

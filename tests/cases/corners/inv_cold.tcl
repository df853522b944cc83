cell sg13g2_inv_1
library betherm_slow_1p08V_m40C
index_1 {0.0186 2.5074}
index_2 {0.001 0.5}
arcs {{pin Y related A sense negative_unate when {} cell_rise {{20e-12 400e-12} {90e-12 500e-12}} cell_fall {{15e-12 300e-12} {130e-12 380e-12}} rise_transition {{10e-12 2.9e-9} {300e-12 2.95e-9}} fall_transition {{8e-12 2.1e-9} {200e-12 2.2e-9}}}}
max_capacitance {Y 0.41e-12}

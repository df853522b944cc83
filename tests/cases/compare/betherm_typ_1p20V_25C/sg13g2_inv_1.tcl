cell sg13g2_inv_1
library betherm_typ_1p20V_25C
index_1 {0.0186 0.174}
index_2 {0.001 0.0234}
arcs {{pin Y related A sense negative_unate when {} cell_rise {{1.0e-11 4.0e-11} {2.0e-11 6.0e-11}} cell_fall {{8.0e-12 3.0e-11} {1.5e-11 5.0e-11}} rise_transition {{1.2e-11 9.0e-11} {3.0e-11 1.0e-10}} fall_transition {{9.0e-12 7.0e-11} {2.5e-11 8.0e-11}} rise_power {{2.0e-16 3.0e-16} {4.0e-16 5.0e-16}} fall_power {{1.0e-16 1.5e-16} {2.5e-16 3.5e-16}}}}
pins {A {rise_capacitance 3.7e-15 fall_capacitance 3.5e-15}}
max_capacitance {Y 6.2e-13}

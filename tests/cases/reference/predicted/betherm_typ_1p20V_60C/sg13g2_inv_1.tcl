cell sg13g2_inv_1
library betherm_typ_1p20V_60C
index_1 {0.0186 2.5074}
index_2 {0.001 0.6258}
arcs {{pin Y related A sense negative_unate when {} cell_rise {{1.2e-11 4.1e-10} {9.5e-11 5.2e-10}} cell_fall {{1.0e-11 3.2e-10} {1.3e-10 3.9e-10}} rise_transition {{1.1e-11 2.6e-09} {3.1e-10 2.7e-09}} fall_transition {{8.0e-12 1.9e-09} {2.1e-10 2.0e-09}}}}
pins {A {rise_capacitance 3.7e-15 fall_capacitance 3.5e-15}}
max_capacitance {Y 6.0e-13}
leakage {{when !A value 2.0e-11} {when A value 4.0e-11}}
predicted {anchors {-40 25 125} section tt supply 1.2 extrapolated 0}
beyond Y

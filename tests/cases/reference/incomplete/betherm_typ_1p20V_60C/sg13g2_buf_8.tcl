cell sg13g2_buf_8
library betherm_typ_1p20V_60C
index_1 {0.0186 2.5074}
index_2 {0.001 5.0}
arcs {{pin X related A sense positive_unate when {} cell_rise {{3.0e-11 6.0e-10} {1.5e-10 7.0e-10}} cell_fall {{3.2e-11 6.5e-10} {1.6e-10 7.5e-10}} rise_transition {{1.0e-11 2.4e-09} {6.0e-11 2.5e-09}} fall_transition {{1.0e-11 2.3e-09} {6.0e-11 2.4e-09}}}}
pins {A {rise_capacitance 2.9e-15 fall_capacitance 2.8e-15}}
leakage {{when !A value 1.5e-10} {when A value 2.5e-10}}
predicted {anchors {-40 25 125} section tt supply 1.2 extrapolated 0}

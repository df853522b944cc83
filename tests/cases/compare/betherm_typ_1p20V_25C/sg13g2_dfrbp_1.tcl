cell sg13g2_dfrbp_1
library betherm_typ_1p20V_25C
function {Q IQ Q_N IQN}
inputs {CLK D RESET_B}
outputs {Q Q_N}
index_1 {0.0186 0.174}
index_2 {0.001 0.0234}
ff {state IQ inverse IQN next_state D clocked_on CLK clear !RESET_B}
arcs {{pin Q related CLK sense non_unate when {} type rising_edge cell_rise {{1.8e-10 2.5e-10} {2.0e-10 2.7e-10}} cell_fall {{1.7e-10 2.4e-10} {1.9e-10 2.6e-10}} rise_transition {{2.5e-11 1.2e-10} {3.0e-11 1.3e-10}} fall_transition {{2.0e-11 9.0e-11} {2.5e-11 1.0e-10}} rise_power {{6.0e-15 6.5e-15} {6.4e-15 6.9e-15}} fall_power {{5.5e-15 6.0e-15} {5.9e-15 6.4e-15}}}}
input_power {{pin CLK when D&RESET_B&Q rise_power {5.0e-15 7.0e-15} fall_power {1.2e-14 1.4e-14} rise_capacitance 3.7e-15 fall_capacitance 3.8e-15} {pin D when !CLK&!RESET_B&!Q rise_power {-8.0e-16 -7.5e-16} fall_power {5.0e-17 6.0e-17} rise_capacitance 1.0e-15 fall_capacitance 1.1e-15}}
constraints {{pin D related CLK type setup_rising group rise_constraint kind setup direction rise values {{1.2e-10 5.0e-11} {2.8e-10 1.9e-10}} index_1 {0.0186 0.51636} index_2 {0.0186 0.51636}} {pin D related CLK type hold_rising group fall_constraint kind hold direction fall values {{-2.0e-11 8.0e-11} {-1.6e-10 -8.0e-11}} index_1 {0.0186 0.51636} index_2 {0.0186 0.51636}} {pin CLK related CLK type min_pulse_width group rise_constraint kind pulse direction rise values {{1.1e-10 3.0e-10}} index_1 {0.0186 0.51636}}}
pins {CLK {rise_capacitance 3.7e-15 fall_capacitance 3.8e-15} D {rise_capacitance 1.3e-15 fall_capacitance 1.4e-15} RESET_B {rise_capacitance 4.2e-15 fall_capacitance 4.0e-15}}
max_capacitance {Q 6.2e-13 Q_N 6.2e-13}

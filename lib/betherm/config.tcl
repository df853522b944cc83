namespace eval betherm::config {
    variable kit ihp-sg13g2

    # Library corner names, their model sections and the kit's supplies of each
    variable sections {typ tt slow ss fast ff}
    variable supplies {typ {1.20 1.50} slow {1.08 1.35} fast {1.32 1.65}}

    # TEMPERATURE SETS
    variable cell_anchors {-40 25 125}
    variable held_out_ci {60}
    variable held_out_full {-20 105}
    variable extrapolation {-55 150}
    variable rated {-40 125}
    # Bench of a predicted library: share of the direct value, and the absolute floor of the
    # figures that have one. The energy floor is the energy's own measurement resolution
    # (doc/method.md, section "Resolution of energy").
    variable prediction_bound 0.05
    variable prediction_floors {constraint 2e-12 energy 1.134e-15}
    # Tables of predicted libraries that the full build's bench found beyond their bound, left
    # out of the written Liberty and listed in signoff/pending with their measured error, as
    # library {{cell part} ...}. The bench fails on a miss not listed here and on a listed
    # table that now passes.
    variable prediction_left_out {
        betherm_typ_1p20V_150C {{sg13g2_dfrbp_1 D.CLK.hold_rising.fall_constraint}}
    }

    # Grid reference corner
    variable grid_corner typ
    variable grid_vdd 1.20
    variable grid_temp 25
    variable grid_points 7
    variable grid_first_load 1e-15
    variable grid_most_points 10
    variable midpoint_limit 0.02
    # A miss left with an axis at grid_most_points keeps its arc unless it exceeds both
    variable grid_bound 0.05
    variable grid_bound_seconds 2e-12
    # Past grid_most_points an axis takes points up to this count, only for a miss beyond the bound
    variable grid_bound_points 16
    # Shares of each interval at which a cell whose centre misses is judged again
    variable inside_shares {0.3 0.4 0.5}
    # Constraint index. A point between grid points whose miss reaches past this share of the
    # bound names its interval, so that the search's 0.25 ps on each entry keeps a judged point
    # inside the bound, and an axis takes points up to the count.
    variable constraint_limit 0.8
    variable constraint_most_points 10
    # Past constraint_most_points an axis takes points up to this count, only for a miss beyond the bound
    variable constraint_bound_points 12

    # DEVICES
    # name, kit device, model library, width and length in um, polarity, supplies
    variable devices {
        lv_nmos {device sg13_lv_nmos library cornerMOSlv.lib width 1.0 length 0.13 sign 1 supplies {1.08 1.20 1.32}}
        lv_pmos {device sg13_lv_pmos library cornerMOSlv.lib width 1.0 length 0.13 sign -1 supplies {1.08 1.20 1.32}}
        hv_nmos {device sg13_hv_nmos library cornerMOShv.lib width 1.0 length 0.45 sign 1 supplies {3.0 3.3 3.6}}
        hv_pmos {device sg13_hv_pmos library cornerMOShv.lib width 1.0 length 0.40 sign -1 supplies {3.0 3.3 3.6}}
    }
    variable device_sections {tt ss ff sf fs}
    variable device_training {-55 -40 -30 -10 0 10 25 40 50 70 85 95 115 125 140 150}
    variable device_held_out {-50 -35 -20 60 105 120 145}
    # Leakage anchors, the device training set
    variable leakage_anchors $device_training
    variable sweep_step 0.005
    # Ioff runs down to 3 fA. A DC sweep stops iterating once a current moves by less than
    # abstol, so the default 1 pA left Ioff 0.8% off an operating point at 22 pA. At 1e-16 the
    # two agree within 0.03% down to 3 fA; 1e-18 stalled two lv_pmos decks. The HBT decks keep
    # the default, as at 1e-16 the bcs and wcs sections ended in "timestep too small".
    variable device_options "reltol=1e-4 abstol=1e-16"
    variable linear_drain 0.05
    variable threshold_current 100e-9
    variable ss_offset 0.1
    variable ion_agreement 0.005
    variable playback_limit 5.0

    # HBT
    # The Gummel sweep starts at 0 V: its first operating point at Vbe = 0.3 V found no
    # solution at 60 C in hbt_typ.
    variable hbt {device npn13G2 library cornerHBT.lib sections {typ bcs wcs} vce 1.0
                  current 10e-6 high_current 100e-6 low 0.0 high 1.1 step 0.001}

    # CI sample and full build
    variable sample_cells {sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor3_2 sg13g2_a21oi_1 sg13g2_mux2_1 sg13g2_xor2_1 sg13g2_buf_8 sg13g2_dfrbp_1}
    variable full_cells {sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor3_2 sg13g2_a21oi_1 sg13g2_mux2_1 sg13g2_xor2_1 sg13g2_buf_8 sg13g2_dfrbp_1}
    variable sample_libraries {betherm_typ_1p20V_m40C betherm_typ_1p20V_25C betherm_typ_1p20V_125C}
    variable predicted_libraries {betherm_typ_1p20V_60C}
    # Predicted libraries of the full build, inside the rated range and beyond it
    variable predicted_full {
        betherm_typ_1p20V_m20C betherm_typ_1p20V_60C betherm_typ_1p20V_105C
        betherm_typ_1p20V_m55C betherm_typ_1p20V_150C
        betherm_slow_1p08V_m20C betherm_slow_1p08V_60C betherm_slow_1p08V_105C
    }
    # The kit's six shipped corners, and the full build with the anchors and the cold slow corners
    variable kit_libraries {
        betherm_typ_1p20V_25C betherm_typ_1p50V_25C betherm_slow_1p08V_125C
        betherm_slow_1p35V_125C betherm_fast_1p32V_m40C betherm_fast_1p65V_m40C
    }
    variable full_libraries {
        betherm_typ_1p20V_m40C betherm_typ_1p20V_25C betherm_typ_1p20V_125C betherm_typ_1p50V_25C
        betherm_slow_1p08V_125C betherm_slow_1p08V_m40C betherm_slow_1p08V_25C
        betherm_slow_1p35V_125C betherm_slow_1p35V_m40C
        betherm_fast_1p32V_m40C betherm_fast_1p65V_m40C
    }

    # Bounded searches
    variable search_steps 10
    variable search_tolerance 1e-3

    # TEMPERATURE INVERSION
    # Cold and hot temperature in C, supply scan in V from low to high by step, bisection to
    # resolution in at most steps halvings, and a window doubled at most doublings times until
    # the output settles
    variable tiv {temperatures {-40 125} low 0.6 high 1.8 step 0.05 resolution 0.001 steps 12 doublings 4}
}

proc betherm::config::section {corner} {
    variable sections
    if {![dict exists $sections $corner]} {
        error "unknown corner '$corner': one of [join [dict keys $sections] {, }]"
    }
    dict get $sections $corner
}

# Library names follow the kit: betherm_typ_1p20V_m40C
# A supply must be one of its corner's in the kit. Any temperature is taken, and one outside
# the rated range is flagged where a library is made.
proc betherm::config::library_parse {name} {
    variable supplies
    if {![regexp {^betherm_([a-z]+)_(\d+)p(\d+)V_(m?)(\d+)C$} $name -> corner whole fraction minus degrees]} {
        error "library name '$name' is not of the form betherm_typ_1p20V_25C"
    }
    section $corner
    set temp [expr {($minus eq "m" ? -1 : 1) * [scan $degrees %d]}]
    set vdd [expr {double("$whole.$fraction")}]
    set kit [dict get $supplies $corner]
    set known 0
    foreach supply $kit {
        if {abs($supply - $vdd) < 1e-6} {
            set known 1
        }
    }
    if {!$known} {
        error "library $name: the $corner corner runs at [join $kit { or }] V in the kit, not at $vdd V"
    }
    if {[library_name $corner $vdd $temp] ne $name} {
        error "library name '$name' is not written as the kit writes it: [library_name $corner $vdd $temp]"
    }
    dict create name $name corner $corner vdd $vdd temp $temp section [section $corner]
}

proc betherm::config::library_name {corner vdd temp} {
    section $corner
    set volts [string map {. p} [format %.2f $vdd]]
    set degrees [expr {$temp < 0 ? "m[expr {-$temp}]" : $temp}]
    return betherm_${corner}_${volts}V_${degrees}C
}

proc betherm::config::extrapolated {temp} {
    variable rated
    expr {$temp < [lindex $rated 0] || $temp > [lindex $rated 1]}
}

# Tests point the build folder and the pending list elsewhere
proc betherm::config::build {args} {
    variable build_folder
    if {![info exists build_folder]} {
        set build_folder [file join $betherm::root build]
    }
    file join $build_folder {*}$args
}

source [file join [file dirname [file normalize [info script]]] common.tcl]

proc hbt_row {section temperature} {
    foreach row [betherm::hbt::read_lut [file join $betherm::root build devices hbt_lut.csv]] {
        if {[dict get $row section] eq $section && [dict get $row temperature_C] == $temperature} {
            return $row
        }
    }
    error "no hbt_lut.csv row of $section at $temperature C: run make first"
}

test hbt-textbook-1 {dVbe/dT at 25 C against (Vbe - Eg/q - 3kT/q) / T with the bandgap of silicon} -body {
    set fits [betherm::fit::read_fits [file join $betherm::root build devices hbt_fits.csv]]
    set fitted [dict get [betherm::fit::find $fits npn13G2 typ 1.0 vbe_V] c1]
    set vbe [dict get [hbt_row typ 25] vbe_V]
    set kelvin 298.15
    set thermal [expr {1.380649e-23 * $kelvin / 1.602176634e-19}]
    set textbook [expr {($vbe - 1.12 - 3.0 * $thermal) / $kelvin}]
    # The model's own EA of 1.056 eV and XIS of 2.3 put it about a quarter below the textbook
    # figure. A bound of 35% still fails a factor of 2 either way or a wrong sign.
    list [expr {$fitted < 0}] [expr {[relative $fitted $textbook] < 0.35}]
} -result {1 1}

test hbt-beta-1 {beta from the sweep and from a separate operating point agree within 1%} -setup {
    scratch hbt_operating_point
} -body {
    set row [hbt_row typ 25]
    set stream [open [file join $cases hbt_operating_point.sp]]
    set deck [read $stream]
    close $stream
    set deck [string map [list @MODELS@ [betherm::kit::path libs.tech ngspice models cornerHBT.lib] @SECTION@ hbt_typ \
        @TEMP@ 25 @VCE@ [betherm::hbt::setting vce] @VBE@ [dict get $row vbe_V]] $deck]
    set result [dict get [betherm::pool::run [list [dict create name op deck $deck expect {collector base}]] \
        -jobs 1 -quiet 1] op]
    if {[dict get $result state] ne "done"} {
        error "operating point failed: [dict get $result reason]"
    }
    set values [dict get $result values]
    set beta [expr {[dict get $values collector] / [dict get $values base]}]
    list [expr {[relative [dict get $values collector] [betherm::hbt::setting current]] < 0.01}] \
         [expr {[relative $beta [dict get $row beta]] < 0.01}]
} -result {1 1}

test hbt-deck-1 {a sweep deck loads the kit's model file at the hbt_ section} -body {
    set library [betherm::kit::path libs.tech ngspice models cornerHBT.lib]
    expr {[lindex [split [betherm::hbt::deck bcs sweep curves] \n] 1] eq ".lib $library hbt_bcs"}
} -result 1

test hbt-deck-2 {a bench holds no model line, as signoff supplies the models} -body {
    regexp -line -nocase {^\s*\.lib} [betherm::hbt::deck typ bench]
} -result 0

test hbt-rows-1 {a sweep that printed no condition count fails} -body {
    betherm::hbt::rows typ {vbe_0 0.73}
} -returnCodes error -result {npn13G2 typ: the sweep printed no condition count}

test hbt-rows-2 {a condition with a missing figure fails} -body {
    betherm::hbt::rows typ {conditions 1 temperature_0 25 supply_0 1.0 vbe_0 0.73 heating_0 0.1 vbe_high_0 0.79 heating_high_0 1.1}
} -returnCodes error -result {npn13G2 typ: condition 0 printed no beta}

test hbt-lut-1 {a missing hbt_lut.csv fails} -body {
    betherm::hbt::read_lut [file join $cases no_such_hbt_lut.csv]
} -returnCodes error -match glob -result {look-up table missing: *}

test hbt-lut-2 {a garbled hbt_lut.csv fails with its line} -body {
    betherm::hbt::read_lut [file join $cases hbt_lut_garbled.csv]
} -returnCodes error -match glob -result {look-up table * line 2: beta is 'high'}

test hbt-fit-1 {ln(beta) linear in 1/T comes back from its training points} -body {
    set points [lmap temperature $betherm::config::device_training {
        list $temperature [expr {exp(4.0 + 0.6 * 1000.0 / ($temperature + 273.15))}]}]
    lmap value [lrange [betherm::fit::solve inverse_kelvin $points] 0 1] {format %.6g $value}
} -result {4 0.6}

cleanupTests

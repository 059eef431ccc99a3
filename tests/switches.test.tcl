set switches_cases [file join $root tests cases switches]
set switches_work [file join $build switches]
file delete -force $switches_work
file mkdir $switches_work

proc switches {file args} {
    global root switches_cases
    list [info nameofexecutable] [file join $root checks switches.tcl] $file -cells $switches_cases \
        -tables [file join $switches_cases tables] {*}$args
}

# the in-band file with the tt figure of one row scaled
proc switches_scaled {name row factor} {
    global switches_cases switches_work
    values_scaled [file join $switches_cases in_band.csv] [file join $switches_work $name.csv] $row $factor
}

# the hand figures: 1/(gds W) of both switches at 0.9 V from the triode
# tables, and gm/ID times the kit's 5.456 mV um over sqrt(W L) of both devices
case switches_in_band {
    set output [expect_pass {*}[switches [file join $switches_cases in_band.csv]]]
    foreach {row hand} {chopper_in_ron "hand 182.1 ohm" chopper_out_ron "hand 1038.9 ohm"
            mirror_ota_ratio "hand 9143.8 ppm" mirror_ratio4_ratio "hand 13180.7 ppm"} {
        if {![regexp -line "^$row \\(layout\\): bench .*, $hand.*, ok$" $output]} {
            error "no in-band line for $row with $hand in: $output"
        }
    }
    if {![string match "*switches: 4 comparisons in band*" $output]} { error "no summary: $output" }
}

# just inside and just past each band, in both directions
foreach {case_name row factor expected} {
    ron_plus_24p9   chopper_in_ron      1.249 pass
    ron_plus_25p1   chopper_in_ron      1.251 "*chopper_in_ron (layout): *difference +25.* %, more than 25 % apart, FAIL*"
    ron_minus_24p9  chopper_out_ron     0.751 pass
    ron_minus_25p1  chopper_out_ron     0.749 "*chopper_out_ron (layout): *difference -25.* %, more than 25 % apart, FAIL*"
    sigma_0p61      mirror_ota_ratio    0.61  pass
    sigma_0p59      mirror_ota_ratio    0.59  "*mirror_ota_ratio (layout): *ratio 0.590, outside 0.6 to 1.6, FAIL*"
    sigma_1p59      mirror_ratio4_ratio 1.59  pass
    sigma_1p61      mirror_ratio4_ratio 1.61  "*mirror_ratio4_ratio (layout): *ratio 1.610, outside 0.6 to 1.6, FAIL*"
    ron_doubled     chopper_in_ron      2.0   "*difference +99.98 %, more than 25 % apart, FAIL*"
} {
    if {$expected eq "pass"} {
        case switches_$case_name [list apply {{case_name row factor} {
            expect_pass {*}[switches [switches_scaled $case_name $row $factor]]
        }} $case_name $row $factor]
    } else {
        case switches_$case_name [list apply {{case_name row factor expected} {
            expect_fail $expected {*}[switches [switches_scaled $case_name $row $factor]]
        }} $case_name $row $factor $expected]
    }
}

# missing and garbled inputs
case switches_no_ratio4 {
    global switches_cases switches_work
    set path [file join $switches_work no_ratio4.csv]
    set handle [open [file join $switches_cases in_band.csv]]
    set lines [lsearch -all -inline -not [split [string trimright [read $handle] \n] \n] mirror_ratio4_ratio*]
    close $handle
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    expect_fail "*holds no sigma of mirror_ratio4_ratio at tt*" {*}[switches $path]
}

case switches_garbled_value {
    global switches_cases switches_work
    set path [file join $switches_work garbled.csv]
    set handle [open [file join $switches_cases in_band.csv]]
    set text [string map {182.1 182.1x} [read $handle]]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    expect_fail "*line 2 is garbled*182.1x*" {*}[switches $path]
}

case switches_missing_file {
    expect_fail "*no values file*" {*}[switches [file join $switches_work none.csv]]
}

case switches_missing_schematic {
    global root switches_cases switches_work
    expect_fail "*cannot read*chopper_in.spice*" [info nameofexecutable] [file join $root checks switches.tcl] \
        [file join $switches_cases in_band.csv] -cells $switches_work -tables [file join $switches_cases tables]
}

case switches_garbled_table {
    global root switches_cases switches_work
    set tables [file join $switches_work tables]
    file mkdir [file join $tables triode]
    set handle [open [file join $tables triode nfet_01v8_lvt.tsv] w]
    puts $handle "corner\tvsb(V)\nnot a table"
    close $handle
    expect_fail "*is no generated table*" [info nameofexecutable] [file join $root checks switches.tcl] \
        [file join $switches_cases in_band.csv] -cells $switches_cases -tables $tables
}

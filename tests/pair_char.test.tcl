set pair_char_cases [file join $root tests cases pair_char]

# the cases hold a pair of their own size, 48 fingers of W 9.4 L 1, whatever
# the product's pair is
proc pair_char {file args} {
    global root pair_char_cases
    list [info nameofexecutable] [file join $root checks pair_char.tcl] \
        [file join $pair_char_cases $file] -params $pair_char_cases {*}$args
}

# in band
case pair_char_in_band {
    set output [expect_pass {*}[pair_char in_band.csv -reference-gm-id 17.2]]
    if {![string match "*offset sigma (schematic): bench 785.6 uV, Pelgrom 725.0 uV, ratio 1.084, ok*" $output]} {
        error "no offset line: $output"
    }
    if {![string match "*gm/ID (schematic): bench 16.992 /V, kit 17.200 /V, *, ok*" $output]} {
        error "no gm/ID line: $output"
    }
}

case pair_char_kit_sweep {
    set output [expect_pass {*}[pair_char in_band.csv -work [file join $build pair_char]]]
    if {![string match "*kit sweep: pfet_01v8_lvt*gm/ID (schematic): bench 16.992 /V, kit *, ok*" $output]} {
        error "no kit sweep comparison: $output"
    }
}

# just inside and just past each bound, in both directions
foreach {name expected} {
    offset_ratio_0p59 "*ratio 0.590, outside 0.6 to 1.6*"
    offset_ratio_0p61 pass
    offset_ratio_1p59 pass
    offset_ratio_1p61 "*ratio 1.610, outside 0.6 to 1.6*"
    gm_id_plus_14p9   pass
    gm_id_plus_15p1   "*difference +15.10 %, more than 15 % apart*"
    gm_id_minus_14p9  pass
    gm_id_minus_15p1  "*difference -15.10 %, more than 15 % apart*"
} {
    set command [pair_char $name.csv -reference-gm-id 17.2]
    if {$expected eq "pass"} {
        case pair_char_$name [list expect_pass {*}$command]
    } else {
        case pair_char_$name [list expect_fail $expected {*}$command]
    }
}

# missing and garbled inputs
case pair_char_missing_offset {
    expect_fail "*no sigma of pair_offset_sigma at tt*" {*}[pair_char no_offset.csv -reference-gm-id 17.2]
}

case pair_char_missing_gm_id {
    expect_fail "*no pair_gm_id at tt*" {*}[pair_char no_gm_id.csv -reference-gm-id 17.2]
}

case pair_char_missing_file {
    expect_fail "*no values file*" {*}[pair_char absent.csv -reference-gm-id 17.2]
}

case pair_char_garbled_value {
    expect_fail "*line 2 is garbled*785.6x*" {*}[pair_char garbled_value.csv -reference-gm-id 17.2]
}

case pair_char_garbled_truncated {
    expect_fail "*line 4 is garbled*" {*}[pair_char garbled_truncated.csv -reference-gm-id 17.2]
}

case pair_char_report_not_values {
    expect_fail "*not a signoff values file*" {*}[pair_char report.json -reference-gm-id 17.2]
}

case pair_char_failed_kit_sweep {
    expect_fail "*kit sweep failed*unknown subckt*" env PDK_ROOT=[file join $pair_char_cases nokit] \
        {*}[pair_char in_band.csv -work [file join $build pair_char_nokit]]
}

case pair_char_missing_params {
    expect_fail "*cannot read*pair_ota.params*" [info nameofexecutable] [file join $root checks pair_char.tcl] \
        [file join $pair_char_cases in_band.csv] -params [file join $build pair_char_none] -reference-gm-id 17.2
}

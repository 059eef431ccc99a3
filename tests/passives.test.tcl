set passives_cases [file join $root tests cases passives]
set passives_work [file join $build passives]
file delete -force $passives_work
file mkdir $passives_work

proc passives {file args} {
    global root passives_cases
    set params [file join $passives_cases params]
    list [info nameofexecutable] [file join $root checks passives.tcl] $file -params $params {*}$args
}

# the in-band file with the tt figure of one row scaled, written for one case
proc passives_scaled {name row factor} {
    global passives_cases passives_work
    values_scaled [file join $passives_cases in_band.csv] [file join $passives_work $name.csv] $row $factor
}

# the in-band file with one line replaced, or removed where the new line is empty
proc passives_edited {name pattern replacement} {
    global passives_cases passives_work
    set handle [open [file join $passives_cases in_band.csv]]
    set text [read $handle]
    close $handle
    if {![regexp -line -- $pattern $text]} { error "no line matches '$pattern'" }
    regsub -line -- "$pattern\n?" $text [expr {$replacement eq "" ? "" : "$replacement\n"}] text
    set path [file join $passives_work $name.csv]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# the hand figures, worked out apart from the check: 24 and 5 and 20 units of
# 10 um x 10 um at 207.6 fF, 8 and 78 and 2 units of 11.773 kohm (W 0.69, L 4),
# 235 ppm and 19705 ppm of ratio sigma
case passives_in_band {
    set output [expect_pass {*}[passives [file join $passives_cases in_band.csv]]]
    foreach {row hand} {
        cap_miller_c "hand 4.982 pF" cap_ratio_ca "hand 1.038 pF" cap_ratio_cb "hand 4.152 pF"
        cap_ratio_mismatch "hand 235.0 ppm" res_unit_r "hand 94.19 kohm"
        res_ratio39_ra "hand 918.3 kohm" res_ratio39_rb "hand 23.55 kohm"
        res_ratio39_mismatch "hand 19704.9 ppm"
    } {
        if {![regexp -line "^$row \\(layout\\): bench .*, $hand, .*, ok$" $output]} {
            error "no in-band line for $row with $hand in: $output"
        }
    }
    if {![string match "*passives: 8 comparisons in band*" $output]} { error "no summary: $output" }
}

# just inside and just past each band, in both directions
foreach {name row factor expected} {
    c_plus_9p9        cap_ratio_ca         1.099 pass
    c_plus_10p1       cap_ratio_ca         1.101 "*cap_ratio_ca (layout): *difference +10.* %, more than 10 % apart, FAIL*"
    c_minus_9p9       cap_miller_c         0.901 pass
    c_minus_10p1      cap_miller_c         0.899 "*cap_miller_c (layout): *difference -10.* %, more than 10 % apart, FAIL*"
    r_plus_19p9       res_ratio39_rb       1.199 pass
    r_plus_20p1       res_ratio39_rb       1.201 "*res_ratio39_rb (layout): *difference +20.* %, more than 20 % apart, FAIL*"
    r_minus_19p9      res_unit_r           0.801 pass
    r_minus_20p1      res_unit_r           0.799 "*res_unit_r (layout): *difference -20.* %, more than 20 % apart, FAIL*"
    cap_sigma_0p61    cap_ratio_mismatch   0.61  pass
    cap_sigma_0p59    cap_ratio_mismatch   0.59  "*cap_ratio_mismatch (layout): *ratio 0.590, outside 0.6 to 1.6, FAIL*"
    cap_sigma_1p59    cap_ratio_mismatch   1.59  pass
    cap_sigma_1p61    cap_ratio_mismatch   1.61  "*cap_ratio_mismatch (layout): *ratio 1.610, outside 0.6 to 1.6, FAIL*"
    res_sigma_0p59    res_ratio39_mismatch 0.59  "*res_ratio39_mismatch (layout): *outside 0.6 to 1.6, FAIL*"
    res_sigma_1p61    res_ratio39_mismatch 1.61  "*res_ratio39_mismatch (layout): *outside 0.6 to 1.6, FAIL*"
    c_doubled         cap_miller_c         2.0   "*cap_miller_c (layout): *difference +100.* %*FAIL*"
    r_halved          res_ratio39_ra       0.5   "*res_ratio39_ra (layout): *difference -50.* %*FAIL*"
} {
    if {$expected eq "pass"} {
        case passives_$name [list apply {{name row factor} {
            expect_pass {*}[passives [passives_scaled $name $row $factor]]
        }} $name $row $factor]
    } else {
        case passives_$name [list apply {{name row factor expected} {
            expect_fail $expected {*}[passives [passives_scaled $name $row $factor]]
        }} $name $row $factor $expected]
    }
}

# units joined in parallel
case passives_parallel {
    set params [file join $passives_work parallel_params]
    file delete -force $params
    file copy [file join $passives_cases params] $params
    set handle [open [file join $params res_unit.params] w]
    puts $handle {res_xhigh_array {w 0.69 l 4 pattern AAAAAAAA connect parallel}}
    close $handle
    set csv [passives_scaled parallel res_unit_r [expr {1.0 / 64}]]
    set output [expect_pass [info nameofexecutable] [file join $root checks passives.tcl] $csv -params $params]
    if {![string match "*res_unit_r (layout): bench 1.472 kohm, hand 1.472 kohm*" $output]} {
        error "no parallel line: $output"
    }
}

# missing and garbled inputs
foreach {name line replacement expected} {
    no_cb          {^cap_ratio_cb,tt,.*$}       ""                                    "*holds no cap_ratio_cb at tt*"
    no_sigma       {^cap_ratio_mismatch,.*$}    "cap_ratio_mismatch,tt,235.0,ppm,layout" "*holds no sigma of cap_ratio_mismatch at tt*"
    garbled_value  {^res_unit_r,tt,.*$}         "res_unit_r,tt,94.1x,kohm,layout"     "*line 7 is garbled*94.1x*"
    truncated      {^res_ratio39_ra,tt,.*$}     "res_ratio39_ra,tt,918.33"            "*line 9 is garbled*"
    wrong_unit     {^cap_miller_c,tt,.*$}       "cap_miller_c,tt,4982.4,fF,layout"    "*cap_miller_c (layout) is in 'fF', pF expected*"
} {
    case passives_$name [list apply {{name line replacement expected} {
        expect_fail $expected {*}[passives [passives_edited $name $line $replacement]]
    }} $name $line $replacement $expected]
}

case passives_missing_file {
    expect_fail "*no values file*" {*}[passives [file join $passives_work none.csv]]
}

case passives_not_values {
    expect_fail "*not a signoff values file*" {*}[passives [file join $root tests cases pair_char report.json]]
}

case passives_no_arguments {
    expect_fail "*usage*" [info nameofexecutable] [file join $root checks passives.tcl]
}

# parameter files that cannot be judged
foreach {name text expected} {
    params_garbled   "cap_mim_array w 10 l 10"                            "*cap_ratio.params is garbled*"
    params_generator "mos_array {w 10 l 10 pattern BBBBB/BABAB/BBABB/BABAB/BBBBB}" "*names generator 'mos_array', cap_mim_array expected*"
    params_no_w      "cap_mim_array {l 10 pattern BBBBB/BABAB/BBABB/BABAB/BBBBB}"  "*cap_ratio.params gives no w*"
    params_bad_l     "cap_mim_array {w 10 l ten pattern BBBBB/BABAB/BBABB/BABAB/BBBBB}" "*cap_ratio.params gives l 'ten'*"
    params_no_b      "cap_mim_array {w 10 l 10 pattern AAAAA/AAAAA}"       "*cap_ratio.params has no unit of B*"
} {
    case passives_$name [list apply {{name text expected} {
        global passives_cases passives_work root
        set params [file join $passives_work ${name}_params]
        file delete -force $params
        file copy [file join $passives_cases params] $params
        set handle [open [file join $params cap_ratio.params] w]
        puts $handle $text
        close $handle
        expect_fail $expected [info nameofexecutable] [file join $root checks passives.tcl] \
            [file join $passives_cases in_band.csv] -params $params
    }} $name $text $expected]
}

case passives_params_missing {
    expect_fail "*cannot read*cap_miller.params*" [info nameofexecutable] [file join $root checks passives.tcl] \
        [file join $passives_cases in_band.csv] -params [file join $passives_work none]
}

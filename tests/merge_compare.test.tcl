# cases of checks/merge_compare.tcl

# a values file of the given records {row where value unit}
proc compare_values {name records} {
    global build
    set path [file join $build merge_compare $name.csv]
    file mkdir [file dirname $path]
    set lines [list "row,where,value,unit,netlist"]
    foreach record $records {
        lassign $record row where value unit
        lappend lines "$row,\"$where\",$value,$unit,layout"
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

proc merge_compare {args} {
    global root
    list [info nameofexecutable] [file join $root checks merge_compare.tcl] {*}$args
}

set compare_before [compare_values before {
    {ron tt 100 ohm}
    {bias tt -10 nA}
    {ron ss_hot_lv 300 ohm}
    {spread "tt, sigma of 30 samples" 400 uV}
}]

foreach {name ron bias pass} {
    share_inside 100.99 -10 1
    share_past_above 101.01 -10 0
    share_past_below 98.99 -10 0
    difference_inside 100 -9.51 1
    difference_past_above 100 -9.49 0
    difference_past_below 100 -10.51 0
} {
    case merge_compare_$name [list apply {{name ron bias pass} {
        global compare_before
        set after [compare_values after_$name [list [list ron tt $ron ohm] [list bias tt $bias nA] \
            {ron ss_hot_lv 900 ohm} {spread "tt, sigma of 30 samples" 400 uV}]]
        set command [merge_compare $compare_before $after ron 1% bias 0.5 spread 1%]
        if {$pass} {
            expect_pass {*}$command
        } else {
            expect_fail "*outside*" {*}$command
        }
    }} $name $ron $bias $pass]
}

case merge_compare_missing_row {
    global compare_before
    set after [compare_values after_missing {{ron tt 100 ohm}}]
    expect_fail "*0 tt figures of bias*" {*}[merge_compare $compare_before $after ron 1% bias 1%]
}

case merge_compare_missing_file {
    global compare_before build
    expect_fail "*no values file*" {*}[merge_compare $compare_before [file join $build merge_compare none.csv] ron 1%]
}

case merge_compare_garbled_value {
    global compare_before
    set after [compare_values after_garbled {{ron tt 1OO ohm}}]
    expect_fail "*garbled*" {*}[merge_compare $compare_before $after ron 1%]
}

case merge_compare_other_samples {
    global compare_before
    set after [compare_values after_samples {{spread "tt, sigma of 300 samples" 400 uV}}]
    expect_fail "*sigma of 30 samples*sigma of 300 samples*" {*}[merge_compare $compare_before $after spread 1%]
}

case merge_compare_bad_tolerance {
    global compare_before
    expect_fail "*tolerance*" {*}[merge_compare $compare_before $compare_before ron 1x]
    expect_fail "*tolerance*" {*}[merge_compare $compare_before $compare_before ron -1%]
}

case merge_compare_zero_share {
    set zero [compare_values zero {{offset tt 0 uV}}]
    expect_fail "*is 0 unmerged*" {*}[merge_compare $zero $zero offset 1%]
}

case merge_compare_no_rows {
    global compare_before
    expect_fail "*usage*" {*}[merge_compare $compare_before $compare_before]
    expect_fail "*usage*" {*}[merge_compare $compare_before $compare_before ron]
}

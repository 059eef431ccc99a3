#!/usr/bin/env tclsh
set usage "usage: tclsh checks/merge_compare.tcl UNMERGED_CSV MERGED_CSV ROW TOLERANCE ?ROW TOLERANCE ...?
TOLERANCE is a share of the unmerged figure (1%) or a difference in the row's unit (0.5)"
set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts "merge_compare: $message"
    exit 1
}

source [file join $root checks values.tcl]

proc tolerance_of {text} {
    if {[regexp {^(.+)%$} $text -> share] && [is_number $share] && $share > 0} {
        return [list share [expr {$share / 100.0}]]
    }
    if {[is_number $text] && $text > 0} {
        return [list difference [expr {double($text)}]]
    }
    fail "tolerance '$text' is neither a positive share (1%) nor a positive difference"
}

# the one tt figure of a row (or its statistic over samples at tt)
proc tt_figure {figures path row} {
    set records [figure_rows $figures $row]
    if {[dict size $records] != 1} {
        fail "$path holds [dict size $records] tt figures of $row, one expected"
    }
    return [lindex [dict values $records] 0]
}

# arguments
if {[llength $argv] < 4 || [llength $argv] % 2} { fail $usage }
set argv [lassign $argv unmerged_path merged_path]
set unmerged [read_values $unmerged_path]
set merged [read_values $merged_path]

set outside 0
puts [format "%-22s %-26s %14s %14s %10s %10s" row where unmerged merged difference tolerance]
foreach {row text} $argv {
    lassign [tolerance_of $text] kind limit
    lassign [tt_figure $unmerged $unmerged_path $row] before unit where
    lassign [tt_figure $merged $merged_path $row] after merged_unit merged_where
    if {$merged_where ne $where || $merged_unit ne $unit} {
        fail "$row is '$where' in $unit unmerged against '$merged_where' in $merged_unit merged"
    }
    set difference [expr {$after - $before}]
    if {$kind eq "share"} {
        if {$before == 0} { fail "$row is 0 unmerged, so a share of it is no tolerance" }
        set measure [expr {abs($difference / $before)}]
        set shown [format "%.3g%%" [expr {100 * $difference / $before}]]
    } else {
        set measure [expr {abs($difference)}]
        set shown [format "%.4g" $difference]
    }
    set verdict [expr {$measure <= $limit ? "within" : "outside"}]
    if {$verdict eq "outside"} { incr outside }
    puts [format "%-22s %-26s %14.6g %14.6g %10s %10s %s" $row $where $before $after $shown $text $verdict]
}
set count [expr {[llength $argv] / 2}]
puts "merge_compare: [expr {$count - $outside}] of $count rows within their tolerance"
exit [expr {$outside > 0}]

#!/usr/bin/env tclsh
set usage "usage: tclsh checks/pair_char.tcl VALUES_CSV ?-reference-gm-id VALUE? ?-work DIR? ?-params DIR?"
set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts "pair_char: $message"
    exit 1
}

source [file join $root checks values.tcl]

# size of one device of pair_ota, from the cell's own parameter file
proc pair_size {directory} {
    set path [file join $directory pair_ota.params]
    set options [lindex [read_params $path] 1]
    foreach key {flavour w l fingers} {
        if {![dict exists $options $key]} { fail "$path gives no $key" }
        set size($key) [dict get $options $key]
    }
    if {$size(flavour) ne "pfet_01v8_lvt"} {
        fail "$path gives flavour $size(flavour); the Pelgrom coefficient here is that of pfet_01v8_lvt"
    }
    foreach key {w l fingers} {
        if {![is_number $size($key)] || $size($key) <= 0} { fail "$path gives $key '$size($key)'" }
    }
    return [array get size]
}

# kit device at the bias of one pair side
proc kit_gm_id {root work size} {
    global env
    if {![info exists env(PDK_ROOT)]} { fail "kit sweep: PDK_ROOT is not set" }
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $library]} { fail "kit sweep: no model library $library" }
    set deck [file join $root bench kit_pair_sweep.sp]
    if {![file isfile $deck]} { fail "kit sweep: no deck $deck" }

    file mkdir $work
    set handle [open $deck]
    set lines [split [read $handle] \n]
    close $handle
    set handle [open [file join $work kit_pair_sweep.sp] w]
    puts $handle [lindex $lines 0]
    puts $handle ".lib \"$library\" tt"
    puts $handle ".param w=[dict get $size w] l=[dict get $size l] fingers=[dict get $size fingers]"
    puts -nonewline $handle [join [lrange $lines 1 end] \n]
    close $handle
    set handle [open [file join $work .spiceinit] w]
    puts $handle "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $handle

    set log [file join $work kit_pair_sweep.log]
    set status [catch {
        exec sh -c {cd "$1" && exec timeout 120 ngspice -b kit_pair_sweep.sp} sh $work >& $log
    } message options]
    set output ""
    if {[file isfile $log]} {
        set handle [open $log]
        set output [read $handle]
        close $handle
    }
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 124} {
            fail "kit sweep timed out after 120 s (log $log)"
        }
        set reason [lindex [split [string trim $message] \n] 0]
        foreach line [split $output \n] {
            if {[string match -nocase "*error*" $line]} {
                set reason [string trim $line]
                break
            }
        }
        fail "kit sweep failed: $reason (log $log)"
    }
    foreach line [split $output \n] {
        if {[string match -nocase "*error*" $line]} {
            fail "kit sweep failed: [string trim $line] (log $log)"
        }
    }
    foreach name {id_ua vsd gm_id} {
        if {![regexp -line "^$name = (\\S+)\\s*$" $output -> value] || ![is_number $value]} {
            fail "kit sweep printed no $name (log $log)"
        }
        set result($name) $value
    }
    if {abs($result(id_ua) - 18.0) > 0.18} {
        fail "kit sweep: device current $result(id_ua) uA, 18 uA expected (log $log)"
    }
    puts [format "kit sweep: pfet_01v8_lvt W %s L %s m %s at %.2f uA, VSD %.3f V, gm/ID %.3f /V" \
        [dict get $size w] [dict get $size l] [dict get $size fingers] \
        $result(id_ua) $result(vsd) $result(gm_id)]
    return $result(gm_id)
}

# arguments
set arguments $argv
set reference ""
set directory [file join $root cells prims]
set work [file join $root build pair_char]
set path ""
while {[llength $arguments]} {
    set arguments [lassign $arguments argument]
    switch -- $argument {
        -reference-gm-id {
            if {![llength $arguments]} { fail $usage }
            set arguments [lassign $arguments reference]
            if {![is_number $reference] || $reference <= 0} {
                fail "-reference-gm-id takes a positive number, not '$reference'"
            }
        }
        -params {
            if {![llength $arguments]} { fail $usage }
            set arguments [lassign $arguments directory]
        }
        -work {
            if {![llength $arguments]} { fail $usage }
            set arguments [lassign $arguments work]
            set work [file normalize $work]
        }
        default {
            if {$path ne "" || [string match -* $argument]} { fail $usage }
            set path $argument
        }
    }
}
if {$path eq ""} { fail $usage }

# figures
set figures [read_values $path]
set offsets [tt_records $figures $path pair_offset_sigma 1]
set gm_ids [tt_records $figures $path pair_gm_id 0]

# Pelgrom estimate
# The kit's mismatch coefficient of pfet_01v8_lvt (10.89 mV um) is the threshold
# sigma of one device, so the difference of two devices carries sqrt(2) times it.
set avt_mv_um 10.89
set size [pair_size $directory]
set area_um2 [expr {[dict get $size fingers] * [dict get $size w] * [dict get $size l]}]
set pelgrom_uv [expr {sqrt(2.0) * 1000.0 * $avt_mv_um / sqrt($area_um2)}]

if {$reference eq ""} {
    set reference [kit_gm_id $root $work $size]
}

# comparisons
set failed 0
dict for {key record} $offsets {
    lassign $record value unit
    set netlist [lindex $key 1]
    if {$unit ne "uV"} { fail "pair_offset_sigma ($netlist) is in '$unit', uV expected" }
    set ratio [expr {$value / $pelgrom_uv}]
    set verdict ok
    if {$ratio < 0.6 || $ratio > 1.6} {
        set verdict "outside 0.6 to 1.6, FAIL"
        incr failed
    }
    puts [format "offset sigma (%s): bench %.1f uV, Pelgrom %.1f uV, ratio %.3f, %s" \
        $netlist $value $pelgrom_uv $ratio $verdict]
}
dict for {key record} $gm_ids {
    set value [lindex $record 0]
    set netlist [lindex $key 1]
    set difference [expr {($value - $reference) / $reference}]
    set verdict ok
    if {abs($difference) > 0.15} {
        set verdict "more than 15 % apart, FAIL"
        incr failed
    }
    puts [format "gm/ID (%s): bench %.3f /V, kit %.3f /V, difference %+.2f %%, %s" \
        $netlist $value $reference [expr {100.0 * $difference}] $verdict]
}
set count [expr {[dict size $offsets] + [dict size $gm_ids]}]
if {$failed} { fail "$failed of $count comparisons out of band" }

#!/usr/bin/env tclsh
# The clock driver's gap, edge time and phase widths at tt against a lumped
# model of its stages. Every node is a capacitor holding the gate charge of
# the devices it drives, read from the kit's devices at both gate levels,
# and the wiring capacitance of the netlists given, counted to ground. A rail
# is its buffer inverter driven by the inverter before it, whose input steps;
# the gap is the delay stage, its gate stepped, pulling the MIM and the NOR
# input gates from VDD to VDD/2. The drivers carry the drain areas of the
# netlists given. The model leaves out the NOR stages and the coupling
# between switching nets.
set usage "usage: tclsh checks/clock.tcl VALUES_CSV ?-netlists DIR? ?-cells DIR? ?-work DIR?"
set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts "clock: $message"
    exit 1
}

source [file join $root checks values.tcl]

# kit figures
# The MIM figures are those of Magic's device defaults, as in checks/passives.tcl.
set carea_ff_um2 2.00
set cperi_ff_um 0.19

# the bench runs clk at 200 kHz, so each phase is one clk period wide
set period_ns 5000.0
set band 0.25
set width_band 0.01

# each rail with the quad gate it drives, and each delay node
set rails {p1 s p1b sb p2 c p2b cb}
set complement {p1 p1b p1b p1 p2 p2b p2b p2 s sb sb s c cb cb c}
set quads {chopper_in chopper_out chopper_out}
set arms {delay1 delay2}

# the MOS lines of a schematic, by instance name: terminals and size
proc mos_lines {directory cell} {
    set path [file join $directory $cell.spice]
    set sizes [devices $directory $cell]
    set found {}
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase {^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__[np]fet} $line -> name d g s b]} {
            set name [string tolower $name]
            dict set found $name [dict merge [dict get $sizes $name] [dict create d $d g $g s $s b $b]]
        }
    }
    return $found
}

# devices of a parsed schematic whose terminal is the net given
proc on_net {lines terminal net} {
    set found {}
    dict for {name line} $lines {
        if {[dict get $line $terminal] eq $net} { dict set found $name $line }
    }
    return $found
}

proc one {lines what} {
    if {[dict size $lines] == 0} { fail "the schematic has no $what" }
    return $lines
}

# The gate charge of an instance in fC, from its intrinsic charge and its
# overlap capacitances. ngspice gives the intrinsic charges of a p-type BSIM4
# device with the opposite sign (a PMOS that is on, gate at 0 V and channel at
# 0.9 V, reads a positive gate charge), so those are turned over; the overlap
# charges are not in them and are added here.
proc charge_vector {instance size gate drain source} {
    set flavour [dict get $size flavour]
    set sign [expr {[string match pfet* $flavour] ? "-1e15" : "1e15"}]
    set device "@m.$instance.msky130_fd_pr__$flavour"
    set volts {}
    foreach node [list $gate $drain $source] {
        lappend volts [dict get {vdd "v(vdd)" vss 0 mid "v(mid)"} $node]
    }
    lassign $volts vg vd vs
    return "$sign*$device\[qg\] + 1e15*($device\[cgso\]*($vg - $vs) + $device\[cgdo\]*($vg - $vd))"
}

# wiring capacitance to every other net in fF, by net, and the MOS lines
# with their drain and source areas, of one cell's netlist
proc parasitics {directory cell} {
    set path [file join $directory $cell.spice]
    set wiring {}
    set pairs {}
    set lines {}
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> first second value]} {
            if {![is_number $value]} { fail "$path holds a garbled capacitor: $line" }
            foreach net [list $first $second] {
                if {![dict exists $wiring $net]} { dict set wiring $net 0.0 }
                dict set wiring $net [expr {[dict get $wiring $net] + 1e15 * $value}]
            }
            set pair [lsort [list $first $second]]
            if {![dict exists $pairs $pair]} { dict set pairs $pair 0.0 }
            dict set pairs $pair [expr {[dict get $pairs $pair] + 1e15 * $value}]
        } elseif {[regexp -nocase {^x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__([np]fet\S*)\s+(.*)$} $line -> d g s b flavour rest]} {
            set areas {}
            foreach key {ad as pd ps w l} {
                if {[regexp -nocase "(?:^|\\s)$key=(\\S+)" $rest -> value]} {
                    if {![is_number $value]} { fail "$path gives $key '$value': $line" }
                    dict set areas $key $value
                }
            }
            lappend lines [dict create d $d g $g s $s b $b flavour $flavour areas $areas]
        }
    }
    if {![llength $lines]} { fail "$path holds no MOS device" }
    return [dict create wiring $wiring pairs $pairs lines $lines]
}

# drain and source areas of the netlist's device that a schematic device is,
# turned to the schematic's drain and source; none where the netlist has none
proc drain_areas {netlist size} {
    foreach line [dict get $netlist lines] {
        set areas [dict get $line areas]
        if {[dict get $line flavour] ne [dict get $size flavour] || [dict get $line g] ne [dict get $size g]
                || [lsort [list [dict get $line d] [dict get $line s]]] ne [lsort [list [dict get $size d] [dict get $size s]]]
                || ![dict exists $areas w] || abs([dict get $areas w] - [dict get $size w]) > 1e-6
                || abs([dict get $areas l] - [dict get $size l]) > 1e-6} continue
        set turned [expr {[dict get $line d] ne [dict get $size d]}]
        set result {}
        foreach {key other} {ad as as ad pd ps ps pd} {
            set from [expr {$turned ? $other : $key}]
            if {[dict exists $areas $from]} { lappend result "$key=[dict get $areas $from]" }
        }
        return [join $result]
    }
    fail "the netlist holds no [dict get $size flavour] on gate [dict get $size g] between [dict get $size d] and [dict get $size s]"
}

# wiring of a net in fF, where the part to a net given, which swings the other
# way at the same time, counts twice
proc wiring {netlist net {against ""}} {
    set wiring [dict get $netlist wiring]
    set pairs [dict get $netlist pairs]
    set pair [lsort [list $net $against]]
    expr {([dict exists $wiring $net] ? [dict get $wiring $net] : 0.0)
        + ([dict exists $pairs $pair] ? [dict get $pairs $pair] : 0.0)}
}

# arguments
set arguments $argv
set cells [file join $root cells prims]
set netlists [file join $root build signoff prims netlists]
set work [file join $root build clock]
set path ""
while {[llength $arguments]} {
    set arguments [lassign $arguments argument]
    switch -- $argument {
        -cells - -work - -netlists {
            if {![llength $arguments]} { fail $usage }
            set arguments [lassign $arguments [string range $argument 1 end]]
        }
        default {
            if {$path ne "" || [string match -* $argument]} { fail $usage }
            set path $argument
        }
    }
}
if {$path eq ""} { fail $usage }

set figures [read_values $path]
set bench {}
foreach row {clock_gap clock_edge clock_width_p1 clock_width_p2} {
    set records [tt_records $figures $path $row 0]
    if {[dict size $records] != 1} { fail "$path holds [dict size $records] tt figures of $row" }
    lassign [lindex [dict values $records] 0] value unit
    if {$unit ne "ns"} { fail "$row is in '$unit', ns expected" }
    dict set bench $row $value
}
set settings [dict get [read_corners [file join $root signoff prims.limits.toml]] tt]
set vdd [dict get $settings vdd]
set header [kit_header $settings]
set driver [mos_lines $cells clock_driver]
set caps [devices $cells clock_driver]
set wired {}
set extracted [parasitics $netlists clock_driver]
set quad_netlists {}
foreach quad [lsort -unique $quads] {
    dict set quad_netlists $quad [parasitics $netlists $quad]
}

# the stages of each rail: buffer, its input node and the inverter before it
set stages {}
foreach {rail gate} $rails {
    set buffer [one [on_net $driver d $rail] "driver of $rail"]
    set input [lsort -unique [lmap line [dict values $buffer] { dict get $line g }]]
    if {[llength $input] != 1} { fail "the buffer of $rail has the inputs $input" }
    set before [one [on_net $driver d $input] "driver of $input"]
    dict set stages $rail [dict create gate $gate input $input buffer $buffer before $before]
}

# the delay stage of each arm and its MIM
foreach arm $arms {
    set stage [one [on_net [on_net $driver d $arm] flavour nfet_01v8] "NMOS driving $arm"]
    set mim {}
    dict for {name size} $caps {
        if {[dict get $size flavour] eq "cap_mim_m3_1" && [regexp "^x${arm}_" $name]} { set mim $size }
    }
    if {$mim eq ""} { fail "the schematic has no MIM on $arm" }
    dict set stages $arm [dict create stage $stage mim $mim]
}

# 1. gate charge of every load at both levels of its gate: switches with
# their terminals at VDD/2, inverter inputs with the drain at the other level
set lines [list "* clock check: gate charge of the loads" {*}$header \
    "vdd vdd 0 {vdd}" "vss vss 0 0" "vmid mid 0 {vdd/2}"]
set reads {}
set index 0
proc load {group size levels body} {
    upvar lines lines reads reads index index
    foreach {gate drain source} $levels sign {1 -1} {
        set name xq$index
        lappend lines "$name [kit_instance $size [list $drain $gate $source $body]]"
        lappend reads $group $sign [charge_vector $name $size $gate $drain $source]
        incr index
    }
}
foreach {rail gate} $rails {
    foreach quad $quads {
        dict for {name line} [one [on_net [mos_lines $cells $quad] g $gate] "switch on $gate in $quad"] {
            set body [expr {[string match nfet* [dict get $line flavour]] ? "vss" : "vdd"}]
            load $rail $line {vdd mid mid vss mid mid} $body
        }
    }
    set input [dict get $stages $rail input]
    dict for {name line} [on_net $driver g $input] {
        set n [string match nfet* [dict get $line flavour]]
        set rail_node [expr {$n ? "vss" : "vdd"}]
        load $input $line [list vdd vss $rail_node vss vdd $rail_node] $rail_node
    }
}
foreach arm $arms {
    dict for {name line} [one [on_net $driver g $arm] "gate on $arm"] {
        set n [string match nfet* [dict get $line flavour]]
        set rail_node [expr {$n ? "vss" : "vdd"}]
        load $arm $line [list vdd vss $rail_node mid vss $rail_node] $rail_node
    }
}
lappend lines .control op
set names {}
set k 0
foreach {group sign vector} $reads {
    lappend lines "let q$k = $vector"
    lappend names q$k
    incr k
}
lappend lines "print [join $names] > result.txt" .endc .end
set result [run_ngspice [file join $work charge] $lines "the charge deck" result.txt]
set charges [printed $result $names]

# charge over the swing, as a capacitance
set charge {}
set k 0
foreach {group sign vector} $reads {
    if {![dict exists $charge $group]} { dict set charge $group 0.0 }
    dict set charge $group [expr {[dict get $charge $group] + $sign * [dict get $charges q$k]}]
    incr k
}
set capacitance {}
dict for {group value} $charge {
    set swing [expr {$group in $arms ? $vdd / 2.0 : $vdd}]
    dict set capacitance $group [expr {$value / $swing}]
}
dict for {group value} $capacitance {
    if {$group in [dict keys $rails]} {
        set extra [wiring $extracted $group [dict get $complement $group]]
        set gate [dict get $rails $group]
        foreach quad $quads {
            set extra [expr {$extra + [wiring [dict get $quad_netlists $quad] $gate [dict get $complement $gate]]}]
        }
    } else {
        set extra [wiring $extracted $group]
    }
    dict set capacitance $group [expr {$value + $extra}]
    dict set wired $group $extra
}
foreach arm $arms {
    set size [dict get $stages $arm mim]
    set mim [expr {([dict get $size w] * [dict get $size l] * $carea_ff_um2
        + 2 * ([dict get $size w] + [dict get $size l]) * $cperi_ff_um) * [dict get $size m]}]
    dict set capacitance $arm [expr {[dict get $capacitance $arm] + $mim}]
}
dict for {group value} $capacitance {
    if {$value <= 0} { fail "the load of $group comes out at $value fF" }
}

# 2. the lumped stages: each rail in both directions, each delay node falling
set lines [list "* clock check: lumped stages" {*}$header "vdd vdd 0 {vdd}" "vss vss 0 0" \
    "vup up 0 pulse(0 {vdd} 1n 10p 10p 1u 2u)" "vdown down 0 pulse({vdd} 0 1n 10p 10p 1u 2u)"]
set measures {}
proc farads {femto} { format %.6e [expr {1e-15 * $femto}] }
foreach {rail gate} $rails {
    set stage [dict get $stages $rail]
    set input [dict get $stage input]
    foreach direction {rise fall} step {up down} start {0 {vdd}} {
        set node ${rail}_$direction
        set middle ${input}_$direction
        dict for {name line} [dict get $stage before] {
            lappend lines "x${name}_$direction [kit_instance $line [list $middle $step [dict get $line s] [dict get $line b]]] [drain_areas $extracted $line]"
        }
        dict for {name line} [dict get $stage buffer] {
            lappend lines "x${name}_$direction [kit_instance $line [list $node $middle [dict get $line s] [dict get $line b]]] [drain_areas $extracted $line]"
        }
        lappend lines "c$middle $middle 0 [farads [dict get $capacitance $input]]" \
            "c$node $node 0 [farads [dict get $capacitance $rail]]" \
            ".ic v($middle)=[expr {$start eq "0" ? "{vdd}" : 0}] v($node)=$start"
        if {$direction eq "rise"} {
            lappend measures "meas tran $node trig v($node) val=[expr {0.1 * $vdd}] rise=1 targ v($node) val=[expr {0.9 * $vdd}] rise=1"
        } else {
            lappend measures "meas tran $node trig v($node) val=[expr {0.9 * $vdd}] fall=1 targ v($node) val=[expr {0.1 * $vdd}] fall=1"
        }
    }
}
foreach arm $arms {
    dict for {name line} [dict get $stages $arm stage] {
        lappend lines "x$name [kit_instance $line [list $arm up vss vss]] [drain_areas $extracted $line]"
    }
    dict for {name line} [on_net [on_net $driver d $arm] flavour pfet_01v8] {
        lappend lines "x$name [kit_instance $line [list $arm up vdd vdd]] [drain_areas $extracted $line]"
    }
    lappend lines "c$arm $arm 0 [farads [dict get $capacitance $arm]]" ".ic v($arm)={vdd}"
    lappend measures "meas tran $arm trig v(up) val=[expr {0.5 * $vdd}] rise=1 targ v($arm) val=[expr {0.5 * $vdd}] fall=1"
}
set edges {}
foreach {rail gate} $rails { lappend edges ${rail}_rise ${rail}_fall }
set times [lmap name [concat $edges $arms] { string cat $name _ns }]
lappend lines .control "option reltol=1e-5" "tran 1p 20n" {*}$measures
foreach name [concat $edges $arms] {
    lappend lines "let ${name}_ns = 1e9*$name"
}
lappend lines "print [join $times] > result.txt" .endc .end
set result [run_ngspice [file join $work stages] $lines "the stage deck" result.txt]
set times [printed $result $times]

# the greatest edge and the lesser gap
set edge_name [lindex $edges 0]
foreach name $edges {
    if {[dict get $times ${name}_ns] > [dict get $times ${edge_name}_ns]} { set edge_name $name }
}
set gap_name [lindex $arms 0]
foreach name $arms {
    if {[dict get $times ${name}_ns] < [dict get $times ${gap_name}_ns]} { set gap_name $name }
}
set edge_hand [dict get $times ${edge_name}_ns]
set gap_hand [dict get $times ${gap_name}_ns]
set width_hand [expr {$period_ns - $gap_hand}]
foreach {rail gate} $rails {
    set input [dict get $stages $rail input]
    puts [format "clock: %s %.1f fF (%.1f fF wiring) after %s %.1f fF (%.1f fF wiring), rise %.4f ns, fall %.4f ns" $rail \
        [dict get $capacitance $rail] [dict get $wired $rail] $input [dict get $capacitance $input] [dict get $wired $input] \
        [dict get $times ${rail}_rise_ns] [dict get $times ${rail}_fall_ns]]
}
foreach arm $arms {
    puts [format "clock: %s %.1f fF (%.1f fF wiring), to VDD/2 in %.3f ns" $arm [dict get $capacitance $arm] \
        [dict get $wired $arm] [dict get $times ${arm}_ns]]
}

# comparisons
set failed 0
set count 0
foreach {row hand label limit} [list \
    clock_gap $gap_hand "hand $gap_name" $band \
    clock_edge $edge_hand "hand [string map {_ { }} $edge_name]" $band \
    clock_width_p1 $width_hand "hand period less $gap_name" $width_band \
    clock_width_p2 $width_hand "hand period less $gap_name" $width_band] {
    set value [dict get $bench $row]
    set ratio [expr {$value / $hand}]
    set verdict ok
    if {$ratio < 1 - $limit || $ratio > 1 + $limit} {
        set verdict "more than [expr {round(100 * $limit)}] % apart, FAIL"
        incr failed
    }
    puts [format "%s (tt): bench %.4f ns, %s %.4f ns, ratio %.4f, %s" $row $value $label $hand $ratio $verdict]
    incr count
}

if {$failed} { fail "$failed of $count comparisons out of band" }
puts "clock: $count comparisons in band"

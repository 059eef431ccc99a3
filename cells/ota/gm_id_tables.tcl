#!/usr/bin/env tclsh
set usage "usage: tclsh cells/ota/gm_id_tables.tcl ?-work DIR? ?-point DEVICE CORNER W_UM L_UM ID_UA VDS_V?"
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

proc fail {message} {
    puts "gm_id_tables: $message"
    exit 1
}

source [file join $root checks values.tcl]

set lengths {
    pfet_01v8_lvt {0.5 1 2 3}
    nfet_01v8_lvt {0.5 1 2 3 4 6}
    pfet_01v8     {0.5 1 2}
    nfet_01v8     {0.5 1 2 4}
}
set width_um 10
set vds 0.5
set vgs_max(main) 1.2
set vgs_max(bias) 1.8
set vgs_step 0.01
set gm_id_rows(main) {}
for {set value 5} {$value <= 25} {incr value} { lappend gm_id_rows(main) $value }
set noise_points 6
set boltzmann 1.380649e-23
set parallel 4
set columns {
    corner l_um gm_id(1/V) id_w(uA/um) vgs(V) vdsat(V) gds_id(1/V) gm_gds cgg_w(fF/um)
    sid_thermal_w(A^2/Hz/um) gamma sid_flicker_1hz_w(A^2/Hz/um) corner_hz
}

# for the hand analysis, the OTA's own devices at their finger widths and
# lengths in design.tcl and a few drain and source-bulk voltages (tables/bias),
# and its switches and the triode Rz at VDS = 0 (tables/triode)
source [file join [file dirname [file normalize [info script]]] design.tcl]
set gm_id_rows(bias) {}
for {set value 2} {$value <= 25} {incr value} { lappend gm_id_rows(bias) $value }
# the LVT devices of the first stage also close to their saturation edge,
# where gds changes fastest
set bias_vds {pfet_01v8_lvt {0.15 0.2 0.25 0.5 0.9} nfet_01v8_lvt {0.15 0.2 0.25 0.5 0.9} pfet_01v8 {0.25 0.5 0.9} nfet_01v8 {0.25 0.5 0.9}}
# the NMOS cascodes and the upper Rz gate diode sit off the rail, at L 1
set bias_vsb {nfet_01v8_lvt/1 {0 0.4 0.8}}
set bias_columns {
    corner vds(V) vsb(V) w_um l_um gm_id(1/V) id_w(uA/um) vgs(V) vdsat(V) gds_id(1/V) gm_gds cgg_w(fF/um)
    cdd_w(fF/um) sid_thermal_w(A^2/Hz/um) gamma sid_flicker_1hz_w(A^2/Hz/um) corner_hz
}
set triode_vsb {0.3 0.6 0.9 1.2 1.5}
set triode_vgs_min 0.4
set triode_vgs_max 1.7
set triode_vgs_step 0.02
set triode_columns {corner vsb(V) w_um l_um vgs(V) gds_w(uS/um) cgg_w(fF/um) qch_w(fC/um)}

proc polarity {device} {
    expr {[string match p* $device] ? -1 : 1}
}

proc instance {device index} {
    return "@m.xm$index.msky130_fd_pr__$device"
}

proc new_folder {path} {
    file delete -force $path
    file mkdir $path
    write_text [file join $path .spiceinit] "set num_threads=1\n"
}

# finger sizes of the OTA's devices of one flavour, saturated (kind bias) or in
# triode (kind triode), from design.tcl
proc design_sizes {device kind} {
    global design cells
    set sizes {}
    if {$kind eq "bias"} {
        dict for {name size} $design {
            if {$name ne "rz"} { lappend sizes [list [dict get $size flavour] [dict get $size w] [dict get $size l]] }
        }
        set pair [dict get $cells pair]
        set load [dict get $cells load]
        lappend sizes [list [dict get $pair flavour] [dict get $pair w] [dict get $pair l]] \
            [list [dict get $load flavour] [dict get $load w] [dict get $load l]] \
            [list [dict get $load flavour] [dict get $load cascode_w] [dict get $load cascode_l]]
    } else {
        set rz [dict get $design rz]
        lappend sizes [list [dict get $rz flavour] [dict get $rz w] [dict get $rz l]]
        foreach name {ch1 ch2} {
            set chopper [dict get $cells $name]
            lappend sizes [list nfet_01v8_lvt [dict get $chopper nmos_w] [dict get $chopper nmos_l]] \
                [list pfet_01v8_lvt [dict get $chopper pmos_w] [dict get $chopper pmos_l]]
        }
    }
    set result {}
    foreach size [lsort -unique $sizes] {
        lassign $size flavour w l
        if {$flavour eq $device} { lappend result [list $w $l] }
    }
    return $result
}

# the instances of one device: each a finger width and length, a drain voltage
# and a source-bulk voltage, those of the main tables (kind main), of the bias
# tables (kind bias) or of the triode tables (kind triode)
proc device_instances {device kind} {
    global lengths vds width_um bias_vds bias_vsb triode_vsb
    set instances {}
    if {$kind eq "main"} {
        foreach length [dict get $lengths $device] {
            lappend instances [dict create w $width_um l $length vds $vds vsb 0]
        }
        return $instances
    }
    set drains [expr {$kind eq "bias" ? [dict get $bias_vds $device] : {0}}]
    foreach size [design_sizes $device $kind] {
        lassign $size w l
        set bulks {0}
        if {$kind eq "triode"} {
            set bulks $triode_vsb
        } elseif {[dict exists $bias_vsb $device/$l]} {
            set bulks [dict get $bias_vsb $device/$l]
        }
        foreach drain $drains {
            foreach bulk $bulks {
                lappend instances [dict create w $w l $l vds $drain vsb $bulk]
            }
        }
    }
    return $instances
}

# run folder of one device, corner and kind of sweep
proc sweep_folder {device corner kind} {
    global sweep
    file join $sweep ${device}_$corner[expr {$kind eq "main" ? "" : "_$kind"}]
}

proc instance_label {instance} {
    set label "W [dict get $instance w] L [dict get $instance l]"
    if {[dict get $instance vds] != 0} { append label ", VDS [dict get $instance vds] V" }
    if {[dict get $instance vsb] != 0} { append label ", VSB [dict get $instance vsb] V" }
    return $label
}

proc instance_size {instance} {
    return "w=[dict get $instance w] l=[dict get $instance l] mult=1 m=1"
}

# the bulk of instance index: the rail, or a source below (NMOS) or above (PMOS) it
proc bulk_lines {device index vsb} {
    if {$vsb == 0} { return [list rail {}] }
    return [list bulk$index [list "vbulk$index bulk$index rail [expr {-[polarity $device] * $vsb}]"]]
}

# gm/ID sweep of every instance of one device, gates tied
proc sweep_deck {device corner settings instances vgs_max} {
    global vgs_step
    set sign [polarity $device]
    set rail [expr {$sign > 0 ? 0 : [dict get $settings vdd]}]
    set lines [list "* gm/ID sweep of sky130_fd_pr__$device at $corner" \
        [join [kit_header $settings] \n] \
        "vrail rail 0 $rail" "vgate gate rail 0"]
    set saves {}
    set vectors {}
    set index 0
    foreach instance $instances {
        incr index
        lassign [bulk_lines $device $index [dict get $instance vsb]] bulk extra
        lappend lines "xm$index drain$index gate rail $bulk sky130_fd_pr__$device [instance_size $instance]" \
            "vdrain$index drain$index rail [expr {$sign * [dict get $instance vds]}]" {*}$extra
        foreach name {gm id gds vdsat cgg cdd} {
            lappend saves "[instance $device $index]\[$name\]"
            lappend vectors "let ${name}_$index = [instance $device $index]\[$name\]"
        }
    }
    lappend lines .control "set wr_vecnames" "set wr_singlescale" "option numdgt=12" \
        "save [join $saves]" \
        "dc vgate 0 [expr {$sign * $vgs_max}] [expr {$sign * $vgs_step}]" {*}$vectors \
        "wrdata sweep.txt [join [lmap line $vectors { lindex $line 1 }]]" .endc .end
    return [join $lines \n]\n
}

# on-conductance, gate capacitance and channel charge at VDS = 0 over VGS
proc triode_deck {device corner settings instances} {
    global triode_vgs_max triode_vgs_step
    set sign [polarity $device]
    set rail [expr {$sign > 0 ? 0 : [dict get $settings vdd]}]
    set lines [list "* triode sweep of sky130_fd_pr__$device at $corner" \
        [join [kit_header $settings] \n] \
        "vrail rail 0 $rail" "vgate gate rail 0"]
    set saves {}
    set vectors {}
    set index 0
    foreach instance $instances {
        incr index
        lassign [bulk_lines $device $index [dict get $instance vsb]] bulk extra
        lappend lines "xm$index drain$index gate rail $bulk sky130_fd_pr__$device [instance_size $instance]" \
            "vdrain$index drain$index rail 0" {*}$extra
        foreach name {gds cgg qd qs} {
            lappend saves "[instance $device $index]\[$name\]"
            lappend vectors "let ${name}_$index = [instance $device $index]\[$name\]"
        }
    }
    lappend lines .control "set wr_vecnames" "set wr_singlescale" "option numdgt=12" \
        "save [join $saves]" \
        "dc vgate 0 [expr {$sign * $triode_vgs_max}] [expr {$sign * $triode_vgs_step}]" {*}$vectors \
        "wrdata triode.txt [join [lmap line $vectors { lindex $line 1 }]]" .endc .end
    return [join $lines \n]\n
}

# drain noise at a few gate voltages of every instance, one gate source for each
proc noise_deck {device corner settings instances voltages} {
    set sign [polarity $device]
    set rail [expr {$sign > 0 ? 0 : [dict get $settings vdd]}]
    set lines [list "* drain noise of sky130_fd_pr__$device at $corner" \
        [join [kit_header $settings] \n] "vrail rail 0 $rail"]
    set index 0
    foreach instance $instances {
        incr index
        lassign [bulk_lines $device $index [dict get $instance vsb]] bulk extra
        lappend lines "xm$index drain$index gate$index rail $bulk sky130_fd_pr__$device [instance_size $instance]" \
            "vgate$index gate$index rail dc 0 ac 1" \
            "vsense$index drain$index node$index 0" \
            "vdrain$index node$index rail [expr {$sign * [dict get $instance vds]}]" \
            "hsense$index out$index 0 vsense$index 1" {*}$extra
    }
    set count [llength $instances]
    lappend lines .control "set wr_vecnames" "set wr_singlescale" "option numdgt=12"
    for {set point 0} {$point < [llength [lindex $voltages 0]]} {incr point} {
        set vectors {}
        for {set index 1} {$index <= $count} {incr index} {
            set vgs [lindex $voltages $index-1 $point]
            lappend lines [format "alter vgate$index dc = %.9f" [expr {$sign * $vgs}]]
            foreach name {gm id} {
                lappend vectors ${name}_$index
            }
        }
        lappend lines op
        for {set index 1} {$index <= $count} {incr index} {
            foreach name {gm id} {
                lappend lines "let ${name}_$index = [instance $device $index]\[$name\]"
            }
        }
        lappend lines "wrdata op_$point.txt [join $vectors]"
        for {set index 1} {$index <= $count} {incr index} {
            lappend lines "noise v(out$index) vgate$index dec 1 1e3 1e6" "setplot previous" \
                "wrdata noise_${point}_$index.txt onoise_spectrum"
        }
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# ngspice runs, at most $parallel at a time
# The kit's ss parameters take BSIM4's Eta0 below zero in some bins of nfet_01v8,
# nfet_01v8_lvt and pfet_01v8, and its ff parameters take Pdibl2 below zero for
# nfet_01v8_lvt at L 0.15. ngspice warns on every load, so those two warnings
# are let through.
proc run_decks {decks} {
    global pool parallel
    if {[auto_execok ngspice] eq ""} { fail "no ngspice on PATH" }
    array set pool [list waiting $decks running 0 failures {}]
    fill_pool
    while {$pool(running) > 0} { vwait pool(running) }
    if {[llength $pool(failures)]} { fail [lindex $pool(failures) 0] }
    foreach deck $decks {
        set log [file rootname $deck].log
        foreach line [split [read_text $log] \n] {
            if {[string match -nocase *error* $line]} {
                fail "ngspice printed '[string trim $line]' (log $log)"
            }
            if {[string match -nocase *warning* $line] && ![string match "Warning: Eta0 = * is negative." $line]
                    && ![string match "Warning: Pdibl2 = * is negative." $line]} {
                fail "ngspice printed '[string trim $line]' (log $log)"
            }
        }
    }
}

proc fill_pool {} {
    global pool parallel
    while {$pool(running) < $parallel && [llength $pool(waiting)]} {
        set pool(waiting) [lassign $pool(waiting) deck]
        set name [file tail $deck]
        set command [list sh -c {cd "$1" && exec ngspice -b "$2" > "$3" 2>&1} sh \
            [file dirname $deck] $name [file rootname $name].log]
        set channel [open |$command r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list finish_deck $channel $deck]
        incr pool(running)
    }
}

proc finish_deck {channel deck} {
    global pool
    set log [file rootname $deck].log
    read $channel
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        set reason [lindex [split [string trim $message] \n] 0]
        if {[file isfile $log]} {
            foreach line [split [read_text $log] \n] {
                if {[string match -nocase *error* $line]} {
                    set reason [string trim $line]
                    break
                }
            }
        }
        lappend pool(failures) "ngspice failed on $deck: $reason (log $log)"
    }
    incr pool(running) -1
    fill_pool
}

# columns of a wrdata file by name
proc read_columns {path names rows} {
    if {![file isfile $path]} { fail "ngspice wrote no $path" }
    set lines [split [string trim [read_text $path]] \n]
    set header [lindex $lines 0]
    set data {}
    foreach name $names {
        set column [lsearch -exact $header $name]
        if {$column < 0} { fail "$path has no column $name" }
        dict set data $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != [llength $header]} { fail "$path line $number is garbled: $line" }
        foreach name $names {
            set value [lindex $line [lsearch -exact $header $name]]
            if {![is_number $value]} { fail "$path line $number: '$value' is no number" }
            dict lappend data $name $value
        }
    }
    if {$number - 1 != $rows} { fail "$path holds [expr {$number - 1}] rows, $rows expected" }
    return $data
}

# drain noise densities at 1 kHz and 1 MHz
proc densities {path} {
    set noise [read_columns $path {frequency onoise_spectrum} 4]
    lassign [dict get $noise frequency] low - - high
    if {abs($low - 1e3) > 1e-3 || abs($high - 1e6) > 1} {
        fail "$path holds $low Hz and $high Hz, 1 kHz and 1 MHz expected"
    }
    lassign [dict get $noise onoise_spectrum] low - - high
    return [list $low $high]
}

# the sweep from the gm/ID peak up, one dict per sweep point
proc sweep_branch {data index label} {
    set points {}
    foreach vgs [dict get $data v-sweep] gm [dict get $data gm_$index] id [dict get $data id_$index] \
            gds [dict get $data gds_$index] vdsat [dict get $data vdsat_$index] cgg [dict get $data cgg_$index] \
            cdd [dict get $data cdd_$index] {
        set id [expr {abs($id)}]
        lappend points [dict create vgs [expr {abs($vgs)}] gm $gm id $id gds $gds \
            vdsat [expr {abs($vdsat)}] cgg $cgg cdd [expr {abs($cdd)}] gm_id [expr {$id > 0 ? $gm / $id : 0.0}]]
    }
    set peak 0
    for {set index 1} {$index < [llength $points]} {incr index} {
        if {[dict get [lindex $points $index] gm_id] > [dict get [lindex $points $peak] gm_id]} {
            set peak $index
        }
    }
    set branch [lrange $points $peak end]
    foreach point $branch {
        dict with point {
            if {$gm <= 0 || $id <= 0 || $gds <= 0 || $cgg <= 0} {
                fail "$label: gm, id, gds or cgg not positive at VGS $vgs V"
            }
        }
    }
    return $branch
}

# sweep figures at one gm/ID, interpolated in VGS (the current as its log), or "" off the branch
# The standard pfet_01v8 has a hump of gm/ID at moderate inversion, most of all
# at -40 C, where one gm/ID is reached at up to three gate voltages. The highest
# of them is taken, so that the rows stay in order of VGS and current density.
proc at_gm_id {branch target} {
    set crossings {}
    for {set index 0} {$index < [llength $branch] - 1} {incr index} {
        set low [dict get [lindex $branch $index] gm_id]
        set high [dict get [lindex $branch $index+1] gm_id]
        if {($low >= $target && $target > $high) || ($low < $target && $target <= $high)} {
            lappend crossings $index
        }
    }
    if {![llength $crossings]} { return "" }
    set index [lindex $crossings end]
    set low [lindex $branch $index]
    set high [lindex $branch $index+1]
    set fraction [expr {([dict get $low gm_id] - $target) / ([dict get $low gm_id] - [dict get $high gm_id])}]
    set result [dict create gm_id $target crossings [llength $crossings]]
    foreach key {vgs gds vdsat cgg cdd} {
        dict set result $key [expr {[dict get $low $key] + $fraction * ([dict get $high $key] - [dict get $low $key])}]
    }
    dict set result id [expr {exp(log([dict get $low id]) + $fraction * (log([dict get $high id]) - log([dict get $low id])))}]
    return $result
}

# linear in gm/ID through the noise points, the end segments extended
proc noise_at {points gm_id key} {
    set count [llength $points]
    for {set index 0} {$index < $count - 2} {incr index} {
        if {$gm_id <= [dict get [lindex $points $index+1] gm_id]} break
    }
    set low [lindex $points $index]
    set high [lindex $points $index+1]
    set fraction [expr {($gm_id - [dict get $low gm_id]) / ([dict get $high gm_id] - [dict get $low gm_id])}]
    expr {[dict get $low $key] + $fraction * ([dict get $high $key] - [dict get $low $key])}
}

proc check_device {device} {
    global lengths
    if {![dict exists $lengths $device]} {
        fail "device '$device' is none of [join [dict keys $lengths] {, }]"
    }
}

# arguments
set work [file join $root build gm_id_tables]
set point ""
set arguments $argv
while {[llength $arguments]} {
    set arguments [lassign $arguments argument]
    switch -- $argument {
        -work {
            if {![llength $arguments]} { fail $usage }
            set arguments [lassign $arguments work]
            set work [file normalize $work]
        }
        -point {
            if {[llength $arguments] < 6} { fail $usage }
            set point [lrange $arguments 0 5]
            set arguments [lrange $arguments 6 end]
        }
        default { fail $usage }
    }
}
set corners [read_corners [file join $root signoff ota.limits.toml]]
source [file join $root cells ota crossings.tcl]

# the main tables at the locked corners, the bias and triode tables of the
# OTA's devices also at the processes and temperatures of the crossings
set kind_corners(main) $corners
set kind_corners(bias) [dict merge $corners [crossing_tables $corners $crossings]]
set kind_corners(triode) $kind_corners(bias)

# one bias point: a device of W and L at a drain current, its drain noise at 1 MHz
if {$point ne ""} {
    lassign $point device corner width length current vds_point
    check_device $device
    if {![dict exists $corners $corner]} { fail "corner '$corner' is none of [join [dict keys $corners] {, }]" }
    foreach {name value} [list W $width L $length ID $current VDS $vds_point] {
        if {![is_number $value] || $value <= 0} { fail "$name must be a positive number, not '$value'" }
    }
    set settings [dict get $corners $corner]
    set sign [polarity $device]
    set rail [expr {$sign > 0 ? 0 : [dict get $settings vdd]}]
    set folder [file join $work point]
    new_folder $folder
    set model [instance $device 1]
    set deck [join [list "* drain noise of sky130_fd_pr__$device at one current" \
        [join [kit_header $settings] \n] \
        "vrail rail 0 $rail" \
        "xm1 drain gate rail rail sky130_fd_pr__$device w=$width l=$length mult=1 m=1" \
        "vgate gate rail dc 0 ac 1" "vsense drain node 0" "vdrain node rail [expr {$sign * $vds_point}]" \
        "hsense out 0 vsense 1" \
        .control "set wr_vecnames" "set wr_singlescale" "option numdgt=12" \
        "save $model\[id\]" "dc vgate 0 [expr {$sign * 1.8}] [expr {$sign * 0.002}]" \
        "let current = abs($model\[id\])" "meas dc bias find v-sweep when current=[expr {$current * 1e-6}]" \
        "alter vgate dc = \$&bias" "op" "let gm = $model\[gm\]" "let id = $model\[id\]" \
        "wrdata op.txt gm id" "save all" "noise v(out) vgate dec 1 1e3 1e6" "setplot previous" \
        "wrdata noise.txt onoise_spectrum" .endc .end] \n]
    write_text [file join $folder point.sp] $deck\n
    run_decks [list [file join $folder point.sp]]
    set bias [read_columns [file join $folder op.txt] {gm id} 1]
    set gm [dict get $bias gm]
    set id [expr {abs([dict get $bias id])}]
    if {abs($id - $current * 1e-6) > 0.005 * $current * 1e-6} {
        fail "the bias gave [expr {$id * 1e6}] uA, $current uA asked"
    }
    set density [lindex [densities [file join $folder noise.txt]] 1]
    set temperature [expr {[dict get $settings temp] + 273.15}]
    puts [format "sky130_fd_pr__%s at %s, W %s um, L %s um, VDS %s V" $device $corner $width $length $vds_point]
    puts [format "id_ua = %.4f" [expr {$id * 1e6}]]
    puts [format "gm_id = %.4f" [expr {$gm / $id}]]
    puts [format "in_1mhz_pa = %.4f" [expr {$density * 1e12}]]
    puts [format "gamma = %.4f" [expr {$density ** 2 / (4 * $boltzmann * $temperature * $gm)}]]
    exit 0
}

set start [clock milliseconds]
set sweep [file join $work sweep]
file delete -force $sweep

# gm/ID and triode sweeps
# The bias instances run in decks of their own, since more devices in one deck
# move the last digit of some figures of the main tables.
set kinds {main bias}
set decks {}
foreach kind $kinds {
    dict for {device device_lengths} $lengths {
        set instances($device,$kind) [device_instances $device $kind]
        if {![llength $instances($device,$kind)]} continue
        dict for {corner settings} $kind_corners($kind) {
            set folder [sweep_folder $device $corner $kind]
            new_folder $folder
            write_text [file join $folder sweep.sp] \
                [sweep_deck $device $corner $settings $instances($device,$kind) $vgs_max($kind)]
            lappend decks [file join $folder sweep.sp]
        }
    }
}
set triode_devices {}
dict for {device device_lengths} $lengths {
    set instances($device,triode) [device_instances $device triode]
    if {[llength $instances($device,triode)]} { lappend triode_devices $device }
}
foreach device $triode_devices {
    dict for {corner settings} $kind_corners(triode) {
        set folder [sweep_folder $device $corner triode]
        new_folder $folder
        write_text [file join $folder triode.sp] [triode_deck $device $corner $settings $instances($device,triode)]
        lappend decks [file join $folder triode.sp]
    }
}
run_decks $decks

# table rows and noise points from the sweeps
set decks {}
foreach kind $kinds {
    set count [expr {round($vgs_max($kind) / $vgs_step) + 1}]
    dict for {device device_lengths} $lengths {
        if {![llength $instances($device,$kind)]} continue
        dict for {corner settings} $kind_corners($kind) {
            set folder [sweep_folder $device $corner $kind]
            set names v-sweep
            for {set index 1} {$index <= [llength $instances($device,$kind)]} {incr index} {
                lappend names gm_$index id_$index gds_$index vdsat_$index cgg_$index cdd_$index
            }
            set data [read_columns [file join $folder sweep.txt] $names $count]
            set points {}
            set index 0
            foreach instance $instances($device,$kind) {
                incr index
                set key $device,$corner,$kind,$index
                set label "$device at $corner, [instance_label $instance]"
                set branch [sweep_branch $data $index $label]
                set rows {}
                foreach target $gm_id_rows($kind) {
                    set row [at_gm_id $branch $target]
                    if {$row eq ""} continue
                    lappend rows $row
                    if {[dict get $row crossings] > 1} {
                        puts "$label: gm/ID $target /V is also reached at a lower VGS, the row holds the highest"
                    }
                }
                if {[llength $rows] < $noise_points} {
                    fail "$label: [llength $rows] rows between gm/ID [lindex $gm_id_rows($kind) 0] and\
                        [lindex $gm_id_rows($kind) end], at least $noise_points needed"
                }
                set voltages {}
                set noise_rows($key) {}
                for {set point 0} {$point < $noise_points} {incr point} {
                    set row [expr {round(([llength $rows] - 1) * $point / ($noise_points - 1.0))}]
                    lappend voltages [dict get [lindex $rows $row] vgs]
                    lappend noise_rows($key) $row
                }
                lappend points $voltages
                set table($key) $rows
            }
            write_text [file join $folder noise.sp] [noise_deck $device $corner $settings $instances($device,$kind) $points]
            lappend decks [file join $folder noise.sp]
        }
    }
}
run_decks $decks

# noise at the rows, one formatted row for each table row of every instance
foreach kind $kinds {
    dict for {device device_lengths} $lengths {
        if {![llength $instances($device,$kind)]} continue
        dict for {corner settings} $kind_corners($kind) {
            set folder [sweep_folder $device $corner $kind]
            set thermal_energy [expr {4 * $boltzmann * ([dict get $settings temp] + 273.15)}]
            set biases {}
            for {set point 0} {$point < $noise_points} {incr point} {
                set names {}
                for {set index 1} {$index <= [llength $instances($device,$kind)]} {incr index} {
                    lappend names gm_$index id_$index
                }
                lappend biases [read_columns [file join $folder op_$point.txt] $names 1]
            }
            set index 0
            foreach instance $instances($device,$kind) {
                incr index
                set key $device,$corner,$kind,$index
                set label "$device at $corner, [instance_label $instance]"
                set points {}
                for {set point 0} {$point < $noise_points} {incr point} {
                    set gm [dict get [lindex $biases $point] gm_$index]
                    set id [expr {abs([dict get [lindex $biases $point] id_$index])}]
                    lassign [densities [file join $folder noise_${point}_$index.txt]] low_density high_density
                    set thermal [expr {$high_density ** 2}]
                    set flicker [expr {1e3 * ($low_density ** 2 - $thermal)}]
                    if {$gm <= 0 || $id <= 0 || $flicker <= 0} {
                        fail "$label: gm, id or the 1 kHz flicker part not positive at noise point $point"
                    }
                    set row [lindex $noise_rows($key) $point]
                    set target [dict get [lindex $table($key) $row] gm_id]
                    if {abs($gm / $id - $target) > 0.02 * $target} {
                        fail "$label: noise point $point came out at gm/ID [format %.3f [expr {$gm / $id}]] /V, $target /V expected"
                    }
                    lappend points [dict create gm_id [expr {$gm / $id}] \
                        gamma [expr {$thermal / ($thermal_energy * $gm)}] flicker_gate [expr {$flicker / $gm ** 2}]]
                }
                set formatted {}
                set width [dict get $instance w]
                foreach row $table($key) {
                    dict with row {
                        set gm_total [expr {$gm_id * $id}]
                        set gamma_row [noise_at $points $gm_id gamma]
                        set sid_thermal [expr {$gamma_row * $thermal_energy * $gm_total}]
                        set sid_flicker [expr {[noise_at $points $gm_id flicker_gate] * $gm_total ** 2}]
                        if {$gamma_row <= 0 || $sid_flicker <= 0} { fail "$label: noise not positive at gm/ID $gm_id" }
                        lappend formatted [dict create gm_id $gm_id \
                            id_w [format %.5g [expr {1e6 * $id / $width}]] vgs [format %.4f $vgs] \
                            vdsat [format %.4f $vdsat] gds_id [format %.5g [expr {$gds / $id}]] \
                            gm_gds [format %.5g [expr {$gm_total / $gds}]] cgg_w [format %.5g [expr {1e15 * $cgg / $width}]] \
                            cdd_w [format %.5g [expr {1e15 * $cdd / $width}]] \
                            sid_thermal_w [format %.5g [expr {$sid_thermal / $width}]] gamma [format %.4f $gamma_row] \
                            sid_flicker_1hz_w [format %.5g [expr {$sid_flicker / $width}]] \
                            corner_hz [format %.5g [expr {$sid_flicker / $sid_thermal}]]]
                    }
                }
                set formatted_rows($key) $formatted
            }
        }
    }
}

# the main tables, whose rows and columns the tests hold
set names {gm_id id_w vgs vdsat gds_id gm_gds cgg_w sid_thermal_w gamma sid_flicker_1hz_w corner_hz}
dict for {device device_lengths} $lengths {
    set text "# generated by cells/ota/gm_id_tables.tcl, do not edit (sky130_fd_pr__$device, one finger of W $width_um um,\
        |VDS| $vds V, source and bulk on the rail, magnitudes per um of W, sid_thermal_w is all drain noise at 1 MHz,\
        the flicker is scaled from 1 kHz as 1/f)\n"
    append text [join $columns \t]\n
    dict for {corner settings} $corners {
        set index 0
        foreach length $device_lengths {
            incr index
            foreach row $formatted_rows($device,$corner,main,$index) {
                append text [join [list $corner $length {*}[lmap name $names { dict get $row $name }]] \t]\n
            }
        }
    }
    dict set outputs $device.tsv $text
}

# the tables of the OTA's devices at their bias points
set names {gm_id id_w vgs vdsat gds_id gm_gds cgg_w cdd_w sid_thermal_w gamma sid_flicker_1hz_w corner_hz}
dict for {device device_lengths} $lengths {
    if {![llength $instances($device,bias)]} continue
    set text "# generated by cells/ota/gm_id_tables.tcl, do not edit (sky130_fd_pr__$device, one finger of each W and L\
        of cells/ota/design.tcl, source on the rail, |VDS| and |VSB| as given, magnitudes per um of W, cdd_w is the\
        drain capacitance without junctions (AD = 0 as in the schematic), sid_thermal_w is all drain noise at 1 MHz,\
        the flicker is scaled from 1 kHz as 1/f)\n"
    append text [join $bias_columns \t]\n
    dict for {corner settings} $kind_corners(bias) {
        set index 0
        foreach instance $instances($device,bias) {
            incr index
            foreach row $formatted_rows($device,$corner,bias,$index) {
                append text [join [list $corner {*}[lmap name {vds vsb w l} { dict get $instance $name }] \
                    {*}[lmap name $names { dict get $row $name }]] \t]\n
            }
        }
    }
    dict set outputs bias/$device.tsv $text
}

# the triode tables
set count [expr {round($triode_vgs_max / $triode_vgs_step) + 1}]
foreach device $triode_devices {
    set text "# generated by cells/ota/gm_id_tables.tcl, do not edit (sky130_fd_pr__$device, one finger of each W and L\
        of Rz and the choppers in cells/ota/design.tcl, source and drain on the rail, |VSB| as given, magnitudes per um\
        of W, qch_w is the magnitude of the BSIM4 drain and source charges together)\n"
    append text [join $triode_columns \t]\n
    dict for {corner settings} $kind_corners(triode) {
        set path [file join [sweep_folder $device $corner triode] triode.txt]
        set names v-sweep
        for {set index 1} {$index <= [llength $instances($device,triode)]} {incr index} {
            lappend names gds_$index cgg_$index qd_$index qs_$index
        }
        set data [read_columns $path $names $count]
        set index 0
        foreach instance $instances($device,triode) {
            incr index
            set width [dict get $instance w]
            foreach vgs [dict get $data v-sweep] gds [dict get $data gds_$index] cgg [dict get $data cgg_$index] \
                    qd [dict get $data qd_$index] qs [dict get $data qs_$index] {
                set vgs [expr {abs($vgs)}]
                if {$vgs < $triode_vgs_min - 1e-9} continue
                if {$gds <= 0 || $cgg <= 0} {
                    fail "$device at $corner, [instance_label $instance]: gds or cgg not positive at VGS $vgs V"
                }
                append text [join [list $corner {*}[lmap name {vsb w l} { dict get $instance $name }] [format %.2f $vgs] \
                    [format %.5g [expr {1e6 * $gds / $width}]] [format %.5g [expr {1e15 * $cgg / $width}]] \
                    [format %.5g [expr {1e15 * abs($qd + $qs) / $width}]]] \t]\n
            }
        }
    }
    dict set outputs triode/$device.tsv $text
}

# tables, each written whole after every run has passed
set folder [file join $root cells ota tables]
foreach name [dict keys $outputs] {
    file mkdir [file dirname [file join $folder $name]]
    write_text [file join $folder $name.new] [dict get $outputs $name]
}
foreach name [dict keys $outputs] {
    file rename -force [file join $folder $name.new] [file join $folder $name]
    puts "wrote cells/ota/tables/$name ([expr {[llength [split [string trim [dict get $outputs $name]] \n]] - 2}] rows)"
}
puts [format "gm_id_tables: %d runs in %.1f s" [llength [glob -directory $sweep */*.sp]] \
    [expr {([clock milliseconds] - $start) / 1000.0}]]

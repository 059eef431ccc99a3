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
    nfet_01v8_lvt {0.5 1 2 4 6}
    pfet_01v8     {0.5 1 2}
    nfet_01v8     {0.5 1 2 4}
}
set width_um 10
set vds 0.5
set vgs_max 1.2
set vgs_step 0.01
set gm_id_rows {}
for {set value 5} {$value <= 25} {incr value} { lappend gm_id_rows $value }
set noise_points 6
set boltzmann 1.380649e-23
set parallel 4
set columns {
    corner l_um gm_id(1/V) id_w(uA/um) vgs(V) vdsat(V) gds_id(1/V) gm_gds cgg_w(fF/um)
    sid_thermal_w(A^2/Hz/um) gamma sid_flicker_1hz_w(A^2/Hz/um) corner_hz
}

proc write_text {path text} {
    if {[catch {
        set handle [open $path w]
        puts -nonewline $handle $text
        close $handle
    } message]} {
        fail "cannot write $path: $message"
    }
}

# corners
proc read_corners {path} {
    if {![file isfile $path]} { fail "no limits file $path" }
    set corners {}
    set current ""
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {$line eq {[[corner]]}} {
            set current [llength $corners]
            lappend corners {}
            continue
        }
        if {[string index $line 0] eq "\["} {
            set current ""
            continue
        }
        if {$current eq ""} continue
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            fail "$path line $number is garbled: $line"
        }
        regexp {^"(.*)"$} $value -> value
        lset corners $current [dict replace [lindex $corners $current] $key $value]
    }
    if {![llength $corners]} { fail "$path holds no \[\[corner\]\]" }
    set result {}
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} { fail "$path has a corner without $key" }
        }
        set name [dict get $corner name]
        foreach key {vdd temp} {
            if {![is_number [dict get $corner $key]]} {
                fail "$path gives corner $name the $key '[dict get $corner $key]'"
            }
        }
        if {![regexp {^[a-z]+$} [dict get $corner process]]} {
            fail "$path gives corner $name the process '[dict get $corner process]'"
        }
        dict set result $name [dict filter $corner key process vdd temp]
    }
    return $result
}

# kit header of one corner, as signoff writes it
proc kit_header {process temp} {
    global env
    set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set combined [file join $pdk sky130A libs.tech combined]
    set files {}
    foreach name [list parameters_fet_$process parameters_res_nom parameters_cap_nom models_global \
            models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend files [file join $combined continuous $name.spice]
    }
    lappend files [file join $combined corners $process.spice]
    lappend files [file join $combined corners $process specialized_cells.spice]
    set lines {
        .param MC_MM_SWITCH=0
        .param MC_PR_SWITCH=0
        .param corner_factor=1
        .param process_mc_factor=1
        .param mismatch_factor=1
    }
    set lines [lmap line [split [string trim $lines] \n] { string trim $line }]
    foreach path $files {
        if {![file isfile $path]} { fail "no model file $path" }
        lappend lines ".include $path"
    }
    lappend lines ".temp $temp"
    return [join $lines \n]
}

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

# gm/ID sweep of every length of one device, gates tied
proc sweep_deck {device corner settings lengths} {
    global width_um vds vgs_max vgs_step
    set sign [polarity $device]
    set rail [expr {$sign > 0 ? 0 : [dict get $settings vdd]}]
    set lines [list "* gm/ID sweep of sky130_fd_pr__$device at $corner" \
        [kit_header [dict get $settings process] [dict get $settings temp]] \
        "vrail rail 0 $rail" "vgate gate rail 0"]
    set saves {}
    set vectors {}
    set index 0
    foreach length $lengths {
        incr index
        lappend lines "xm$index drain$index gate rail rail sky130_fd_pr__$device w=$width_um l=$length mult=1 m=1" \
            "vdrain$index drain$index rail [expr {$sign * $vds}]"
        foreach name {gm id gds vdsat cgg} {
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

# drain noise at a few gate voltages of every length, one gate source for each
proc noise_deck {device corner settings lengths voltages} {
    global width_um vds
    set sign [polarity $device]
    set rail [expr {$sign > 0 ? 0 : [dict get $settings vdd]}]
    set lines [list "* drain noise of sky130_fd_pr__$device at $corner" \
        [kit_header [dict get $settings process] [dict get $settings temp]] "vrail rail 0 $rail"]
    set index 0
    foreach length $lengths {
        incr index
        lappend lines "xm$index drain$index gate$index rail rail sky130_fd_pr__$device w=$width_um l=$length mult=1 m=1" \
            "vgate$index gate$index rail dc 0 ac 1" \
            "vsense$index drain$index node$index 0" \
            "vdrain$index node$index rail [expr {$sign * $vds}]" \
            "hsense$index out$index 0 vsense$index 1"
    }
    lappend lines .control "set wr_vecnames" "set wr_singlescale" "option numdgt=12"
    for {set point 0} {$point < [llength [lindex $voltages 0]]} {incr point} {
        set vectors {}
        for {set index 1} {$index <= [llength $lengths]} {incr index} {
            set vgs [lindex $voltages $index-1 $point]
            lappend lines [format "alter vgate$index dc = %.9f" [expr {$sign * $vgs}]]
            foreach name {gm id} {
                lappend vectors ${name}_$index
            }
        }
        lappend lines op
        for {set index 1} {$index <= [llength $lengths]} {incr index} {
            foreach name {gm id} {
                lappend lines "let ${name}_$index = [instance $device $index]\[$name\]"
            }
        }
        lappend lines "wrdata op_$point.txt [join $vectors]"
        for {set index 1} {$index <= [llength $lengths]} {incr index} {
            lappend lines "noise v(out$index) vgate$index dec 1 1e3 1e6" "setplot previous" \
                "wrdata noise_${point}_$index.txt onoise_spectrum"
        }
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# ngspice runs, at most $parallel at a time
# The kit's ss parameters take BSIM4's Eta0 below zero in some bins of nfet_01v8,
# nfet_01v8_lvt and pfet_01v8, and ngspice warns on every load, so that one
# warning is let through.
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
            if {[string match -nocase *warning* $line] && ![string match "Warning: Eta0 = * is negative." $line]} {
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
            gds [dict get $data gds_$index] vdsat [dict get $data vdsat_$index] cgg [dict get $data cgg_$index] {
        set id [expr {abs($id)}]
        lappend points [dict create vgs [expr {abs($vgs)}] gm $gm id $id gds $gds \
            vdsat [expr {abs($vdsat)}] cgg $cgg gm_id [expr {$id > 0 ? $gm / $id : 0.0}]]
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
    foreach key {vgs gds vdsat cgg} {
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
        [kit_header [dict get $settings process] [dict get $settings temp]] \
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

# gm/ID sweeps
set decks {}
dict for {device device_lengths} $lengths {
    dict for {corner settings} $corners {
        set folder [file join $sweep ${device}_$corner]
        new_folder $folder
        write_text [file join $folder sweep.sp] [sweep_deck $device $corner $settings $device_lengths]
        lappend decks [file join $folder sweep.sp]
    }
}
run_decks $decks

# table rows and noise points from the sweeps
set decks {}
set count [expr {round($vgs_max / $vgs_step) + 1}]
dict for {device device_lengths} $lengths {
    dict for {corner settings} $corners {
        set folder [file join $sweep ${device}_$corner]
        set names v-sweep
        for {set index 1} {$index <= [llength $device_lengths]} {incr index} {
            lappend names gm_$index id_$index gds_$index vdsat_$index cgg_$index
        }
        set data [read_columns [file join $folder sweep.txt] $names $count]
        set points {}
        set index 0
        foreach length $device_lengths {
            incr index
            set label "$device at $corner, L $length"
            set branch [sweep_branch $data $index $label]
            set rows {}
            foreach target $gm_id_rows {
                set row [at_gm_id $branch $target]
                if {$row eq ""} continue
                lappend rows $row
                if {[dict get $row crossings] > 1} {
                    puts "$label: gm/ID $target /V is also reached at a lower VGS, the row holds the highest"
                }
            }
            if {[llength $rows] < $noise_points} {
                fail "$label: [llength $rows] rows between gm/ID 5 and 25, at least $noise_points needed"
            }
            set voltages {}
            set noise_rows($device,$corner,$length) {}
            for {set point 0} {$point < $noise_points} {incr point} {
                set row [expr {round(([llength $rows] - 1) * $point / ($noise_points - 1.0))}]
                lappend voltages [dict get [lindex $rows $row] vgs]
                lappend noise_rows($device,$corner,$length) $row
            }
            lappend points $voltages
            set table($device,$corner,$length) $rows
        }
        write_text [file join $folder noise.sp] [noise_deck $device $corner $settings $device_lengths $points]
        lappend decks [file join $folder noise.sp]
    }
}
run_decks $decks

# noise at the rows
dict for {device device_lengths} $lengths {
    set text "# generated by cells/ota/gm_id_tables.tcl, do not edit (sky130_fd_pr__$device, one finger of W $width_um um,\
        |VDS| $vds V, source and bulk on the rail, magnitudes per um of W, sid_thermal_w is all drain noise at 1 MHz,\
        the flicker is scaled from 1 kHz as 1/f)\n"
    append text [join $columns \t]\n
    dict for {corner settings} $corners {
        set folder [file join $sweep ${device}_$corner]
        set thermal_energy [expr {4 * $boltzmann * ([dict get $settings temp] + 273.15)}]
        set biases {}
        for {set point 0} {$point < $noise_points} {incr point} {
            set names {}
            for {set index 1} {$index <= [llength $device_lengths]} {incr index} { lappend names gm_$index id_$index }
            lappend biases [read_columns [file join $folder op_$point.txt] $names 1]
        }
        set index 0
        foreach length $device_lengths {
            incr index
            set label "$device at $corner, L $length"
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
                set row [lindex $noise_rows($device,$corner,$length) $point]
                set target [dict get [lindex $table($device,$corner,$length) $row] gm_id]
                if {abs($gm / $id - $target) > 0.02 * $target} {
                    fail "$label: noise point $point came out at gm/ID [format %.3f [expr {$gm / $id}]] /V, $target /V expected"
                }
                lappend points [dict create gm_id [expr {$gm / $id}] \
                    gamma [expr {$thermal / ($thermal_energy * $gm)}] flicker_gate [expr {$flicker / $gm ** 2}]]
            }
            foreach row $table($device,$corner,$length) {
                dict with row {
                    set gm_total [expr {$gm_id * $id}]
                    set gamma_row [noise_at $points $gm_id gamma]
                    set sid_thermal [expr {$gamma_row * $thermal_energy * $gm_total}]
                    set sid_flicker [expr {[noise_at $points $gm_id flicker_gate] * $gm_total ** 2}]
                    if {$gamma_row <= 0 || $sid_flicker <= 0} { fail "$label: noise not positive at gm/ID $gm_id" }
                    append text [join [list $corner $length $gm_id \
                        [format %.5g [expr {1e6 * $id / $width_um}]] [format %.4f $vgs] [format %.4f $vdsat] \
                        [format %.5g [expr {$gds / $id}]] [format %.5g [expr {$gm_total / $gds}]] \
                        [format %.5g [expr {1e15 * $cgg / $width_um}]] \
                        [format %.5g [expr {$sid_thermal / $width_um}]] [format %.4f $gamma_row] \
                        [format %.5g [expr {$sid_flicker / $width_um}]] \
                        [format %.5g [expr {$sid_flicker / $sid_thermal}]]] \t]\n
                }
            }
        }
    }
    set tables($device) $text
}

# tables, each written whole after every run has passed
set folder [file join $root cells ota tables]
file mkdir $folder
foreach device [dict keys $lengths] {
    write_text [file join $folder $device.tsv.new] $tables($device)
}
foreach device [dict keys $lengths] {
    file rename -force [file join $folder $device.tsv.new] [file join $folder $device.tsv]
    puts "wrote cells/ota/tables/$device.tsv ([expr {[llength [split [string trim $tables($device)] \n]] - 2}] rows)"
}
puts [format "gm_id_tables: %d runs in %.1f s" [expr {2 * [dict size $lengths] * [dict size $corners]}] \
    [expr {([clock milliseconds] - $start) / 1000.0}]]

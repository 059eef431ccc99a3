# The OTA's static benches on the schematic at tt, once as written and once
# with each state's .nodeset moved onto the master latch, which is transparent
# while clk is held low. That case was written to land both runs in one state
# and fail the bench; since the complementary slave node it does not, and it
# stands in tests/misses.
set ota_states_work [file join $build ota_states]
file delete -force $ota_states_work

proc ota_states_setup {} {
    global root ota_states_work env
    file mkdir $ota_states_work
    set kit [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] sky130A libs.tech combined]
    set header [file join $ota_states_work header.spice]
    set handle [open $header w]
    puts $handle "* tt"
    foreach line {MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1} {
        puts $handle ".param $line"
    }
    foreach file {parameters_fet_tt parameters_res_nom parameters_cap_nom models_global models_fet
            models_bjt models_diodes models_resistors models_capacitors} {
        puts $handle ".include [file join $kit continuous $file.spice]"
    }
    foreach file {corners/tt.spice corners/tt/specialized_cells.spice rescap/res_typical__cap_typical.spice
            rescap/res_typical__cap_typical__lin.spice} {
        puts $handle ".include [file join $kit $file]"
    }
    puts $handle ".temp 27\n.param vdd=1.8"
    close $handle
    set netlist [file join $ota_states_work cells.spice]
    set handle [open $netlist w]
    foreach file [list cells/ota/ota.spice cells/prims/pair_ota.spice cells/prims/mirror_ota.spice \
            cells/prims/chopper_in.spice cells/prims/chopper_out.spice cells/prims/cap_miller.spice \
            cells/prims/clock_driver.spice] {
        set source [open [file join $root $file]]
        puts $handle [read $source]
        close $source
    }
    close $handle
    return [list $header $netlist]
}

proc ota_states_run {name deck} {
    global root ota_states_work
    lassign [ota_states_setup] header netlist
    set dir [file join $ota_states_work $name]
    file mkdir $dir
    run env SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist SIGNOFF_DIR=$dir \
        [info nameofexecutable] [file join $root bench two_states.tcl] $deck
}

case ota_states_both_take {
    global root
    lassign [ota_states_run written [file join $root bench ota_current.sp]] status output
    if {$status != 0} { error "the bench failed: $output" }
    foreach pattern_name {p1_minus_p2_p1 p1_minus_p2_p2 idd_ua} {
        if {![regexp -line "^$pattern_name = \\S+$" $output]} { error "no $pattern_name in: $output" }
    }
}

case ota_states_nodeset_on_transparent_latch {
    global root ota_states_work
    set handle [open [file join $root bench ota_current.sp]]
    set text [read $handle]
    close $handle
    set moved {}
    foreach line [split $text \n] {
        if {[regexp {^\*@state (p[12]) } $line -> state]} {
            set level [expr {$state eq "p1" ? "{vdd}" : "0"}]
            set line "*@state $state .nodeset v(xdut.xclock.master)=$level"
        }
        lappend moved $line
    }
    file mkdir $ota_states_work
    set deck [file join $ota_states_work moved.sp]
    set handle [open $deck w]
    puts -nonewline $handle [join $moved \n]
    close $handle
    lassign [ota_states_run moved $deck] status output
    if {$status == 0 || ![string match "*did not take*" $output]} {
        error "expected the bench to fail with a state that did not take, got exit $status: $output"
    }
}

# cases of bench/expand_fingers.tcl, which writes the finger-expanded stand-in

proc expand_case {source} {
    global root build
    set target [file join $build expand [file tail $source]]
    file mkdir [file dirname $target]
    file delete -force $target
    set output [expect_pass [info nameofexecutable] [file join $root bench expand_fingers.tcl] $source $target]
    set handle [open $target]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    return [list $output $lines]
}

case expand_fingers_counts {
    global root
    lassign [expand_case [file join $root tests cases merge expand.spice]] output lines
    foreach {pattern count} {{xa_[0-9] *} 3 {xc_[0-9] *} 2 {xone *} 1 {xown a b vss other} 1} {
        set found [llength [lsearch -all $lines $pattern]]
        if {$found != $count} { error "$found lines match '$pattern', $count expected" }
    }
    if {[lsearch -all $lines {*m=*}] ne ""} { error "an expanded line still carries m or mult" }
    if {![string match "*3 kit devices into 6*" $output]} { error "the count printed is wrong: $output" }
}

case expand_fingers_continued_line {
    global root
    lassign [expand_case [file join $root tests cases merge expand.spice]] output lines
    if {[lsearch $lines "xc_2 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10"] < 0} {
        error "the continued line was not joined: [lsearch -all -inline $lines xc_*]"
    }
}

case expand_fingers_missing_netlist {
    global root build
    expect_fail "*no netlist*" [info nameofexecutable] [file join $root bench expand_fingers.tcl] \
        [file join $build expand nothing.spice] [file join $build expand out.spice]
}

foreach {name line} {
    fraction_m "xa a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=1.5"
    zero_m "xa a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=0"
    word_m "xa a b vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=many"
} {
    case expand_fingers_garbled_$name [list apply {{name line} {
        global root build
        set source [file join $build expand garbled_$name.spice]
        file mkdir [file dirname $source]
        set handle [open $source w]
        puts $handle ".subckt bad a b vss\n$line\n.ends bad"
        close $handle
        expect_fail "*no whole count*" [info nameofexecutable] [file join $root bench expand_fingers.tcl] \
            $source [file join $build expand garbled_$name.out.spice]
    }} $name $line]
}

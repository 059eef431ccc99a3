# the output of bench/ota_offset.sp with some of its lines replaced, run on
# the given header and includes
proc offset_bench_output {name header includes lines} {
    global root
    set body [deck_body [file join $root bench ota_offset.sp]]
    foreach {old new} $lines {
        set index [lsearch -exact $body $old]
        if {$index < 0} { error "the bench holds no line '$old'" }
        set body [lreplace $body $index $index {*}$new]
    }
    lassign [run_deck [file join offset_bench $name] \
        [list "* offset bench, $name" {*}$header {*}$includes {*}$body .end]] status output
    if {$status != 0 || [regexp -line {^\s*(Error|.*failed!)} $output]} {
        error "the bench failed: [string range $output end-600 end]"
    }
    return $output
}

# vos_uv on the OTA's schematic at tt without mismatch
proc offset_bench_run {name lines} {
    global root
    set handle [open [file join $root signoff ota.toml]]
    set toml [read $handle]
    close $handle
    if {![regexp -line {^schematic = \[(.*)\]$} $toml -> list]} { error "signoff/ota.toml names no schematic" }
    set includes {}
    foreach path [regexp -all -inline {"[^"]+"} $list] {
        set path [string map {"{cell}" ota} [string trim $path \"]]
        lappend includes ".include [file join $root $path]"
    }
    set output [offset_bench_output $name [split [tt_header] \n] $includes $lines]
    if {![regexp -line {^vos_uv = (\S+)\s*$} $output -> vos]} { error "no vos_uv: [string range $output end-600 end]" }
    return $vos
}

# A known 20 uV source in series with inp must move vos_uv by 20 uV within
# 1 uV, upward, with the chopper held (clk low) and with it running.
proc offset_bench_known {name held} {
    set clock {}
    if {$held} { lappend clock "vclk clk 0 pulse(0 {vdd} 2.5u 1n 1n 1.249u 5u)" [list "vclk clk 0 0"] }
    set plain [offset_bench_run ${name}_plain $clock]
    set shifted [offset_bench_run ${name}_shifted [concat $clock \
        [list "rsource source inp {rinp}" [list "rsource source known {rinp}" "vknown inp known 20u"]]]]
    set moved [expr {$shifted - $plain}]
    if {abs($moved - 20) > 1} { error "vos_uv moved by $moved uV ($plain to $shifted), 20 uV expected" }
}

case offset_bench_known_held { offset_bench_known held 1 }
case offset_bench_known_chopped { offset_bench_known chopped 0 }

# figures of the bench on an ideal stand-in for the OTA, with the given
# waveform in series with inp as its input offset, and the time (us) at which
# each half's transient ended
proc offset_bench_stand_in {name waveform} {
    global root
    set ends {
        "let first_time = tran1.time"
        "let second_time = tran2.time"
        "let first_end_us = 1e6*first_time[length(first_time) - 1]"
        "let second_end_us = 1e6*second_time[length(second_time) - 1]"
        "print first_end_us second_end_us"
        .endc
    }
    # the stand-in has no divider for the bench's .nodeset
    set nodeset ".nodeset v(xdut.xclock.master)={vdd} v(xdut.xclock.slave)={vdd} v(xdut.xclock.nor1)={vdd} v(xdut.xclock.nor2)=0"
    set output [offset_bench_output $name {".param vdd=1.8"} \
        [list ".include [file join $root tests cases offset_bench standin.spice]"] \
        [list "rsource source inp {rinp}" [list "rsource source known {rinp}" "vknown inp known $waveform"] \
            .endc $ends $nodeset {}]]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)\s*$} $line -> figure value]} { dict set figures $figure $value }
    }
    return $figures
}

proc offset_bench_expect {figures name low high} {
    if {![dict exists $figures $name]} { error "no $name: $figures" }
    set value [dict get $figures $name]
    if {$value < $low || $value > $high} { error "$name = $value, expected $low to $high" }
}

# An offset that drifts by 0.15 uV per chopper period never settles, so each
# half must run its five periods and print nothing.
case offset_bench_stand_in_drifting {
    set figures [offset_bench_stand_in drifting "pwl(0 20u 52.5u 20.7875u)"]
    foreach name {vos_uv ib_na settled_first vos_swapped_uv settled_second} {
        if {[dict exists $figures $name]} { error "$name printed for a drifting offset: $figures" }
    }
    offset_bench_expect $figures first_end_us 52.4999 52.5001
    offset_bench_expect $figures second_end_us 52.4999 52.5001
}

# The offset steps from 25 uV to 20 uV at the end of the first period and then
# drifts by 0.05 uV per period, so periods 2 and 3 average 20.025 uV and
# 20.075 uV. Each half must stop after period 3 and print its average.
case offset_bench_stand_in_settling {
    set figures [offset_bench_stand_in settling "pwl(0 25u 12.4u 25u 12.5u 20u 52.5u 20.2u)"]
    offset_bench_expect $figures settled_first 3 3
    offset_bench_expect $figures settled_second 3 3
    offset_bench_expect $figures vos_uv 20.065 20.085
    offset_bench_expect $figures vos_swapped_uv 20.065 20.085
    offset_bench_expect $figures first_end_us 32.5 32.6
    offset_bench_expect $figures second_end_us 32.5 32.6
}

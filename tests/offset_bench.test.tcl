# bench/ota_offset.sp on the OTA's schematic at tt without mismatch, with a
# known 20 uV source in series with inp: vos_uv must move by 20 uV within
# 1 uV, upward, with the chopper held (clk low) and with it running.
proc offset_bench_run {name lines} {
    global root build
    set handle [open [file join $root signoff ota.toml]]
    set toml [read $handle]
    close $handle
    if {![regexp -line {^schematic = \[(.*)\]$} $toml -> list]} { error "signoff/ota.toml names no schematic" }
    set includes {}
    foreach path [regexp -all -inline {"[^"]+"} $list] {
        set path [string map {"{cell}" ota} [string trim $path \"]]
        lappend includes ".include [file join $root $path]"
    }
    set body [deck_body [file join $root bench ota_offset.sp]]
    foreach {old new} $lines {
        set index [lsearch -exact $body $old]
        if {$index < 0} { error "the bench holds no line '$old'" }
        set body [lreplace $body $index $index {*}$new]
    }
    set header [exec [info nameofexecutable] << [string map [list ROOT $root] {
        proc fail {message} { puts stderr $message; exit 1 }
        source [file join ROOT checks values.tcl]
        puts [join [kit_header [dict get [read_corners [file join ROOT signoff ota.limits.toml]] tt]] \n]
    }]]
    lassign [run_deck [file join offset_bench $name] \
        [list "* offset bench, $name" {*}[split $header \n] {*}$includes {*}$body .end]] status output
    if {$status != 0 || [regexp -line {^\s*(Error|.*failed!)} $output]} {
        error "the bench failed: [string range $output end-600 end]"
    }
    if {![regexp -line {^vos_uv = (\S+)\s*$} $output -> vos]} { error "no vos_uv: [string range $output end-600 end]" }
    return $vos
}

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

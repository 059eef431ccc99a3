#!/usr/bin/env tclsh
set usage "usage: tclsh checks/res_tc.tcl NETLIST ?-library DIR? ?-params DIR? ?-config FILE? ?-work DIR?"
set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts "res_tc: $message"
    exit 1
}

source [file join $root checks values.tcl]

# the row's slope
set row res_unit_tc
set temperatures {-40 27 125}
set drive_v 0.1
set band 0.10

# ngspice's default tnom
set tnom_default 27.0

# one [[spec]] row
proc spec_row {path name} {
    if {![file isfile $path]} { fail "no configuration $path" }
    set rows [toml_tables $path spec]
    foreach found $rows {
        if {![dict exists $found name] || [dict get $found name] ne $name} continue
        foreach key {min max corners} {
            if {![dict exists $found $key]} { fail "the row $name of $path gives no $key" }
        }
        foreach key {min max} {
            if {![is_number [dict get $found $key]]} { fail "the row $name of $path gives $key '[dict get $found $key]'" }
        }
        set corners [lmap {whole corner} [regexp -all -inline {"([^"]*)"} [dict get $found corners]] { set corner }]
        if {![llength $corners]} { fail "the row $name of $path names no corner" }
        return [dict create min [dict get $found min] max [dict get $found max] corners $corners]
    }
    fail "$path has no \[\[spec\]\] row $name"
}

# corners of a configuration
proc config_corners {path} {
    global root
    set text [read_text $path]
    set corners {}
    foreach {whole included} [regexp -all -inline -line {^\s*include\s*=\s*"([^"]*)"} $text] {
        set corners [dict merge $corners [read_corners [file join $root $included]]]
    }
    if {[string first {[[corner]]} $text] >= 0} {
        set corners [dict merge $corners [read_corners $path]]
    }
    return $corners
}

# netlist
proc read_netlist {path} {
    set cell ""
    set ends 0
    set flavours {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {$ends} { fail "$path line $number follows .ends: $line" }
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.+)$} $line -> name ports]} {
            if {$cell ne ""} { fail "$path holds a second subcircuit on line $number" }
            set cell $name
            continue
        }
        if {$cell eq ""} { fail "$path line $number stands outside a subcircuit: $line" }
        if {[regexp -nocase {^\.ends(\s|$)} $line]} {
            set ends 1
        } elseif {[regexp -nocase {^x\S+\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__res_xhigh_po_\w+)\s+l=(\S+)(\s+\S+=\S+)*$} $line -> flavour length]} {
            if {![is_number $length] || $length <= 0} { fail "$path line $number gives l '$length'" }
            if {$flavour ni $flavours} { lappend flavours $flavour }
        } elseif {![regexp -nocase {^[cr]\S+\s+\S+\s+\S+\s+(\S+)$} $line -> value] || ![is_number $value]} {
            fail "$path line $number is not understood: $line"
        }
    }
    if {$cell eq ""} { fail "$path holds no subcircuit" }
    if {!$ends} { fail "$path has no .ends" }
    if {[llength $flavours] != 1} { fail "$path holds [llength $flavours] kinds of xhigh_po unit, one expected" }
    set ports [regexp -all -inline {\S+} $ports]
    foreach port $ports {
        if {$port ni {a1 a2 vss}} { fail "$path gives $cell the port '$port', not a1, a2 or vss" }
    }
    foreach port {a1 a2 vss} {
        if {$port ni $ports} { fail "$path gives $cell no port $port" }
    }
    return [dict create cell $cell ports $ports flavour [lindex $flavours 0]]
}

# kit library
proc library_section {path name} {
    set lines {}
    set inside 0
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $line -> section]} {
            set inside [expr {$section eq $name}]
        } elseif {[regexp -nocase {^\s*\.endl} $line]} {
            if {$inside} { return $lines }
        } elseif {$inside} {
            lappend lines $line
        }
    }
    fail "$path has no section .lib $name"
}

proc include_path {line from} {
    if {![regexp -nocase {^\s*\.inc(?:lude)?\s+"?([^"\s]+)"?\s*$} $line -> name]} { return "" }
    return [file normalize [file join [file dirname $from] $name]]
}

# The section of the corner's process with its resistor and capacitor files
# swapped for those of the corner. The library pairs every process with the
# typical passives, while the row takes high resistors at ss and low at ff.
proc corner_includes {library settings} {
    set passives {nom typical high high low low}
    set rescap res_[dict get $passives [dict get $settings res]]__cap_[dict get $passives [dict get $settings cap]]
    set path [file join $library sky130.lib.spice]
    set lines {}
    set swapped 0
    foreach line [library_section $path [dict get $settings process]] {
        set included [include_path $line $path]
        if {$included eq ""} {
            lappend lines $line
            continue
        }
        if {[regexp {^(.*/r\+c)/res_\w+__cap_\w+?(__lin)?\.spice$} $included -> folder suffix]} {
            set included [file join $folder $rescap$suffix.spice]
            incr swapped
        }
        if {![file isfile $included]} { fail "no model file $included" }
        lappend lines ".include \"$included\""
    }
    if {!$swapped} { fail "the section [dict get $settings process] of $path includes no r+c file" }
    return $lines
}

# logical lines
proc logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        regsub {\s[;$].*$} $line "" line
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} continue
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# files a section reads
proc library_texts {lines from} {
    set queue {}
    foreach line $lines {
        set included [include_path $line $from]
        if {$included ne ""} { lappend queue $included }
    }
    set texts {}
    while {[llength $queue]} {
        set queue [lassign $queue path]
        if {[dict exists $texts $path]} continue
        set text [read_text $path]
        dict set texts $path $text
        foreach {whole name} [regexp -all -inline -line -nocase {^\s*\.inc(?:lude)?\s+"?([^"\s]+)"?\s*$} $text] {
            lappend queue [file normalize [file join [file dirname $path] $name]]
        }
    }
    return $texts
}

proc subcircuit {texts name} {
    dict for {path text} $texts {
        set start [regexp -inline -indices -line -nocase "^\\s*\\.subckt\\s+[string map {. \\.} $name]\\s" $text]
        if {![llength $start]} continue
        set body [string range $text [lindex $start 0 0] end]
        set end [regexp -inline -indices -line -nocase {^\s*\.ends\M} $body]
        if {![llength $end]} { fail "$path has no .ends for $name" }
        return [logical_lines [string range $body 0 [lindex $end 0 0]-1]]
    }
    fail "the kit library defines no subcircuit $name"
}

# key=value pairs
proc assignments {text} {
    set found {}
    foreach {whole key value} [regexp -all -inline {(\w+)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}']+)} $text] {
        dict set found [string tolower $key] [string trim $value "{}'"]
    }
    return $found
}

# global parameters
proc global_params {lines from} {
    set found {}
    foreach line $lines {
        set included [include_path $line $from]
        if {$included eq ""} {
            if {[regexp -nocase {^\s*\.param\s+(.*)$} $line -> text]} {
                set found [dict merge $found [assignments $text]]
            }
        } elseif {[string match */r+c/* $included]} {
            foreach logical [logical_lines [read_text $included]] {
                if {[regexp -nocase {^\.param\s+(.*)$} $logical -> text]} {
                    set found [dict merge $found [assignments $text]]
                }
            }
        }
    }
    return $found
}

# A sample function gives its mean, so the kit's spread and mismatch terms
# take their nominal value.
proc tcl::mathfunc::agauss {mean args} { return $mean }
proc tcl::mathfunc::gauss {mean args} { return $mean }
proc tcl::mathfunc::pwr {base exponent} {
    expr {$base < 0 ? -pow(-$base, $exponent) : pow($base, $exponent)}
}

# kit expressions at zero voltage
proc evaluate {text scopes {depth 0}} {
    set expression $text
    if {$depth > 20} { fail "the kit expression '$expression' nests too deep" }
    regsub -all -nocase {\mv\([^()]*\)} $text 0 text
    set result ""
    set scale {f e-15 p e-12 n e-9 u e-6 m e-3 k e3 meg e6 g e9 t e12}
    while {[string length $text]} {
        if {[regexp {^\s+} $text token]} {
        } elseif {[regexp -nocase {^((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?(?![\w.])} $text token number suffix]} {
            append result "double($number[expr {$suffix eq "" ? "" : [dict get $scale [string tolower $suffix]]}])"
        } elseif {[regexp {^([A-Za-z_]\w*)\s*\(} $text token name]} {
            set name [string tolower $name]
            if {$name ni {abs sqrt exp log pow pwr min max agauss gauss}} { fail "the kit expression '$expression' calls $name" }
            append result "$name\("
        } elseif {[regexp {^[A-Za-z_]\w*} $text name]} {
            set token $name
            set name [string tolower $name]
            set value ""
            foreach scope $scopes {
                if {[dict exists $scope $name]} {
                    set value [dict get $scope $name]
                    break
                }
            }
            if {$value eq ""} { fail "the kit expression '$expression' names $name, which the library does not set" }
            append result "([evaluate $value $scopes [expr {$depth + 1}]])"
        } elseif {[regexp {^(\*\*|[-+*/(),])} $text token]} {
            append result $token
        } else {
            fail "the kit expression '$expression' is not understood"
        }
        set text [string range $text [string length $token] end]
    }
    if {[catch {expr $result} value] || ![is_number $value]} { fail "the kit expression '$result' gives '$value'" }
    return $value
}

# resistors of one unit
proc unit_resistors {texts globals flavour w l} {
    set name $flavour
    set scope [dict create w $w l $l mult 1]
    for {set depth 0} {$depth < 5} {incr depth} {
        set lines [subcircuit $texts $name]
        set params [assignments [lindex $lines 0]]
        foreach line [lrange $lines 1 end] {
            if {[regexp -nocase {^\.param\s+(.*)$} $line -> text]} {
                set params [dict merge $params [assignments $text]]
            }
        }
        set params [dict merge $params $scope]
        set resistors [lsearch -all -inline -regexp $lines {^[rR]}]
        set calls [lsearch -all -inline -regexp $lines {^[xX]}]
        if {[llength $resistors]} break
        if {[llength $calls] != 1} { fail "$name holds no resistor and [llength $calls] subcircuits" }
        set words [regsub -all {\s*=\s*} [lindex $calls 0] =]
        set name [lindex [lsearch -all -inline -not [lrange $words 1 end] *=*] end]
        set scope {}
        dict for {key text} [assignments [lindex $calls 0]] {
            dict set scope $key [evaluate $text [list $params $globals]]
        }
    }
    if {![llength $resistors]} { fail "$flavour reaches no resistor" }
    set found {}
    foreach line $resistors {
        set plain [regsub -all {\{[^{}]*\}} $line 0]
        set words [lsearch -all -inline -not [lrange [regsub -all {\s*=\s*} $plain =] 1 end] *=*]
        if {[llength $words] == 3 && [is_number [lindex $words 2]]} {
            set value [lindex $words 2]
        } elseif {[llength $words] != 2} {
            fail "[lindex $line 0] of $name names a model card, which this check does not read, or is garbled: $line"
        } elseif {![regexp -nocase {\mr\s*=\s*(\{[^{}]*\}|\S+)} $line -> value]} {
            fail "[lindex $line 0] of $name gives no r"
        }
        set coefficients [dict create tc1 0 tc2 0 tnom $::tnom_default]
        dict for {key text} [assignments $plain] {
            if {$key ni {tc1 tc2 tnom}} continue
            if {![is_number $text]} { fail "[lindex $line 0] of $name gives $key '$text'" }
            dict set coefficients $key $text
        }
        set ohm [evaluate [string trim $value "{}"] [list $params $globals]]
        lappend found [dict merge [dict create name [lindex $line 0] ohm $ohm] $coefficients]
    }
    return $found
}

proc unit_ohm {resistors temperature} {
    set sum 0.0
    foreach resistor $resistors {
        set delta [expr {$temperature - [dict get $resistor tnom]}]
        set sum [expr {$sum + [dict get $resistor ohm] * (1.0 + [dict get $resistor tc1] * $delta + [dict get $resistor tc2] * $delta * $delta)}]
    }
    return $sum
}

proc slope_ppm_k {low middle high} {
    global temperatures
    expr {1e6 * ($high - $low) / ([lindex $temperatures end] - [lindex $temperatures 0]) / $middle}
}

proc figure {name value {digits 3}} {
    puts [format "%s = %.${digits}f" $name $value]
}

# arguments
set arguments $argv
set library [file join [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne "" ? $env(PDK_ROOT) : "/opt/pdk"}] sky130A libs.tech ngspice]
set params [file join $root cells prims]
set config [file join $root signoff prims.toml]
set work [file join $root build res_tc]
set netlist ""
while {[llength $arguments]} {
    set arguments [lassign $arguments argument]
    switch -- $argument {
        -library - -params - -config - -work {
            if {![llength $arguments]} { fail $usage }
            set arguments [lassign $arguments [string range $argument 1 end]]
        }
        default {
            if {$netlist ne "" || [string match -* $argument]} { fail $usage }
            set netlist $argument
        }
    }
}
if {$netlist eq ""} { fail $usage }

# The sign-off empties its folder on every run, so the netlist is read from a
# copy in the check's own folder.
if {![file isfile $netlist]} { fail "no netlist $netlist" }
file mkdir $work
set copy [file join [file normalize $work] [file tail $netlist]]
if {[file normalize $netlist] ne $copy && [catch {file copy -force $netlist $copy} message]} {
    fail "cannot copy $netlist: $message"
}
set cell [read_netlist $copy]

set spec [spec_row $config $row]
set corners [config_corners $config]
if {"tt" ni [dict get $spec corners]} { fail "the row $row of $config has no corner tt" }
if {![file isfile [file join $library sky130.lib.spice]]} { fail "no kit library [file join $library sky130.lib.spice]" }

# hand figure
lassign [read_params [file join $params [dict get $cell cell].params]] generator options
if {$generator ne "res_xhigh_array"} { fail "[dict get $cell cell].params names generator '$generator', res_xhigh_array expected" }
foreach key {w l} {
    if {![dict exists $options $key] || ![is_number [dict get $options $key]] || [dict get $options $key] <= 0} {
        fail "[dict get $cell cell].params gives no length for $key"
    }
}
set section [corner_includes $library [dict get $corners tt]]
set from [file join $library sky130.lib.spice]
set resistors [unit_resistors [library_texts $section $from] [global_params $section $from] \
    [dict get $cell flavour] [dict get $options w] [dict get $options l]]
foreach resistor $resistors {
    set name [dict get $resistor name]
    figure hand.$name.ohm [dict get $resistor ohm] 1
    figure hand.$name.tc1_ppm_k [expr {1e6 * [dict get $resistor tc1]}] 1
    figure hand.$name.tc2_ppm_k2 [expr {1e6 * [dict get $resistor tc2]}] 2
}
set hand [slope_ppm_k {*}[lmap temperature $temperatures { unit_ohm $resistors $temperature }]]
figure hand.slope_ppm_k $hand 1

# each corner of the row
set results {}
foreach corner [dict get $spec corners] {
    if {![dict exists $corners $corner]} { fail "$config and its limits define no corner $corner" }
    set lines [list "* res_tc: [dict get $cell cell] at $corner with the kit's libs.tech/ngspice library"]
    lappend lines {*}[corner_includes $library [dict get $corners $corner]] ".include \"$copy\"" \
        "xdut [dict get $cell ports] [dict get $cell cell]" \
        "vss vss 0 0" "vdrive a1 0 $drive_v" "vend a2 0 0" \
        .control "dc temp [lindex $temperatures 0] [lindex $temperatures end] 1" \
        "let resistance = $drive_v/i(vend)"
    set names {}
    foreach temperature $temperatures {
        set name r_[string map {- m} $temperature]_kohm
        lappend names $name
        lappend lines "let $name = resistance\[[expr {$temperature - [lindex $temperatures 0]}]\]/1000"
    }
    lappend lines "print $names > result.txt" .endc .end
    set result [run_ngspice [file join $work $corner] $lines "the deck of $corner" result.txt]
    set printed [printed $result $names]
    set values [lmap name $names { dict get $printed $name }]
    foreach name $names value $values { figure $corner.$name $value }
    set slope [slope_ppm_k {*}$values]
    figure $corner.slope_ppm_k $slope 1
    dict set results $corner $slope
}

# verdict
# The kit's two model sets disagree on the body's coefficient (-1.47e-3/K
# here, -2.47e-3/K in the continuous models whose figure the row was set
# from), so the row's band is reported and the row stays open in
# signoff/pending; the check holds the simulation to its own library.
set difference [expr {([dict get $results tt] - $hand) / $hand}]
figure tt.hand_difference_pct [expr {100.0 * $difference}] 2
set min [dict get $spec min]
set max [dict get $spec max]
set outside 0
dict for {corner slope} $results {
    if {$slope < $min || $slope > $max} {
        puts [format "note: %s slope %.1f ppm/K outside the row's %s to %s ppm/K" $corner $slope $min $max]
        incr outside
    }
}
if {abs($difference) > $band} {
    fail [format "FAIL, tt slope %+.2f %% off the hand figure %.1f ppm/K, more than %d %%" \
        [expr {100.0 * $difference}] $hand [expr {round(100 * $band)}]]
}
puts [format "res_tc: pass, tt %+.2f %% off the hand figure, %d of %d slopes outside the row's %s to %s ppm/K" \
    [expr {100.0 * $difference}] $outside [dict size $results] $min $max]

# The script that sources this file defines fail, which every reader here
# calls on a bad input.

proc is_number {text} {
    expr {[string is double -strict $text] && $text == $text && abs($text) < 1e300}
}

# spice numbers with their scale suffixes
proc spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(t|g|meg|k|mil|m|u|n|p|f|a)?$} \
            $text -> mantissa suffix]} {
        error "'$text' is no number"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

# one csv record, with quoted fields
proc split_record {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set index 0} {$index < $length} {incr index} {
        set char [string index $line $index]
        if {$quoted} {
            if {$char ne "\""} {
                append field $char
            } elseif {[string index $line [expr {$index + 1}]] eq "\""} {
                append field "\""
                incr index
            } else {
                set quoted 0
            }
        } elseif {$char eq "\""} {
            if {$field ne ""} { error "a quote inside an unquoted field" }
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} { error "an unterminated quote" }
    lappend fields $field
    return $fields
}

proc read_text {path} {
    if {[catch {
        set handle [open $path]
        set text [read $handle]
        close $handle
    } message]} {
        fail "cannot read $path: $message"
    }
    return $text
}

# the records of a values file, each row, where, value, unit and netlist
proc values_records {path} {
    if {![file isfile $path]} { fail "no values file $path" }
    set text [read_text $path]
    set lines [split [string trimright $text \n] \n]
    if {[string trimright [lindex $lines 0] \r] ne "row,where,value,unit,netlist"} {
        fail "$path is not a signoff values file (header [string range [lindex $lines 0] 0 60])"
    }
    set records {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trimright $line \r]
        if {[catch {split_record $line} fields]} {
            fail "$path line $number is garbled: $fields"
        }
        if {[llength $fields] != 5} {
            fail "$path line $number is garbled: [llength $fields] fields, 5 expected"
        }
        if {![is_number [lindex $fields 2]]} {
            fail "$path line $number is garbled: value '[lindex $fields 2]' is no number"
        }
        lappend records $fields
    }
    return $records
}

# tt figures of a values file, keyed by row and netlist
proc read_values {path} {
    set figures {}
    foreach record [values_records $path] {
        lassign $record row where value unit netlist
        if {$where ne "tt" && ![string match "tt, *" $where]} continue

        # a 3sigma row gives two lines, mean less and mean plus 3 sigma, which
        # no check here reads
        if {[string match "tt, 3sigma of * samples" $where]} continue
        if {[dict exists $figures [list $row $netlist]]} {
            fail "$path holds $row at tt twice for the $netlist netlist"
        }
        dict set figures [list $row $netlist] [list $value $unit $where]
    }
    return $figures
}

proc figure_rows {figures row} {
    dict filter $figures script {key value} { expr {[lindex $key 0] eq $row} }
}

# the tt figures of one row, or its sigma over samples at tt; none is a failure
proc tt_records {figures path row sampled} {
    set records [figure_rows $figures $row]
    dict for {key record} $records {
        set where [lindex $record 2]
        if {$sampled ? ![string match "tt, sigma of * samples" $where] : $where ne "tt"} {
            dict unset records $key
        }
    }
    if {![dict size $records]} {
        fail "$path holds no [expr {$sampled ? "sigma of " : ""}]$row at tt"
    }
    return $records
}

# a parameter file: a generator name and a key-value list
proc read_params {path} {
    set text [read_text $path]
    if {[catch {llength $text} count] || $count != 2
            || [catch {dict size [lindex $text 1]}]} {
        fail "$path is garbled"
    }
    return $text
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

# The tables [[name]] of a TOML file of signoff's, each a dict of its keys
# with the quotes of a quoted string taken off; a line of one that is no
# key = value fails.
proc toml_tables {path name} {
    set tables {}
    set current ""
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[string index $line 0] eq "\["} {
            set current ""
            if {$line eq "\[\[$name\]\]"} {
                set current [llength $tables]
                lappend tables {}
            }
            continue
        }
        if {$current eq ""} continue
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key text]} { fail "$path line $number is garbled: $line" }
        regexp {^"(.*)"$} $text -> text
        lset tables $current [dict replace [lindex $tables $current] $key $text]
    }
    return $tables
}

# corners
proc read_corners {path} {
    if {![file isfile $path]} { fail "no limits file $path" }
    set corners [lmap corner [toml_tables $path corner] { dict merge {res nom cap nom} $corner }]
    set result {}
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} { fail "$path has a corner without $key" }
        }
        foreach key {vdd temp res cap} {
            set text [dict get $corner $key]
            if {$key in {vdd temp} ? ![is_number $text] : $text ni {nom high low}} {
                fail "$path gives corner [dict get $corner name] the $key '$text'"
            }
        }
        dict set result [dict get $corner name] $corner
    }
    if {![dict size $result]} { fail "$path holds no \[\[corner\]\]" }
    return $result
}

# kit header of one corner, as signoff writes it
proc kit_header {settings} {
    global env
    set pdk [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne "" ? $env(PDK_ROOT) : "/opt/pdk"}]
    set combined [file join $pdk sky130A libs.tech combined]
    set process [dict get $settings process]
    set passives {nom typical high high low low}
    set res [dict get $settings res]
    set cap [dict get $settings cap]
    set files {}
    foreach name [list parameters_fet_$process parameters_res_$res parameters_cap_$cap models_global \
            models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend files [file join $combined continuous $name.spice]
    }
    lappend files [file join $combined corners $process.spice] [file join $combined corners $process specialized_cells.spice]
    set rescap res_[dict get $passives $res]__cap_[dict get $passives $cap]
    lappend files [file join $combined rescap $rescap.spice] [file join $combined rescap ${rescap}__lin.spice]
    set lines [list ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1" \
        ".param process_mc_factor=1" ".param mismatch_factor=1"]
    foreach path $files {
        if {![file isfile $path]} { fail "no model file $path" }
        lappend lines ".include $path"
    }
    lappend lines ".option seed=1" ".temp [dict get $settings temp]" ".param vdd=[dict get $settings vdd]"
    return $lines
}

# kit device lines of a schematic, by instance name: flavour, w, l, m
proc devices {directory cell} {
    set path [file join $directory $cell.spice]
    set found {}
    foreach line [split [read_text $path] \n] {
        if {![regexp -nocase {^(x\S+)\s.*\ssky130_fd_pr__(\S+)\s(.*)$} $line -> name flavour rest]} continue
        set size {}
        foreach key {w l m} {
            if {![regexp -nocase "(?:^|\\s)$key=(\\S+)" $rest -> value] || ![is_number $value]} {
                fail "$path gives $name no number for $key"
            }
            dict set size $key $value
        }
        dict set found [string tolower $name] [dict merge [dict create flavour $flavour] $size]
    }
    if {![dict size $found]} { fail "$path holds no kit device" }
    return $found
}

proc device {devices cell name} {
    if {![dict exists $devices $name]} { fail "the schematic of $cell has no device $name" }
    return [dict get $devices $name]
}

# rows of a tab-separated table after its two header lines
proc table {path} {
    set lines [split [string trim [read_text $path]] \n]
    if {[llength $lines] < 3 || ![string match "# generated*" [lindex $lines 0]]} {
        fail "$path is no generated table"
    }
    set columns [split [lindex $lines 1] \t]
    set rows {}
    foreach line [lrange $lines 2 end] {
        set fields [split $line \t]
        if {[llength $fields] != [llength $columns]} { fail "$path holds a garbled row: $line" }
        lappend rows [dict create {*}[concat {*}[lmap column $columns field $fields { list $column $field }]]]
    }
    return $rows
}

# ngspice in batch mode on the deck given as lines, in a fresh folder WORK
# with one thread; any error line of the log, a failed exit or a missing
# result file fails with LABEL
proc run_ngspice {work lines label result} {
    if {[auto_execok ngspice] eq ""} { fail "no ngspice on PATH" }
    file delete -force $work
    file mkdir $work
    write_text [file join $work .spiceinit] "set num_threads=1\n"
    write_text [file join $work run.sp] [join $lines \n]\n
    set log [file join $work run.log]
    set status [catch {exec sh -c {cd "$1" && exec ngspice -b run.sp > run.log 2>&1} sh $work} message]
    set output [expr {[file isfile $log] ? [read_text $log] : ""}]
    foreach line [split $output \n] {
        foreach pattern {
            {(?i)^\s*(error|fatal)\M}
            {(?i)simulation\(s\) aborted}
            {(?i)timestep too small}
            {(?i)no such (command|vector|device)}
            {(?i)unable to open}
            {(?i)^\s*undefined parameter}
            {(?i)too (few|many) parameters for subcircuit}
            {(?i)could not find}
        } {
            if {[regexp $pattern $line]} { fail "ngspice failed on $label: [string trim $line] (log $log)" }
        }
    }
    if {$status} { fail "ngspice failed on $label: [lindex [split [string trim $message] \n] 0] (log $log)" }
    set path [file join $work $result]
    if {![file isfile $path]} { fail "ngspice wrote no $path (log $log)" }
    return $path
}

# the numbers a deck printed as 'name = value', each name once
proc printed {path names} {
    set found {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value] && $name in $names} {
            if {![is_number $value]} { fail "$path gives $name '$value'" }
            dict set found $name $value
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} { fail "$path prints no $name" }
    }
    return $found
}

# a kit device line of the size given, on the terminals given
proc kit_instance {size terminals} {
    format "%s sky130_fd_pr__%s w=%s l=%s mult=%s m=%s" \
        $terminals [dict get $size flavour] [dict get $size w] [dict get $size l] [dict get $size m] [dict get $size m]
}

# The script that sources this file defines fail, which every reader here
# calls on a bad input.

proc is_number {text} {
    expr {[string is double -strict $text] && $text == $text && abs($text) < 1e300}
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

# tt figures of a values file, keyed by row and netlist
proc read_values {path} {
    if {![file isfile $path]} { fail "no values file $path" }
    set text [read_text $path]
    set lines [split [string trimright $text \n] \n]
    if {[string trimright [lindex $lines 0] \r] ne "row,where,value,unit,netlist"} {
        fail "$path is not a signoff values file (header [string range [lindex $lines 0] 0 60])"
    }
    set figures {}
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
        lassign $fields row where value unit netlist
        if {![is_number $value]} {
            fail "$path line $number is garbled: value '$value' is no number"
        }
        if {$where ne "tt" && ![string match "tt, *" $where]} continue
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

# a parameter file: a generator name and a key-value list
proc read_params {path} {
    set text [read_text $path]
    if {[catch {llength $text} count] || $count != 2
            || [catch {dict size [lindex $text 1]}]} {
        fail "$path is garbled"
    }
    return $text
}

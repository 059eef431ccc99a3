proc snofloor::mos_block {cell args} {
    set opts [options mos_block $args {
        flavour REQUIRED w REQUIRED l REQUIRED pattern REQUIRED dummies 1 ring 0.29 net vss
    }]
    check_name mos_block $cell
    flavour mos_block flavour [dict get $opts flavour]
    set ring [length mos_block ring [dict get $opts ring] 0.29]
    set net [dict get $opts net]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
        fail "mos_block: parameter 'net' = '$net' is no net name"
    }
    ringed_array $cell [dict get $opts flavour] [dict get $opts w] [dict get $opts l] \
        [dict get $opts pattern] [dict get $opts dummies] $ring $net
}

# the skewed crossings of the hand analysis beside the locked corners:
# processes sf and fs at both supplies and both temperatures, nominal passives
set crossings {}
foreach process {sf fs} {
    foreach {temperature word} {-40 cold 125 hot} {
        foreach {vdd supply} {1.62 lv 1.98 hv} {
            dict set crossings ${process}_${word}_$supply \
                [dict create process $process vdd $vdd temp $temperature res nom cap nom]
        }
    }
}

# The device tables hold each process and temperature once, since a device
# with its source on the rail does not see the supply. A crossing reads the
# tables of a locked corner of its process and temperature, or else its own,
# named by the process and the word for the temperature (fs_hot).
proc table_corner {corners settings} {
    dict for {name locked} $corners {
        if {[dict get $locked process] eq [dict get $settings process]
                && [dict get $locked temp] == [dict get $settings temp]} {
            return $name
        }
    }
    return [dict get $settings process]_[expr {[dict get $settings temp] < 27 ? "cold" : "hot"}]
}

# every crossing's tables, each under its name with its settings at 1.62 V
proc crossing_tables {corners crossings} {
    set tables {}
    dict for {name settings} $crossings {
        set table [table_corner $corners $settings]
        if {![dict exists $corners $table] && ![dict exists $tables $table]} {
            dict set tables $table [dict replace $settings vdd 1.62]
        }
    }
    return $tables
}

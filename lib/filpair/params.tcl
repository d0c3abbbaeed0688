namespace eval filpair {
    # upper bounds of the options
    variable limit
    array set limit {
        w           10
        l           10
        fingers     64
        devices     8
        ratio       32
        dummies     4
        gates       100
        switch_w    2
        bits        4
        groups      8
        units       16
        row_units   32
        inverter_w  10
        inverter_l  2
        logic_gates 32
        plate       100
        ring_width  2
        ring_gap    2
        cell_gap    10
        place       10000
    }
}

# A default of ? marks a required option. A value that is itself one of the option names
# stands for a value left out, as in "-fingers -dummies 2".
proc filpair::options {who defaults arglist} {
    set given {}
    set count [llength $arglist]
    for {set i 0} {$i < $count} {incr i 2} {
        set key [lindex $arglist $i]
        if {![string match -* $key] || [string is double -strict $key]} {
            error "$who: value \"$key\" has no option name in front of it"
        }
        set name [string range $key 1 end]
        if {![dict exists $defaults $name]} {
            error "$who: unknown option $key"
        }
        if {[dict exists $given $name]} {
            error "$who: option $key is given twice"
        }
        set value [lindex $arglist $i+1]
        if {$i + 1 == $count || ([string match -* $value] && [dict exists $defaults [string range $value 1 end]])} {
            error "$who: option $key has no value"
        }
        dict set given $name $value
    }

    set result {}
    dict for {name value} $defaults {
        if {[dict exists $given $name]} {
            dict set result $name [dict get $given $name]
        } elseif {$value eq "?"} {
            error "$who: parameter $name is missing"
        } else {
            dict set result $name $value
        }
    }
    return $result
}

proc filpair::require_number {who name value min {unit um} {max ""}} {
    if {![string is double -strict $value]} {
        error "$who: parameter $name must be a number, got \"$value\""
    }
    # NaN passes every comparison below, and Inf only fails later while snapping
    if {!($value > -1e300 && $value < 1e300)} {
        error "$who: parameter $name must be a finite number, got \"$value\""
    }
    if {$value < $min - 1e-9} {
        error "$who: parameter $name must be at least [format %.6g $min] $unit, got $value"
    }
    if {$max ne "" && $value > $max + 1e-9} {
        error "$who: parameter $name must be at most [format %.6g $max] $unit, got $value"
    }
}

# a size that would be snapped in the layout and copied unsnapped into a schematic
proc filpair::require_size {who name value min {max ""}} {
    variable grid
    require_number $who $name $value $min um $max
    set steps [expr {$value / $grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "$who: parameter $name must be on the $grid um grid, got $value"
    }
}

# a position, refused off the grid like a size
proc filpair::require_place {who name value} {
    variable limit
    require_size $who $name $value [expr {-$limit(place)}] $limit(place)
}

proc filpair::require_count {who name value {even 0} {multiple 1} {max ""}} {
    # decimal only, since Tcl reads 0x10 as 16 and 010 as 8
    if {![regexp {^(0|[1-9][0-9]*)$} $value]} {
        error "$who: parameter $name must be a whole number, got \"$value\""
    }
    if {$value < 1} {
        error "$who: parameter $name must be positive, got $value"
    }
    if {$max ne "" && $value > $max} {
        error "$who: parameter $name must be at most $max, got $value"
    }
    if {$even && $value % 2} {
        error "$who: parameter $name must be even, got $value"
    }
    if {$value % $multiple} {
        error "$who: parameter $name must be a multiple of $multiple, got $value"
    }
}

proc filpair::require_choice {who name value choices} {
    if {$value ni $choices} {
        error "$who: parameter $name must be one of [join $choices {, }], got \"$value\""
    }
}

proc filpair::require_width {who value {max ""} {name w}} {
    variable device_min
    variable limit
    if {$max eq ""} {
        set max $limit(w)
    }
    require_size $who $name $value $device_min(w) $max
}

proc filpair::require_length {who value {max ""} {name l}} {
    variable device_min
    variable limit
    if {$max eq ""} {
        set max $limit(l)
    }
    require_size $who $name $value $device_min(l) $max
}

# the one form of a size in the layout, the schematics and every returned dict
proc filpair::grid_form {p names} {
    foreach name $names {
        dict set p $name [um [grid_units [dict get $p $name]]]
    }
    return $p
}

# A row or ring inside a primitive is drawn without a check of its own, because the primitive has
# passed its check and its rows and rings may reach past the bounds of x and y.
proc filpair::part {name args} {
    return [${name}_draw [options filpair::$name [${name}_defaults] $args]]
}

# grid conversions
proc filpair::grid_units {value} {
    variable grid
    return [expr {int(round($value / $grid))}]
}

proc filpair::um {units} {
    variable grid
    set text [format %.3f [expr {$units * $grid}]]
    set text [string trimright [string trimright $text 0] .]
    if {$text in {"" "-"}} {
        set text 0
    }
    return $text
}

proc filpair::rule_units {name} {
    variable rule
    return [grid_units $rule($name)]
}

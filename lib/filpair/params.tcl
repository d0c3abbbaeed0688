# option parsing and parameter checks shared by every primitive

namespace eval filpair {}

# read "-name value" pairs against a dict of defaults; a default of ? marks a required option
proc filpair::options {who defaults arglist} {
    if {[llength $arglist] % 2} {
        error "$who: options must come in -name value pairs"
    }
    set given {}
    foreach {key value} $arglist {
        set name [string trimleft $key -]
        if {![string match -* $key] || ![dict exists $defaults $name]} {
            error "$who: unknown option $key"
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

proc filpair::require_number {who name value min {unit um}} {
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
}

proc filpair::require_count {who name value {even 0} {multiple 1}} {
    if {![string is integer -strict $value]} {
        error "$who: parameter $name must be a whole number, got \"$value\""
    }
    if {$value < 1} {
        error "$who: parameter $name must be positive, got $value"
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

proc filpair::require_width {who value} {
    variable device_min
    require_number $who w $value $device_min(w)
}

proc filpair::require_length {who value} {
    variable device_min
    require_number $who l $value $device_min(l)
}

# um to grid units, and back
proc filpair::u {value} {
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

# a rule value in grid units
proc filpair::r {name} {
    variable rule
    return [u $rule($name)]
}

namespace eval sizing {
    variable processes {tt ss ff sf fs}
}

proc sizing::toml_value {where text} {
    set text [string trim $text]
    if {[regexp {^"([^"]*)"\s*(#.*)?$} $text -> string]} {
        return $string
    }
    if {[regexp {^\{(.*)\}\s*(#.*)?$} $text -> inner]} {
        set table {}
        foreach item [split $inner ,] {
            if {[string trim $item] eq ""} {
                continue
            }
            if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+?)\s*$} $item -> key value]} {
                error "$where: cannot read \"$item\""
            }
            dict set table $key [toml_value $where $value]
        }
        return $table
    }
    regsub {\s*#.*$} $text {} bare
    if {[string is double -strict $bare] || $bare in {true false}} {
        return $bare
    }
    error "$where: cannot read the value \"$text\""
}

proc sizing::check_corner {where corner} {
    variable processes
    foreach key {name process vdd temp params} {
        if {![dict exists $corner $key]} {
            error "$where: corner has no $key"
        }
    }
    if {[dict get $corner process] ni $processes} {
        error "$where: process \"[dict get $corner process]\" is not one of $processes"
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $corner $key]]} {
            error "$where: $key is not a number"
        }
    }
    if {[dict get $corner vdd] <= 0} {
        error "$where: vdd must be positive"
    }
    if {![dict exists $corner params cload] || ![string is double -strict [dict get $corner params cload]]} {
        error "$where: params has no numeric cload"
    }
    return [dict remove $corner line]
}

proc sizing::read_corners {path} {
    set corners {}
    set corner {}
    set inside 0
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend corners [check_corner "$path:[dict get $corner line]" $corner]
            }
            set inside [expr {$line eq {[[corner]]}}]
            set corner [dict create line $number]
            continue
        }
        # every line is read, inside a corner or not, so a garbled line anywhere is refused
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $line -> key value]} {
            error "$path:$number: cannot read \"$line\""
        }
        set value [toml_value $path:$number $value]
        if {$inside} {
            dict set corner $key $value
        }
    }
    if {$inside} {
        lappend corners [check_corner "$path:[dict get $corner line]" $corner]
    }
    if {![llength $corners]} {
        error "$path: no \[\[corner\]\] tables"
    }
    set names [lmap corner $corners {dict get $corner name}]
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "$path: corner names repeat: $names"
    }
    return $corners
}

proc sizing::corner_named {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "no corner named $name"
}

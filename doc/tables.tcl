# the caller sets tool
proc fail {message} {
    puts stderr "$::tool: $message"
    exit 1
}

proc slurp {path} {
    if {[catch {open $path} f]} {
        fail "cannot read $path"
    }
    set text [read $f]
    close $f
    return $text
}

# a finite number; string is double alone lets nan and inf through
proc is_number {value} {
    if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite]} {
        return 0
    }
    return $finite
}

proc figure {text name path} {
    set found [regexp -all -inline -line "^$name = (\\S+)\$" $text]
    if {[llength $found] > 2} {
        fail "$name is given [expr {[llength $found] / 2}] times in $path"
    }
    if {![llength $found] || ![is_number [lindex $found 1]]} {
        fail "no $name in $path"
    }
    return [lindex $found 1]
}

# decimals by unit; a fixed count keeps a whole-unit change visible to the last-digit check
set decimals {dB 2 MHz 2 nV/rtHz 2 uA 1 mV 3 uS 1 V 3 um2 1 codes 0}

proc number {value unit} {
    global decimals
    if {![dict exists $decimals $unit]} {
        fail "no decimals set for the unit $unit"
    }
    if {![is_number $value]} {
        fail "\"$value\" is not a number in $unit"
    }
    return [format %.[dict get $decimals $unit]f $value]
}

proc table {header rows} {
    set widths [lmap column $header {string length $column}]
    foreach row $rows {
        set i 0
        foreach cell $row {
            lset widths $i [expr {max([lindex $widths $i], [string length $cell])}]
            incr i
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] " "]
    set lines [list $rule]
    lappend lines [string trimright [join [lmap cell $header width $widths {format %-*s $width $cell}] " "]] $rule
    foreach row $rows {
        lappend lines [string trimright [join [lmap cell $row width $widths {format %-*s $width $cell}] " "]]
    }
    lappend lines $rule
    return [join $lines \n]
}

proc heading {title} {
    return "$title\n[string repeat ~ [string length $title]]\n\n"
}

proc series {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# csv::split accepts a stray or unclosed quote, so each record is held to the grammar first
proc csv_fields {line} {
    set field {(?:"(?:[^"]|"")*"|[^",]*)}
    if {![regexp "^${field}(?:,${field})*\$" $line]} {
        error "not a CSV record"
    }
    return [csv::split $line]
}

proc read_values {path} {
    set lines [split [string trimright [slurp $path] \n] \n]
    set header {row where value unit netlist}
    if {[catch {csv_fields [lindex $lines 0]} fields] || $fields ne $header} {
        fail "$path:1: expected the header [join $header ,]"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {csv_fields $line} fields] || [llength $fields] != 5} {
            fail "$path:$number: expected five fields, got \"$line\""
        }
        lassign $fields row where value unit netlist
        if {![is_number $value]} {
            fail "$path:$number: value of $row at $where is not a number: \"$value\""
        }
        if {[dict exists $values $row $where]} {
            fail "$path:$number: $row at $where is given twice"
        }
        dict set values $row $where [dict create value $value unit $unit netlist $netlist]
    }
    return $values
}

# values.csv marks each record with the netlist it was simulated on (layout or schematic)
proc record {values path row where netlist} {
    if {![dict exists $values $row]} {
        fail "$path: no $row row"
    }
    if {![dict exists $values $row $where]} {
        fail "$path: no $row at $where"
    }
    set record [dict get $values $row $where]
    if {[dict get $record netlist] ne $netlist} {
        fail "$path: $row at $where was simulated on the [dict get $record netlist] netlist, not the $netlist"
    }
    return $record
}

# [[KIND]] blocks of a TOML file, as dicts of their keys; strings lose their quotes, and
# inline tables and arrays are kept as written. A line of another form inside such a block
# fails, so an array split over lines must not stand in one. Other sections are skipped.
proc read_blocks {path kind} {
    set blocks {}
    set section ""
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[([\w.]+)\]\]$} $line -> name] || [regexp {^\[([\w.]+)\]$} $line -> name]} {
            if {$section eq $kind} {
                lappend blocks $block
            }
            set section $name
            set block {}
            continue
        }
        set quoted {"((?:[^"\\]|\\.)*)"}
        set scalar {([-+]?[0-9][0-9_]*(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?|true|false)}
        set inline {(\{[^{}]*\}|\[[^]]*\])}
        set read 0
        foreach form [list $quoted $scalar $inline] {
            if {[regexp "^(\\w+)\\s*=\\s*$form\\s*(?:#.*)?\$" $line -> key value]} {
                set read 1
                break
            }
        }
        if {!$read && $section eq $kind} {
            fail "$path:$number: cannot read \"$line\""
        }
        if {$section eq $kind} {
            if {[dict exists $block $key]} {
                fail "$path:$number: $key is given twice in one \[\[$kind\]\] block"
            }
            dict set block $key $value
        }
    }
    if {$section eq $kind} {
        lappend blocks $block
    }
    return $blocks
}

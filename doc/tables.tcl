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

# one line of an array over several lines, expecting an item or a comma at its start; returns
# what to expect next, the items as written, and the text from the closing bracket on, if any
proc array_line {text expect item} {
    set items {}
    while 1 {
        set text [string trimleft $text]
        if {$text eq "" || [string index $text 0] eq "#"} {
            return [list $expect $items ""]
        }
        if {[string index $text 0] eq "\]"} {
            if {![regexp {^\]\s*(?:#.*)?$} $text]} {
                error "cannot read \"$text\""
            }
            return [list $expect $items $text]
        }
        if {$expect eq "comma"} {
            if {[string index $text 0] ne ","} {
                error "a comma is missing before \"$text\""
            }
            set text [string range $text 1 end]
            set expect item
            continue
        }
        # an item must end at a delimiter, or 1.5 would be taken as 1
        if {![regexp [string map [list ITEM $item] {^ITEM(?=[\s,#\]]|$)}] $text value]} {
            error "cannot read \"$text\""
        }
        lappend items $value
        set text [string range $text [string length $value] end]
        set expect comma
    }
}

# [[KIND]] blocks of a TOML file, as dicts of their keys; strings lose their quotes, inline
# tables and one-line arrays are kept as written, and an array over several lines comes back
# on one line as ["a", "b"]. Every line of the file is read, whatever its section, and one
# that cannot be read fails, as does a key given twice in one block or table.
proc read_blocks {path kind} {
    set chars {(?:[^"\\]|\\(?:[btnfr"\\]|u[0-9A-Fa-f]{4}|U[0-9A-Fa-f]{8}))*}
    set scalar {(?:[-+]?[0-9][0-9_]*(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?|true|false)}
    set atom [string map [list CHARS $chars SCALAR $scalar] {(?:"CHARS"|SCALAR)}]
    set flat [string map [list ATOM $atom] {\[\s*(?:ATOM\s*(?:,\s*ATOM\s*)*,?\s*)?\]}]
    set entry [string map [list ATOM $atom FLAT $flat] {[\w-]+\s*=\s*(?:ATOM|FLAT)}]
    set table [string map [list ENTRY $entry] {\{\s*(?:ENTRY\s*(?:,\s*ENTRY\s*)*)?\}}]
    set item [string map [list ATOM $atom TABLE $table FLAT $flat] {(?:ATOM|TABLE|FLAT)}]
    set end {\s*(?:#.*)?$}
    set name {\s*([\w-]+(?:\.[\w-]+)*)\s*}
    set blocks_header [string map [list NAME $name END $end] {^\[\[NAME\]\]END}]
    set table_header [string map [list NAME $name END $end] {^\[NAME\]END}]

    set blocks {}
    set section ""
    set place "the top of the file"
    set block {}
    set opened 0
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set line [string trim $line]

        # rest of an array over several lines
        if {$opened} {
            if {[catch {array_line $line $expect $item} read]} {
                if {[regexp $blocks_header $line] || [regexp $table_header $line]} {
                    fail "$path:$opened: the array of $key is not closed before line $number"
                }
                fail "$path:$number: in the array of $key opened on line $opened, $read"
            }
            lassign $read expect items tail
            lappend values {*}$items
            if {$tail ne ""} {
                dict set block $key "\[[join $values {, }]\]"
                set opened 0
            }
            continue
        }

        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }

        # headers
        if {[regexp $blocks_header $line -> header]} {
            set heading "one \[\[$header\]\] block"
        } elseif {[regexp $table_header $line -> header]} {
            set heading "the \[$header\] table"
        } else {
            set heading ""
        }
        if {$heading ne ""} {
            if {$section eq $kind} {
                lappend blocks $block
            }
            set section $header
            set place $heading
            set block {}
            continue
        }

        # keys
        if {![regexp {^([\w-]+)\s*=\s*(.*)$} $line -> key rest]} {
            fail "$path:$number: cannot read \"$line\""
        }
        set tail "\]"
        if {[string index $rest 0] eq "\["} {
            if {[catch {array_line [string range $rest 1 end] item $item} read]} {
                fail "$path:$number: cannot read \"$line\""
            }
            lassign $read expect values tail
            set value [string range $rest 0 [expr {[string length $rest] - [string length $tail]}]]
        } elseif {![regexp "^\"($chars)\"$end" $rest -> value]
                && ![regexp "^($scalar)$end" $rest -> value]
                && ![regexp "^($table)$end" $rest -> value]} {
            fail "$path:$number: cannot read \"$line\""
        }
        if {[dict exists $block $key]} {
            fail "$path:$number: $key is given twice in $place"
        }
        if {$tail eq ""} {
            set opened $number
            continue
        }
        dict set block $key $value
    }

    if {$opened} {
        fail "$path:$opened: the array of $key is not closed"
    }
    if {$section eq $kind} {
        lappend blocks $block
    }
    return $blocks
}

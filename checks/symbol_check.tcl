#!/usr/bin/env tclsh
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts options.tcl]

set cell gain_cell

proc fail {message} {
    puts stderr "symbol_check: $message"
    exit 1
}

proc read_text {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# subcircuit: {ports directions}, the ports in order and a dict of port to I, O or B
proc read_subckt {path name} {
    if {[catch {read_text $path} text]} {
        error "the subcircuit $path cannot be read"
    }
    regsub -all {\n\+} $text { } text
    set ports {}
    set directions [dict create]
    set found 0
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [lindex $words 1] eq $name} {
                if {$found} {
                    error "$path: $name is defined twice"
                }
                set found 1
                set inside 1
                foreach word [lrange $words 2 end] {
                    if {[string match *=* $word] || [string tolower $word] eq "params:"} {
                        break
                    }
                    lappend ports $word
                }
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
        } elseif {$first eq ".subckt"} {
            error "$path: .subckt $name has no .ends before the next .subckt"
        } elseif {[string toupper $first] eq "*.PININFO"} {
            foreach word [lrange $words 1 end] {
                if {![regexp {^([^:]+):([IOB])$} $word -> port direction]} {
                    error "$path: .PININFO entry $word is not port:I, port:O or port:B"
                }
                if {[dict exists $directions $port]} {
                    error "$path: .PININFO gives $port twice"
                }
                dict set directions $port $direction
            }
        }
    }

    if {!$found} {
        error "$path: no .subckt $name line"
    }
    if {$inside} {
        error "$path: .subckt $name has no .ends"
    }
    if {![llength $ports]} {
        error "$path: .subckt $name has no ports"
    }
    if {[llength [lsort -unique $ports]] != [llength $ports]} {
        error "$path: .subckt $name names a port twice"
    }
    if {![dict size $directions]} {
        error "$path: .subckt $name has no .PININFO line"
    }
    foreach port $ports {
        if {![dict exists $directions $port]} {
            error "$path: .PININFO gives no direction for port $port"
        }
    }
    foreach port [dict keys $directions] {
        if {$port ni $ports} {
            error "$path: .PININFO names $port, which is not a port of $name"
        }
    }
    return [list $ports $directions]
}

# attribute string to a dict, keeping the first of two equal names
proc attributes {text} {
    set result [dict create]
    foreach {- name value} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)=("(?:[^"\\]|\\.)*"|[^\s"]*)} $text] {
        if {[string index $value 0] eq "\""} {
            set value [string range $value 1 end-1]
        }
        if {![dict exists $result $name]} {
            dict set result $name $value
        }
    }
    return $result
}

# symbol: {type pins}, the pins as {name dir} in the order of their layer 5 boxes, which is the order of @pinlist
proc read_symbol {path} {
    if {[catch {read_text $path} text]} {
        error "the symbol $path cannot be read"
    }
    if {[catch {llength $text} count]} {
        error "$path: not an xschem file ($count)"
    }
    if {[lindex $text 0] ne "v"} {
        error "$path: no xschem version line at the start"
    }

    # fields after the tag, for every object an xschem symbol can hold
    set sizes {v 1 G 1 K 1 V 1 S 1 E 1 F 1 L 6 B 6 A 7 T 8 N 5 C 6}
    set properties ""
    set pins {}
    set index 0
    while {$index < $count} {
        set tag [lindex $text $index]
        if {$tag eq "P"} {
            set points [lindex $text $index+2]
            if {![string is integer -strict $points] || $points < 0} {
                error "$path: a polygon has no point count"
            }
            set size [expr {2 * $points + 3}]
        } elseif {[dict exists $sizes $tag]} {
            set size [dict get $sizes $tag]
        } else {
            error "$path: unknown object $tag"
        }
        set fields [lrange $text $index+1 $index+$size]
        if {[llength $fields] != $size} {
            error "$path: the last object ($tag) is cut short"
        }
        switch $tag {
            K {
                set properties [lindex $fields 0]
            }
            G {
                if {$properties eq ""} {
                    set properties [lindex $fields 0]
                }
            }
            B {
                foreach number [lrange $fields 0 4] {
                    if {![string is double -strict $number]} {
                        error "$path: box with a field $number, not a number"
                    }
                }
                if {[lindex $fields 0] == 5} {
                    set pin [attributes [lindex $fields 5]]
                    if {![dict exists $pin name] || [dict get $pin name] eq ""} {
                        error "$path: pin [expr {[llength $pins] + 1}] has no name"
                    }
                    set direction ""
                    if {[dict exists $pin dir]} {
                        set direction [dict get $pin dir]
                    }
                    lappend pins [list [dict get $pin name] $direction]
                }
            }
        }
        incr index [expr {$size + 1}]
    }

    set type ""
    if {[dict exists [attributes $properties] type]} {
        set type [dict get [attributes $properties] type]
    }
    return [list $type $pins]
}

# differences between a symbol's pins and the subcircuit's ports, one line each
proc symbol_problems {symbol ports directions} {
    lassign $symbol type pins
    set problems {}
    if {$type ne "subcircuit"} {
        lappend problems "the symbol's type is [expr {$type eq {} ? {not given} : $type}], not subcircuit"
    }

    set names [lmap pin $pins {lindex $pin 0}]
    foreach name [lsort -unique $names] {
        set times [llength [lsearch -all -exact $names $name]]
        if {$times > 1} {
            lappend problems "pin $name is drawn $times times"
        }
    }
    foreach port $ports {
        if {$port ni $names} {
            lappend problems "the subcircuit's port $port has no pin"
        }
    }
    foreach name [lsort -unique $names] {
        if {$name ni $ports} {
            lappend problems "pin $name is not a port of the subcircuit"
        }
    }
    if {[llength $names] != [llength $ports]} {
        lappend problems "the symbol has [llength $names] pins, the subcircuit [llength $ports] ports"
    } elseif {[lsort $names] eq [lsort $ports]} {
        set number 0
        foreach name $names port $ports {
            incr number
            if {$name ne $port} {
                lappend problems "pin $number is $name, the subcircuit's port $number is $port"
            }
        }
    }

    set dirs {I in O out B inout}
    foreach pin $pins {
        lassign $pin name direction
        if {![dict exists $directions $name]} {
            continue
        }
        set letter [dict get $directions $name]
        if {$direction ne [dict get $dirs $letter]} {
            set given [expr {$direction eq {} ? "no dir" : "dir=$direction"}]
            lappend problems "pin $name has $given, .PININFO gives $name:$letter (dir=[dict get $dirs $letter])"
        }
    }
    return $problems
}

# nets of the one instance of the subcircuit in a SPICE netlist
proc netlist_nets {text name} {
    regsub -all {\n\+} $text { } text
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] >= 2 && [string match -nocase x* [lindex $words 0]] && [lindex $words end] eq $name} {
            lappend found [lrange $words 1 end-1]
        }
    }
    if {![llength $found]} {
        error "the netlist has no instance of $name"
    }
    if {[llength $found] > 1} {
        error "the netlist has [llength $found] instances of $name, the testbench places one"
    }
    return [lindex $found 0]
}

# the testbench names every net after the pin it connects, so the nets must read as the ports
proc netlist_problems {nets ports} {
    if {[llength $nets] != [llength $ports]} {
        return [list "netlist: the instance connects [llength $nets] nets, the subcircuit has [llength $ports] ports"]
    }
    set problems {}
    set number 0
    foreach net $nets port $ports {
        incr number
        if {$net ne $port} {
            lappend problems "netlist: pin $number is on net $net, the subcircuit's port $number is $port"
        }
    }
    return $problems
}

# xschem run on copies in a folder of their own: {problems netlist}
proc run_xschem {xschem symbol schematic name work} {
    if {[auto_execok $xschem] eq ""} {
        return [list [list "xschem cannot be found ($xschem)"] ""]
    }
    set folder [file normalize [file join $work xschem]]
    file delete -force $folder
    file mkdir [file join $folder home .xschem]
    file copy $symbol [file join $folder $name.sym]
    file copy $schematic [file join $folder [file tail $schematic]]

    # The folder is searched before the stock devices, so the copy under test is the symbol found.
    # xschem also gets a home of its own, so a user's ~/.xschem cannot change the result and an empty HOME works.
    set f [open [file join $folder xschemrc] w]
    puts $f [list set XSCHEM_LIBRARY_PATH $folder]
    puts $f {append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices}
    close $f
    set netlist [file join $folder [file rootname [file tail $schematic]].spice]
    set status [catch {exec env HOME=[file join $folder home] $xschem -n -s -q -x -r \
        --rcfile [file join $folder xschemrc] -o $folder --netlist_filename [file tail $netlist] \
        [file join $folder [file tail $schematic]] << "" 2>@1} output]
    set f [open [file join $folder xschem.log] w]
    puts $f $output
    close $f

    set problems {}
    if {$status} {
        set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
        lappend problems "xschem failed ([lindex $lines end]), see $folder/xschem.log"
    }
    foreach line [regexp -all -inline -line {^.*Symbol not found.*$|^Error:.*$} $output] {
        lappend problems "xschem: [string trim $line]"
    }
    if {[catch {read_text $netlist} text]} {
        lappend problems "xschem wrote no netlist $netlist"
        return [list $problems ""]
    }
    foreach line [regexp -all -inline -line {^\*.*IS MISSING.*$} $text] {
        lappend problems "netlist: [string trim $line {* }]"
    }
    if {[regexp -nocase -line "^\\.subckt\\s+$name\\s" $text]} {
        lappend problems "netlist: xschem wrote an empty .subckt $name, so the symbol needs spice_primitive=true"
    }
    return [list $problems $text]
}

if {[info script] eq $argv0} {
    set options [dict create -symbol views/gain_cell.sym -schematic views/gain_cell_tb.sch \
        -subckt cells/gain_cell.spice -work build/symbol -xschem xschem]
    if {[catch {parse_options $options $argv} options]} {
        fail $options
    }
    dict with options {}
    file mkdir ${-work}

    set problems {}
    set ports {}
    if {[catch {read_subckt ${-subckt} $cell} subckt]} {
        lappend problems $subckt
        set subckt ""
    } else {
        lassign $subckt ports directions
    }
    if {[catch {read_symbol ${-symbol}} symbol]} {
        lappend problems $symbol
        set symbol ""
    } elseif {$subckt ne ""} {
        lappend problems {*}[symbol_problems $symbol $ports $directions]
    }
    if {![file readable ${-schematic}]} {
        lappend problems "the testbench ${-schematic} cannot be read"
    } elseif {$symbol ne ""} {
        lassign [run_xschem ${-xschem} ${-symbol} ${-schematic} $cell ${-work}] found netlist
        lappend problems {*}$found
        if {$netlist ne ""} {
            if {[catch {netlist_nets $netlist $cell} nets]} {
                lappend problems "netlist: $nets"
            } elseif {$subckt ne ""} {
                lappend problems {*}[netlist_problems $nets $ports]
            }
        }
    }

    if {[llength $problems]} {
        foreach problem $problems {
            puts stderr "symbol_check: $problem"
        }
        exit 1
    }
    puts "symbol_check: ${-symbol} matches $cell in ${-subckt}, [llength $ports] pins, and ${-schematic} netlists them in port order"
}

set argv {}
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests symbol]
file delete -force $work
file mkdir $work
cd $root

source [file join $root checks symbol_check.tcl]

set check [file join $root checks symbol_check.tcl]
set symbol [file join $root views gain_cell.sym]
set subckt [file join $root cells gain_cell.spice]
set ports {inp inn out ibias code0 code1 code2 vdd vss}

proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc spit {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

proc case_file {name text} {
    global work
    set path [file join $work $name]
    spit $path $text
    return $path
}

# a copy of a file with exact strings replaced, each of which must be found
proc edited {name path args} {
    set text [slurp $path]
    foreach {old new} $args {
        if {[string first $old $text] < 0} {
            error "$old is not in $path"
        }
        set text [string map [list $old $new] $text]
    }
    return [case_file $name $text]
}

proc box {name} {
    global symbol
    set line [lindex [regexp -all -inline -line "^B 5 .*\\{name=$name dir=\\S+\\}$" [slurp $symbol]] 0]
    if {$line eq ""} {
        error "no pin $name in $symbol"
    }
    return $line
}

# a copy of the symbol with the box lines of each pair exchanged, position and name together
proc exchanged {name args} {
    global symbol
    set map {}
    foreach {first second} $args {
        lappend map [box $first] @$first@ [box $second] @$second@
    }
    set text [string map $map [slurp $symbol]]
    foreach {first second} $args {
        set text [string map [list @$first@ [box $second] @$second@ [box $first]] $text]
    }
    return [case_file $name $text]
}

# the whole check: exit status and output
proc run_check {name args} {
    global check work
    set status [catch {exec tclsh $check -work [file join $work $name] {*}$args 2>@1} output]
    return [list $status $output]
}

proc has {output line} {
    expr {[lsearch -exact [split $output \n] "symbol_check: $line"] >= 0}
}

# subcircuit reader
test subckt-committed {the committed subcircuit reads as nine ports with their directions} -body {
    lassign [read_subckt $subckt gain_cell] names directions
    list $names [lmap port $names {dict get $directions $port}]
} -result [list $ports {I I O I I I I B B}]
test subckt-continued {a port list continued on a + line is joined} -body {
    lindex [read_subckt [case_file continued.spice ".subckt gain_cell inp inn out\n+ ibias vdd\n*.PININFO inp:I inn:I out:O\n*.PININFO ibias:I vdd:B\nm1 out inp vdd vdd p\n.ends\n"] gain_cell] 0
} -result {inp inn out ibias vdd}
test subckt-parameters {parameters after the ports are not ports} -body {
    lindex [read_subckt [case_file parameters.spice ".subckt gain_cell a b w=1\n*.PININFO a:I b:O\n.ends\n"] gain_cell] 0
} -result {a b}
test subckt-no-pininfo {a subcircuit without .PININFO is refused} -body {
    read_subckt [edited nopininfo.spice $subckt "*.PININFO inp:I inn:I out:O ibias:I code0:I code1:I code2:I vdd:B vss:B\n" ""] gain_cell
} -returnCodes error -match glob -result {*nopininfo.spice: .subckt gain_cell has no .PININFO line}
test subckt-pininfo-letter {a direction other than I, O or B is refused} -body {
    read_subckt [edited letter.spice $subckt "out:O" "out:X"] gain_cell
} -returnCodes error -match glob -result {*letter.spice: .PININFO entry out:X is not port:I, port:O or port:B}
test subckt-pininfo-short {a port left out of .PININFO is refused} -body {
    read_subckt [edited short.spice $subckt " vss:B" ""] gain_cell
} -returnCodes error -match glob -result {*short.spice: .PININFO gives no direction for port vss}
test subckt-pininfo-extra {a .PININFO entry that is not a port is refused} -body {
    read_subckt [edited extra.spice $subckt " vss:B" " vss:B vsub:B"] gain_cell
} -returnCodes error -match glob -result {*extra.spice: .PININFO names vsub, which is not a port of gain_cell}
test subckt-other-name {a file without .subckt gain_cell is refused} -body {
    read_subckt [edited other.spice $subckt ".subckt gain_cell " ".subckt gain_cel "] gain_cell
} -returnCodes error -match glob -result {*other.spice: no .subckt gain_cell line}
test subckt-no-ends {a subcircuit without .ends is refused} -body {
    read_subckt [case_file noends.spice ".subckt gain_cell a b\n*.PININFO a:I b:O\n"] gain_cell
} -returnCodes error -match glob -result {*noends.spice: .subckt gain_cell has no .ends}
test subckt-missing {a missing file cannot be read} -body {
    read_subckt [file join $work absent.spice] gain_cell
} -returnCodes error -match glob -result {the subcircuit *absent.spice cannot be read}

# symbol reader
test symbol-committed {the committed symbol is a subcircuit with nine pins in port order} -body {
    lassign [read_symbol $symbol] type pins
    list $type $pins
} -result {subcircuit {{inp in} {inn in} {out out} {ibias in} {code0 in} {code1 in} {code2 in} {vdd inout} {vss inout}}}
test symbol-quoted {quoted attribute values are read without their quotes} -body {
    read_symbol [case_file quoted.sym "v {xschem version=3.4.7 file_version=1.2}\nK {type=subcircuit\nformat=\"@name @pinlist gain_cell\"}\nP 4 2 0 0 10 10 {}\nB 5 -2.5 -2.5 2.5 2.5 {name=\"a\" dir=in}\n"]
} -result {subcircuit {{a in}}}
test symbol-unbalanced {an unbalanced brace is refused} -body {
    read_symbol [edited unbalanced.sym $symbol "\{name=out dir=out\}" "\{name=out dir=out"]
} -returnCodes error -match glob -result {*unbalanced.sym: not an xschem file*}
test symbol-unknown {an object xschem does not know is refused} -body {
    read_symbol [edited unknown.sym $symbol "B 5 -122.5 -82.5" "Q 5 -122.5 -82.5"]
} -returnCodes error -match glob -result {*unknown.sym: unknown object Q}
test symbol-short-object {a box with a field missing is refused} -body {
    read_symbol [edited fields.sym $symbol "B 5 197.5 -2.5 202.5 2.5" "B 5 197.5 -2.5 202.5"]
} -returnCodes error -match glob -result {*fields.sym: box with a field *, not a number}
test symbol-unnamed {a pin without a name is refused} -body {
    read_symbol [edited unnamed.sym $symbol "name=ibias dir=in" "dir=in"]
} -returnCodes error -match glob -result {*unnamed.sym: pin 4 has no name}
test symbol-missing {a missing symbol cannot be read} -body {
    read_symbol [file join $work absent.sym]
} -returnCodes error -match glob -result {the symbol *absent.sym cannot be read}

# symbol against subcircuit
set directions [lindex [read_subckt $subckt gain_cell] 1]
proc pins {args} {
    lmap name $args {list $name [dict get {inp in inn in out out ibias in code0 in code1 in code2 in vdd inout vss inout} $name]}
}
test compare-agrees {the port order with the .PININFO directions gives no problem} -body {
    symbol_problems [list subcircuit [pins {*}$ports]] $ports $directions
} -result {}
test compare-swapped {two swapped pins are named by number} -body {
    symbol_problems [list subcircuit [pins inn inp out ibias code0 code1 code2 vdd vss]] $ports $directions
} -result {{pin 1 is inn, the subcircuit's port 1 is inp} {pin 2 is inp, the subcircuit's port 2 is inn}}
test compare-missing {a missing pin is named with the count} -body {
    symbol_problems [list subcircuit [pins inp inn out ibias code0 code1 code2 vdd]] $ports $directions
} -result {{the subcircuit's port vss has no pin} {the symbol has 8 pins, the subcircuit 9 ports}}
test compare-extra {a pin that is not a port is named} -body {
    symbol_problems [list subcircuit [concat [pins {*}$ports] {{vsub inout}}]] $ports $directions
} -result {{pin vsub is not a port of the subcircuit} {the symbol has 10 pins, the subcircuit 9 ports}}
test compare-twice {a pin drawn twice is named} -body {
    symbol_problems [list subcircuit [pins inp inp out ibias code0 code1 code2 vdd vss]] $ports $directions
} -result {{pin inp is drawn 2 times} {the subcircuit's port inn has no pin}}
test compare-direction {a direction that differs from .PININFO is named} -body {
    symbol_problems [list subcircuit [lreplace [pins {*}$ports] 2 2 {out in}]] $ports $directions
} -result {{pin out has dir=in, .PININFO gives out:O (dir=out)}}
test compare-no-direction {a pin without dir is named} -body {
    symbol_problems [list subcircuit [lreplace [pins {*}$ports] 7 7 {vdd {}}]] $ports $directions
} -result {{pin vdd has no dir, .PININFO gives vdd:B (dir=inout)}}
test compare-type {a symbol that is not a subcircuit is named} -body {
    symbol_problems [list primitive [pins {*}$ports]] $ports $directions
} -result {{the symbol's type is primitive, not subcircuit}}

# netlist reader
test netlist-instance {the instance line gives its nets} -body {
    netlist_nets "** sch_path: tb.sch\nx1 a b\n+ c gain_cell\nvdd vdd GND 1.8\n.end\n" gain_cell
} -result {a b c}
test netlist-none {a netlist without the instance is refused} -body {
    netlist_nets "*  x1 -  gain_cell  IS MISSING !!!!\nvdd vdd GND 1.8\n.end\n" gain_cell
} -returnCodes error -result {the netlist has no instance of gain_cell}
test netlist-garbled {an instance line with a parameter after the cell name is not an instance} -body {
    netlist_nets "x1 a b c gain_cell w=1\n.end\n" gain_cell
} -returnCodes error -result {the netlist has no instance of gain_cell}
test netlist-two {two instances are refused} -body {
    netlist_nets "x1 a b gain_cell\nx2 a b gain_cell\n" gain_cell
} -returnCodes error -result {the netlist has 2 instances of gain_cell, the testbench places one}
test netlist-order {nets out of port order are named by number} -body {
    netlist_problems {inp inn out ibias code0 code1 code2 vss vdd} $ports
} -result {{netlist: pin 8 is on net vss, the subcircuit's port 8 is vdd} {netlist: pin 9 is on net vdd, the subcircuit's port 9 is vss}}
test netlist-count {a short instance is refused on its count} -body {
    netlist_problems {inp inn} $ports
} -result {{netlist: the instance connects 2 nets, the subcircuit has 9 ports}}

# the whole check
test check-passes {the committed symbol and testbench pass} -body {
    run_check pass
} -result {0 {symbol_check: views/gain_cell.sym matches gain_cell in cells/gain_cell.spice, 9 pins, and views/gain_cell_tb.sch netlists them in port order}}
test check-names-swapped {pin names inp and inn exchanged on their boxes fail in the symbol} -body {
    lassign [run_check names -symbol [edited names.sym $symbol "name=inp dir=in" "name=@ dir=in" "name=inn dir=in" "name=inp dir=in" "name=@ dir=in" "name=inn dir=in"]] status output
    list $status [has $output "pin 1 is inn, the subcircuit's port 1 is inp"] [has $output "pin 2 is inp, the subcircuit's port 2 is inn"]
} -result {1 1 1}
test check-boxes-exchanged {the first two and the last two pins exchanged fail in the symbol and in the netlist} -body {
    lassign [run_check boxes -symbol [exchanged boxes.sym inp inn vdd vss]] status output
    list $status [has $output "pin 1 is inn, the subcircuit's port 1 is inp"] [has $output "pin 9 is vdd, the subcircuit's port 9 is vss"] \
        [has $output "netlist: pin 2 is on net inp, the subcircuit's port 2 is inn"] [has $output "netlist: pin 8 is on net vss, the subcircuit's port 8 is vdd"]
} -result {1 1 1 1 1}
test check-subckt-reordered {a subcircuit whose first two and last two ports are exchanged fails against the committed symbol} -body {
    set reordered [edited reordered.spice $subckt ".subckt gain_cell inp inn out ibias code0 code1 code2 vdd vss" ".subckt gain_cell inn inp out ibias code0 code1 code2 vss vdd"]
    lassign [run_check reordered -subckt $reordered] status output
    list $status [has $output "pin 1 is inp, the subcircuit's port 1 is inn"] [has $output "pin 8 is vdd, the subcircuit's port 8 is vss"] \
        [has $output "netlist: pin 9 is on net vss, the subcircuit's port 9 is vdd"]
} -result {1 1 1 1}
test check-pinnumber {sim_pinnumber that reorders a symbol in box order fails in the netlist} -body {
    set text [slurp $symbol]
    set number 0
    foreach port {inn inp out ibias code0 code1 code2 vdd vss} {
        incr number
        set text [string map [list "\{name=$port dir=" "\{sim_pinnumber=$number name=$port dir="] $text]
    }
    lassign [run_check pinnumber -symbol [case_file pinnumber.sym $text]] status output
    list $status [has $output "netlist: pin 1 is on net inn, the subcircuit's port 1 is inp"] [regexp -line {^symbol_check: pin } $output]
} -result {1 1 0}
test check-pin-missing {a symbol without code2 fails in the symbol and in the netlist} -body {
    lassign [run_check missing -symbol [edited missing.sym $symbol "[box code2]\n" ""]] status output
    list $status [has $output "the subcircuit's port code2 has no pin"] [has $output "netlist: the instance connects 8 nets, the subcircuit has 9 ports"]
} -result {1 1 1}
test check-direction {out drawn as an input fails} -body {
    lassign [run_check direction -symbol [edited direction.sym $symbol "name=out dir=out" "name=out dir=in"]] status output
    list $status [has $output "pin out has dir=in, .PININFO gives out:O (dir=out)"]
} -result {1 1}
test check-symbol-missing {a missing symbol file fails} -body {
    lassign [run_check nosymbol -symbol [file join $work absent.sym]] status output
    list $status [regexp {symbol_check: the symbol \S+absent.sym cannot be read} $output]
} -result {1 1}
test check-no-pininfo {a subcircuit without .PININFO fails} -body {
    lassign [run_check nopininfo -subckt [edited nopininfo_check.spice $subckt "*.PININFO" "* PININFO"]] status output
    list $status [regexp {symbol_check: \S+nopininfo_check.spice: .subckt gain_cell has no .PININFO line} $output]
} -result {1 1}
test check-no-instance {a format that names another cell leaves no instance and fails} -body {
    lassign [run_check format -symbol [edited format.sym $symbol "@pinlist gain_cell\"" "@pinlist gain_cel\""]] status output
    list $status [has $output "netlist: the netlist has no instance of gain_cell"]
} -result {1 1}
test check-expanded {a symbol that lets xschem write an empty .subckt fails} -body {
    lassign [run_check expanded -symbol [edited expanded.sym $symbol "spice_primitive=true\n" ""]] status output
    list $status [has $output "netlist: xschem wrote an empty .subckt gain_cell, so the symbol needs spice_primitive=true"]
} -result {1 1}
test check-symbol-unplaced {a testbench without the instance fails} -body {
    set bench [file join $root views gain_cell_tb.sch]
    set line [lindex [regexp -all -inline -line {^C \{gain_cell.sym\}.*$} [slurp $bench]] 0]
    lassign [run_check unplaced -schematic [edited gain_cell_tb.sch $bench "$line\n" ""]] status output
    list $status [has $output "netlist: the netlist has no instance of gain_cell"]
} -result {1 1}
test check-xschem-absent {xschem that cannot be found fails} -body {
    lassign [run_check absent -xschem [file join $work no_xschem]] status output
    list $status [regexp {symbol_check: xschem cannot be found \(\S+no_xschem\)} $output]
} -result {1 1}
test check-xschem-fails {xschem that exits with an error fails} -body {
    set fake [case_file failing_xschem "#!/bin/sh\necho 'load_schematic(): unable to open file'\nexit 1\n"]
    file attributes $fake -permissions 0755
    lassign [run_check failing -xschem $fake] status output
    list $status [regexp {symbol_check: xschem failed \(load_schematic\(\): unable to open file\)} $output] \
        [regexp {symbol_check: xschem wrote no netlist} $output]
} -result {1 1 1}
test check-bad-option {an unknown option fails} -body {
    lassign [run_check option -sym $symbol] status output
    list $status [has $output "unknown option -sym; the options are -symbol, -schematic, -subckt, -work, -xschem"]
} -result {1 1}

# the testbench as a user netlists it, with the views rc file
test views-rcfile {views/xschemrc finds the symbol beside the testbench} -body {
    set folder [file join $work views]
    file mkdir [file join $folder home]
    exec env HOME=[file join $folder home] xschem -n -s -q -x -r --rcfile [file join $root views xschemrc] -o $folder \
        --netlist_filename tb.spice [file join $root views gain_cell_tb.sch] << "" 2>@1
    netlist_nets [slurp [file join $folder tb.spice]] gain_cell
} -result $ports

cleanupTests

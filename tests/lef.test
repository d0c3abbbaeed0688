set argv {}
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests lef]
file delete -force $work
file mkdir $work
cd $root
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set gds [file join $root build gds gain_cell.gds]
exec make -s build/gds/gain_cell.gds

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
    return $path
}

# the LEF writer on the built layout with a schematic copy: exit status, message and pins
proc write_lef {name {edit {}}} {
    global root work magicrc gds
    set schematic [spit [file join $work $name.spice] [apply [list text $edit] [slurp [file join $root cells gain_cell.spice]]]]
    set lef [file join $work $name.lef]
    set failed [catch {exec env GDS=$gds LEF=$lef SCHEMATIC=$schematic \
        magic -dnull -noconsole -rcfile $magicrc [file join $root cells gain_cell_lef.tcl] 2>@1} output]
    set said [lindex [regexp -all -inline -line {^gain_cell_lef: .*$} $output] 0]
    set pins {}
    if {[file exists $lef]} {
        set pin ""
        foreach line [split [slurp $lef] \n] {
            if {[regexp {^\s*PIN (\S+)} $line -> pin]} {
                set direction -
                set use -
            } elseif {$pin ne "" && [regexp {^\s*DIRECTION (\S+) ;} $line -> direction]} {
            } elseif {$pin ne "" && [regexp {^\s*USE (\S+) ;} $line -> use]} {
            } elseif {$pin ne "" && [regexp "^\\s*END $pin\$" $line]} {
                lappend pins "$pin $direction $use"
                set pin ""
            }
        }
    }
    return [list $failed $said $pins]
}

test lef-committed {every port with its direction and use, in port order} -body {
    write_lef plain {set text}
} -result {0 {} {{inp INPUT ANALOG} {inn INPUT ANALOG} {out OUTPUT ANALOG} {ibias INPUT ANALOG} {code0 INPUT SIGNAL} {code1 INPUT SIGNAL} {code2 INPUT SIGNAL} {vdd INOUT POWER} {vss INOUT GROUND}}}
test lef-direction-follows {a direction changed in the schematic reaches the LEF} -body {
    lindex [write_lef inout {string map {out:O out:B} $text}] 2 2
} -result {out INOUT ANALOG}
test lef-no-pininfo {a schematic without its *.PININFO line} -body {
    lrange [write_lef no_info {regsub -line {^\*\.PININFO.*\n} $text {} text; set text}] 0 1
} -result {1 {gain_cell_lef: */no_info.spice: no *.PININFO line}} -match glob
test lef-unknown-port {a schematic port that the layout does not label} -body {
    lrange [write_lef extra {string map {"vdd vss\n" "vdd vss trim\n" "vss:B" "vss:B trim:I"} $text}] 0 1
} -result {1 {gain_cell_lef: no label trim in *}} -match glob
test lef-names-differ {*.PININFO names that are not the subcircuit's ports} -body {
    lrange [write_lef renamed {string map {ibias:I bias:I} $text}] 0 1
} -result {1 {gain_cell_lef: */renamed.spice: *.PININFO names *}} -match glob
test lef-garbled-entry {a *.PININFO entry with an unknown direction} -body {
    lrange [write_lef garbled {string map {ibias:I ibias:X} $text}] 0 1
} -result {1 {gain_cell_lef: */garbled.spice: unreadable *.PININFO entry ibias:X}} -match glob
test lef-missing-gds {no built layout} -body {
    set failed [catch {exec env GDS=[file join $work none.gds] LEF=[file join $work none.lef] \
        magic -dnull -noconsole -rcfile $magicrc [file join $root cells gain_cell_lef.tcl] 2>@1} output]
    list $failed [lindex [regexp -all -inline -line {^gain_cell_lef: .*$} $output] 0]
} -result {1 {gain_cell_lef: */none.gds does not exist}} -match glob

cleanupTests

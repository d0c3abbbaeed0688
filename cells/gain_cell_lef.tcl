set root [file dirname [file dirname [file normalize [info script]]]]
foreach name {GDS LEF} {
    if {![info exists env($name)]} {
        puts stderr "gain_cell_lef: set GDS to the built layout and LEF to the file to write"
        exit 1
    }
}
set schematic [expr {[info exists env(SCHEMATIC)] ? $env(SCHEMATIC) : [file join $root cells gain_cell.spice]}]
# code pins are logic levels, the rest analog
set uses {vdd power vss ground code0 signal code1 signal code2 signal}

# port order and directions from the schematic
proc pin_info {path} {
    set f [open $path]
    set text [read $f]
    close $f
    if {![regexp -line -nocase {^\.subckt\s+gain_cell\s+(.*)$} $text -> ports]} {
        error "$path: no .subckt gain_cell line"
    }
    if {![regexp -line -nocase {^\*\.PININFO\s+(.*)$} $text -> info]} {
        error "$path: no *.PININFO line"
    }
    set classes {I input O output B inout}
    set pins {}
    foreach entry [regexp -all -inline {\S+} $info] {
        if {![regexp {^([^:]+):([IOB])$} $entry -> name kind]} {
            error "$path: unreadable *.PININFO entry $entry"
        }
        dict set pins $name [dict get $classes $kind]
    }
    if {[lsort [dict keys $pins]] ne [lsort [regexp -all -inline {\S+} $ports]]} {
        error "$path: *.PININFO names [dict keys $pins], the subcircuit has $ports"
    }
    return $pins
}

if {[catch {pin_info $schematic} pins]} {
    puts stderr "gain_cell_lef: $pins"
    exit 1
}
if {![file exists $env(GDS)]} {
    puts stderr "gain_cell_lef: $env(GDS) does not exist"
    exit 1
}

gds read $env(GDS)
load gain_cell
select top cell

# every port must be a labelled port of the layout
dict for {name class} $pins {
    # findlabel leaves the box where it was when the label is missing
    select clear
    findlabel $name
    select area label
    if {[lsort -unique [setlabel text]] ne [list $name]} {
        puts stderr "gain_cell_lef: no label $name in $env(GDS)"
        exit 1
    }
    if {[port index] eq "" || [port index] < 1} {
        puts stderr "gain_cell_lef: label $name is not a port in $env(GDS)"
        exit 1
    }
    port class $class
    if {[dict exists $uses $name]} {
        port use [dict get $uses $name]
    } else {
        port use analog
    }
}

file mkdir [file dirname $env(LEF)]
file delete -force $env(LEF)
lef write $env(LEF)
if {![file exists $env(LEF)] || [file size $env(LEF)] == 0} {
    puts stderr "gain_cell_lef: $env(LEF) was not written"
    exit 1
}
quit -noprompt

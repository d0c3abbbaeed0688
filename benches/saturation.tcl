#!/usr/bin/env tclsh
# usage: saturation.tcl CELL TABLE
# Run by signoff once a corner and sample, with SIGNOFF_NETLIST, SIGNOFF_HEADER and SIGNOFF_DIR
# set. Prints each group's least Vds less Vdsat at the top code and the least over the groups.
# Devices are found by their model and the nets on their terminals, because the extracted
# netlist numbers them afresh; every net named below must be labelled in the layout.
namespace eval saturation {
    variable here [file dirname [file normalize [info script]]]
    # group, model, gate and the two channel nets, in either order
    variable roles {
        M1   nfet_01v8 inp   {f1 tail}
        M2   nfet_01v8 inn   {f2 tail}
        MB   nfet_01v8 ibias {ibias vss}
        MT   nfet_01v8 ibias {tail vss}
        MP1  pfet_01v8 vbp   {f1 vdd}
        MP2  pfet_01v8 vbp   {f2 vdd}
        MC1  pfet_01v8 vss   {x f1}
        MC2  pfet_01v8 vss   {out f2}
        MN1  nfet_01v8 x     {n1 vss}
        MN2  nfet_01v8 x     {n2 vss}
        MN1C nfet_01v8 vbn   {x n1}
        MN2C nfet_01v8 vbn   {out n2}
        MBP  nfet_01v8 ibias {vbp vss}
        MPB  pfet_01v8 vbp   {vbp vdd}
        MPN  pfet_01v8 vbp   {vbn vdd}
        MNB  nfet_01v8 vbn   {vbn vss}
    }
}

lappend auto_path [file join [file dirname $saturation::here] lib]
package require filpair

proc saturation::fail {message} {
    return -code error "saturation: $message"
}

# a piece of a net that the resistance extraction split keeps the net's name before "__"
proc saturation::base {net} {
    return [string tolower [regsub {__.*$} $net ""]]
}

# transistors of the cell's subcircuit, as {instance model drain gate source}
proc saturation::devices {text cell} {
    set cell [string tolower $cell]
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set inside 0
    set seen 0
    set found {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[string tolower [lindex $words 1]] eq $cell}]
            incr seen $inside
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match x* $first]} {
            continue
        }
        set model [lsearch -inline -regexp $words {^sky130_fd_pr__}]
        if {$model eq "" || ![regexp {^sky130_fd_pr__([np]fet_01v8)$} $model -> kind]} {
            fail "$cell: unreadable device line \"$line\""
        }
        if {[lsearch -exact $words $model] != 5} {
            fail "$cell: device line without four terminals \"$line\""
        }
        lassign $words name drain gate source
        lappend found [list [string tolower $name] $kind [base $drain] [base $gate] [base $source]]
    }
    if {$seen == 0} {
        fail "no subcircuit $cell in the netlist"
    }
    if {$seen > 1} {
        fail "$seen subcircuits named $cell in the netlist"
    }
    if {[llength $found] == 0} {
        fail "$cell: no transistor in the netlist"
    }
    return $found
}

# each group's instances, with their count held to the device table's fingers
proc saturation::groups {devices table} {
    variable roles
    set groups {}
    foreach {group model gate channel} $roles {
        dict set groups $group {}
    }
    foreach device $devices {
        lassign $device name kind drain gate source
        if {$drain eq $gate && $source eq $gate} {
            continue
        }
        foreach {group model want channel} $roles {
            if {$kind eq $model && $gate eq $want && [lsort [list $drain $source]] eq [lsort $channel]} {
                dict lappend groups $group [list $name $kind]
                break
            }
        }
    }
    foreach {group model gate channel} $roles {
        set found [dict get $groups $group]
        if {![dict exists $table $group]} {
            fail "the device table has no $group"
        }
        lassign [dict get $table $group] - listed - - count
        if {$listed ne $model} {
            fail "$group: the table gives $listed, the role is $model"
        }
        if {[llength $found] != $count} {
            fail "$group: [llength $found] devices on its nets, the table has $count"
        }
    }
    return $groups
}

# control lines that print each group's least margin with that finger's Vds and Vdsat
proc saturation::margin_lines {groups} {
    set lines {}
    dict for {group found} $groups {
        set tag [string tolower $group]
        lappend lines "let vds_margin_$tag = 1e3"
        foreach device $found {
            lassign $device name kind
            set probe "@m.xdut.$name.msky130_fd_pr__$kind"
            lappend lines "let margin = 1e9" "let margin = abs($probe\[vds\]) - abs($probe\[vdsat\])" \
                "if margin > 1e8" "  echo \"error: top code: no device xdut.$name\"" "  quit 1" end \
                "if margin < vds_margin_$tag" "  let vds_margin_$tag = margin" \
                "  let vds_$tag = abs($probe\[vds\])" "  let vdsat_$tag = abs($probe\[vdsat\])" end
        }
        lappend lines "echo \"vds_${tag}_v = \$&vds_$tag\"" "echo \"vdsat_${tag}_v = \$&vdsat_$tag\"" \
            "echo \"vds_margin_${tag}_v = \$&vds_margin_$tag\""
    }
    return $lines
}

proc saturation::deck {cell header netlist groups} {
    variable here
    return [join [list \
        "$cell: saturation margins at the top code" \
        ".include $header" \
        ".include $netlist" \
        ".param acn=0" \
        ".include [file join $here $cell servo.inc]" \
        ".include [file join $here code_pins.inc]" \
        "vinp inp 0 {vcm}" \
        ".control" \
        "set where = \"top code:\"" \
        "op" \
        "source [file join $here balance_check.ctl]" \
        {*}[margin_lines $groups] \
        "quit 0" \
        ".endc" \
        ".end"] \n]
}

# the figures of every group from the run's output, and the least of them
proc saturation::figures {text groups} {
    foreach line [split $text \n] {
        if {[regexp {^\s*error:} $line]} {
            fail "the run stopped: [string trim $line]"
        }
        if {[regexp {^(vds(?:at|_margin)?_[a-z0-9]+_v) = (\S+)$} [string trim $line] -> name value]} {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                fail "$name is not a number: \"$value\""
            }
            dict set printed $name $value
        }
    }
    set out {}
    set least ""
    set worst ""
    dict for {group found} $groups {
        set tag [string tolower $group]
        foreach name [list vds_${tag}_v vdsat_${tag}_v vds_margin_${tag}_v] {
            if {![info exists printed] || ![dict exists $printed $name]} {
                fail "the run printed no $name"
            }
            lappend out $name [dict get $printed $name]
        }
        set margin [dict get $printed vds_margin_${tag}_v]
        if {$least eq "" || $margin < $least} {
            set least $margin
            set worst $group
        }
    }
    lappend out vds_margin_least_v $least
    return [list $out $worst]
}

proc saturation::main {argv} {
    global env
    if {[llength $argv] != 2} {
        fail "usage: saturation.tcl CELL TABLE"
    }
    lassign $argv cell table
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR} {
        if {![info exists env($name)] || $env($name) eq ""} {
            fail "$name is not set"
        }
    }
    if {[catch {filpair::read_device_table $table} rows]} {
        fail $rows
    }
    # the deck is run from its own folder, so every path is made absolute first
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR} {
        set path($name) [file normalize $env($name)]
    }
    if {[catch {open $path(SIGNOFF_NETLIST)} f]} {
        fail "cannot read $path(SIGNOFF_NETLIST)"
    }
    set text [read $f]
    close $f
    set groups [groups [devices $text $cell] $rows]

    # one thread and the kit's settings in the run folder
    set dir $path(SIGNOFF_DIR)
    cd $dir
    set f [open [file join $dir .spiceinit] w]
    puts $f "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    close $f
    set f [open [file join $dir saturation.sp] w]
    puts $f [deck $cell $path(SIGNOFF_HEADER) $path(SIGNOFF_NETLIST) $groups]
    close $f
    set status [catch {exec -ignorestderr ngspice -b saturation.sp -o saturation.log} message]
    set log [file join $dir saturation.log]
    if {![file exists $log]} {
        fail "ngspice wrote no log: $message"
    }
    set f [open $log]
    set output [read $f]
    close $f
    if {$status} {
        set said [lsearch -all -inline -regexp [split $output \n] {^\s*error}]
        if {[llength $said]} {
            fail "ngspice failed: [string trim [lindex $said 0]]"
        }
        fail "ngspice failed: [lindex [split [string trim $message] \n] end]"
    }
    lassign [figures $output $groups] out
    dict for {name value} $out {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {saturation::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}

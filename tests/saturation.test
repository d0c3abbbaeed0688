set argv {}
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches saturation.tcl]
set table [file join $root sizing cascode_device_table.txt]
set work [file join $root build tests saturation]
file delete -force $work
file mkdir $work
set f [open [file join $work .spiceinit] w]
puts $f "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
close $f

source $script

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

proc refusal {script} {
    list [catch {uplevel 1 $script} message] $message
}

# exit status and output of the script with only the given SIGNOFF_ variables set
proc run_script {environment args} {
    global script
    set failed [catch {
        exec env -u SIGNOFF_NETLIST -u SIGNOFF_HEADER -u SIGNOFF_DIR {*}$environment tclsh $script {*}$args 2>@1
    } output options]
    set status 0
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    list $status $output
}

# reading the netlist
set netlist {* made-up netlist
.subckt other_cell a b
X9 a b a b sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
.subckt made_up_cell d g s vdd vss
XA1 TAIL__label1xt13 G__a_1_2t0 Vss__label10xt5 vss
+ sky130_fd_pr__nfet_01v8 w=1 l=1
R0 tail__label1xt13 tail 0.5
XB2 d g s vdd sky130_fd_pr__pfet_01v8 w=1 l=1
.ends
}

test saturation-devices {continued lines join, other subcircuits are skipped and net pieces lose their suffix} -body {
    saturation::devices $netlist made_up_cell
} -result {{xa1 nfet_01v8 tail g vss} {xb2 pfet_01v8 d g s}}
test saturation-devices-no-cell {a cell that the netlist does not hold is refused} -body {
    refusal {saturation::devices $netlist no_cell}
} -result {1 {saturation: no subcircuit no_cell in the netlist}}
test saturation-devices-no-transistor {a subcircuit without a transistor is refused} -body {
    refusal {saturation::devices ".subckt empty_cell a b\nR1 a b 1k\n.ends\n" empty_cell}
} -result {1 {saturation: empty_cell: no transistor in the netlist}}
test saturation-devices-unknown-model {a device of a model other than the two core fets is refused with its line} -body {
    refusal {saturation::devices ".subckt bad_cell d g s b\nXA d g s b sky130_fd_pr__nfet_made_up w=1 l=1\n.ends\n" bad_cell}
} -result {1 {saturation: bad_cell: unreadable device line "XA d g s b sky130_fd_pr__nfet_made_up w=1 l=1"}}
test saturation-devices-three-terminals {a device line with three terminals is refused with its line} -body {
    refusal {saturation::devices ".subckt bad_cell d g s\nXA d g s sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n" bad_cell}
} -result {1 {saturation: bad_cell: device line without four terminals "XA d g s sky130_fd_pr__nfet_01v8 w=1 l=1"}}

# groups
set made_up_roles {
    MA nfet_01v8 g {da vss}
    MB pfet_01v8 g {db vdd}
}
set made_up_table {MA {pair nfet_01v8 1 1 2 1} MB {bias pfet_01v8 1 1 1 2}}
set made_up_devices {{xa1 nfet_01v8 da g vss} {xa2 nfet_01v8 vss g da} {xb1 pfet_01v8 vdd g db}}
set swap_roles {
    set saved_roles $saturation::roles
    set saturation::roles $made_up_roles
}
set restore_roles {
    set saturation::roles $saved_roles
}

test saturation-groups {a group is found with its drain and source in either order} -setup $swap_roles -body {
    saturation::groups $made_up_devices $made_up_table
} -cleanup $restore_roles -result {MA {{xa1 nfet_01v8} {xa2 nfet_01v8}} MB {{xb1 pfet_01v8}}}
test saturation-groups-dummy {a dummy with every terminal on one net is skipped} -setup $swap_roles -body {
    saturation::groups [linsert $made_up_devices 1 {xd1 nfet_01v8 da da da}] $made_up_table
} -cleanup $restore_roles -result {MA {{xa1 nfet_01v8} {xa2 nfet_01v8}} MB {{xb1 pfet_01v8}}}
test saturation-groups-fewer {a group with one device fewer than the table's fingers is refused} -setup $swap_roles -body {
    refusal {saturation::groups [lrange $made_up_devices 1 end] $made_up_table}
} -cleanup $restore_roles -result {1 {saturation: MA: 1 devices on its nets, the table has 2}}
test saturation-groups-more {a group with one device more than the table's fingers is refused} -setup $swap_roles -body {
    refusal {saturation::groups [linsert $made_up_devices 0 {xa3 nfet_01v8 da g vss}] $made_up_table}
} -cleanup $restore_roles -result {1 {saturation: MA: 3 devices on its nets, the table has 2}}
test saturation-groups-not-in-table {a group that the table does not list is refused} -setup $swap_roles -body {
    refusal {saturation::groups $made_up_devices [dict remove $made_up_table MB]}
} -cleanup $restore_roles -result {1 {saturation: the device table has no MB}}

# margin lines run on a made-up cell whose fingers have their own drain supplies
set fingers {ma {1 2} mb 1}
set made_up_groups {MA {{xma_1 nfet_01v8} {xma_2 nfet_01v8}} MB {{xmb_1 nfet_01v8}}}
set nominal {vda1 0.6 vda2 0.5 vdb 0.45}

proc margin_deck {name parameters} {
    global work fingers made_up_groups
    set deck "made-up cell for the saturation lines\n"
    append deck ".lib \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
    append deck ".param [join [lmap {key value} $parameters {string cat $key = $value}]]\n"
    append deck ".subckt made_up_cell vss\n"
    append deck "vg g vss 0.7\n"
    append deck "va1 da1 vss {vda1}\nva2 da2 vss {vda2}\nvb db vss {vdb}\n"
    append deck "XMA_1 da1 g vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n"
    append deck "XMA_2 da2 g vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n"
    append deck "XMB_1 db g vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n"
    append deck ".ends\nxdut 0 made_up_cell\n\n.control\nop\n"
    append deck [join [saturation::margin_lines $made_up_groups] \n] \n

    # each finger read directly
    dict for {group list} $fingers {
        foreach i $list {
            set probe "@m.xdut.x${group}_$i.msky130_fd_pr__nfet_01v8"
            append deck "let direct_vds = abs($probe\[vds\])\n"
            append deck "let direct_vdsat = abs($probe\[vdsat\])\n"
            append deck "let direct_margin = direct_vds - direct_vdsat\n"
            append deck "echo \"direct x${group}_$i \$&direct_vds \$&direct_vdsat \$&direct_margin\"\n"
        }
    }
    append deck "quit 0\n.endc\n.end\n"
    spit [file join $work $name.sp] $deck
}

# figures of one run, and the direct readings of every finger
proc margin_run {name parameters} {
    global work fingers made_up_groups
    margin_deck $name $parameters
    set failed [catch {exec sh -c {cd "$1" && ngspice -b "$2"} sh $work $name.sp 2>@1} output]
    spit [file join $work $name.log] $output
    if {$failed} {
        error "case $name: ngspice failed"
    }
    lassign [saturation::figures $output $made_up_groups] figures worst
    set direct {}
    dict for {group list} $fingers {
        foreach i $list {
            set pattern "^direct x${group}_$i (\\S+) (\\S+) (\\S+)\$"
            if {![regexp -line $pattern $output -> vds vdsat margin]} {
                error "case $name: no direct reading of x${group}_$i"
            }
            dict set direct $group $i [list $vds $vdsat $margin]
        }
    }
    return [list $figures $worst $direct]
}

# least finger of each group and the least group from the direct readings, as long as the
# printed figures are that finger's to 1e-6; otherwise the disagreements
proc margin_check {name parameters} {
    global fingers
    lassign [margin_run $name $parameters] figures worst direct
    set result {}
    set problems {}
    set least_group ""
    dict for {group list} $fingers {
        set least ""
        foreach i $list {
            if {$least eq "" || [lindex [dict get $direct $group $i] 2] < [lindex [dict get $direct $group $least] 2]} {
                set least $i
            }
        }
        set reading [dict get $direct $group $least]
        foreach key [list vds_${group}_v vdsat_${group}_v vds_margin_${group}_v] value $reading {
            if {abs([dict get $figures $key] - $value) > 1e-6} {
                lappend problems "$key is [dict get $figures $key], finger $least of $group reads $value"
            }
        }
        if {$least_group eq "" || [lindex $reading 2] < [dict get $result $least_group margin]} {
            set least_group $group
        }
        dict set result $group [dict create finger $least margin [lindex $reading 2]]
    }
    set least_margin [dict get $result $least_group margin]
    if {abs([dict get $figures vds_margin_least_v] - $least_margin) > 1e-6} {
        lappend problems "vds_margin_least_v is [dict get $figures vds_margin_least_v], $least_group reads $least_margin"
    }
    if {[string tolower $worst] ne $least_group} {
        lappend problems "figures names $worst as the least group, the readings $least_group"
    }
    if {[llength $problems]} {
        return $problems
    }
    return [list ma [dict get $result ma finger] mb [dict get $result mb finger] least $least_group \
        [dict get $figures vds_margin_least_v]]
}

test saturation-lines-second-finger {MA's second finger at the lower drain voltage is its least and MA the least group} -body {
    lrange [margin_check second_finger [dict merge $nominal {vda1 0.6 vda2 0.3}]] 0 end-1
} -result {ma 2 mb 1 least ma}
test saturation-lines-first-finger {MA's first finger at the lower drain voltage is its least} -body {
    lrange [margin_check first_finger [dict merge $nominal {vda1 0.3 vda2 0.6}]] 0 end-1
} -result {ma 1 mb 1 least ma}
test saturation-lines-second-group {MB below both of MA's fingers is the least group} -body {
    lrange [margin_check second_group [dict merge $nominal {vdb 0.25}]] 0 end-1
} -result {ma 2 mb 1 least mb}
test saturation-lines-under {MB about 5 mV into triode gives a negative least} -body {
    set result [margin_check under [dict merge $nominal {vdb 0.119}]]
    list [lrange $result 0 end-1] [expr {[lindex $result end] < 0 && [lindex $result end] > -0.01}]
} -result {{ma 2 mb 1 least mb} 1}
test saturation-lines-over {MB about 5 mV short of triode gives a positive least} -body {
    set result [margin_check over [dict merge $nominal {vdb 0.129}]]
    list [lrange $result 0 end-1] [expr {[lindex $result end] > 0 && [lindex $result end] < 0.01}]
} -result {{ma 2 mb 1 least mb} 1}

# figures refused
proc printed {{changes {}}} {
    set text "ngspice chatter\n"
    foreach {name value} {vds_ma_v 0.5 vdsat_ma_v 0.12 vds_margin_ma_v 0.38 vds_mb_v 0.45 vdsat_mb_v 0.12 vds_margin_mb_v 0.33} {
        if {[dict exists $changes $name]} {
            set value [dict get $changes $name]
        }
        if {$value ne ""} {
            append text "$name = $value\n"
        }
    }
    return $text
}

test saturation-figures {the figures of every group and the least of them} -body {
    saturation::figures [printed] $made_up_groups
} -result {{vds_ma_v 0.5 vdsat_ma_v 0.12 vds_margin_ma_v 0.38 vds_mb_v 0.45 vdsat_mb_v 0.12 vds_margin_mb_v 0.33 vds_margin_least_v 0.33} MB}
test saturation-figures-error {an error line of the run is refused} -body {
    refusal {saturation::figures "[printed]error: top code: no device xdut.xma_2\n" $made_up_groups}
} -result {1 {saturation: the run stopped: error: top code: no device xdut.xma_2}}
test saturation-figures-missing {a group's figure that was not printed is refused} -body {
    refusal {saturation::figures [printed {vdsat_mb_v {}}] $made_up_groups}
} -result {1 {saturation: the run printed no vdsat_mb_v}}
test saturation-figures-not-number {a figure that is not a number is refused} -body {
    refusal {saturation::figures [printed {vds_margin_ma_v 0.38V}] $made_up_groups}
} -result {1 {saturation: vds_margin_ma_v is not a number: "0.38V"}}
test saturation-figures-nan {a margin of nan, which Tcl reads as a number, is refused} -body {
    refusal {saturation::figures [printed {vds_margin_mb_v nan}] $made_up_groups}
} -result {1 {saturation: vds_margin_mb_v is not a number: "nan"}}
test saturation-figures-inf {a margin of inf is refused} -body {
    refusal {saturation::figures [printed {vds_margin_ma_v inf}] $made_up_groups}
} -result {1 {saturation: vds_margin_ma_v is not a number: "inf"}}
test saturation-figures-hex {a margin in hex is refused} -body {
    refusal {saturation::figures [printed {vds_margin_ma_v 0x1}] $made_up_groups}
} -result {1 {saturation: vds_margin_ma_v is not a number: "0x1"}}

# the script as a command
set header [file join $work header.spice]
spit $header ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n.param vdd=1.8 cload=1e-12\n"
file mkdir [file join $work run]
set cell_netlist [file join $work gain_cell_cascode.spice]
file copy -force [file join $root cells gain_cell_cascode.spice] $cell_netlist

test saturation-script-no-netlist {the script without SIGNOFF_NETLIST stops and names it} -body {
    run_script [list SIGNOFF_HEADER=$header SIGNOFF_DIR=[file join $work run]] gain_cell_cascode $table
} -result {1 {saturation: SIGNOFF_NETLIST is not set}}
test saturation-script-missing-netlist {a netlist that is not there stops the script} -body {
    set missing [file join $work none.spice]
    run_script [list SIGNOFF_NETLIST=$missing SIGNOFF_HEADER=$header SIGNOFF_DIR=[file join $work run]] gain_cell_cascode $table
} -result [list 1 "saturation: cannot read [file join $work none.spice]"]
test saturation-script-usage {one argument gives the usage} -body {
    run_script {} gain_cell_cascode
} -result {1 {saturation: usage: saturation.tcl CELL TABLE}}

test saturation-script-cell {the cascoded cell prints its 16 group margins and their least} -body {
    set folder [file join $work cell_run]
    file mkdir $folder
    lassign [run_script [list SIGNOFF_NETLIST=$cell_netlist SIGNOFF_HEADER=$header SIGNOFF_DIR=$folder] gain_cell_cascode $table] status output
    set margins {}
    foreach {group model gate channel} $saturation::roles {
        set name vds_margin_[string tolower $group]_v
        if {[regexp -line "^$name = (\\S+)\$" $output -> value]} {
            lappend margins $value
        }
    }
    set least ""
    regexp -line {^vds_margin_least_v = (\S+)$} $output -> least
    list $status [llength $margins] [expr {$least ne "" && $least == [tcl::mathfunc::min {*}$margins]}]
} -result {0 16 1}

test saturation-script-relative {a run folder given as a relative path} -body {
    file mkdir [file join $work relative_run]
    set here [pwd]
    cd $work
    try {
        lassign [run_script [list SIGNOFF_NETLIST=gain_cell_cascode.spice SIGNOFF_HEADER=header.spice SIGNOFF_DIR=relative_run] \
            gain_cell_cascode $table] status output
    } finally {
        cd $here
    }
    list $status [regexp -line {^vds_margin_least_v = \S+$} $output]
} -result {0 1}
test saturation-script-ngspice-fails {a header whose model library is not there stops the script with ngspice's failure} -body {
    set broken [file join $work broken_header.spice]
    spit $broken ".lib [file join $work none.lib] tt\n.temp 27\n.param vdd=1.8 cload=1e-12\n"
    file mkdir [file join $work broken_run]
    lassign [run_script [list SIGNOFF_NETLIST=$cell_netlist SIGNOFF_HEADER=$broken SIGNOFF_DIR=[file join $work broken_run]] \
        gain_cell_cascode $table] status output
    list $status [string match "saturation: ngspice failed*" $output]
} -result {1 1}

cleanupTests

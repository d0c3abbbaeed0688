namespace eval sizing {
    variable vgs_step 0.002
    variable mid_step 0.01
    variable op_half_span 0.05
    variable op_step 0.005

    variable active 0
    variable output {}
    variable results {}
    variable failures {}
}

# decks

proc sizing::instances {prefix device d g s b} {
    set lines {}
    for {set i 1} {$i <= [dict get $device fingers]} {incr i} {
        lappend lines "X${prefix}_$i $d $g $s $b sky130_fd_pr__[dict get $device model] w=[dict get $device w] l=[dict get $device l]"
    }
    return $lines
}

proc sizing::header {title corner pdk} {
    return [list $title \
        ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice [dict get $corner process]" \
        ".temp [dict get $corner temp]"]
}

# sweep as name = value lines
proc sizing::print_sweep {columns} {
    set lines {}
    foreach {name expression} $columns {
        lappend lines "let ${name}_all = $expression"
    }
    lappend lines "let point = 0" "while point < length([lindex $columns 0]_all)"
    foreach name [dict keys $columns] {
        lappend lines "let $name = ${name}_all\[point\]"
    }
    lappend lines "print [join [dict keys $columns]]" "let point = point + 1" end
    return $lines
}

proc sizing::sum_parameter {name instance device parameter} {
    set terms {}
    for {set i 1} {$i <= [dict get $device fingers]} {incr i} {
        lappend terms "@m.${instance}_$i.msky130_fd_pr__[dict get $device model]\[$parameter\]"
    }
    return "let $name = [join $terms { + }]"
}

proc sizing::table_deck {targets corner pdk} {
    variable vgs_step
    set l [dict get $targets length]
    set vds [dict get $targets vds_mid]
    set lines [header "pair and load finger candidates at Itail/2" $corner $pdk]
    lappend lines "vd dn 0 $vds" "vg g 0 0" "eg gp 0 g 0 -1" "vdp dp 0 -$vds"
    set columns [list vgs "v(g)"]
    foreach n [candidates $targets pair_step] {
        lappend lines "vpair$n dn dpair$n 0"
        set device [dict create model nfet_01v8 w [dict get $targets pair_finger_w] l $l fingers $n]
        lappend lines {*}[instances pair$n $device dpair$n g 0 0]
        lappend columns id_pair$n "i(vpair$n)"
    }
    foreach n [candidates $targets load_step] {
        lappend lines "vload$n dload$n dp 0"
        set device [dict create model pfet_01v8 w [dict get $targets load_finger_w] l $l fingers $n]
        lappend lines {*}[instances load$n $device dload$n gp 0 0]
        lappend columns id_load$n "i(vload$n)"
    }
    lappend lines .control "set numdgt=12" "dc vg 0 [dict get $corner vdd] $vgs_step"
    lappend lines {*}[print_sweep $columns] "quit 0" .endc .end
    return "[join $lines \n]\n"
}

# top-code cell and Vgs sweeps
proc sizing::cell_deck {root netlist devices targets corner pdk} {
    variable vgs_step
    set vds [dict get $targets vds_mid]
    set m2 [dict get $devices M2]
    set m4 [dict get $devices M4]
    set lines [header "gain cell operating point and ac gain at the top code, lambda devices against Vgs" $corner $pdk]
    lappend lines ".include $netlist" \
        ".param vdd=[dict get $corner vdd] cload=[dict get $corner params cload] acn=0" \
        ".include [file join $root benches servo.inc]" \
        "vinp inp 0 dc {vcm} ac 1" \
        "vdn dn 0 $vds" "vg g 0 0" "eg gp 0 g 0 -1" "vdp dp 0 -$vds" "vidn dn dnm 0" "vidp dpm dp 0"
    lappend lines {*}[instances n $m2 dnm g 0 0]
    lappend lines {*}[instances p $m4 dpm gp 0 0]
    lappend lines .control "set numdgt=12" "set where = \"top code:\"" op \
        "source [file join $root benches balance_check.ctl]" \
        [sum_parameter gm2 xdut.xm2 $m2 gm] \
        [sum_parameter id2 xdut.xm2 $m2 id] \
        [sum_parameter gds2 xdut.xm2 $m2 gds] \
        [sum_parameter id4 xdut.xm4 $m4 id] \
        [sum_parameter gds4 xdut.xm4 $m4 gds] \
        "let id4 = abs(id4)" \
        "let vgs2 = v(inn) - v(xdut.tail)" \
        "let vds2 = v(out) - v(xdut.tail)" \
        "let vsb2 = v(xdut.tail)" \
        "let vsg4 = v(vdd) - v(xdut.x)" \
        "let vsd4 = v(vdd) - v(out)" \
        "print gm2 id2 gds2 id4 gds4 vgs2 vds2 vsb2 vsg4 vsd4" \
        "ac lin 1 1 1" \
        "let gain_db = vdb(out)" \
        "print gain_db" \
        "dc vg 0 [dict get $corner vdd] $vgs_step"
    lappend lines {*}[print_sweep {vgs "v(g)" id_n "i(vidn)" id_p "i(vidp)"}] "quit 0" .endc .end
    return "[join $lines \n]\n"
}

# Vds sweeps
proc sizing::sweep_deck {devices targets corner pdk vgs_n vsg_p op} {
    variable mid_step
    variable op_half_span
    variable op_step
    set m2 [dict get $devices M2]
    set m4 [dict get $devices M4]
    set vdd [dict get $corner vdd]
    set vds [dict get $targets vds_mid]
    set lines [header "lambda devices against Vds, at Itail/2 and at the cell's operating point" $corner $pdk]
    lappend lines "vdn dn 0 $vds" "vgn gn 0 $vgs_n" "vdp dp 0 [expr {-$vds}]" "vgp gp 0 [expr {-$vsg_p}]" \
        "vidn dn dnm 0" "vidp dpm dp 0"
    lappend lines {*}[instances n $m2 dnm gn 0 0]
    lappend lines {*}[instances p $m4 dpm gp 0 0]

    # Raise the source of the M2 copy by Vsb and keep its body on ground, to repeat the body
    # effect M2 sees in the cell.
    set vsb [dict get $op vsb2]
    lappend lines "vson son 0 $vsb" "vgon gon 0 [expr {$vsb + [dict get $op vgs2]}]" \
        "vdon don son [dict get $op vds2]" "vidon don donm 0" \
        "vgop gop 0 [expr {-[dict get $op vsg4]}]" "vdop dop 0 [expr {-[dict get $op vsd4]}]" "vidop dopm dop 0"
    lappend lines {*}[instances on $m2 donm gon son 0]
    lappend lines {*}[instances op $m4 dopm gop 0 0]

    set vds2 [dict get $op vds2]
    set vsd4 [dict get $op vsd4]
    lappend lines .control "set numdgt=12" op \
        "let vdsat_n = abs(@m.xn_1.msky130_fd_pr__[dict get $m2 model]\[vdsat\])" \
        "let vdsat_p = abs(@m.xp_1.msky130_fd_pr__[dict get $m4 model]\[vdsat\])" \
        [sum_parameter gds_n xn $m2 gds] \
        [sum_parameter id_mid_n xn $m2 id] \
        [sum_parameter gds_p xp $m4 gds] \
        [sum_parameter id_mid_p xp $m4 id] \
        "let gds_id_n = abs(gds_n / id_mid_n)" \
        "let gds_id_p = abs(gds_p / id_mid_p)" \
        "print vdsat_n vdsat_p gds_id_n gds_id_p" \
        "dc vdn 0 $vdd $mid_step"
    lappend lines {*}[print_sweep {vds_n "v(dn)" id_n "i(vidn)"}]
    lappend lines "dc vdp 0 [expr {-$vdd}] [expr {-$mid_step}]"
    lappend lines {*}[print_sweep {vds_p "-v(dp)" id_p "i(vidp)"}]
    lappend lines "dc vdon [expr {$vds2 - $op_half_span}] [expr {$vds2 + $op_half_span}] $op_step"
    lappend lines {*}[print_sweep {vds_on "v(don) - v(son)" id_on "i(vidon)"}]
    lappend lines "dc vdop [expr {$op_half_span - $vsd4}] [expr {-$vsd4 - $op_half_span}] [expr {-$op_step}]"
    lappend lines {*}[print_sweep {vds_op "-v(dop)" id_op "i(vidop)"}] "quit 0" .endc .end
    return "[join $lines \n]\n"
}

# runs

proc sizing::cores {} {
    set count [exec nproc]
    if {[info exists ::env(SIZING_JOBS)]} {
        set jobs $::env(SIZING_JOBS)
        if {![string is integer -strict $jobs] || $jobs < 1} {
            error "SIZING_JOBS \"$jobs\" is not a positive whole number"
        }
        set count [expr {min($jobs, $count)}]
    }
    return $count
}

proc sizing::start {folder deck} {
    variable active
    variable output
    file delete -force $folder
    file mkdir $folder
    spit [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    spit [file join $folder deck.sp] $deck
    set here [pwd]
    cd $folder
    set failed [catch {open |[list ngspice -b deck.sp 2>@1] r} channel]
    cd $here
    if {$failed} {
        error "$folder: cannot start ngspice: $channel"
    }
    fconfigure $channel -blocking 0
    dict set output $channel ""
    fileevent $channel readable [list sizing::collect $channel $folder]
    incr active
}

proc sizing::collect {channel folder} {
    variable active
    variable output
    variable results
    variable failures
    dict append output $channel [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set text [dict get $output $channel]
    dict unset output $channel
    set status [catch {close $channel} message]
    spit [file join $folder ngspice.out] $text
    if {$status} {
        lappend failures "$folder: ngspice failed ($message)\n[join [lrange [split [string trim $text] \n] end-5 end] \n]"
    } elseif {[regexp -line {^(Error|ERROR).*$|^.*simulation\(s\) aborted.*$} $text problem]} {
        lappend failures "$folder: $problem"
    } else {
        dict set results $folder $text
    }
    incr active -1
}

# parallel runs
proc sizing::run_decks {runs} {
    variable active
    variable results
    variable failures
    set jobs [cores]
    set results {}
    set failures {}
    set active 0
    set queue $runs
    while {[llength $queue] || $active} {
        while {$active < $jobs && [llength $queue]} {
            set queue [lassign $queue folder deck]
            start $folder $deck
        }
        vwait ::sizing::active
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
    return $results
}

# output

proc sizing::read_values {text names} {
    set values {}
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$name is not a number: \"$value\""
        }
        dict lappend values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "no value of $name in the output"
        }
    }
    return $values
}

proc sizing::scalar {values name} {
    set list [dict get $values $name]
    if {[llength $list] != 1} {
        error "$name is printed [llength $list] times, expected once"
    }
    return [lindex $list 0]
}

proc sizing::series {values name count} {
    set list [dict get $values $name]
    if {[llength $list] != $count} {
        error "$name has [llength $list] points, expected $count"
    }
    return $list
}

proc sizing::points {start stop step} {
    return [expr {int(round(($stop - $start) / $step)) + 1}]
}

namespace eval sizing {
    variable fit_margin 0.2
    variable fit_span 0.5
    variable op_half_span 0.05
    variable op_step 0.005
    variable mid_step 0.01
    variable vgs_step 0.002
    variable processes {tt ss ff sf fs}
    variable active 0
    variable output {}
    variable results {}
    variable failures {}
}

proc sizing::slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc sizing::spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# corner file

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
        if {!$inside} {
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $line -> key value]} {
            error "$path:$number: cannot read \"$line\""
        }
        dict set corner $key [toml_value $path:$number $value]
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

# ngspice output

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

# fits and derivatives

proc sizing::increasing {xs} {
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b <= $a} {
            error "sweep is not in increasing order at $a, $b"
        }
    }
}

proc sizing::least_squares {xs ys} {
    set n [llength $xs]
    if {$n < 2 || [llength $ys] != $n} {
        error "a straight-line fit needs two or more points with one value each"
    }
    set xmean [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set ymean [expr {[tcl::mathop::+ {*}$ys] / double($n)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $xmean) ** 2}]
        set sxy [expr {$sxy + ($x - $xmean) * ($y - $ymean)}]
    }
    if {$sxx == 0} {
        error "a straight-line fit needs two or more distinct x"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$ymean - $slope * $xmean}]]
}

# lambda from a straight-line fit
proc sizing::lambda_fit {vds ids vdsat supply} {
    variable fit_margin
    variable fit_span
    increasing $vds
    set low [expr {$vdsat + $fit_margin}]
    set xs {}
    set ys {}
    foreach x $vds y $ids {
        if {$x >= $low - 1e-9 && $x <= $supply + 1e-9} {
            lappend xs $x
            lappend ys $y
        }
    }
    set span [expr {[llength $xs] ? [lindex $xs end] - [lindex $xs 0] : 0}]
    if {$span < $fit_span - 1e-9} {
        error [format "saturated part of the sweep missing: %.3f V swept from %.3f to %.3f V, %.3f V needed" \
            $span $low $supply $fit_span]
    }
    lassign [least_squares $xs $ys] slope intercept
    if {$intercept <= 0} {
        error "fitted line has no positive intercept"
    }
    return [expr {$slope / $intercept}]
}

# parabola through three nearest points
proc sizing::local_slope {xs ys x0} {
    set n [llength $xs]
    if {$n < 3 || [llength $ys] != $n} {
        error "a derivative needs three or more points with one value each"
    }
    increasing $xs
    if {$x0 < [lindex $xs 0] - 1e-12 || $x0 > [lindex $xs end] + 1e-12} {
        error "$x0 lies outside the sweep [lindex $xs 0] to [lindex $xs end]"
    }

    set nearest 0
    for {set i 1} {$i < $n} {incr i} {
        if {abs([lindex $xs $i] - $x0) < abs([lindex $xs $nearest] - $x0)} {
            set nearest $i
        }
    }
    set i [expr {min(max($nearest, 1), $n - 2)}]

    lassign [lrange $xs [expr {$i - 1}] [expr {$i + 1}]] a b c
    lassign [lrange $ys [expr {$i - 1}] [expr {$i + 1}]] ya yb yc
    set weight_a [expr {1.0 / (($a - $b) * ($a - $c))}]
    set weight_b [expr {1.0 / (($b - $a) * ($b - $c))}]
    set weight_c [expr {1.0 / (($c - $a) * ($c - $b))}]
    set value [expr {$ya * $weight_a * ($x0 - $b) * ($x0 - $c) \
        + $yb * $weight_b * ($x0 - $a) * ($x0 - $c) + $yc * $weight_c * ($x0 - $a) * ($x0 - $b)}]
    set slope [expr {$ya * $weight_a * (2 * $x0 - $b - $c) \
        + $yb * $weight_b * (2 * $x0 - $a - $c) + $yc * $weight_c * (2 * $x0 - $a - $b)}]
    return [list $value $slope]
}

proc sizing::lambda_at {vds ids x0} {
    lassign [local_slope $vds $ids $x0] value slope
    if {$value <= 0} {
        error "drain current at $x0 V is not positive"
    }
    return [expr {$slope / $value}]
}

# first crossing of the target
proc sizing::crossing {xs ys target} {
    increasing $xs
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
        if {$ya < $target && $yb >= $target} {
            if {$ya <= 0} {
                error "current at $a V is not positive"
            }
            return [expr {$a + ($b - $a) * log($target / $ya) / log($yb / $ya)}]
        }
    }
    error "current never reaches $target in the sweep"
}

# Take gm/Id as the slope of ln(Id) rather than of Id, because a parabola follows ln(Id)
# closely in weak and moderate inversion.
proc sizing::gm_over_id {vgs ids current} {
    set x [crossing $vgs $ids $current]
    set logs {}
    foreach y $ids {
        if {$y <= 0} {
            error "drain current $y in the Vgs sweep is not positive"
        }
        lappend logs [expr {log($y)}]
    }
    return [lindex [local_slope $vgs $logs $x] 1]
}

# gain

proc sizing::predicted_gain {gm id lambda_n lambda_p} {
    set load [expr {($lambda_n + $lambda_p) * $id}]
    if {$load <= 0} {
        error "lambda_n + lambda_p and Id must be positive"
    }
    return [expr {$gm / $load}]
}

proc sizing::db {gain} {
    return [expr {20 * log10($gain)}]
}

proc sizing::worst_corner {errors} {
    set worst {}
    dict for {corner error} $errors {
        if {$worst eq "" || abs($error) > abs([dict get $errors $worst])} {
            set worst $corner
        }
    }
    if {$worst eq ""} {
        error "no corners to choose from"
    }
    return $worst
}

# device table

proc sizing::smallest_count {values target sense} {
    foreach count [lsort -integer [dict keys $values]] {
        set value [dict get $values $count]
        if {($sense eq "at_least" && $value >= $target) || ($sense eq "at_most" && $value <= $target)} {
            return $count
        }
    }
    error "no finger count up to [tcl::mathfunc::max {*}[dict keys $values]] brings the value $sense $target"
}

proc sizing::candidates {targets step} {
    set counts {}
    for {set n [dict get $targets $step]} {$n <= [dict get $targets max_fingers]} {incr n [dict get $targets $step]} {
        lappend counts $n
    }
    return $counts
}

proc sizing::tail_ratio {targets} {
    set ratio [expr {[dict get $targets itail] / [dict get $targets iref]}]
    if {abs($ratio - round($ratio)) > 1e-9 || $ratio < 1} {
        error "Itail / Iref = $ratio is not a whole number"
    }
    return [expr {int(round($ratio))}]
}

proc sizing::device_rows {targets fixed pair_fingers load_fingers} {
    set l [dict get $targets length]
    set reference [dict get $targets reference_fingers]
    set rows [list \
        [list M1 pair nfet_01v8 [dict get $targets pair_finger_w] $l $pair_fingers] \
        [list M2 pair nfet_01v8 [dict get $targets pair_finger_w] $l $pair_fingers] \
        [list M3 load pfet_01v8 [dict get $targets load_finger_w] $l $load_fingers] \
        [list M4 load pfet_01v8 [dict get $targets load_finger_w] $l $load_fingers] \
        [list MB reference nfet_01v8 [dict get $targets tail_finger_w] $l $reference] \
        [list MT tail nfet_01v8 [dict get $targets tail_finger_w] $l [expr {$reference * [tail_ratio $targets]}]]]
    return [concat $rows $fixed]
}

proc sizing::table_text {rows} {
    set lines [list \
        "# generated by sizing/sizing.tcl from sizing/targets.tcl, not edited by hand" \
        "# gain cell devices, one finger a line in the schematic" \
        "# no dummy is listed, because every dummy has gate, source and drain on one net" \
        [format "%-8s%-10s%-11s%-6s%-6s%s" "# name" role model w l fingers]]
    foreach row $rows {
        lappend lines [string trimright [format "%-8s%-10s%-11s%-6s%-6s%s" {*}$row]]
    }
    return "[join $lines \n]\n"
}

proc sizing::table_devices {path} {
    set devices {}
    foreach line [split [slurp $path] \n] {
        if {[llength $line] == 6 && [string index $line 0] ne "#"} {
            lassign $line name role model w l fingers
            dict set devices $name [dict create model $model w $w l $l fingers $fingers]
        }
    }
    foreach name {M2 M4} {
        if {![dict exists $devices $name]} {
            error "$path: device $name is missing"
        }
    }
    return $devices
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

# sizing steps

proc sizing::size_table {targets fixed corner pdk work} {
    set folder [file join $work table]
    set output [dict get [run_decks [list $folder [table_deck $targets $corner $pdk]]] $folder]
    set pair_counts [candidates $targets pair_step]
    set load_counts [candidates $targets load_step]
    set names [concat vgs [lmap n $pair_counts {string cat id_pair $n}] [lmap n $load_counts {string cat id_load $n}]]
    set values [read_values $output $names]
    set count [points 0 [dict get $corner vdd] $sizing::vgs_step]
    set vgs [series $values vgs $count]
    set half [expr {[dict get $targets itail] / 2}]
    set pair_gm_id {}
    foreach n $pair_counts {
        dict set pair_gm_id $n [gm_over_id $vgs [series $values id_pair$n $count] $half]
    }
    set load_vsg {}
    foreach n $load_counts {
        dict set load_vsg $n [crossing $vgs [series $values id_load$n $count] $half]
    }
    set pair [smallest_count $pair_gm_id [dict get $targets pair_gm_id] at_least]
    set load [smallest_count $load_vsg [dict get $targets load_vsg_max] at_most]
    return [dict create text [table_text [device_rows $targets $fixed $pair $load]] \
        pair_fingers $pair load_fingers $load pair_gm_id $pair_gm_id load_vsg $load_vsg]
}

proc sizing::cell_values {text corner targets} {
    variable vgs_step
    set names {gm2 id2 gds2 id4 gds4 vgs2 vds2 vsb2 vsg4 vsd4 gain_db}
    set values [read_values $text [concat $names vgs id_n id_p]]
    set op {}
    foreach name $names {
        dict set op $name [scalar $values $name]
    }
    set count [points 0 [dict get $corner vdd] $vgs_step]
    set vgs [series $values vgs $count]
    set half [expr {[dict get $targets itail] / 2}]
    dict set op vgs_n [crossing $vgs [series $values id_n $count] $half]
    dict set op vsg_p [crossing $vgs [series $values id_p $count] $half]
    return $op
}

# three lambdas per device type
proc sizing::lambdas {text corner targets op} {
    variable mid_step
    variable op_half_span
    variable op_step
    set values [read_values $text {vdsat_n vdsat_p gds_id_n gds_id_p vds_n id_n vds_p id_p vds_on id_on vds_op id_op}]
    set vdd [dict get $corner vdd]
    set vds_mid [dict get $targets vds_mid]
    set half [expr {[dict get $targets itail] / 2}]
    set mid_count [points 0 $vdd $mid_step]
    set op_count [points 0 [expr {2 * $op_half_span}] $op_step]
    set result {}
    foreach type {n p} op_sweep {on op} op_vds [list [dict get $op vds2] [dict get $op vsd4]] \
        cell_current [list [dict get $op id2] [dict get $op id4]] {
        set vds [series $values vds_$type $mid_count]
        set ids [series $values id_$type $mid_count]
        set current [lindex [local_slope $vds $ids $vds_mid] 0]
        if {abs($current / $half - 1) > 0.01} {
            error "$type device carries $current A at $vds_mid V, not Itail/2"
        }
        set vdsat [scalar $values vdsat_$type]
        dict set result vdsat_$type $vdsat
        dict set result gds_id_${type}_mid [scalar $values gds_id_$type]
        dict set result lambda_${type}_fit [lambda_fit $vds $ids $vdsat $vdd]
        dict set result lambda_${type}_mid [lambda_at $vds $ids $vds_mid]

        set vds [series $values vds_$op_sweep $op_count]
        set ids [series $values id_$op_sweep $op_count]
        set current [lindex [local_slope $vds $ids $op_vds] 0]
        if {abs($current / $cell_current - 1) > 0.01} {
            error "$type device carries $current A at the cell's operating point, the cell's own carries $cell_current A"
        }
        dict set result lambda_${type}_op [lambda_at $vds $ids $op_vds]
    }
    foreach method {fit mid op} {
        set gain [db [predicted_gain [dict get $op gm2] [dict get $op id2] \
            [dict get $result lambda_n_$method] [dict get $result lambda_p_$method]]]
        dict set result predicted_${method}_db $gain
        dict set result error_${method}_db [expr {$gain - [dict get $op gain_db]}]
    }
    return $result
}

proc sizing::corner_runs {root netlist devices targets corners pdk work} {
    set runs {}
    foreach corner $corners {
        lappend runs [file join $work [dict get $corner name]_cell] [cell_deck $root $netlist $devices $targets $corner $pdk]
    }
    set output [run_decks $runs]
    set found {}
    set runs {}
    foreach corner $corners {
        set name [dict get $corner name]
        if {[catch {cell_values [dict get $output [file join $work ${name}_cell]] $corner $targets} op]} {
            error "$name cell run: $op"
        }
        dict set found $name $op
        lappend runs [file join $work ${name}_sweep] \
            [sweep_deck $devices $targets $corner $pdk [dict get $op vgs_n] [dict get $op vsg_p] $op]
    }
    set output [run_decks $runs]
    set results {}
    foreach corner $corners {
        set name [dict get $corner name]
        set op [dict get $found $name]
        if {[catch {lambdas [dict get $output [file join $work ${name}_sweep]] $corner $targets $op} result]} {
            error "$name sweep run: $result"
        }
        dict set results $name [dict merge $op $result]
    }
    return $results
}

# report

proc sizing::report {targets corners table results} {
    set half_ua [expr {[dict get $targets itail] / 2 * 1e6}]
    set lines [list "filpair sizing report, generated by sizing/sizing.tcl" ""]

    lappend lines [format "device table at %s, Id = %.0f uA, |Vds| = %.2f V" \
        [dict get $targets table_corner] $half_ua [dict get $targets vds_mid]]
    lappend lines [string trimright [format "  %-6s %-8s %-12s %s" device fingers value target]]
    dict for {count value} [dict get $table pair_gm_id] {
        lappend lines [string trimright [format "  %-6s %-8d %-12s %s" M1,M2 $count [format "%.2f /V" $value] \
            [expr {$count == [dict get $table pair_fingers] ? "gm/Id at least [dict get $targets pair_gm_id] /V, chosen" : ""}]]]
    }
    dict for {count value} [dict get $table load_vsg] {
        lappend lines [string trimright [format "  %-6s %-8d %-12s %s" M3,M4 $count [format "%.3f V" $value] \
            [expr {$count == [dict get $table load_fingers] ? "|Vgs| at most [dict get $targets load_vsg_max] V, chosen" : ""}]]]
    }
    lappend lines [format "  MB %d fingers, MT %d fingers (Itail / Iref = %d)" [dict get $targets reference_fingers] \
        [expr {[dict get $targets reference_fingers] * [tail_ratio $targets]}] [tail_ratio $targets]] ""

    lappend lines "lambda (1/V)" \
        "  fit: slope over intercept from Vdsat + 0.2 V to the supply, Id = [format %.0f $half_ua] uA at [dict get $targets vds_mid] V" \
        "  mid: deriv(Id)/Id at [dict get $targets vds_mid] V, Id = [format %.0f $half_ua] uA" \
        "  op: deriv(Id)/Id at M2's and M4's own operating point in the cell"
    lappend lines [string trimright [format "  %-8s %-7s %-4s %-5s %-7s %-7s %-7s %-7s %-7s %-7s %-7s %-7s" \
        corner process vdd temp M2_Vds M4_Vsd n_fit n_mid n_op p_fit p_mid p_op]]
    foreach corner $corners {
        set result [dict get $results [dict get $corner name]]
        set row [format "  %-8s %-7s %-4s %-5s %-7.3f %-7.3f" [dict get $corner name] [dict get $corner process] \
            [dict get $corner vdd] [dict get $corner temp] [dict get $result vds2] [dict get $result vsd4]]
        foreach key {n_fit n_mid n_op p_fit p_mid p_op} {
            append row [format " %-7.4f" [dict get $result lambda_$key]]
        }
        lappend lines [string trimright $row]
    }
    lappend lines ""

    lappend lines "gain at the top code (dB)" \
        "  predicted gm / ((lambda_n + lambda_p) Id) with M2's gm and Id, against the ac gain; error = predicted - ac"
    lappend lines [string trimright [format "  %-8s %-8s %-7s %-6s %-6s %-6s %-6s %-6s %-6s %-6s" \
        corner gm_uS Id_uA ac fit error mid error op error]]
    set errors {}
    foreach corner $corners {
        set name [dict get $corner name]
        set result [dict get $results $name]
        set row [format "  %-8s %-8.1f %-7.2f %-6.2f" $name [expr {[dict get $result gm2] * 1e6}] \
            [expr {[dict get $result id2] * 1e6}] [dict get $result gain_db]]
        foreach method {fit mid op} {
            append row [format " %-6.2f %-6s" [dict get $result predicted_${method}_db] \
                [format %+.2f [dict get $result error_${method}_db]]]
            dict set errors $method $name [dict get $result error_${method}_db]
        }
        lappend lines [string trimright $row]
    }
    lappend lines ""
    foreach method {fit mid op} {
        set worst [worst_corner [dict get $errors $method]]
        lappend lines [format "largest %s error: %+.2f dB at %s" $method [dict get $errors $method $worst] $worst]
    }
    return "[join $lines \n]\n"
}

namespace eval sizing {}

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

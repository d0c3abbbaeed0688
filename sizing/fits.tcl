namespace eval sizing {
    variable fit_margin 0.2
    variable fit_span 0.5
}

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

# metal3 to metal4 MIM capacitor, sky130_fd_pr__cap_mim_m3_1

namespace eval filpair {}

proc filpair::mim_cap_defaults {} {
    return {w ? l ? x 0 y 0}
}

proc filpair::mim_cap_check {who arglist} {
    variable rule
    set p [options $who [mim_cap_defaults] $arglist]
    dict with p {}
    require_number $who w $w $rule(capm.1)
    require_number $who l $l $rule(capm.1)
    require_number $who x $x -1e6
    require_number $who y $y -1e6

    # side ratio, compared on the grid the plate is drawn on
    set ratio $rule(capm.6)
    set W [u $w]
    set L [u $l]
    if {$L > $ratio * $W} {
        error "$who: parameter l must be at most $ratio times w (capm.6), got l $l and w $w"
    }
    if {$W > $ratio * $L} {
        error "$who: parameter w must be at most $ratio times l (capm.6), got w $w and l $l"
    }
    return $p
}

proc filpair::mim_cap {args} {
    set who filpair::mim_cap
    set p [mim_cap_check $who $args]
    dict with p {}
    set W [u $w]
    set L [u $l]
    set result [dict create w [um $W] l [um $L]]

    placed [u $x] [u $y] 0 {
        set plate [list 0 0 $W $L]
        set bottom [grow $plate [r capm.3]]
        # Magic's mimcc is the via3 cut array grown by via3.4, so it is inset by
        # capm.4 less via3.4, and Magic places the cuts inside it
        set contact [grow $plate [expr {[r via3.4] - [r capm.4]}]]
        set top [grow $contact [expr {[r m4.3] - [r via3.4]}]]

        paint_rect m3 $bottom
        paint_rect mimcap $plate
        paint_rect mimcc $contact
        paint_rect m4 $top

        dict set result capm [rect_um [to_cell $plate]]
        dict set result bbox [rect_um [to_cell $bottom]]
        dict set result pins [dict create \
            top [list m4 [rect_um [to_cell $top]]] \
            bot [list m3 [rect_um [to_cell $bottom]]]]
    }
    return $result
}

namespace eval filpair {}

proc filpair::mim_cap_defaults {} {
    return {w ? l ? x 0 y 0}
}

proc filpair::mim_cap_check {who arglist} {
    variable rule
    variable limit
    set p [options $who [mim_cap_defaults] $arglist]
    dict with p {}
    require_size $who w $w $rule(capm.1) $limit(plate)
    require_size $who l $l $rule(capm.1) $limit(plate)
    require_place $who x $x
    require_place $who y $y

    # side ratio
    set ratio $rule(capm.6)
    set W [grid_units $w]
    set L [grid_units $l]
    if {$L > $ratio * $W} {
        error "$who: parameter l must be at most $ratio times w (capm.6), got l $l and w $w"
    }
    if {$W > $ratio * $L} {
        error "$who: parameter w must be at most $ratio times l (capm.6), got w $w and l $l"
    }
    return [grid_form $p {w l x y}]
}

proc filpair::mim_cap {args} {
    set who filpair::mim_cap
    set p [mim_cap_check $who $args]
    dict with p {}
    set W [grid_units $w]
    set L [grid_units $l]
    set result [dict create w $w l $l]

    placed [grid_units $x] [grid_units $y] 0 {
        set plate [list 0 0 $W $L]
        set bottom [grow $plate [rule_units capm.3]]
        # Magic grows its via3 cuts by via3.4 to form mimcc, so the contact is drawn inset by
        # capm.4 less via3.4 to keep every cut capm.4 inside the plate.
        set contact [grow $plate [expr {[rule_units via3.4] - [rule_units capm.4]}]]
        set top [grow $contact [expr {[rule_units m4.3] - [rule_units via3.4]}]]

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

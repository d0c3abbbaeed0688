namespace eval filpair {
    # the sizes that the floorplan draws: role model w_min w_max l_min l_max fingers
    # A fingers entry of {4 16 4} is 4 to 16 in steps of 4, and a single number is exact.
    variable device_range {
        M1  {pair      nfet_01v8 0.42 8 0.15 2 {4 16 4}}
        M2  {pair      nfet_01v8 0.42 8 0.15 2 {4 16 4}}
        M3  {load      pfet_01v8 0.42 8 0.15 2 {4 16 4}}
        M4  {load      pfet_01v8 0.42 8 0.15 2 {4 16 4}}
        MB  {reference nfet_01v8 0.42 6 0.15 2 2}
        MT  {tail      nfet_01v8 0.42 6 0.15 2 {8 32 4}}
        MS0 {switch    nfet_01v8 0.42 2 0.15 5 1}
        MS1 {switch    nfet_01v8 0.42 2 0.15 5 2}
        MS2 {switch    nfet_01v8 0.42 2 0.15 5 4}
        MN  {inverter  nfet_01v8 0.42 2 0.15 1 1}
        MP  {inverter  pfet_01v8 0.42 2 0.15 1 1}
    }

    # devices drawn as one, and what they share
    variable device_ties {
        M2  M1  {model w l fingers} "the two are drawn as one matched group"
        M4  M3  {model w l fingers} "the two are drawn as one matched group"
        MB  MT  {w l}               "the two share one row"
        MS1 MS0 {w l}               "every unit switch is the same"
        MS2 MS0 {w l}               "every unit switch is the same"
        MP  MN  {l}                 "each inverter is drawn with one gate length"
    }

    variable device_reasons {
        M1 "each pair row holds half of each device in runs of even length"
        M3 "each load row holds half of each device in runs of even length"
        MT "each side of MB holds half of MT in a run of even length"
        MB "the tail row holds the reference as one pair at its centre"
        MS0 "code bit 0 drives 1 unit switch"
        MS1 "code bit 1 drives 2 unit switches"
        MS2 "code bit 2 drives 4 unit switches"
        MN "each inverter half is drawn as one finger"
        MP "each inverter half is drawn as one finger"
    }
}

# name -> role model w l fingers line
proc filpair::read_device_table {path} {
    if {[catch {open $path} f]} {
        error "$path: cannot be read"
    }
    set text [read $f]
    close $f
    set devices {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} words] || $words != 6} {
            error "$path:$number: expected name role model w l fingers, got \"$line\""
        }
        lassign $line name role model w l fingers
        foreach field {w l} {
            # plain decimals only, since Tcl also reads NaN, Inf and 0x10 as numbers
            if {![regexp {^-?([0-9]+\.?[0-9]*|\.[0-9]+)$} [set $field]]} {
                error "$path:$number: $name $field must be a decimal number of um, got \"[set $field]\""
            }
        }
        if {![regexp {^[1-9][0-9]*$} $fingers]} {
            error "$path:$number: $name fingers must be a positive whole number, got \"$fingers\""
        }
        if {[dict exists $devices $name]} {
            error "$path:$number: device $name is listed twice"
        }
        dict set devices $name [list $role $model $w $l $fingers $number]
    }
    if {![dict size $devices]} {
        error "$path: no device is listed"
    }
    return $devices
}

# the table check that the layout and the schematic share
proc filpair::check_device_table {path devices} {
    variable device_range
    variable device_ties
    variable device_reasons
    variable grid

    # names first, so that a missing or extra switch group is reported as such
    set groups [lsearch -all -inline -regexp [dict keys $devices] {^MS[0-9]+$}]
    if {[llength $groups] > 3} {
        set extra [lindex [lsort -dictionary $groups] end]
        error "$path:[lindex [dict get $devices $extra] 5]: name $extra: expected switch groups MS0 to MS2, found [llength $groups]"
    }
    dict for {name device} $devices {
        if {![dict exists $device_range $name]} {
            error "$path:[lindex $device 5]: name $name is no device of the gain cell"
        }
    }
    dict for {name -} $device_range {
        if {![dict exists $devices $name]} {
            if {[regexp {^MS} $name]} {
                error "$path: expected switch groups MS0 to MS2, found [llength $groups]"
            }
            error "$path: device $name is missing"
        }
    }

    # each row on its own, in the table's order
    set order [lsort -integer -index 1 [lmap {name device} $devices {list $name [lindex $device 5]}]]
    foreach name [lmap entry $order {lindex $entry 0}] {
        lassign [dict get $devices $name] role model w l fingers line
        lassign [dict get $device_range $name] want_role want_model w_min w_max l_min l_max count
        set where "$path:$line: $name"
        if {$role ne $want_role} {
            error "$where role must be $want_role, got $role"
        }
        if {$model ne $want_model} {
            error "$where model must be $want_model, got $model"
        }
        foreach field {w l} low [list $w_min $l_min] high [list $w_max $l_max] {
            set value [set $field]
            if {$value < $low - 1e-9 || $value > $high + 1e-9} {
                error "$where $field must be $low to $high um, got $value"
            }
            set steps [expr {$value / $grid}]
            if {abs($steps - round($steps)) > 1e-6} {
                error "$where $field must be on the $grid um grid, got $value"
            }
        }
        set reason [expr {[dict exists $device_reasons $name] ? ", because [dict get $device_reasons $name]" : ""}]
        if {[llength $count] == 1} {
            if {$fingers != $count} {
                error "$where fingers must be $count$reason, got $fingers"
            }
        } else {
            lassign $count low high step
            if {$fingers < $low || $fingers > $high} {
                error "$where fingers must be $low to $high, got $fingers"
            }
            if {$fingers % $step} {
                error "$where fingers must be a multiple of $step$reason, got $fingers"
            }
        }
    }

    check_ties $path $devices $device_ties
    return $devices
}

# rows drawn together, each tie as name, the device it follows, the fields shared and why
proc filpair::check_ties {path devices ties} {
    foreach {name other fields why} $ties {
        set device [dict get $devices $name]
        set reference [dict get $devices $other]
        foreach field $fields {
            set index [lsearch -exact {role model w l fingers} $field]
            set value [lindex $device $index]
            set expected [lindex $reference $index]
            if {$field eq "model" ? $value ne $expected : $value != $expected} {
                error "$path:[lindex $device 5]: $name $field must equal that of $other on line [lindex $reference 5], because $why, got $value against $expected"
            }
        }
    }
}

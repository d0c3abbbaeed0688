namespace eval filpair {}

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
        if {![string is double -strict $w] || ![string is double -strict $l] || ![string is integer -strict $fingers] || $fingers < 1} {
            error "$path:$number: w and l must be numbers and fingers a positive whole number, got \"$line\""
        }
        if {[dict exists $devices $name]} {
            error "$path:$number: device $name is listed twice"
        }
        dict set devices $name [list $role $model $w $l $fingers $number]
    }
    if {![dict size $devices]} {
        error "$path: no device is listed"
    }
    foreach name {M1 M2 M3 M4 MB MT MN MP} {
        if {![dict exists $devices $name]} {
            error "$path: device $name is missing"
        }
    }
    return $devices
}

#!/usr/bin/env tclsh
# -last-digit lets each decimal number differ by one unit in its last printed digit, for tables of
# figures from Magic's resistance extraction, which wires a net's pieces in another order from
# one run to the next and so moves a figure by a few parts in 100,000.
set tolerant [expr {[lindex $argv 0] eq "-last-digit"}]
if {$tolerant} {
    set argv [lrange $argv 1 end]
}
if {[llength $argv] < 2} {
    puts stderr "check_generated: give the fresh folder and at least one generated file"
    exit 2
}
set argv [lassign $argv fresh]

proc decimals {number} {
    set point [string first . $number]
    return [expr {$point < 0 ? 0 : [string length $number] - $point - 1}]
}

proc same_line {old new} {
    global tolerant
    if {$old eq $new} {
        return 1
    }
    if {!$tolerant} {
        return 0
    }
    set before [regexp -all -inline {\S+} $old]
    set after [regexp -all -inline {\S+} $new]
    if {[llength $before] != [llength $after]} {
        return 0
    }
    foreach a $before b $after {
        if {$a eq $b} {
            continue
        }

        # table rules follow the widest cell
        if {[regexp {^=+$} $a] && [regexp {^=+$} $b]} {
            continue
        }
        # a whole number is a count, never a rounded figure
        set number {^-?[0-9]+\.[0-9]+$}
        if {![regexp $number $a] || ![regexp $number $b]} {
            return 0
        }
        set unit [expr {10.0 ** -max([decimals $a], [decimals $b])}]
        if {abs($a - $b) > $unit * (1 + 1e-9)} {
            return 0
        }
    }
    return 1
}

proc slurp {path} {
    set f [open $path]
    fconfigure $f -translation binary
    set text [read $f]
    close $f
    return $text
}

set stale 0
foreach path $argv {
    set made [file join $fresh $path]
    if {![file isfile $made]} {
        puts stderr "check_generated: $path: its generator wrote no $made"
        incr stale
        continue
    }
    if {![file isfile $path]} {
        puts stderr "check_generated: $path: not committed, but its generator wrote $made"
        incr stale
        continue
    }
    set committed [split [slurp $path] \n]
    set generated [split [slurp $made] \n]
    if {$committed eq $generated} {
        continue
    }
    set number 0
    set differs 0
    foreach old $committed new $generated {
        incr number
        if {[llength $committed] != [llength $generated] && $number > min([llength $committed], [llength $generated])} {
            set differs 1
            break
        }
        if {![same_line $old $new]} {
            set differs 1
            break
        }
    }
    if {!$differs} {
        continue
    }
    puts stderr "check_generated: $path differs from its generator's output at line $number"
    puts stderr "  committed: $old"
    puts stderr "  generated: $new"
    incr stale
}
if {$stale} {
    puts stderr "check_generated: $stale of [llength $argv] generated files are stale; rebuild them (make, or make datasheet) and commit the result"
    exit 1
}
puts "check_generated: every one of [llength $argv] generated files matches its generator"

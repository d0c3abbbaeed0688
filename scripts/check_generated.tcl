#!/usr/bin/env tclsh
if {[llength $argv] < 2} {
    puts stderr "check_generated: give the fresh folder and at least one generated file"
    exit 2
}
set argv [lassign $argv fresh]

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
    foreach old $committed new $generated {
        incr number
        if {$old ne $new} {
            break
        }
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

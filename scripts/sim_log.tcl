# the caller sources doc/tables.tcl for fail, slurp and series

# exit status of a signoff sim call, kept beside its log
proc save_status {path status} {
    set channel [open $path w]
    puts $channel $status
    close $channel
}

# Runs a command with its output in LOG, keeps its exit status beside the log in STATUS and
# returns it. A command that could not be started, or was killed, fails.
proc run_logged {command log status} {
    set code 0
    if {[catch {exec {*}$command > $log 2>@1} message options]} {
        set error [dict get $options -errorcode]
        if {[lindex $error 0] ne "CHILDSTATUS"} {
            fail "[join [lrange $command 0 1]] did not run: $message"
        }
        set code [lindex $error 2]
    }
    save_status $status $code
    return $code
}

proc read_status {path} {
    if {![file exists $path]} {
        fail "no $path"
    }
    set status [string trim [slurp $path]]
    if {![string is integer -strict $status]} {
        fail "$path: \"$status\" is not an exit status"
    }
    return $status
}

# Every line of signoff sim's output must be known, and a non-zero exit is taken only for a
# missed row. Returns the "row NAME, missed: ..." lines.
proc judge_sim {path status} {
    if {![file exists $path]} {
        fail "no $path"
    }
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set missed {}
    set lines {}
    set closed 0
    set count 0
    foreach line [split [string trimright [slurp $path] \n] \n] {
        incr count
        if {$closed} {
            fail "$path:$count: a line after the closing line"
        }
        if {[regexp {^row (\w+), (met|missed): } $line -> row verdict]} {
            if {$verdict eq "missed"} {
                lappend missed $row
                lappend lines $line
            }
        } elseif {[regexp {^row (\w+), } $line]} {
            fail "$path:$count: $line"
        } elseif {[regexp {^Not a sign-off\. } $line]} {
            set closed 1
        } elseif {[regexp {^\w+ \S+(?: \w+=\S+)*(?: mismatch)?: (.*)$} $line -> body]} {
            foreach item [split [string map {", " \x01} $body] \x01] {
                if {![regexp "^\\w+=$number\$" $item] && ![regexp "^\\w+=$number\\.\\.$number\\(sigma $number\\)\$" $item]} {
                    fail "$path:$count: a run gave no figures: $line"
                }
            }
        } else {
            fail "$path:$count: cannot read \"$line\""
        }
    }
    if {!$closed} {
        fail "$path: no closing line, so signoff sim did not finish"
    }
    if {$status == 0 && [llength $missed]} {
        fail "$path: signoff sim exited 0 though [series $missed] missed"
    }
    if {$status != 0 && ($status != 1 || ![llength $missed])} {
        fail "$path: signoff sim exited $status"
    }
    return $lines
}

# a study takes its commit before the runs, because the study itself rewrites committed files
proc record_commit {root dir} {
    if {[catch {exec git -C $root describe --always --dirty} commit]} {
        fail "git describe failed: $commit"
    }
    set channel [open [file join $dir commit] w]
    puts $channel $commit
    close $channel
}

proc recorded_commit {dir} {
    set path [file join $dir commit]
    if {[catch {open $path} channel]} {
        fail "$path: no record of the commit the runs were made at"
    }
    set commit [string trim [read $channel]]
    close $channel
    if {![regexp {^[0-9a-f]{7,40}(-dirty)?$} $commit]} {
        fail "$path: expected one line naming the commit, got \"$commit\""
    }
    return $commit
}

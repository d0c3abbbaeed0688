set argv {}
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests render]
file delete -force $work
file mkdir $work
set script [file join $root doc figures render_layout.py]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]

# status and message of one run, with PDK_ROOT set or taken away
proc render {gds {pdk keep}} {
    global python script work env
    set saved [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}]
    if {$pdk eq "unset"} {
        unset -nocomplain env(PDK_ROOT)
    } elseif {$pdk ne "keep"} {
        set env(PDK_ROOT) $pdk
    }
    set failed [catch {exec $python $script $gds [file join $work out.png] 2>@1} output]
    if {$saved ne ""} {
        set env(PDK_ROOT) $saved
    }
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $failed $output]
}

set gds [file join $work empty.gds]
close [open $gds w]

test no-pdk-root {PDK_ROOT unset is refused, not replaced by a path of its own} -body {
    render $gds unset
} -result {1 {render_layout: PDK_ROOT is not set}}
test no-layer-file {a PDK_ROOT without the kit's layer properties} -body {
    lassign [render $gds $work] failed output
    list $failed [string match "render_layout: no layer properties *sky130A.lyp" $output]
} -result {1 1}
test no-layout {a layout that is not there} -body {
    render [file join $work absent.gds]
} -result [list 1 "render_layout: no layout [file join $work absent.gds]"]
test no-arguments {a call without the layout and the picture} -body {
    set failed [catch {exec $python $script 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $failed $output
} -result {1 {usage: render_layout.py CELL.gds OUT.png}}

cleanupTests

set argv {}
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests tables]
file delete -force $work
file mkdir $work

proc spit {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# read_blocks exits on a failure, so it runs in a child
set reader [file join $work read.tcl]
spit $reader {
set tool tables
source [lindex $argv 0]
puts [read_blocks [lindex $argv 1] [lindex $argv 2]]
}

proc blocks {path kind} {
    set failed [catch {exec [info nameofexecutable] $::reader [file join $::root doc tables.tcl] $path $kind 2>@1} output]
    if {$failed} {
        regsub {\nchild process exited abnormally$} $output "" output
    }
    return [list $failed $output]
}

set config {include = "filpair.limits.toml"
name = "filpair"

[library]
cells = [
    "cc_pair_w4_l1_f8", "mim_cap_w1_l1",  # the pair and the smallest capacitor
    # a comment line inside the array
    "gain_cell_pair_smallest",
]
layout = "build/gds/{cell}.gds"

[[spec]]
name = "gain_top_least"
figure = "ac.gain_top_db"
min = 30
unit = "dB"
about = "DC gain at the \"top\" code"
corners = ["sf"]  # its lowest crossing
at = {temp = -40, vdd = 1.62}

[[fault]]
name = "half_width_pair"
patch = "tests/faults/half_width_pair.patch"
fails = "spec:noise_top"

[[spec]]
name = "cosim_order"
figure = "cosim.codes_out_of_order"
max = 0
unit = "codes"
stretch = true
}

# the configuration with one line replaced by others
proc garbled {name from to} {
    set lines [split $::config \n]
    set index [lsearch -exact [lmap line $lines {string trim $line}] $from]
    if {$index < 0} {
        error "no line \"$from\""
    }
    set path [file join $::work $name.toml]
    spit $path [join [lreplace $lines $index $index {*}$to] \n]
    return $path
}

# the message of a failed read, with the path as PATH
proc refused {path kind} {
    lassign [blocks $path $kind] failed output
    if {!$failed} {
        return "accepted: $output"
    }
    return [string map [list $path PATH] $output]
}

# blocks as they are read
test blocks-spec {strings lose their quotes, a one-line array and an inline table stay as written} -body {
    spit [file join $work config.toml] $config
    blocks [file join $work config.toml] spec
} -result {0 {{name gain_top_least figure ac.gain_top_db min 30 unit dB about {DC gain at the \"top\" code} corners {["sf"]} at {{temp = -40, vdd = 1.62}}} {name cosim_order figure cosim.codes_out_of_order max 0 unit codes stretch true}}}

test blocks-library {an array over several lines comes back as one value} -body {
    spit [file join $work config.toml] $config
    blocks [file join $work config.toml] library
} -result {0 {{cells {["cc_pair_w4_l1_f8", "mim_cap_w1_l1", "gain_cell_pair_smallest"]} layout build/gds/{cell}.gds}}}

test blocks-array-in-spec {an array over several lines inside a spec block} -body {
    set path [garbled spec_array {corners = ["sf"]  # its lowest crossing} {{corners = [  # two corners} {"sf",} {"ss_hot"]}}]
    lassign [blocks $path spec] failed found
    list $failed [dict get [lindex $found 0] corners] [dict get [lindex $found 0] at]
} -result {0 {["sf", "ss_hot"]} {{temp = -40, vdd = 1.62}}}

# lines of a section that is not asked for
test refuse-fault-unquoted {an unquoted string in a fault block, reading spec blocks} -body {
    refused [garbled unquoted {fails = "spec:noise_top"} {{fails = spec:noise_top}}] spec
} -result {tables: PATH:24: cannot read "fails = spec:noise_top"}

test refuse-fault-no-equals {a key and a value without an equals sign} -body {
    refused [garbled no_equals {name = "half_width_pair"} {{name "x"}}] spec
} -result {tables: PATH:22: cannot read "name "x""}

test refuse-fault-stray-array {an array opened in a fault block and never closed} -body {
    refused [garbled stray {fails = "spec:noise_top"} {{cells = [}}] spec
} -result {tables: PATH:24: the array of cells is not closed before line 26}

test refuse-fault-twice {a key given twice in a fault block} -body {
    refused [garbled fault_twice {fails = "spec:noise_top"} {{fails = "spec:noise_top"} {fails = "spec:gain_top"}}] spec
} -result {tables: PATH:25: fails is given twice in one [[fault]] block}

test refuse-library-twice {a key given twice in a table} -body {
    refused [garbled library_twice {layout = "build/gds/{cell}.gds"} {{layout = "a"} {layout = "b"}}] spec
} -result {tables: PATH:11: layout is given twice in the [library] table}

test refuse-top-garbled {a garbled line before any section} -body {
    refused [garbled top {name = "filpair"} {{name = filpair}}] spec
} -result {tables: PATH:2: cannot read "name = filpair"}

test refuse-header-garbled {a header with its bracket left open} -body {
    refused [garbled header {[[fault]]} {{[[fault]}}] spec
} -result {tables: PATH:21: cannot read "[[fault]"}

# lines of the kind asked for
test refuse-spec-garbled {a spec line without an equals sign} -body {
    refused [garbled spec_garbled {min = 30} {{min 30}}] spec
} -result {tables: PATH:15: cannot read "min 30"}

test refuse-spec-array {an unquoted item in a one-line array} -body {
    refused [garbled spec_array_item {corners = ["sf"]  # its lowest crossing} {{corners = [sf]}}] spec
} -result {tables: PATH:18: cannot read "corners = [sf]"}

test refuse-spec-escape {a backslash that is not an escape} -body {
    refused [garbled spec_escape {about = "DC gain at the \"top\" code"} {{about = "gain in \dB"}}] spec
} -result {tables: PATH:17: cannot read "about = "gain in \dB""}

test refuse-spec-twice {a key given twice in a spec block still fails} -body {
    refused [garbled spec_twice {min = 30} {{min = 30} {min = 31}}] spec
} -result {tables: PATH:16: min is given twice in one [[spec]] block}

# arrays over several lines
test refuse-library-unquoted {an unquoted cell name inside the library array} -body {
    refused [garbled library_unquoted {"gain_cell_pair_smallest",} {{gain_cell_pair_smallest,}}] spec
} -result {tables: PATH:8: in the array of cells opened on line 5, cannot read "gain_cell_pair_smallest,"}

test refuse-library-comma {two cell names without a comma between them} -body {
    refused [garbled library_comma {"gain_cell_pair_smallest",} {{"gain_cell_pair_smallest" "cc_pair_max"}}] spec
} -result {tables: PATH:8: in the array of cells opened on line 5, a comma is missing before ""cc_pair_max""}

test refuse-library-open {the library array not closed before the next key} -body {
    refused [garbled library_open {]} {}] spec
} -result {tables: PATH:9: in the array of cells opened on line 5, cannot read "layout = "build/gds/{cell}.gds""}

test refuse-unclosed-end {an array still open at the end of the file} -body {
    set path [file join $work unclosed.toml]
    set text "$config\n\[library\]\ncells = \[\n    \"cc_pair_max\",\n    \"mim_cap_max\",\n"
    spit $path $text
    list [refused $path spec] [expr {[lindex [lsearch -exact -all [split $text \n] {cells = [}] end] + 1}]
} -result {{tables: PATH:34: the array of cells is not closed} 34}

# the committed configurations
set committed {filpair.toml gain_cell.toml studies.toml filpair.limits.toml filpair_cascode.limits.toml filpair_amplifier.limits.toml}

test committed-counts {every committed file reads, one block for each header of the kind} -body {
    set wrong {}
    foreach file $committed {
        set path [file join $root signoff $file]
        foreach kind {spec corner fault bench} {
            set headers [regexp -all -line "^\\\[\\\[$kind\\\]\\\]\$" [slurp $path]]
            lassign [blocks $path $kind] failed found
            if {$failed || [llength $found] != $headers} {
                lappend wrong "$file $kind: $found"
            }
        }
    }
    set wrong
} -result {}

test committed-spec-rows {spec rows of the configuration and the limits file, counted from their headers} -body {
    lmap file {filpair.toml filpair.limits.toml} {
        set path [file join $root signoff $file]
        lassign [blocks $path spec] failed found
        list $failed [expr {[llength $found] == [regexp -all -line {^\[\[spec\]\]$} [slurp $path]]}] [expr {[llength $found] > 0}]
    }
} -result {{0 1 1} {0 1 1}}

test committed-library {the committed library array, every cell name in it} -body {
    set path [file join $root signoff filpair.toml]
    regexp {\[library\]\s*cells\s*=\s*\[([^]]*)\]} [slurp $path] -> listed
    set names [regexp -all -inline {"[^"]*"} $listed]
    lassign [blocks $path library] failed found
    list $failed [llength $found] [expr {[dict get [lindex $found 0] cells] eq "\[[join $names {, }]\]"}] [llength $names]
} -match glob -result {0 1 1 [1-9]*}

test committed-gain-top {the gain_top row of the limits file} -body {
    lassign [blocks [file join $root signoff filpair.limits.toml] spec] failed found
    set row [lsearch -inline -index 1 $found gain_top]
    list $failed [dict keys $row] [lmap key {name figure min unit} {dict get $row $key}]
} -result {0 {name figure min unit about cell} {gain_top ac.gain_top_db 30 dB}}

cleanupTests

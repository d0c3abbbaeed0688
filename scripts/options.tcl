# -name value pairs over a dict of defaults; an unknown name, a lone name or an empty value is refused
proc parse_options {defaults arguments} {
    if {[llength $arguments] % 2} {
        error "options come in pairs: [join [dict keys $defaults] {, }]"
    }
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            error "unknown option $name; the options are [join [dict keys $defaults] {, }]"
        }
        if {$value eq ""} {
            error "option $name has no value"
        }
        dict set defaults $name $value
    }
    return $defaults
}

# Reads the parts of the sign-off configuration that the characteriser shares
# with signoff: the corners (from the included limits file), the [spice]
# options and each cell's fixture and start state. Only these keys are read,
# and a line in one of their blocks that is not understood stops the read.

namespace eval config {
    variable corner_keys {name process res cap hbt vdd temp}
    variable number_pattern {^[-+]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc config::read_text {path} {
    if {![file isfile $path] || [catch {open $path r} channel]} {
        error "$path: cannot be read"
    }
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

proc config::read_lines {path} {
    return [split [read_text $path] \n]
}

# TOML basic string on one line, with the escapes a fixture can hold
proc config::string_value {path number text} {
    if {![regexp {^"((?:[^"\\]|\\.)*)"\s*(?:#.*)?$} $text -> body]} {
        error "$path:$number: not a plain string"
    }
    if {[regexp {\\[^n"\\]} $body]} {
        error "$path:$number: escape not understood"
    }
    return [string map [list {\n} \n {\"} \" {\\} \\] $body]
}

proc config::number_value {path number text} {
    variable number_pattern
    if {![regexp {^(\S+)\s*(?:#.*)?$} $text -> word] || ![regexp $number_pattern $word]} {
        error "$path:$number: not a number"
    }
    return [scan $word %g]
}

# TOML inline table of plain strings on one line, as a dict
proc config::table_value {path number text} {
    if {![regexp {^\{(.*)\}\s*(?:#.*)?$} $text -> body]} {
        error "$path:$number: not an inline table"
    }
    set result [dict create]
    set rest [string trim $body]
    while {$rest ne ""} {
        if {![regexp {^([A-Za-z0-9_]+)\s*=\s*"([^"\\]*)"\s*(,\s*|$)(.*)$} $rest -> key value comma rest]
                || ($comma eq "" && $rest ne "")} {
            error "$path:$number: inline table not understood"
        }
        if {[dict exists $result $key]} {
            error "$path:$number: $key given twice"
        }
        dict set result $key $value
        set rest [string trim $rest]
    }
    return $result
}

# a level as signoff writes it: a number, vdd, or arithmetic on both
proc config::volts {text vdd} {
    set token {\s*(vdd|[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?|[-+*/()])}
    if {![regexp "^($token)+\\s*\$" $text]} {
        error "'$text' is no level"
    }
    if {[catch {expr [string map [list vdd "($vdd)"] $text]} value] || ![string is double -strict $value]} {
        error "'$text' is no level"
    }
    return $value
}

# Returns a dict: corners (name -> dict), options (string), fixtures
# (cell -> text), starts (cell -> dict net -> level), files (every file
# read, for error messages). Blocks of one corner name add up, as in
# signoff; config::corners checks them.
proc config::load {path {result {}}} {
    variable corner_keys
    if {$result eq ""} {
        set result [dict create corners {} options "" fixtures {} starts {} files {}]
    }
    dict lappend result files $path
    set table ""
    set block {}
    set number 0
    set includes {}
    foreach line [concat [read_lines $path] {{[end]}}] {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }

        # a new table closes the block before it
        if {[string index $text 0] eq "\["} {
            set result [close_block $path $table $block $result]
            if {![regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]\s*(?:#.*)?$} $text -> table]
                    && ![regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]\s*(?:#.*)?$} $text -> table]} {
                error "$path:$number: table header not understood"
            }
            set block [dict create line $number]
            continue
        }
        if {![regexp {^([A-Za-z0-9_]+)\s*=\s*(.*)$} $text -> key value]} {
            if {$table in {corner spice}} {
                error "$path:$number: line not understood in \[$table\]"
            }
            continue
        }

        switch -- $table {
            "" {
                if {$key eq "include"} {
                    lappend includes [string_value $path $number $value]
                }
            }
            corner {
                if {$key eq "lib"} {
                    continue
                }
                if {$key ni $corner_keys && $key ne "params"} {
                    error "$path:$number: corner key $key not understood"
                }
                if {[dict exists $block $key]} {
                    error "$path:$number: $key given twice in one corner"
                }
                if {$key in {vdd temp}} {
                    dict set block $key [number_value $path $number $value]
                } elseif {$key eq "params"} {
                    error "$path:$number: corner params are not supported by the characteriser"
                } else {
                    dict set block $key [string_value $path $number $value]
                }
            }
            spice {
                if {$key eq "options"} {
                    dict set result options [string_value $path $number $value]
                } else {
                    error "$path:$number: \[spice\] key $key not supported by the characteriser"
                }
            }
            cell {
                if {$key in {name fixture}} {
                    dict set block $key [string_value $path $number $value]
                } elseif {$key eq "start"} {
                    dict set block start [table_value $path $number $value]
                }
            }
        }
    }

    foreach include $includes {
        set result [load $include $result]
    }
    return $result
}

# corners complete, once every file is read
proc config::corners {result} {
    variable corner_keys
    dict for {name corner} [dict get $result corners] {
        foreach key $corner_keys {
            if {![dict exists $corner $key]} {
                error "corner $name has no $key"
            }
        }
    }
    if {[dict size [dict get $result corners]] == 0} {
        error "no corners in [join [dict get $result files] {, }]"
    }
    return [dict get $result corners]
}

proc config::close_block {path table block result} {
    variable corner_keys
    switch -- $table {
        corner {
            if {![dict exists $block name]} {
                error "$path:[dict get $block line]: corner without a name"
            }
            set name [dict get $block name]
            set corner [dict create]
            if {[dict exists $result corners $name]} {
                set corner [dict get $result corners $name]
            }
            dict for {key value} [dict remove $block line] {
                if {$key ne "name" && [dict exists $corner $key]} {
                    error "$path:[dict get $block line]: corner $name gets $key twice"
                }
                dict set corner $key $value
            }
            dict set result corners $name $corner
        }
        cell {
            if {[dict exists $block fixture]} {
                if {![dict exists $block name]} {
                    error "$path:[dict get $block line]: cell with a fixture but no name"
                }
                dict set result fixtures [dict get $block name] [dict get $block fixture]
            }
            if {[dict exists $block start]} {
                if {![dict exists $block name]} {
                    error "$path:[dict get $block line]: cell with a start but no name"
                }
                dict set result starts [dict get $block name] [dict get $block start]
            }
        }
    }
    return $result
}

# SPICE lines for the kit's models at a corner, as signoff gives them
proc config::model_lines {kit corner} {
    set models [file join $kit libs.tech ngspice models]
    set process [dict get $corner process]
    set lines {}
    foreach {file section} [list \
            cornerMOSlv.lib mos_$process cornerMOShv.lib mos_$process \
            cornerRES.lib res_[dict get $corner res] cornerCAP.lib cap_[dict get $corner cap] \
            cornerHBT.lib hbt_[dict get $corner hbt] cornerDIO.lib dio_$process] {
        lappend lines ".lib [file join $models $file] $section"
    }
    return $lines
}

#!/usr/bin/env tclsh
# Writes the results table (doc/results.md) from sign-off runs, one section a configuration.
# Usage: tclsh scripts/results_table.tcl OUT CONFIG SPEC_FOLDER [CONFIG SPEC_FOLDER ...]
#   e.g. tclsh scripts/results_table.tcl doc/results.md signoff/dewcim.toml build/signoff/dewcim/spec
# SPEC_FOLDER holds the run's values.csv and table.md; CONFIG is the configuration that ran
# (its [[spec]] rows give each row's bench, about text and limits; includes are followed from
# the working folder). A missing or garbled file, a row that the table and the configuration
# do not agree on, or a bench without a source fails, and no table is written.

package require Tcl 8.6

namespace eval ::results {
    # Where each bench's figures come from. extracted: the weight column as its Magic
    # extraction (capacitance only) with the bias, integrator and comparator as schematics,
    # as signoff supplies the column to every deck that places it. schematic: every block a
    # schematic (these commands include cells/ themselves). model: the timed real-number model
    # with parameters from block simulations at the corner. logic: Icarus on the RTL and the
    # model. flow: OpenROAD on the controller.
    variable sources {
        transfer          extracted
        power             extracted
        powerdown         extracted
        supply_half_rate  extracted
        mismatch          extracted
        psrr              extracted
        reset             extracted
        column            extracted
        comparator        extracted
        memory            extracted
        bias              extracted
        error_split       extracted
        dump_stability    extracted
        assist_stability  extracted
        noise             schematic
        stability         schematic
        model_params      model
        model             {model and extracted}
        ctrl              logic
        ctrl_reset        logic
        flow              flow
    }
}

proc ::results::read_text {path} {
    if {![file isfile $path]} {
        error "missing file $path"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

# One CSV line as a list of fields: commas split, double quotes enclose, "" is a quote.
proc ::results::csv_fields {line} {
    set fields {}
    set field ""
    set quoted 0
    set n [string length $line]
    for {set i 0} {$i < $n} {incr i} {
        set c [string index $line $i]
        if {$quoted} {
            if {$c eq "\""} {
                if {[string index $line [expr {$i + 1}]] eq "\""} {
                    append field \"
                    incr i
                } else {
                    set quoted 0
                }
            } else {
                append field $c
            }
        } elseif {$c eq "\""} {
            if {$field ne ""} {
                error "a quote inside an unquoted field: $line"
            }
            set quoted 1
        } elseif {$c eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $c
        }
    }
    if {$quoted} {
        error "an unclosed quote: $line"
    }
    lappend fields $field
    return $fields
}

# values.csv: a list of {row where value unit netlist}, in the file's order.
proc ::results::read_values {path} {
    set lines [split [string trimright [string map {"\r" ""} [read_text $path]] \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: the header is not row,where,value,unit,netlist"
    }
    set records {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv_fields $line]
        if {[llength $fields] != 5} {
            error "$path line $number: [llength $fields] fields, not 5"
        }
        lassign $fields row where value
        if {$row eq "" || $where eq ""} {
            error "$path line $number: no row or no place"
        }
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "$path line $number: value \"$value\" is not a finite number"
        }
        lappend records $fields
    }
    if {[llength $records] == 0} {
        error "$path: no values"
    }
    return $records
}

# table.md: a list of {about limit worst unit where least greatest status}.
proc ::results::read_table {path} {
    set lines [split [string trimright [read_text $path] \n] \n]
    if {[lindex $lines 0] ne "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
            || [lindex $lines 1] ne "|---|---|---|---|---|---|---|---|"} {
        error "$path: not a sign-off table (its header differs)"
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        if {![string match "| * |" $line]} {
            error "$path line $number: not a table row"
        }
        # cells split at " | ", except an escaped pipe in the row's text
        set inner [string map {"\\|" "\x01"} [string range $line 2 end-2]]
        set cells {}
        foreach cell [split [string map {" | " "\x02"} $inner] "\x02"] {
            lappend cells [string map {"\x01" "|"} $cell]
        }
        if {[llength $cells] != 8} {
            error "$path line $number: [llength $cells] cells, not 8"
        }
        lappend rows $cells
    }
    return $rows
}

# The [[spec]] and [[corner]] entries of a configuration and of the files it includes: a dict
# with rows (name -> dict of figure, about, min, max) and corners (names in order).
proc ::results::read_config {path {seen {}}} {
    if {$path in $seen} {
        error "$path includes itself"
    }
    lappend seen $path
    set config [dict create rows [dict create] corners {}]
    set section ""
    set entries {}
    set entry {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[?([A-Za-z_.]+)\]\]?$} $line -> name]} {
            if {$section ne ""} {
                lappend entries $section $entry
            }
            set section $name
            set entry {}
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.*)$} $line -> key value]} {
            continue   ;# continued arrays and tables: no key that this script reads
        }
        if {[regexp {^"((?:[^"\\]|\\.)*)"} $value -> text]} {
            set value [string map {\\\" \" \\\\ \\} $text]
        } elseif {[regexp {^\[(.*)\]$} $value -> inside]} {
            set value {}
            foreach {- text} [regexp -all -inline {"([^"]*)"} $inside] {
                lappend value $text
            }
        } else {
            regsub {\s+#.*$} $value {} value
        }
        if {$section eq "" && $key eq "include"} {
            foreach file $value {
                set inner [read_config $file $seen]
                dict for {name row} [dict get $inner rows] {
                    dict set config rows $name $row
                }
                dict lappend config corners {*}[dict get $inner corners]
            }
            continue
        }
        dict set entry $key $value
    }
    if {$section ne ""} {
        lappend entries $section $entry
    }
    foreach {section entry} $entries {
        if {$section eq "corner"} {
            dict lappend config corners [dict get $entry name]
        } elseif {$section eq "spec"} {
            foreach key {name figure} {
                if {![dict exists $entry $key]} {
                    error "$path: a \[\[spec\]\] entry without $key"
                }
            }
            set row [dict create figure [dict get $entry figure] about [dict get $entry name] \
                min "" max ""]
            if {[dict exists $entry about]} {
                dict set row about [dict get $entry about]
            }
            foreach key {min max} {
                if {[dict exists $entry $key]} {
                    set bar [dict get $entry $key]
                    if {![string is double -strict $bar]} {
                        error "$path: $key of row [dict get $entry name] is not a number: $bar"
                    }
                    dict set row $key $bar
                }
            }
            dict set config rows [dict get $entry name] $row
        }
    }
    return $config
}

# A row's limits as signoff prints them: "at least 1", "at most 2", both, or "no limit".
proc ::results::limits {row} {
    set words {}
    if {[dict get $row min] ne ""} {
        lappend words "at least [format %.7g [dict get $row min]]"
    }
    if {[dict get $row max] ne ""} {
        lappend words "at most [format %.7g [dict get $row max]]"
    }
    if {$words eq ""} {
        return "no limit"
    }
    return [join $words ", "]
}

# Distance of a value inside its row's limits (negative outside); 0 without limits.
proc ::results::margin {row value} {
    set margins {}
    if {[dict get $row min] ne ""} {
        lappend margins [expr {$value - [dict get $row min]}]
    }
    if {[dict get $row max] ne ""} {
        lappend margins [expr {[dict get $row max] - $value}]
    }
    if {$margins eq ""} {
        return 0.0
    }
    return [tcl::mathfunc::min {*}$margins]
}

# The worst of a list of {value where} pairs: the least margin, the first of equals.
proc ::results::worst {row pairs} {
    set best [lindex $pairs 0]
    set least [margin $row [lindex $best 0]]
    foreach pair [lrange $pairs 1 end] {
        set m [margin $row [lindex $pair 0]]
        if {$m < $least} {
            set least $m
            set best $pair
        }
    }
    return $best
}

proc ::results::number {value} {
    return [format %.4g $value]
}

# The corner of a place as signoff writes it: "tt", "ss_cold temp=85", "tt, sigma of 50 samples".
proc ::results::corner_of {where} {
    return [lindex [split [string trim $where] " ,"] 0]
}

proc ::results::cell_text {text} {
    return [string map {| \\|} $text]
}

# One configuration's section: the table's lines, row by row in the run's own order.
proc ::results::section {config_path spec_folder} {
    variable sources
    set config [read_config $config_path]
    set records [read_values [file join $spec_folder values.csv]]
    set table [read_table [file join $spec_folder table.md]]

    # values by row, and the rows of the configuration by their text in the table
    set values [dict create]
    set units [dict create]
    foreach record $records {
        lassign $record name where value unit netlist
        if {![dict exists $config rows $name]} {
            error "$spec_folder/values.csv: row $name is not in $config_path"
        }
        dict lappend values $name [list $value $where]
        dict set units $name $unit
    }
    set by_text [dict create]
    dict for {name row} [dict get $config rows] {
        dict lappend by_text [dict get $row about] $name
    }

    set corners [dict get $config corners]
    foreach record $records {
        set corner [corner_of [lindex $record 1]]
        if {$corner ni $corners} {
            lappend corners $corner
        }
    }

    set lines {}
    lappend lines "| Row | Limit | Worst | Where | [join $corners { | }] | Unit | Source | Status |"
    lappend lines "|[string repeat ---| [expr {[llength $corners] + 7}]]"
    set listed {}
    foreach cells $table {
        lassign $cells text limit t_worst t_unit t_where least greatest status
        if {![dict exists $by_text $text] || [llength [dict get $by_text $text]] != 1} {
            error "$spec_folder/table.md: the row \"$text\" is not one row of $config_path"
        }
        set name [dict get $by_text $text]
        set row [dict get $config rows $name]
        lappend listed $name
        if {$limit ne [limits $row]} {
            error "row $name: the table's limit \"$limit\" is not the configuration's \"[limits $row]\""
        }
        set bench [lindex [split [dict get $row figure] .] 0]
        if {![dict exists $sources $bench]} {
            error "row $name: no source for bench $bench"
        }
        set source [dict get $sources $bench]

        if {![dict exists $values $name]} {
            if {$t_worst ne ""} {
                error "row $name: the table has a worst value, values.csv none"
            }
            lappend lines "| [cell_text $text] | $limit | | | [join [lrepeat [llength $corners] {}] { | }] | $t_unit | $source | $status |"
            continue
        }
        if {$t_worst eq ""} {
            error "row $name: values.csv has values, the table has no worst value"
        }
        set pairs [dict get $values $name]
        lassign [worst $row $pairs] w_value w_where
        set numbers [lmap pair $pairs {lindex $pair 0}]
        if {$t_worst ne [format %.5g $w_value] || $t_where ne $w_where
                || $least ne [format %.5g [tcl::mathfunc::min {*}$numbers]]
                || $greatest ne [format %.5g [tcl::mathfunc::max {*}$numbers]]} {
            error "row $name: table.md (worst $t_worst at $t_where, $least to $greatest) does not\
                match values.csv (worst [format %.5g $w_value] at $w_where)"
        }

        # each corner's worst value, with the count where a corner has several
        set at {}
        foreach corner $corners {
            set here {}
            foreach pair $pairs {
                if {[corner_of [lindex $pair 1]] eq $corner} {
                    lappend here $pair
                }
            }
            if {$here eq ""} {
                lappend at ""
            } elseif {[llength $here] == 1} {
                lappend at [number [lindex $here 0 0]]
            } else {
                lappend at "[number [lindex [worst $row $here] 0]] (worst of [llength $here])"
            }
        }
        lappend lines "| [cell_text $text] | $limit | [number $w_value] | [cell_text $w_where] |\
            [join $at { | }] | [dict get $units $name] | $source | $status |"
    }
    dict for {name -} $values {
        if {$name ni $listed} {
            error "row $name has values in values.csv and no line in table.md"
        }
    }
    return $lines
}

# The model's parameters at each corner, from the model_params bench's logs in the spec folder
# (model_params/CORNER/command.log, "name = number" lines): a table's lines, or none when the
# run has no model_params folder. A corner's log without one of the names fails.
proc ::results::parameters {spec_folder} {
    set folder [file join $spec_folder model_params]
    if {![file isdirectory $folder]} {
        return {}
    }
    set names {iu_na iped_na id_na cf_pf v_inj_mv v_th_mv t_cmp_ns c_sup t_set_u_us t_set_d_us
               noise_counts err_max}
    set corners [lsort [glob -nocomplain -tails -types d -directory $folder *]]
    if {$corners eq ""} {
        error "$folder: no corner"
    }
    set values [dict create]
    foreach corner $corners {
        set log [file join $folder $corner command.log]
        set found [dict create]
        foreach line [split [read_text $log] \n] {
            if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
                dict set found $name $value
            }
        }
        foreach name $names {
            if {![dict exists $found $name]} {
                error "$log: no $name"
            }
            set value [dict get $found $name]
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "$log: $name \"$value\" is not a finite number"
            }
            dict set values $name $corner [number $value]
        }
    }
    set lines {}
    lappend lines "| Parameter | [join $corners { | }] |"
    lappend lines "|[string repeat ---| [expr {[llength $corners] + 1}]]"
    foreach name $names {
        set cells [lmap corner $corners {dict get $values $name $corner}]
        lappend lines "| $name | [join $cells { | }] |"
    }
    return $lines
}

proc ::results::main {argv} {
    if {[llength $argv] < 3 || [llength $argv] % 2 != 1} {
        error "usage: tclsh scripts/results_table.tcl OUT CONFIG SPEC_FOLDER \[CONFIG SPEC_FOLDER ...\]"
    }
    set out [lindex $argv 0]
    set text "# dewcim results\n\n"
    append text "Generated by scripts/results_table.tcl from sign-off runs; do not edit it, run the\
script again.\nEach row of each configuration with its limit, its worst value and where it was\
taken, its value at each\ncorner (the worst of that corner's values where it has several), its\
unit and the source of its\nfigures: extracted (the weight column as its Magic extraction,\
capacitance only, with the bias,\nintegrator and comparator as schematics), schematic (every\
block a schematic), model (the timed\nreal-number model with parameters from block simulations\
at the corner), logic (Icarus) or flow\n(OpenROAD). The status is signoff's own word; it says\
\"on the schematic\" when any block of the\nbench had no layout.\n"
    if {[info exists ::env(RESULTS_RUN)] && $::env(RESULTS_RUN) ne ""} {
        append text "\nThe run: $::env(RESULTS_RUN).\n"
    }
    foreach {config spec} [lrange $argv 1 end] {
        set lines [section $config $spec]
        append text "\n## [file rootname [file tail $config]]\n\n"
        append text "From $spec/values.csv and table.md, rows as in $config.\n\n"
        append text [join $lines \n] \n
        set lines [parameters $spec]
        if {$lines ne ""} {
            append text "\nThe model's parameters at each corner, as the model_params bench printed\
them (from\n$spec/model_params/CORNER/command.log; err_max is the model's transfer error on\
the transfer\ndeck's events):\n\n"
            append text [join $lines \n] \n
        }
    }
    set fh [open $out w]
    puts -nonewline $fh $text
    close $fh
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::results::main $::argv} message]} {
        puts stderr "results_table.tcl: error: $message"
        exit 1
    }
}

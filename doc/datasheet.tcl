package require Tcl 8.6
package require csv

namespace eval toml {}
namespace eval datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable allow_missing 0
    variable missing {}
    variable drawn {}
    variable plot_names {tracking switching slew hysteresis loop startup envelope}

    # VIEWS
    # What each bench simulates. The generator compares this table with the cells that the run
    # really simulated (cells.spice), so a block drawn later cannot leave a stale view here.
    variable views {
        tracking   {view "extracted core" extracted {bias hyst_comp replica_sense}}
        switching  {view "extracted core" extracted {bias hyst_comp replica_sense}}
        quiescent  {view "extracted core" extracted {bias hyst_comp replica_sense}}
        hysteresis {view "extracted core" extracted {bias hyst_comp}}
        comp_delay {view "extracted core" extracted {bias hyst_comp}}
        offset     {view "schematic, bias extracted" extracted {bias}}
        loop       {view "schematic, bias extracted" extracted {bias}}
        power      {view "schematic" extracted {}}
        startup    {view "extracted" extracted {bias}}
        slew       {view "extracted core" extracted {bias hyst_comp replica_sense}}
        booster    {view "extracted core" extracted {bias replica_sense}}
        model      {view "model"}
        agreement  {view "model and extracted core"}
        counter_sim  {view "RTL"}
        counter_flow {view "routed netlist"}
    }
    # Figures of the model bench that come from its transistor run
    variable figure_views {
        model.envelope_error_transistors_pct "extracted core"
        model.envelope_gap_pp                "model and extracted core"
    }
    variable core_views {
        hysteresis {view "extracted" extracted {bias hyst_comp}}
        startup    {view "extracted" extracted {bias}}
        sense      {view "extracted" extracted {replica_sense}}
    }

    # FIGURES BESIDE THE ROWS
    # Printed by the benches with no row of their own, so they are read from the run logs.
    variable side_figures {
        tracking.buck_power_share_pct  "Inductor share of the load power"                    "%"
        tracking.delay_ns              "Best-fit delay of the output"                        "ns"
        tracking.powerup_overshoot_mv  "Power-up overshoot of VOUT, tracking bench"          "mV"
        tracking.drawn_mw              "Power drawn on the 1 MHz sine"                       "mW"
        tracking.loss_source_mw        "Loss in the output pMOS, sourcing"                   "mW"
        tracking.loss_sink_mw          "Loss in the output nMOS, sinking"                    "mW"
        tracking.lin_swing_mw          "Output pair loss of the load swing carried class B"  "mW"
        tracking.lin_ripple_mw         "Output pair loss of the ripple and the coil's lag"   "mW"
        tracking.lin_through_mw        "Output pair loss of the current through both devices" "mW"
        tracking.loss_quiescent_mw     "Quiescent loss, rest of VDD and VDD_LV"              "mW"
        tracking.loss_clamp_reverse_mw "LX clamp leakage"                                    "mW"
        tracking.loss_switch_mw        "Switch dissipation"                                  "mW"
        tracking.loss_coil_mw          "Coil resistance"                                     "mW"
        tracking.loss_rest_mw          "Gate drive, LX charge and bond wires, by difference" "mW"
        tracking.stress_vds_v          "Largest VDS of a switch or driver, tracking bench"   "V"
        tracking.stress_vgs_v          "Largest VGS of a switch or driver, tracking bench"   "V"
        tracking.stress_vgd_v          "Largest VGD of a switch or driver, tracking bench"   "V"
        tracking.stress_vds_above_ns   "Time per cycle with a VDS over the supply by 0.1 V, tracking bench" "ns"
        tracking.stress_vgs_above_ns   "Time per cycle with a VGS over the supply by 0.1 V, tracking bench" "ns"
        tracking.stress_vgd_above_ns   "Time per cycle with a VGD over the supply by 0.1 V, tracking bench" "ns"
        switching.ripple_ma            "Inductor ripple at 1.6 V DC"                         "mA"
        switching.powerup_overshoot_mv "Power-up overshoot of VOUT over 1.6 V, switching bench" "mV"
        slew.overshoot_up_pct          "Overshoot of the 0.8 to 2.4 V step"                  "%"
        slew.overshoot_down_pct        "Undershoot of the 2.4 to 0.8 V step"                 "%"
        slew.settle_up_ns              "Settling of the rising step to 16 mV"                "ns"
        slew.settle_down_ns            "Settling of the falling step to 16 mV"               "ns"
        booster.overshoot_rise_pct     "Overshoot of the small step on the 12.7 V/us rise, coil at 32 mA and 0" "%"
        booster.overshoot_fall_pct     "Overshoot of the small step on the 12.7 V/us fall, coil at 32 mA and 0" "%"
        booster.overshoot_fast_fall_pct "Overshoot of the small step on the 25 V/us fall, coil at 32 mA and 0" "%"
        booster.pull_rise_ua           "Pull current at the step of the 12.7 V/us rise"      "uA"
        booster.push_fall_ua           "Push current at the step of the 12.7 V/us fall"      "uA"
        booster.push_fast_fall_ua      "Push current at the step of the 25 V/us fall"        "uA"
        loop.zout_1p5mhz_ohm           "Closed-loop output impedance at 1.5 MHz"             "ohm"
        loop.zout_3mhz_ohm             "Closed-loop output impedance at 3 MHz"               "ohm"
        power.delay_sw_lx_rise_ns      "SW to LX delay, rising LX"                           "ns"
        power.delay_sw_lx_fall_ns      "SW to LX delay, falling LX"                          "ns"
        power.pvdd_bounce_v            "PVDD to PGND bounce, power bench"                    "V"
        power.stage_loss_mw            "Power-stage loss at 50 mA"                           "mW"
        comp_delay.static_window_mv    "Static hysteresis window, delay bench"               "mV"
        hysteresis.comp_offset_mv      "Comparator input offset, 30 samples"                 "mV"
        startup.ib_amp_ua              "Settled amplifier bias current"                      "uA"
        startup.ib_comp_ua             "Settled comparator bias current"                     "uA"
        agreement.model_efficiency_pct "Efficiency on the 1 MHz sine, model"                 "%"
        agreement.transistor_efficiency_pct "Efficiency on the 1 MHz sine, transistors"      "%"
        agreement.lx_edges             "Rising LX edges from 5 to 9 us of the 1 MHz sine, transistors" ""
        agreement.transistor_fsw_mhz   "Switching rate on the 1 MHz sine, edges over 4 us, transistors" "MHz"
        agreement.model_fsw_mhz        "Mean switching rate on the 1 MHz sine, model"        "MHz"
        model.error_mv                 "Tracking error on the 1 MHz sine, model"             "mV"
        model.envelope_delay_ns        "Best-fit delay of the model, 5 MHz envelope"         "ns"
        model.envelope_delay_10mhz_ns  "Best-fit delay of the model, 10 MHz envelope"        "ns"
        model.envelope_error_model_span_pct "Envelope error of the model over the transistors' span, 5 MHz" "%"
        model.envelope_delay_transistors_ns "Best-fit delay of the transistors, 5 MHz envelope" "ns"
        model.model_fsw_dc_mhz         "Switching rate of the model at 1.6 V DC"             "MHz"
        model.model_fsw_sine_mhz       "Mean switching rate of the model on the 1 MHz sine"  "MHz"
        model.power_check_gap_pct      "Model against the power deck on the stage loss"      "%"
        model.slew_large_up_v_per_us   "Slope of the 0.8 to 2.4 V step, large deck, extracted core" "V/us"
        model.slew_large_up_model_v_per_us "Slope of the same step, model"                   "V/us"
        model.slew_large_down_v_per_us "Slope of the 2.4 to 0.8 V step, large deck, extracted core" "V/us"
        model.slew_large_down_model_v_per_us "Slope of the same step, model"                 "V/us"
        model.slew_small_up_v_per_us   "Slope of the 1.5 to 1.7 V step, large deck, extracted core" "V/us"
        model.slew_small_up_model_v_per_us "Slope of the same step, model"                   "V/us"
        model.slew_small_down_v_per_us "Slope of the 1.7 to 1.5 V step, large deck, extracted core" "V/us"
        model.slew_small_down_model_v_per_us "Slope of the same step, model"                 "V/us"
        model.current_coil_up_ma_per_us "Rate of i_lin on a 32 mA coil-current step, sinking to sourcing, extracted core" "mA/us"
        model.current_coil_down_ma_per_us "Rate of i_lin on the step back, extracted core"    "mA/us"
    }
    # MODEL PARAMETERS
    # Every param_* figure of the model bench, in the order that the table prints them
    variable parameter_meanings {
        param_gain                     "Closed-loop gain"                                    ""
        param_f0_mhz                   "Pole pair frequency"                                 "MHz"
        param_q                        "Pole pair quality factor"                            ""
        param_main_slew_up_v_per_us    "Main path's slew, rising"                            "V/us"
        param_main_slew_down_v_per_us  "Main path's slew, falling"                           "V/us"
        param_boost_gain_up_per_us     "Booster's added slope per volt of lag, rising"       "V/us per V"
        param_boost_gain_down_per_us   "Booster's added slope per volt of lag, falling"      "V/us per V"
        param_dead_zone_up_mv          "Booster's dead zone in output lag, rising"           "mV"
        param_dead_zone_down_mv        "Booster's dead zone in output lag, falling"          "mV"
        param_boost_knee_mv            "Width of the booster's turn-on"                      "mV"
        param_ramp_misfit_up_pct       "Rms misfit of the ramp fit, rising"                  "%"
        param_ramp_misfit_down_pct     "Rms misfit of the ramp fit, falling"                 "%"
        param_headroom_p_v             "Headroom below VDD at 50 mA sourced"                 "V"
        param_headroom_n_v             "Headroom above VSS at 50 mA sunk"                    "V"
        param_r_out_ohm                "Closed-loop output resistance"                       "ohm"
        param_leff_nh                  "Closed-loop output inductance L_eff"                 "nH"
        param_window_mv                "Comparator window"                                   "mV"
        param_delay_ns                 "Threshold-to-LX delay"                               "ns"
        param_sense_gain_ohm           "Sense voltage per ampere of i_lin"                   "ohm"
        param_ripple_ma                "Inductor ripple at 1.6 V"                            "mA"
        param_ron_p_ohm                "On-resistance of the pMOS switch"                    "ohm"
        param_ron_n_ohm                "On-resistance of the nMOS switch"                    "ohm"
        param_iq_ma                    "Quiescent current"                                   "mA"
        param_class_ab_ma              "Class-AB bias of the output pair"                    "mA"
        param_class_ab_check_ma        "Class-AB law at the sourcing point, residual"        "mA"
        param_switch_energy_nj         "Switching energy per cycle"                          "nJ"
        param_static_high_ma           "Static current of the power stage, LX at VDD"        "mA"
        param_static_low_ma            "Static current of the power stage, LX at VSS"        "mA"
    }
}

# TOML
# Flat TOML only: key = value lines, [table] and [[array]] headers, single-line values.

proc toml::fail {source line_number line message} {
    error "$source:$line_number: $message: $line"
}

proc toml::skip_space {text indexVar} {
    upvar $indexVar index
    while {$index < [string length $text] && [string is space [string index $text $index]]} {
        incr index
    }
}

# Parses one value at index and leaves index after it
proc toml::value {text indexVar} {
    upvar $indexVar index
    skip_space $text index
    set first [string index $text $index]
    switch -- $first {
        "\"" {
            set result ""
            incr index
            while {1} {
                if {$index >= [string length $text]} {
                    error "unterminated string"
                }
                set char [string index $text $index]
                if {$char eq "\""} {
                    incr index
                    return $result
                }
                if {$char eq "\\"} {
                    set next [string index $text [expr {$index + 1}]]
                    switch -- $next {
                        "\"" {append result "\""}
                        "\\" {append result "\\"}
                        n {append result "\n"}
                        t {append result "\t"}
                        default {error "unknown escape \\$next"}
                    }
                    incr index 2
                    continue
                }
                append result $char
                incr index
            }
        }
        "'" {
            set end [string first "'" $text [expr {$index + 1}]]
            if {$end < 0} {
                error "unterminated string"
            }
            set result [string range $text [expr {$index + 1}] [expr {$end - 1}]]
            set index [expr {$end + 1}]
            return $result
        }
        "\[" {
            set result {}
            incr index
            while {1} {
                skip_space $text index
                if {[string index $text $index] eq "\]"} {
                    incr index
                    return $result
                }
                lappend result [value $text index]
                skip_space $text index
                set separator [string index $text $index]
                if {$separator eq ","} {
                    incr index
                } elseif {$separator ne "\]"} {
                    error "list needs a comma or a closing bracket"
                }
            }
        }
        "\{" {
            set result [dict create]
            incr index
            while {1} {
                skip_space $text index
                if {[string index $text $index] eq "\}"} {
                    incr index
                    return $result
                }
                if {![regexp -start $index -indices {\A[A-Za-z0-9_-]+} $text range]} {
                    error "inline table needs a bare key"
                }
                set key [string range $text {*}$range]
                set index [expr {[lindex $range 1] + 1}]
                skip_space $text index
                if {[string index $text $index] ne "="} {
                    error "inline table key $key has no ="
                }
                incr index
                if {[dict exists $result $key]} {
                    error "inline table repeats key $key"
                }
                dict set result $key [value $text index]
                skip_space $text index
                set separator [string index $text $index]
                if {$separator eq ","} {
                    incr index
                } elseif {$separator ne "\}"} {
                    error "inline table needs a comma or a closing brace"
                }
            }
        }
    }
    if {[regexp -start $index -indices {\A(true|false)(?![A-Za-z0-9_])} $text range]} {
        set index [expr {[lindex $range 1] + 1}]
        return [string range $text {*}$range]
    }
    if {[regexp -start $index -indices {\A[-+]?[0-9][0-9_]*(\.[0-9_]+)?([eE][-+]?[0-9]+)?(?![A-Za-z0-9_.])} $text range]} {
        set index [expr {[lindex $range 1] + 1}]
        set number [string map {_ ""} [string range $text {*}$range]]
        return [expr {$number + 0}]
    }
    error "no value"
}

# Drops a comment, leaving any # inside a string
proc toml::strip_comment {line} {
    set quote ""
    for {set index 0} {$index < [string length $line]} {incr index} {
        set char [string index $line $index]
        if {$quote ne ""} {
            if {$char eq "\\" && $quote eq "\""} {
                incr index
            } elseif {$char eq $quote} {
                set quote ""
            }
        } elseif {$char eq "\"" || $char eq "'"} {
            set quote $char
        } elseif {$char eq "#"} {
            return [string range $line 0 [expr {$index - 1}]]
        }
    }
    return $line
}

# Returns a dict: keys (top level), tables (name -> dict) and arrays (name -> list of dicts)
proc toml::parse {text {source text}} {
    set document [dict create keys {} tables {} arrays {}]
    set target {keys}
    set line_number 0
    foreach raw [split $text \n] {
        incr line_number
        set line [string trim [strip_comment $raw]]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[\s*([A-Za-z0-9_-]+)\s*\]\]$} $line -> name]} {
            if {[dict exists $document tables $name]} {
                fail $source $line_number $raw "$name is a table already"
            }
            set entries [toml::dict_get_default $document [list arrays $name] {}]
            lappend entries {}
            dict set document arrays $name $entries
            set target [list arrays $name [expr {[llength $entries] - 1}]]
            continue
        }
        if {[regexp {^\[\s*([A-Za-z0-9_-]+)\s*\]$} $line -> name]} {
            if {[dict exists $document tables $name] || [dict exists $document arrays $name]} {
                fail $source $line_number $raw "table $name comes twice"
            }
            dict set document tables $name {}
            set target [list tables $name]
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $line -> key rest]} {
            fail $source $line_number $raw "cannot read the line"
        }
        set index 0
        if {[catch {toml::value $rest index} value]} {
            fail $source $line_number $raw $value
        }
        toml::skip_space $rest index
        if {$index < [string length $rest]} {
            fail $source $line_number $raw "text after the value"
        }

        # Arrays of tables are stored as lists, so their entries are reached by index.
        if {[lindex $target 0] eq "arrays"} {
            lassign $target - name position
            set entries [dict get $document arrays $name]
            set entry [lindex $entries $position]
            if {[dict exists $entry $key]} {
                fail $source $line_number $raw "key $key comes twice"
            }
            dict set entry $key $value
            lset entries $position $entry
            dict set document arrays $name $entries
        } else {
            if {[dict exists $document {*}$target $key]} {
                fail $source $line_number $raw "key $key comes twice"
            }
            dict set document {*}$target $key $value
        }
    }
    return $document
}

proc toml::read_file {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [parse $text $path]
}

# A configuration with its included files. Each [[spec]] entry keeps the file it came from
# under _source, and included entries come first.
proc toml::read_config {path root} {
    set document [read_file [file join $root $path]]
    set merged [dict create keys {} tables {} arrays {}]
    set includes {}
    if {[dict exists $document keys include]} {
        set includes [dict get $document keys include]
        dict unset document keys include
    }
    foreach part [concat [lmap include $includes {read_config $include $root}] [list [tag $document $path]]] {
        dict for {key value} [dict get $part keys] {
            if {[dict exists $merged keys $key]} {
                error "$path: key $key is given by two files"
            }
            dict set merged keys $key $value
        }
        dict for {name table} [dict get $part tables] {
            if {[dict exists $merged tables $name]} {
                error "$path: table $name is given by two files"
            }
            dict set merged tables $name $table
        }
        dict for {name entries} [dict get $part arrays] {
            dict set merged arrays $name [concat [dict_get_default $merged [list arrays $name] {}] $entries]
        }
    }
    return $merged
}

proc toml::tag {document path} {
    dict for {name entries} [dict get $document arrays] {
        dict set document arrays $name [lmap entry $entries {dict set entry _source $path}]
    }
    return $document
}

proc toml::dict_get_default {dictionary keys default} {
    if {[dict exists $dictionary {*}$keys]} {
        return [dict get $dictionary {*}$keys]
    }
    return $default
}

# RUN FOLDER READERS

# Rows of values.csv as dicts, with the corner, conditions and sample parsed out of "where"
proc datasheet::read_values {path} {
    variable number_pattern
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[llength $lines] == 0 || [lindex $lines 0] eq ""} {
        error "$path is empty"
    }
    set header [csv::split [lindex $lines 0]]
    foreach name {row where value unit netlist} {
        if {[lsearch -exact $header $name] < 0} {
            error "$path has no column $name (header: [join $header ,])"
        }
    }
    set records {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [csv::split $line]
        if {[llength $fields] != [llength $header]} {
            error "$path:$line_number: [llength $fields] fields against [llength $header] columns"
        }
        set record [dict create]
        foreach name $header field $fields {
            dict set record $name $field
        }
        set value [dict get $record value]
        if {$value ne "" && ![regexp $number_pattern $value]} {
            error "$path:$line_number: value $value is not a number"
        }
        lappend records [dict merge $record [parse_where [dict get $record where]]]
    }
    return $records
}

# "slow_cold vdd=3.0 sample 10" -> corner, conditions and sample
proc datasheet::parse_where {where} {
    set words [split [string trim $where]]
    set corner [lindex $words 0]
    set conditions {}
    set sample ""
    for {set index 1} {$index < [llength $words]} {incr index} {
        set word [lindex $words $index]
        if {$word eq "sample"} {
            incr index
            set sample [lindex $words $index]
        } elseif {$word ne ""} {
            lappend conditions $word
        }
    }
    return [dict create corner $corner conditions [join $conditions " "] sample $sample]
}

# Run folder name -> corner, taking the longest corner name that fits
proc datasheet::folder_corner {folder corners} {
    set found ""
    foreach corner $corners {
        if {($folder eq $corner || [string match "${corner}_*" $folder])
                && [string length $corner] > [string length $found]} {
            set found $corner
        }
    }
    return $found
}

# Every "name = number" line of the files, in order, as a flat list of name and value
proc datasheet::log_figures {paths} {
    variable number_pattern
    set figures {}
    foreach path $paths {
        if {![file readable $path]} {
            continue
        }
        set channel [open $path]
        foreach line [split [read $channel] \n] {
            if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                    && [regexp $number_pattern $value]} {
                lappend figures $name $value
            }
        }
        close $channel
    }
    return $figures
}

# Values of one bench figure at one corner, from every run folder of that corner
proc datasheet::bench_figure {run bench figure corner corners} {
    set values {}
    foreach folder [lsort -dictionary [glob -nocomplain -types d -directory [file join $run spec $bench] *]] {
        if {[folder_corner [file tail $folder] $corners] ne $corner} {
            continue
        }
        foreach {name value} [log_figures [list [file join $folder run.log] [file join $folder post.log] [file join $folder command.log]]] {
            if {$name eq $figure} {
                lappend values $value
            }
        }
    }
    return $values
}

# Cells that a bench run simulated on their extracted netlists
proc datasheet::extracted_cells {cells_file} {
    set channel [open $cells_file]
    set text [read $channel]
    close $channel
    set cells {}
    foreach {- cell} [regexp -all -inline -line {^\* (\S+), extracted} $text] {
        lappend cells $cell
    }
    return [lsort $cells]
}

proc datasheet::check_views {run views} {
    foreach bench_folder [glob -nocomplain -types d -directory [file join $run spec] *] {
        set bench [file tail $bench_folder]
        set cells_files [glob -nocomplain -directory $bench_folder */cells.spice]
        if {[llength $cells_files] == 0} {
            continue
        }
        if {![dict exists $views $bench]} {
            error "bench $bench of $run has no view in the generator's table"
        }
        if {![dict exists $views $bench extracted]} {
            continue
        }
        set expected [lsort [dict get $views $bench extracted]]
        foreach cells_file $cells_files {
            set found [extracted_cells $cells_file]
            if {$found ne $expected} {
                error "view of bench $bench: the table expects extracted {$expected}, but $cells_file has {$found}"
            }
        }
    }
}

# Reason of the pending row that covers a [[spec]] row, which may name it through a *
proc datasheet::pending_reason {pending config_name name} {
    foreach {key reason} $pending {
        if {[string match $key "$config_name:spec:$name"]} {
            return $reason
        }
    }
    return ""
}

proc datasheet::read_pending {path} {
    set pending {}
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(.*)$} $line -> key reason]} {
            error "$path: a pending row needs a key and a reason: $line"
        }
        lappend pending $key [string trim $reason]
    }
    close $channel
    return $pending
}

# FORMATTING

proc datasheet::number {value} {
    if {$value eq ""} {
        return ""
    }
    set text [format %.4g $value]
    if {[string match *e* $text]} {
        set text [format %.3e $value]
    }
    return $text
}

proc datasheet::signed {value} {
    set text [number $value]
    if {$value >= 0} {
        return "+$text"
    }
    return $text
}

proc datasheet::span {least greatest} {
    if {[number $least] eq [number $greatest]} {
        return [number $least]
    }
    return "[number $least] to [number $greatest]"
}

proc datasheet::with_unit {text unit} {
    if {$unit eq "" || $text eq ""} {
        return $text
    }
    if {$unit eq "%"} {
        return "$text%"
    }
    return "$text $unit"
}

proc datasheet::limit_text {row} {
    set unit [toml::dict_get_default $row unit ""]
    set has_min [dict exists $row min]
    set has_max [dict exists $row max]
    if {$has_min && $has_max} {
        return [with_unit "[number [dict get $row min]] to [number [dict get $row max]]" $unit]
    } elseif {$has_min} {
        return "at least [with_unit [number [dict get $row min]] $unit]"
    } elseif {$has_max} {
        return "at most [with_unit [number [dict get $row max]] $unit]"
    }
    error "row [dict get $row name] has neither min nor max"
}

# Distance to the nearer limit, negative when the value lies outside
proc datasheet::margin {row value} {
    set distances {}
    if {[dict exists $row min]} {
        lappend distances [expr {$value - [dict get $row min]}]
    }
    if {[dict exists $row max]} {
        lappend distances [expr {[dict get $row max] - $value}]
    }
    if {[llength $distances] == 0} {
        error "row [dict get $row name] has neither min nor max"
    }
    return [tcl::mathfunc::min {*}$distances]
}

# Value and margin cells of one row at one corner, from its values.csv records
proc datasheet::corner_cells {row records} {
    set unit [toml::dict_get_default $row unit ""]
    set values {}
    set samples {}
    set conditions {}
    foreach record $records {
        if {[dict get $record value] eq ""} {
            continue
        }
        lappend values [dict get $record value]
        if {[dict get $record sample] ne ""} {
            lappend samples [dict get $record sample]
        }
        lappend conditions [dict get $record conditions]
    }
    if {[llength $values] == 0} {
        return [list "not measured" ""]
    }
    set worst [tcl::mathfunc::min {*}[lmap value $values {margin $row $value}]]
    if {[llength $values] == 1} {
        return [list [with_unit [number [lindex $values 0]] $unit] [with_unit [signed $worst] $unit]]
    }
    set least [tcl::mathfunc::min {*}$values]
    set greatest [tcl::mathfunc::max {*}$values]
    set span [with_unit [span $least $greatest] $unit]
    set conditions [lsort -unique [lsearch -all -inline -not -exact $conditions ""]]
    if {[llength $samples] > 0} {
        set sample_count [llength [lsort -unique $samples]]
        if {[llength $conditions] > 1} {
            set count "$sample_count samples at each of [join $conditions {, }]"
        } else {
            set count "$sample_count samples"
        }
    } elseif {[llength $conditions] > 1} {
        set count "[llength $values] values ([join $conditions {, }])"
    } else {
        set count "[llength $values] values"
    }
    return [list "$span, $count" [with_unit [signed $worst] $unit]]
}

proc datasheet::row_view {row views} {
    variable figure_views
    if {[dict exists $figure_views [dict get $row figure]]} {
        return [dict get $figure_views [dict get $row figure]]
    }
    set bench [lindex [split [dict get $row figure] .] 0]
    if {![dict exists $views $bench view]} {
        error "row [dict get $row name]: bench $bench has no view in the generator's table"
    }
    return [dict get $views $bench view]
}

# Markdown lines of one group of rows, and the notes that go under it
proc datasheet::row_table {config_name rows records corners views pending} {
    set lines [list "| Row | About | Limit | Corner | Value | Margin | View |" "|---|---|---|---|---|---|---|"]
    set notes {}
    foreach row $rows {
        set name [dict get $row name]
        set label "`$name`"
        if {[toml::dict_get_default $row stretch false]} {
            append label " (stretch)"
        }
        set row_corners [toml::dict_get_default $row corners $corners]
        set view [row_view $row $views]
        set row_records [lsearch -all -inline -exact -index 1 [lmap record $records {list [dict get $record corner] [dict get $record row] $record}] $name]
        set reason [pending_reason $pending $config_name $name]
        set first 1
        foreach corner $row_corners {
            set at_corner [lmap item [lsearch -all -inline -exact -index 0 $row_records $corner] {lindex $item 2}]
            lassign [corner_cells $row $at_corner] value margin
            if {$reason ne "" && $value eq "not measured"} {
                set value "not measured, pending"
            }
            if {$first} {
                set about [string map {| \\|} [toml::dict_get_default $row about ""]]
                lappend lines "| $label | $about (`[dict get $row figure]`) | [limit_text $row] | $corner | $value | $margin | $view |"
            } else {
                lappend lines "| | | | $corner | $value | $margin | $view |"
            }
            set first 0
        }
        set sentences {}
        if {$reason ne ""} {
            lappend sentences "is pending, because $reason."
        }
        if {[dict exists $row out_of_reach]} {
            lappend sentences "is out of reach after [llength [dict get $row out_of_reach]] recorded attempts."
        }
        if {[dict exists $row reason]} {
            lappend sentences "is held at [join $row_corners {, }] alone, because [dict get $row reason]."
        }
        if {[llength $sentences]} {
            lappend notes "`$name` [join $sentences { It }]"
        }
    }
    return [list $lines $notes]
}

# PLOTS

proc datasheet::need_file {path} {
    variable allow_missing
    variable missing
    if {[file readable $path]} {
        return 1
    }
    if {!$allow_missing} {
        error "missing data file $path"
    }
    lappend missing $path
    return 0
}

proc datasheet::gnuplot {name script} {
    variable root
    set work [file join $root build datasheet]
    file mkdir $work
    set script_file [file join $work $name.gp]
    set channel [open $script_file w]
    puts $channel $script
    close $channel
    set output [file join $work datasheet_$name.png]
    file delete $output
    if {[catch {exec -ignorestderr gnuplot $script_file} message]} {
        error "gnuplot failed on $script_file: $message"
    }
    if {![file exists $output]} {
        error "gnuplot wrote no $output"
    }
    if {[file size $output] > 100000} {
        puts stderr "datasheet: $output is [file size $output] bytes, over 100 kB"
    }
    variable drawn
    lappend drawn $name
    return doc/datasheet_$name.png
}

proc datasheet::plot_header {title run_name} {
    return [string cat \
        "set terminal pngcairo noenhanced size 900,600 font \",10\"\n" \
        "set output \"[file join $::datasheet::root build datasheet]/@NAME@.png\"\n" \
        "set grid\nset key top right opaque\n" \
        "set label 1 \"[gnuplot_text $run_name]\" at screen 0.01,0.015 font \",8\"\n" \
        "set multiplot layout 2,1 title \"[gnuplot_text $title]\"\n"]
}

proc datasheet::gnuplot_text {text} {
    return [string map {\" \\\" \\ \\\\} $text]
}

proc datasheet::plot_script {name title run_name body} {
    set header [string map [list @NAME@ datasheet_$name] [plot_header $title $run_name]]
    return "$header$body\nunset multiplot\n"
}

# One plot from one data file of the run, @DATA@ in the body standing for its path
proc datasheet::data_plot {name title run run_name path body} {
    set data [file join $run spec {*}$path]
    if {![need_file $data]} {
        return ""
    }
    set body [string map [list @DATA@ $data] $body]
    return [gnuplot $name [plot_script $name $title $run_name $body]]
}

# Tracking at tt: output against twice the reference, and the currents
proc datasheet::plot_tracking {run run_name} {
    return [data_plot tracking "Tracking, 1 MHz sine, tt, extracted core" $run $run_name \
        {tracking tt tracking.dat} {
set xrange [6:9]
set yrange [0.6:2.9]
set key top center horizontal
set ylabel "V"
plot "@DATA@" every 4 using ($1*1e6):2 with lines lw 2 title "VOUT", \
     "" every 4 using ($1*1e6):(2*$3) with lines dt 2 title "2 x reference"
set xlabel "time (us)"
set ylabel "mA"
set yrange [-40:90]
set key top center horizontal
plot "@DATA@" every 4 using ($1*1e6):($4*1e3) with lines lw 2 title "inductor", \
     "" every 4 using ($1*1e6):($5*1e3) with lines title "PA load", \
     "" every 4 using ($1*1e6):(($5-$4)*1e3) with lines title "linear stage"
}]
}

# Switching at tt: LX and the inductor current
proc datasheet::plot_switching {run run_name} {
    return [data_plot switching "Switching, 1.6 V into 50 ohm, tt, extracted core" $run $run_name \
        {switching tt switching.dat} {
set xrange [5:7.5]
set yrange [-0.6:4.3]
set key top center horizontal
set ylabel "V"
plot "@DATA@" using ($1*1e6):2 with lines title "LX", \
     "" using ($1*1e6):5 with lines lw 2 title "VOUT"
set xlabel "time (us)"
set ylabel "mA"
set autoscale y
set offsets 0, 0, graph 0.2, 0
plot "@DATA@" using ($1*1e6):($3*1e3) with lines lw 2 title "inductor"
}]
}

# Large steps at tt and slow_cold, rising and falling
proc datasheet::plot_slew {run run_name} {
    set typical [file join $run spec slew tt slew.dat]
    set cold [file join $run spec slew slow_cold slew.dat]
    if {!([need_file $typical] && [need_file $cold])} {
        return ""
    }
    set body [string map [list @TT@ $typical @COLD@ $cold] {
set ylabel "V"
set yrange [0.6:2.6]
set key bottom right
set title "0.8 to 2.4 V"
set xrange [2.95:3.25]
plot "@TT@" using ($1*1e6):2 with lines lw 2 title "VOUT, tt", \
     "@COLD@" using ($1*1e6):2 with lines lw 2 title "VOUT, slow_cold", \
     "@TT@" using ($1*1e6):(2*$3) with lines dt 2 title "2 x reference"
set title "2.4 to 0.8 V"
set key top right
set xrange [4.45:4.75]
set xlabel "time (us)"
plot "@TT@" using ($1*1e6):2 with lines lw 2 title "VOUT, tt", \
     "@COLD@" using ($1*1e6):2 with lines lw 2 title "VOUT, slow_cold", \
     "@TT@" using ($1*1e6):(2*$3) with lines dt 2 title "2 x reference"
}]
    return [gnuplot slew [plot_script slew "Linear stage, large steps with the PA load, buck off, coil current held at 32 mA" $run_name $body]]
}

# Hysteresis window of every sample at every corner, with the drawn comparator alone beside it
proc datasheet::plot_hysteresis {records core_records corners row run_name} {
    variable root
    set work [file join $root build datasheet]
    file mkdir $work
    set samples_file [file join $work hysteresis_samples.dat]
    set drawn_file [file join $work hysteresis_drawn.dat]
    set samples [open $samples_file w]
    set drawn [open $drawn_file w]
    set count 0
    set tics {}
    set position 0
    foreach corner $corners {
        foreach record $records {
            if {[dict get $record row] eq "hysteresis" && [dict get $record corner] eq $corner
                    && [dict get $record value] ne ""} {
                set sample [dict get $record sample]
                set offset [expr {$sample eq "" ? 0 : 0.3 * ($sample - 15.5) / 15.0}]
                puts $samples "[expr {$position + $offset}] [dict get $record value]"
                incr count
            }
        }
        foreach record $core_records {
            if {[dict get $record row] eq "hysteresis_drawn" && [dict get $record corner] eq $corner
                    && [dict get $record value] ne ""} {
                puts $drawn "$position [dict get $record value]"
            }
        }
        lappend tics "\"$corner\" $position"
        incr position
    }
    close $samples
    close $drawn
    if {$count == 0} {
        return ""
    }
    set script [string cat \
        "set terminal pngcairo noenhanced size 900,500 font \",10\"\n" \
        "set output \"[file join $work datasheet_hysteresis.png]\"\n" \
        "set grid ytics\nset key outside bottom center horizontal\n" \
        "set title \"Hysteresis window, 3.0 V, every mismatch sample, extracted core\"\n" \
        "set label 1 \"[gnuplot_text $run_name]\" at screen 0.01,0.015 font \",8\"\n" \
        "set xtics ([join $tics ,])\n" \
        "set xrange \[-0.6:[expr {$position - 0.4}]\]\n" \
        "set yrange \[[expr {[dict get $row min] - 2}]:[expr {[dict get $row max] + 2}]\]\n" \
        "set ylabel \"window (mV)\"\n" \
        "plot [dict get $row min] with lines lc rgb \"red\" dt 2 title \"limits\", " \
        "[dict get $row max] with lines lc rgb \"red\" dt 2 notitle, " \
        "\"$samples_file\" using 1:2 with points pt 7 ps 0.6 title \"samples\", " \
        "\"$drawn_file\" using 1:2 with points pt 5 ps 1.2 title \"drawn comparator alone, no mismatch\"\n"]
    return [gnuplot hysteresis $script]
}

# Loop points of each corner from the loop bench log: index, description and phase margin
proc datasheet::loop_points {log} {
    set points {}
    set channel [open $log]
    set point ""
    foreach line [split [read $channel] \n] {
        if {[regexp {^loop point (\d+): (.*)$} $line -> point description]} {
            dict set points $point description $description
        } elseif {$point ne "" && [regexp {^phase_margin_deg = (\S+)} $line -> value]} {
            dict set points $point phase_margin $value
        } elseif {$point ne "" && [regexp {^gain_margin_db = (\S+)} $line -> value]} {
            dict set points $point gain_margin $value
        }
    }
    close $channel
    return $points
}

# The loop point of least phase margin over every corner
proc datasheet::worst_loop_point {run corners} {
    set worst {}
    foreach corner $corners {
        set log [file join $run spec loop $corner run.log]
        if {![need_file $log]} {
            continue
        }
        dict for {point fields} [loop_points $log] {
            if {![dict exists $fields phase_margin]} {
                continue
            }
            if {$worst eq "" || [dict get $fields phase_margin] < [dict get $worst phase_margin]} {
                set worst [dict merge $fields [dict create corner $corner point $point]]
            }
        }
    }
    return $worst
}

proc datasheet::plot_loop {run run_name corners} {
    set worst [worst_loop_point $run $corners]
    if {$worst eq ""} {
        return [list "" ""]
    }
    dict with worst {}
    set data [file join $run spec loop $corner loop_gain_$point.dat]
    if {![need_file $data]} {
        return [list "" $worst]
    }
    set title "Loop gain at the least phase margin ([number $phase_margin] deg), $corner, point $point, schematic, bias extracted"
    set body [string map [list @DATA@ $data] {
set logscale x
set format x "%.0s%cHz"
set xrange [1e4:2e9]
set ylabel "|T| (dB)"
plot "@DATA@" using 1:(20*log10($2)) with lines lw 2 title "magnitude", 0 with lines dt 2 notitle
set xlabel "frequency (Hz)"
set ylabel "phase (deg)"
plot "@DATA@" using 1:3 with lines lw 2 title "phase", -180 with lines dt 2 notitle
}]
    return [list [gnuplot loop [plot_script loop $title $run_name $body]] $worst]
}

# Start-up at tt: the supply ramp of 1 us, and the start from the zero-current state
proc datasheet::plot_startup {run run_name} {
    set ramp [file join $run spec startup tt_ramp_1u startup.dat]
    set zero [file join $run spec startup tt_ramp_1u startup_zero.dat]
    set have_ramp [need_file $ramp]
    set have_zero [need_file $zero]
    if {!($have_ramp && $have_zero)} {
        return ""
    }
    set body [string map [list @RAMP@ $ramp @ZERO@ $zero] {
set xrange [0:3]
set yrange [-5:40]
set ylabel "uA"
set y2label "VDD (V)"
set y2tics
set ytics nomirror
set title "Supply ramp of 1 us"
set key top left
plot "@RAMP@" using ($1*1e6):($3*1e6) with lines lw 2 title "IB_AMP", \
     "" using ($1*1e6):($4*1e6) with lines lw 2 title "IB_COMP", \
     "" using ($1*1e6):($5*1e6) with lines title "start-up branch", \
     "" using ($1*1e6):2 axes x1y2 with lines dt 2 title "VDD"
unset y2tics
unset y2label
set ytics mirror
set title "From the zero-current state, supply already up"
set key top right
set xlabel "time (us)"
plot "@ZERO@" using ($1*1e6):($3*1e6) with lines lw 2 title "IB_AMP", \
     "" using ($1*1e6):($4*1e6) with lines lw 2 title "IB_COMP", \
     "" using ($1*1e6):($5*1e6) with lines title "start-up branch"
}]
    return [gnuplot startup [plot_script startup "Bias start-up, tt, extracted bias" $run_name $body]]
}

# The model and the transistors on the 5 MHz envelope, and the model on the 10 MHz one
proc datasheet::plot_envelope {run run_name} {
    set five [file join $run spec model tt envelope_5mhz envelope.dat]
    set transistors [file join $run spec model tt envelope_transistors envelope.dat]
    set ten [file join $run spec model tt envelope_10mhz envelope.dat]
    if {!([need_file $five] && [need_file $transistors] && [need_file $ten])} {
        return ""
    }
    set body [string map [list @FIVE@ $five @TRANSISTORS@ $transistors @TEN@ $ten] {
set ylabel "V"
set key bottom center horizontal
set title "5 MHz"
set xrange [5.8:7.7]
set yrange [0.5:2.2]
plot "@TRANSISTORS@" using ($1*1e6):2 with lines lw 2 title "VOUT, transistors", \
     "@FIVE@" using ($1*1e6):2 with lines title "VOUT, model", \
     "" using ($1*1e6):(2*$3) with lines dt 2 title "2 x reference"
set title "10 MHz"
set xrange [5.8:7.7]
set yrange [0.4:2.5]
set xlabel "time (us)"
plot "@TEN@" using ($1*1e6):2 with lines lw 2 title "VOUT, model", \
     "" using ($1*1e6):(2*$3) with lines dt 2 title "2 x reference"
}]
    return [gnuplot envelope [plot_script envelope "20-tone envelopes, tt" $run_name $body]]
}

# DOCUMENT

# Sections of the README reused as they stand
proc datasheet::readme_parts {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set intro {}
    set diagram {}
    set state intro
    foreach line [lrange $lines 1 end] {
        if {$state eq "intro"} {
            if {[string match "```*" $line]} {
                set state diagram
                lappend diagram $line
            } else {
                lappend intro $line
            }
        } elseif {$state eq "diagram"} {
            lappend diagram $line
            if {[string match "```*" $line]} {
                break
            }
        }
    }
    if {[llength $diagram] < 2} {
        error "$path has no block diagram"
    }
    set parts [dict create intro [string trim [join $intro \n]] diagram [join $diagram \n]]
    foreach section {Pins {Absolute ratings}} {
        set start [lsearch -exact $lines "## $section"]
        if {$start < 0} {
            error "$path has no section $section"
        }
        set body {}
        foreach line [lrange $lines [expr {$start + 1}] end] {
            if {[string match "## *" $line]} {
                break
            }
            lappend body $line
        }
        dict set parts $section [string trim [join $body \n]]
    }
    return $parts
}

proc datasheet::volts {value} {
    set text [number $value]
    if {![string match *.* $text]} {
        append text .0
    }
    return "$text V"
}

proc datasheet::corner_table {corners_list} {
    set lines [list "| Corner | Process | VDD | VDD_LV | Temperature | Resistors, capacitors, HBT |" "|---|---|---|---|---|---|"]
    foreach corner $corners_list {
        set passives [toml::dict_get_default $corner res typical]
        set vdd_lv [toml::dict_get_default $corner params {}]
        set vdd_lv [toml::dict_get_default $vdd_lv vdd_lv ""]
        lappend lines "| [dict get $corner name] | [dict get $corner process] | [volts [dict get $corner vdd]] | [volts $vdd_lv] | [number [dict get $corner temp]] C | $passives |"
    }
    return $lines
}

proc datasheet::figures_table {run corners} {
    variable side_figures
    set lines [list "| Figure | Unit | [join $corners { | }] |" "|---|---|[string repeat ---| [llength $corners]]"]
    foreach {figure about unit} $side_figures {
        lassign [split $figure .] bench name
        set cells {}
        foreach corner $corners {
            set values [bench_figure $run $bench $name $corner $corners]
            if {[llength $values] == 0} {
                lappend cells "not measured"
            } elseif {[llength $values] == 1} {
                lappend cells [number [lindex $values 0]]
            } else {
                lappend cells [span [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
            }
        }
        lappend lines "| $about | $unit | [join $cells { | }] |"
    }
    return $lines
}

# Figures of the model bench at each corner whose names match a pattern, from its logs,
# because values.csv holds only figures that have a row
proc datasheet::model_figures {run corners pattern} {
    set found [dict create]
    foreach corner $corners {
        foreach folder [glob -nocomplain -types d -directory [file join $run spec model] *] {
            if {[folder_corner [file tail $folder] $corners] ne $corner} {
                continue
            }
            foreach {name value} [log_figures [list [file join $folder run.log] [file join $folder post.log] [file join $folder command.log]]] {
                if {[string match $pattern $name]} {
                    dict set found $name $corner $value
                }
            }
        }
    }
    return $found
}

proc datasheet::model_parameters {run corners} {
    return [model_figures $run $corners param_*]
}

# One row for each parameter in the order of parameter_meanings. A parameter that has no
# meaning there fails, so that no figure reaches the table unexplained.
proc datasheet::parameter_rows {parameters corners} {
    variable parameter_meanings
    set known [lmap {name meaning unit} $parameter_meanings {set name}]
    set unknown {}
    foreach name [dict keys $parameters] {
        if {$name ni $known} {
            lappend unknown $name
        }
    }
    if {[llength $unknown] > 0} {
        error "model parameters with no meaning in the datasheet: [join [lsort $unknown] {, }]"
    }
    set lines {}
    foreach {name meaning unit} $parameter_meanings {
        if {![dict exists $parameters $name]} {
            continue
        }
        set cells [lmap corner $corners {
            if {[dict exists $parameters $name $corner]} {number [dict get $parameters $name $corner]} else {string cat "not measured"}
        }]
        lappend lines "| $meaning | $unit | [join $cells { | }] |"
    }
    return $lines
}

# Lag of the output on each reference ramp, transistors against model, in mV
proc datasheet::ramp_rows {run corners} {
    set lags [model_figures $run $corners ramp_lag_*]
    set slopes {}
    foreach name [dict keys $lags] {
        if {[regexp {^ramp_lag_(?:up|down)_([0-9p]+)_(?:transistors|model)_mv$} $name -> label]} {
            lappend slopes [string map {p .} $label]
        }
    }
    set lines {}
    foreach direction {up down} {
        foreach slope [lsort -unique -real $slopes] {
            set label [string map {. p} $slope]
            if {![dict exists $lags ramp_lag_${direction}_${label}_transistors_mv]
                    && ![dict exists $lags ramp_lag_${direction}_${label}_model_mv]} {
                continue
            }
            set cells [lmap corner $corners {
                set pair [lmap view {transistors model} {
                    set name ramp_lag_${direction}_${label}_${view}_mv
                    expr {[dict exists $lags $name $corner] ? [number [dict get $lags $name $corner]] : "not measured"}
                }]
                join $pair " / "
            }]
            set way [expr {$direction eq "up" ? "Rising" : "Falling"}]
            lappend lines "| $way, $slope V/us | [join $cells { | }] |"
        }
    }
    return $lines
}

proc datasheet::rows_from {config source} {
    set rows {}
    foreach row [dict get $config arrays spec] {
        if {[dict get $row _source] eq $source} {
            lappend rows $row
        }
    }
    return $rows
}

proc datasheet::document {models_run core_run run_name command} {
    variable root
    variable views
    variable core_views
    variable missing

    # INPUTS
    set models [toml::read_config signoff/leotrack.toml $root]
    set core [toml::read_config signoff/leotrack_core.toml $root]
    set pending [read_pending [file join $root signoff pending]]
    set readme [readme_parts [file join $root README.md]]
    set corner_list [dict get $models arrays corner]
    set corners [lmap corner $corner_list {dict get $corner name}]
    set core_corners [lmap corner [dict get $core arrays corner] {dict get $corner name}]
    if {$corners ne $core_corners} {
        error "the two configurations have different corners: $corners against $core_corners"
    }
    foreach run [list $models_run $core_run] {
        if {![file isdirectory $run]} {
            error "missing run folder $run"
        }
    }
    set records [read_values [file join $models_run spec values.csv]]
    set core_records [read_values [file join $core_run spec values.csv]]
    check_views $models_run $views
    check_views $core_run $core_views

    # DESIGN
    set text "## Design\n\n[dict get $readme intro]\n\n[dict get $readme diagram]\n\n"
    append text "## Pins\n\n[dict get $readme Pins]\n\n"
    append text "## Absolute ratings\n\n[dict get $readme {Absolute ratings}]\n\n"

    append text "## Operating conditions\n\n"
    append text "A row is judged at each of the corners below unless it names fewer.\n"
    append text "The supply runs from 3.0 to 3.6 V and the temperature from -40 to 85 C.\n\n"
    append text "[join [corner_table $corner_list] \n]\n\n"

    # ROWS
    append text "## Results\n\n"
    append text "Each row is listed at each of its corners with its limit, its value and its margin, the distance to the nearer limit in the row's unit.\n"
    append text "A negative margin is a missed limit.\n"
    append text "Where a corner holds several values (mismatch samples, loop points, ramps, both LX edges), the least and greatest are given and the margin is that of the worst.\n"
    append text "Stretch rows are printed but gate nothing.\n\n"
    append text "The view says which netlists the bench simulates:\n\n"
    append text "- extracted core: hyst_comp, replica_sense and bias, as far as the bench contains them, run on their extracted layouts, and test_mux, lin_amp and power_stage on their schematics with estimated wire loads\n"
    append text "- extracted: every block of the bench runs on its extracted layout\n"
    append text "- schematic, bias extracted: the bias runs on its extracted layout and the other blocks on their schematics\n"
    append text "- schematic: every block runs on its schematic\n"
    append text "- model: the averaged Verilog-A model\n\n"

    set groups [list \
        "Specification rows" leotrack [rows_from $models signoff/leotrack.limits.toml] $records $views \
        "Project rows" leotrack [rows_from $models signoff/leotrack.toml] $records $views \
        "Drawn core" leotrack_core [dict get $core arrays spec] $core_records $core_views]
    foreach {title config_name rows group_records group_views} $groups {
        lassign [row_table $config_name $rows $group_records $corners $group_views $pending] lines notes
        append text "### $title\n\n"
        if {$title eq "Drawn core"} {
            append text "These rows simulate the drawn comparator, bias and sense resistors alone on their extracted netlists.\n\n"
        } elseif {$title eq "Project rows"} {
            append text "These rows come from the design review and hold figures that the specification does not limit.\n\n"
        }
        append text "[join $lines \n]\n\n"
        foreach note $notes {
            append text "- $note\n"
        }
        if {[llength $notes]} {
            append text "\n"
        }
    }

    # FIGURES BESIDE THE ROWS
    append text "## Other figures\n\n"
    append text "The benches print these figures beside their rows. They have no limit, and the ranges span the samples or ramps of a corner.\n\n"
    append text "[join [figures_table $models_run $corners] \n]\n\n"

    # MODEL
    append text "## Model parameters\n\n"
    set parameters [model_parameters $models_run $corners]
    if {[dict size $parameters] == 0} {
        append text "The model parameters are not in this run.\n\n"
    } else {
        append text "The model bench prints these parameters at each corner.\n\n"
        append text "| Parameter | Unit | [join $corners { | }] |\n|---|---|[string repeat ---| [llength $corners]]\n"
        append text "[join [parameter_rows $parameters $corners] \n]\n\n"
    }
    set ramps [ramp_rows $models_run $corners]
    if {[llength $ramps] > 0} {
        append text "The linear stage's slope comes from the output's lag behind twice the reference on ramps through 1.6 V, where the stage crosses from sinking to sourcing. Each cell gives the transistors' lag and the model's, in mV.\n\n"
        append text "| Ramp at the output | [join $corners { | }] |\n|---|[string repeat ---| [llength $corners]]\n"
        append text "[join $ramps \n]\n\n"
    }

    # PLOTS
    append text "## Plots\n\n"
    append text "Every plot is drawn from the data files of the run named above.\n\n"
    set figure 0
    set tracking [plot_tracking $models_run $run_name]
    set switching [plot_switching $models_run $run_name]
    set slew [plot_slew $models_run $run_name]
    set hysteresis_row [lindex [lsearch -all -inline -exact -index 1 [lmap row [dict get $models arrays spec] {list $row [dict get $row name]}] hysteresis] 0 0]
    set hysteresis [plot_hysteresis $records $core_records $corners $hysteresis_row $run_name]
    lassign [plot_loop $models_run $run_name $corners] loop worst_loop
    set startup [plot_startup $models_run $run_name]
    set layout_png [file join $root doc core_layout.png]
    if {![file readable $layout_png]} {
        error "missing picture $layout_png, drawn by make layout-png"
    }

    set plots [list \
        $tracking "Tracking of the 1 MHz sine at tt, three periods. The upper plot shows VOUT against twice the reference, the lower one the inductor current, the PA load current and the linear stage's share (load less inductor). View: extracted core." \
            [file join $models_run spec tracking tt tracking.dat] \
        $switching "Switching at a DC output of 1.6 V into 50 ohm at tt, from VREF_DC. View: extracted core." \
            [file join $models_run spec switching tt switching.dat] \
        $slew "Large steps of the linear stage at tt and slow_cold, with the PA load and the coil current held at 32 mA, so that the stage crosses from sinking to sourcing on the way up and back on the way down. The reference steps with 2 ns edges behind its 1 kohm source. View: extracted core." \
            [file join $models_run spec slew tt slew.dat] \
        $hysteresis "Hysteresis window of each of the 30 mismatch samples at each corner, at 3.0 V, with the limits, and the drawn comparator alone from the drawn core's run. View: extracted core." \
            [file join $models_run spec values.csv] \
        $loop "" "" \
        $startup "Bias start-up at tt. The upper plot follows a supply ramp of 1 us, the lower one starts from the zero-current state with the supply already up, which only the start-up branch can leave. The charge drawn in the first step of the lower run goes off the scale. View: extracted." \
            [file join $models_run spec startup tt_ramp_1u startup.dat] \
        doc/core_layout.png "The drawn core: hyst_comp, replica_sense and bias. Drawn by `make layout-png` from the layout script, not from the run." ""]
    if {$worst_loop ne ""} {
        dict with worst_loop {}
        lset plots 13 "Loop gain (magnitude and phase) of the linear stage at the loop point of least phase margin over every corner: $corner, point $point ($description), phase margin [number $phase_margin] deg. View: schematic, bias extracted."
        lset plots 14 [file join $models_run spec loop $corner loop_gain_$point.dat]
    } else {
        lset plots 13 "Loop gain of the linear stage at its worst point."
        lset plots 14 [file join $models_run spec loop tt run.log]
    }
    foreach {png caption source} $plots {
        incr figure
        if {$png eq ""} {
            if {[file exists $source]} {
                append text "Figure $figure is left out, because `$source` holds no data for it. $caption\n\n"
            } else {
                append text "Figure $figure is left out, because `$source` is not in this run. $caption\n\n"
            }
            continue
        }
        set relative [string range $png [string length doc/] end]
        append text "!\[Figure $figure\]($relative)\n\n"
        if {$source eq ""} {
            append text "*Figure $figure.* $caption\n\n"
        } else {
            append text "*Figure $figure.* $caption Run: $run_name.\n\n"
        }
    }
    set envelope [plot_envelope $models_run $run_name]
    if {$envelope eq ""} {
        append text "The model has no plots in this run.\n\n"
    } else {
        incr figure
        set relative [string range $envelope [string length doc/] end]
        append text "!\[Figure $figure\]($relative)\n\n"
        append text "*Figure $figure.* The 20-tone envelopes at tt. Upper, 5 MHz: the whole modulator on transistors with the extracted core beside the averaged model, over the first half of the second period after the hold, inside the span on which both errors are taken. Lower, 10 MHz: the model alone over its last period. Views: extracted core and model. Run: $run_name.\n\n"
    }

    # OPEN ITEMS
    append text "## Open items\n\n"
    append text "These items are not met or not built yet, as `signoff/pending` lists them.\n\n"
    append text "| Item | Reason |\n|---|---|\n"
    foreach {key reason} $pending {
        append text "| `$key` | [string map {| \\|} $reason] |\n"
    }
    append text "\n"
    set unmeasured {}
    foreach {config_name rows group_records} [list leotrack [dict get $models arrays spec] $records leotrack_core [dict get $core arrays spec] $core_records] {
        foreach row $rows {
            set name [dict get $row name]
            set measured [lsearch -exact [lmap record $group_records {
                expr {[dict get $record row] eq $name && [dict get $record value] ne "" ? 1 : 0}
            }] 1]
            if {$measured < 0 && [pending_reason $pending $config_name $name] eq ""} {
                if {[toml::dict_get_default $row stretch false]} {
                    lappend unmeasured "`$name` (stretch)"
                } else {
                    lappend unmeasured "`$name`"
                }
            }
        }
    }
    if {[llength $unmeasured]} {
        append text "These rows are not measured in this run and are not pending either: [join $unmeasured {, }].\n\n"
    }
    set out_of_reach {}
    foreach row [concat [dict get $models arrays spec] [dict get $core arrays spec]] {
        if {[dict exists $row out_of_reach]} {
            lappend out_of_reach "`[dict get $row name]`"
        }
    }
    if {[llength $out_of_reach]} {
        append text "These rows are out of reach: [join $out_of_reach {, }].\n\n"
    } else {
        append text "No row is marked out of reach.\n\n"
    }
    if {[llength $missing]} {
        append text "These data files are not in the run, so their plots are left out:\n\n"
        foreach path $missing {
            append text "- `$path`\n"
        }
        append text "\n"
    }

    # HEADER
    set header "# leotrack datasheet\n\n"
    append header "This file is generated by `$command` from the sign-off run named below, and is not edited by hand.\n\n"
    append header "Run: $run_name.\n\n"
    if {[llength $missing]} {
        append header "This is a draft. [llength $missing] data files are missing from the run, and the plots drawn from them are left out (see Open items).\n\n"
    }
    return "$header$text"
}

# MAIN

proc datasheet::main {arguments} {
    variable root
    variable allow_missing
    set usage "usage: tclsh doc/datasheet.tcl ?-allow-missing? MODELS_RUN CORE_RUN RUN_NAME"
    if {[lindex $arguments 0] eq "-allow-missing"} {
        set allow_missing 1
        set arguments [lrange $arguments 1 end]
    }
    if {[llength $arguments] != 3} {
        error $usage
    }
    lassign $arguments models_run core_run run_name
    if {[string trim $run_name] eq ""} {
        error "the run name is empty. $usage"
    }
    set command "tclsh doc/datasheet.tcl"
    if {$allow_missing} {
        append command " -allow-missing"
    }
    append command " $models_run $core_run \"$run_name\""
    set text [document $models_run $core_run $run_name $command]

    # The plots reach doc/ only with the text they belong to, and none is left from another run.
    variable drawn
    variable plot_names
    foreach name $plot_names {
        set target [file join $root doc datasheet_$name.png]
        if {$name in $drawn} {
            file copy -force [file join $root build datasheet datasheet_$name.png] $target
        } else {
            file delete $target
        }
    }
    set channel [open [file join $root doc datasheet.md] w]
    puts -nonewline $channel $text
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root doc datasheet.tcl]

customMatch near match_near
proc match_near {expected actual} {
    lassign $expected value tolerance
    return [expr {abs($actual - $value) <= $tolerance}]
}

# TOML READER

test toml-row-limits {a row's min, max and unit} -body {
    set document [toml::read_file [file join $cases datasheet_rows.toml]]
    set row [lindex [dict get $document arrays spec] 0]
    list [dict get $row name] [dict get $row min] [dict get $row max] [dict get $row unit]
} -result {window 8 18 mV}

test toml-values {exponent, boolean, list, inline table and a string with # and quotes} -body {
    set document [toml::read_file [file join $cases datasheet_rows.toml]]
    lassign [dict get $document arrays spec] window delay
    list [dict get $delay max] [dict get $delay stretch] [dict get $delay corners] \
        [dict get $window at ramp] [dict get $window about] \
        [dict get [lindex [dict get $document arrays corner] 0] params vdd_lv]
} -result {40.0 true {tt slow} {1u 1m} {Window # with a hash and "quotes"} 1.2}

test toml-garbled-line {a line with no = fails and names the file and line} -body {
    toml::read_file [file join $cases datasheet_garbled.toml]
} -returnCodes error -match glob -result {*datasheet_garbled.toml:4: cannot read the line: min 8}

test toml-unterminated {an unterminated string fails} -body {
    toml::parse "unit = \"mV"
} -returnCodes error -match glob -result {text:1: unterminated string*}

test toml-trailing-text {text after a value fails} -body {
    toml::parse "max = 18 mV"
} -returnCodes error -match glob -result {text:1: text after the value*}

test toml-duplicate-key {a key given twice in one block fails} -body {
    toml::parse "\[\[spec\]\]\nmax = 1\nmax = 2"
} -returnCodes error -match glob -result {text:3: key max comes twice*}

test toml-include {included rows come first and keep their file} -body {
    set config [toml::read_config tests/cases/datasheet_config.toml $root]
    lmap row [dict get $config arrays spec] {list [dict get $row name] [dict get $row _source]}
} -result {{window tests/cases/datasheet_rows.toml} {delay tests/cases/datasheet_rows.toml} {branch tests/cases/datasheet_config.toml}}

# MARGINS

test margin-min-only {distance above a lone min} -body {
    datasheet::margin {name a min 80} 91.7
} -match near -result {11.7 1e-9}

test margin-min-only-missed {value below a lone min} -body {
    datasheet::margin {name a min 80} 75
} -match near -result {-5 1e-9}

test margin-max-only {distance below a lone max} -body {
    datasheet::margin {name a max 30} 6.9
} -match near -result {23.1 1e-9}

test margin-max-only-missed {value over a lone max} -body {
    datasheet::margin {name a max 30} 33
} -match near -result {-3 1e-9}

test margin-near-min {two-sided row, value nearer the min} -body {
    datasheet::margin {name a min 8 max 18} 9
} -match near -result {1 1e-9}

test margin-near-max {two-sided row, value nearer the max} -body {
    datasheet::margin {name a min 8 max 18} 17.5
} -match near -result {0.5 1e-9}

test margin-below-min {two-sided row, value below the min} -body {
    datasheet::margin {name a min -15 max 15} -16
} -match near -result {-1 1e-9}

test margin-above-max {two-sided row, value over the max} -body {
    datasheet::margin {name a min 0.63 max 1.37} 1.5
} -match near -result {-0.13 1e-9}

# VALUES.CSV

test values-missing-column {values.csv without its unit column fails} -body {
    datasheet::read_values [file join $cases datasheet_missing_column.csv]
} -returnCodes error -match glob -result {*has no column unit*}

test values-missing-file {a missing values.csv fails and names it} -body {
    datasheet::read_values [file join $cases no_such_values.csv]
} -returnCodes error -match glob -result {cannot read *no_such_values.csv}

test values-where {corner, conditions and sample of each record} -body {
    set records [datasheet::read_values [file join $cases datasheet_values.csv]]
    list [dict get [lindex $records 0] corner] [dict get [lindex $records 0] conditions] \
        [dict get [lindex $records 0] sample] [dict get [lindex $records 3] value]
} -result {tt vdd=3.0 1 {}}

# ROW CELLS

test cells-not-measured {a row with an empty value prints not measured} -body {
    set records [datasheet::read_values [file join $cases datasheet_values.csv]]
    datasheet::corner_cells {name delay max 40 unit ns} [lrange $records 3 3]
} -result {{not measured} {}}

test cells-no-record {a row with no record prints not measured} -body {
    datasheet::corner_cells {name delay max 40 unit ns} {}
} -result {{not measured} {}}

test cells-samples {sampled row: least, greatest, count and the worst margin} -body {
    set records [datasheet::read_values [file join $cases datasheet_values.csv]]
    datasheet::corner_cells {name window min 8 max 18 unit mV} [lrange $records 0 2]
} -result {{9 to 12 mV, 3 samples} {+1 mV}}

test cells-missed {a missed single value has a negative margin} -body {
    datasheet::corner_cells {name efficiency min 65 unit %} [list {value 64.38 sample {} conditions {}}]
} -result {64.38% -0.62%}

test table-pending {a pending row with no value says so, with its reason} -body {
    set rows [list {name envelope_error figure model.envelope_error_pct max 4 unit % about {Error |e|}}]
    lassign [datasheet::row_table leotrack $rows {} {tt} {model {view model}} \
        {leotrack:spec:envelope_* {the model is not built yet}}] lines notes
    list [lindex $lines 2] $notes
} -result {{| `envelope_error` | Error \|e\| (`model.envelope_error_pct`) | at most 4% | tt | not measured, pending |  | model |} {{`envelope_error` is pending, because the model is not built yet.}}}

# RUN FOLDERS

test folder-corner {the longest corner name wins} -body {
    set corners {tt slow slow_cold fast}
    lmap folder {slow_cold_ramp_1u slow_ramp_1u tt fast_vdd_3.0_sample_3 typical} {
        datasheet::folder_corner $folder $corners
    }
} -result {slow_cold slow tt fast {}}

test log-figures {figures of a bench at one corner, from its log} -body {
    datasheet::bench_figure [file join $cases datasheet_run] loop zout_3mhz_ohm slow {tt slow}
} -result {1.38}

test worst-loop-point {least phase margin over every corner} -body {
    set worst [datasheet::worst_loop_point [file join $cases datasheet_run] {tt slow}]
    list [dict get $worst corner] [dict get $worst point] [dict get $worst phase_margin]
} -result {tt 1 58.25}

test model-parameters {param_* figures of the model bench at each corner, from its logs} -body {
    datasheet::model_parameters [file join $cases datasheet_run] {tt slow slow_cold fast}
} -result {param_window_mv {tt 12.5 slow_cold 10.4} param_delay_ns {tt 35.3}}

test parameter-rows {each parameter with its meaning and unit, in the table's own order} -body {
    datasheet::parameter_rows [datasheet::model_parameters [file join $cases datasheet_model_run] \
        {tt slow_cold}] {tt slow_cold}
} -result {{| Main path's slew, rising | V/us | 4.2 | not measured |} {| Comparator window | mV | 12.5 | 10.4 |} {| Threshold-to-LX delay | ns | 35.3 | not measured |}}

test parameter-rows-unknown {a parameter that the table cannot explain fails} -body {
    datasheet::parameter_rows {param_slew_up_v_per_us {tt 49.6} param_current_slew_up_ma_per_us {tt 2145}} tt
} -returnCodes error -result {model parameters with no meaning in the datasheet: param_current_slew_up_ma_per_us, param_slew_up_v_per_us}

test ramp-rows {transistors' and model's lag on each ramp, rising first, slowest first} -body {
    datasheet::ramp_rows [file join $cases datasheet_model_run] {tt slow_cold}
} -result {{| Rising, 2.5 V/us | 33.85 / 33.09 | 45.1 / not measured |} {| Falling, 10 V/us | 107.6 / 106.6 | not measured / not measured |}}

test ramp-rows-absent {no model bench, no ramp rows} -body {
    datasheet::ramp_rows [file join $cases datasheet_missing_run] {tt slow}
} -result {}

test model-parameters-absent {no model bench, no parameters} -body {
    datasheet::model_parameters [file join $cases datasheet_missing_run] {tt slow}
} -result {}

test view-check {a bench that simulated other extracted cells than its view says fails} -body {
    datasheet::check_views [file join $cases datasheet_run] {power {view schematic extracted {}}}
} -returnCodes error -match glob -result {view of bench power: the table expects extracted {}, but *cells.spice has {bias}}

test view-check-agrees {the same bench passes when the view names the extracted bias} -body {
    datasheet::check_views [file join $cases datasheet_run] {power {view "schematic, bias extracted" extracted {bias}}}
} -result {}

test missing-data-file {a missing data file fails and names it} -body {
    datasheet::need_file [file join $cases datasheet_run spec tracking tt tracking.dat]
} -returnCodes error -match glob -result {missing data file *datasheet_run/spec/tracking/tt/tracking.dat}

cleanupTests

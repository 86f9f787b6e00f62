package require Tcl 8.6

namespace eval measure {
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # Terminal pairs of the switches and their drivers, by kind
    # pdrive and ndrive are the inputs of the last drivers.
    variable stress_pairs {
        drain_source {
            {pvdd lx} {lx pgnd} {pvdd pgnd}
            {pvdd pgate} {pgate pgnd} {pvdd ngate} {ngate pgnd}
        }
        gate_source {
            {pgate pvdd} {ngate pgnd}
            {pdrive pvdd} {pdrive pgnd} {ndrive pvdd} {ndrive pgnd}
        }
        gate_drain {
            {pgate lx} {ngate lx} {pdrive pgate} {ndrive ngate}
        }
    }

    # A pair counts as above the die's supply only beyond this margin, in volts
    variable stress_margin 0.1
}

# OPTIONS

proc measure::parse_options {arguments defaults} {
    if {[llength $arguments] % 2} {
        error "options come in pairs: $arguments"
    }
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            error "unknown option $name, expected one of [dict keys $defaults]"
        }
        dict set defaults $name $value
    }
    return $defaults
}

# READING

# Columns of a wrdata table, by name
proc measure::read_data {path names {min_rows 3}} {
    variable number_pattern
    if {![file readable $path]} {
        error "cannot read data file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    if {[llength $lines] == 0} {
        error "$path is empty"
    }

    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $header]
    set wanted [lsort -unique [linsert $names 0 time]]
    set index {}
    foreach name $wanted {
        set position [lsearch -exact $header $name]
        if {$position < 0} {
            error "$path has no column $name (header: $header)"
        }
        dict set index $name $position
    }

    set columns [dict map {name position} $index {list}]
    set row_count 0
    foreach line [lrange $lines 1 end] {
        incr row_count
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "$path row $row_count has [llength $fields] fields, the header has $width"
        }
        foreach field $fields {
            if {![regexp $number_pattern $field]} {
                error "$path row $row_count has a non-numeric field '$field'"
            }
        }
        dict for {name position} $index {
            dict lappend columns $name [scan [lindex $fields $position] %g]
        }
    }
    if {$row_count < $min_rows} {
        error "$path has $row_count rows, at least $min_rows are needed"
    }

    set previous {}
    set row 0
    foreach time [dict get $columns time] {
        incr row
        if {$previous ne "" && $time <= $previous} {
            error "$path time does not increase at row $row ($previous then $time)"
        }
        set previous $time
    }
    return $columns
}

# INTERPOLATION

proc measure::check_window {times t1 t2} {
    if {!($t1 < $t2)} {
        error "window \[$t1, $t2\] is empty"
    }
    if {$t1 < [lindex $times 0] || $t2 > [lindex $times end]} {
        error "window \[$t1, $t2\] is outside the data \[[lindex $times 0], [lindex $times end]\]"
    }
}

# Last sample at or before time
proc measure::find_index {times time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc measure::value_at {times values time} {
    set k [find_index $times $time]
    if {$k >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set ta [lindex $times $k]
    set tb [lindex $times $k+1]
    set va [lindex $values $k]
    set vb [lindex $values $k+1]
    return [expr {$va + ($vb - $va) * ($time - $ta) / ($tb - $ta)}]
}

# Linear interpolation at increasing query times
proc measure::sample {times values queries} {
    set last [expr {[llength $times] - 1}]
    set k [find_index $times [lindex $queries 0]]
    set result {}
    foreach time $queries {
        while {$k < $last - 1 && [lindex $times $k+1] <= $time} {
            incr k
        }
        set ta [lindex $times $k]
        set tb [lindex $times $k+1]
        set va [lindex $values $k]
        set vb [lindex $values $k+1]
        lappend result [expr {$va + ($vb - $va) * ($time - $ta) / ($tb - $ta)}]
    }
    return $result
}

# INTEGRALS ON THE RAW POINTS

# Trapezoidal, window edges interpolated
proc measure::integrate {times values t1 t2} {
    check_window $times $t1 $t2
    set first [expr {[find_index $times $t1] + 1}]
    set last [find_index $times $t2]

    set previous_time $t1
    set previous_value [value_at $times $values $t1]
    set sum 0.0
    for {set k $first} {$k <= $last} {incr k} {
        set time [lindex $times $k]
        set value [lindex $values $k]
        set sum [expr {$sum + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
        set previous_time $time
        set previous_value $value
    }
    set value [value_at $times $values $t2]
    return [expr {$sum + 0.5 * ($value + $previous_value) * ($t2 - $previous_time)}]
}

proc measure::time_mean {times values t1 t2} {
    return [expr {[integrate $times $values $t1 $t2] / ($t2 - $t1)}]
}

proc measure::product {a b} {
    return [lmap x $a y $b {expr {$x * $y}}]
}

# EFFICIENCY AND SHARES

# Supply energy less the energy stored in L and C over the window
proc measure::drawn_energy {times vout psupply il t1 t2 inductance capacitance} {
    set supply_energy [integrate $times $psupply $t1 $t2]

    set il1 [value_at $times $il $t1]
    set il2 [value_at $times $il $t2]
    set v1 [value_at $times $vout $t1]
    set v2 [value_at $times $vout $t2]
    set stored [expr {0.5 * $inductance * ($il2 * $il2 - $il1 * $il1)
                      + 0.5 * $capacitance * ($v2 * $v2 - $v1 * $v1)}]

    set drawn [expr {$supply_energy - $stored}]
    if {$drawn <= 0.0} {
        error "supply energy less stored energy is $drawn J, not positive"
    }
    return $drawn
}

# Load energy over supply energy less stored energy
proc measure::efficiency {times vout iload psupply il t1 t2 inductance capacitance} {
    set load_energy [integrate $times [product $vout $iload] $t1 $t2]
    set drawn [drawn_energy $times $vout $psupply $il $t1 $t2 $inductance $capacitance]
    return [expr {$load_energy / $drawn}]
}

# Inductor share of load current and power
proc measure::shares {times vout il iload t1 t2} {
    set load_current [time_mean $times $iload $t1 $t2]
    set load_power [time_mean $times [product $vout $iload] $t1 $t2]
    if {$load_current == 0.0 || $load_power == 0.0} {
        error "mean load current or power is zero"
    }
    set current_share [expr {[time_mean $times $il $t1 $t2] / $load_current}]
    set power_share [expr {[time_mean $times [product $vout $il] $t1 $t2] / $load_power}]
    return [list $current_share $power_share]
}

# LOSS SPLIT

# Mean channel power of a MOS from its terminal voltages and ids
# The model reports ids from the terminal at the higher potential to the other in
# either direction of conduction (drain and source swap), so the power is |VDS| ids.
proc measure::channel_power {times drain source ids t1 t2} {
    set power [lmap d $drain s $source i $ids {expr {abs($d - $s) * $i}}]
    return [time_mean $times $power $t1 $t2]
}

# Mean power of a diode, reverse-biased part and forward part
# The current is positive from anode to cathode. A sample counts as reverse-biased
# where the anode lies below the cathode, so both parts add to the whole mean.
proc measure::diode_power {times anode cathode current t1 t2} {
    set reverse {}
    set forward {}
    foreach a $anode c $cathode i $current {
        set power [expr {($a - $c) * $i}]
        if {$a < $c} {
            lappend reverse $power
            lappend forward 0.0
        } else {
            lappend reverse 0.0
            lappend forward $power
        }
    }
    return [list [time_mean $times $reverse $t1 $t2] [time_mean $times $forward $t1 $t2]]
}

# Where the drawn power goes, as mean powers over the window
# The MOS currents (imp, imn of the output pair, isp, isn of the switches) are the
# model's ids, and the pin currents are positive into the chip. The rest is the drawn
# power less the load and every item, so the items add to the loss exactly.
proc measure::loss_split {columns t1 t2 inductance capacitance coil_resistance} {
    dict with columns {}
    set span [expr {$t2 - $t1}]
    set drawn [expr {[drawn_energy $time $vout $psupply $il $t1 $t2 $inductance $capacitance] / $span}]
    set load [time_mean $time [product $vout $iload] $t1 $t2]

    # Linear stage
    set source [channel_power $time $vout $vdd_chip $imp $t1 $t2]
    set sink [channel_power $time $vout $vss $imn $t1 $t2]

    # Supply pins less the output pMOS
    set rest_of_vdd [lmap i $ivdd_pin p $imp {expr {$i - $p}}]
    set quiescent [expr {[time_mean $time [product $vdd_chip $rest_of_vdd] $t1 $t2]
                         + [time_mean $time [product $vddlv_chip $ivddlv_pin] $t1 $t2]}]

    # Clamps, XDCLP from LX to PVDD and XDCLN from PGND to LX
    lassign [diode_power $time $lx $pvdd $iclp $t1 $t2] high_reverse high_forward
    lassign [diode_power $time $pgnd $lx $icln $t1 $t2] low_reverse low_forward

    set switch [expr {[channel_power $time $lx $pvdd $isp $t1 $t2]
                      + [channel_power $time $lx $pgnd $isn $t1 $t2]}]
    set coil [expr {$coil_resistance * [time_mean $time [product $il $il] $t1 $t2]}]

    set items [dict create source $source sink $sink quiescent $quiescent \
        clamp_reverse [expr {$high_reverse + $low_reverse}] \
        clamp_forward [expr {$high_forward + $low_forward}] switch $switch coil $coil]
    set total [expr {$drawn - $load}]
    set rest $total
    foreach value [dict values $items] {
        set rest [expr {$rest - $value}]
    }
    return [dict merge $items [dict create rest $rest total $total drawn $drawn load $load]]
}

# Loss of a class-B stage carrying the net current, sourcing from the supply or sinking
# to ground
proc measure::class_b_power {supply output ground net} {
    lmap a $supply o $output g $ground i $net {
        expr {$i >= 0 ? ($a - $o) * $i : ($o - $g) * -$i}
    }
}

# Linear stage loss as swing, ripple and through current, mean powers in W
# The net current imp - imn is lost class B in the device that carries it, and the
# smaller of imp and imn runs through both from VDD to VSS, so the three parts add to
# the source and sink items exactly. The swing part is the class-B loss of what an
# ideal buck carrying the mean would leave, the net plus the coil current less its mean,
# on the same voltages. The ripple part is the rest of the class-B loss, which includes
# the coil's lag. The crossover current is the mean of imp and imn where the net current
# changes sign, -1 without a crossing.
proc measure::linear_split {columns t1 t2} {
    dict with columns {}
    set net [lmap p $imp n $imn {expr {$p - $n}}]
    set through [lmap p $imp n $imn {expr {min($p, $n)}}]
    set output [lmap i $net l $il {expr {$i + $l}}]
    set mean_output [time_mean $time $output $t1 $t2]
    set ideal [lmap i $output {expr {$i - $mean_output}}]

    set class_b [time_mean $time [class_b_power $vdd_chip $vout $vss $net] $t1 $t2]
    set swing [time_mean $time [class_b_power $vdd_chip $vout $vss $ideal] $t1 $t2]
    set through_power [time_mean $time [lmap a $vdd_chip g $vss i $through {expr {($a - $g) * $i}}] $t1 $t2]

    # Crossovers
    set currents {}
    set first [expr {[find_index $time $t1] + 1}]
    set last [find_index $time $t2]
    for {set k $first} {$k <= $last} {incr k} {
        set a [lindex $net $k-1]
        set b [lindex $net $k]
        if {($a < 0) != ($b < 0)} {
            set fraction [expr {$a / ($a - $b)}]
            set pair_a [expr {0.5 * ([lindex $imp $k-1] + [lindex $imn $k-1])}]
            set pair_b [expr {0.5 * ([lindex $imp $k] + [lindex $imn $k])}]
            lappend currents [expr {$pair_a + $fraction * ($pair_b - $pair_a)}]
        }
    }
    set crossover -1.0
    if {[llength $currents] > 0} {
        set crossover [expr {[tcl::mathop::+ {*}$currents] / [llength $currents]}]
    }

    return [dict create swing $swing ripple [expr {$class_b - $swing}] through $through_power \
        through_current [time_mean $time $through $t1 $t2] crossover_current $crossover \
        crossings [llength $currents]]
}

# TRACKING ERROR

proc measure::residual_rms {output reference gain} {
    set count [llength $output]
    set sum 0.0
    set square_sum 0.0
    foreach out $output ref $reference {
        set difference [expr {$out - $gain * $ref}]
        set sum [expr {$sum + $difference}]
        set square_sum [expr {$square_sum + $difference * $difference}]
    }
    set mean [expr {$sum / $count}]
    return [expr {sqrt(max(0.0, $square_sum / $count - $mean * $mean))}]
}

# Best-delay rms of vout(t) - gain * vref(t - d)
proc measure::tracking_error {times vout vref t1 t2 {gain 2.0} {max_delay 300e-9} {step 0.5e-9}} {
    check_window $times [expr {$t1 - $max_delay}] $t2
    set count [expr {max(2, int(round(($t2 - $t1) / $step)))}]
    set step [expr {($t2 - $t1) / $count}]
    set shifts [expr {int(ceil($max_delay / $step))}]

    set grid {}
    for {set k 0} {$k < $count} {incr k} {
        lappend grid [expr {$t1 + ($k + 0.5) * $step}]
    }
    set output [sample $times $vout $grid]

    # Coarse search on whole grid steps
    # The reference grid reaches back by the longest delay, so a delay of j
    # steps is an index shift of j and needs no interpolation.
    set reference_grid {}
    for {set k [expr {-$shifts}]} {$k < $count} {incr k} {
        lappend reference_grid [expr {max([lindex $times 0], $t1 + ($k + 0.5) * $step)}]
    }
    set reference [sample $times $vref $reference_grid]
    set best_shift 0
    set best_rms Inf
    for {set j 0} {$j <= $shifts} {incr j} {
        if {$j * $step > $max_delay} {
            break
        }
        set start [expr {$shifts - $j}]
        set rms [residual_rms $output [lrange $reference $start [expr {$start + $count - 1}]] $gain]
        if {$rms < $best_rms} {
            set best_rms $rms
            set best_shift $j
        }
    }

    # Golden-section refinement
    set low [expr {max(0.0, ($best_shift - 1) * $step)}]
    set high [expr {min($max_delay, ($best_shift + 1) * $step)}]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a [expr {$high - $ratio * ($high - $low)}]
    set b [expr {$low + $ratio * ($high - $low)}]
    set rms_a [shifted_rms $times $vref $grid $output $gain $a]
    set rms_b [shifted_rms $times $vref $grid $output $gain $b]
    for {set iteration 0} {$iteration < 60 && $high - $low > 1e-12} {incr iteration} {
        if {$rms_a < $rms_b} {
            set high $b
            set b $a
            set rms_b $rms_a
            set a [expr {$high - $ratio * ($high - $low)}]
            set rms_a [shifted_rms $times $vref $grid $output $gain $a]
        } else {
            set low $a
            set a $b
            set rms_a $rms_b
            set b [expr {$low + $ratio * ($high - $low)}]
            set rms_b [shifted_rms $times $vref $grid $output $gain $b]
        }
    }
    set delay [expr {0.5 * ($low + $high)}]
    set rms [shifted_rms $times $vref $grid $output $gain $delay]
    if {$best_rms < $rms} {
        return [list $best_rms [expr {$best_shift * $step}]]
    }
    return [list $rms $delay]
}

proc measure::shifted_rms {times vref grid output gain delay} {
    set queries [lmap time $grid {expr {$time - $delay}}]
    return [residual_rms $output [sample $times $vref $queries] $gain]
}

# EDGES AND RIPPLE

# Rising crossings, interpolated
proc measure::rising_edges {times values threshold {t1 -Inf} {t2 Inf}} {
    set edges {}
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne "" && $previous_value < $threshold && $value >= $threshold} {
            set edge [expr {$previous_time + ($threshold - $previous_value)
                            * ($time - $previous_time) / ($value - $previous_value)}]
            if {$edge >= $t1 && $edge <= $t2} {
                lappend edges $edge
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return $edges
}

# Zero below three edges
proc measure::edge_frequency {edges} {
    set count [llength $edges]
    if {$count < 3} {
        return 0.0
    }
    return [expr {($count - 1) / ([lindex $edges end] - [lindex $edges 0])}]
}

# Mean swing over whole cycles
proc measure::ripple {times values edges} {
    if {[llength $edges] < 2} {
        error "ripple needs two edges for one whole cycle, got [llength $edges]"
    }
    set total 0.0
    foreach start [lrange $edges 0 end-1] stop [lrange $edges 1 end] {
        set high [value_at $times $values $start]
        set low $high
        set closing [value_at $times $values $stop]
        set high [expr {max($high, $closing)}]
        set low [expr {min($low, $closing)}]
        set k [expr {[find_index $times $start] + 1}]
        while {$k < [llength $times] && [lindex $times $k] < $stop} {
            set value [lindex $values $k]
            set high [expr {max($high, $value)}]
            set low [expr {min($low, $value)}]
            incr k
        }
        set total [expr {$total + $high - $low}]
    }
    return [expr {$total / ([llength $edges] - 1)}]
}

# PEAKS AND STRESS

# Largest value inside the window, edges interpolated
proc measure::peak {times values t1 t2} {
    check_window $times $t1 $t2
    set peak [expr {max([value_at $times $values $t1], [value_at $times $values $t2])}]
    foreach time $times value $values {
        if {$time > $t1 && $time < $t2 && $value > $peak} {
            set peak $value
        }
    }
    return $peak
}

# Largest magnitude inside the window
proc measure::peak_magnitude {times values t1 t2} {
    set magnitudes [lmap value $values {expr {abs($value)}}]
    return [peak $times $magnitudes $t1 $t2]
}

# Largest |a - b| over every sample
proc measure::largest_difference {a b} {
    if {[llength $a] != [llength $b] || [llength $a] == 0} {
        error "largest_difference needs two columns of one length, got [llength $a] and [llength $b]"
    }
    set largest 0.0
    foreach x $a y $b {
        set largest [expr {max($largest, abs($x - $y))}]
    }
    return $largest
}

# Worst of several terminal pairs, each a list of two column names
proc measure::worst_pair {columns pairs} {
    set worst 0.0
    foreach pair $pairs {
        lassign $pair first second
        set worst [expr {max($worst, [largest_difference [dict get $columns $first] [dict get $columns $second]])}]
    }
    return $worst
}

# Switch and driver stress from node voltages
# Columns: pvdd pgnd lx pgate ngate pdrive ndrive. Returns the largest |VDS|, |VGS|
# and |VGD|.
proc measure::switch_stress {columns} {
    variable stress_pairs
    return [lmap kind {drain_source gate_source gate_drain} {
        worst_pair $columns [dict get $stress_pairs $kind]
    }]
}

# Part of one step, as fractions from 0 to 1, where a value linear from a to b is
# above zero
proc measure::positive_part {a b} {
    if {$a > 0 && $b > 0} {
        return {0.0 1.0}
    }
    if {$a > 0} {
        return [list 0.0 [expr {$a / ($a - $b)}]]
    }
    if {$b > 0} {
        return [list [expr {$a / ($a - $b)}] 1.0]
    }
    return {}
}

# Total length of a list of {start stop} intervals, overlaps counted once
proc measure::union_length {intervals} {
    set total 0.0
    set reach -Inf
    foreach interval [lsort -real -index 0 $intervals] {
        lassign $interval start stop
        if {$start >= $reach} {
            set total [expr {$total + $stop - $start}]
            set reach $stop
        } elseif {$stop > $reach} {
            set total [expr {$total + $stop - $reach}]
            set reach $stop
        }
    }
    return $total
}

# Time within [t1, t2] during which any of the pairs exceeds the die's supply
# pvdd - pgnd by more than the margin
# Every column is linear between samples, and so is each signed difference less the
# supply, so the crossings on each step are exact. The two signs of one pair never
# exceed together.
proc measure::time_above_supply {columns pairs t1 t2} {
    variable stress_margin
    set times [dict get $columns time]
    check_window $times $t1 $t2
    set limit [lmap high [dict get $columns pvdd] low [dict get $columns pgnd] {
        expr {$high - $low + $stress_margin}
    }]
    set excesses {}
    foreach pair $pairs {
        lassign $pair first second
        set a_values [dict get $columns $first]
        set b_values [dict get $columns $second]
        lappend excesses [lmap a $a_values b $b_values s $limit {expr {$a - $b - $s}}] \
            [lmap a $a_values b $b_values s $limit {expr {$b - $a - $s}}]
    }

    set total 0.0
    set last [expr {min([find_index $times $t2], [llength $times] - 2)}]
    for {set k [find_index $times $t1]} {$k <= $last} {incr k} {
        set ta [lindex $times $k]
        set tb [lindex $times $k+1]
        set start [expr {max($ta, $t1)}]
        set stop [expr {min($tb, $t2)}]
        set intervals {}
        foreach excess $excesses {
            set a [lindex $excess $k]
            set b [lindex $excess $k+1]
            if {$a <= 0 && $b <= 0} {
                continue
            }
            lassign [positive_part $a $b] from to
            set from [expr {max($start, $ta + $from * ($tb - $ta))}]
            set to [expr {min($stop, $ta + $to * ($tb - $ta))}]
            if {$to > $from} {
                lappend intervals [list $from $to]
            }
        }
        set total [expr {$total + [union_length $intervals]}]
    }
    return $total
}

# Time above the die's supply per switching cycle for each kind of pair, in seconds
# The cycles are the rising LX edges through half the supply within [t1, t2]. Returns
# a dict of drain_source, gate_source, gate_drain and edges.
proc measure::stress_above {columns t1 t2} {
    variable number_pattern
    variable stress_pairs
    set names [lsort -unique [concat time pvdd pgnd lx {*}[join [dict values $stress_pairs]]]]
    foreach name $names {
        if {![dict exists $columns $name]} {
            error "stress_above needs column $name"
        }
        set column [dict get $columns $name]
        if {[llength $column] != [llength [dict get $columns time]]} {
            error "column $name has [llength $column] values, time has [llength [dict get $columns time]]"
        }
        foreach value $column {
            if {![regexp $number_pattern $value]} {
                error "column $name has a non-numeric value '$value'"
            }
        }
    }

    set times [dict get $columns time]
    check_window $times $t1 $t2
    set above_middle [lmap lx [dict get $columns lx] high [dict get $columns pvdd] low [dict get $columns pgnd] {
        expr {$lx - 0.5 * ($high + $low)}
    }]
    set edges [llength [rising_edges $times $above_middle 0.0 $t1 $t2]]
    if {$edges == 0} {
        return -code error -errorcode {MEASURE NO_EDGE} "no rising LX edge between $t1 s and $t2 s"
    }

    set result [dict create edges $edges]
    dict for {kind pairs} $stress_pairs {
        dict set result $kind [expr {[time_above_supply $columns $pairs $t1 $t2] / $edges}]
    }
    return $result
}

# EDGE COUNTER

proc measure::edges_between {edges t1 t2} {
    set inside {}
    foreach edge $edges {
        if {$edge > $t1 && $edge <= $t2} {
            lappend inside $edge
        }
    }
    return $inside
}

# Counter window from the first rise of DONE after t1
# DONE rises output_delay after the window's last clock edge. An edge reaches the count
# two clock edges after the first one that samples it, so the counted edges lie between
# the window's first clock edge and the clock edge two periods before its last.
# Returns the first rise of DONE and the limits of the counted edges.
proc measure::counter_window {times done clock_period window_cycles output_delay t1} {
    set rises [rising_edges $times $done 0.5 $t1]
    if {[llength $rises] == 0} {
        error "DONE never rises after $t1 s"
    }
    set done_time [lindex $rises 0]
    set last_sample [expr {$done_time - $output_delay}]
    set first_sample [expr {$last_sample - ($window_cycles - 1) * $clock_period}]
    if {$first_sample < $t1} {
        error "the counter window starts at $first_sample s, before $t1 s"
    }
    return [list $done_time $first_sample [expr {$last_sample - 2 * $clock_period}]]
}

# Count latched at DONE against the LX edges in the same window
proc measure::counter_agreement {times vlx threshold count done clock_period window_cycles output_delay t1} {
    lassign [counter_window $times $done $clock_period $window_cycles $output_delay $t1] \
        done_time window_start window_stop
    set latched [value_at $times $count [expr {$done_time + $clock_period / 2}]]
    if {abs($latched - round($latched)) > 0.1} {
        error "COUNT reads $latched at DONE, not a whole number"
    }
    set latched [expr {round($latched)}]
    set edges [edges_between [rising_edges $times $vlx $threshold $t1] $window_start $window_stop]
    return [dict create count $latched lx_edges [llength $edges] \
        error [expr {abs($latched - [llength $edges])}] window_start $window_start window_stop $window_stop]
}

# STEP RESPONSE

proc measure::check_samples {times values} {
    variable number_pattern
    if {[llength $times] != [llength $values]} {
        error "[llength $times] times and [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "[llength $times] samples, at least 2 are needed"
    }
    foreach name {time value} column [list $times $values] {
        foreach entry $column {
            if {![regexp $number_pattern $entry]} {
                error "non-numeric $name '$entry'"
            }
        }
    }
    set previous {}
    foreach time $times {
        if {$previous ne "" && !($time > $previous)} {
            error "time does not increase ($previous then $time)"
        }
        set previous $time
    }
}

proc measure::count_between {times t1 t2} {
    set count 0
    foreach time $times {
        if {$time >= $t1 && $time <= $t2} {
            incr count
        }
    }
    return $count
}

# Time mean over a span that must hold enough samples to be a level
proc measure::span_level {times values t1 t2 name min_samples} {
    set count [count_between $times $t1 $t2]
    if {$count < $min_samples} {
        error "the $name span \[$t1, $t2\] holds $count samples, at least $min_samples are needed"
    }
    return [time_mean $times $values $t1 $t2]
}

# Slope, overshoot and settling of one large step at t_step. The levels are time
# means over the span before t_step and the span before t_end.
proc measure::step_response {times values t_step t_end args} {
    variable number_pattern
    set options [parse_options $args {-before 50e-9 -after 100e-9 -band 0.016 -min_step 0.1
        -min_samples 5 -direction 0}]
    foreach name {before after band min_step min_samples direction} {
        set $name [dict get $options -$name]
    }
    foreach name {t_step t_end before after band min_step} {
        if {![regexp $number_pattern [set $name]]} {
            error "$name must be a number, got '[set $name]'"
        }
    }
    if {!($before > 0 && $after > 0 && $band > 0 && $min_step > 0)} {
        error "before, after, band and min_step must be positive"
    }
    if {![string is entier -strict $min_samples] || $min_samples < 2} {
        error "min_samples must be an integer of at least 2, got '$min_samples'"
    }
    if {$direction ni {0 1 -1}} {
        error "direction must be 1 for rising, -1 for falling or 0 for either, got '$direction'"
    }
    check_samples $times $values
    set settled_by [expr {$t_end - $after}]
    if {!($t_step < $settled_by)} {
        error "the step at $t_step s leaves no time before the final span from $settled_by s"
    }
    check_window $times [expr {$t_step - $before}] $t_end

    # LEVELS
    set initial [span_level $times $values [expr {$t_step - $before}] $t_step initial $min_samples]
    set final [span_level $times $values $settled_by $t_end final $min_samples]
    set step [expr {$final - $initial}]
    set sign [expr {$step > 0 ? 1 : -1}]
    if {abs($step) < $min_step} {
        error "the output moves by [format %.4g $step] V, less than the smallest step of $min_step V"
    }
    if {$direction != 0 && $sign != $direction} {
        error "the output [expr {$sign > 0 ? "rises" : "falls"}] by [format %.4g [expr {abs($step)}]] V\
            where a [expr {$direction > 0 ? "rising" : "falling"}] step is expected"
    }

    # Points from t_step to t_end, and their part of the step
    set point_times [list $t_step]
    set point_values [list [value_at $times $values $t_step]]
    for {set k [expr {[find_index $times $t_step] + 1}]} {$k < [llength $times]} {incr k} {
        if {[lindex $times $k] >= $t_end} {
            break
        }
        lappend point_times [lindex $times $k]
        lappend point_values [lindex $values $k]
    }
    lappend point_times $t_end
    lappend point_values [value_at $times $values $t_end]
    set fractions [lmap value $point_values {expr {($value - $initial) / $step}}]

    # CROSSINGS
    foreach {name level} {t20 0.2 t80 0.8} {
        set percent [expr {round(100 * $level)}]
        if {[lindex $fractions 0] >= $level} {
            error "no $percent% crossing after t_step, the output is already at\
                [format %.1f [expr {100 * [lindex $fractions 0]}]]% of the step there"
        }
        set $name {}
        for {set k 1} {$k < [llength $fractions]} {incr k} {
            set fb [lindex $fractions $k]
            if {$fb >= $level} {
                set fa [lindex $fractions $k-1]
                set ta [lindex $point_times $k-1]
                set $name [expr {$ta + ($level - $fa) * ([lindex $point_times $k] - $ta) / ($fb - $fa)}]
                break
            }
        }
        if {[set $name] eq ""} {
            error "no $percent% crossing between t_step and t_end"
        }
    }
    set slope [expr {0.6 * abs($step) / ($t80 - $t20)}]

    # OVERSHOOT
    set excess 0.0
    foreach time $point_times fraction $fractions {
        if {$time > $t80} {
            set excess [expr {max($excess, $fraction - 1.0)}]
        }
    }

    # SETTLING
    # The last exit from the band is interpolated on the side where the output
    # was outside it.
    set settle_time $t_step
    set last [expr {[llength $point_values] - 1}]
    for {set k $last} {$k >= 0} {incr k -1} {
        set deviation [expr {[lindex $point_values $k] - $final}]
        if {abs($deviation) > $band} {
            if {$k == $last} {
                set settle_time $t_end
            } else {
                set next [expr {[lindex $point_values $k+1] - $final}]
                set edge [expr {$deviation > 0 ? $band : -$band}]
                set ta [lindex $point_times $k]
                set settle_time [expr {$ta + ($deviation - $edge) / ($deviation - $next)
                                       * ([lindex $point_times $k+1] - $ta)}]
            }
            break
        }
    }
    if {$settle_time > $settled_by} {
        error "the output is outside the $band V band around [format %.4f $final] V until\
            [format %.4g $settle_time] s, after the final span starts at [format %.4g $settled_by] s"
    }

    return [dict create slope_v_per_s $slope direction $sign overshoot_pct [expr {100.0 * $excess}] \
        settle_s [expr {$settle_time - $t_step}] initial $initial final $final t20 $t20 t80 $t80]
}

# SMALL STEP ON A RAMP
# Overshoot of a small step at t_step whose response settles between t_settle and
# t_end. The levels are time means over the span before t_step and over
# [t_settle, t_end], and the extreme is searched from t_step to t_settle in the
# step's own direction. The result is in percent of the step and never negative.
proc measure::small_step_overshoot {times values t_step t_settle t_end args} {
    variable number_pattern
    set options [parse_options $args {-before 20e-9 -min_step 1e-3 -min_samples 5}]
    foreach name {before min_step min_samples} {
        set $name [dict get $options -$name]
    }
    foreach name {t_step t_settle t_end before min_step} {
        if {![regexp $number_pattern [set $name]]} {
            error "$name must be a number, got '[set $name]'"
        }
    }
    if {!($before > 0 && $min_step > 0)} {
        error "before and min_step must be positive"
    }
    if {!($t_step < $t_settle && $t_settle < $t_end)} {
        error "times must increase: step $t_step, settle $t_settle, end $t_end"
    }
    check_samples $times $values
    check_window $times [expr {$t_step - $before}] $t_end

    set initial [span_level $times $values [expr {$t_step - $before}] $t_step initial $min_samples]
    set final [span_level $times $values $t_settle $t_end final $min_samples]
    set step [expr {$final - $initial}]
    if {abs($step) < $min_step} {
        error "the step is [format %.4g $step], less than $min_step"
    }
    set sign [expr {$step > 0 ? 1.0 : -1.0}]
    set signed [lmap value $values {expr {$sign * $value}}]
    set extreme [expr {$sign * [peak $times $signed $t_step $t_settle]}]
    set overshoot [expr {max(0.0, 100.0 * ($extreme - $final) / $step)}]
    return [dict create overshoot_pct $overshoot step $step initial $initial final $final \
        extreme $extreme]
}

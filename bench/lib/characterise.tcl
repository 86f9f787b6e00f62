package require Tcl 8.6

source [file join [file dirname [info script]] measure.tcl]

namespace eval characterise {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable pi [expr {acos(-1)}]
    variable inductance 10e-6
    variable coil_resistance 0.25
    variable output_level 1.6
    variable fit_frequency 5e6          ;# pole pair fitted where the 5 MHz envelope lives
    variable inductance_frequency 3e6   ;# L_eff as the output_inductance row takes it
    variable failing_delay_ns 1000
    variable power_frequency 2e6        ;# the power deck's SW rate
    variable power_tolerance_pct 10     ;# model against power deck on the stage loss
    variable step_times {100e-9 700e-9 1.3e-6}   ;# the large deck's rise, fall and end
    variable coil_times {300e-9 900e-9 1.3e-6}   ;# its coil-current step and return
    variable current_band 2e-3          ;# settling band of i_lin on the large deck's steps
    variable current_step 10e-3         ;# smallest swing of i_lin through crossover
    variable ramp_slopes {2.5e6 5e6 10e6 15e6 25e6}   ;# output V/s
    variable ramp_range {0.8 2.4}
    variable ramp_start 100e-9
    variable ramp_lead 150e-9           ;# from the ramp's start to its target's crossing
    variable ramp_hold 100e-9
    variable boost_knee 10e-3
    variable pa_resistance 50.0
    variable pa_capacitance 100e-12
}

# COMPLEX ARITHMETIC
# A complex number is a list {re im}.

proc characterise::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc characterise::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    if {$denominator == 0} {
        return -code error "division by a complex zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $denominator}] \
                 [expr {($ai * $br - $ar * $bi) / $denominator}]]
}

proc characterise::cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

# PA load, 50 ohm || 100 pF
proc characterise::load_impedance {frequency {resistance 50.0} {capacitance 100e-12}} {
    variable pi
    set omega_rc [expr {2 * $pi * $frequency * $resistance * $capacitance}]
    return [cdiv [list $resistance 0.0] [list 1.0 $omega_rc]]
}

# POLE PAIR
# The stage's own response H_int = H (Z_L + Z_out) / Z_L, normalised to its DC gain,
# gives 1 / H = 1 - (f / f0)^2 + j f / (f0 q) at one frequency.
proc characterise::pole_pair {frequency response impedance dc_gain} {
    set load [load_impedance $frequency]
    set internal [cmul $response [cdiv [cadd $load $impedance] $load]]
    set normalised [cdiv $internal [list $dc_gain 0.0]]
    lassign [cdiv {1.0 0.0} $normalised] real imaginary
    if {$real >= 1.0 || $imaginary <= 0.0} {
        return -code error [format "no pole pair fits 1/H = %.4f%+.4fj at %.3g Hz" \
            $real $imaginary $frequency]
    }
    set f0 [expr {$frequency / sqrt(1.0 - $real)}]
    set q [expr {$frequency / ($f0 * $imaginary)}]
    return [list $f0 $q]
}

# CLASS AB
# The pMOS output current for an output current i under the geometric-mean law
# i_p i_n = ib^2.
proc characterise::pmos_current {current bias} {
    return [expr {$current / 2.0 + sqrt($current * $current / 4.0 + $bias * $bias)}]
}

# The stage's supply current is a fixed part plus the pMOS current. Its drop from
# the idle point to a sinking point fixes the bias, found by bisection.
proc characterise::class_ab_bias {idle_current idle_supply sink_current sink_supply} {
    if {$sink_current >= $idle_current} {
        return -code error "the sinking point ($sink_current A) is not below the idle point ($idle_current A)"
    }
    set drop [expr {$idle_supply - $sink_supply}]
    set low 1e-7
    set high 0.1
    set residual_low [expr {[pmos_current $idle_current $low] - [pmos_current $sink_current $low] - $drop}]
    set residual_high [expr {[pmos_current $idle_current $high] - [pmos_current $sink_current $high] - $drop}]
    if {$residual_low * $residual_high > 0} {
        return -code error [format "no class-AB bias explains a supply drop of %.4g A" $drop]
    }
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set residual [expr {[pmos_current $idle_current $middle] - [pmos_current $sink_current $middle] - $drop}]
        if {$residual * $residual_low > 0} {
            set low $middle
            set residual_low $residual
        } else {
            set high $middle
        }
    }
    set bias [expr {($low + $high) / 2.0}]
    set fixed [expr {$idle_supply - [pmos_current $idle_current $bias]}]
    return [list $bias $fixed]
}

# LOOP DELAY
# Each overshoot of the ripple is the coil's slope during its own edge's delay: the
# top one rises at (VDD - VOUT) / L until LX falls, the bottom one falls at VOUT / L
# until LX rises. The model's single delay gives the same sum.
proc characterise::effective_delay {rise_delay fall_delay supply {output {}}} {
    variable output_level
    if {$output eq ""} {
        set output $output_level
    }
    return [expr {(($supply - $output) * $fall_delay + $output * $rise_delay) / $supply}]
}

# STATIC STAGE
# Supply powers in W with LX at the output level, at VDD and at VSS. Beyond the
# output level, which the quiescent current holds, each is a current in A.
proc characterise::static_currents {output high low supply} {
    if {$supply <= 0} {
        return -code error "no static current at a supply of $supply V"
    }
    return [list [expr {($high - $output) / $supply}] [expr {($low - $output) / $supply}]]
}

# The stage's static power over a cycle, LX at VDD for the duty
proc characterise::static_power {duty high low} {
    if {$duty < 0 || $duty > 1} {
        return -code error "duty $duty is not between 0 and 1"
    }
    return [expr {$duty * $high + (1.0 - $duty) * $low}]
}

# SWITCHING ENERGY
# The stage's loss less its static power and the conduction in each switch for its
# share of the cycle, for each cycle
proc characterise::switch_energy {loss static square ron_p ron_n duty frequency} {
    if {$duty < 0 || $duty > 1} {
        return -code error "duty $duty is not between 0 and 1"
    }
    set conduction [expr {$square * ($duty * $ron_p + (1.0 - $duty) * $ron_n)}]
    return [expr {max(0.0, ($loss - $static - $conduction) / $frequency)}]
}

# STAGE LOSS CHECK
# The model runs at the power deck's duty and rate when its ripple is
# D (1 - D) VDD / (L f).
proc characterise::check_ripple {duty supply frequency} {
    variable inductance
    if {$duty <= 0 || $duty >= 1 || $frequency <= 0} {
        return -code error "no ripple for a duty of $duty at $frequency Hz"
    }
    return [expr {$duty * (1.0 - $duty) * $supply / ($inductance * $frequency)}]
}

# The gap in percent of the deck's loss
proc characterise::loss_gap {model deck} {
    if {![string is double -strict $model] || ![string is double -strict $deck] || $deck <= 0} {
        return -code error "no loss gap between model $model and deck $deck"
    }
    return [expr {($model - $deck) / $deck * 100.0}]
}

# A figure printed as nan or inf is garbled.
proc characterise::required_figures {figures names source} {
    foreach name $names {
        if {![dict exists $figures $name]} {
            return -code error "$source printed no $name"
        }
        set value [dict get $figures $name]
        if {[catch {expr {abs(double($value)) < Inf}} finite] || !$finite} {
            return -code error "$source printed $name = $value"
        }
    }
}

proc characterise::check_gap {gap} {
    variable power_tolerance_pct
    if {![string is double -strict $gap] || abs($gap) > $power_tolerance_pct} {
        return -code error "a stage loss gap of $gap% is beyond $power_tolerance_pct%"
    }
    return $gap
}

# POWER STAGE
# From the figures of the power and static decks
proc characterise::power_parameters {power static supply} {
    variable power_frequency
    required_figures $power {ron_p_ohm ron_n_ohm stage_loss_mw coil_square_a2 coil_mean_a lx_duty
        vout_v} power.spice
    required_figures $static {static_output_mw static_high_mw static_low_mw lx_high_v lx_low_v} \
        static.spice
    dict with power {}
    if {$ron_p_ohm <= 0 || $ron_n_ohm <= 0 || $stage_loss_mw <= 0 || $coil_mean_a <= 0
            || $coil_square_a2 <= $coil_mean_a * $coil_mean_a || $lx_duty <= 0 || $lx_duty >= 1
            || $vout_v <= 0 || $vout_v >= $supply} {
        return -code error "power: Ron $ron_p_ohm and $ron_n_ohm ohm, loss $stage_loss_mw mW,\
            coil current $coil_mean_a A mean and $coil_square_a2 A2 mean square,\
            LX duty $lx_duty, output $vout_v V"
    }
    dict with static {}
    if {$static_output_mw < 0 || $static_high_mw < 0 || $static_low_mw < 0
            || $lx_high_v < 0.9 * $supply || $lx_low_v > 0.1 * $supply} {
        return -code error "static: $static_output_mw, $static_high_mw and $static_low_mw mW\
            with LX at 1.6 V, $lx_high_v V and $lx_low_v V"
    }

    set output [expr {$static_output_mw * 1e-3}]
    set high [expr {$static_high_mw * 1e-3}]
    set low [expr {$static_low_mw * 1e-3}]
    lassign [static_currents $output $high $low $supply] i_static_high i_static_low
    set energy [switch_energy [expr {$stage_loss_mw * 1e-3}] [static_power $lx_duty $high $low] \
        $coil_square_a2 $ron_p_ohm $ron_n_ohm $lx_duty $power_frequency]
    return [dict create ron_p $ron_p_ohm ron_n $ron_n_ohm e_switch $energy \
        i_static_high $i_static_high i_static_low $i_static_low \
        power_deck [dict create stage_loss_mw $stage_loss_mw static_output_mw $static_output_mw \
            lx_duty $lx_duty vout_v $vout_v]]
}

# SLEW THROUGH CROSSOVER
# One step of the large deck: the output's 20 to 80% slope, and the rate of i_lin
# over the 20 to 80% span of its own swing. i_lin must change sign in the step's
# direction, from sinking to sourcing on a rise and back on a fall.
proc characterise::crossover_step {times vout ilin t_step t_end direction} {
    variable current_band
    variable current_step
    set voltage [measure::step_response $times $vout $t_step $t_end -direction $direction]
    set current [measure::step_response $times $ilin $t_step $t_end -direction $direction \
        -min_step $current_step -band $current_band]
    set before [dict get $current initial]
    set after [dict get $current final]
    if {!($direction * $before < 0 && $direction * $after > 0)} {
        return -code error [format "no crossover: i_lin goes from %.2f to %.2f mA" \
            [expr {$before * 1e3}] [expr {$after * 1e3}]]
    }
    set slope [dict get $voltage slope_v_per_s]
    set rate [dict get $current slope_v_per_s]
    if {!($slope > 0 && $slope < Inf && $rate > 0 && $rate < Inf)} {
        return -code error "a slope of $slope V/s and a current rate of $rate A/s"
    }
    return [dict create slope $slope current_rate $rate]
}

# The PA copy gives the full-drive slopes, which bound the main path's, and the small
# copy those of a 0.2 V step as a check. The coil copy's i_lin rate is a record. The
# stage has no current limit of its own if it follows a 1 ns coil step far faster than
# any slope asks of it.
proc characterise::large_parameters {figures table} {
    variable step_times
    variable coil_times
    variable current_band
    variable current_step
    required_figures $figures {top_v bottom_v rail_v} large.spice
    dict with figures {}
    if {!($bottom_v >= 0 && $bottom_v < $top_v && $top_v <= $rail_v)} {
        return -code error "large: rail outputs of $bottom_v and $top_v V against a $rail_v V supply"
    }
    set data [measure::read_data $table {vout_pa ilin_pa vout_small ilin_coil}]
    set times [dict get $data time]

    lassign $step_times rise fall stop
    set steps [dict create]
    foreach {name direction t_step t_end} [list up 1 $rise $fall down -1 $fall $stop] {
        if {[catch {crossover_step $times [dict get $data vout_pa] [dict get $data ilin_pa] \
                $t_step $t_end $direction} result]} {
            return -code error "large: PA copy, $name step: $result"
        }
        dict set steps pa $name $result
        if {[catch {measure::step_response $times [dict get $data vout_small] $t_step $t_end \
                -direction $direction} result]} {
            return -code error "large: small copy, $name step: $result"
        }
        dict set steps small $name [dict get $result slope_v_per_s]
    }

    lassign $coil_times rise fall stop
    foreach {name direction t_step t_end} [list up 1 $rise $fall down -1 $fall $stop] {
        if {[catch {measure::step_response $times [dict get $data ilin_coil] $t_step $t_end \
                -direction $direction -min_step $current_step -band $current_band} result]} {
            return -code error "large: coil copy, $name step: $result"
        }
        dict set steps coil $name [dict get $result slope_v_per_s]
    }

    return [dict create \
        full_slew_up [dict get $steps pa up slope] full_slew_down [dict get $steps pa down slope] \
        headroom_p [expr {max(0.0, $rail_v - $top_v)}] headroom_n [expr {max(0.0, $bottom_v)}] \
        large_deck [dict create \
            slew_large_up_v_per_us [expr {[dict get $steps pa up slope] * 1e-6}] \
            slew_large_down_v_per_us [expr {[dict get $steps pa down slope] * 1e-6}] \
            slew_small_up_v_per_us [expr {[dict get $steps small up] * 1e-6}] \
            slew_small_down_v_per_us [expr {[dict get $steps small down] * 1e-6}] \
            current_pa_up_ma_per_us [expr {[dict get $steps pa up current_rate] * 1e-3}] \
            current_pa_down_ma_per_us [expr {[dict get $steps pa down current_rate] * 1e-3}] \
            current_coil_up_ma_per_us [expr {[dict get $steps coil up] * 1e-3}] \
            current_coil_down_ma_per_us [expr {[dict get $steps coil down] * 1e-3}]]]
}

# RAMPS
# Every copy starts its output ramp ramp_lead before the target passes 1.6 V, or at
# the range's end if that comes first, and runs as far past it. The falling ramp
# starts from where the rising one stopped, once every copy has stopped.
proc characterise::ramp_plan {} {
    variable ramp_slopes
    variable ramp_range
    variable ramp_start
    variable ramp_lead
    variable ramp_hold
    variable output_level
    lassign $ramp_range bottom top
    set longest 0.0
    set ramps {}
    foreach slope $ramp_slopes {
        set low [expr {max($bottom, $output_level - $slope * $ramp_lead)}]
        set high [expr {min($top, $output_level + $slope * $ramp_lead)}]
        set duration [expr {($high - $low) / $slope}]
        set longest [expr {max($longest, $duration)}]
        lappend ramps [dict create slope $slope low $low high $high duration $duration]
    }
    set fall [expr {$ramp_start + $longest + $ramp_hold}]
    set stop [expr {$fall + $longest}]
    return [dict create rise $ramp_start fall $fall stop $stop ramps $ramps]
}

# 2.5e6 V/s reads 2p5, as a figure name can hold it
proc characterise::ramp_label {slope} {
    return [string map {. p} [format %g [expr {$slope * 1e-6}]]]
}

# Sources, saved vectors and table columns of the ramp copies, for both ramp decks.
# The reference is half the output.
proc characterise::ramp_substitutions {plan} {
    set rise [dict get $plan rise]
    set fall [dict get $plan fall]
    set sources {}
    set saves {}
    set columns {}
    set names {}
    set index 0
    foreach ramp [dict get $plan ramps] {
        incr index
        dict with ramp {}
        set points [list 0 [expr {$low / 2}] $rise [expr {$low / 2}] [expr {$rise + $duration}] \
            [expr {$high / 2}] $fall [expr {$high / 2}] [expr {$fall + $duration}] [expr {$low / 2}]]
        lappend sources [format "Vref_%d ref_%d 0 dc %.6g pwl(%s)" $index $index [expr {$low / 2}] \
            [join [lmap point $points {format %.6g $point}]]]
        lappend sources "Xramp_$index ref_$index out_$index vdd ramp_copy"
        lappend saves "v(ref_$index) v(out_$index)"
        lappend columns "let ref_$index = v(ref_$index)" "let vout_$index = v(out_$index)"
        lappend names ref_$index vout_$index
    }
    return [list @RAMP_SOURCES@ [join $sources \n] @RAMP_SAVES@ [join $saves] \
        @RAMP_COLUMNS@ [join $columns \n] @RAMP_NAMES@ [join $names] \
        @STOP@ [format %.6g [dict get $plan stop]]]
}

# Lag of the output behind twice the reference, taken where the output first passes
# the level in the ramp's direction inside [t1, t2]
proc characterise::ramp_lag {times reference output t1 t2 direction {level 1.6}} {
    set first [measure::find_index $times $t1]
    if {$direction * ([lindex $output $first] - $level) >= 0} {
        return -code error [format "the output is already at %.4f V when the ramp starts" \
            [lindex $output $first]]
    }
    set count [llength $times]
    for {set k [expr {$first + 1}]} {$k < $count && [lindex $times $k] <= $t2} {incr k} {
        set va [lindex $output $k-1]
        set vb [lindex $output $k]
        if {$direction * ($vb - $level) >= 0 && $direction * ($va - $level) < 0} {
            set ta [lindex $times $k-1]
            set time [expr {$ta + ($level - $va) / ($vb - $va) * ([lindex $times $k] - $ta)}]
            set target [expr {2.0 * [measure::value_at $times $reference $time]}]
            return [expr {$direction * ($target - $level)}]
        }
    }
    return -code error [format "the output never passes %.2f V %s between %.4g and %.4g s" \
        $level [expr {$direction > 0 ? "rising" : "falling"}] $t1 $t2]
}

# Lags of every copy in each direction, in the plan's order of slopes. A lag must be
# positive, inside the range, and grow with the slope.
proc characterise::ramp_lags {table plan source} {
    variable ramp_range
    set count [llength [dict get $plan ramps]]
    set names {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend names ref_$index vout_$index
    }
    set data [measure::read_data $table $names]
    set times [dict get $data time]
    set windows [list up 1 [dict get $plan rise] [dict get $plan fall] \
        down -1 [dict get $plan fall] [dict get $plan stop]]
    set lags [dict create up {} down {}]
    foreach {name direction t1 t2} $windows {
        set previous 0.0
        set index 0
        foreach ramp [dict get $plan ramps] {
            incr index
            set label [format %g [expr {[dict get $ramp slope] * 1e-6}]]
            if {[catch {ramp_lag $times [dict get $data ref_$index] [dict get $data vout_$index] \
                    $t1 $t2 $direction} lag]} {
                return -code error "$source: $name ramp at $label V/us: $lag"
            }
            if {!($lag > 0 && $lag < [lindex $ramp_range 1] - [lindex $ramp_range 0])} {
                return -code error [format "%s: %s ramp at %s V/us lags by %.1f mV" $source $name \
                    $label [expr {$lag * 1e3}]]
            }
            if {$lag <= $previous} {
                return -code error [format "%s: %s ramp at %s V/us lags by %.1f mV, no more than\
                    the slower ramp's %.1f mV" $source $name $label [expr {$lag * 1e3}] \
                    [expr {$previous * 1e3}]]
            }
            dict lappend lags $name $lag
            set previous $lag
        }
    }
    return $lags
}

# STEADY RAMP
# On a steady ramp the pole pair's second state is still, so it asks for the slope
# 2 pi f0 q times the lag, and the main path's soft limit and the booster together give
# the ramp's slope. This ignores the other direction's booster and the smooth choice of
# the main path's direction, both far below a millivolt of lag on these ramps. The output
# trails the pole pair by the drop across r_out and L_eff, which on a steady ramp through
# the PA load at the crossing is the slope times (L_eff / R + r_out C), about 1 ns.
proc characterise::softplus {u} {
    if {$u > 30} {
        return $u
    }
    return [expr {log(1.0 + exp($u))}]
}

proc characterise::booster {lag gain dead knee} {
    return [expr {$gain * $knee * [softplus [expr {($lag - $dead) / $knee}]]}]
}

proc characterise::steady_slope {lag main gain dead rate_per_lag knee} {
    return [expr {$main * tanh($rate_per_lag * $lag / $main) + [booster $lag $gain $dead $knee]}]
}

# The lag at which the stage holds a steady slope, by bisection
proc characterise::steady_lag {slope main gain dead rate_per_lag knee} {
    set low 0.0
    set high 10.0
    if {[steady_slope $high $main $gain $dead $rate_per_lag $knee] <= $slope} {
        return -code error [format "no lag holds %.4g V/us" [expr {$slope * 1e-6}]]
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[steady_slope $middle $main $gain $dead $rate_per_lag $knee] < $slope} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Relative rms misfit of the ramps' slopes
proc characterise::ramp_misfit {slopes lags main gain dead rate_per_lag knee} {
    set sum 0.0
    foreach slope $slopes lag $lags {
        set model [steady_slope $lag $main $gain $dead $rate_per_lag $knee]
        set sum [expr {$sum + (($model - $slope) / $slope) ** 2}]
    }
    return [expr {sqrt($sum / [llength $slopes])}]
}

# Pattern search from one point of log slew, log gain and dead zone
proc characterise::search_ramp_fit {point misfit slopes lags full_slew rate_per_lag knee} {
    set steps [list [expr {log(10) / 10.0}] [expr {log(10) / 6.0}] 0.02]
    for {set round 0} {$round < 300 && [lindex $steps 2] > 1e-5} {incr round} {
        set moved 0
        foreach axis {0 1 2} {
            foreach sign {1 -1} {
                set trial [lreplace $point $axis $axis \
                    [expr {[lindex $point $axis] + $sign * [lindex $steps $axis]}]]
                lassign $trial log_main log_gain dead
                if {$dead < 0 || exp($log_main) >= $full_slew} {
                    continue
                }
                set value [ramp_misfit $slopes $lags [expr {exp($log_main)}] [expr {exp($log_gain)}] \
                    $dead $rate_per_lag $knee]
                if {$value < $misfit} {
                    set misfit $value
                    set point $trial
                    set moved 1
                }
            }
        }
        if {!$moved} {
            set steps [lmap step $steps {expr {$step / 2.0}}]
        }
    }
    return [list $misfit $point]
}

# FIT
# The main path's slew, the booster's gain and its dead zone of one direction, by a
# grid in log slew, log gain and dead zone, then a pattern search. The main path alone
# is slower than the full step. Where the booster turns on before the main path
# saturates, the ramps barely see the main path's slew and the fit may place it anywhere
# below the full step's.
proc characterise::fit_direction {slopes lags full_slew rate_per_lag {knee {}}} {
    variable boost_knee
    if {$knee eq ""} {
        set knee $boost_knee
    }
    if {$full_slew < 1.1e6} {
        return -code error [format "no ramp fit below a full step of %.3g V/us" [expr {$full_slew * 1e-6}]]
    }
    if {[llength $slopes] < 3 || [llength $slopes] != [llength $lags]} {
        return -code error "a fit of three parameters needs at least three ramps, got\
            [llength $slopes] slopes and [llength $lags] lags"
    }
    foreach value [concat $slopes $lags [list $full_slew $rate_per_lag]] {
        if {![string is double -strict $value] || !($value > 0 && $value < Inf)} {
            return -code error "no ramp fit with a value of '$value'"
        }
    }

    set grid {}
    for {set i 0} {$i <= 24} {incr i} {
        set main [expr {1e6 * 10 ** ($i / 10.0)}]
        if {$main >= $full_slew} {
            break
        }
        for {set j 0} {$j <= 30} {incr j} {
            set gain [expr {1e5 * 10 ** ($j / 6.0)}]
            for {set k 0} {$k <= 25} {incr k} {
                set dead [expr {$k * 0.02}]
                set misfit [ramp_misfit $slopes $lags $main $gain $dead $rate_per_lag $knee]
                lappend grid [list $misfit [expr {log($main)}] [expr {log($gain)}] $dead]
            }
        }
    }

    # The misfit has more than one valley, so the search starts from the best few points.
    set best Inf
    foreach start [lrange [lsort -real -index 0 $grid] 0 7] {
        lassign $start start_misfit log_main log_gain dead
        set trial [search_ramp_fit [list $log_main $log_gain $dead] $start_misfit $slopes $lags \
            $full_slew $rate_per_lag $knee]
        if {[lindex $trial 0] < $best} {
            lassign $trial best point
        }
    }
    lassign $point log_main log_gain dead
    set main [expr {exp($log_main)}]
    return [dict create main $main gain [expr {exp($log_gain)}] dead $dead misfit $best]
}

proc characterise::stage_lag {lag slope l_eff r_out} {
    variable pa_resistance
    variable pa_capacitance
    set inner [expr {$lag - $slope * ($l_eff / $pa_resistance + $r_out * $pa_capacitance)}]
    if {!($inner > 0)} {
        return -code error [format "a lag of %.1f mV at %.4g V/us is less than the output\
            impedance's own drop" [expr {$lag * 1e3}] [expr {$slope * 1e-6}]]
    }
    return $inner
}

# The slope parameters of both directions from the ramps' lags, each lag first taken
# back to the pole pair's own by the output impedance's drop and by an excess of its own.
# The excess is the model's lag on the same ramp less its steady lag, because the fast
# ramps start too close to 1.6 V to settle (5% of the slope at 25 V/us).
proc characterise::ramp_parameters {lags plan full_slew_up full_slew_down f0 q l_eff r_out {excess {}}} {
    variable boost_knee
    variable pi
    set slopes [lmap ramp [dict get $plan ramps] {dict get $ramp slope}]
    set rate_per_lag [expr {2 * $pi * $f0 * $q}]
    set parameters [dict create boost_knee $boost_knee]
    foreach direction {up down} full_slew [list $full_slew_up $full_slew_down] {
        set extra [expr {$excess eq "" ? [lrepeat [llength $slopes] 0.0] : [dict get $excess $direction]}]
        set inner [lmap lag [dict get $lags $direction] slope $slopes more $extra {
            stage_lag [expr {$lag - $more}] $slope $l_eff $r_out
        }]
        set fit [fit_direction $slopes $inner $full_slew $rate_per_lag]
        dict set parameters main_slew_$direction [dict get $fit main]
        dict set parameters boost_gain_$direction [dict get $fit gain]
        dict set parameters dead_zone_$direction [dict get $fit dead]
        dict set parameters ramp_misfit_$direction [dict get $fit misfit]
    }
    return $parameters
}

# The model's lag on each ramp less its steady lag, with the output impedance's drop
proc characterise::ramp_excess {lags plan parameters} {
    variable pi
    variable pa_resistance
    variable pa_capacitance
    set rate_per_lag [expr {2 * $pi * [dict get $parameters f0] * [dict get $parameters q]}]
    set drop [expr {[dict get $parameters l_eff] / $pa_resistance
        + [dict get $parameters r_out] * $pa_capacitance}]
    set excess [dict create]
    foreach direction {up down} {
        dict set excess $direction [lmap ramp [dict get $plan ramps] lag [dict get $lags $direction] {
            set slope [dict get $ramp slope]
            set steady [steady_lag $slope [dict get $parameters main_slew_$direction] \
                [dict get $parameters boost_gain_$direction] [dict get $parameters dead_zone_$direction] \
                $rate_per_lag [dict get $parameters boost_knee]]
            expr {$lag - $steady - $slope * $drop}
        }]
    }
    return $excess
}

# The fit on the steady relation, then once more with the excess that the model shows
# on the ramps with the first fit's parameters
proc characterise::slope_parameters {folder parameters lags plan} {
    set arguments [list $lags $plan [dict get $parameters full_slew_up] \
        [dict get $parameters full_slew_down] [dict get $parameters f0] [dict get $parameters q] \
        [dict get $parameters l_eff] [dict get $parameters r_out]]
    set first [dict merge $parameters [ramp_parameters {*}$arguments]]
    set osdi [compile_model [file join $folder model]]
    set model [model_ramps $folder $first $osdi]
    set excess [ramp_excess [dict get $model lags] $plan $first]
    return [dict merge $parameters [ramp_parameters {*}$arguments $excess] [dict create ramp_excess $excess]]
}

# DECKS
# Each deck is written into its own folder below the run's, with the run's models
# and cells included after its title line.
proc characterise::write_deck {template folder {extra_osdi {}} {substitutions {}}} {
    variable root
    if {![file readable $template]} {
        return -code error "cannot read deck $template"
    }
    set text [read [set channel [open $template]]][close $channel]
    set text [string map [concat [list {$ROOT} $root {$PDK_ROOT} $::env(PDK_ROOT)] $substitutions] $text]
    set lines [split $text \n]
    set includes {}
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {[info exists ::env($name)] && $::env($name) ne ""} {
            lappend includes ".include $::env($name)"
        }
    }
    set deck [join [concat [lrange $lines 0 0] $includes [lrange $lines 1 end]] \n]

    file mkdir $folder
    set path [file join $folder run.sp]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel

    set init {}
    set kit_init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {[llength $includes] > 0} {
        if {![file readable $kit_init]} {
            return -code error "cannot read $kit_init"
        }
        append init [read [set channel [open $kit_init]]][close $channel] \n
    }
    foreach osdi $extra_osdi {
        append init "osdi '$osdi'\n"
    }
    set channel [open [file join $folder .spiceinit] w]
    puts -nonewline $channel $init
    close $channel
    return $path
}

# Figures printed as "name = number"; a name printed twice keeps its last value.
proc characterise::printed_figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {[string is double -strict $value]} {
                dict set figures $name $value
            }
        }
    }
    return $figures
}

# A deck runs in the background from its own folder, one ngspice thread each.
proc characterise::start_deck {template folder {extra_osdi {}} {substitutions {}}} {
    write_deck $template $folder $extra_osdi $substitutions
    set ::env(PDK) ihp-sg13g2
    set command [list sh -c {cd "$1" && exec ngspice -b run.sp > run.log 2>&1} sh $folder]
    return [list [open |$command r] $template $folder]
}

proc characterise::finish_deck {job required} {
    lassign $job channel template folder
    set failed [catch {close $channel} message]
    return [check_log $template $folder $failed $message $required]
}

# The figures of a finished deck's log, after its checks
proc characterise::check_log {template folder failed message required} {
    set log [file join $folder run.log]
    if {![file readable $log]} {
        return -code error "ngspice left no log for [file tail $template]"
    }
    set text [read [set channel [open $log]]][close $channel]
    if {$failed} {
        return -code error "ngspice failed on [file tail $template]: $message, see $log"
    }
    foreach pattern {{^Error} {timestep too small} {simulation interrupted} {unrecognized parameter}} {
        if {[regexp -line -nocase $pattern $text]} {
            return -code error "ngspice reported '$pattern' on [file tail $template], see $log"
        }
    }
    set figures [printed_figures $text]
    foreach name $required {
        if {![dict exists $figures $name]} {
            return -code error "[file tail $template] printed no $name, see $log"
        }
    }
    return $figures
}

proc characterise::run_deck {template folder required {extra_osdi {}} {substitutions {}}} {
    return [finish_deck [start_deck $template $folder $extra_osdi $substitutions] $required]
}

# CHARACTERISATION
proc characterise::blocks {folder} {
    variable root
    variable inductance_frequency
    variable fit_frequency
    variable failing_delay_ns
    set decks [file join $root bench model]
    set supply $::env(SIGNOFF_VDD)
    set parameters [dict create]
    set plan [ramp_plan]

    # The decks run two at a time, longest first, beside whatever transistor run the
    # bench has started, so a bench never holds more than three ngspice runs while the
    # sign-off runs eight benches at once. Every deck is waited for before any fails.
    set decks_run [list \
        comparator [file join $decks comparator.spice] {window_mv delay_rise_ns delay_fall_ns} \
        large [file join $decks large.spice] {top_v bottom_v rail_v} \
        ramps [file join $decks ramps.spice] {ramps_run} \
        linear [file join $decks linear.spice] {op_ok ilin_idle_a ilin_source_a ilin_sink_a
            supply_idle_a supply_source_a supply_sink_a sense_source_v sense_sink_v} \
        power [file join $decks power.spice] {ron_p_ohm ron_n_ohm stage_loss_mw coil_square_a2
            coil_mean_a lx_duty vout_v} \
        quiescent [file join $root bench quiescent.spice] {iq_ma vout_v} \
        static [file join $decks static.spice] {static_output_mw static_high_mw static_low_mw
            lx_high_v lx_low_v}]
    set errors {}
    set substitutions [dict create ramps [ramp_substitutions $plan]]
    foreach {first first_template first_required second second_template second_required} $decks_run {
        set jobs [dict create]
        foreach name [list $first $second] template [list $first_template $second_template] {
            if {$name eq ""} {
                continue
            }
            set extra [expr {[dict exists $substitutions $name] ? [dict get $substitutions $name] : {}}]
            dict set jobs $name [start_deck $template [file join $folder $name] {} $extra]
        }
        foreach name [list $first $second] required [list $first_required $second_required] {
            if {$name eq ""} {
                continue
            }
            if {[catch {finish_deck [dict get $jobs $name] $required} result]} {
                lappend errors $result
            } else {
                set $name $result
            }
        }
    }
    if {[llength $errors] > 0} {
        return -code error [join $errors "; "]
    }

    # Comparator
    dict with comparator {}
    if {$window_mv <= 0 || $delay_rise_ns >= $failing_delay_ns || $delay_fall_ns >= $failing_delay_ns} {
        return -code error "comparator: window $window_mv mV, delays $delay_rise_ns and $delay_fall_ns ns"
    }
    dict set parameters window [expr {$window_mv * 1e-3}]
    dict set parameters delay [effective_delay [expr {$delay_rise_ns * 1e-9}] \
        [expr {$delay_fall_ns * 1e-9}] $supply]

    # Linear stage, small signal and class AB
    dict with linear {}
    if {$op_ok != 1} {
        return -code error "linear: the copies do not regulate at 1.6 V"
    }
    set sense_gain [expr {($sense_source_v - $sense_sink_v) / ($ilin_source_a - $ilin_sink_a)}]
    if {$sense_gain <= 0} {
        return -code error "linear: sense gain $sense_gain V/A"
    }
    dict set parameters sense_gain $sense_gain
    lassign [class_ab_bias $ilin_idle_a $supply_idle_a $ilin_sink_a $supply_sink_a] bias fixed
    dict set parameters i_class_ab $bias
    dict set parameters class_ab_check [expr {$fixed + [pmos_current $ilin_source_a $bias] - $supply_source_a}]

    set table [read_sweep [file join $folder linear linear_ac.dat] {h_re h_im z_re z_im}]
    set frequencies [dict get $table time]
    set index_low 0
    set index_fit [nearest_index $frequencies $fit_frequency]
    set index_inductance [nearest_index $frequencies $inductance_frequency]
    set dc_gain [lindex [dict get $table h_re] $index_low]
    set response [list [lindex [dict get $table h_re] $index_fit] [lindex [dict get $table h_im] $index_fit]]
    set impedance [list [lindex [dict get $table z_re] $index_fit] [lindex [dict get $table z_im] $index_fit]]
    lassign [pole_pair [lindex $frequencies $index_fit] $response $impedance $dc_gain] f0 q
    dict set parameters gain $dc_gain
    dict set parameters f0 $f0
    dict set parameters q $q
    dict set parameters r_out [expr {max(0.0, [lindex [dict get $table z_re] $index_low])}]
    dict set parameters l_eff [expr {[lindex [dict get $table z_im] $index_inductance]
        / (2 * acos(-1) * [lindex $frequencies $index_inductance])}]

    # Linear stage, large signal
    set parameters [dict merge $parameters [large_parameters $large [file join $folder large large.dat]]]
    set lags [ramp_lags [file join $folder ramps ramps.dat] $plan ramps.spice]
    dict set parameters ramp_lags $lags

    # Power stage
    set parameters [dict merge $parameters [power_parameters $power $static $supply]]

    # Whole macro at rest
    set iq_ma [dict get $quiescent iq_ma]
    if {$iq_ma >= 1000 || $iq_ma <= 0} {
        return -code error "quiescent: the output does not regulate"
    }
    dict set parameters i_quiescent [expr {$iq_ma * 1e-3}]

    # Slope, last because its fit runs the model
    return [slope_parameters [file join $folder ramps_fit] $parameters $lags $plan]
}

# SHARED RUNS
# The model and agreement benches characterise the same cells at the same corner, and the
# tracking and agreement benches run the same tracking deck. The first bench to ask for
# such a run makes it in a folder beside the benches' own, spec/shared/KIND/KEY, and the
# others read what it leaves there, so a sign-off run makes each once a corner. KEY is a
# digest of the run's header and netlists, less their comment lines, of the corner's
# settings and of the files that make the run, so no bench reads a run of another circuit
# or corner. signoff empties its run folder at every invocation, so no shared run outlives
# the sign-off run that made it. A folder is claimed by creating its claim file, which only one process can
# do. The claim holds the number of the process that makes the run, and a waiting bench
# stops with an error when that process has ended without a result, or after poll_count
# looks.
namespace eval characterise {
    variable poll_ms 5000
    variable poll_count 480             ;# 40 minutes, the benches' own time-out
}

proc characterise::read_text {path} {
    if {![file readable $path]} {
        return -code error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc characterise::write_text {path text} {
    set channel [open $path.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.part $path
}

proc characterise::shared_key {sources} {
    package require sha256
    set text {}
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {[info exists ::env($name)] && $::env($name) ne ""} {
            foreach line [split [read_text $::env($name)] \n] {
                if {![string match {\**} [string trimleft $line]]} {
                    append text $line \n
                }
            }
        }
    }
    foreach name {SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_SEED} {
        if {[info exists ::env($name)]} {
            append text "$name=$::env($name)\n"
        }
    }
    foreach path $sources {
        append text [read_text $path]
    }
    return [string range [sha2::sha256 -hex $text] 0 15]
}

# The shared folder of a run of KIND for the bench whose own folder is FOLDER. It returns
# the folder and whether this process claimed it.
proc characterise::shared_claim {folder kind sources} {
    set shared [file join [file dirname [file dirname $folder]] shared $kind [shared_key $sources]]
    file mkdir $shared
    if {[catch {open [file join $shared claim] {WRONLY CREAT EXCL}} channel]} {
        return [list $shared 0]
    }
    puts $channel [pid]
    close $channel
    return [list $shared 1]
}

# Waits until FILE appears in a shared folder, or its error.txt does.
proc characterise::shared_wait {shared file kind} {
    variable poll_ms
    variable poll_count
    set claim [file join $shared claim]
    set failure [file join $shared error.txt]
    for {set look 0} {$look < $poll_count} {incr look} {
        if {[file exists [file join $shared $file]]} {
            return
        }
        if {[file exists $failure]} {
            return -code error "$kind in $shared failed: [read_text $failure]"
        }
        set claimant [string trim [read_text $claim]]
        if {[string is integer -strict $claimant] && ![file exists /proc/$claimant]
                && ![file exists [file join $shared $file]]} {
            return -code error "$kind in $shared: its process $claimant ended without a result"
        }
        after $poll_ms
    }
    return -code error "$kind in $shared left no result after $poll_count looks"
}

proc characterise::characterisation_sources {} {
    variable root
    set sources [lsort [glob -directory [file join $root bench model] *.spice]]
    lappend sources [file join $root bench quiescent.spice] \
        [file join $root bench lib characterise.tcl] [file join $root bench lib measure.tcl] \
        [file join $root model leotrack.va]
    return $sources
}

proc characterise::shared_blocks {folder} {
    lassign [shared_claim $folder characterisation [characterisation_sources]] shared claimed
    set result [file join $shared parameters.tcl]
    if {$claimed} {
        puts "characterisation run here, in $shared"
        if {[catch {blocks $shared} parameters]} {
            write_text [file join $shared error.txt] $parameters
            return -code error $parameters
        }
        write_text $result $parameters
        return $parameters
    }
    shared_wait $shared parameters.tcl characterisation
    puts "characterisation read from $shared"
    return [read_text $result]
}

# A shared deck runs in the background. Its shell writes the exit status of ngspice
# into the folder when it ends, so a waiting bench sees the run end even while the bench
# that started it is still busy with other runs, and each bench checks the log itself.
# The claim then holds the number of that shell.
proc characterise::shared_deck_start {folder kind template} {
    variable root
    set sources [list $template [file join $root bench lib characterise.tcl]]
    lassign [shared_claim $folder $kind $sources] shared claimed
    if {!$claimed} {
        return [list $shared {} $template $kind]
    }
    if {[catch {write_deck $template $shared} message]} {
        write_text [file join $shared error.txt] $message
        return -code error $message
    }
    set ::env(PDK) ihp-sg13g2
    set command [list sh -c {cd "$1" && ngspice -b run.sp > run.log 2>&1; echo $? > status.part
        mv status.part status} sh $shared]
    set channel [open |$command r]
    set claim [open [file join $shared claim] w]
    puts $claim [pid $channel]
    close $claim
    puts "$kind run here, in $shared"
    return [list $shared $channel $template $kind]
}

proc characterise::shared_deck_finish {job required} {
    lassign $job shared channel template kind
    if {$channel ne ""} {
        catch {close $channel}
    } else {
        puts "$kind read from $shared"
    }
    shared_wait $shared status $kind
    set status [string trim [read_text [file join $shared status]]]
    return [check_log $template $shared [expr {$status ne "0"}] "exit status $status" $required]
}

# An AC table of wrdata, whose scale column is the frequency
proc characterise::read_sweep {path names} {
    if {![file readable $path]} {
        return -code error "cannot read $path"
    }
    set text [read [set channel [open $path]]][close $channel]
    if {![regexp {^\s*frequency\s} $text]} {
        return -code error "$path does not start with a frequency column"
    }
    regsub {^(\s*)frequency} $text {\1time} text
    set copy $path.table
    set channel [open $copy w]
    puts -nonewline $channel $text
    close $channel
    return [measure::read_data $copy $names 5]
}

proc characterise::nearest_index {values target} {
    set best 0
    set distance Inf
    set index 0
    foreach value $values {
        if {abs($value - $target) < $distance} {
            set distance [expr {abs($value - $target)}]
            set best $index
        }
        incr index
    }
    return $best
}

# MODEL
proc characterise::model_card {parameters} {
    variable inductance
    variable coil_resistance
    set names {gain f0 q main_slew_up main_slew_down boost_gain_up boost_gain_down dead_zone_up
        dead_zone_down boost_knee headroom_p headroom_n r_out l_eff window sense_gain delay ron_p ron_n i_quiescent i_class_ab e_switch
        i_static_high i_static_low}
    set card [format ".model leotrack_model leotrack_avg (inductance=%.6g r_coil=%.6g" $inductance $coil_resistance]
    foreach name $names {
        append card "\n+ $name=[format %.6g [dict get $parameters $name]]"
    }
    append card ")\n"
    return $card
}

# The model is compiled into the run's own folder, so no run reads another's.
proc characterise::compile_model {folder} {
    variable root
    file mkdir $folder
    set osdi [file join $folder leotrack.osdi]
    if {[catch {exec openvaf [file join $root model leotrack.va] -o $osdi 2>@1} message]} {
        return -code error "openvaf failed: $message"
    }
    if {![file exists $osdi]} {
        return -code error "openvaf wrote no $osdi"
    }
    return $osdi
}

proc characterise::run_model {template folder parameters osdi {substitutions {}}} {
    file mkdir $folder
    set channel [open [file join $folder model_card.spice] w]
    puts $channel ".param vdd=$::env(SIGNOFF_VDD)"
    puts -nonewline $channel [model_card $parameters]
    close $channel
    set saved_header [expr {[info exists ::env(SIGNOFF_HEADER)] ? $::env(SIGNOFF_HEADER) : ""}]
    set saved_netlist [expr {[info exists ::env(SIGNOFF_NETLIST)] ? $::env(SIGNOFF_NETLIST) : ""}]
    set ::env(SIGNOFF_HEADER) ""
    set ::env(SIGNOFF_NETLIST) ""
    set code [catch {run_deck $template $folder {model_run} [list $osdi] $substitutions} result]
    set ::env(SIGNOFF_HEADER) $saved_header
    set ::env(SIGNOFF_NETLIST) $saved_netlist
    return -code $code $result
}

# The model in the power deck's setup, with the window set so that the model
# switches at the deck's rate and the reference so that VOUT sits where the deck's
# did. The quiescent current holds the stage's static power at the output level,
# which is added back for the stage's loss.
proc characterise::power_check {folder parameters osdi} {
    variable root
    variable inductance
    variable power_frequency
    set supply $::env(SIGNOFF_VDD)
    set deck [dict get $parameters power_deck]
    set ripple [check_ripple [dict get $deck lx_duty] $supply $power_frequency]
    set window [expr {[dict get $parameters sense_gain]
        * ($ripple - $supply * [dict get $parameters delay] / $inductance)}]
    if {$window <= 0} {
        return -code error [format "the loop delay alone gives more ripple than %.2f mA" [expr {$ripple * 1e3}]]
    }
    set reference [expr {[dict get $deck vout_v] / [dict get $parameters gain]}]
    set figures [run_model [file join $root bench model power_check.spice] $folder \
        [dict replace $parameters window $window] $osdi [list @VREF@ $reference]]
    required_figures $figures {model_stage_mw model_fsw_mhz} power_check.spice

    set model [expr {[dict get $figures model_stage_mw] + [dict get $deck static_output_mw]}]
    set deck_loss [dict get $deck stage_loss_mw]
    set gap [loss_gap $model $deck_loss]
    puts [format "power_check_model_mw = %.4f" $model]
    puts [format "power_check_deck_mw = %.4f" $deck_loss]
    puts [format "power_check_gap_pct = %.3f" $gap]
    puts [format "power_check_fsw_mhz = %.4f" [dict get $figures model_fsw_mhz]]
    return [check_gap $gap]
}

# The model on the transistors' ramps, and on the large deck's two steps
proc characterise::model_ramps {folder parameters osdi} {
    variable root
    variable step_times
    set plan [ramp_plan]
    run_model [file join $root bench model ramps_model.spice] $folder $parameters $osdi \
        [ramp_substitutions $plan]
    set table [file join $folder ramps.dat]
    set lags [ramp_lags $table $plan ramps_model.spice]
    set data [measure::read_data $table {vout_large vout_small}]
    lassign $step_times rise fall stop
    set slopes [dict create]
    foreach copy {large small} {
        foreach {name direction t_step t_end} [list up 1 $rise $fall down -1 $fall $stop] {
            if {[catch {measure::step_response [dict get $data time] [dict get $data vout_$copy] \
                    $t_step $t_end -direction $direction} result]} {
                return -code error "ramps_model.spice: $copy step $name: $result"
            }
            dict set slopes $copy $name [dict get $result slope_v_per_s]
        }
    }
    return [dict create lags $lags slopes $slopes]
}

# Transistors' and model's lag on each ramp, and the model's slopes on the steps
proc characterise::print_ramps {transistors model} {
    set plan [ramp_plan]
    set count [llength [dict get $plan ramps]]
    foreach direction {up down} {
        foreach {view lags} [list transistors [dict get $transistors $direction] \
                model [dict get $model lags $direction]] {
            if {[llength $lags] != $count} {
                return -code error "[llength $lags] $direction lags of the $view for $count ramps"
            }
        }
    }
    foreach direction {up down} {
        foreach ramp [dict get $plan ramps] transistor [dict get $transistors $direction] \
                modelled [dict get $model lags $direction] {
            set label [ramp_label [dict get $ramp slope]]
            puts [format "ramp_lag_%s_%s_transistors_mv = %.2f" $direction $label [expr {$transistor * 1e3}]]
            puts [format "ramp_lag_%s_%s_model_mv = %.2f" $direction $label [expr {$modelled * 1e3}]]
        }
    }
    foreach copy {large small} {
        foreach direction {up down} {
            puts [format "slew_%s_%s_model_v_per_us = %.3f" $copy $direction \
                [expr {[dict get $model slopes $copy $direction] * 1e-6}]]
        }
    }
}

# Figures of the parameters, in the units that the datasheet prints
proc characterise::print_parameters {parameters} {
    variable pi
    set rows {
        param_window_mv window 1e3
        param_delay_ns delay 1e9
        param_sense_gain_ohm sense_gain 1
        param_gain gain 1
        param_f0_mhz f0 1e-6
        param_q q 1
        param_main_slew_up_v_per_us main_slew_up 1e-6
        param_main_slew_down_v_per_us main_slew_down 1e-6
        param_boost_gain_up_per_us boost_gain_up 1e-6
        param_boost_gain_down_per_us boost_gain_down 1e-6
        param_dead_zone_up_mv dead_zone_up 1e3
        param_dead_zone_down_mv dead_zone_down 1e3
        param_boost_knee_mv boost_knee 1e3
        param_ramp_misfit_up_pct ramp_misfit_up 1e2
        param_ramp_misfit_down_pct ramp_misfit_down 1e2
        param_headroom_p_v headroom_p 1
        param_headroom_n_v headroom_n 1
        param_r_out_ohm r_out 1
        param_leff_nh l_eff 1e9
        param_ron_p_ohm ron_p 1
        param_ron_n_ohm ron_n 1
        param_iq_ma i_quiescent 1e3
        param_class_ab_ma i_class_ab 1e3
        param_class_ab_check_ma class_ab_check 1e3
        param_switch_energy_nj e_switch 1e9
        param_static_high_ma i_static_high 1e3
        param_static_low_ma i_static_low 1e3
    }
    foreach {figure name scale} $rows {
        puts [format "%s = %.5g" $figure [expr {[dict get $parameters $name] * $scale}]]
    }
    dict for {figure value} [dict get $parameters large_deck] {
        puts [format "%s = %.5g" $figure $value]
    }
    set ripple [expr {[dict get $parameters window] / [dict get $parameters sense_gain]
        + $::env(SIGNOFF_VDD) * [dict get $parameters delay] / $characterise::inductance}]
    puts [format "param_ripple_ma = %.4g" [expr {$ripple * 1e3}]]
}

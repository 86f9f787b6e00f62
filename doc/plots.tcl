# Either run folder serves: that of `make sim` and `make switching`, or that of a whole
# sign-off run given as the argument.
set tracking build/signoff/leotrack.sim.tracking/spec/tracking/tt/tracking.dat
set switching build/signoff/leotrack.sim.switching/spec/switching/tt/switching.dat
if {$argc == 1} {
    set tracking [file join [lindex $argv 0] spec tracking tt tracking.dat]
    set switching [file join [lindex $argv 0] spec switching tt switching.dat]
}
foreach data [list $tracking $switching] {
    if {![file exists $data]} {
        puts stderr "plots: $data is missing, run make sim and make switching first"
        exit 1
    }
}

set script [string map [list @TRACKING@ $tracking @SWITCHING@ $switching] {
set terminal pngcairo size 900,620 font ",11"
set grid
set key top right

# TRACKING
set output "doc/tracking_tt.png"
set multiplot layout 2,1 title "Tracking bench, typical corner, extracted core with the other blocks on the schematic"
set ylabel "V"
set xrange [5:9]
plot "@TRACKING@" using ($1*1e6):2 with lines lw 2 title "VOUT", \
     "" using ($1*1e6):(2*$3) with lines dt 2 title "2 x reference"
set xlabel "time (us)"
set ylabel "mA"
plot "@TRACKING@" using ($1*1e6):($4*1e3) with lines lw 2 title "inductor", \
     "" using ($1*1e6):($5*1e3) with lines title "PA load", \
     "" using ($1*1e6):(($5-$4)*1e3) with lines title "linear stage (load - inductor)"
unset multiplot

# SWITCHING
set output "doc/switching_tt.png"
set multiplot layout 2,1 title "Switching bench, 1.6 V into 50 ohm, typical corner, extracted core with the other blocks on the schematic"
set xrange [5:7.5]
unset xlabel
set ylabel "V"
plot "@SWITCHING@" using ($1*1e6):2 with lines title "LX"
set xlabel "time (us)"
set ylabel "mA"
plot "@SWITCHING@" using ($1*1e6):($3*1e3) with lines lw 2 title "inductor"
unset multiplot
}]

set channel [open "|gnuplot" w]
puts $channel $script
close $channel

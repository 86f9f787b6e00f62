leotrack switching: DC output of 1.6 V into 50 ohm, reference from the test path
.include $ROOT/circuits/leotrack.spice
.include $ROOT/bench/lib/package.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* DEVICE UNDER TEST
Xdut vdd_c vss_c pvdd_c pgnd_c vddlv_c vref_in vref_dc test_en buck_en vout lx sw_lv leotrack

* PACKAGE
Xbw_vdd vdd_c vdd bondwire
Xbw_vss vss_c 0 bondwire
Xbw_pvdd pvdd_c vdd bondwire
Xbw_pgnd pgnd_c 0 bondwire
Xbw_vddlv vddlv_c vddlv bondwire

* SUPPLIES
Vdd vdd 0 pwl(0 0 1u {vdd})
Vddlv vddlv 0 pwl(0 0 1u {vdd_lv})

* REFERENCE AND PINS
* TEST_EN selects VREF_DC at 0.8 V. The envelope input sits at 0.5 V, so a reference
* taken from the wrong input, or a mix of both, moves the output off 1.6 V.
Vref vref_src 0 0.5
Rref vref_src vref_in 1k
Vrefdc vref_dc_src 0 0.8
Rrefdc vref_dc_src vref_dc 1k
Vtest test_en_src 0 pwl(0 0 1u {vdd})
Rtest test_en_src test_en 100
Vbuck buck_en_src 0 pwl(0 0 1u {vdd})
Rbuck buck_en_src buck_en 100

* INDUCTOR AND PA
.param coil=10u
L1 lx lx_l {coil}
Rl lx_l lx_m 0.25
Vml lx_m vout 0
Rpa vout 0 50
Cpa vout 0 100p

* EDGE COUNTER
* The counter runs in Icarus from the RTL, compiled into the run folder before the
* transient. SW_LV keeps its buffer load, and the buffer's output is sliced at half of
* VDD_LV. Reset is released at 2.51 us, so the 5 us window of the 50 MHz clock closes at
* 7.51 us, inside the switching window.
Xcount sw_buf sw_lv vddlv_c vss_c sg13g2_buf_1
Aslice [sw_buf reset_level] [sw_sampled reset_n] counter_slicer
.model counter_slicer adc_bridge in_low={vdd_lv / 2} in_high={vdd_lv / 2}
Vreset reset_level 0 pwl(0 0 2.51u 0 2.511u {vdd_lv})
Aclock 0 counter_clock bench_clock
.model bench_clock d_osc cntl_array=[-1 1] freq_array=[50Meg 50Meg]
Acounter [counter_clock reset_n sw_sampled]
+ [count7 count6 count5 count4 count3 count2 count1 count0 done in_range] edge_counter
* Icarus cannot step back. With an output delay longer than the 2 ns step limit, d_cosim
* passes a counter output on at once instead of cutting the analog step back to it, and a
* cut step that the solver then shortened again left Icarus ahead of ngspice.
.model edge_counter d_cosim simulation="ivlng" sim_args=["edge_counter_cosim.vvp"] delay=5n
Areadout [count7 count6 count5 count4 count3 count2 count1 count0 done in_range]
+ [count_level7 count_level6 count_level5 count_level4 count_level3 count_level2 count_level1
+ count_level0 done_level in_range_level] counter_readout
.model counter_readout dac_bridge out_low=0 out_high=1

.save v(vout) v(lx) v(vdd) i(vml)
.save v(pvdd_c) v(pgnd_c) v(vss_c) v(xdut.xpower.pgate) v(xdut.xpower.ngate)
.save v(xdut.xpower.pgate_drive) v(xdut.xpower.ngate_drive)
.save v(count_level7) v(count_level6) v(count_level5) v(count_level4)
.save v(count_level3) v(count_level2) v(count_level1) v(count_level0) v(done_level)
.tran 0.5n 8u 0 2n

.control
set num_threads=1
* An A device (the counter's co-simulation) makes ngspice lower trtol from 7 to 1 for the whole
* circuit. xtrtol keeps the default that the configuration's other benches run with.
set xtrtol=7
shell iverilog -g2012 -o edge_counter_cosim.vvp $ROOT/bench/edge_counter_cosim.sv $ROOT/rtl/edge_counter.sv
run
let vlx = v(lx)
let il = i(vml)
let vdd = v(vdd)
let vout = v(vout)
let lx = v(lx)
let pvdd = v(pvdd_c)
let pgnd = v(pgnd_c)
let vss = v(vss_c)
let pgate = v(xdut.xpower.pgate)
let ngate = v(xdut.xpower.ngate)
let pdrive = v(xdut.xpower.pgate_drive)
let ndrive = v(xdut.xpower.ngate_drive)
let count_high = 128 * v(count_level7) + 64 * v(count_level6) + 32 * v(count_level5) + 16 * v(count_level4)
let count = count_high + 8 * v(count_level3) + 4 * v(count_level2) + 2 * v(count_level1) + v(count_level0)
let count_done = v(done_level)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata switching.dat vlx il vdd vout lx pvdd pgnd vss pgate ngate pdrive ndrive count count_done
.endc
.end

loop: lin_amp loop gain by Middlebrook double injection at the feedback tap, full load

* DEVICE UNDER TEST
Xbias ib_amp ib_comp vdd 0 bias
Xamp vref vout gp gn ib_amp vdd_amp 0 lin_amp
Xpower sw buck_en lx vout vdd 0 power_stage

* SUPPLY
* Vsupply_amp measures the amplifier's own supply current.
Vdd vdd 0 {vdd}
Vsupply_amp vdd vdd_amp 0

* REFERENCE AND PINS
Vref ref_src 0 0.8
Rref ref_src vref 1k
Vbuck buck_src 0 0
Rbuck buck_src buck_en 100
Vsw sw_src 0 0
Rsw sw_src sw 100

* WIRE LOADS
Xcw_vout vout 0 cparasitic c=1p
Xcw_gp gp 0 cparasitic c=0.5p
Xcw_gn gn 0 cparasitic c=0.5p
Xcw_lx lx 0 cparasitic c=1p
Xcw_vref vref 0 cparasitic c=100f
Xcomp_diode ib_comp ib_comp vdd vdd sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* REPLICA GATES
* One finger of each output device, as replica_sense presents them
Xreplica_p sense_p gp vdd vdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xsense_p sense_p 0 0 rppd w=4u l=2.2u b=0
Xreplica_n vdd gn 0 0 sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PA AND INDUCTOR
* With the buck on, the coil is the DC current Iind that it carries, and Rind opens it.
* Rhold ties the output to its target through 1 kohm. It carries no current once the
* amplifier regulates, and it lets the operating point converge with up to 98 mA forced
* into the output. The coil itself is near 1 kohm at the loop's crossover.
* With the buck off, Rind is the coil's 0.25 ohm and LX floats behind the power stage.
* BUCK_EN stays low at every point, which holds both switches off. At the buck-on points the
* coil is open, and the power stage only hangs LX on the output through its damping switch.
Rpa vout 0 50
Cpa vout 0 100p
Iind 0 vout 0
Rhold vout hold 1k
Vhold hold 0 1.6
Rind vout coil 0.25
Lind coil lx 10u

* INJECTION
* Vinj sits in parallel with the link resistor between the divider tap and the feedback gate,
* so it carries the whole loop. Iz drives the output for the impedance run.
Vinj xamp.fb_gate xamp.fb dc 0 ac 0
Iinj 0 xamp.fb dc 0 ac 0
Iz 0 vout dc 0 ac 0

* BOOSTER AT SMALL SIGNAL
* The slew booster is off at every DC point. `make injection` sets these to its drawn
* transconductance to read the margins with it on: the push into GP, and the pull split
* equally between the two cascode sources, each driven by the error from VREF to FB_GATE.
.param gm_push=0 gm_pull=0
Gpush 0 gp xamp.fb_gate vref {gm_push}
Gpull_fold xamp.fold_r 0 vref xamp.fb_gate {gm_pull/2}
Gpull_mirror xamp.mirror_r 0 vref xamp.fb_gate {gm_pull/2}

* CONVERGENCE
* A 1e12 ohm shunt on every node keeps the fast corner's operating points from diverging.
* It moves no figure.
.option rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OPERATING POINT METHOD
* The power stage's gate chains defeat gmin and source stepping, and the default transient
* fallback failed at some corners. Every operating point is therefore found by a transient
* of 4 us in 10 ns steps, and the output check below rejects one that has not settled.
* A 10 us transient gave the same margins within 0.03 degrees at tt, slow_cold and fast.
optran 0 0 0 10n 4u 0

* POINTS
* Reference, load current i_lin sourced by lin_amp, PA present, buck on
* The first eleven points take idle and +-50 mA. The fifteen after them take the handover,
* 4 to 16 mA sourced at each reference, where the nMOS output has fallen to about 0.1 mA
* while the pMOS still carries little, and the gain margin is least: a sweep of -30 to +30 mA
* at every corner found it between +4 and +16 mA, and 15 dB or more while sinking.
compose ref_list values 0.4 0.4 0.4 0.8 0.8 0.8 1.2 1.2 1.2 0.8 0.8 0.4 0.4 0.4 0.4 0.4 0.8 0.8 0.8 0.8 0.8 1.2 1.2 1.2 1.2 1.2
compose ilin_list values 0 0.05 (-0.05) 0 0.05 (-0.05) 0 0.05 (-0.05) 0 0 0.004 0.006 0.008 0.012 0.016 0.004 0.006 0.008 0.012 0.016 0.004 0.006 0.008 0.012 0.016
compose pa_list values 1 1 1 1 1 1 1 1 1 1 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
compose buck_list values 1 1 1 1 1 1 1 1 1 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
let points = length(ref_list)
let index = 0

while index < points
  setplot const
  let ref = ref_list[index]
  let ilin = ilin_list[index]
  let pa = pa_list[index]
  let buck = buck_list[index]
  let iind = buck*(pa*2*ref/50 - ilin)
  let vhold = 2*ref
  let rhold = 1k + (1 - buck)*1e12
  let rpa = 50 + (1 - pa)*1e12
  let cpa = pa*100p + 1e-18
  let rind = 0.25 + buck*1e12
  alter Vref dc = $&ref
  alter Iind dc = $&iind
  alter Vhold dc = $&vhold
  alter Rhold $&rhold
  alter Rpa $&rpa
  alter Cpa $&cpa
  alter Rind $&rind
  let ilin_ma = ilin*1e3
  echo "loop point $&index: reference $&ref V, i_lin $&ilin_ma mA, PA $&pa, buck $&buck"

* FAILING VALUES
* They stand unless every analysis of the point makes its own plot and the amplifier is
* alive and regulating, which the regulation check below decides.
  set pm_text = -180
  set gm_text = -100
  set z1p5_text = 1000
  set z3_text = 1000
  set leff_text = 1000

  op
  set op_plot = $curplot
  strcmp op_same $op_plot const
  if $op_same ne 0

* REGULATION CHECK
* At the i_lin = 0 points the forced coil current alone puts twice the reference on the
* 50 ohm PA, so the output voltage cannot show a dead amplifier there. The amplifier's own
* supply current, less the current it sources into the output, must therefore lie in its
* biased range of 0.6 to 6 mA, and each output gate must sit 0.3 V or more inside the supply.
    let vout_error = abs(v(vout) - 2*ref)
    let isource = pa*2*ref/50 - iind
    let isource = isource*(isource gt 0)
    let bias_ma = (i(vsupply_amp) - isource)*1e3
    let room_p = v(vdd) - v(gp)
    let room_n = v(gn)
    echo "amplifier bias $&bias_ma mA, gate room $&room_p V (GP) and $&room_n V (GN), output error $&vout_error V"
    if vout_error lt 0.05 and bias_ma gt 0.6 and bias_ma lt 6 and room_p gt 0.3 and room_n gt 0.3

* VOLTAGE INJECTION
      alter Vinj acmag = 1
      alter Iinj acmag = 0
      ac dec 1000 10k 2g
      set voltage_plot = $curplot
      strcmp voltage_same $voltage_plot $op_plot
      if $voltage_same ne 0
        let tv = -v(xamp.fb)/v(xamp.fb_gate)

* CURRENT INJECTION
        alter Vinj acmag = 0
        alter Iinj acmag = 1
        ac dec 1000 10k 2g
        set current_plot = $curplot
        strcmp current_same $current_plot $voltage_plot
        if $current_same ne 0
          let ix = -i(vinj)
          let ti = (1 - ix)/ix
          let tvv = {$voltage_plot}.tv
          let t = (tvv*ti - 1)/(tvv + ti + 2)

* MARGINS
* Every unity crossing and every -180 degree crossing counts, and the worst one is printed.
* If the phase never reaches -180 degrees, the margin at 2 GHz stands as a lower bound.
* A loop gain below 20 dB at 10 kHz means the amplifier has no gain, and the point fails.
          let mag = abs(t)
          let phase = cph(t)*180/pi
          let n = length(mag)
          let mag_lo = mag[0,n-2]
          let mag_hi = mag[1,n-1]
          let phase_lo = phase[0,n-2]
          let phase_hi = phase[1,n-1]
          let unity = (mag_lo - 1)*(mag_hi - 1) le 0
          let pm_all = unity*(180 + (phase_lo + phase_hi)/2) + (1 - unity)*1e3
          let pm = vecmin(pm_all)
          let flip = (phase_lo + 180)*(phase_hi + 180) le 0
          let gm_all = flip*(-20*log10((mag_lo + mag_hi)/2)) + (1 - flip)*1e3
          let gm = vecmin(gm_all)
          if gm > 999
            let gm = -20*log10(mag[n-1])
          end
          if pm < 999 and abs(phase[0]) < 90 and mag[0] > 10
            set pm_text = "$&pm"
            set gm_text = "$&gm"
          end

* LOOP GAIN DATA
* One file for each point that reached this far, for the datasheet's plot. It prints nothing.
          wrdata loop_gain_{$&index}.dat mag phase
          destroy $current_plot
        end
        destroy $voltage_plot
      end
      alter Vinj acmag = 0
      alter Iinj acmag = 0

* OUTPUT IMPEDANCE
* At 1.6 V, i_lin 0, PA present and buck on
      if index eq 3
        alter Iz acmag = 1
        ac lin 3 1.5meg 3meg
        set impedance_plot = $curplot
        strcmp impedance_same $impedance_plot $op_plot
        if $impedance_same ne 0
          let zmag = abs(v(vout))
          let z1p5 = zmag[0]
          let z3 = zmag[2]
          let leff = z3/(2*pi*3meg)*1e9
          set z1p5_text = "$&z1p5"
          set z3_text = "$&z3"
          set leff_text = "$&leff"
          destroy $impedance_plot
        end
        alter Iz acmag = 0
      end
    end
    destroy $op_plot
  end

  echo "phase_margin_deg = $pm_text"
  echo "gain_margin_db = $gm_text"
  if index eq 3
    echo "zout_1p5mhz_ohm = $z1p5_text"
    echo "zout_3mhz_ohm = $z3_text"
    echo "leff_nh = $leff_text"
  end
  setplot const
  let index = index + 1
end
.endc
.end

.subckt lin_amp VREF VOUT GP GN IB_AMP VDD VSS

* BIAS MIRRORS
XMBIAS IB_AMP IB_AMP VDD VDD sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; 20 uA reference, long for matching
XMTAIL TAIL IB_AMP VDD VDD sg13_hv_pmos w=400u l=2u ng=40 as=79p ad=76p ps=435.8u pd=415.2u   ; 40 fingers, 800 uA tail for gm1
XMBN BIAS_N IB_AMP VDD VDD sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; 20 uA into the sink diode
XMBND BIAS_N BIAS_N VSS VSS sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u   ; two fingers of the folded sinks, long for matching
XMBCN CASC_N IB_AMP VDD VDD sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; 20 uA into the cascode diode
XMBCND CASC_N CASC_N VSS VSS sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; weak diode puts CASC_N near 1.2 V, folded nodes near 0.4 V
XMBCP CASC_P BIAS_N VSS VSS sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u   ; 20 uA out of the pMOS cascode diode
XMBCPD CASC_P CASC_P VDD VDD sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; CASC_P about 1.25 V below VDD

* INPUT PAIR
* The feedback gate is reached through XRLINK, where the loop testbench breaks the loop.
XMINP FOLD_R VREF TAIL VDD sg13_hv_pmos w=2400u l=0.8u ng=240 as=459p ad=456p ps=2511.8u pd=2491.2u   ; near weak inversion at 400 uA, and 0.8 um keeps the 3 nm length spread below 0.5 mV
XMINN FOLD_L FB_GATE TAIL VDD sg13_hv_pmos w=2400u l=0.8u ng=240 as=459p ad=456p ps=2511.8u pd=2491.2u   ; matched to XMINP

* FOLDED CASCODE SUMMING STAGE
XMSINKL FOLD_L BIAS_N VSS VSS sg13_hv_nmos w=200u l=2u ng=50 as=39.2p ad=38p ps=227.6u pd=219u   ; 25 times XMBND, 500 uA, 100 uA left for the branch
XMSINKR FOLD_R BIAS_N VSS VSS sg13_hv_nmos w=200u l=2u ng=50 as=39.2p ad=38p ps=227.6u pd=219u   ; matched to XMSINKL
XMCASNL MIRROR_G CASC_N FOLD_L VSS sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u   ; low-impedance folded node
XMCASNR GN CASC_N FOLD_R VSS sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u   ; matched to XMCASNL
XMMIRL MIRROR_L MIRROR_G VDD VDD sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u   ; wide-swing mirror, 100 uA
XMMIRR MIRROR_R MIRROR_G VDD VDD sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u   ; matched to XMMIRL
XMCASPL MIRROR_G CASC_P MIRROR_L VDD sg13_hv_pmos w=20u l=0.4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u   ; mirror cascode
XMCASPR GP CASC_P MIRROR_R VDD sg13_hv_pmos w=20u l=0.4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u   ; matched to XMCASPL

* CLASS AB CONTROL
* Floating pair between GP and GN. Each translinear loop sets the idle current of its output device.
XMABP GN AB_P GP VDD sg13_hv_pmos w=10u l=0.4u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; 2.5 times XMABPD
XMABN GP AB_N GN VSS sg13_hv_nmos w=5u l=0.45u as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; 2.5 times XMABND
XMABPR AB_P_MID AB_P_MID VDD VDD sg13_hv_pmos w=32u l=0.4u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u   ; 8 fingers of the MP finger
XMABPD AB_P AB_P AB_P_MID VDD sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; loop diode, its Vgs is copied by XMABP
XMABPS AB_P BIAS_N VSS VSS sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u   ; 20 uA through the pMOS loop
XMABNS AB_N IB_AMP VDD VDD sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; 20 uA through the nMOS loop
XMABND AB_N AB_N AB_N_MID VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; loop diode, its Vgs is copied by XMABN
XMABNR AB_N_MID AB_N_MID VSS VSS sg13_hv_nmos w=16u l=0.45u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u   ; 8 fingers of the MN finger

* OUTPUT PAIR
* One instance each, because replica_sense copies a single finger at 1:500.
* Idle current is about 2.1 mA at 20 uA in each loop, set by the 8:500 finger ratio to XMABPR and XMABNR.
XMP VOUT GP VDD VDD sg13_hv_pmos w=2000u l=0.4u ng=500 as=381.2p ad=380p ps=2199u pd=2190u   ; 4 um fingers, sources 50 mA at 0.6 V drop at the slow corner
XMN VOUT GN VSS VSS sg13_hv_nmos w=1000u l=0.45u ng=500 as=190.6p ad=190p ps=1195u pd=1190u   ; 2 um fingers, sinks 50 mA at 0.8 V at the slow corner

* SLEW BOOSTER
* A degenerated pair on the same inputs, each side loaded by a threshold sink above its half
* of the tail, so nothing flows at DC. Beyond 20 to 40 mV of error the excess is mirrored
* out. A rising output pulls it equally from both cascode sources, where the first stage's
* own current enters, because a pull on a gate node alone cut the phase margin at 50 mA
* sourced to 3 degrees. A falling output pushes it into GP. The push's sink sits half as
* far above the tail as the pull's, because with the push off a 12.7 V/us fall rang by
* 28% at fast while the stage sourced the whole load.
* Beyond the dead zone the pull's transconductance is 0.63, 0.67, 0.67 and 0.69 times gm1 at
* slow_cold, slow, tt and fast (3.7 to 5.3 mS against 5.7 to 7.6 mS), and the push's is 0.14,
* 0.11, 0.13 and 0.18 times gm1 (0.6 to 1.4 mS), as `make booster-gm` reads them.
XMBTAILA BOOST_SA IB_AMP VDD VDD sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u   ; 40 uA a side
XMBTAILB BOOST_SB IB_AMP VDD VDD sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u   ; matched to XMBTAILA
XRBOOST BOOST_SA BOOST_SB VSS rppd w=1u l=5u b=0   ; with the pair, full current at about 300 mV of error
XMBINA BOOST_DOWN VREF BOOST_SA VDD sg13_hv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u   ; 80 um2 keeps its offset well inside the 30 mV dead zone
XMBINB BOOST_UP FB_GATE BOOST_SB VDD sg13_hv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u   ; matched to XMBINA
XMBREF BOOST_REF IB_AMP VDD VDD sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; threshold from the same reference as the tails, 20 uA to save supply current
XMBREFD BOOST_REF BOOST_REF VSS VSS sg13_hv_nmos w=10u l=2u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u   ; 4 fingers of the sinks' 2.5 um
XMBTHA BOOST_DOWN BOOST_REF VSS VSS sg13_hv_nmos w=21.25u l=2u ng=9 as=4.39p ad=4.39p ps=27.33u pd=27.33u   ; 42.5 uA, 6.25% above the half tail, so the push conducts on a 12.7 V/us fall
XMBTHB BOOST_UP BOOST_REF VSS VSS sg13_hv_nmos w=22.5u l=2u ng=9 as=4.65p ad=4.65p ps=28.72u pd=28.72u   ; 9 fingers of 2.5 um, 45 uA, 12.5% above the 40 uA half tail
XMBUPD BOOST_UP BOOST_UP VSS VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; short, so its gate node stays fast at a few uA
XMBUPF FOLD_R BOOST_UP VSS VSS sg13_hv_nmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u   ; 16 times, up to 0.56 mA, so the pull stays below gm1 at every corner
XMBUPM MIRROR_R BOOST_UP VSS VSS sg13_hv_nmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u   ; matched to XMBUPF
XMBDND BOOST_DOWN BOOST_DOWN VSS VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; as XMBUPD
XMBDNM BOOST_P BOOST_DOWN VSS VSS sg13_hv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u   ; 4 times
XMBDNP BOOST_P BOOST_P VDD VDD sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; folds the push up to VDD
XMBDNO GP BOOST_P VDD VDD sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; as XMBDNP, up to 0.14 mA, because twice that rang at 100 MHz while sourcing

* COMPENSATION
* Cascoded Miller capacitors feed the cascode sources, so L_eff goes with the gate node's own
* capacitance and not with Cc. Every capacitor from GP or GN to a rail or to VOUT adds to L_eff,
* so the gate nodes carry only a 0.5 pF Miller part on GN, which damps the nMOS inner loop at
* 50 mA sinking, and XCAB between the two gates.
* MIM parts are at most 6 pF each, below the PCell's 8 pF.
* A 5 V/us output edge draws 75 uA through XCCASP against a branch current of about 60 uA at
* slow_cold. Any larger and the first stage slews on the rising envelope (18 pF doubled the
* tracking error at slow_cold), any smaller and the gain margin while sourcing fell to 11 dB
* (the loop bench's earlier points, before XCAB).
XCCASP1 MIRROR_R VOUT cap_cmim w=57.7u l=57.7u   ; 15 pF in three, holds the crossover with the larger gm1
XCCASP2 MIRROR_R VOUT cap_cmim w=57.7u l=57.7u
XCCASP3 MIRROR_R VOUT cap_cmim w=57.7u l=57.7u
XCCASN1 FOLD_R VOUT cap_cmim w=50u l=50u   ; 7.5 pF in two
XCCASN2 FOLD_R VOUT cap_cmim w=50u l=50u
XCMILN GN VOUT cap_cmim w=18.3u l=18.3u   ; 0.5 pF
* While one output device carries the load, the other's gate is held only by the floating
* transistor still conducting: at 8 mA sourced, slow_cold, XMABN's 0.46 mS with an estimated 1.7 pF
* on GN makes a pole near 43 MHz in the half of the first stage's signal that reaches GP
* through it, and the gain margin fell to 9.1 dB. XCAB carries that half past XMABN above
* about 25 MHz, and the least gain margin over the loop bench's points is 12.3 dB at slow_cold.
* The gates move together at the loop's operating points, so L_eff does not grow.
XCAB GP CAB_M cap_cmim w=44.7u l=44.7u   ; 3 pF, where 2 pF alone left 11.6 dB at slow_cold
XRCAB CAB_M GN VSS rppd w=2u l=1.5u b=0   ; 230 ohm, zero near 230 MHz; with the capacitor alone the loop bench's start from zero failed at fast

* FEEDBACK DIVIDER
XRTOP VOUT FB VSS rppd w=2u l=153.8u b=0   ; 20 kohm, 40 uA at 1.6 V
XRBOT FB VSS VSS rppd w=2u l=153.8u b=0   ; matched to XRTOP
XRLINK FB FB_GATE VSS rppd w=5u l=0.5u b=0   ; about 40 ohm, loop-break point of the loop testbench, pole with the input gate near 1 GHz
* The input gate is bootstrapped by the tail whenever one side of the pair is off, so the
* flat divider must not lean on it. With only 1 pF below, a slewing output reached FB at
* 0.8 of its step and hid half of the error from the pair and the booster.
XCTOP1 VOUT FB cap_cmim w=57.7u l=57.7u   ; 10 pF in two, equals XCBOT plus the input gate
XCTOP2 VOUT FB cap_cmim w=57.7u l=57.7u
XCBOT1 FB VSS cap_cmim w=48.3u l=48.3u   ; 7 pF in two, 0.59 of a fast step with the gate bootstrapped
XCBOT2 FB VSS cap_cmim w=48.3u l=48.3u

.ends lin_amp

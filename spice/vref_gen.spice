* Reference and bias generator

* Buffer loop split at the sense input, so that a bench can open it
.subckt vref_core ibias bias_i bias_q vref sense vdd vss

* Bias from the 20 uA reference
xnbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ unit 20 uA sink, same unit as the TIA
xnpbias pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10 mult=10 $ ten units feed the PMOS diode, so 200 uA charges the mirror gates on pbias at power-up
xppbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=10 mult=10 $ ten 20 uA units, same gate voltage as one
xpbi bias_i pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=1 $ 20 uA to the I TIA
xpbq bias_q pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=1 $ 20 uA to the Q TIA

* Target voltage
* Half of vref follows vdd and half follows the bias current times a resistor, so the
* low-supply corner (high resistors) and the high-supply corner (low resistors) cancel.
xpref target pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=1 $ 20 uA into the divider
xrtop vdd target vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=80 $ 90 kohm, vdd/8 at the target
xrbot target vss vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=11 $ 13.4 kohm, about 11.7 kohm with xrtop for the current's half
xctarget target vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1.0 pF, 12 ns with the divider so that the target is up before vref

* Error amplifier, a degenerated PMOS pair with cascoded mirrors on both sides
* Every mirror output sits at the drain voltage of its input, so that the pull-up and pull-down
* currents stay three times the pair currents. The plain mirrors differed by up to 5%, which set
* vref 13 mV below the target at ss_cold and 8 mV above it at ff_hot.
xptails tsense pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=1 $ 20 uA
xptailt ttarget pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=1 $ matches xptails
xrdeg tsense ttarget vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=13.5 $ about 15 kohm, keeps the wider pair's crossover near the old one
xpsense dsense sense tsense tsense sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=1 $ low overdrive leaves the tail 0.22 V above saturation at ss_cold
xptarget dtarget target ttarget ttarget sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=1 $ matches xpsense
xndsense dsense dsense vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1 $ wide for a low gate voltage, leaves the pair 0.18 V above saturation at ff_hot
xndtarget dtarget dtarget vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1 $ matches xndsense
xnmsense nsc dsense vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1 $ same unit as xndsense
xnsc pmir ncasc nsc vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1 $ holds xnmsense at the diode's drain voltage
xpdmir p1 pmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=1 $ PMOS mirror lets the drive rise above the follower's threshold, wide for a low saturation voltage
xpdc pmir pcasc p1 vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=2 ad=46.4 as=46.4 pd=320.58 ps=320.58 m=1 $ low-voltage cascode, wide for a small saturation voltage at ff_hot
xpmup p2 pmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=3 mult=3 $ three times the pair current, 60 uA to slew the drive
xpuc drive pcasc p2 vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=2 ad=46.4 as=46.4 pd=320.58 ps=320.58 m=3 mult=3 $ matches xpdc
xnmdown ndc dtarget vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=3 mult=3 $ matches xpmup
xndc drive ncasc ndc vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=3 mult=3 $ matches xnsc

* Cascode bias
* Two stacked diodes of the load unit put the NMOS cascodes' sources one gate voltage up. The
* PMOS diode sets the PMOS cascodes; at ff_hot each PMOS mirror device and its cascode keep
* about 50 mV above saturation, so this size has little room either way.
xpcasc ncasc pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=1 $ 20 uA
xncasc1 ncasc ncasc nc1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1 $ same unit as xndsense
xncasc2 nc1 nc1 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1 $ same unit as xndsense
xnpcasc pcasc ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ 20 uA, same unit as xnbias
xppcasc pcasc pcasc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58 m=1 $ sets both PMOS mirror devices about 0.3 V below vdd

* Loop compensation
* Part of the drive capacitance returns to vdd, so that the supply ramp lifts the drive to the
* follower's threshold and vref starts to rise with the supply instead of after a slew.
xcdrive czero vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5.1 pF, dominant pole, crossover near 3.5 MHz
xrzero drive czero vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=5 $ 6 kohm, zero near the follower's pole on the vref load
xcdup drive vdd sky130_fd_pr__cap_mim_m3_1 w=29 l=29 $ 1.8 pF, a quarter of the drive capacitance, so the ramp lifts the drive by about 0.4 V

* Output
* The follower sources the start-up charge and the canceller's reset pulses; a fixed sink takes
* the TIA feedback currents that flow into vref.
xnfollow vdd drive vref vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=24 mult=24 $ near weak inversion at 0.4 mA for gm, several mA at start-up
xpsinkfeed nsink pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=2 mult=2 $ 40 uA into the sink diode
xnsinkdiode nsink nsink vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2 $ same unit as xnsink
xnsink vref nsink vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=32 mult=32 $ 640 uA, above the 240 uA of TIA feedback current with margin
xcdec vref vss sky130_fd_pr__cap_mim_m3_1 w=224 l=224 $ 100 pF, takes the canceller reset pulses
.ends vref_core

.subckt vref_gen ibias bias_i bias_q vref vdd vss
xcore ibias bias_i bias_q vref vref vdd vss vref_core
.ends vref_gen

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
xctarget target vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF, filters divider and mirror noise

* Error amplifier
xptail tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=1 $ 20 uA
xpsense dsense sense tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=1 $ low gm sets the loop bandwidth with xcc
xptarget gate target tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=1 $ matches xpsense
xnmir1 dsense dsense vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ mirror load, 10 uA
xnmir2 gate dsense vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ matches xnmir1

* Output
xnsink vref gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16 mult=16 $ sinks the standing current plus the TIA feedback currents, about 1 mA
xpstand vref pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=36 mult=36 $ 720 uA, charges the 340 pF on vref (decoupling, Cbb and reservoirs) within about 250 ns of power-up
xcc gate vref sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF Miller, splits the poles against the decoupling
xcdec vref vss sky130_fd_pr__cap_mim_m3_1 w=224 l=224 $ 100 pF, takes the canceller reset pulses
.ends vref_core

.subckt vref_gen ibias bias_i bias_q vref vdd vss
xcore ibias bias_i bias_q vref vref vdd vss vref_core
.ends vref_gen

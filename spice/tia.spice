* Baseband TIA

* OTA with its feedback network, split at the outputs so that a bench can open the loops
.subckt tia_core inp inn outp outn fbp fbn vref ibias vdd vss

* Bias from the 20 uA reference
xnbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ unit 20 uA sink, long for matching
xnpbias pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10 mult=10 $ ten units feed the PMOS diode, so 200 uA charges the mirror gates on pbias at power-up
xppbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=10 mult=10 $ ten 20 uA units, same gate voltage as one

* Input stage
xptail tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=34 mult=34 $ about 700 uA tail, sets gm of the pair
xpin1 d1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 m=10 mult=10 $ 500 um2 for 0.4 mV offset, near weak inversion for noise
xpin2 d2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 m=10 mult=10 $ matches xpin1
xnld1 d1 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=11 mult=11 $ fixed 220 uA of the load, long to keep its noise low
xnld2 d2 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=11 mult=11 $ matches xnld1
xncm1 d1 cmctl vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=6 mult=6 $ 120 uA under common-mode control, range covers the tail spread; wide to hold cmctl low
xncm2 d2 cmctl vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=6 mult=6 $ matches xncm1

* Output stage
xpsrc1 outn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=25 mult=25 $ about 550 uA, covers Rf current at full swing
xpsrc2 outp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=25 mult=25 $ matches xpsrc1
xnout1 outn d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8 mult=8 $ 7 mS puts the second pole far above the loop crossovers, low threshold leaves the pair headroom
xnout2 outp d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=8 mult=8 $ matches xnout1

* Miller compensation
xrz1 d1 z1 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=2 $ nulling resistor, zero into the left half plane
xrz2 d2 z2 vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=2 $ matches xrz1
xcc1 z1 outn sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1.0 pF, unity gain near 700 MHz for the 15 MHz pole
xcc2 z2 outp sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ matches xcc1

* Output common-mode sense, scaled to vref
xrst1 fbp cms vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=35 $ 40 kohm, light load on the outputs
xrst2 fbn cms vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=35 $ matches xrst1
xrsb cms vss vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=20 $ 23.4 kohm, output common mode near 0.8 V
xcst1 fbp cms sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF bypass keeps the sense flat past the CM crossover
xcst2 fbn cms sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ matches xcst1
xcsb cms vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ with the sense gate, same ratio as the resistors

* Common-mode amplifier
xpctail ctail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=2 mult=2 $ 40 uA
xpcs cmctl cms ctail ctail sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 m=1 $ sets the CM crossover near 55 MHz, well below the second pole
xpcr dc2 cmref ctail ctail sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 m=1 $ matches xpcs

* Common-mode reference, a quarter of the supply
* It is taken from vdd rather than vref: the Rf current returns into vref through the mixer shunts,
* so an output common mode tied to vref fed back positively and latched both at the rail on power-up.
xrcm1 vdd cmref vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=59.2 $ 60 kohm, 22 uA with xrcm2
xrcm2 cmref vss vss sky130_fd_pr__res_high_po_0p35 w=0.35 l=19.1 $ 20 kohm, 0.45 V at 1.8 V as vref was
xccm cmref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, keeps supply noise out of the CM reference
xncd1 cmctl cmctl vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1 $ unit diode, low threshold and low overdrive keep xpcs 0.1 V above saturation at ff_hot
xncd2 dc2 dc2 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1 $ balances xncd1

* Feedback
xrfp fbp inp vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=21.7 $ 5.5 kohm, sets the transimpedance
xrfn fbn inn vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=21.7 $ matches xrfp
xcfp fbp inp sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ 1.6 pF, damps the 15 MHz pole
xcfn fbn inn sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ matches xcfp

* Reservoir
xcresp inp vss sky130_fd_pr__cap_mim_m3_1 w=141 l=141 $ 40 pF, more than ten full canceller banks
xcresn inn vss sky130_fd_pr__cap_mim_m3_1 w=141 l=141 $ matches xcresp
.ends tia_core

.subckt tia inp inn outp outn vref ibias vdd vss
xcore inp inn outp outn outp outn vref ibias vdd vss tia_core
.ends tia

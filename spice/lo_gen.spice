* sicrx 4-phase LO generator

.subckt lo_gen clk2x rst_n lo0 lo1 lo2 lo3 lo_tx clk_cal vdd vss

* split clk2x
* clk_n comes through an inverter and clk_p through a transmission gate, so ck and ckb are each two
* stages from clk2x.
xinp clk_n clk2x vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6 and 2 um give equal rise and fall delay into the ck buffer
xinn clk_n clk2x vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtgn clk2x vdd clk_p vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5 and 4.5 um match the inverter's mean delay at tt
xtgp clk2x vss clk_p vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xsp1 clk_n clk_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a third of the input stage, holds clk_n and clk_p complementary
xsn1 clk_n clk_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp2 clk_p clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn2 clk_p clk_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffer ck and ckb
xckp ck clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 nf=4 ad=1.885 as=2.827 pd=14.16 ps=21.24 $ four phase gates and two latches, about 100 fF
xckn ck clk_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xckbp ckb clk_p vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 nf=4 ad=1.885 as=2.827 pd=14.16 ps=21.24 $ same as ck
xckbn ckb clk_p vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* align the ck and ckb crossings
* The inverter and the transmission gate drift apart over the corners. This pair pulls the crossings back
* together, which holds the phase centres within about half a degree.
xcp1 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a third of the buffer
xcn1 ck ckb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp2 ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcn2 ckb ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* divide in quadrature
* Two static latches form a toggle loop. Latch A is open while ck is high and sets ar = not af, and
* latch B is open while ckb is high and copies ar into af. Each select changes two or three stages after
* the edge that opens its latch, so it moves only while the clock that it gates is low: at least 75 ps
* after that clock falls (ff_hot) and 300 ps before it rises (ss_cold).
xrst rst_n vss vss vdd vdd rst sky130_fd_sc_hd__inv_1

* set ar = not af while ck is high, ar = 0 in reset
xap1 a_up1 af vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um, twice the nfets, for three pfets in series
xap2 a_up2 rst a_up1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xap3 a_hold ckb a_up2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xan1 a_hold ck a_down vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xan2 a_down af vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xan3 a_down rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xakp1 a_kup ar_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ keeper, smallest size, only holds the node
xakp2 a_hold ck a_kup vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xakn1 a_hold ckb a_kdown vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xakn2 a_kdown ar_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xarnp ar_n a_hold vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two selects, the keeper and the ar buffer
xarnn ar_n a_hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xarp ar ar_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two selects and latch B
xarn ar ar_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* copy ar into af while ckb is high
xbp1 b_up a_hold vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same drive as latch A
xbp2 b_hold ck b_up vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbn1 b_hold ckb b_down vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn2 b_down a_hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbkp1 b_kup af vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ keeper, smallest size
xbkp2 b_hold ckb b_kup vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbkn1 b_hold ck b_kdown vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbkn2 b_kdown af vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xafp af b_hold vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two selects, latch A, the keeper, the af_n buffer and the clk_cal divider
xafn af b_hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xafnp af_n af vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two selects
xafnn af_n af vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate the 25% phases
* Each clock drives four gates, two of them selected in every half period, so ck and ckb see the same
* load whichever phase is next. rst_n disables every gate, so the LO outputs stay low during reset.
xg0 ck af_n rst_n gate0 vdd vss lo_gate
xg1 ckb ar rst_n gate1 vdd vss lo_gate
xg2 ck af rst_n gate2 vdd vss lo_gate
xg3 ckb ar_n rst_n gate3 vdd vss lo_gate
xgt ck af_n rst_n gate_tx vdd vss lo_gate
xgd ck af rst_n balance_ck vdd vss lo_gate
xgx ckb ar rst_n balance_ckb1 vdd vss lo_gate
xgy ckb ar_n rst_n balance_ckb2 vdd vss lo_gate

* drive the switch gates
xd0 gate0 lo0 vdd vss lo_driver
xd1 gate1 lo1 vdd vss lo_driver
xd2 gate2 lo2 vdd vss lo_driver
xd3 gate3 lo3 vdd vss lo_driver

* copy lo0's path for lo_tx
xdt gate_tx lo_tx vdd vss lo_driver
xmt vss lo_tx vss vss sky130_fd_pr__nfet_01v8_lvt w=320 l=0.15 nf=16 ad=46.4 as=52.2 pd=324.64 ps=365.22 $ with the 100 fF at the pin, matches lo0's 391 um of switch gates and 80 fF of wire
xct lo_tx vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ 300 fF: lo0 now carries 350 fF of extracted canceller wiring and 40 fF between blocks, 310 fF more than the 80 fF that xmt matches

* divide af by 4 for clk_cal
xc1 af c1_n rst_n vss vss vdd vdd c1 c1_n sky130_fd_sc_hd__dfrbp_1
xc2 c1 c2_n rst_n vss vss vdd vdd clk_cal c2_n sky130_fd_sc_hd__dfrbp_1

.ends lo_gen

* NAND of clock, select and enable
* The slow fall through three nfets against the fast rise through one pfet turns each phase on 18 to 28 ps
* after its neighbour turns off over the corners, so the driver can have matched edges.
.subckt lo_gate ck sel en out vdd vss
xpc out ck vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ fast turn-off of the phase
xps out sel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds an unselected gate high
xpe out en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the gate high in reset
xnc out ck mid1 vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ 2.8 um in a stack of three sets the non-overlap
xns mid1 sel mid2 vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
xne mid2 en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends lo_gate

* tapered driver, matched edges
.subckt lo_driver in out vdd vss
xp1 s1 in vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 $ with the next two stages, makes the driver's rising and falling delays equal
xn1 s1 in vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xp2 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ fan-out about 5 into the output stage
xn2 s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xp3 out s2 vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54 $ about equal drive up and down, 40 to 60 ps edges (20 to 80%) on a phase's switch gates
xn3 out s2 vss vss sky130_fd_pr__nfet_01v8 w=44 l=0.15 nf=10 ad=6.38 as=7.656 pd=46.9 ps=56.28
.ends lo_driver

* sicrx charge-sampling canceller

.subckt canceller tx lo0 lo1 lo2 lo3 ci0 ci1 ci2 ci3 ci4 si cq0 cq1 cq2 cq3 cq4 sq half
+ vg_ip vg_in vg_qp vg_qn vref vdd vss

* replica port bias and load
* 20 kohm holds the unterminated port at vref and draws little of the replica's current
xrb tx vref vss sky130_fd_pr__res_high_po w=0.35 l=19.1
* 120 fF brings the port to the RF port's capacitance (four 60 um switch drains), so both lags move together
xcp tx vss sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6

* Rx
* 92 ohm, about 127 ohm with the port's 25 ohm and a sampling switch; with Cs it sets how closely the
* charge follows the poly corners, as the receive path's current does. Drawn wide so that the contact
* ends are only a fifth of it.
xrx tx xs vss sky130_fd_pr__res_high_po w=22.92 l=5.21

* samplers, integrate in phase k and reset in phase k+2
xsp0 xs lo0 cs0 lo2 vref vss csampler
xsp1 xs lo1 cs1 lo3 vref vss csampler
xsp2 xs lo2 cs2 lo0 vref vss csampler
xsp3 xs lo3 cs3 lo1 vref vss csampler

* code and sign decoders, static
xdi ci0 ci1 ci2 ci3 ci4 si halfn pi0 pi1 pi2 pi3 pi4 pih ni0 ni1 ni2 ni3 ni4 nih
+ ui0 ui1 ui2 ui3 ui4 vdd vss decoder
xdq cq0 cq1 cq2 cq3 cq4 sq halfn pq0 pq1 pq2 pq3 pq4 pqh nq0 nq1 nq2 nq3 nq4 nqh
+ uq0 uq1 uq2 uq3 uq4 vdd vss decoder
xnh half vss vss vdd vdd halfn sky130_fd_sc_hd__inv_1

* banks
* pair A serves paths 0 and 2 (share in phases 1 and 3, dump in 2 and 0), pair B paths 1 and 3.
* The I bank of path k dumps into node k and the Q bank into node k+1; the sign swaps k and k+2.
xbia cs0 cs2 lo1 lo3 lo2 lo0 vg_ip vg_in pi0 pi1 pi2 pi3 pi4 pih ni0 ni1 ni2 ni3 ni4 nih
+ ui0 ui1 ui2 ui3 ui4 halfn vref vss cbank
xbqa cs0 cs2 lo1 lo3 lo2 lo0 vg_qp vg_qn pq0 pq1 pq2 pq3 pq4 pqh nq0 nq1 nq2 nq3 nq4 nqh
+ uq0 uq1 uq2 uq3 uq4 halfn vref vss cbank
xbib cs1 cs3 lo2 lo0 lo3 lo1 vg_qp vg_qn pi0 pi1 pi2 pi3 pi4 pih ni0 ni1 ni2 ni3 ni4 nih
+ ui0 ui1 ui2 ui3 ui4 halfn vref vss cbank
xbqb cs1 cs3 lo2 lo0 lo3 lo1 vg_in vg_ip pq0 pq1 pq2 pq3 pq4 pqh nq0 nq1 nq2 nq3 nq4 nqh
+ uq0 uq1 uq2 uq3 uq4 halfn vref vss cbank

.ends canceller

.subckt csampler xs lo cs rst vref vss
* 60 um puts about 10 ohm in series with Rx; 24 fingers of 2.5 um keep each finger's poly delay
* under a picosecond
xsw xs lo cs vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=24 ad=8.7 as=8.7 pd=77 ps=77
* Cs 6.3 pF, 6.7 pF with the drawn cs wiring: Rx Cs of about 1.4 windows keeps the exponentially
* weighted sample near the window centre, as the receive path's average is
xcs cs vss sky130_fd_pr__cap_mim_m3_1 w=56 l=56
* reset in one phase: 50 um and 6.5 pF give about 80 ps
xrs cs rst vref vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=20 ad=7.25 as=7.25 pd=64.5 ps=64.5
.ends csampler

* Unit selects for one axis: p to the positive node, n to the negative node, u back to vref.
* The half element takes the sign opposite to the trial.
.subckt decoder b0 b1 b2 b3 b4 s hn p0 p1 p2 p3 p4 ph n0 n1 n2 n3 n4 nh u0 u1 u2 u3 u4 vdd vss
* Each select drives up to 144 um of switch gates in two banks and about 700 um of drawn wire. With
* inv_1 and nor2_1 a newly selected MSB took about 15 ns to reach its full charge at ss_cold in the
* extracted canceller, a quarter of the FSM's wait; inv_4 and nor2_4 cut that to a few ns.
xi0 b0 vss vss vdd vdd u0 sky130_fd_sc_hd__inv_4
xi1 b1 vss vss vdd vdd u1 sky130_fd_sc_hd__inv_4
xi2 b2 vss vss vdd vdd u2 sky130_fd_sc_hd__inv_4
xi3 b3 vss vss vdd vdd u3 sky130_fd_sc_hd__inv_4
xi4 b4 vss vss vdd vdd u4 sky130_fd_sc_hd__inv_4
xis s vss vss vdd vdd sn sky130_fd_sc_hd__inv_4
xp0 u0 s vss vss vdd vdd p0 sky130_fd_sc_hd__nor2_4
xp1 u1 s vss vss vdd vdd p1 sky130_fd_sc_hd__nor2_4
xp2 u2 s vss vss vdd vdd p2 sky130_fd_sc_hd__nor2_4
xp3 u3 s vss vss vdd vdd p3 sky130_fd_sc_hd__nor2_4
xp4 u4 s vss vss vdd vdd p4 sky130_fd_sc_hd__nor2_4
xph hn sn vss vss vdd vdd ph sky130_fd_sc_hd__nor2_4
xn0 u0 sn vss vss vdd vdd n0 sky130_fd_sc_hd__nor2_4
xn1 u1 sn vss vss vdd vdd n1 sky130_fd_sc_hd__nor2_4
xn2 u2 sn vss vss vdd vdd n2 sky130_fd_sc_hd__nor2_4
xn3 u3 sn vss vss vdd vdd n3 sky130_fd_sc_hd__nor2_4
xn4 u4 sn vss vss vdd vdd n4 sky130_fd_sc_hd__nor2_4
xnh hn s vss vss vdd vdd nh sky130_fd_sc_hd__nor2_4
.ends decoder

.subckt cbank cs_a cs_b sh_a sh_b dp_a dp_b n_pos n_neg p0 p1 p2 p3 p4 ph n0 n1 n2 n3 n4 nh
+ u0 u1 u2 u3 u4 uh vref vss

* binary units and the half element
xu0 t0 cs_a cs_b sh_a sh_b dp_a dp_b n_pos n_neg p0 n0 u0 vref vss unit_switches k=1
xc0 t0 vss cu1
xu1 t1 cs_a cs_b sh_a sh_b dp_a dp_b n_pos n_neg p1 n1 u1 vref vss unit_switches k=2
xc1 t1 vss cu2
xu2 t2 cs_a cs_b sh_a sh_b dp_a dp_b n_pos n_neg p2 n2 u2 vref vss unit_switches k=4
xc2 t2 vss cu4
xu3 t3 cs_a cs_b sh_a sh_b dp_a dp_b n_pos n_neg p3 n3 u3 vref vss unit_switches k=8
xc3 t3 vss cu8
xu4 t4 cs_a cs_b sh_a sh_b dp_a dp_b n_pos n_neg p4 n4 u4 vref vss unit_switches k=16
xc4 t4 vss cu16
xuh th cs_a cs_b sh_a sh_b dp_a dp_b n_pos n_neg ph nh uh vref vss unit_switches k=0.5
* half element, 27.5 fF: with its 12 fF of drawn wiring it weighs half of the drawn unit
xch th vss sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55

.ends cbank

* Switches of one unit; every width scales with the unit, so each unit settles with the same time constant
* and its switch parasitics only scale its weight.
* The dump phase switch comes first, then the static select, so two switches lie in series in every dump
* and no resistance is shared between units.
.subckt unit_switches top cs_a cs_b sh_a sh_b dp_a dp_b n_pos n_neg p n u vref vss k=1
* share, 1.26 um a Cu: with 0.84 um here and 1.5 um in the dump the full scale at ss_cold was 3.5% lower,
* because the slow switches did not settle
xsa top sh_a cs_a vss sky130_fd_pr__nfet_01v8_lvt w={1.26*k} l=0.15 ad={0.365*k} as={0.365*k} pd={2.52*k+0.58} ps={2.52*k+0.58}
xsb top sh_b cs_b vss sky130_fd_pr__nfet_01v8_lvt w={1.26*k} l=0.15 ad={0.365*k} as={0.365*k} pd={2.52*k+0.58} ps={2.52*k+0.58}
* dump phases, 2.25 um a Cu each, so that the dump settles at ss_cold with the select in series
xda top dp_a ma vss sky130_fd_pr__nfet_01v8_lvt w={2.25*k} l=0.15 ad={0.653*k} as={0.653*k} pd={4.5*k+0.58} ps={4.5*k+0.58}
xdb top dp_b mb vss sky130_fd_pr__nfet_01v8_lvt w={2.25*k} l=0.15 ad={0.653*k} as={0.653*k} pd={4.5*k+0.58} ps={4.5*k+0.58}
* selects, same width as the phase switches; path b dumps on the other node for the same sign
xap ma p n_pos vss sky130_fd_pr__nfet_01v8_lvt w={2.25*k} l=0.15 ad={0.653*k} as={0.653*k} pd={4.5*k+0.58} ps={4.5*k+0.58}
xan ma n n_neg vss sky130_fd_pr__nfet_01v8_lvt w={2.25*k} l=0.15 ad={0.653*k} as={0.653*k} pd={4.5*k+0.58} ps={4.5*k+0.58}
xbp mb p n_neg vss sky130_fd_pr__nfet_01v8_lvt w={2.25*k} l=0.15 ad={0.653*k} as={0.653*k} pd={4.5*k+0.58} ps={4.5*k+0.58}
xbn mb n n_pos vss sky130_fd_pr__nfet_01v8_lvt w={2.25*k} l=0.15 ad={0.653*k} as={0.653*k} pd={4.5*k+0.58} ps={4.5*k+0.58}
* unselected, back to vref in the dump phases, 1.26 um a Cu
xar ma u vref vss sky130_fd_pr__nfet_01v8_lvt w={1.26*k} l=0.15 ad={0.365*k} as={0.365*k} pd={2.52*k+0.58} ps={2.52*k+0.58}
xbr mb u vref vss sky130_fd_pr__nfet_01v8_lvt w={1.26*k} l=0.15 ad={0.365*k} as={0.365*k} pd={2.52*k+0.58} ps={2.52*k+0.58}
.ends unit_switches

* unit capacitor, drawn as separate instances so each carries its own mismatch. The full scale moves
* with about 0.55 of the unit, because the banks share the sampled charge with Cs: 85 fF put it at
* 1.04 to 1.11 A_FR over the corners and 80.4 fF at 1.01 to 1.09; about 76 fF centres the spread in
* the plan's 0.95 to 1.08. The drawn top plate's wiring adds about 12 fF a unit in the extraction, so
* the plate is 5.5 um (64 fF in the kit's model) and the schematic alone runs about 16% light.
* A full bank (2.4 pF) keeps about 5% of its charge while it dumps into the 42 pF summing node.
.subckt cu1 t vss
xc t vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
.ends cu1
.subckt cu2 t vss
xa t vss cu1
xb t vss cu1
.ends cu2
.subckt cu4 t vss
xa t vss cu2
xb t vss cu2
.ends cu4
.subckt cu8 t vss
xa t vss cu4
xb t vss cu4
.ends cu8
.subckt cu16 t vss
xa t vss cu8
xb t vss cu8
.ends cu16

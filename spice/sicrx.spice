* sicrx top level

.subckt sicrx rf tx clk2x rst_n ibias ci0 ci1 ci2 ci3 ci4 si cq0 cq1 cq2 cq3 cq4 sq half cmp_clk
+ out_ip out_in out_qp out_qn cmp_i cmp_q lo_tx clk_cal vref vdd vss

* analog core, canceller outputs straight onto the summing nodes
xcore rf tx clk2x rst_n ibias bci0 bci1 bci2 bci3 bci4 bsi bcq0 bcq1 bcq2 bcq3 bcq4 bsq bhalf
+ out_ip out_in out_qp out_qn vg_ip vg_in vg_qp vg_qn vg_ip vg_in vg_qp vg_qn lo_tx clk_cal vref vdd vss sicrx_core

* comparators, wired so that dec = 1 when the residue lies along a positive code
xki out_in out_ip bclk cmp_i vdd vss comparator
xkq out_qn out_qp bclk cmp_q vdd vss comparator

* buffers from the calibration logic
* buf_2 is ample for the canceller's code decoders, whose static selects settle long before a decision
xb0 ci0 vss vss vdd vdd bci0 sky130_fd_sc_hd__buf_2
xb1 ci1 vss vss vdd vdd bci1 sky130_fd_sc_hd__buf_2
xb2 ci2 vss vss vdd vdd bci2 sky130_fd_sc_hd__buf_2
xb3 ci3 vss vss vdd vdd bci3 sky130_fd_sc_hd__buf_2
xb4 ci4 vss vss vdd vdd bci4 sky130_fd_sc_hd__buf_2
xbs si vss vss vdd vdd bsi sky130_fd_sc_hd__buf_2
xq0 cq0 vss vss vdd vdd bcq0 sky130_fd_sc_hd__buf_2
xq1 cq1 vss vss vdd vdd bcq1 sky130_fd_sc_hd__buf_2
xq2 cq2 vss vss vdd vdd bcq2 sky130_fd_sc_hd__buf_2
xq3 cq3 vss vss vdd vdd bcq3 sky130_fd_sc_hd__buf_2
xq4 cq4 vss vss vdd vdd bcq4 sky130_fd_sc_hd__buf_2
xqs sq vss vss vdd vdd bsq sky130_fd_sc_hd__buf_2
xbh half vss vss vdd vdd bhalf sky130_fd_sc_hd__buf_2
xbk cmp_clk vss vss vdd vdd bclk sky130_fd_sc_hd__buf_2

* comparator inputs, about 150 um from the TIA outputs
cwo0 out_ip vss 30f
cwo1 out_in vss 30f
cwo2 out_qp vss 30f
cwo3 out_qn vss 30f

.ends sicrx

* LO, both mixers, TIAs and reference
* The canceller's outputs (cn_*) are ports of their own, so that a bench can sense its charge;
* in the chip they are the summing nodes.
.subckt sicrx_core rf tx clk2x rst_n ibias ci0 ci1 ci2 ci3 ci4 si cq0 cq1 cq2 cq3 cq4 sq half
+ out_ip out_in out_qp out_qn cn_ip cn_in cn_qp cn_qn vg_ip vg_in vg_qp vg_qn lo_tx clk_cal vref vdd vss

* LO
xlo clk2x rst_n lo0 lo1 lo2 lo3 lo_tx clk_cal vdd vss lo_gen

* receive mixer and canceller share the phases and the summing nodes
xrx rf lo0 lo1 lo2 lo3 vg_ip vg_in vg_qp vg_qn vref vss rx_mixer
xcn tx lo0 lo1 lo2 lo3 ci0 ci1 ci2 ci3 ci4 si cq0 cq1 cq2 cq3 cq4 sq half
+ cn_ip cn_in cn_qp cn_qn vref vdd vss canceller

* TIAs and their reference
xvr ibias bias_i bias_q vref vdd vss vref_gen
xti vg_ip vg_in out_ip out_in vref bias_i vdd vss tia
xtq vg_qp vg_qn out_qp out_qn vref bias_q vdd vss tia

* wire estimates between the blocks; the canceller's own wiring comes from its extraction
* LO phases, about 200 um from lo_gen to the receive mixer and the canceller's edge
cw0 lo0 vss 40f
cw1 lo1 vss 40f
cw2 lo2 vss 40f
cw3 lo3 vss 40f
* summing nodes, about 100 um from the receive mixer to the TIAs
cwg0 vg_ip vss 20f
cwg1 vg_qp vss 20f
cwg2 vg_in vss 20f
cwg3 vg_qn vss 20f
.ends sicrx_core

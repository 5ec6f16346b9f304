* sicrx start-up from a supply ramp with the LO running
.include $ROOT/spice/sicrx.spice

.option bypass=1
.option klu

* supply ramp and reset
vdd vdd 0 pwl(0 0 20n {vdd})
iref vdd ibias 20u
vrst rst_src 0 pwl(0 0 30n 0 30.1n {vdd})
rrst rst_src rst_n 1k
crst rst_n 0 5f

* clk2x, 800 MHz through 50 ohm: a square wave with smooth edges (10 to 90% in 55 ps), the tanh of a
* cosine, because the corners of a trapezoid are breakpoints (a 60 ns run of the whole circuit took a
* quarter less CPU time without them)
bck ck_src 0 v = {vdd}/2*(1 + tanh(-8*cos(2*pi*800e6*(time - 25n))))*(time > 25n)
rck ck_src clk2x 50

* ports, transmitter off
* Both coupling capacitors start discharged, as on the board at power-up; the matched port
* charges its own within a few tens of ns once the LO runs.
vlk lk_src 0 0
rlks lk_src rf_ac 50
crf rf_ac rf 100p
vtx tx_src 0 0
rtxs tx_src tx_ac 50
rtxt tx_ac 0 50
ctx tx_ac tx 100p

* FSM idle after its reset: codes at zero, comparator clock low
vcode code0 0 0
clotx lo_tx 0 100f

xdut rf tx clk2x rst_n ibias code0 code0 code0 code0 code0 code0 code0 code0 code0 code0 code0 code0 code0 code0
+ out_ip out_in out_qp out_qn cmp_i cmp_q lo_tx clk_cal vref vdd 0 sicrx

.control
set num_threads=1
save v(vref) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(vdd) i(vdd) v(rf) v(tx)
+ v(xdut.xcore.bias_i) v(xdut.xcore.bias_q) v(xdut.xcore.xvr.xcore.pbias)
+ v(xdut.xcore.xti.xcore.pbias) v(xdut.xcore.xtq.xcore.pbias)
tran 50p 450n
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vref) v(out_ip) v(out_in) v(out_qp) v(out_qn) v(vdd) i(vdd) v(rf) v(tx)
+ v(xdut.xcore.bias_i) v(xdut.xcore.bias_q) v(xdut.xcore.xvr.xcore.pbias)
+ v(xdut.xcore.xti.xcore.pbias) v(xdut.xcore.xtq.xcore.pbias)
rusage totcputime
.endc
.end

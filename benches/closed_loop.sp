* sicrx closed-loop calibration from a checked operating point
.include $ROOT/spice/sicrx.spice

* bypass skips devices whose terminals did not move; it cuts the run by about a third.
* ngspice lowers the truncation-error tolerance to 1 once XSPICE devices are present, which doubles
* the time points; xtrtol = 7 restores the standard value.
.option bypass=1 xtrtol=7

.param flo=400e6 theta=45 range=0.75
* replica +6 dBm available from 50 ohm, leak -10 dBm + 20 log10(range)
.param arep={sqrt(8*50*4e-3)} aleak={range*sqrt(8*50*1e-4)}

* schedule, from the operating point at time zero
* The transmitter and the enable come on together, with the transmitter 10 dB low: the code-zero
* vector is taken so in the FSM's start wait and scaled, because at full level it clips the TIA at
* ss_cold. The transmitter steps to full level 85 ns before the first comparator decision, which
* decides the sign alone.
.param t_on=130n t_full=280n t_off=1420n t_stop=1550n
.csparam t_stop={t_stop}

* supply and reset
vdd vdd 0 {vdd}
iref vdd ibias 20u
vrst rst_src 0 pwl(0 0 2n 0 2.1n {vdd})
rrst rst_src rst_n 1k
crst rst_n 0 5f

* clk2x, 800 MHz through 50 ohm
vck ck_src 0 pulse(0 {vdd} 3n 50p 50p 575p 1.25n)
rck ck_src clk2x 50

* carrier phase from the centre of the loaded lo_tx pulse
* Track-and-hold pairs sample cos and sin of 2 pi f t at lo_tx's rising and at its falling
* half-supply crossing; their sum points at the pulse centre. One run serves, because the
* co-simulated FSM cannot be run twice in one deck.
bcos ph_c 0 v = cos(2*pi*flo*time)
bsin ph_s 0 v = sin(2*pi*flo*time)
blow lo_low 0 v = {vdd} - v(lo_tx)
sra ph_c rc_a lo_low 0 track
srb ph_s rs_a lo_low 0 track
crca rc_a 0 1p
crsa rs_a 0 1p
src rc_a rc_b lo_tx 0 track
srs rs_a rs_b lo_tx 0 track
crcb rc_b 0 1p
crsb rs_b 0 1p
sfa ph_c fc_a lo_tx 0 track
sfb ph_s fs_a lo_tx 0 track
cfca fc_a 0 1p
cfsa fs_a 0 1p
sfc fc_a fc_b lo_low 0 track
sfs fs_a fs_b lo_low 0 track
cfcb fc_b 0 1p
cfsb fs_b 0 1p
.model track sw vt={vdd/2} vh=0.01 ron=1 roff=1e12
bhc hc 0 v = (v(rc_b) + v(fc_b))/sqrt((v(rc_b) + v(fc_b))^2 + (v(rs_b) + v(fs_b))^2 + 1e-9)
bhs hs 0 v = (v(rs_b) + v(fs_b))/sqrt((v(rc_b) + v(fc_b))^2 + (v(rs_b) + v(fs_b))^2 + 1e-9)

* transmitter: the carrier peaks at the lo_tx centre, the leak leads it by theta
* en switches the transmitter, lvl holds it 10 dB low until t_full; 10 ns ramps
ven en 0 pwl(0 0 {t_on} 0 {t_on+10n} 1 {t_off} 1 {t_off+10n} 0)
vlvl lvl 0 pwl(0 0.316228 {t_full} 0.316228 {t_full+10n} 1)
bcar carrier 0 v = cos(2*pi*flo*time)*v(hc) + sin(2*pi*flo*time)*v(hs)
bcarq carrier_q 0 v = cos(2*pi*flo*time)*v(hs) - sin(2*pi*flo*time)*v(hc)
btx tx_src 0 v = v(en)*v(lvl)*arep*v(carrier)
blk lk_src 0 v = v(en)*v(lvl)*aleak*(v(carrier)*cos(theta*pi/180) + v(carrier_q)*sin(theta*pi/180))

* ports, coupled by 100 pF that the operating point leaves at its settled voltage
* The replica's 50 ohm termination sits on the source side, as the radio's coupler is terminated off chip.
rlks lk_src rf_ac 50
crf rf_ac rf 100p
rtxs tx_src tx_ac 50
rtxt tx_ac 0 50
ctx tx_ac tx 100p

* radio's LO input on lo_tx, about 100 um of wire and a buffer
clotx lo_tx 0 100f

* calibration enable with the transmitter
vcal cal_src 0 pwl(0 0 {t_on} 0 {t_on+0.1n} {vdd})
rcal cal_src cal_en 1k
ccal cal_en 0 5f

* calibration FSM in Icarus
ain [clk_cal rst_n cal_en cmp_i cmp_q] [d_clk d_rst d_en d_cmpi d_cmpq] fsm_in
.model fsm_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
afsm [d_clk d_rst d_en d_cmpi d_cmpq]
+ [d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_cq5 d_cq4 d_cq3 d_cq2 d_cq1 d_cq0 d_half d_cmpclk d_busy d_done d_sati d_satq d_fail]
+ fsm
.model fsm d_cosim simulation="ivlng" delay=0.3n sim_args=["$ROOT/build/fsm/cal_fsm.vvp"]
aout [d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_cq5 d_cq4 d_cq3 d_cq2 d_cq1 d_cq0 d_half d_cmpclk d_busy d_done d_sati d_satq d_fail]
+ [si ci4 ci3 ci2 ci1 ci0 sq cq4 cq3 cq2 cq1 cq0 half cmp_clk busy done sat_i sat_q fail] fsm_out
.model fsm_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p

xdut rf tx clk2x rst_n ibias ci0 ci1 ci2 ci3 ci4 si cq0 cq1 cq2 cq3 cq4 sq half cmp_clk
+ out_ip out_in out_qp out_qn cmp_i cmp_q lo_tx clk_cal vref vdd 0 sicrx

.control
set num_threads=1
save v(out_ip) v(out_in) v(out_qp) v(out_qn) v(vref) v(en) v(lvl) v(cal_en) v(done) v(busy) v(fail) v(half)
+ v(sat_i) v(sat_q) v(si) v(ci4) v(ci3) v(ci2) v(ci1) v(ci0) v(sq) v(cq4) v(cq3) v(cq2) v(cq1) v(cq0) i(vdd)
+ v(lo_tx) v(xdut.xcore.lo0)
tran 50p $&t_stop

set wr_singlescale
set wr_vecnames
wrdata closed_loop.dat v(out_ip) v(out_in) v(out_qp) v(out_qn) v(vref) v(en) v(lvl) v(cal_en) v(done) v(busy) v(fail) v(half)
+ v(sat_i) v(sat_q) v(si) v(ci4) v(ci3) v(ci2) v(ci1) v(ci0) v(sq) v(cq4) v(cq3) v(cq2) v(cq1) v(cq0) i(vdd)
+ v(lo_tx) v(xdut.xcore.lo0)
rusage totcputime
.endc
.end

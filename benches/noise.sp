* sicrx noise figure with the switches frozen per phase

* blocks as in the top level, with the LO phases held at DC
xrx rf lo0 lo1 lo2 lo3 vg_ip vg_in vg_qp vg_qn vref 0 rx_mixer
xcn tx lo0 lo1 lo2 lo3 ci0 ci1 ci2 ci3 ci4 si cq0 cq1 cq2 cq3 cq4 sq half
+ vg_ip vg_in vg_qp vg_qn vref vdd 0 canceller
xvr ibias bias_i bias_q vref vdd 0 vref_gen
xti vg_ip vg_in out_ip out_in vref bias_i vdd 0 tia
xtq vg_qp vg_qn out_qp out_qn vref bias_q vdd 0 tia
xki out_in out_ip 0 cmp_i vdd 0 comparator
xkq out_qn out_qp 0 cmp_q vdd 0 comparator

vdd vdd 0 {vdd}
iref vdd ibias 20u

* 50 ohm source and the replica port's termination, both returned to a copy of vref
* In the switching circuit vref's noise is common to all four paths and cancels at the differential
* output. A frozen phase connects one path alone to the port, so a source returned to ground would
* turn that noise into a differential input (8 dB more NF at tt); the copy keeps it common.
bac ac_ref 0 v = v(vref)
vsrc src ac_ref dc 0 ac 1
rs src rf 50
rtxt tx ac_ref 50

* LO phases and codes
.param phase=0 code=0
vl0 lo0 0 {phase==0 ? vdd : 0}
vl1 lo1 0 {phase==1 ? vdd : 0}
vl2 lo2 0 {phase==2 ? vdd : 0}
vl3 lo3 0 {phase==3 ? vdd : 0}
vc0 ci0 0 0
vc1 ci1 0 0
vc2 ci2 0 0
vc3 ci3 0 0
vc4 ci4 0 {code==16 ? vdd : 0}
vcs si 0 0
vq0 cq0 0 0
vq1 cq1 0 0
vq2 cq2 0 0
vq3 cq3 0 0
vq4 cq4 0 {code==16 ? vdd : 0}
vqs sq 0 0
vh half 0 0

.control
set num_threads=1

* each phase at code zero, then at magnitude 16 on I and Q
foreach code 0 16
  foreach phase 0 1 2 3
    alterparam code = $code
    alterparam phase = $phase
    reset
    if $phase = 0 or $phase = 2
      noise v(out_ip,out_in) vsrc lin 1 2e6 2e6
    else
      noise v(out_qp,out_qn) vsrc lin 1 2e6 2e6
    end
    setplot noise1
    let onoise_now = onoise_spectrum
    let inoise_now = inoise_spectrum
    echo "onoise_c{$code}_p{$phase} = $&onoise_now"
    echo "inoise_c{$code}_p{$phase} = $&inoise_now"
    destroy all
  end
end
.endc
.end

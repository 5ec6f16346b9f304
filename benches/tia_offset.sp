TIA input-referred offset

* supply, reference and bias
vdd vdd 0 {vdd}
iref vdd ibias 20u
xref ibias biasi biasq vref vdd 0 vref_gen

* Receive network on every summing node, as in the tia bench (the port path is its switch held on
* in series with 247 ohm)
.subckt rx_network vg vref
xrser bb vg 0 sky130_fd_pr__res_high_po w=2.85 l=3.127
xrsh bb vref 0 sky130_fd_pr__res_high_po w=5.73 l=4.587
xcbb bb 0 sky130_fd_pr__cap_mim_m3_1 w=99.85 l=99.85
xsw bb on port 0 sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=8.7 pd=77 ps=77
von on 0 {vdd}
rport port vref 247
.ends rx_network

* I path
* The probes sit in series with Rf (vfi) and with the network (vni). Driven together with opposite
* signs, they act as one source in series with the OTA's gate, so the gain from them is the noise gain.
xtiai ini inin oi oin fbi fbin vref biasi vdd 0 tia_core
vfi fbi oi dc 0 ac 0
vfin fbin oin dc 0 ac 0
xneti neti vref rx_network
xnetin netin vref rx_network
vni neti ini dc 0 ac 0
vnin netin inin dc 0 ac 0
cli oi 0 70f
clin oin 0 70f

* Q path, the closed cell with probes in the network only
* The gain from vnq alone is Rf over the network, and one more gives the noise gain to within the
* OTA's finite loop gain. On the nominal circuit the two paths' gains agree within 0.1%.
xtiaq inq inqn oq oqn vref biasq vdd 0 tia
xnetq netq vref rx_network
xnetqn netqn vref rx_network
vnq netq inq dc 0 ac 0
vnqn netqn inqn dc 0 ac 0
clq oq 0 70f
clqn oqn 0 70f

* Canceller banks, open at code 0. At full code they are a switched-capacitor load of
* 1 / (2 f_LO 31 Cu) with Cu = 75.6 fF. They sit behind the network probes, because a gate-lead
* source must appear in every branch that carries DC from the summing node.
rci neti vref 1e12
rcin netin vref 1e12
rcq netq vref 1e12
rcqn netqn vref 1e12

.option klu

.control
* Drive the gain probes as a 1 V differential source in the gate leads. The operating points ignore them.
alter @vfi[acmag] = 0.5
alter @vfin[acmag] = 0.5
alter @vfin[acphase] = 180
alter @vni[acmag] = 0.5
alter @vni[acphase] = 180
alter @vnin[acmag] = 0.5
alter @vnq[acmag] = 0.5
alter @vnq[acphase] = 180
alter @vnqn[acmag] = 0.5

foreach code 0 31
  if $code = 31
    alter rci = 533
    alter rcin = 533
    alter rcq = 533
    alter rcqn = 533
    set suffix = "_full"
  else
    set suffix = ""
  end

  * idle point
  op
  let vocm = (v(oi) + v(oin) + v(oq) + v(oqn)) / 4
  if vocm lt 0.5 or vocm gt 1.1
    echo "error: output common mode at $&vocm V, the TIAs are not at their idle point"
    quit 1
  end
  let out_i = (v(oi) - v(oin)) * 1000
  let out_q = (v(oq) - v(oqn)) * 1000
  set out_i = "$&out_i"
  set out_q = "$&out_q"
  let vocm_mv = vocm * 1000
  let vref_mv = v(vref) * 1000
  echo "vocm{$suffix}_mv = $&vocm_mv"
  echo "vref{$suffix}_mv = $&vref_mv"

  * Rf current, which only the network carries at code 0
  if $code = 0
    let network_ua = -i(vni) * 1e6
    echo "rf_current_ua = $&network_ua"
  end

  * DC noise gain
  ac lin 1 1 1
  let gain_i = abs(real(v(oi) - v(oin)))
  let gain_q = 1 + abs(real(v(oq) - v(oqn)))
  if gain_i lt 2 or gain_q lt 2
    echo "error: noise gain $&gain_i (I) and $&gain_q (Q), the loops are not closed"
    quit 1
  end

  * offsets, out+ minus out-, and referred to the input through the gain
  let offset_i = $out_i / gain_i
  let offset_q = $out_q / gain_q
  echo "out_offset{$suffix}_mv = $out_i"
  echo "offset{$suffix}_mv = $&offset_i"
  echo "noise_gain{$suffix} = $&gain_i"
  echo "out_offset_q{$suffix}_mv = $out_q"
  echo "offset_q{$suffix}_mv = $&offset_q"
  echo "noise_gain_q{$suffix} = $&gain_q"
end
.endc
.end

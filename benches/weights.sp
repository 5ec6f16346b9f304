canceller bit weights

* supplies and reference
vdd vdd 0 {vdd}
vref vref 0 0.45

* canceller idle: LO phases, codes, signs and half low, so every share and dump switch is off
xcanc tx 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vref vref vref vref vref vdd 0 canceller

* probes on every unit group's top node, held at vref
vt_ia_0 xcanc.xbia.t0 0 dc 0.45 ac 0
vt_ia_1 xcanc.xbia.t1 0 dc 0.45 ac 0
vt_ia_2 xcanc.xbia.t2 0 dc 0.45 ac 0
vt_ia_3 xcanc.xbia.t3 0 dc 0.45 ac 0
vt_ia_4 xcanc.xbia.t4 0 dc 0.45 ac 0
vt_ia_h xcanc.xbia.th 0 dc 0.45 ac 0

vt_qa_0 xcanc.xbqa.t0 0 dc 0.45 ac 0
vt_qa_1 xcanc.xbqa.t1 0 dc 0.45 ac 0
vt_qa_2 xcanc.xbqa.t2 0 dc 0.45 ac 0
vt_qa_3 xcanc.xbqa.t3 0 dc 0.45 ac 0
vt_qa_4 xcanc.xbqa.t4 0 dc 0.45 ac 0
vt_qa_h xcanc.xbqa.th 0 dc 0.45 ac 0

vt_ib_0 xcanc.xbib.t0 0 dc 0.45 ac 0
vt_ib_1 xcanc.xbib.t1 0 dc 0.45 ac 0
vt_ib_2 xcanc.xbib.t2 0 dc 0.45 ac 0
vt_ib_3 xcanc.xbib.t3 0 dc 0.45 ac 0
vt_ib_4 xcanc.xbib.t4 0 dc 0.45 ac 0
vt_ib_h xcanc.xbib.th 0 dc 0.45 ac 0

vt_qb_0 xcanc.xbqb.t0 0 dc 0.45 ac 0
vt_qb_1 xcanc.xbqb.t1 0 dc 0.45 ac 0
vt_qb_2 xcanc.xbqb.t2 0 dc 0.45 ac 0
vt_qb_3 xcanc.xbqb.t3 0 dc 0.45 ac 0
vt_qb_4 xcanc.xbqb.t4 0 dc 0.45 ac 0
vt_qb_h xcanc.xbqb.th 0 dc 0.45 ac 0

.option klu

.control
* Measure each group alone. Driving all probes at once would lose the share of the off-switch
* capacitance that couples between groups through the bank's shared nodes.
set omega = 6.283185e6
foreach bank ia qa ib qb
  foreach group 0 1 2 3 4 h
    alter @vt_{$bank}_{$group}[acmag] = 1
    ac lin 1 1meg 1meg
    let c = -imag(i(vt_{$bank}_{$group})) / $omega * 1e15
    if c le 0
      echo "error: no capacitance at group $group of bank $bank"
      quit 1
    end
    set c_{$group} = "$&c"
    alter @vt_{$bank}_{$group}[acmag] = 0
  end

  * Normalise to the bank's own unit, a 31.5th of its six groups, so that the weights hold
  * the bit and half-element errors and the bank's gain is printed apart.
  let total = $c_0 + $c_1 + $c_2 + $c_3 + $c_4 + $c_h
  let unit = total / 31.5
  let weight = $c_0 / unit
  echo "w_{$bank}_b0 = $&weight"
  let weight = $c_1 / (2 * unit)
  echo "w_{$bank}_b1 = $&weight"
  let weight = $c_2 / (4 * unit)
  echo "w_{$bank}_b2 = $&weight"
  let weight = $c_3 / (8 * unit)
  echo "w_{$bank}_b3 = $&weight"
  let weight = $c_4 / (16 * unit)
  echo "w_{$bank}_b4 = $&weight"
  let weight = $c_h / (0.5 * unit)
  echo "w_{$bank}_half = $&weight"

  * carry from 15 to 16, in the bank's own LSB
  let dnl = ($c_4 - $c_0 - $c_1 - $c_2 - $c_3) / unit - 1
  echo "dnl_{$bank}_carry = $&dnl"
  set total_{$bank} = "$&total"
end

* bank gains against the mean of the four, and the mean unit
let total_mean = ($total_ia + $total_qa + $total_ib + $total_qb) / 4
let gain = $total_ia / total_mean
echo "gain_ia = $&gain"
let gain = $total_qa / total_mean
echo "gain_qa = $&gain"
let gain = $total_ib / total_mean
echo "gain_ib = $&gain"
let gain = $total_qb / total_mean
echo "gain_qb = $&gain"
let unit_ff = total_mean / 31.5
echo "unit_ff = $&unit_ff"
.endc
.end

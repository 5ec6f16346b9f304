comparator offset, decision time and power

* supplies
Vdd vdd 0 {vdd}
Vdig vdig 0 {vdd}

* 25 MHz clock through the FSM's buffer
Vclk clkraw 0 pulse(0 {vdd} 20n 100p 100p 19.9n 40n)
Xclkbuf clkraw 0 0 vdig vdig clk sky130_fd_sc_hd__buf_2

* inputs, each source split over both sides
Vcm cm 0 0.8
Vdcp shp cm 0
Vrampp srcp shp pwl(0 0 1n 0)
Vdcn shn cm 0
Vrampn srcn shn pwl(0 0 1n 0)

* TIA output impedance and wire
Rsrcp srcp inp 100
Rsrcn srcn inn 100
Cwirep inp 0 70f
Cwiren inn 0 70f

Xdut inp inn clk dec vdd 0 comparator

* FSM input buffer as load
Xload dec 0 0 vdig vdig decbuf sky130_fd_sc_hd__buf_2

* Tighten reltol because the default one moves the threshold by about 0.5 mV.
.option reltol=1e-4
.option klu

.control
* constants stay in the const plot, which every later plot can read
let period = 40n
let first = 20n

tran 0.1n 1n
let supply = v(vdd)[0]
set supply = "$&supply"
let half = supply / 2
set half = "$&half"

* coarse ramp, 1 mV a decision from -25 mV
set step = 1m
set start = -25m
set count = 51
let tstop = first + $count * period
let pbegin = ($start - $step * first / period) / 2
let pend = ($start + $step * (tstop - first) / period) / 2
let nbegin = -pbegin
let nend = -pend
alter @vrampp[pwl] = [ 0 $&pbegin $&tstop $&pend ]
alter @vrampn[pwl] = [ 0 $&nbegin $&tstop $&nend ]
tran 5n $&tstop 0 0.5n
linearize dec

* count decisions, sampled 30 ns after each clock edge
let zeros = 0
let turns = 0
let previous = 0
let k = 0
while k < $count
  let index = 10 + 8 * k
  let bit = dec[$&index] gt $half
  let zeros = zeros + 1 - bit
  let turns = turns + abs(bit - previous)
  let previous = bit
  let k = k + 1
end
if turns ne 1 or zeros eq 0
  echo "error: the coarse ramp gave $&zeros zeros and $&turns turns"
  quit
end
let coarse = $start + zeros * $step - $step / 2
echo "coarse offset $&coarse V"

* fine ramp, 50 uV a decision across the coarse bin
set step = 50u
let start = coarse - 1.5m
set start = "$&start"
set count = 61
let tstop = first + $count * period
let pbegin = ($start - $step * first / period) / 2
let pend = ($start + $step * (tstop - first) / period) / 2
let nbegin = -pbegin
let nend = -pend
alter @vrampp[pwl] = [ 0 $&pbegin $&tstop $&pend ]
alter @vrampn[pwl] = [ 0 $&nbegin $&tstop $&nend ]
tran 5n $&tstop 0 0.5n
linearize dec
let zeros = 0
let turns = 0
let previous = 0
let k = 0
while k < $count
  let index = 10 + 8 * k
  let bit = dec[$&index] gt $half
  let zeros = zeros + 1 - bit
  let turns = turns + abs(bit - previous)
  let previous = bit
  let k = k + 1
end
if turns ne 1 or zeros eq 0
  echo "error: the fine ramp gave $&zeros zeros and $&turns turns"
  quit
end
let offset = $start + zeros * $step - $step / 2
set offset = "$&offset"
let offset_mv = offset * 1000
print offset_mv

* alternate 1 mV either side of the offset, one decision each 40 ns
let pdc = offset / 2
let ndc = -pdc
alter vdcp dc = $&pdc
alter vdcn dc = $&ndc
alter @vrampp[pwl] = [ 0 -0.5m 50n -0.5m 51n 0.5m 90n 0.5m 91n -0.5m 130n -0.5m 131n 0.5m 170n 0.5m 171n -0.5m 210n -0.5m 211n 0.5m ]
alter @vrampn[pwl] = [ 0 0.5m 50n 0.5m 51n -0.5m 90n -0.5m 91n 0.5m 130n 0.5m 131n -0.5m 170n -0.5m 171n 0.5m 210n 0.5m 211n -0.5m ]
tran 0.1n 260n 0 50p
let high = 0.9 * $supply
let low = 0.1 * $supply
let tdrise = -1
let tdfall = -1
let idd = 1
meas tran tdrise trig v(clk) val=$half rise=1 td=130n targ v(dec) val=$&high rise=1 td=130n
meas tran tdfall trig v(clk) val=$half rise=1 td=170n targ v(dec) val=$&low fall=1 td=170n
meas tran idd avg i(vdd) from=100n to=260n
if tdrise le 0 or tdrise gt 20n or tdfall le 0 or tdfall gt 20n
  echo "error: no clean decision for 1 mV"
  quit
end
if idd ge 0
  echo "error: no supply current"
  quit
end
let decision_ns = max(tdrise, tdfall) * 1e9
let power_uw = -idd * $supply * 1e6
print decision_ns power_uw
.endc

.end

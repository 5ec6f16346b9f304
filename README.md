# sicrx

sicrx is a receive front end for a sub-GHz full-duplex radio on SKY130 (sky130A). A passive 4-path
mixer feeds two transimpedance amplifiers directly, and a charge-sampling vector modulator (the
canceller) injects a scaled and rotated copy of the transmitter's own leak into the same summing
nodes, with the opposite sign. At every power-up a successive-approximation FSM sets the
canceller's I code and then its Q code so that the DC at each comparator is nulled. The IP runs
from 1.62 to 1.98 V at -20 to 85 C with the LO at 400 MHz, and its replica port `tx` must be driven
with a sine at f_LO of +6 dBm available from 50 ohm, terminated off chip on the source side of its
100 pF coupling capacitor and peaking at the centre of `lo_tx`'s pulse. The canceller's full scale
is in proportion to that level, so a weaker replica cannot reach the full range, and a square-wave
replica left it under the plan's window and failed the I/Q rotation row at ff_hot (Replica drive,
below).

```
 leak, 50 ohm --> rf --[rx_mixer: 4 LVT switches, Cbb, Rb divider]-----+--> vg_i+/- --[tia I]--> out_i+/- --[comparator]--> cmp_i --+
                                                                        |                                                           |
 replica ------> tx --[canceller: Rx, 4 Cs samplers, I and Q banks,  ---+--> vg_q+/- --[tia Q]--> out_q+/- --[comparator]--> cmp_q --+
                       per-unit sign switches]     [vref_gen]: vref, TIA bias                                                       |
 clk2x --------> [lo_gen: divider, 25% phases, drivers] --> lo0..lo3, lo_tx, clk_cal = f_LO/4  --> [cal_fsm] <--------------------+
                                                                          code_i, code_q, half, cmp_clk <--+
```

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit c370579 with an empty
HOME (2026-12-21, on this 8-core machine with nothing else simulating); an earlier run of 23fef79,
whose circuit and drawing are the same, gave every figure alike. It passed in 42.4 minutes:
`signoff/sicrx.toml` ended SIGNOFF OPEN, because the rows
that are not built yet stand in `signoff/pending`, and `signoff/canceller.toml` ended SIGNOFF
PASS. The whole-circuit and canceller benches simulate the drawn canceller's reduced capacitance
extraction with every other block as a schematic; the TIA and comparator benches use schematics
alone, and the FSM rows come from its RTL. An empty cell is a corner that the row does not cover. A
CI run leaves its own tables in `build/signoff/sicrx/spec/table.md` and
`build/signoff/canceller/spec/table.md`.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Source |
| --- | --- | --- | --- | --- | --- | --- |
| Cancellation after on-chip calibration (two passes), 3/4-range leak at 45 degrees | at least 20 dB | 37.8 dB | 34.6 dB | 32.9 dB | `closed_loop` | extracted canceller |
| Cancellation at the stand-in's calibrated code | at least 20 dB | 41.2 dB | 31.3 dB | 30.7 dB | `cancel` | extracted canceller |
| Model against transistors, canceller vector at the calibrated code | at most 0.5 dB, 3 deg | 0.01 dB, 0.37 deg | 0.19 dB, 0.39 deg | 0.12 dB, 0.05 deg | `cancel` | extracted canceller |
| Supply power with the LO at 400 MHz (no comparators or code buffers) | at most 26 mW | 18.0 mW | | | `cancel` | extracted canceller |
| Start-up with the LO running (`started`) | 1 | 1 | 1 | 1 | `startup` | extracted canceller |
| Largest step of the code map | at most 4% | 3.37% | 3.76% | 3.51% | `codemap` | extracted canceller |
| Smallest step of the code map | at least 0 | 2.66% | 2.80% | 2.53% | `codemap` | extracted canceller |
| I/Q rotation against the receive path | at most 3 deg | 0.65 deg | 2.08 deg | 0.41 deg | `codemap` | extracted canceller |
| Smallest carry of the drawn canceller, share of its full scale | at least 0 | 2.47% | 2.75% | 2.59% | `canceller_map` | extracted canceller |
| Conversion gain, 400 MHz LO | at least 20 dB | 22.4 dB | 21.4 dB | 22.5 dB | `rf` | extracted canceller |
| S11, 400 MHz LO | at most -8 dB | -15.8 dB | -11.3 dB | -19.2 dB | `rf` | extracted canceller |
| S11, 100 MHz LO | at most -8 dB | -11.2 dB | -10.7 dB | -11.2 dB | `rf` | extracted canceller |
| NF rise at magnitude 16 (estimate) | at most 1.5 dB | 0.34 dB | 0.36 dB | 0.31 dB | `noise` | extracted canceller |
| TIA baseband pole | at least 10 MHz | 15.1 MHz | 12.5 MHz | 18.3 MHz | `tia` | schematic |
| TIA phase margin, differential loop | at least 55 deg | 67.3 deg | 71.1 deg | 63.7 deg | `tia` | schematic |
| TIA phase margin, common-mode loop | at least 55 deg | 64.8 deg | 66.5 deg | 63.8 deg | `tia` | schematic |
| Comparator offset, sigma of 30 samples | at most 4 mV | 2.21 mV | | | `comparator` | schematic |
| FSM bench failures | 0 | 0 | | | `fsm` | RTL in Icarus |
| FSM outputs unknown after reset, one, three and the default two passes | 0 | 0 | | | `fsm` | RTL in Icarus |
| Area of the drawn canceller core (reported) | | 308,606 um2 | | | drawn checks | layout |

The code map's rotation meets its row at every corner, but at ss_cold it is over the plan's budget
of 2 degrees a corner, which stands in `signoff/pending` (`rotation_budget`). Its full scale was
1.006 A_FR (tt), 1.025 (ss_cold) and 0.968 (ff_hot), inside the plan's 0.95 to 1.08, and the worst
measured code lay 0.84, 0.80 and 0.49% of A_FR off the fitted map, against the 0.5% of the map's
definition (`codemap_fit_error`). The tia bench's smallest headroom of the TIAs' common-mode
amplifiers and vref_gen's error amplifier, drain-source voltage over saturation voltage, was 246.5 mV
(tt), 85.3 mV (ss_cold, vref_gen's cascode xnsc) and 102.2 mV (ff_hot), against the 50 mV that the
plan asks.

In the closed-loop runs the FSM made its default two passes and took 1.425 us from enable at every
corner, the codes were I -16, -16 and -17 and Q +16, +16 and +17 (tt, ss_cold, ff_hot), the MSB
trial settled to a quarter LSB within 42 to 49 ns, lo_tx's centre sat within 0.37 degree of lo0's
window centre, and the supply power was 18.0 mW at tt. The code-zero vector is taken with the
transmitter 10 dB low and scaled. With the transmitter 15 degrees ahead of lo_tx's centre, two
passes reached 27.0 dB at tt on the first drawing (`make closed-loop-phase15`, `doc/ci_time.rst`).

Rows that are not met or not built yet are listed in `signoff/pending`, with the reason; CI prints
that list.

## Replica drive

The radio must drive the replica port `tx` with a sine at f_LO of +6 dBm available from 50 ohm,
AC-coupled through 100 pF, with its 50 ohm termination off chip on the source side of that capacitor
(0.63 V peak at the port), and peaking at the centre of `lo_tx`'s pulse; every bench drives it so.
The canceller's charge follows the replica's mean over each 25% sampling window, so its full scale
is in proportion to the replica's level: with that sine it was 1.006, 1.025 and 0.968 A_FR (tt,
ss_cold, ff_hot; codemap in the CI run of c370579 above, extracted canceller). A replica at the leak's own full-range level of
-10 dBm would give about 0.16 A_FR (1.006 A_FR scaled by the 16 dB, computed, not simulated), so
that the SAR would saturate on any leak above about a sixth of the full range.

A supply-swing square wave from 50 ohm, such as the transmitter's switching output, does not serve
either: its mean over a window is its flat top, a quarter of the supply at the port (0.45 V at tt),
against 0.57 V for the sine (0.9 of its 0.63 V peak; these three levels are computed, not
simulated). In scratch runs of `codemap` on a copy of
32c25d1 whose replica source alone was changed to such a square (half the supply times the tanh of
eight times the bench's carrier, 10 to 90% in about 110 ps, scaled by the bench's 10 dB like the
sine; `signoff sim` at each corner, extracted canceller, 2026-12-21), the full scale fell to 0.785,
0.713 and 0.845 A_FR (tt, ss_cold, ff_hot), under the plan's 0.95, and the I/Q rotation was 2.85,
0.84 and 5.66 degrees, over the row's 3 degrees at ff_hot, where the sine gave 0.65, 2.08 and 0.41
degrees in the CI run above.

## The drawn canceller

The canceller core is drawn by `layout/canceller.py` (`make layout`). The four banks stand in a row,
each with its 31.5 units in a common-centroid array of 5.5 um MIM plates inside a ring of dummies on
met3 plates tied to vss, and its switch row above the array. The code decoders' kit cells sit in one
row to their left. A channel of met4 buses above the banks carries the four summing nodes, the four
LO phases, the four Cs nets and vref, and the samplers, the replica port and the four sampling
switches stand above it. Every shared track of a bank's switch row that carries charge (summing
nodes, vref and the Cs nets) has a met4 strap stacked down to it. The four sampling switches sit
side by side under one short xs strap that Rx's contact head joins, each LO pin lies at its
sampling switch, and gate fingers are at most 4.5 um wide (2.5 um in the samplers, whose gate strips
are strapped between every pair of columns). The unit top plates carry about 12 fF of wiring each,
so the plates are drawn small enough that plate and wiring together keep the schematic's weight,
and every carry stays within 0.069 LSB in the extraction (`python3 layout/weights.py`).

Every bench of both configurations simulates Magic's capacitance extraction of the drawing, reduced
by `layout/reduce.py` (fingers merged, the ring's shorted dummies dropped, couplings under 1 fF
grounded at both nets) into `build/layout/canceller_sim.spice`. That extraction puts each net on one
node, so the drawing keeps every net class inside a resistance or delay budget, and `make wiring`
shows it from an RC extraction of the same drawing (`layout/wiring.py`, in CI). Its figures for the
drawing as it landed first (9cd258f) and for this one (193bb80), by `layout/wiring.py` as committed
in e195c9b:

| Figure | Budget | First drawing | This drawing |
| --- | --- | --- | --- |
| LO pin to its sampling switch's gates | 6 ps | 92.1 ps | 3.7 ps |
| spread of the four sampling switches | 2 ps | 31.7 ps | 0.04 ps |
| LO pin to every other gate | 20 ps | 114.5 ps | 14.2 ps |
| Rx to each sampling switch | 3 ohm | 63.5 ohm | 2.6 ohm |
| summing-node pin to each bank's select switches | 10 ohm | 264 ohm | 4.3 ohm |
| sampling switch to each bank's share switches | 10 ohm | 122 ohm | 6.5 ohm |
| vref pin to the reset switches | 10 ohm | 264 ohm | 6.4 ohm |

`doc/wiring.rst` defines each figure and records `make codemap-rc`, which runs codemap at tt on an
RC netlist that keeps the channel's resistors beside the capacitance-only run. On this drawing
(40eb284) the RC run turned the canceller's vector by -2.47 (I) and -2.14 degrees (Q) and lowered
its full scale by 0.053 and 0.072 A_FR against the capacitance-only run, outside the 0.3 degree and
0.01 A_FR of agreement that the plan asks, although every wiring figure is inside its budget; on
the bench's current reference windows (47e9d78, default solver) the capacitance-only run read 0.39
(I) and 0.79 degree (Q) and 0.054 and 0.051 A_FR above the RC run. Runs
with one net class's resistors at a time (`doc/failures.rst`, seventh cut) put the full scale's
loss in the sampling path: about 15 ohm of the sampling switches' contacts, Cs's plate and the
stacks lie between Rx and each Cs, where no budget class looks. The rotation figure itself carries
about 0.4 degree of time-step error at the default tolerance (0.65 degree on KLU, 1.45 on the
default solver and 0.97 with reltol = 2e-4 for the same netlist at tt), more than the 0.3 degree
of the agreement. `make lump` writes a netlist with the channel's resistance lumped into one arm
a switch, at about 12% more run time than the capacitance-only one, which agrees with the RC run
within 0.004 A_FR of full scale (and within 0.004 and 0.45 degree of rotation); with Rx cut to 77.5 ohm it would keep the full scale and meet the plan's rotation budget at
every corner, but the closed loop's operating point fails on it, so the benches keep the
capacitance-only netlist and the misses stand in `signoff/pending` (`codemap_rc_final`,
`closed_loop_op`). The RC netlist that keeps every channel resistor costs 5.8 times the CPU time
of the capacitance-only one.

![Canceller layout](doc/canceller_layout.png)

## Offsets

The SAR nulls each comparator's input, so the offsets of the TIA and the comparator stay in the
residue. At the TIA output the TIA's input offset is multiplied by its DC noise gain, which the
offset bench measures on the receive network: 9.1 at code 0 and 19.8 at full code at ss_cold. The
plan allows a 3-sigma residue of 1.3% of A_FR, 20 mV of the 1.55 V differential A_FR that codemap
gave at ss_cold in the CI run of d389e6e. The TIA figures come from a `signoff sim` run of
`tia_offset` with 30 mismatch samples at ss_cold on the schematics of the current tree (commit
76361d1, I side, the larger), the comparator's from 362168d (the comparator is not drawn and has not
changed since):

| Offset, sigma of 30 samples at ss_cold | Measured | Budget |
| --- | --- | --- |
| TIA input, code 0 (`tia_offset`) | 0.98 mV | 0.25 mV |
| TIA input, full code | 0.88 mV | 0.25 mV |
| TIA output, code 0 | 9.0 mV | |
| TIA output, full code | 17.3 mV | |
| Comparator input (`comparator`) | 2.18 mV | 3 mV |
| 3-sigma residue at the comparator, code 0 | 27.7 mV, 1.8% of A_FR | 1.3% of A_FR |
| 3-sigma residue at the comparator, full code | 52 mV, 3.4% of A_FR | 1.3% of A_FR |

The same run gives vref a sigma of 11.9 mV (410 to 455 mV over the samples). The TIA
misses its budget by about four times. In a split on 362168d, with one group of devices
mismatched at a time, its input pair gave 0.61 mV, its common-mode devices 0.55 mV, the receive
network's series resistor 0.32 mV, Rf 0.21 mV and the fixed load 0.20 mV. The miss stands in `signoff/pending`; whether
the calibration still reaches 20 dB in every sample is the mismatch bench's question. The bit
weights of all four banks (`weights`, the MIM's own mismatch in the kit's model) vary by 0.07% on
the LSB and 0.01% on the MSB, and the worst carry moves by 0.012 LSB.

## Crossed corners

`make crossed-corners` runs each block's shortest bench at seven crossings of the specification's
ranges that the locked corners leave out (`corners/crossed.toml`); `doc/crossed_corners.rst`
records every figure. In the recorded runs (schematics, commits 22f946d and e86c9da) the gain was
21.0 to 23.0 dB, S11 -10.4 to -18.9 dB, the cancellation 22.8 to 30.3 dB and the NF rise 0.29 to
0.38 dB wherever the runs gave figures. The tia and startup runs of e35d001, whose vref_gen is the
one in this tree, gave a TIA pole of at least 11.1 MHz and margins of at least 61.0 degrees. At
three crossings vref leaves the benches' 0.40 to 0.50 V window (0.378, 0.508 and 0.515 V on
e35d001), so rf, cancel and startup give no figures there. At one of them, ss at 1.62 V and -20 C
with low resistors and capacitors, the circuit also has a latched state with vref near 0.76 V and
the TIA outputs near the supply: the tia bench holds its open copy of vref in it, and the whole
circuit reaches it from a 100 us supply ramp with clk2x stopped and rst_n low (vref 0.759 V,
all four TIA outputs 1.577 V; a scratch copy of the startup deck on 32c25d1, extracted canceller).
The startup bench's 20 ns ramp with the LO running, and a 10 ns ramp with the clock stopped, reach
the working state there, and the 100 us ramp reaches it at ss_cold and at the four crossings run
that differ from that one in process (tt, ff), supply (1.98 V) or temperature (85 C) alone. These
stand in `signoff/pending`. rf, cancel, noise and lo_gen were not rerun on this tree.

## Use

The project needs `signoff`, the sign-off tool of this workplace, together with ngspice 45
(with XSPICE and Icarus co-simulation), Icarus Verilog, Magic, Netgen, GNU make and Python 3 with
NumPy, pytest and the KLayout module (`klayout`). Only a run of `signoff run` whose last line is
`SIGNOFF PASS` is signed off; the current state is `SIGNOFF OPEN`, because the rows in
`signoff/pending` are open.

Draw and extract the canceller, then run the closed-loop calibration at the typical corner and
print its figures (about 35 minutes of one core with two passes):

    make fsm layout closed-loop

Run the tests (`.ci/run` calls this after building the FSM and the layout):

    make test

`.ci/run` installs the Python packages, builds the FSM, draws and extracts the canceller, checks
its wiring (`make wiring`), runs the tests and then both sign-off configurations,
`signoff/sicrx.toml` (every row of the specification) and `signoff/canceller.toml` (the drawn
canceller: DRC, LVS, extraction and its carry bench), and prints the open items.

Outside CI, `make crossed-corners` runs each block's shortest bench at the crossed corners of
`corners/crossed.toml`, `make codemap-rc` runs codemap at tt on the channel's RC netlist beside the
capacitance-only one (about 190 CPU-minutes for the RC run on the default solver; KLU stops on it,
see `doc/wiring.rst`), `make lump` writes the lumped netlist, and `make closed-loop-phase15` runs the closed
loop at tt with the transmitter 15 degrees ahead of lo_tx's centre.

## Layout of the project

| Folder | Contents |
| --- | --- |
| `spice/` | one block a file: `lo_gen`, `rx_mixer`, `canceller`, `tia`, `vref_gen`, `comparator`, and the top level `sicrx` with its analog core `sicrx_core` |
| `benches/` | ngspice decks: `startup`, `closed_loop`, `rf`, `noise`, `lo_gen`, `tia`, `comparator`, and the one-sample mismatch decks `tia_offset` and `weights` |
| `rtl/`, `model/`, `tb/` | the calibration FSM, its real-number stand-in and its Icarus benches |
| `sicrx/` | Python measurement: the posts of the decks and the `codemap`, `cancel` and `canceller_map` command benches |
| `layout/` | the canceller's drawing script, its extraction settings, the reduction of the extraction for simulation, the weight and wiring reports, the code-map comparison and the layout picture |
| `corners/` | the crossed corners and the RC code map, configurations that include the sign-off's |
| `tests/` | pytest tests of `sicrx/`; inputs in `tests/cases/` |
| `signoff/` | the configuration, the copies of the locked limits and the pending list |
| `doc/` | design review table, failure notes, crossed corners, wiring, CI time and the layout picture |

## How the benches work

`startup` is the only bench that ramps the supply. It runs the whole circuit for 450 ns from a
20 ns ramp with the LO running and the FSM idle, and reports `started = 1` when vref, both TIA
output common modes and the five bias lines sit inside their windows for the last 150 ns. Every
other whole-circuit bench starts from the DC operating point and fails unless vref (0.40 to
0.50 V) and both output common modes (0.60 to 1.00 V) are inside their windows at time zero.
These benches set nodesets of 0.45 V on vref and 0.8 V on the outputs, and the command benches also
0.45 V on the summing nodes, to start the iteration near the working state. With bypass on, ngspice's
last-resort gmin stepping can end on a point that is no solution of the circuit (vref near 0.03 V),
which the time-zero check rejects; the command benches take their operating point with the default
solver and without bypass before their KLU runs.

Both ports are coupled by 100 pF capacitors, which the operating point leaves at their settled
voltage. The replica's 50 ohm termination sits on the source side of its capacitor, as the radio's
coupler is terminated off chip. clk2x comes through 50 ohm as a square wave with smooth edges (the
tanh of a cosine, 10 to 90% in 55 ps), and lo_tx carries 100 fF. The transmitter is phased against
the centre of the loaded lo_tx pulse: the bench limits lo_tx at half supply, demodulates it at f_LO
and integrates it over the 8 whole LO cycles from 10 to 30 ns, which gives the phase of the
midpoint of its half-supply crossings, and then holds it. Every run checks the held phase against
the mean centre of lo_tx's last 16 pulses (within 1 degree, the architecture's budget for lo_tx).

In `closed_loop` the transmitter comes on 10 dB low at 85 ns, and the code-zero vector is taken
before the enable and scaled by 10 dB, because at full level it clips the TIA at ss_cold. The
transmitter steps to full level with the FSM's enable at 210 ns; the FSM's start wait (8 clk_cal
cycles after two synchroniser stages) lets that step settle before its first decision. The FSM runs
its default of two passes (I, Q, then I and Q again, each search from magnitude zero), done about
1.43 us after the enable, and the residue window follows at 1.78 us. Each
baseband vector is the mean of the differential outputs over 16 whole LO cycles at least 80 ns
after its event (40 ns after the LO's start for the first), less the same mean with the
transmitter off at the same code.

`codemap` and `cancel` leave out the comparators and the FSM. They run `sicrx_core` in up to four
ngspice runs at a time (`SICRX_JOBS`, one in CI, where the sign-off already fills every core), each
in its own folder, and read the canceller's charge into the summing nodes through current sensors
that ngspice integrates. `cancel` fits the canceller at its corner, calibrates the FSM's RTL around
the real-number stand-in in Icarus (`tb/cal_search_tb.sv`), and then runs the calibrated code and
code zero with the transmitter on and off.

The noise figure is an estimate: each LO phase is a `.noise` run with that phase's switches held
on, and the canceller's charge-sampled noise (Rx and port noise integrated on Cs), which no frozen
phase shows, is added from its kT C charge and the design's gain from a dumped charge to the
output.

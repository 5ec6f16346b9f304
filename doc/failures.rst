Design failures
===============

Each failure met while building the design, with its cause and fix. The first sections cover the
first cut; the second cut, which starts every bench from an operating point and repairs the LO,
the canceller and the FSM, follows them.

LO generator
------------

Quarter-phase error and overlap
   The first divider took the phase edges from the flops' Q and Q_N outputs. Q_N of the
   falling-edge flop settled 100 ps after Q, so lo3 came 15 degrees late and lo0 overlapped lo1 by
   34 ps. Every phase edge is now taken from a clk2x edge (ck or ckb) through a NAND gate, and the
   flops only select which gate is open. Quadrature is now within 1 degree at tt.

ck and ckb skew
   The complement clock took one more inverter than the true one, so lo1 and lo3 lagged by 7
   degrees. The true clock is now driven by a smaller inverter, which brings the skew to about
   1 degree.

Run time of the kit's large inverters
   Four inv_16 cells a phase put 640 transistors into the drivers, and 60 ns of lo_gen took
   2 minutes. The last two stages of each driver are now two sized transistors each, and the
   same run takes 19 s.

Benches
-------

Operating point with a floating node
   A zero-valued current source left one bench node with no DC path, so the operating point
   failed and ngspice printed a source-stepping state with 200 A of supply current. The source was
   removed.

Coupling capacitors charged to the wrong level
   The bench's AC-coupling capacitors were charged at the operating point to the sine sources'
   value at time zero, so the replica pin sat 0.45 V low, forward-biased the switch junctions and
   slowed the run to 5 s per ns. The sources and the termination now return to a copy of vref,
   which stands for settled coupling capacitors (20 us of settling through the port bias is
   outside any run).

Node name clash
   A half-supply reference node named ``half`` was shorted to the FSM's ``half`` output through
   two sources, and the operating point failed on a singular matrix. It is now ``mid``.

TIA and vref generator
----------------------

Power-up latch
   At the first operating point the TIA outputs sat at 0.03 V and vref at 0.14 V. Rf pulled
   250 uA out of vref, which the buffer could only sink, and the common-mode amplifier ran out of
   headroom. A 360 uA standing pull-up on vref, low-threshold diodes in both amplifiers and the
   PMOS pairs' wells tied to their sources removed the state.

Common-mode loop out of range
   Channel-length modulation raised the tail current past what the fixed load and the controlled
   share could sink. The load split changed from 13 fixed and 4 controlled units to 11 and 6, and
   the PMOS current sources were lengthened to L = 2 um, which also brought the output common
   mode at ff_hot from 0.64 V to 0.75 V.

Low first-stage gain
   The input pair had 0.23 V across it because the second stage needed 0.75 V of gate drive. The
   second stage moved to low-threshold devices and the pair to L = 1 um.

Phase margins
   The common-mode mirror's gate capacitance put a pole near 60 MHz (55 degrees); smaller mirror
   units give 73 degrees or more. Without the canceller load the differential loop had 48 degrees
   because Cf at 0.8 pF placed its zero too late; Cf is now 1.6 pF and Cc 1.0 pF.

Comparator
----------

Hysteresis from the SR latch
   A NAND SR latch loaded the two latch outputs differently in its two states, so the threshold
   depended on the previous decision by 1 to 3 mV. Both outputs are now buffered by equal
   inverters and the latch is a NOR pair.

No decision at low common mode
   A standard-threshold input pair never decided at 0.5 V common mode at ss_cold. The pair is now
   low-threshold.

Offset over budget
   The first low-threshold pair (24/0.5 um) gave 3.08 mV sigma. The pair is now 30/0.8 um with a
   larger latch, which gives 2.21 mV.

Simulator tolerance
   With the default reltol the measured threshold moved by 0.4 mV. The comparator bench runs at
   reltol = 1e-4.

Whole circuit
-------------

Power-up latch through vref
   In the assembled circuit the TIA outputs ran to 1.7 V and vref to 0.7 V within 600 ns of the
   supply ramp. The TIA's common-mode loop used vref as its reference, and the Rf current returns
   into vref through the mixer's Rb shunts, so a higher vref raised the output common mode, which
   pushed more current into vref. The common-mode reference is now a quarter of the supply, taken
   from a divider inside the TIA.

Slow bias start-up
   Each PMOS bias line carries about 50 pF of long-channel mirror gates and was charged by the
   20 uA reference alone, so the bias took 400 ns to settle after the ramp. Each bias diode now runs
   ten unit currents (200 uA) at the same gate voltage.

Slow vref rise
   A 360 uA standing pull-up charged the 340 pF on vref (decoupling, Cbb through the shunts, the
   reservoirs through Rser) in 450 ns. It became 720 uA, with the sink widened to match, and vref
   still overshot to 0.67 V and settled by 600 ns. The second cut replaces the buffer (see below).
   A tripled error-amplifier tail removed the overshoot at tt but broke the loop at ff_hot (vref
   0.1 V), so it was taken back.

XSPICE step control
   Any XSPICE device in the deck (even one adc_bridge on a grounded node) doubled the time points,
   because ngspice then lowers the truncation-error tolerance to 1. The decks that carry the FSM set
   ``xtrtol = 7``, the standard value, which brings 100 ns of the whole circuit from 187 s to 66 s.

Conversion gain short at k = 1/4
   With the Rb share at 1/4 the gain was 17.9 dB at tt against 20 dB. The non-overlapped LO
   windows are 14% shorter than a quarter period and the closed-loop transimpedance is 5.13 kohm
   rather than 5.5. The share is now 0.4 (Rser 500 ohm, Rsh 333 ohm, still 200 ohm a path for the
   match) and Rx went from 310 to 138 ohm to keep the canceller's full scale. The gain is now
   20.0 dB at tt, 23.2 dB at ss_cold and 22.2 dB at ff_hot.

S11 at ss_cold, attempt 1
   S11 is -7.3 dB at ss_cold with the LO at 400 MHz, against -8 dB. The slow, cold switches at
   1.62 V and the high resistor corner raise the input resistance above 50 ohm (the gain rises to
   23.2 dB there for the same reason). The row stays in the pending list; the next attempt lowers
   Rb a little or widens the switches, at the cost of gain at ff_hot and LO power.

Calibration FSM in ngspice
--------------------------

Double clock edges
   With different low and high thresholds, adc_bridge passed X between them and Icarus counted
   0 to X and X to 1 as two rising edges, so the calibration ended after 36 cycles. Both thresholds
   are now half the supply.

FSM lost in the second run
   The closed-loop deck first ran a short transient to find lo_tx's edge and then the whole run
   after ``reset``. Icarus refuses to run a co-simulation twice ("This VVP simulation has already
   run"), so the whole run had no FSM, done never rose and the post script failed after an hour.
   The deck now runs once: a bench track-and-hold samples the carrier's phase at each lo_tx edge.

CI verdict check
   ``.ci/run`` compared the sign-off's whole last line with ``SIGNOFF OPEN``, but the line goes on
   with the design's name and the open groups, so an open sign-off made CI exit 1. The check now
   matches the start of the line.

Missing compiled RTL
   A missing ``cal_fsm.vvp`` makes ngspice wait instead of failing. CI builds the FSM before the
   sign-off, and the bench's time limit turns a hang into a failure.

Second cut: benches
-------------------

Frozen-phase noise with grounded ports
   With the ports coupled by capacitors to sources returned to ground, the frozen-phase noise
   figure rose from 22 to 30 dB at tt. In a frozen phase one path alone connects the port to its
   baseband node, so vref's noise, which is common to all four paths in the switching circuit,
   became a differential input. The noise bench keeps its sources returned to a copy of vref, and
   says why; the transient benches use the coupling capacitors.

Run length in the control section
   ``tran 50p {t_stop}`` inside ``.control`` is not evaluated, and ngspice stopped with an invalid
   TSTOP. The decks pass the length with ``.csparam``.

Start-up longer than its run
   The first start-up deck (800 ns after a 20 ns ramp) ended with vref still moving between 0.446
   and 0.503 V, because vref rose slowly (0.23 V at 100 to 200 ns) and overshot to 0.667 V. The run
   cost 17.5 CPU-minutes at tt, against 12. See the vref buffer below.

Second cut: vref generator
--------------------------

Buffer that starts late and overshoots
   The fixed 720 uA pull-up could not follow the port capacitors' charge and the samplers' reset
   pulses, and the loop-controlled sink turned on only after a slew. vref is now driven by an NMOS
   follower from a PMOS error amplifier with a mirrored output, and a fixed 640 uA sink takes the
   TIA feedback current. vref enters its window within 170 ns and settles within 2% by 363 ns at
   every corner, with no overshoot above 0.5 V.

Error amplifier out of saturation
   A PMOS pair driving the follower directly could not rise above vref plus its own threshold,
   while the follower needs vref plus an NMOS gate drive, so vref sat 30 to 55 mV low. A PMOS mirror
   on the output now lets the drive node rise to near the supply.

Offset from heavy degeneration
   30 kohm of source degeneration with L = 1 um mirrors gave 31 mV of offset at ff_hot, from the
   mirrors' drain-voltage mismatch over a low transconductance. The degeneration is now 10 kohm,
   the mirrors are L = 2 um and the output mirror is three units.

Phase margin of the vref loop
   The follower's pole on the 340 pF load sat at 4 to 5 MHz and left 48 to 50 degrees. A 6 kohm
   zero resistor in series with the 4 pF compensation capacitor gives 70 to 74 degrees.

Drive starting from ground
   The follower's gate started at 0 V and took about 80 ns to reach its threshold. A quarter of the
   drive capacitance returns to the supply, so that the ramp lifts the drive node with it.

Second cut: LO generator
------------------------

Kit flops too slow at ss_cold
   With matched edges the divider's kit flops (dfrbp) stuck at ss_cold: clock-to-Q of 420 to
   500 ps plus setup exceeds clk2x's 625 ps half period, so af never toggled and lo0 never fired.
   Kit latches left 90 ps of margin. The divider is now two static latches of sized transistors.

Phases overlapping
   An early sizing overlapped adjacent phases by 25 to 45 ps at ss_cold, because PMOS-driven edges
   slow by about 1.5 times there against 1.2 for NMOS-driven ones. The driver stages are balanced
   and the non-overlap is set in the phase gate's three-high NMOS stack alone.

Window centres drifting apart
   The inverter that makes ck and the transmission gate that makes ckb drift apart over the
   corners, and the centre spacing reached 1.05 to 1.3 degrees at ss_cold. A small cross-coupled
   pair between ck and ckb holds it to 0.56 degrees.

lo_tx late on the real load
   A dummy load tuned in a reduced deck left lo_tx 1.8 (tt) to 2.3 (ss_cold) degrees late in the
   whole circuit. The dummy is now tuned on the whole circuit, and lo_tx's offset moves by about
   0.01 degree per um of dummy or of lo0's switch gates, so it is retuned whenever the canceller's
   gate load changes.

Stray figures from the lo_gen bench
   ngspice prints every ``meas`` as ``name = value``, and the sign-off read those as figures. The
   bench sends its measurements to a log of its own and prints only its figures.

Second cut: canceller and its benches
-------------------------------------

Charge that settles with the TIA
   The code map was meant to be read from the canceller's charge into the summing nodes, which
   was expected to settle in a few LO cycles. It does not: the canceller's output conductance
   (about 0.85 mS at full code) sees the summing node move while the TIA settles, so after a large
   code step the charge is off by 3 to 5% for 30 to 40 ns. The codemap bench orders its codes so
   that steps stay small, refers each window's charge to the node voltage that it would settle at,
   with a conductance that follows the units' switched-capacitor structure, and holds one code
   for 90 ns in each run to anchor the correction.

Charge integrated over the written points
   A trapezoid over the written waveform was off by several uA, because it misses the charge of
   the backward-Euler steps that ngspice takes at every breakpoint. The simulator now integrates
   the sensed current itself, into 1 pF.

Full scale that follows the resistor corner badly
   With Rx at 69 ohm, about half of it was the resistor's contact ends, which do not follow the
   poly corner, and the port's 25 ohm does not either, so the full scale spread from 0.92 A_FR
   (ff_hot) to 1.03 (ss_cold). Rx is now 92 ohm, drawn wide so that the ends are a fifth of it.

Unsettled unit switches at ss_cold
   With 86 fF units on 0.84 and 1.5 um switches the full scale at ss_cold was 3.5% low. The share
   and unselected switches are now 1.26 um a Cu and the dump and select switches 2.25 um a Cu.

Phase lead capacitor across Rx
   A 150 fF capacitor across Rx, meant to advance the sampler's phase, turned ss_cold by -0.8
   degree and barely moved ff_hot. It was taken out.

Codes applied before the carrier's phase has locked
   The bench's carrier takes its phase from lo_tx through a 10 ns filter, which needs about 40 ns
   to lock; a code applied from time zero rotated for 60 ns and broke the conductance fit at
   ff_hot. Every run now starts with 40 ns at code zero.

Holds too short for the output map
   The 2 by 2 map from summing-node current to output volts, taken from a 60 ns hold, was biased by
   up to 8% at ss_cold, because the TIA output still drifts 60 to 90 ns after a step. The holds are
   now 90 ns.

Still open
   The canceller's full scale is 1.080 A_FR at tt and 1.10 at ss_cold, at and over the plan's 1.08,
   and the code map's fit error (0.54% at tt, 0.87% at ss_cold) is over the 0.5%
   that the definition allows; a Cu of 78 to 80 fF is the next step and is not simulated. The
   canceller's I axis lies 3.6 to 6.9 degrees off the comparators' I axis, which limits one pass to
   about 22 dB in the closed loop.

Third cut: run time and full scale
----------------------------------

Every figure in this section comes from the schematic. Unless it names a CI run, it comes from a
``signoff sim`` run of one bench at one corner on the working tree of this cut, or from a short
test deck of the whole circuit run by hand with ngspice.

Closed loop over its CPU budget
   One pass took 1.125 us (a 200 ns start wait and 12 decisions of 8 clk_cal cycles: 6 to settle,
   one with the comparator clock high and one more before the decision was taken), and the whole
   closed-loop run 1.55 us, which cost 65 to 70 CPU-minutes a corner in CI against 30. The MSB
   trial's step response at every corner (CI run of 602f0d6) shows the output within 1/64 of a
   step from 50 ns and within 1/16 from 40 ns, so only the MSB trial needs the full 60 ns: each
   later trial moves the output half as far. The FSM now waits 6, 5, 4, 4 and 4 cycles before the
   five magnitude decisions, 8 cycles at the start, and takes each decision as the comparator clock
   falls. One pass takes 0.725 us, and the FSM bench checks every decision against the measured
   step envelope (at most 0.222 LSB of settling error, against a quarter LSB).

Clock corners as breakpoints
   The trapezoidal clk2x source put four breakpoints into every 1.25 ns, after each of which
   ngspice restarts with short steps. A square wave with smooth edges of the same rate (the tanh of
   a cosine, 10 to 90% in 55 ps) took 25% less CPU for the same 60 ns of the whole circuit
   (2,101 instead of 2,807 time points). Every bench now uses it.

Bench track-and-holds that toggle every cycle
   The eight switches that hold the carrier's phase at lo_tx's half-supply crossings toggled twice
   an LO cycle through the whole run and added about a third to the CPU time of a 60 ns test deck.
   Letting them track for 30 ns and then hold froze one sample, which a switch takes at the first
   time point after the crossing: the cancel bench's carrier came out 1.11 degree off lo_tx at tt.
   The bench now limits lo_tx at half supply, demodulates it at f_LO and integrates it over 8 whole
   LO cycles (10 to 30 ns), which gives the midpoint of the crossings without sampling, and holds
   the result. Every run fails if the held phase is more than 1 degree (the architecture's budget
   for lo_tx against lo0) off the mean centre of lo_tx's last 16 pulses. It came out within 0.1
   degree in short test runs at tt and ss_cold; at ss_cold lo_tx then moved by about half a degree
   once the replica came on at full level, which a first limit of 0.5 degree failed.

Operating point in a false state
   With the bench's new sources the operating point of the cancel bench's first run at ss_cold
   came out with vref at 0.03 V, and the time-zero check failed the run. That point later proved
   to be no solution of the circuit (sixth cut, "False operating point from bypass"). Every bench that starts from an operating point now sets a nodeset of 0.45 V
   on vref; startup still shows that the circuit reaches its working state from a supply ramp.

Full scale over the plan's window at ss_cold
   With Cu = 85 fF the full scale was 1.080 (tt), 1.109 (ss_cold) and 1.041 (ff_hot) A_FR in the
   CI run of 602f0d6, over the plan's 1.08 at ss_cold. Cu = 80.4 fF brought it to 1.054, 1.086 and 1.013 (codemap at each corner
   with the earlier bench clock): the full scale moves with only about 0.55 of Cu, because the banks
   share the sampled charge with Cs. With Cu = 75.6 fF it is 1.024, 1.064 and 0.975 A_FR, inside the
   window at every corner, and the largest step 3.46, 3.50 and 3.25% (codemap at each corner with
   the benches of a394088, and the same in the CI run of d389e6e).

One pass against a turned output frame
   The canceller's axes follow the receive path within 0.6 to 1.3 degrees, but both lie 3 to 6
   degrees off the comparators' axes (codemap's ``rotation_deg`` and ``lo_axis_angle_deg`` in the
   CI run of d389e6e); where in the receive
   network that turn arises was not isolated. One I-then-Q pass therefore leaves the Q search's
   share on the I axis: the closed loop at ff_hot with Cu = 80.4 fF ended at 19.5 dB (I -14,
   Q +16, about 2 LSB left on I), and at tt a carrier held 0.44 degree off lo_tx (the frozen
   single sample above) moved the I code by one and the result from 27.7 to 21.3 dB. Two passes
   hold 20 dB up to 20 degrees in the FSM bench but add 0.7 us to every closed-loop run; the closed
   loop runs one pass, as the architecture's CPU budget plans, and gave 22.2 (ff_hot) to 27.7 dB
   (tt) in the runs before the CI run of d389e6e and the same in that run.

Still open after the third cut
   The code map's fit error is 0.70% of A_FR at ss_cold (0.40% at tt, 0.36% at ff_hot) against
   the 0.5% of its definition, and several benches stay over their CPU budgets (CI time, per bench),
   although the whole CI took 49.7 minutes.

Fourth cut: the drawn canceller
-------------------------------

Unless a note names another source, the figures in this section come from the extracted
canceller (Magic's capacitance extraction) with the other blocks as schematics, run with
``signoff sim`` at the corner named.

Bank weights bent by the top-plate wiring
   The first drawing passed DRC and LVS, but its extraction put 18.4, 24.1, 54.7, 81.0 and
   136.4 fF of wiring on the 1, 2, 4, 8 and 16-unit weights of every bank, 18 fF a unit on the LSB
   and 8.5 fF on the MSB, because met4 risers and runs lay over one met3 vss plate and each weight's
   route had its own length. The carry bench at tt gave a step of -0.06% of full scale from Q code
   15 to 16 and 1.4% on I, against about 3.2% on the schematic. The met3 plate was cut back to the
   units, the ring and one strap a row, stubs over vss were added to the 8 and 16-unit weights
   until every weight carried about 12 fF a unit, and ``layout/weights.py`` prints each weight from
   the extraction: every carry now lies within 0.09 LSB. The wiring adds about 16% to each unit,
   so the unit plate went from 6.0 to 5.5 um and the half element from 4.2 to 3.55 um, which puts
   the bank's end-point step back at 75.6 fF.

Code selects too slow for the drawn wire
   With the weights balanced, codemap at ss_cold on the extraction gave a smallest step of -34%
   and a largest of 5.7%: code 16 moved 23 uA where code 15 moved 41, and the carry bench read
   -29% from Q code 15 to 16. Two-cycle blocks of the sweep showed that a weight turned on for the
   first time delivered its charge only 10 to 15 ns later. Each select of the decoders drives up to
   144 um of switch gates in two banks and about 700 um of drawn wire, which an inv_1 and a nor2_1
   with their high-threshold PMOS could not charge quickly at 1.62 V and -20 C. The decoders now
   use inv_4 and nor2_4, and the wider cell row moved left of the banks, because its output stubs
   had shorted against the banks' select drops where the two overlapped.

Extraction that doubled the run time
   Magic writes every finger as its own transistor and every coupling as its own capacitor. The
   extracted canceller had 857 devices against the schematic's 505, took smaller time steps, and
   a 60 ns run of the carry deck took 159 CPU-seconds against 94 on the schematic. The carry bench
   at tt took 13.6 CPU-minutes. ``layout/reduce.py`` merges parallel fingers into one device with
   their nf, drops the ring's shorted dummies and grounds couplings under 1 fF at both nets (444 of
   3,594 fF of coupling); the same deck then took 91 CPU-seconds. The sign-off matches the reduced
   netlist with the schematic and with Magic's capacitance.

lo_tx ahead of the loaded LO phases
   The extraction puts 220 to 226 fF of wiring on each LO phase inside the canceller, against the
   80 fF that the schematic's estimate gave the whole LO run. lo_tx's dummy load did not follow, and
   the lo_gen bench put lo_tx's centre 1.43 (tt), 1.79 (ss_cold) and 1.31 degrees (ff_hot) ahead
   of lo0's window centre, over the 1 degree budget. A 180 fF MIM on lo_tx brings it to -0.10,
   +0.17 and -0.31 degrees.

Extraction that needs its own output
   With ``extracted`` set in the canceller's configuration, ``signoff extract`` refuses to run while
   the reduced netlist does not exist yet, so a fresh clone could not build it. ``make layout``
   extracts through ``layout/extract.toml``, which names only the drawing and the schematic.

False operating point with the drawn canceller
   In the clean-clone CI run of 6a2133e the calibrated run of cancel at ss_cold (I -14, Q +16)
   found the operating point with vref at 0.030 V, the summing nodes at 10 mV, the outputs at
   1.23 V and 247 mA drawn from the supply, despite vref's nodeset, and its time-zero check
   failed the bench. With nodesets on the summing nodes (0.45 V) and the outputs (0.8 V) as well,
   the same deck's operating point lands at vref = 0.425 V with 4.6 mA. The command benches set
   all nine, and closed_loop and rf set vref's and the outputs'.

TIA offset over its budget
   The TIA offset bench, 30 samples at ss_cold, gives an input-referred sigma of 0.98 mV at code 0
   (noise gain 9.1) and 0.90 mV at full code (19.8), against the architecture's 0.25 mV; the
   comparator's 2.18 mV meets its 3 mV. With one group of devices mismatched at a time, the input
   pair gives 0.61 mV, the common-mode NMOS 0.55 mV, the receive network's Rser 0.32 mV, Rf 0.21 mV
   and the fixed load 0.20 mV. The resistors alone exceed the budget, so meeting it needs a larger
   pair and common-mode devices and wider resistors. The TIA is unchanged and the miss is listed in
   ``signoff/pending``.

Fifth cut: the canceller's wiring
---------------------------------

The figures below come from ``layout/wiring.py``, Magic's extractions and ``signoff sim`` runs
with the extracted canceller. The wide channel without the switch cluster is commit a704770, the
cluster e195c9b, and the final drawing 193bb80; the bypass comparison ran on 04fa617.

Channel on thin met2
   The first drawing ran every channel net on met2 0.4 um wide along the 789 um core. An RC
   extraction of it, read by ``layout/wiring.py``, gives 92 ps from lo3's pin to its sampler's
   gates (32 ps apart over the four samplers), 115 ps to the other gates on a phase, 63 ohm of
   wiring from Rx to a sampler switch, 264 ohm from a summing-node pin to a bank's select
   switches, 122 ohm on the Cs nets and 264 ohm on vref, none of which the capacitance-only
   extraction that the benches simulate can show. The second drawing puts each net on a met4 bus
   in the channel or a met4 strap along each bank's switch row, joined by met3 risers and via3
   arrays, and centres the samplers over the banks. The same report on the final drawing gives
   3.7 ps, 0.04 ps, 14.2 ps, 2.0, 4.3, 6.5 and 6.4 ohm.

Gate fingers too wide
   With the wiring widened, the sampler gates still came 8.0 ps after the pin and the 16-unit dump
   switches 21.5 ps, because Magic extracts each finger's own poly and a 5 um finger delays its
   6.4 fF of gate by about 6 ps. Fingers of at most 4.5 um in the banks and 2.5 um in the samplers
   (24 and 20 fingers instead of 12 and 10), with the samplers' gate strips contacted between
   every pair of columns under a met2 strap, brought these to 3.7 and 12.3 ps.

xs shorted to vss
   The sampler's new xs strap was first drawn with the track helper, which extends a wire by half
   its width past each end. The strap's left end then touched the vss strap at the cell's edge,
   and the extraction's LVS found no xs net. The strap is now a box of the exact extent.

Strap stacks past their track
   The via2 and via3 stacks that join each strap to its met2 track were first drawn along the whole
   switch row, past the end of a net's own track, where pairs of via2 pads stood alone 0.13 um
   apart (700 met2 spacing errors). The stacks now stay within each net's track.

Tap distance
   The strapped tracks pushed the row's tap strips so far apart that the middle of the tallest
   devices' diffusion lay 15.0 um from the nearer strip, at LU.2's limit, and Magic and KLayout
   flagged 809 spots. The phase tracks meet their delay budget on met2 0.5 um wide, so their
   straps were dropped, and that distance is now 13.5 um.

Wiring capacitance
   The first wide channel raised the wiring on each LO phase from 230 to 580 fF (130 fF of it to
   the neighbouring phases) and on each Cs net from 210 to 400 fF. Phase buses 2.5 um wide and
   2 um apart, no phase straps, and the Cs and vref buses between the phases and the samplers
   brought the phases to 345 fF. Cs shrank from 56.86 to 56 um so that the sampling node keeps its
   6.7 pF, and lo_tx's dummy MIM grew from 180 to 300 fF. The lo_gen bench then gives windows of at
   least 0.931 T/4 (ss_cold) and lo_tx within 0.21 (tt), 0.13 (ss_cold) and 0.46 degrees (ff_hot)
   of lo0 (``signoff sim`` on the working tree before e195c9b, whose phases carry 341 to 350 fF).

Rotation from the xs node
   The second drawing ran xs on a 6 um met4 and met5 bus across the four samplers and the port,
   173 um long, which put 153 fF of wiring on xs against 82 fF before. Codemap at tt then read
   3.59 degrees of rotation against 1.89 on the first drawing: the xs node's capacitance delays
   the replica's current with Rx and carries one path's charge into the next path's Cs, and both
   turn the canceller's vector. The four sampling switches now sit side by side in one cell under
   a single 1.6 um strap that Rx's contact head joins at one end, with each Cs and its reset
   switch left in its sampler cell on the Cs net, which tolerates wiring. xs carries 67 fF.

Code map on the first drawing's resistance
   A reduction of the RC extraction that keeps the channel's resistors (``layout/reduce.py
   --keep``) made codemap at tt refuse the netlist: the canceller's output conductance per unit
   came out at 14.7 uS (I) and 9.9 uS (Q) against the 30.2 uS of f_LO Cu, because the summing
   nodes' met2 cut each dump short. A throwaway copy of the bench without that check read
   full scales of 0.547 and 0.455 A_FR and 34% compression (``doc/wiring.rst``). The check stays;
   the second drawing is the fix. The same RC run took 98 CPU-minutes against 22 for the C-only
   netlist, over codemap's 60-minute time-out, so ``corners/rc.toml`` triples every time-out. An
   earlier note of a BSIM check (Dsub negative) on a kit pfet at ss_cold was not seen again: the
   decoders' fingers merge as in the C-only netlist, and the weights deck at ss_cold ran clean on
   the RC reduction.

vref error amplifier in triode
   At ff_hot vref_gen's error pair has Vsd 0.35 V against a Vdsat of 0.42 V, because its W/L = 1
   NMOS loads need 0.86 V of gate, and its lvt mirrors differ by 2.8 to 5% between their drain
   voltages, which with a loop gain of about 25 leaves vref 12.5 mV low at ss_cold and 8.4 mV high
   at ff_hot. A redesign (a 20/1 pair, 16/2 loads, both mirrors cascoded from their own bias
   diodes, about 15 kohm of degeneration and 5.1 plus 1.8 pF on the drive for 64 to 74 degrees of
   loop margin) kept every device at least 51.7 mV over Vdsat at the three corners and vref within
   1.4 mV of its target, and startup passed at every corner. It was not kept: with it the operating
   point of rf landed in the false state at every corner (vref 0.027 to 0.079 V, the target divider
   near the supply) and closed_loop at ss_cold too, and nodesets on the target and the drive did not
   steer it out. The former vref_gen came back for that cut; the redesign is in the history
   (e437058 to 9e5cf25). The sixth cut found the false state to be the simulator's and redesigned
   the amplifier again.

vref target at the crossed corners
   A target of a quarter of the supply held vref 5 mV inside the 0.40 to 0.50 V window at ss_cold
   and ff_hot, but startup at ff_hot then ended 18 mV above its target inside the last 150 ns, so
   the mixed target (half supply share, half bias current through poly) was restored. With the
   cascoded amplifier, at ss_cold_plow, ss_hot_1v98 and ff_cold_phigh that target itself lies at
   0.381, 0.506 and 0.512 V, so vref leaves the window there because of the target, not only the
   amplifier. Any split between the supply and a poly resistor's current widens the spread at some
   crossing; the window needs a reference that neither moves. The miss is listed in
   ``signoff/pending``.

TIA common-mode pair in triode
   At ff_hot the TIA's common-mode pair xpcs had Vsd 0.169 V against a Vdsat of 0.225 V, because
   its control line sat at the gate voltage of a W/L = 2 diode. Diodes and copies of W = 5 um
   (the 1:6 ratio kept) lower it, and xpcs is 0.1 V into saturation at ff_hot. The common-mode
   loop's margin drops by about 9 degrees to 63.8 to 66.5.

Bench figure from ngspice device parameters
   In the tia bench a string comparison in a control-block ``if`` silently took the wrong branch,
   and a failed ``@device`` lookup keeps the variable's old value. Every margin is preset to -1
   and read in a loop of its own per device type, so a missing device stops the run.

KLU's operating points
   With KLU alone the fit run of cancel at tt started in the false state (vref 0.043 V and 0.30 A
   from the supply, lo_gen's and the decoders' gates near half supply), which the time-zero check
   caught; nodesets on the bias nodes only moved it to another corner. Each command-bench run now
   takes its operating point with the default solver first and hands every node of lo_gen and the
   canceller to its KLU run as a nodeset. On the redrawn canceller closed_loop with KLU found the
   false state at ss_cold (vref 0.030 V) where the default solver finds 0.425 V, so that deck kept
   the default solver until the sixth cut.

Bypass in the code map
   codemap's decks ran with ngspice's bypass, which skips the evaluation of devices whose terminals
   barely moved. On the final drawing at tt, with KLU, it read 2.98 degrees of rotation with bypass
   and 1.18 without, and on the first drawing 1.89 with Sparse and 2.62 with KLU: the code vectors
   are small differences of large waveforms, and the skipped evaluations bias them. The command
   benches now run without bypass, about a third slower. These rotations were taken against the
   unsettled reference windows that the sixth cut replaced (below); against a settled reference
   bypass still adds about 0.6 degree.

Transmitter lead parameter
   ``signoff sim --at tx_lead=15`` was refused because the deck "never uses {tx_lead}": the
   parameter stood only inside a behavioural source's expression. It is now written as
   ``{tx_lead*pi/180}``.


Sixth cut: vref generator and solver
------------------------------------

The figures below come from ``signoff sim`` runs of the schematic benches and the whole circuit
(extracted canceller) on commit 5685aea, and from plain ngspice runs of the benches' own decks.

False operating point from bypass
   The point with vref at 0.03 V, ibias at 21 mV and 0.28 to 0.34 A from the supply breaks
   Kirchhoff's current law: 20 uA enters ibias while its diode carries 3e-15 A. The plain
   iteration and the first gmin stepping fail on the comparators' latches, ngspice falls back to
   stepping the devices' own gmin, and in its last iteration bypass skips the devices whose
   voltages did not move, so they keep their large-gmin evaluations and the iteration reports
   convergence at once. A default-solver operating point started from every node of that point
   goes straight to the working state, closed_loop with an ideal 0.45 V source for vref_gen still
   lands on it, and the same deck with ``bypass=0`` lands on the working state. With the loop
   opened at ``sense`` in the whole circuit and swept from 0 to 1.6 V both ways, vref crosses the
   sense voltage exactly once at every corner, so the vref loop has no second state and takes no
   start-up circuit. Every bench keeps its time-zero check. closed_loop now runs KLU with bypass
   on; of the 24 solver and nodeset combinations of closed_loop and rf at the three corners, only
   rf at ss_cold on the default solver with nodesets lands on the false point, and no bench runs
   that way. With bypass off all 24 land right, at about a fifth more CPU time in closed_loop.

Plain mirrors under a wider pair
   A 20/1 error pair on plain 16/2 NMOS mirrors put vref 15.7 mV above its target at ff_hot and
   13.3 mV below at ss_cold, because xnmsense sat at 1.47 V against its diode's 0.54 V and ran 8%
   high. Cascodes on both NMOS mirror outputs, biased from two stacked diodes, bring vref within
   +7.0 and -5.5 mV of its target.

Long PMOS mirror
   An 80/4 PMOS mirror cut its share of the offset, but its pole took the vref loop's margin at
   ff_hot to 43.9 degrees (54.1 with the larger drive capacitance). The mirror stays 40/2.

Crossover of the wider pair
   The 20/1 pair raised the vref loop's crossover from 2.8 to 4.2 MHz and its margin at ff_hot fell
   to 55.7 degrees. 5.7 plus 1.9 pF on the drive restore 65.6 degrees.

Cascode in triode under a small PMOS mirror
   A 10/2 PMOS mirror, tried for a faster start-up, let pmir fall to 0.64 V at ss_cold and put the
   cascode xnsc 78 mV into triode. The mirror stays 40/2.

Code map referred to unsettled windows
   codemap took the leak's receive vector against ``base``, a 4-cycle window in the tail of the
   replica-off code changes, where the Q output read -9.6 mV against about 0 mV settled, and its
   output map against ``off0``, whose 16 cycles covered the LO's start-up. Both errors land on the
   leak's 35 mV quadrature part and put 1.6 to 1.8 degrees of false rotation on the figure at tt
   (2.31 degrees in the CI run of 40eb284, 0.50 with a settled reference). A reference run with
   reltol = 1e-4 and a 10 ps maximum step moved the leak vector by only 0.1 degree, so the
   windows and not the tolerances were at fault. ``off0`` is now 76 ns long (its window 42 to 82
   ns) and is the leak's reference, and ``base`` is gone. KLU and Sparse then agree within 0.1
   degree.

Rotation against the receive window at ss_cold
   With the settled reference the rotation is 0.50 (tt), 2.25 (ss_cold) and 0.24 degrees (ff_hot)
   on commit b663f37 (``signoff sim``, extracted canceller), inside the 3 degree row but over the plan's 2 degrees at ss_cold. The
   canceller leads the receive vector, because each window's charging of Cbb (20 pF) weights the
   late part of the receive window more than Rx and Cs do on the canceller's side, and the high
   poly corner at ss_cold shortens the canceller's lag. Cbb of 40 pF gave 0.03, 1.38 and 1.83
   degrees, but the full scale at ff_hot fell to 0.949 A_FR, under the plan's 0.95, and the
   frozen-phase noise figure at code zero rose from 26.6 to 28.5 dB for a reason not found, so
   Cbb stays 20 pF and the miss is listed in ``signoff/pending``. A second trial with 30 pF
   (``signoff sim`` codemap at the three corners and noise at tt on 23fef79 with only Cbb changed, extracted canceller,
   after the CI run) gave 0.25, 1.63 and 1.47 degrees, full scales of 0.993, 1.018 and 0.957 A_FR,
   largest steps of 3.66, 3.45 and 3.48%, a fit error of 1.07% at ss_cold, an NF rise of 0.31 dB
   and a frozen-phase noise figure at code zero 1.0 dB above the 20 pF figure (27.5 against
   26.6 dB). It meets the plan's rotation budget at every corner but was not landed, because the
   rest of the benches (rf, closed_loop, tia, whose deck carries its own copy of Cbb) were not run
   on it and the session had no time left for a CI run.

Hand-made runs without the kit's start-up file
   Scratch ngspice runs made outside ``signoff sim`` without the kit's ``.spiceinit`` (hsa mode)
   stopped at ss_cold on fatal model checks (u0, Dsub) and gave other figures at tt. Each scratch
   folder now gets a copy of the ``.spiceinit`` that ``signoff sim`` writes.

KLU's first time point at a crossed corner
   ``cancel`` at ff_cold_phigh on e35d001 took its fit run's operating point with the default
   solver in the working state (vref 0.515 V), but the KLU transient that starts from it as
   nodesets stopped at its initial time point (timestep too small at ``vhalf``, -12.9 kA reported
   through the supply), and the bench printed nothing. The cause was not found, so there is no fix
   yet; the run stands in ``signoff/pending`` (``crossed_false_op``).

Seventh cut: the channel's resistance in every bench
----------------------------------------------------

Which net class moves the RC code map
   ``make codemap-rc`` on the final drawing missed its agreement by about 2.3 degrees and 5 to 7%
   of A_FR. Codemap was run at tt on five reductions of the same RC extraction (commit 47e9d78, a
   scratch copy without the KLU line, because KLU stops on the RC netlists; ``signoff sim`` with
   ``-D canceller_netlist``), each keeping the resistors of one class (``layout/reduce.py --keep``);
   one that keeps none has the capacitance-only netlist's devices and per-net capacitance to the
   digit. Against the capacitance-only run on the same solver (rotation 1.452 / 1.306 degrees,
   full scale 1.009 / 1.001 A_FR, I / Q):

   ================  =======================  =========================
   Resistors kept     Rotation (deg), I / Q    Full scale (A_FR), I / Q
   ================  =======================  =========================
   lo0 to lo3         -0.49 / -0.81            -0.000 / -0.004
   summing nodes      -0.93 / -0.75            -0.009 / -0.003
   cs0 to cs3         -0.01 / +0.07            -0.039 / -0.038
   xs and vref        -0.19 / -0.10            -0.018 / -0.019
   ================  =======================  =========================

   The full scale is lost in the sampling path, which no budget class covered: the cs class runs
   from the sampling switch to the banks, not to Cs. From each sampling switch to its Cs the
   extraction gives 9.9 to 11.3 ohm (3.0 of them the switch's own contacts, 3.0 Cs's top plate to
   the capacitor's terminal and 3.7 to 5.2 the stack and spine), and from Rx to each switch 4.4 to
   5.4 ohm with the switch's contacts: about 15 ohm in series with a sampling path of 127 ohm.
   Contacts and plates are part of any drawing, so no redraw brings this under 1% of A_FR.

The rotation's own numerical error
   The same capacitance-only netlist at tt gives a rotation of 0.648 / 0.508 degrees on KLU (the CI
   run of 23fef79), 1.452 / 1.306 on the default solver and 0.966 / 0.784 on the default solver with
   reltol = 2e-4 (51 CPU-minutes against 22); the full scale moves by at most 0.4% between them. At
   the default tolerance the rotation therefore carries about 0.4 degree of time-step error, more
   than the 0.3 degree of the agreement, and the sixth cut's finding that KLU and the default solver
   agree within 0.1 degree (on b663f37) does not hold on this tree. The class runs above resolve
   the full scale but not the rotation's smaller shares.

A lumped netlist for every bench, not landed
   ``layout/lump.py`` (``make lump``) turns each channel net of the RC extraction into a star: a hub
   with the net's capacitance and one resistor to each switch, capacitor or resistor on it, the
   effective resistance from the pin (or from Cs, or Rx, on nets without a pin) with the switch's
   contacts, and on the LO phases each gate's drawn delay divided by its gate capacitance. The
   fingers of a switch stay on one node and merge as before, so it has the capacitance-only
   netlist's 505 devices and 313 arms. At tt with Rx unchanged its code map read a full scale of
   0.954 / 0.946 A_FR and a rotation of 1.070 / 0.965 degrees on the default solver, where the
   netlist that keeps every channel resistor read 0.955 / 0.950 A_FR and 1.066 / 0.515 degrees in
   167 CPU-minutes (``doc/wiring.rst``), and 0.956 / 0.947 A_FR and 1.265 / 0.844 degrees on KLU,
   where it cost 21.4 CPU-minutes, about 12% over the capacitance-only netlist. With every bench on it and Rx cut from 92 to 77.5 ohm (l = 5.21 to
   4.17 um), so that the sampling path keeps its 127 ohm with the drawn 15 ohm, ``signoff sim``
   gave code-map full scales of 1.022, 1.061 and 0.972 A_FR, rotations of 0.16, 1.29 and 1.25
   degrees and largest steps of 3.42, 3.77 and 3.23% (tt, ss_cold, ff_hot), inside the plan's
   rotation budget at every corner without a change of Cbb; fit errors of 0.97, 1.14 and 0.98%;
   cancel 39.5 dB at ff_hot (16.3 CPU-minutes against its 15); gain 22.3 and 21.3 dB and S11
   -15.7 and -11.3 dB at 400 MHz (tt, ss_cold); canceller_map's smallest carry 2.66% at tt; the
   closed loop 38.2 dB at ff_hot. It was not landed, because of the closed loop's operating point
   (below).

The closed loop's operating point on the lumped netlist
   On the lumped netlist with Rx at 77.5 ohm, ``closed_loop`` at ss_cold began in the false point
   (vref 0.025 V, ibias 21 mV), which its time-zero check caught after the whole 36-minute run,
   and a 2 ns run at tt did the same; ff_hot was right. The deck keeps KLU with bypass, and both
   false runs took ngspice's device gmin stepping after the direct iteration and dynamic gmin
   stepping failed, the sixth cut's mechanism. Without bypass all three corners found the right
   point, but without bypass a 40 ns run cost 85 CPU-seconds against 47. Nodesets on ibias, the
   summing nodes and the code buffers mended ss_cold but not tt; more iterations (``itl1``),
   ``gminsteps=0`` (source stepping) and ngspice's transient operating point (``optran``) failed
   at one corner or more; lumping all but the LO phases put all three corners in the false point;
   and setting ``option bypass=1`` after a pause at 10 ps did not take effect (85.9 CPU-seconds,
   as without bypass). The deck's operating point therefore depends on the netlist's details, and
   it held on the capacitance-only netlist only. A deck cannot take its operating point with one
   setting and run with another, as the command benches do (the default solver first, then every
   node as a nodeset); that is the fix still to make before the benches move to the lumped
   netlist (``closed_loop_op`` in ``signoff/pending``). The benches keep the capacitance-only
   netlist and Rx its 92 ohm.

After the seventh cut
---------------------

Latch from a slow supply ramp at ss_cold_plow
   The documents said that the whole circuit does not latch at ss, 1.62 V, -20 C with low resistors
   and capacitors. From a 100 us supply ramp with clk2x stopped and rst_n low it does: vref
   0.759 V and all four TIA outputs 1.577 V, near the state in which the ``tia`` bench holds its
   open copy of vref (scratch copy of the ``startup`` deck on 32c25d1, extracted canceller,
   ``doc/crossed_corners.rst``). The ``startup`` bench's 20 ns ramp with the LO running, a 10 ns
   ramp with the clock stopped, and the 100 us ramp at ss_cold and at the neighbouring crossings
   reach the working state. The cause was not traced, so there is no fix yet; the specification
   names no row at this crossing, and the state stands in ``signoff/pending``
   (``crossed_tia_latch``).

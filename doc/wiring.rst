Wiring of the drawn canceller
=============================

The canceller's channel is drawn so that no wire resistance matters to the circuit, because every
testbench simulates the drawing through Magic's capacitance extraction, which puts each net on one
node. Each LO phase, summing node, Cs net and vref runs on a met4 bus in the channel above the
banks, or on a met4 strap along each bank's switch row stacked down to its met2 track, joined by
met3 risers and via3 arrays. The four sampling switches sit side by side under one met2 and met3
strap that Rx's contact head joins, and each LO pin lies at its sampling switch's riser. Gate
fingers are at most 4.5 um wide in the banks and 2.5 um in the samplers, whose gate strips are
contacted between every pair of columns under a met2 strap.

Wiring report
-------------

``make wiring`` extracts the drawing with ``parasitics = "rc"`` (``layout/extract_rc.toml``, about
30 s) and ``layout/wiring.py`` prints the worst figure of each net class against its budget. CI runs
it after ``make layout`` and fails on a figure over its budget, unless ``signoff/pending`` lists
that figure as ``wiring_<figure>``.

A delay is taken from the pin's half-supply crossing to each gate's, for a 50 ps ramp driven into
the pin through 15 ohm, on the net's extracted resistors with every capacitor that touches the net
taken to ground and each gate loaded by 1.28 fF per um of width (the gate charge of a 0.15 um LVT
finger swept from 0 to 1.8 V, from ngspice at tt). A resistance is the effective resistance from
the pin, or from Rx's terminal or the sampling switch on xs and the Cs nets, to a switch with its
fingers tied together. A bank's switches on one net are tied together as one group, because they
dump or share at once. Each switch's own contacts (its diffusion, li1 and via stack, which Magic
lumps at about 100 ohm um and which scale with the switch as its on-resistance does) are taken off:
they are the resistance from its terminals to the rest of the net with that rest tied together. The
report prints the total with the contacts beside each figure.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - First drawing (9cd258f)
     - This drawing
   * - ``lo_sample_delay_ps``: phase pin to every gate of its sampling switch
     - 6 ps
     - 92.1 ps
     - 3.7 ps
   * - ``lo_sample_spread_ps``: the four sampling switches against each other
     - 2 ps
     - 31.7 ps
     - 0.04 ps
   * - ``lo_other_delay_ps``: phase pin to every other gate it drives
     - 20 ps
     - 114.5 ps
     - 14.2 ps
   * - ``xs_ohm``: Rx to each sampling switch
     - 3 ohm
     - 63.5 ohm
     - 2.6 ohm (5.4 with contacts)
   * - ``summing_ohm``: summing-node pin to each bank's select switches
     - 10 ohm
     - 264 ohm
     - 4.3 ohm (5.4)
   * - ``cs_ohm``: sampling switch to each bank's share switches
     - 10 ohm
     - 122 ohm
     - 6.5 ohm (13.9)
   * - ``vref_ohm``: vref pin to each reset switch and each bank's unit resets
     - 10 ohm
     - 264 ohm
     - 6.4 ohm (8.2)

Both columns come from ``layout/wiring.py`` as committed in e195c9b (unchanged since): the first on an
RC extraction of the drawing of 9cd258f, the second on ``make wiring``'s extraction of the drawing of
193bb80. The wider
channel costs capacitance. Each LO phase carries 341 to 350 fF of wiring against 228 to 233 fF,
which lo_tx's 300 fF dummy follows, and each Cs net 370 to 399 fF against 207 to 216 fF, which a Cs
of 56 um instead of 56.86 um makes up. xs carries 63 fF against 82 fF.

Code map with the channel's resistance
--------------------------------------

Every testbench simulates the drawn canceller through Magic's capacitance extraction, which puts
each net on one node, so no testbench sees the resistance of a wire. ``make codemap-rc`` shows what
the channel's wire resistance does to the code map. It runs ``codemap`` at tt twice, once on the
capacitance-only netlist that the sign-off simulates and once on an RC netlist of the same drawing,
and prints the figures of both runs side by side. On the final drawing the RC run moved the full
scale by 5 to 7% of A_FR with every wiring figure inside its budget: about 15 ohm of contacts,
plate and stack lie in the sampling path from Rx through each sampling switch to its Cs, which no
budget class covers (``doc/failures.rst``, seventh cut, gives a run for each class).

A lumped netlist
~~~~~~~~~~~~~~~~

``layout/lump.py`` (``make lump``, outside CI) reads the RC extraction and turns each channel net
into a star: a hub that carries the net's capacitance, and one resistor (an arm) from the hub to
each switch, capacitor or resistor on the net. The fingers of one switch share their arm's node,
so they merge into one device as in the capacitance-only netlist, and every other net becomes one
node. An arm is the effective resistance of the extracted network from the net's root to that
terminal, with the switch's own contacts, because they add to its on-resistance as the wire does;
the root is the pin, or on a net without a pin its capacitor (Cs) or resistor (Rx). On the LO
phases the wire matters by its delay, so each gate's arm is the delay that ``layout/wiring.py``
computes from the pin to the switch's latest finger, divided by the switch's gate capacitance.
The star keeps each terminal's resistance to its root but not the share of a path that two
terminals have in common.

On the final drawing the lumped netlist has the capacitance-only netlist's 505 devices and 313
arms: 4.4 to 5.4 ohm from Rx to the sampling switches, 9.9 to 11.3 ohm from each sampling switch
to its Cs, 6.7 ohm from each reset switch to its Cs, 18 to 157 ohm from Cs to the share switches
of one weight (the half unit's the largest), 7 to 99 ohm on the summing nodes and 5 to 156 ohm
on vref, each mostly the switch's own contacts, and 48 ohm to 4.1 kohm on the LO phases. Its code
map at tt cost 21.4 CPU-minutes on KLU, against 19.1 for the capacitance-only netlist in the CI
run of 23fef79, and read the full scale that the RC runs read (``doc/failures.rst``, seventh
cut). It is meant to become the netlist that every bench simulates, with Rx cut to 77.5 ohm, but
the closed loop's operating point fails on it (``closed_loop_op`` in ``signoff/pending``), so the
benches keep the capacitance-only netlist.

The RC netlist is made in three steps:

#. ``signoff extract layout/extract_rc.toml canceller`` extracts the drawing with
   ``parasitics = "rc"`` into ``build/extracted_rc/canceller.spice``. Magic names every node of a
   net ``NET__SUFFIX``.
#. ``layout/reduce.py --keep`` keeps the resistors of the channel nets (lo0 to lo3, xs, cs0 to
   cs3, vg_ip, vg_in, vg_qp, vg_qn and vref) and merges every other net to one node. Parallel
   resistors, resistors in series through a node that touches nothing else and dangling resistors
   are then combined or dropped, which leaves the network as it was.
#. The fingers are merged and the small couplings grounded as for the capacitance-only netlist
   (``build/layout/canceller_rc.spice``). A coupling is judged by the total between its two nets,
   so a coupling that Magic spreads over many nodes stays a coupling.

Fingers are merged only where their gate, bulk and diffusion nodes are the same. A switch whose
fingers take their gates from different points of an LO track therefore stays split into several
devices, each driven through its own share of the track.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Devices
     - LVT switches
     - Resistors
     - Nodes
     - Capacitors
   * - Extraction with ``parasitics = "rc"``
     - 1,217
     -
     - 24,737
     - 5,749
     - 9,748
   * - ``build/layout/canceller_sim.spice`` (capacitance only)
     - 505
     - 248
     - 0
     - 163
     - 681
   * - ``build/layout/canceller_rc.spice`` (channel's resistance)
     - 745
     - 488
     - 2,104
     - 1,104
     - 2,044

On the drawing of commit 9cd258f no resistor of the channel could be combined or dropped, because
every node of the kept networks touches a device, a capacitor or three or more resistors. Of the
1,104 nodes, 955 belong to the channel nets.

Running it
~~~~~~~~~~

Run it from the project's root:

.. code-block:: sh

   make codemap-rc

The target redraws and extracts the canceller (``make layout``), makes the RC netlist, and then
starts both runs together, with one ngspice run each (``SICRX_JOBS=1``), so that their CPU times
are taken side by side:

.. code-block:: sh

   signoff sim signoff/sicrx.toml codemap --corner tt -j 1 \
       -D canceller_netlist=build/layout/canceller_sim.spice --out build/codemap_c
   signoff sim corners/rc.toml codemap --corner tt -j 1 \
       -D canceller_netlist=build/layout/canceller_rc.spice --out build/codemap_rc

``signoff/sicrx.toml`` names the simulated netlist through its ``[vars]`` entry
``canceller_netlist``, which defaults to the capacitance-only netlist. A configuration that
includes it cannot set that entry again, so the RC netlist is chosen with ``-D``.
``corners/rc.toml`` includes the sign-off's configuration and triples every time-out
(``patience = 3``), because the RC run takes longer than codemap's 60 minutes.

``layout/compare_codemap.py`` then prints the figures of both runs. The target fails unless both
runs gave figures and the rotation and full scale of each axis agree within 0.3 degree and 0.01
A_FR. Each run's output is kept in ``build/codemap_c/sim.log`` and ``build/codemap_rc/sim.log``.

Results
~~~~~~~

On the final drawing the RC run of the code map stopped with KLU, which the command benches use
since 4be19ac, on a timestep too small at 1.5 ps (node ``rf_ext``), after an operating point that
took 8 CPU-minutes. Both runs of the final drawing were therefore made on commit 40eb284 with the
KLU line of ``sicrx/frontend.py``'s deck writer removed in a scratch copy, so that both use the
default solver. The capacitance-only run was started by ``make codemap-rc``; the RC run was
started by hand with the target's command and three ngspice runs at a time (``SICRX_JOBS=3``),
at the lowest priority and for part of its time beside a CI run. Both use the bench's reference
windows as they were at 40eb284, which the sixth cut replaced (``doc/failures.rst``), so their
rotations carry the same false share; the difference between the two runs is the figure that
counts. ``layout/compare_codemap.py`` printed:

.. list-table::
   :header-rows: 1

   * - Figure
     - Capacitance only
     - With the channel's resistance
     - Difference
   * - Rotation, I axis (deg)
     - 2.255
     - -0.212
     - -2.47
   * - Rotation, Q axis (deg)
     - 1.965
     - -0.178
     - -2.14
   * - Full scale, I axis (A_FR)
     - 1.003
     - 0.950
     - -0.053
   * - Full scale, Q axis (A_FR)
     - 1.016
     - 0.944
     - -0.072
   * - Largest step (%)
     - 3.59
     - 3.17
     - -0.42
   * - Smallest step (%)
     - 2.74
     - 2.27
     - -0.47
   * - Compression at full code (%)
     - 1.45
     - 1.83
     - +0.38
   * - Output conductance at full code (mS)
     - 1.01
     - 1.24
     - +0.23
   * - CPU time (min)
     - 30.8
     - 178.1
     -

The bench accepted the RC netlist this time, and every row it judges is met on it, but the two runs
miss the agreement that the target asks for (0.3 degree and 0.01 A_FR): the channel's resistance
still turns the canceller's vector by about 2.3 degrees and lowers its full scale by 5 to 7%,
although every figure of the wiring report is inside its budget. Which net class causes it was not
found; running the RC netlist with one class of resistors at a time would tell. The miss stands in
``signoff/pending`` (``codemap_rc_final``). The RC run cost 5.8 times the CPU time of the
capacitance-only one (178 against 31 CPU-minutes), so the benches keep the capacitance-only netlist.

Seventh cut: the same drawing on the current reference windows (commit 47e9d78, a scratch copy
without the KLU line, ``signoff sim`` with ``-D canceller_netlist``, three ngspice runs at a time,
several runs sharing the machine). All three runs are on the default solver at its default
tolerance, at tt:

.. list-table::
   :header-rows: 1

   * - Figure
     - Capacitance only
     - Every channel resistor kept
     - Lumped (``make lump``)
   * - Rotation, I axis (deg)
     - 1.452
     - 1.066
     - 1.070
   * - Rotation, Q axis (deg)
     - 1.306
     - 0.515
     - 0.965
   * - Full scale, I axis (A_FR)
     - 1.009
     - 0.955
     - 0.954
   * - Full scale, Q axis (A_FR)
     - 1.001
     - 0.950
     - 0.946
   * - Largest step (%)
     - 3.38
     - 3.21
     - 3.33
   * - Smallest step (%)
     - 2.65
     - 2.67
     - 2.22
   * - CPU time (min)
     - 21.6
     - 167.1
     - 27.3

Against the run that keeps every channel resistor, the capacitance-only netlist reads a full
scale 0.051 to 0.054 A_FR high and a rotation 0.39 and 0.79 degree high, and the lumped netlist
agrees within 0.004 A_FR and 0.004 degree on I and 0.45 degree on Q. At this tolerance the
rotation carries about 0.4 degree of time-step error (``doc/failures.rst``, seventh cut), so the
Q axis's difference is not resolved. With the reference windows of 40eb284 the capacitance-only
run read 2.3 degrees more than the RC run (above); whether the sixth cut's settled windows or the
time-step error took most of that difference away was not separated.

The runs below are of the first drawing.

Both runs below simulate the drawing of commit 9cd258f, which ``layout/canceller.py`` still draws
at e5ea4d0, through ``build/layout/canceller_sim.spice`` (capacitance only) and
``build/layout/canceller_rc.spice`` (channel's resistance) as described above. They were started
with ``signoff sim`` as the target starts them, except that the RC run had two ngspice runs at a
time (``SICRX_JOBS=2``).

The RC run was refused by the bench. Its sweeps fit an output conductance of 14.7 uS (I) and 9.9 uS
(Q) per unit, outside half to twice the 30.2 uS of f_LO Cu, because a bank's dump does not finish
through the summing nodes' tracks. The RC column therefore gives the figures of the same run data
measured by a copy of the bench outside the repository with that check disabled. They are recorded
as a measure of the damage and are not results of the testbench.

.. list-table::
   :header-rows: 1

   * - Figure
     - Capacitance only
     - With the channel's resistance
   * - Rotation, I axis (deg)
     - 1.89
     - -4.57
   * - Rotation, Q axis (deg)
     - 1.20
     - -3.73
   * - Full scale, I axis (A_FR)
     - 1.002
     - 0.547
   * - Full scale, Q axis (A_FR)
     - 1.009
     - 0.455
   * - Largest step (%)
     - 3.60
     - 3.91
   * - Smallest step (%)
     - 3.04
     - 0.99
   * - Compression at full code (%)
     - 1.4
     - 33.8
   * - Output conductance at full code (mS)
     - 1.06
     - 0.55
   * - Bench verdict
     - figures given
     - refused (output conductance per unit)

The RC netlist misses the agreement that the target asks for (0.3 degree and 0.01 A_FR) by a wide
margin. The full scale falls by about half, and the compression at full code rises from 1.4% to
34%, which fits a dump that is cut short by the summing nodes' resistance.

CPU time
~~~~~~~~

The RC run costs about 4.5 times the CPU time of the capacitance-only run. The times below are each
ngspice run's own CPU time on one machine, with six to ten other simulations running beside them.

.. list-table::
   :header-rows: 1

   * - Run
     - Capacitance only (CPU-s)
     - With the channel's resistance (CPU-s)
   * - sweep_i (396 ns)
     - 522
     - 2,283
   * - sweep_q (396 ns)
     - 487
     - 2,288
   * - held (202 ns)
     - 290
     - 1,323
   * - Total
     - 1,299 (21.7 minutes)
     - 5,894 (98.2 minutes)

Most of the extra time is in the canceller itself. The split fingers double its LVT switch instances
(488 against 248), and the resistor mesh makes the matrix harder to factor. A 20 ns run of the
canceller alone with ideal LO phases took the same number of time points with either netlist (2,339
against 2,547) but 54 s against 20 s of CPU: the device load took 31 s against 13 s and the matrix
factorization 11.5 s against 1.6 s. The RC netlist is therefore not a cheap stand-in for the
capacitance-only one. A bench that moved to it would take about four to five times as long.

With one ngspice run at a time the RC run of ``make codemap-rc`` takes about 100 minutes, and the
target about as long.

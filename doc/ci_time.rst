CI time
=======

The CI run
----------

One run of ``.ci/run`` on a clean clone of commit e86e002 with an empty HOME on this 8-core machine,
with nothing else simulating, ended with exit status 0 after 3,454 s, 3,439 s of it in the two
sign-off runs: 57.6 minutes, against the 60 allowed. ``signoff/sicrx.toml`` ended SIGNOFF OPEN and
``signoff/canceller.toml``, which runs beside it from the start, SIGNOFF PASS after 16 minutes.
The previous CI run (commit d389e6e, schematic canceller) took 2,988 s.

The sign-off starts its benches in the order of the rows that use them in the locked limits, so
the three ``closed_loop`` corners run from the start to 45 to 46 minutes, and ``startup``, which
the order puts late, began only then and ended the run at 57 minutes.

Per bench
---------

Times from that run. The command benches print their CPU time; for the decks the figure is the
run's wall time from its deck to its last output, which is its CPU time to within about 1% while
each run has a core of its own. Every bench but ``tia`` and ``comparator`` simulates the
canceller's reduced extraction.

.. list-table::
   :header-rows: 1

   * - Bench
     - Budget (CPU-minutes a corner)
     - tt
     - ss_cold
     - ff_hot
     - Simulated time
   * - ``closed_loop``
     - 30
     - 46.3
     - 44.7
     - 45.9
     - 1.195 us, one pass
   * - ``codemap``
     - 25
     - 28.0
     - 26.1
     - 26.5
     - 994 ns in three runs
   * - ``cancel``
     - 15
     - 20.2
     - 21.0
     - 21.6
     - 762 ns in two runs
   * - ``rf``, 400 MHz LO
     - 7
     - 18.9
     - 17.5
     - 18.9
     - 580 ns
   * - ``rf``, 100 MHz LO
     - 7
     - 9.3
     - 9.1
     - 8.6
     - 580 ns
   * - ``startup``
     - 12
     - 11.7
     - 10.9
     - 11.2
     - 450 ns from a 20 ns ramp
   * - ``noise``
     - 1
     - 0.6
     - 0.7
     - 0.5
     - .noise, four phases, two codes
   * - ``tia``
     - 1
     - 0.2
     - 0.2
     - 0.2
     - AC and a short transient
   * - ``comparator``
     - 0.5 a sample
     - about 8 for 30 samples
     -
     -
     - slow ramp
   * - ``fsm``
     - 1
     - about 1
     -
     -
     - Icarus
   * - ``canceller_map`` (``signoff/canceller.toml``)
     - 8
     - 10.8
     - 10.4
     - 10.7
     - 382 ns

The sum is about 440 CPU-minutes, against the plan's aim of 240. ``closed_loop``, ``codemap``,
``cancel``, ``rf`` and ``canceller_map`` stay over their budgets; ``signoff/pending`` lists them.
The extraction, reduced as described in the design failure notes, costs about as much as the
schematic in a short test alone, but under the full load of the sign-off every whole-circuit bench
ran up to a quarter longer than in the CI run of d389e6e (``rf`` the same, ``closed_loop`` 18% and
``codemap`` 24% longer). A 2-core machine would need about
three and a half hours, over CI's 120-minute limit.

Cost of the whole circuit
-------------------------

Every whole-circuit bench but ``startup`` starts from the DC operating point, so the 20 ns supply
ramp, which costs about ten times the steady state, is paid once a corner. With eight ngspice runs
sharing the machine, as in the sign-off, the whole circuit cost 1.9 to 2.0 CPU-seconds a nanosecond
in ``closed_loop`` (1.5 with three to six runs sharing it) and 1.3 to 1.6 in the analog core of
``codemap`` and ``cancel``. A 60 ns test of the whole circuit with the rf deck's sources took 1.0
CPU-seconds a nanosecond alone and about 1.35 with eight copies running.

Two changes of this cut lower the cost of every nanosecond: clk2x is a smooth square wave, whose
edges are not breakpoints (a quarter less CPU time in the 60 ns test, a tenth less in a 60 ns run
of the analog core), and the transmitter's phase is integrated from lo_tx over 8 LO cycles and
held, where track-and-hold switches toggled every cycle (they added a third to the 60 ns test). The
rest came from shorter runs: the FSM's per-trial settling (one pass in 0.725 us instead of
1.125 us) and the closed loop's schedule (1.195 us instead of 1.55 us), one fit run and one
calibrated run in ``cancel`` (762 ns instead of 880 ns in four runs), and a 450 ns ``startup``
instead of 600 ns.

In the 60 ns test the canceller's banks took about two thirds of the time and its code decoders
about 28%. The decoders' outputs are static, yet ngspice's bypass did not skip their transistors;
the likely cause, the dumps coupling into the select lines through the switches' overlap
capacitance, was not checked.

KLU solver
----------

Every transient deck in ``benches/`` and every deck that the command benches write (``cancel``,
``codemap`` and ``canceller_map`` through ``sicrx/frontend.py``) runs ngspice's KLU solver
(``.option klu``) from commit 4be19ac. The ``noise`` deck keeps the default Sparse 1.3 solver,
because KLU breaks ``.noise``. The ``tia`` deck takes its idle point from a transient and its loop
gains from ``.ac`` runs, and ``tia_offset`` and ``weights`` run ``.op`` and ``.ac`` only. KLU serves
all of these analyses, so each of these decks sets it once for the whole deck.

The figures below come from the schematic with the canceller's reduced capacitance extraction, as
``make layout`` writes it, at tt. Each bench ran once with KLU and once from a copy of the same
commit with the ``.option klu`` lines removed. The two ``rf`` runs ran side by side on the 8-core
machine while other simulations shared it (load 8 to 11), so their CPU times compare; the short
benches ran one after the other. The CPU time is the user time of ``signoff sim``, which includes
the post.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures with KLU
     - Figures with Sparse
     - CPU-minutes, KLU
     - CPU-minutes, Sparse
   * - ``rf``, 400 MHz LO, 580 ns
     - gain 22.456 dB, S11 -16.177 dB
     - gain 22.456 dB, S11 -16.156 dB
     - 10.1
     - 15.2
   * - ``startup``, 450 ns from a 20 ns ramp
     - settled at 296.23 ns, vref 0.44824 V, output common modes 0.81516 and 0.81525 V
     - settled at 296.21 ns, vref 0.44815 V, output common modes 0.81550 and 0.81532 V
     - 6.6
     - 10.5
   * - ``lo_gen``
     - windows 598.97 to 600.10 ps, centre error 0.408 degree, lo_tx offset -0.156 degree,
       8.538 mW
     - the same, 8.542 mW
     - 1.2
     - 1.9
   * - ``codemap``, 994 ns in three runs, one at a time with Sparse and two with KLU
     - rotation 2.62 degrees (I 2.62, Q 2.19), full scale 1.009 A_FR, compression 1.90%, steps 2.91
       to 3.66%, fit error 0.55%
     - rotation 1.89 degrees (I 1.89, Q 1.20), full scale 1.009 A_FR, compression 1.42%, steps 3.04
       to 3.60%, fit error 0.67%
     - 16.6
     - 24.6
   * - ``tia``, ``tia_offset``, ``weights``, ``comparator`` (no mismatch)
     - every figure equal to the printed digits (offsets without mismatch below 1e-9 mV)
     - the same
     - under 0.3 each
     - under 0.3 each

KLU cut the ``rf`` run by a third and moved S11 by 0.02 dB. ``codemap`` is the exception: its
rotation moved by 0.7 degree and its compression by 0.5 point, although both runs start from the
same operating point. The likely cause is that its figures come from the charge into the summing
nodes, which follows the time steps that each solver's rounding leads to, so that the difference
measures the bench's own numerical error more than either solver; this was not checked. A run with
tighter tolerances should settle it before the rotation row is read to better than about 1 degree. The two ``startup`` runs overlapped
for only part of their time, and every window and settling time agreed within 0.4 ns.

With KLU alone, the operating point of the analog core in ``cancel``'s fit run at tt landed with
lo_gen's and the code decoders' gates near half supply: vref at 0.043 V and 0.30 A from the
supply. The run's check at time zero caught it. Extra nodesets on the bias nodes moved the false
state to another corner rather than removing it, because the logic sets it. Each command-bench run
therefore first takes its operating point with the default solver (an ``op`` run of a few seconds)
and gives the nodes of lo_gen and the canceller (not those inside standard cells) to the KLU deck
as nodesets. This reached the
working point in both of ``cancel``'s runs at tt, ss_cold and ff_hot. The ``closed_loop`` deck
reaches it with KLU as it is at the same three corners (operating-point runs), and ``rf`` at tt.

The benches of this branch with KLU took the times below, with the machine shared (load 7 to 11),
against the CI run of e86e002 with Sparse. ``closed_loop`` now runs two passes for 1.91 us, where
that run took one pass in 1.195 us. ``codemap`` ran two of its runs at a time.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU-minutes with KLU
     - CPU-minutes in the CI run of e86e002
   * - ``closed_loop``, tt
     - 35.0
     - 46.3
   * - ``closed_loop``, ss_cold
     - 31.7
     - 44.7
   * - ``closed_loop``, ff_hot
     - 39.0
     - 45.9
   * - ``cancel``, tt
     - 12.3
     - 20.2
   * - ``codemap``, tt
     - 16.6
     - 28.0
   * - ``canceller_map``, tt
     - 6.1
     - 10.8

With the transmitter, and so the replica and the leak, 15 degrees ahead of lo_tx's centre
(``make closed-loop-phase15``, a delay in the radio's transmit chain that it does not trim), the
two-pass closed loop at tt reached 26.97 dB with I -17 and Q +16 in 1.425 us, where the default run
beside it reached 39.99 dB (I -16, Q +16). Both ran on the two-pass and KLU commits of this cut with
the first drawing of the canceller (9cd258f's), before the redraw; the one-pass run of the fourth
review ended at 11.4 dB in the same case.

CI run of 40eb284
-----------------

``.ci/run`` on a clean clone of 40eb284 with an empty HOME took 80.5 minutes (394 CPU-minutes) on the
8-core machine, with other simulations beside it for its first 50 minutes. The sign-off of
``signoff/sicrx.toml`` took 79 minutes, and the three ``closed_loop`` corners set that length: each
ran 76 to 79 minutes on the default solver with two passes (1.91 us), against 30 CPU-minutes in the
budget. The other benches took, in CPU-minutes a corner: ``cancel`` 14.6 to 15.6, ``codemap`` 19.0
to 19.9 (without bypass) and ``canceller_map`` 7.9 to 8.3. The run is over the 60 minutes that CI
aims at, and ``bench_cpu_budgets`` in ``signoff/pending`` holds it; ``closed_loop`` keeps the
default solver because KLU found the false operating point at ss_cold, which the next section
resolves.

closed_loop on KLU
------------------

From commit 5502a89 ``closed_loop`` runs KLU with bypass, as the other transient decks do. Its
operating point lands in the working state at the three locked corners with either solver (the
false point that kept it on Sparse came from bypass during ngspice's device gmin stepping, see the
design failure notes). ``signoff sim`` runs of 5502a89 (extracted canceller, other blocks as schematics), three at a time on the 8-core machine with
other simulations beside them (load 5 to 8):

.. list-table::
   :header-rows: 1

   * - Corner
     - Cancellation
     - Codes (I, Q)
     - Wall time (minutes)
     - CI run of 40eb284, Sparse (minutes)
   * - tt
     - 37.8 dB
     - -16, +16
     - 34.5
     - 76 to 79
   * - ss_cold
     - 34.6 dB
     - -16, +16
     - 33.5
     - 76 to 79
   * - ff_hot
     - 32.9 dB
     - -17, +17
     - 34.6
     - 76 to 79

Each run took 1.425 us of calibration from enable in its two passes. The wall time is an upper
bound on the CPU time, because the runs shared the machine.

CI run of 23fef79
-----------------

``.ci/run`` on a clean clone of 23fef79 with an empty HOME passed in 40.4 minutes on the 8-core
machine, 39.3 of them in the two sign-off runs. Three runs of ``make codemap-rc`` at the lowest
priority (nice 19) shared the machine throughout. ``signoff/sicrx.toml`` ended SIGNOFF OPEN and
``signoff/canceller.toml`` SIGNOFF PASS. The three ``closed_loop`` corners, now on KLU, set the
length again. The command benches print their CPU time; for the decks the figure is the wall time
from the deck to its last output.

.. list-table::
   :header-rows: 1

   * - Bench
     - Budget (CPU-minutes a corner)
     - tt
     - ss_cold
     - ff_hot
   * - ``closed_loop``, 1.91 us, two passes
     - 30
     - 36.3
     - 35.5
     - 36.4
   * - ``codemap``, 998 ns in three runs
     - 25
     - 19.1
     - 18.4
     - 19.1
   * - ``cancel``
     - 15
     - 14.2
     - 13.8
     - 14.3
   * - ``rf``, 400 MHz LO
     - 7
     - 9.9
     - 9.3
     - 9.8
   * - ``rf``, 100 MHz LO
     - 7
     - 4.7
     - 4.6
     - 4.6
   * - ``startup``
     - 12
     - 7.1
     - 6.5
     - 6.6
   * - ``canceller_map``
     - 13
     - 7.0
     - 6.9
     - 7.0
   * - ``noise``
     - 1
     - 0.5
     - 0.5
     - 0.4
   * - ``tia``
     - 1
     - 0.1
     - 0.2
     - 0.1

The benches sum to about 300 CPU-minutes, against the plan's aim of 240, so a 2-core machine would
need about 150 minutes, over CI's 120. ``closed_loop`` and the 400 MHz ``rf`` run are over their
budgets and stand in ``signoff/pending`` (``bench_cpu_budgets``).

CI run of c370579
-----------------

``.ci/run`` on a clean clone of c370579 with an empty HOME passed in 42.4 minutes on the 8-core
machine, 41.4 of them in the two sign-off runs, with nothing else simulating.
``signoff/sicrx.toml`` ended SIGNOFF OPEN (19 of 26 items passed; the 7 open are issue 9's rows)
and ``signoff/canceller.toml`` SIGNOFF PASS. The circuit and the drawing are those of 23fef79, and
every figure of the sign-off's tables came out the same as in that run. As there, the command
benches print their CPU time; for the decks the figure is the wall time from the deck to its last
output.

.. list-table::
   :header-rows: 1

   * - Bench
     - Budget (CPU-minutes a corner)
     - tt
     - ss_cold
     - ff_hot
   * - ``closed_loop``, 1.91 us, two passes
     - 30
     - 38.5
     - 37.4
     - 38.8
   * - ``codemap``, 998 ns in three runs
     - 25
     - 20.3
     - 20.5
     - 19.6
   * - ``cancel``
     - 15
     - 15.6
     - 15.2
     - 15.8
   * - ``rf``, 400 MHz LO
     - 7
     - 10.1
     - 9.4
     - 9.7
   * - ``rf``, 100 MHz LO
     - 7
     - 5.1
     - 4.8
     - 4.8
   * - ``startup``
     - 12
     - 6.6
     - 5.8
     - 6.4
   * - ``canceller_map``
     - 13
     - 8.0
     - 7.5
     - 8.1
   * - ``noise``
     - 1
     - 0.4
     - 0.4
     - 0.4
   * - ``tia``
     - 1
     - 0.1
     - 0.1
     - 0.1

The same benches took 3 to 10% more than in the run of 23fef79 on an idle machine, with the same
netlists; ``cancel`` went over its 15 CPU-minutes at every corner (13.8 to 14.3 then). The benches
sum to about 315 CPU-minutes against the aim of 240. ``closed_loop``, ``cancel`` and the 400 MHz
``rf`` run are over their budgets (``bench_cpu_budgets`` in ``signoff/pending``). The lumped
netlist of ``make lump`` would add about 12% to the whole-circuit benches (``doc/wiring.rst``).

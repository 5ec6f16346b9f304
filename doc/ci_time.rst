CI time
=======

The CI run
----------

One run of ``.ci/run`` on a clean clone of commit d389e6e with an empty HOME on this 8-core machine,
with nothing else simulating, ended ``SIGNOFF OPEN`` with exit status 0 after 2,988 s, 2,982 s of
it in the sign-off: 49.7 minutes, against the 60 allowed. The previous CI run (commit 602f0d6)
took 4,729 s. A second clean-clone run on commit 5df5577, which only moved the carrier-phase check
into one helper, passed the same way in 3,085 s with the same table of figures; the times below are
from the first.

The sign-off starts its benches in the order of the rows that use them in the locked limits:
``cancel``, ``closed_loop`` and two ``codemap`` corners at once, then the third ``codemap`` corner,
the six ``rf`` runs, ``noise``, ``startup``, ``tia``, ``comparator`` and ``fsm`` as cores come free.
The three ``closed_loop`` corners set the length: they ran from the start to 38 to 40 minutes, and
``startup``, which the order puts late, began only then and ended at 50 minutes.

Per bench
---------

Times from that run. The command benches print their CPU time; the decks print none that reaches
their logs, so their figure is the run's wall time from its deck to its data file, which is its
CPU time to within about 1% while each run has a core of its own (the command benches' CPU and
wall times differed by under 1% in the same run).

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
     - 39.2
     - 37.9
     - 39.6
     - 1.195 us, one pass
   * - ``codemap``
     - 25
     - 22.6
     - 23.1
     - 25.5
     - 994 ns in three runs
   * - ``cancel``
     - 15
     - 17.7
     - 16.9
     - 16.7
     - 762 ns in two runs
   * - ``rf``, 400 MHz LO
     - 7
     - 18.8
     - 17.7
     - 19.6
     - 580 ns
   * - ``rf``, 100 MHz LO
     - 7
     - 9.8
     - 7.6
     - 8.2
     - 580 ns
   * - ``startup``
     - 12
     - 10.7
     - 10.1
     - 10.5
     - 450 ns from a 20 ns ramp
   * - ``noise``
     - 1
     - 1.3
     - 1.2
     - 0.7
     - .noise, four phases, two codes
   * - ``tia``
     - 1
     - 0.2
     - 0.2
     - 0.2
     - AC and a short transient
   * - ``comparator``
     - 0.5 a sample
     - 8.3 for 30 samples
     -
     -
     - slow ramp
   * - ``fsm``
     - 1
     - 1.1
     -
     -
     - Icarus

The sum is about 365 CPU-minutes, against the plan's aim of 240. ``closed_loop`` (8 to 10 over its
30), ``rf`` at 400 MHz (11 to 13 over its 7) and at 100 MHz (up to 3 over), ``cancel`` (2 to 3 over
its 15), ``codemap`` at ff_hot (0.5 over its 25) and ``noise`` at tt and ss_cold stay over their
budgets; ``signoff/pending`` lists them. A 2-core machine would need
about three hours, over CI's 120-minute limit.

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

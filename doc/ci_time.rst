CI time
=======

Cost of the whole circuit
-------------------------

Every whole-circuit bench but ``startup`` starts from the DC operating point, so the 20 ns supply
ramp, which costs about ten times the steady state, is paid once a corner. The plan's figure of
700 CPU-seconds a microsecond held for a machine with few other runs. With seven or eight ngspice
runs sharing the 8-core machine, as in a sign-off run, the same decks took 1.2 to 1.5 CPU-seconds
a nanosecond, and the closed-loop calibration about 1.6.

Per bench
---------

The table gives each bench's CPU time a corner from the runs made while the second cut was built
(``signoff sim`` of each bench at each corner, on the committed blocks, with other simulations
sharing the machine). The final CI run prints its own times in its log; they are not copied
here.

.. list-table::
   :header-rows: 1

   * - Bench
     - Budget (CPU-minutes a corner)
     - tt
     - ss_cold
     - ff_hot
     - Simulated time
   * - ``startup``
     - 12
     - 14.4
     - 13.8
     - 15.2
     - 600 ns from a 20 ns ramp
   * - ``closed_loop``
     - 30
     - 62.5
     - 43.2
     - 42.7
     - 1.55 us at tt, 1.7 us at the others
   * - ``codemap``
     - 25
     - 21.0
     - 28.9
     - 32.3
     - about 0.95 us in three runs
   * - ``cancel``
     - 15
     - 26.3
     - 23.4
     - 25.3
     - 0.9 us in four runs
   * - ``rf`` (both LO frequencies)
     - 7 each
     - 20.0
     - 21.4
     - 28.7
     - 580 ns each
   * - ``lo_gen``
     - none
     - 1.5
     - 1.6
     - 1.7
     - 31 ns
   * - ``tia``, ``noise``
     - 1 each
     - under 1
     - under 1
     - under 1
     - AC and .noise
   * - ``comparator``
     - 0.5 a sample
     - 30 samples at tt
     -
     -
     - slow ramp
   * - ``fsm``
     - 1
     - 0.4
     -
     -
     - Icarus

``closed_loop`` runs 40 to 100% over its budget and sets the length of the sign-off: its three
corners start first and run for 45 minutes or more each, while the other benches share the
remaining cores. ``startup`` and ``rf`` run about 20% and 40% over. The sum is about 360 CPU-minutes, 45
minutes on 8 cores if the runs pack perfectly, against the plan's aim of 240. A 2-core machine
would need about 3 hours, over CI's 120-minute limit. Shorter decisions (the first trial alone
needs the full settling) or a faster TIA would shorten the closed loop; neither is done.

The runs in this table were made while other simulations shared the machine, so their CPU times
move with the load: ``closed_loop`` at tt ran beside up to eleven other ngspice runs and took 62.5
CPU-minutes for 1.55 us, where the ss_cold and ff_hot runs, with five or six others, took 43 for
1.7 us. ``closed_loop`` at ss_cold and ff_hot ran on the committed canceller with lo_tx's earlier
dummy load.

The CI run
----------

One run of ``.ci/run`` on a clean clone of commit 602f0d6 with an empty HOME on this 8-core machine
ended ``SIGNOFF OPEN`` and took 4,729 s in all, 4,718 s of it in the sign-off: 79 minutes, against the
60 allowed. The sign-off started the three ``closed_loop`` corners, the three ``codemap`` and the
three ``cancel`` corners together, and ``rf``, ``startup`` and the short benches as those finished,
so ``startup`` began only after about 60 minutes. The command benches printed 35.4, 31.7 and 33.9
CPU-minutes (``codemap`` at tt, ss_cold and ff_hot) and 32.4, 28.9 and 31.7 (``cancel``). The
closed-loop decks' own CPU report did not reach their logs; the process list showed the ss_cold run
finishing after about 65 CPU-minutes and the tt and ff_hot runs after more than 69, with the tt run
ending about 80 minutes into the sign-off. The time-out of ``closed_loop`` was raised from 100 to 115
minutes after this run.

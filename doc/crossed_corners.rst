Crossed corners
===============

The sign-off runs every sicrx testbench at three locked corners. ss_cold puts the slow process, the
low supply, the cold end and the high resistors and capacitors together, and ff_hot puts the fast
process, the high supply, the hot end and the low ones together. The specification allows any
supply from 1.62 to 1.98 V, any temperature from -20 to 85 C, each of the three process corners and
the passives (resistors and capacitors together) low or high, so it also covers crossings of these
extremes that the sign-off never simulates. The configuration ``corners/crossed.toml`` includes
``signoff/sicrx.toml`` as it stands and adds seven such crossings, at which you can run each
block's shortest testbench outside CI. The locked corners and limits are left as they are.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
     - Defined in
   * - tt
     - tt
     - 1.8
     - 27
     - typical
     - locked limits
   * - ss_cold
     - ss
     - 1.62
     - -20
     - high
     - locked limits
   * - ff_hot
     - ff
     - 1.98
     - 85
     - low
     - locked limits
   * - ss_cold_plow
     - ss
     - 1.62
     - -20
     - low
     - ``corners/crossed.toml``
   * - ss_hot_1v62
     - ss
     - 1.62
     - 85
     - high
     - ``corners/crossed.toml``
   * - ss_hot_1v98
     - ss
     - 1.98
     - 85
     - high
     - ``corners/crossed.toml``
   * - ff_hot_1v62
     - ff
     - 1.62
     - 85
     - low
     - ``corners/crossed.toml``
   * - ff_cold_phigh
     - ff
     - 1.98
     - -20
     - high
     - ``corners/crossed.toml``
   * - tt_phigh
     - tt
     - 1.8
     - 27
     - high
     - ``corners/crossed.toml``
   * - tt_plow
     - tt
     - 1.8
     - 27
     - low
     - ``corners/crossed.toml``

Testbenches
-----------

Each block is covered by its shortest testbench from ``signoff/sicrx.toml``.

.. list-table::
   :header-rows: 1

   * - Block
     - Testbench
     - Options
     - Rows judged
   * - ``lo_gen``
     - ``lo_gen``
     -
     - none
   * - ``rx_mixer``
     - ``rf``
     - ``--at flo=400e6``
     - gain, s11
   * - ``rx_mixer``
     - ``noise``
     -
     - nf_rise
   * - ``canceller``
     - ``cancel``
     -
     - cancel, model_vector_db, model_vector_deg, power
   * - ``tia``
     - ``tia``
     -
     - tia_pole, tia_pm_diff, tia_pm_cm
   * - ``vref_gen`` and the loops' start-up
     - ``startup``
     -
     - startup
   * - ``comparator``
     - ``comparator``
     - ``--samples 0``
     - none

The comparator runs its nominal sample only. Its row (comparator_offset) judges the sigma of 30
mismatch samples, so ``--samples 0`` leaves the row out and the nominal offset is printed without a
limit. rf runs with the LO at 400 MHz only.

Running the crossings
---------------------

Run all of them from the project's root:

.. code-block:: sh

   make crossed-corners

The target empties ``build/crossed`` and starts the 49 runs four at a time, with ``rf``, ``cancel``
and ``startup`` first so that the short runs fill the end. Each run is one call of ``signoff sim``
in its own folder, for example:

.. code-block:: sh

   signoff sim corners/crossed.toml rf --corner tt_plow -j 1 --at flo=400e6 \
       --out build/crossed/rf_tt_plow

The target simulates the circuit as the sign-off does, with the canceller's reduced extraction
(run ``make layout`` first). The runs recorded under Results were made with ``--schematic``, before
the canceller was drawn, except the ``lo_gen`` runs of the last section and the later ``tia`` and
``startup`` runs.

Everything that the run printed (its figures and the verdict of each row) is kept in
``build/crossed/BENCH_CORNER/sim.log``. The target goes on after a failed run and fails at the end
if any run exited non-zero or left no figures in its log. Note that ``signoff sim`` exits non-zero
both when a run gives no value and when a figure misses its row. You can repeat one run with
``make crossed/BENCH/CORNER``, for example ``make crossed/tia/ss_cold_plow``.

With ``--corner``, ``signoff sim`` judges every row of the testbench at the named corner, including
the power row, which the locked limits state at tt alone. Its limit is given below for reference.

On this machine the 49 runs took 70 minutes with four at a time and about 280 CPU-minutes in all
(the sum of the runs' wall times, each on a core of its own):
``rf`` took 12 to 18 minutes a run, ``cancel`` 9 to 15, ``startup`` 9 to 15, ``lo_gen`` about 2,
``noise`` about 1 and ``tia`` and ``comparator`` well under 1.

Results
-------

The ``tia`` and ``startup`` figures come from the latest run, on commit e35d001 (circuit E below),
whose ``vref_gen`` has a wider error pair on cascoded NMOS mirrors. It was made with ``make
crossed-corners CROSSED_BENCHES="tia startup"``. ``tia`` simulates the ``vref_gen`` and ``tia``
schematics, and ``startup`` simulates the whole circuit with the canceller's reduced extraction and
the other blocks as schematics. An earlier run of the same two testbenches on commit 1cbcdc6
(circuit D), whose cascoded ``vref_gen`` was not kept, gave the levels in the column for D.

Every other figure comes from the schematics (``--schematic``), from one run of
``make crossed-corners`` and, for ``cancel`` at tt_phigh and tt_plow, from a repeat of those two
runs. The figures are those in the runs' ``sim.log`` files, as printed. Since e86c9da the sign-off
simulates the canceller's reduced extraction, but every run of that first set uses the schematics.

The runs were started on commit 22f946d. The canceller's layout work went on in the same working
tree and was committed as e86c9da while they ran, so each run saw one of three circuits. D is
the circuit of the later run:

.. list-table::
   :header-rows: 1

   * - Circuit
     - Contents
   * - A
     - commit 22f946d
   * - B
     - 22f946d with the ``spice/sicrx.spice`` of e86c9da, whose wire estimates are halved (LO
       phases from 80 to 40 fF, summing nodes from 40 to 20 fF)
   * - C
     - commit e86c9da: B, with the canceller's unit capacitor drawn 5.5 um square (from 6.0) and
       its half element 3.55 um (from 4.2), and 180 fF added on lo_tx in ``lo_gen``
   * - D
     - commit 1cbcdc6, with the canceller's reduced extraction in ``startup``
   * - E
     - commit e35d001, with the canceller's reduced extraction in ``startup``

The testbenches, their scripts and the ``vref_gen``, ``tia``, ``rx_mixer`` and ``comparator``
schematics are the same in A, B and C.

.. list-table::
   :header-rows: 1

   * - Testbench
     - ss_cold_plow
     - ss_hot_1v62
     - ss_hot_1v98
     - ff_hot_1v62
     - ff_cold_phigh
     - tt_phigh
     - tt_plow
   * - ``rf``
     - A
     - A
     - A
     - A
     - A
     - A
     - A
   * - ``cancel``
     - A
     - A
     - A
     - A
     - A
     - C
     - C
   * - ``startup``
     - E
     - E
     - E
     - E
     - E
     - E
     - E
   * - ``tia``
     - E
     - E
     - E
     - E
     - E
     - E
     - E
   * - ``noise``
     - A
     - A
     - A
     - A
     - C
     - C
     - C
   * - ``lo_gen``
     - C
     - C
     - C
     - C
     - C
     - C
     - C

``noise`` does not read ``spice/sicrx.spice``, so B is the same as A there, and the
``comparator`` runs are the same on every circuit. The first ``cancel`` runs at tt_phigh and
tt_plow fitted the canceller on A and ran the calibrated code on B, because the command reads
``spice/sicrx.spice`` again at the start of each ngspice run. They gave 25.6 and 22.4 dB, and were
repeated on C. The tables give the repeats.

Failures
--------

Ten of the 49 runs failed. Nine of them fail at the three crossings that move vref out of its
window, and the tenth is the ``tia`` run at ss_cold_plow. The later ``tia`` and ``startup`` runs on
D and on E failed at the same four places. The table gives the runs on A for ``rf``, ``cancel`` and
``noise``, and on E for ``startup`` and ``tia``.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Corner
     - Outcome
     - What it printed
   * - ``rf``
     - ss_cold_plow
     - no value (gain, s11)
     - ``rf: vref is 0.372 V at time zero, outside 0.4 to 0.5 V``
   * - ``rf``
     - ss_hot_1v98
     - no value (gain, s11)
     - ``rf: vref is 0.504 V at time zero, outside 0.4 to 0.5 V``
   * - ``rf``
     - ff_cold_phigh
     - no value (gain, s11)
     - ``rf: vref is 0.511 V at time zero, outside 0.4 to 0.5 V``
   * - ``cancel``
     - ss_cold_plow
     - no value (four rows)
     - ``cancel: vref is 0.372 V at time zero in fit, outside 0.4 to 0.5 V``
   * - ``cancel``
     - ss_hot_1v98
     - no value (four rows)
     - ``cancel: vref is 0.504 V at time zero in fit, outside 0.4 to 0.5 V``
   * - ``cancel``
     - ff_cold_phigh
     - no value (four rows)
     - ``cancel: vref is 0.038 V at time zero in fit, outside 0.4 to 0.5 V``
   * - ``startup``
     - ss_cold_plow
     - row startup missed, ``started = 0``
     - ``startup: vref is not inside 0.4 to 0.5 V for the last 150 ns (ends at 0.378 V)``
   * - ``startup``
     - ss_hot_1v98
     - row startup missed, ``started = 0``
     - ``startup: vref is not inside 0.4 to 0.5 V for the last 150 ns (ends at 0.513 V)``
   * - ``startup``
     - ff_cold_phigh
     - row startup missed, ``started = 0``
     - ``startup: vref is not inside 0.4 to 0.5 V for the last 150 ns (ends at 0.516 V)``
   * - ``tia``
     - ss_cold_plow
     - no value (tia_pole, tia_pm_diff, tia_pm_cm)
     - ``the measure fc found nothing, and other figures rest on it``

Every other run printed its figures and met each row that it judges.

vref outside its window
~~~~~~~~~~~~~~~~~~~~~~~

The 0.40 to 0.50 V window on vref is the testbenches' own check (``sicrx/operating.py``), which the
whole-circuit testbenches apply at time zero and ``startup`` over the last 150 ns of its run. It is
not a row of the locked limits. In the failed ``rf`` runs vref started at its working level and
came back to it after the LO's start (its mean over the last 100 ns lies within 1 mV of its level at
time zero), and ``startup`` ends at the same levels from a supply ramp, so the circuit works there
with vref outside the window.

vref follows the target that ``vref_gen`` takes from a divider of the supply (90 and 13.4 kohm of
high-resistance poly) into which the 20 uA reference current is also fed. The divider passes 0.13
of the supply, which follows the supply alone, and the current adds 20 uA times about 11.7 kohm,
which follows the resistor corner (the testbenches' reference is an ideal 20 uA source). At the
locked corners the two terms move in opposite directions (the low supply with the high resistors at
ss_cold, the high supply with the low resistors at ff_hot), and the README's closed-loop runs give
vref from 424 to 467 mV there. At the crossings that pair the low supply with the low resistors, or
the high supply with the high ones, the two terms add:

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply (V)
     - Resistors
     - vref on A (V)
     - vref on D (V)
     - vref on E (V)
   * - ss_cold_plow
     - 1.62
     - low
     - 0.371
     - 0.381
     - 0.378
   * - ff_hot_1v62
     - 1.62
     - low
     - 0.403
     - 0.408
     - 0.410
   * - tt_plow
     - 1.8
     - low
     - 0.416
     - 0.419
     - 0.420
   * - ss_hot_1v62
     - 1.62
     - high
     - 0.440
     - 0.452
     - 0.450
   * - tt_phigh
     - 1.8
     - high
     - 0.475
     - 0.480
     - 0.480
   * - ss_hot_1v98
     - 1.98
     - high
     - 0.504
     - 0.506
     - 0.508
   * - ff_cold_phigh
     - 1.98
     - high
     - 0.511
     - 0.512
     - 0.515

The levels are ``vref`` of the ``tia`` testbench, the mean over a transient of its closed reference
generator without the LO. At ss_cold_plow, where neither run printed figures, the same measurement
(``vrefc_t``) is taken from its ``run.log``. On A, ``rf`` at time zero agrees within 1 mV, and
``startup``, with the LO running, within 8 mV. On D, ``startup`` agrees within 6 mV, and on E its
mean over the last 150 ns within 7 mV.

On A the error amplifier's mirrors set vref from 12.5 mV below its target (ss_cold) to 8.4 mV
above it (ff_hot). On D the cascoded mirrors hold vref within 1.4 mV of the target at all ten
corners (operating points of the closed copy with the testbench's loads), so the levels of D are
the target's own, and the three crossings stay outside the window. A target of exactly a quarter of
the supply from four equal resistors was tried on e437058. It has no resistor term, and the tia
testbench put vref between 0.4046 and 0.4963 V at the three locked corners. That leaves 1.1% of
the level for every other error, and ``startup`` at ff_hot then missed its row. After the ramp vref
rose 18 mV above its target while the follower's load current decayed, and it was still at 0.503 V
inside the last 150 ns. E holds vref within +7.0 and -5.5 mV of its target at the locked corners,
so its crossed levels are again mostly the target's. The mismatch spread of vref is 11.2 mV (sigma of 30 samples at ss_cold in
``tia_offset`` on D), far beyond that 1.1%.

Operating points in a latched state
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two runs started from a point other than the working one, and at ss_cold_plow the whole circuit
also reaches a latched state from a slow supply ramp (below), so the circuit has more than one
stable state there.

``cancel`` at ff_cold_phigh began its fit run with vref at 0.038 V and the I outputs' common mode
at 1.515 V, although the deck sets a nodeset of 0.45 V on vref. The transient left that state
within about 100 ns and settled near 0.51 V (0.512 V at 536 ns), so the check at time zero failed
on that point. Whole-circuit operating points with vref near 0.03 V were later traced to ngspice's
bypass during its last-resort gmin stepping (``doc/failures.rst``, sixth cut); they are not states
of the circuit. ``rf`` at the same corner began in the working state at 0.511 V. On E (make
crossed/cancel/ff_cold_phigh) the fit run's operating point with the default solver was right
(vref 0.515 V), but its KLU transient, which takes that point as nodesets, stopped at its initial
time point (timestep too small at ``vhalf``), and the run printed nothing.

``tia`` at ss_cold_plow found a DC operating point in which the testbench's open-loop copy of the
reference sat at 0.761 V, its follower's drive at 0.025 V and the I TIA's outputs at 1.555 V, while
the closed copy sat at 0.371 V. The transient left that point (vref 0.3715 V from 2 to 3 us), but
every AC analysis is linearised about the DC operating point, so the loop gains at low frequency
were at most 2e-5 in the differential loop, 1.3e-4 in the common-mode loop and 4e-10 in the vref
loop. The crossover measure found nothing and the run printed no figure. The ``tia`` testbench has
no nodeset on vref.

On D the same run held the open-loop copy at 0.777 V and the Q outputs' common mode at 1.575 V as
means over the transient's last microsecond, with the closed copy at 0.381 V, and it printed no
figure either. On E it held 0.777 V and 1.575 V, with the closed copy at 0.378 V.

The whole circuit reaches the same latched state at ss_cold_plow from a slow supply ramp. These
runs are a scratch copy of commit 32c25d1 in which only the ``startup`` deck was changed: the supply
ramps from 0 to its corner value in 100 us and then holds to 120 us, clk2x is held at 0 V, rst_n is
held low, and the 20 uA reference rises with the supply (0 to 20 uA over the ramp); the ports are
terminated as in the benches, and the canceller is the drawn one's reduced extraction (``signoff
sim corners/crossed.toml startup``, 2026-12-21). The corners other than ss_cold_plow and ss_cold
differ from ss_cold_plow in only one of process, supply or temperature, with its low resistors and
capacitors; they were given to ``signoff sim`` in a scratch corner file. The figures are the means from 110 to
120 us, and for the 10 ns ramp, run to 3 us, from 2 to 3 us:

.. list-table::
   :header-rows: 1

   * - Corner
     - Ramp
     - vref (V)
     - Common mode of out_i and of out_q (V)
     - State
   * - ss_cold_plow (ss, 1.62 V, -20 C, low)
     - 100 us, clock stopped
     - 0.759
     - 1.577, 1.577
     - latched
   * - ss_cold_plow
     - 10 ns, clock stopped
     - 0.378
     - 0.767, 0.767
     - working
   * - ss_cold (ss, 1.62 V, -20 C, high)
     - 100 us, clock stopped
     - 0.432
     - 0.771, 0.771
     - working
   * - tt, 1.62 V, -20 C, low
     - 100 us, clock stopped
     - 0.386
     - 0.756, 0.756
     - working
   * - ff, 1.62 V, -20 C, low
     - 100 us, clock stopped
     - 0.395
     - 0.746, 0.746
     - working
   * - ss, 1.98 V, -20 C, low
     - 100 us, clock stopped
     - 0.435
     - 0.911, 0.911
     - working
   * - ss, 1.62 V, 85 C, low
     - 100 us, clock stopped
     - 0.392
     - 0.745, 0.745
     - working

In the latched run each of the four TIA outputs sits at 1.577 V, 43 mV under the supply, and vref
at 0.759 V, near the state in which the ``tia`` bench holds its open copy (0.777 V and 1.575 V on
E); from 102 to 120 us vref stays within 0.759 +- 0.001 V and the outputs within 0.1 mV.
``startup`` itself, with its 20 ns ramp and the LO running from 25 ns, ends in the working
state at ss_cold_plow (vref 0.378 V on E, in the table under Failures). "Working" in the table
means vref at its target and the outputs' common mode inside the benches' 0.60 to 1.00 V window;
the target itself lies under the 0.40 to 0.50 V window of vref at most of these crossings, as "vref
outside its window" above explains. Which loop lets the slow ramp into the latched state was not
traced, and the circuit has no fix for it yet (``crossed_tia_latch`` in ``signoff/pending``); the
specification names no row at this crossing.

Figures
-------

A cell reads "no value" where the run printed no figures and "not printed" where the run printed
others but not that one.

rf, LO at 400 MHz
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_plow
     - ss_hot_1v62
     - ss_hot_1v98
     - ff_hot_1v62
     - ff_cold_phigh
     - tt_phigh
     - tt_plow
   * - ``gain_db``
     - at least 20 dB
     - no value
     - 21.03
     - no value
     - 21.348
     - no value
     - 22.999
     - 22.161
   * - ``s11_db``
     - at most -8 dB
     - no value
     - -10.382
     - no value
     - -16.139
     - no value
     - -15.168
     - -18.947

cancel
~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_plow
     - ss_hot_1v62
     - ss_hot_1v98
     - ff_hot_1v62
     - ff_cold_phigh
     - tt_phigh
     - tt_plow
   * - ``cancel_db``
     - at least 20 dB
     - no value
     - 23.715
     - no value
     - 22.774
     - no value
     - 30.324
     - 25.832
   * - ``vector_zero_mv``
     -
     - no value
     - 1094.8
     - no value
     - 988.88
     - no value
     - 1222.8
     - 1022.9
   * - ``residue_mv``
     -
     - no value
     - 71.381
     - no value
     - 71.85
     - no value
     - 37.253
     - 52.27
   * - ``code_i``
     -
     - no value
     - -14
     - no value
     - -15
     - no value
     - -16
     - -17
   * - ``code_q``
     -
     - no value
     - 15
     - no value
     - 16
     - no value
     - 16
     - 17
   * - ``model_cal_time_us``
     -
     - no value
     - 0.73
     - no value
     - 0.73
     - no value
     - 0.73
     - 0.73
   * - ``model_fail``
     -
     - no value
     - 0
     - no value
     - 0
     - no value
     - 0
     - 0
   * - ``vector_error_db``
     - at most 0.5 dB
     - no value
     - 0.22292
     - no value
     - 0.05306
     - no value
     - 0.057158
     - 0.060189
   * - ``vector_error_deg``
     - at most 3 deg
     - no value
     - 0.15611
     - no value
     - 0.19971
     - no value
     - 0.10646
     - 0.31966
   * - ``power_mw``
     - at most 26 mW (tt)
     - no value
     - 13.347
     - no value
     - 13.96
     - no value
     - 15.88
     - 15.709
   * - ``cpu_minutes``
     -
     - no value
     - 12.2
     - no value
     - 11.536
     - no value
     - 15.024
     - 14.492

startup
~~~~~~~

Run on E. At the three corners that missed the row, ``startup`` prints no ``vref_window_ns``,
``vref_settled_ns`` or ``vref_final_v``, because vref never stayed inside its window.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_plow
     - ss_hot_1v62
     - ss_hot_1v98
     - ff_hot_1v62
     - ff_cold_phigh
     - tt_phigh
     - tt_plow
   * - ``cm_i_window_ns``
     -
     - 140.38
     - 134.56
     - 130.35
     - 120.41
     - 120.86
     - 127.38
     - 128.45
   * - ``cm_i_settled_ns``
     -
     - 151.85
     - 151.02
     - 143.12
     - 141.28
     - 159.6
     - 140.05
     - 143.76
   * - ``cm_i_final_v``
     -
     - 0.76692
     - 0.74964
     - 0.89443
     - 0.71935
     - 0.89473
     - 0.82244
     - 0.81884
   * - ``cm_q_window_ns``
     -
     - 140.41
     - 134.53
     - 130.39
     - 120.46
     - 120.76
     - 127.29
     - 128.54
   * - ``cm_q_settled_ns``
     -
     - 151.96
     - 150.92
     - 143.3
     - 141.26
     - 160.48
     - 139.65
     - 143.27
   * - ``cm_q_final_v``
     -
     - 0.76672
     - 0.74965
     - 0.8944
     - 0.71919
     - 0.89483
     - 0.82245
     - 0.81908
   * - ``bias_i_window_ns``
     -
     - 25.175
     - 25.751
     - 23.825
     - 23.975
     - 21.575
     - 23.475
     - 23.475
   * - ``bias_i_settled_ns``
     -
     - 136.84
     - 130.84
     - 125.95
     - 116.15
     - 115.06
     - 122.29
     - 123.81
   * - ``bias_i_final_v``
     -
     - 0.86609
     - 0.85329
     - 0.8586
     - 0.81854
     - 0.83661
     - 0.84525
     - 0.84501
   * - ``bias_q_window_ns``
     -
     - 25.175
     - 25.751
     - 23.825
     - 23.975
     - 21.575
     - 23.475
     - 23.475
   * - ``bias_q_settled_ns``
     -
     - 137.01
     - 130.89
     - 125.81
     - 116.23
     - 114.92
     - 122.4
     - 123.87
   * - ``bias_q_final_v``
     -
     - 0.86608
     - 0.85329
     - 0.85871
     - 0.81846
     - 0.83682
     - 0.845
     - 0.84515
   * - ``pbias_ref_window_ns``
     -
     - 16.314
     - 14.164
     - 15.464
     - 12.314
     - 15.564
     - 15.064
     - 15.064
   * - ``pbias_ref_settled_ns``
     -
     - 19.814
     - 19.914
     - 19.964
     - 19.964
     - 19.914
     - 19.914
     - 19.914
   * - ``pbias_ref_final_v``
     -
     - 0.81378
     - 0.65312
     - 0.65463
     - 0.49943
     - 0.66159
     - 0.66529
     - 0.66544
   * - ``pbias_tia_i_window_ns``
     -
     - 80.01
     - 80.786
     - 77.239
     - 78.389
     - 71.896
     - 75.921
     - 75.839
   * - ``pbias_tia_i_settled_ns``
     -
     - 130.34
     - 128.04
     - 123.55
     - 119.11
     - 114.21
     - 120.78
     - 121.19
   * - ``pbias_tia_i_final_v``
     -
     - 0.81314
     - 0.65443
     - 0.65949
     - 0.50335
     - 0.66675
     - 0.66868
     - 0.66857
   * - ``pbias_tia_q_window_ns``
     -
     - 80.01
     - 80.786
     - 77.196
     - 78.439
     - 71.876
     - 75.921
     - 75.933
   * - ``pbias_tia_q_settled_ns``
     -
     - 130.34
     - 127.92
     - 123.66
     - 119.11
     - 114.22
     - 120.61
     - 121.32
   * - ``pbias_tia_q_final_v``
     -
     - 0.81316
     - 0.65443
     - 0.65962
     - 0.5033
     - 0.66689
     - 0.66851
     - 0.66862
   * - ``started``
     - at least 1
     - 0
     - 1
     - 0
     - 1
     - 0
     - 1
     - 1
   * - ``settled_ns``
     -
     - 151.96
     - 273.32
     - 143.3
     - 293.73
     - 160.48
     - 259.45
     - 288.72
   * - ``vref_mean_mv``
     -
     - 378.47
     - 455.63
     - 514.58
     - 412
     - 517.82
     - 484.47
     - 420.83
   * - ``vref_window_ns``
     -
     - not printed
     - 185.84
     - not printed
     - 176.38
     - not printed
     - 151.34
     - 140.07
   * - ``vref_settled_ns``
     -
     - not printed
     - 273.32
     - not printed
     - 293.73
     - not printed
     - 259.45
     - 288.72
   * - ``vref_final_v``
     -
     - not printed
     - 0.4555
     - not printed
     - 0.41136
     - not printed
     - 0.48429
     - 0.42033

noise
~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_plow
     - ss_hot_1v62
     - ss_hot_1v98
     - ff_hot_1v62
     - ff_cold_phigh
     - tt_phigh
     - tt_plow
   * - ``onoise_c0_p0``
     -
     - 8.5668e-08
     - 1.6722e-07
     - 1.7377e-07
     - 1.4878e-07
     - 1.4569e-07
     - 1.5375e-07
     - 1.0279e-07
   * - ``inoise_c0_p0``
     -
     - 1.3976e-08
     - 2.4782e-08
     - 2.5231e-08
     - 2.413e-08
     - 2.0927e-08
     - 2.2351e-08
     - 1.6455e-08
   * - ``onoise_c0_p1``
     -
     - 8.5668e-08
     - 1.6722e-07
     - 1.7377e-07
     - 1.4878e-07
     - 1.4569e-07
     - 1.5375e-07
     - 1.0279e-07
   * - ``inoise_c0_p1``
     -
     - 1.3976e-08
     - 2.4782e-08
     - 2.5231e-08
     - 2.413e-08
     - 2.0927e-08
     - 2.2351e-08
     - 1.6455e-08
   * - ``onoise_c0_p2``
     -
     - 8.5668e-08
     - 1.6722e-07
     - 1.7377e-07
     - 1.4878e-07
     - 1.4569e-07
     - 1.5375e-07
     - 1.0279e-07
   * - ``inoise_c0_p2``
     -
     - 1.3976e-08
     - 2.4782e-08
     - 2.5231e-08
     - 2.413e-08
     - 2.0927e-08
     - 2.2351e-08
     - 1.6455e-08
   * - ``onoise_c0_p3``
     -
     - 8.5668e-08
     - 1.6722e-07
     - 1.7377e-07
     - 1.4878e-07
     - 1.4569e-07
     - 1.5375e-07
     - 1.0279e-07
   * - ``inoise_c0_p3``
     -
     - 1.3976e-08
     - 2.4782e-08
     - 2.5231e-08
     - 2.413e-08
     - 2.0927e-08
     - 2.2351e-08
     - 1.6455e-08
   * - ``onoise_c16_p0``
     -
     - 8.8843e-08
     - 1.7549e-07
     - 1.8245e-07
     - 1.54e-07
     - 1.5196e-07
     - 1.6032e-07
     - 1.0625e-07
   * - ``inoise_c16_p0``
     -
     - 1.4473e-08
     - 2.5863e-08
     - 2.635e-08
     - 2.4926e-08
     - 2.1739e-08
     - 2.3205e-08
     - 1.6987e-08
   * - ``onoise_c16_p1``
     -
     - 8.8843e-08
     - 1.7549e-07
     - 1.8245e-07
     - 1.54e-07
     - 1.5196e-07
     - 1.6032e-07
     - 1.0625e-07
   * - ``inoise_c16_p1``
     -
     - 1.4473e-08
     - 2.5863e-08
     - 2.635e-08
     - 2.4926e-08
     - 2.1739e-08
     - 2.3205e-08
     - 1.6987e-08
   * - ``onoise_c16_p2``
     -
     - 8.8843e-08
     - 1.7549e-07
     - 1.8245e-07
     - 1.54e-07
     - 1.5196e-07
     - 1.6032e-07
     - 1.0625e-07
   * - ``inoise_c16_p2``
     -
     - 1.4473e-08
     - 2.5863e-08
     - 2.635e-08
     - 2.4926e-08
     - 2.1739e-08
     - 2.3205e-08
     - 1.6987e-08
   * - ``onoise_c16_p3``
     -
     - 8.8843e-08
     - 1.7549e-07
     - 1.8245e-07
     - 1.54e-07
     - 1.5196e-07
     - 1.6032e-07
     - 1.0625e-07
   * - ``inoise_c16_p3``
     -
     - 1.4473e-08
     - 2.5863e-08
     - 2.635e-08
     - 2.4926e-08
     - 2.1739e-08
     - 2.3205e-08
     - 1.6987e-08
   * - ``nf_zero_db``
     -
     - 24.463
     - 27.931
     - 28.087
     - 27.699
     - 27.969
     - 27.801
     - 25.142
   * - ``nf_code_db``
     -
     - 24.777
     - 28.306
     - 28.468
     - 27.986
     - 28.304
     - 28.131
     - 25.427
   * - ``nf_rise_frozen_db``
     -
     - 0.30363
     - 0.37078
     - 0.37699
     - 0.28195
     - 0.33069
     - 0.3257
     - 0.27611
   * - ``nf_rise_sampled_db``
     -
     - 0.010873
     - 0.0039459
     - 0.0036503
     - 0.0051232
     - 0.0037197
     - 0.0039622
     - 0.0090161
   * - ``nf_rise_db``
     - at most 1.5 dB
     - 0.31451
     - 0.37472
     - 0.38064
     - 0.28707
     - 0.33441
     - 0.32966
     - 0.28513

lo_gen
~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_plow
     - ss_hot_1v62
     - ss_hot_1v98
     - ff_hot_1v62
     - ff_cold_phigh
     - tt_phigh
     - tt_plow
   * - ``window_min_ps``
     -
     - 590.37
     - 581.25
     - 596.63
     - 592.11
     - 607.09
     - 601.55
     - 601.62
   * - ``window_max_ps``
     -
     - 601.15
     - 587.13
     - 604.75
     - 603.59
     - 609.84
     - 604.04
     - 604.15
   * - ``window_min_ratio``
     -
     - 0.94459
     - 0.93
     - 0.95461
     - 0.94738
     - 0.97134
     - 0.96248
     - 0.96259
   * - ``overlap_max_ps``
     -
     - -25.93
     - -38.14
     - -22.78
     - -25.8
     - -15.48
     - -20.33
     - -20.28
   * - ``centre_error_deg``
     -
     - 0.58824
     - 0.5508
     - 0.33768
     - 0.33768
     - 0.26136
     - 0.39312
     - 0.39096
   * - ``lotx_offset_deg``
     -
     - 2.2478
     - 2.7389
     - 2.0563
     - 1.764
     - 1.5077
     - 2.0304
     - 1.6452
   * - ``clk_cal_mhz``
     -
     - 100
     - 100
     - 100
     - 100
     - 100
     - 100
     - 100
   * - ``clk_cal_duty``
     -
     - 0.50605
     - 0.50428
     - 0.50277
     - 0.50242
     - 0.50194
     - 0.50279
     - 0.50279
   * - ``power_mw``
     -
     - 4.9377
     - 5.6527
     - 9.36
     - 5.4891
     - 9.7334
     - 7.4012
     - 6.7677

tia
~~~

Run on E. ``fpole``, ``fc`` and ``phc`` are printed as ranges over the loads and loops that the
testbench steps through (the canceller at full code and none). ``headroom_mv`` is the least margin
of the drain-source voltage over the saturation voltage, both as magnitudes, in the common-mode
amplifiers of both TIAs and in both copies of the vref error amplifier. The design keeps 50 mV at
the three locked corners. At ff_hot_1v62 it is 32 mV, set by ``xpcs`` of the I TIA.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_plow
     - ss_hot_1v62
     - ss_hot_1v98
     - ff_hot_1v62
     - ff_cold_phigh
     - tt_phigh
     - tt_plow
   * - ``idd_i``
     -
     - no value
     - -0.0019769
     - -0.0020938
     - -0.0020635
     - -0.0021226
     - -0.0020422
     - -0.0020513
   * - ``idd_r``
     -
     - no value
     - -0.00094386
     - -0.00093398
     - -0.00089914
     - -0.00093167
     - -0.00093348
     - -0.00081271
   * - ``vocm_t``
     -
     - no value
     - 0.74723
     - 0.89205
     - 0.71743
     - 0.89343
     - 0.82055
     - 0.81723
   * - ``vocmn_t``
     -
     - no value
     - 0.74723
     - 0.89205
     - 0.71743
     - 0.89343
     - 0.82055
     - 0.81723
   * - ``vicm_t``
     -
     - no value
     - 0.46401
     - 0.52659
     - 0.42733
     - 0.53312
     - 0.49672
     - 0.44321
   * - ``vicmn_t``
     -
     - no value
     - 0.46401
     - 0.52659
     - 0.42733
     - 0.53312
     - 0.49672
     - 0.44321
   * - ``vref_t``
     -
     - no value
     - 0.44973
     - 0.5082
     - 0.41011
     - 0.51458
     - 0.48017
     - 0.42042
   * - ``vrefc_t``
     -
     - no value
     - 0.44974
     - 0.5082
     - 0.40999
     - 0.51457
     - 0.48017
     - 0.42019
   * - ``vsupply``
     -
     - no value
     - 1.62
     - 1.98
     - 1.62
     - 1.98
     - 1.8
     - 1.8
   * - ``vocm``
     -
     - no value
     - 0.74723
     - 0.89205
     - 0.71743
     - 0.89343
     - 0.82055
     - 0.81723
   * - ``vicm``
     -
     - no value
     - 0.46401
     - 0.52659
     - 0.42733
     - 0.53312
     - 0.49672
     - 0.44321
   * - ``vref``
     -
     - no value
     - 0.44974
     - 0.5082
     - 0.40999
     - 0.51457
     - 0.48017
     - 0.42019
   * - ``vref_open``
     -
     - no value
     - 0.44973
     - 0.5082
     - 0.41011
     - 0.51458
     - 0.48017
     - 0.42042
   * - ``power_mw``
     -
     - no value
     - 4.7317
     - 5.995
     - 4.7995
     - 6.0474
     - 5.3561
     - 5.1551
   * - ``headroom_mv``
     -
     - no value
     - 164.88
     - 254.68
     - 31.931
     - 290.67
     - 247.69
     - 245.35
   * - ``fpole``
     -
     - no value
     - 1.1118e+07..1.5373e+07
     - 1.1307e+07..1.5548e+07
     - 1.7708e+07..2.3203e+07
     - 1.2336e+07..1.6431e+07
     - 1.18e+07..1.5999e+07
     - 1.9966e+07..2.5713e+07
   * - ``fc``
     -
     - no value
     - 2.7672e+06..4.3913e+07
     - 2.7807e+06..4.6581e+07
     - 3.367e+06..4.2987e+07
     - 3.1875e+06..5.7375e+07
     - 2.982e+06..5.0372e+07
     - 3.568e+06..5.6772e+07
   * - ``phc``
     -
     - no value
     - -112.98..-93.779
     - -112.46..-93.759
     - -115.86..-98.234
     - -109.3..-92.922
     - -111.37..-93.575
     - -118.99..-101.44
   * - ``transimpedance_kohm``
     -
     - no value
     - 5.9511
     - 5.9765
     - 4.3596
     - 5.7936
     - 5.8474
     - 4.3707
   * - ``pole_mhz``
     - at least 10 MHz
     - no value
     - 11.118
     - 11.307
     - 17.708
     - 12.336
     - 11.8
     - 19.966
   * - ``pm_diff_deg``
     - at least 55 deg
     - no value
     - 68.766
     - 69.368
     - 64.143
     - 72.272
     - 70.399
     - 63.645
   * - ``pm_cm_deg``
     - at least 55 deg
     - no value
     - 67.018
     - 67.536
     - 65.176
     - 70.702
     - 68.63
     - 61.011
   * - ``pm_vref_deg``
     -
     - no value
     - 75.494
     - 74.157
     - 67.729
     - 78.32
     - 76.74
     - 65.093

comparator, nominal sample
~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_plow
     - ss_hot_1v62
     - ss_hot_1v98
     - ff_hot_1v62
     - ff_cold_phigh
     - tt_phigh
     - tt_plow
   * - ``offset_mv``
     -
     - -0.025
     - -0.025
     - -0.025
     - -0.025
     - -0.025
     - -0.025
     - -0.025
   * - ``tdrise``
     -
     - 1.0683e-09
     - 1.1006e-09
     - 7.9744e-10
     - 7.9165e-10
     - 5.5473e-10
     - 7.653e-10
     - 7.653e-10
   * - ``tdfall``
     -
     - 8.4185e-10
     - 9.0691e-10
     - 6.5849e-10
     - 6.6696e-10
     - 4.4465e-10
     - 6.2662e-10
     - 6.2662e-10
   * - ``idd``
     -
     - -6.77e-06
     - -7.6573e-06
     - -8.4919e-06
     - -7.7843e-06
     - -7.6267e-06
     - -7.6064e-06
     - -7.6064e-06
   * - ``decision_ns``
     -
     - 1.0683
     - 1.1006
     - 0.79744
     - 0.79165
     - 0.55473
     - 0.7653
     - 0.7653
   * - ``power_uw``
     -
     - 10.967
     - 12.405
     - 16.814
     - 12.611
     - 15.101
     - 13.691
     - 13.691

LO generator on the drawn canceller
-----------------------------------

lo_tx carries a 180 fF capacitor for the drawn canceller's LO wiring, so with the schematic
canceller (the ``lo_gen`` runs above) its centre lags lo0's window by 1.5 to 2.7 degrees. The
``lo_gen`` testbench was therefore run again at each crossing with the canceller's reduced
extraction, from the working tree that became the commit after e86c9da (inv_4 and nor2_4 in the
decoders), with ``signoff sim corners/crossed.toml lo_gen --corner NAME``. lo_tx's centre lies
within 0.56 degree of lo0's window centre at every crossing, inside the 1 degree budget.

.. list-table::
   :header-rows: 1

   * - Corner
     - lotx_offset_deg
     - centre_error_deg
     - clk_cal_mhz
   * - ss_cold_plow
     - -0.555
     - 0.648
     - 100
   * - ss_hot_1v62
     - 0.117
     - 0.592
     - 100
   * - ss_hot_1v98
     - -0.016
     - 0.346
     - 100
   * - ff_hot_1v62
     - -0.325
     - 0.357
     - 100
   * - ff_cold_phigh
     - -0.004
     - 0.263
     - 100.01
   * - tt_phigh
     - 0.040
     - 0.410
     - 100
   * - tt_plow
     - -0.338
     - 0.410
     - 100

At ss_cold_plow the same run printed ``power_mw = -3.13``, a supply power below zero; its cause was
not looked into. The ``tia`` run at ss_cold_plow on A was repeated with a nodeset of 0.45 V
on both copies of vref: the operating point and the transient still held the open copy at 0.78 V
with the I outputs at 1.57 V, so the latched state is not an artefact of the operating point alone
and stays listed in ``signoff/pending``.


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
the canceller was drawn, except the ``lo_gen`` runs of the last section.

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

Every figure below comes from the schematics (``--schematic``), from one run of
``make crossed-corners`` and, for ``cancel`` at tt_phigh and tt_plow, from a repeat of those two
runs. The figures are those in the runs' ``sim.log`` files, as printed. Since e86c9da the sign-off
simulates the canceller's reduced extraction, but every run here uses the schematics.

The runs were started on commit 22f946d. The canceller's layout work went on in the same working
tree and was committed as e86c9da while they ran, so each run saw one of three circuits:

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

The testbenches, their scripts and the ``vref_gen``, ``tia``, ``rx_mixer`` and ``comparator``
schematics are the same in all three.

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
     - B
     - B
     - B
     - B
     - B
     - B
     - B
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

``noise`` does not read ``spice/sicrx.spice``, so B is the same as A there, and the ``tia`` and
``comparator`` runs are the same on every circuit. The first ``cancel`` runs at tt_phigh and
tt_plow fitted the canceller on A and ran the calibrated code on B, because the command reads
``spice/sicrx.spice`` again at the start of each ngspice run. They gave 25.6 and 22.4 dB, and were
repeated on C. The tables give the repeats.

Failures
--------

Ten of the 49 runs failed. Nine of them fail at the three crossings that move vref out of its
window, and the tenth is the ``tia`` run at ss_cold_plow.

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
     - ``startup: vref is not inside 0.4 to 0.5 V for the last 150 ns (ends at 0.371 V)``
   * - ``startup``
     - ss_hot_1v98
     - row startup missed, ``started = 0``
     - ``startup: vref is not inside 0.4 to 0.5 V for the last 150 ns (ends at 0.508 V)``
   * - ``startup``
     - ff_cold_phigh
     - row startup missed, ``started = 0``
     - ``startup: vref is not inside 0.4 to 0.5 V for the last 150 ns (ends at 0.512 V)``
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
     - vref (V)
   * - ss_cold_plow
     - 1.62
     - low
     - 0.371
   * - ff_hot_1v62
     - 1.62
     - low
     - 0.403
   * - tt_plow
     - 1.8
     - low
     - 0.416
   * - ss_hot_1v62
     - 1.62
     - high
     - 0.440
   * - tt_phigh
     - 1.8
     - high
     - 0.475
   * - ss_hot_1v98
     - 1.98
     - high
     - 0.504
   * - ff_cold_phigh
     - 1.98
     - high
     - 0.511

The levels are ``vref`` of the ``tia`` testbench, the mean over a transient of its closed reference
generator without the LO. At ss_cold_plow, where that run printed no figures, the same measurement
(``vrefc_t``) is taken from its ``run.log``. ``rf`` at time zero agrees within 1 mV, and
``startup``, with the LO running, within 8 mV. Note that ff_hot_1v62 sits 3 mV inside the window.

Operating points in a latched state
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two runs started from a second DC solution, which the design notes already describe for the vref
loop.

``cancel`` at ff_cold_phigh began its fit run with vref at 0.038 V and the I outputs' common mode
at 1.515 V, although the deck sets a nodeset of 0.45 V on vref. The transient left that state
within about 100 ns and settled near 0.51 V (0.512 V at 536 ns), so the check at time zero failed
on the latched point. ``rf`` at the same corner began in the working state at 0.511 V.

``tia`` at ss_cold_plow found a DC operating point in which the testbench's open-loop copy of the
reference sat at 0.761 V, its follower's drive at 0.025 V and the I TIA's outputs at 1.555 V, while
the closed copy sat at 0.371 V. The transient left that point (vref 0.3715 V from 2 to 3 us), but
every AC analysis is linearised about the DC operating point, so the loop gains at low frequency
were at most 2e-5 in the differential loop, 1.3e-4 in the common-mode loop and 4e-10 in the vref
loop. The crossover measure found nothing and the run printed no figure. The ``tia`` testbench has
no nodeset on vref.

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

At the three corners that missed the row, ``startup`` prints no ``vref_window_ns``,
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
     - 141.92
     - 134.07
     - 129.74
     - 119.24
     - 121.05
     - 127.28
     - 127.61
   * - ``cm_i_settled_ns``
     -
     - 153.23
     - 209.1
     - 178.62
     - 215.94
     - 166.21
     - 141.53
     - 143.15
   * - ``cm_i_final_v``
     -
     - 0.76301
     - 0.7426
     - 0.88736
     - 0.66831
     - 0.89181
     - 0.81714
     - 0.81326
   * - ``cm_q_window_ns``
     -
     - 141.86
     - 134.11
     - 129.74
     - 119.2
     - 121.05
     - 127.32
     - 127.64
   * - ``cm_q_settled_ns``
     -
     - 153.2
     - 209.64
     - 180.52
     - 215.56
     - 164.26
     - 141.28
     - 143.48
   * - ``cm_q_final_v``
     -
     - 0.76299
     - 0.74267
     - 0.88754
     - 0.66699
     - 0.89085
     - 0.81763
     - 0.81397
   * - ``bias_i_window_ns``
     -
     - 24.625
     - 25.275
     - 23.375
     - 23.625
     - 21.125
     - 23.025
     - 23.025
   * - ``bias_i_settled_ns``
     -
     - 137.58
     - 131.46
     - 126.07
     - 115.74
     - 115.47
     - 123.18
     - 124.1
   * - ``bias_i_final_v``
     -
     - 0.86604
     - 0.85324
     - 0.85874
     - 0.81837
     - 0.83728
     - 0.84511
     - 0.84487
   * - ``bias_q_window_ns``
     -
     - 24.625
     - 25.275
     - 23.375
     - 23.625
     - 21.125
     - 23.025
     - 23.025
   * - ``bias_q_settled_ns``
     -
     - 137.55
     - 131.65
     - 125.99
     - 115.37
     - 115.49
     - 123.18
     - 123.91
   * - ``bias_q_final_v``
     -
     - 0.86604
     - 0.85328
     - 0.85862
     - 0.81842
     - 0.83707
     - 0.84517
     - 0.84509
   * - ``pbias_ref_window_ns``
     -
     - 16.364
     - 14.264
     - 15.514
     - 12.364
     - 15.564
     - 15.114
     - 15.114
   * - ``pbias_ref_settled_ns``
     -
     - 19.864
     - 19.914
     - 19.964
     - 20
     - 19.964
     - 19.914
     - 19.914
   * - ``pbias_ref_final_v``
     -
     - 0.81378
     - 0.65312
     - 0.65462
     - 0.49943
     - 0.66177
     - 0.66535
     - 0.66526
   * - ``pbias_tia_i_window_ns``
     -
     - 79.344
     - 80.266
     - 76.032
     - 77.47
     - 71.422
     - 75.343
     - 75.193
   * - ``pbias_tia_i_settled_ns``
     -
     - 130.35
     - 127.34
     - 122.53
     - 117.23
     - 114.18
     - 120.4
     - 120.32
   * - ``pbias_tia_i_final_v``
     -
     - 0.81313
     - 0.6544
     - 0.65959
     - 0.5032
     - 0.66701
     - 0.66858
     - 0.66843
   * - ``pbias_tia_q_window_ns``
     -
     - 79.305
     - 80.301
     - 76.032
     - 77.442
     - 71.472
     - 75.343
     - 75.243
   * - ``pbias_tia_q_settled_ns``
     -
     - 130.3
     - 127.37
     - 122.46
     - 117.39
     - 114.15
     - 120.4
     - 120.42
   * - ``pbias_tia_q_final_v``
     -
     - 0.81312
     - 0.65442
     - 0.65947
     - 0.50332
     - 0.667
     - 0.66855
     - 0.66849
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
     - 153.23
     - 277.05
     - 180.52
     - 255.7
     - 166.21
     - 220.68
     - 307.45
   * - ``vref_mean_mv``
     -
     - 370.53
     - 447.52
     - 512.03
     - 410.17
     - 513.93
     - 479.8
     - 415.86
   * - ``vref_window_ns``
     -
     - not printed
     - 210.85
     - not printed
     - 253.19
     - not printed
     - 146.3
     - 147.1
   * - ``vref_settled_ns``
     -
     - not printed
     - 277.05
     - not printed
     - 255.7
     - not printed
     - 220.68
     - 307.45
   * - ``vref_final_v``
     -
     - not printed
     - 0.44718
     - not printed
     - 0.40934
     - not printed
     - 0.47912
     - 0.41529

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

``fpole``, ``fc`` and ``phc`` are printed as ranges over the loads and loops that the testbench
steps through (the canceller at full code and none).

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
     - -0.0019778
     - -0.0020944
     - -0.0020666
     - -0.002123
     - -0.0020427
     - -0.0020518
   * - ``idd_r``
     -
     - no value
     - -0.00091776
     - -0.00091427
     - -0.00091335
     - -0.00091097
     - -0.00091137
     - -0.00079205
   * - ``vocm_t``
     -
     - no value
     - 0.73958
     - 0.88434
     - 0.66353
     - 0.88862
     - 0.81487
     - 0.81144
   * - ``vocmn_t``
     -
     - no value
     - 0.73958
     - 0.88434
     - 0.66353
     - 0.88862
     - 0.81487
     - 0.81144
   * - ``vicm_t``
     -
     - no value
     - 0.45424
     - 0.52255
     - 0.41766
     - 0.52962
     - 0.49133
     - 0.43914
   * - ``vicmn_t``
     -
     - no value
     - 0.45424
     - 0.52255
     - 0.41766
     - 0.52962
     - 0.49133
     - 0.43914
   * - ``vref_t``
     -
     - no value
     - 0.43985
     - 0.50434
     - 0.40307
     - 0.51115
     - 0.47479
     - 0.41646
   * - ``vrefc_t``
     -
     - no value
     - 0.43989
     - 0.50435
     - 0.40297
     - 0.51114
     - 0.47479
     - 0.41603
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
     - 0.73958
     - 0.88434
     - 0.66353
     - 0.88862
     - 0.81487
     - 0.81144
   * - ``vicm``
     -
     - no value
     - 0.45424
     - 0.52255
     - 0.41767
     - 0.52962
     - 0.49133
     - 0.43914
   * - ``vref``
     -
     - no value
     - 0.43989
     - 0.50435
     - 0.40297
     - 0.51114
     - 0.47479
     - 0.41603
   * - ``vref_open``
     -
     - no value
     - 0.43985
     - 0.50434
     - 0.40307
     - 0.51115
     - 0.47479
     - 0.41646
   * - ``power_mw``
     -
     - no value
     - 4.6908
     - 5.9571
     - 4.8276
     - 6.0073
     - 5.3174
     - 5.1189
   * - ``fpole``
     -
     - no value
     - 1.1117e+07..1.5373e+07
     - 1.1309e+07..1.5553e+07
     - 1.7609e+07..2.3029e+07
     - 1.2341e+07..1.6442e+07
     - 1.1803e+07..1.6008e+07
     - 1.9972e+07..2.5726e+07
   * - ``fc``
     -
     - no value
     - 2.606e+06..3.8273e+07
     - 2.83e+06..4.5044e+07
     - 2.5125e+06..2.3267e+07
     - 3.5368e+06..5.9035e+07
     - 3.1498e+06..5.0107e+07
     - 3.5312e+06..5.7242e+07
   * - ``phc``
     -
     - no value
     - -111.2..-93.755
     - -110.61..-93.761
     - -115.43..-97.63
     - -107.72..-92.949
     - -109.59..-93.593
     - -116.34..-101.46
   * - ``transimpedance_kohm``
     -
     - no value
     - 5.9522
     - 5.9809
     - 4.3302
     - 5.7996
     - 5.8525
     - 4.3745
   * - ``pole_mhz``
     - at least 10 MHz
     - no value
     - 11.117
     - 11.309
     - 17.609
     - 12.341
     - 11.803
     - 19.972
   * - ``pm_diff_deg``
     - at least 55 deg
     - no value
     - 68.799
     - 69.393
     - 64.574
     - 72.276
     - 70.409
     - 63.658
   * - ``pm_cm_deg``
     - at least 55 deg
     - no value
     - 77.683
     - 75.975
     - 76.178
     - 79.228
     - 77.306
     - 69.922
   * - ``pm_vref_deg``
     -
     - no value
     - 76.596
     - 72.886
     - 75.804
     - 76.023
     - 75.12
     - 65.528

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
not looked into. The ``tia`` run at ss_cold_plow was repeated with a nodeset of 0.45 V
on both copies of vref: the operating point and the transient still held the open copy at 0.78 V
with the I outputs at 1.57 V, so the latched state is not an artefact of the operating point alone
and stays listed in ``signoff/pending``.


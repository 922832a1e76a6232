Crossings
=========

The CI corners put the process, the supply, the temperature and the passives
together in the two combinations that bound the duration: slow (ss, 1.08 V,
0 C, rhigh and cmim at wcs) and fast (ff, 1.32 V, 70 C, bcs). The
specification's ranges allow other combinations, and some blocks are worst in
those. A slow transistor at 1.32 V and 70 C leaks like a typical one while its
thresholds stay high, a fast one at 1.08 V and 0 C has the least headroom for
its overdrive, the skewed processes move the NMOS and PMOS thresholds apart,
and the passives can sit at the opposite extreme from the transistors. Before
the corners count as closed, each block's shortest bench runs once at each of
these crossings, outside CI. A block that stops working or misses a row there
is listed on this page.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD (V)
     - Temperature (C)
     - rhigh, cmim
   * - ``ss_cold_bcs``
     - ss
     - 1.08
     - 0
     - bcs
   * - ``ff_hot_wcs``
     - ff
     - 1.32
     - 70
     - wcs
   * - ``ss_hot_high``
     - ss
     - 1.32
     - 70
     - typical
   * - ``ff_cold_low``
     - ff
     - 1.08
     - 0
     - typical
   * - ``sf_cold_low``, ``sf_hot_high``
     - sf
     - 1.08, 1.32
     - 0, 70
     - typical
   * - ``fs_cold_low``, ``fs_hot_high``
     - fs
     - 1.08, 1.32
     - 0, 70
     - typical

``make sweeps`` runs ``scripts/sweeps.sh``. It calls ``signoff sim`` on
``sweeps/crossings.toml``, which includes the CI configuration and adds the
crossings as eight more ``[[corner]]`` entries and two benches of its own.
Nothing of it is in ``signoff/``, so CI never runs it. ``signoff validate``
accepts the extra corners in the including file, and ``signoff sim --corner``
selects them. Each bench runs in its own folder under ``build/sweeps`` with
two simulations at a time, and ``scripts/sweep_results.py`` collects the
figures of every run into ``build/sweeps/results.md``, marks each value that
a row misses, and fails when a run printed no figures. The script takes part
names (``ramp``, ``hold``, ``blocks``, ``macro``, ``mismatch``, ``sweeps``) to
run some of the runs again, and ``table`` to rewrite the results alone.

Every figure on this page is from the schematic (there is no layout yet). A
row that names corners (``node_leakage`` at fast, for example) is shown for
comparison at the crossings, and it is not judged there.

Each table names the run that made it. In the commands, CROSSINGS stands for
the eight names above, separated by commas. The runs were made on commits
60ee9d5 to e54aa4b, which differ from b2f64b2 only in the sweeps' own files,
so every figure is of b2f64b2's circuit. The CPU column of a macro bench is
the run's own, summed over the passes of ``benches/windowed.py``, and the
total of each command was taken with ``/usr/bin/time``.

Block benches
-------------

The divider's charge currents follow the bias. They span 74 pA (``sf_cold_low``)
to 143 pA (``fs_hot_high``) in the long range, against 101 pA at tt. No row
holds them, but the long-range duration scales with their inverse, so
``sf_cold_low`` would give about 20 ms against 19.30 ms at slow, well inside
the 4 to 40 ms of ``long_duration``. The power-up itself was not run at the
crossings.

Run: ``signoff sim sweeps/crossings.toml divider_block --corner CROSSINGS
--samples 0 -j 2``, commit 8847cad, 44 s of CPU in all.

===============  ===============  ================  ===============  ========================
Crossing         Long range (pA)  Short range (pA)  Fixed sink (pA)  Supply, short range (nA)
===============  ===============  ================  ===============  ========================
``ss_cold_bcs``  90.71            904.3             90.49            94.41
``ff_hot_wcs``   123.2            1232              123.3            110.9
``ss_hot_high``  122              1214              122.4            120.2
``ff_cold_low``  87.53            873.4             86.22            85.19
``sf_cold_low``  74.08            738.2             73.35            75.3
``sf_hot_high``  129.4            1287              129.4            124.8
``fs_cold_low``  82.41            821.4             82               81.97
``fs_hot_high``  142.5            1420              142.7            133.2
===============  ===============  ================  ===============  ========================

The copy loop keeps at least 77.7 deg of phase margin (``copy_loop_margin``
asks for 60 deg), and the held gate does not overshoot a 20 mV step by more
than 0.2 uV (``copy_step_overshoot`` allows 2 mV). The copy error stays within
1.4 mV.

Run: ``copy_loop`` and ``copy_step`` in the same way, commit 8847cad, 86 s and
130 s of CPU.

===============  ==================  ==============  ===============
Crossing         Phase margin (deg)  Crossover (Hz)  Copy error (mV)
===============  ==================  ==============  ===============
``ss_cold_bcs``  80.19               9748            -0.2245
``ff_hot_wcs``   86.6                5155            1.354
``ss_hot_high``  79.98               9824            -0.4209
``ff_cold_low``  77.75               9791            0.9406
``sf_cold_low``  78.65               8118            0.6269
``sf_hot_high``  80.27               10120           0.4758
``fs_cold_low``  80.3                8377            0.04054
``fs_hot_high``  79.4                11660           -0.1699
===============  ==================  ==============  ===============

===============  ==============  ===============
Crossing         Overshoot (mV)  Undershoot (mV)
===============  ==============  ===============
``ss_cold_bcs``  0               0.0001
``ff_hot_wcs``   0               0.0001
``ss_hot_high``  0.0002          0.0002
``ff_cold_low``  0               0
``sf_cold_low``  0.0001          0
``sf_hot_high``  0.0002          0.0003
``fs_cold_low``  0               0
``fs_hot_high``  0               0.0002
===============  ==============  ===============

The two benches with DC sweeps, ``timer_block`` (the clear switch's
off-current over TNODE, then its recovery) and ``leakage`` (the leakage into
TNODE over 0.3 to 1 times VDD), do not run in reasonable time at the
crossings. At most crossings no point of the sweep converges by gmin or source
stepping, and ngspice falls back to a transient operating point at every
point. ``timer_block`` at ``ss_hot_high`` had done 35 of its 93 points after
21 minutes of CPU, and ``ff_cold_low`` of the same bench spent 9 minutes in
its first operating point. At that rate a corner runs into signoff's
30-minute limit, so ``make sweeps`` runs the two benches last. They were
stopped in this session before every crossing had run, and they are not in
``build/sweeps/results.md``. The corners that had finished gave the figures
below, read from the logs of the stopped runs (commit 60ee9d5 for
``timer_block``, 8847cad for ``leakage``).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Switch off-current (pA)
     - Recovery after the clear (us)
     - Leakage into TNODE (pA)
   * - ``ss_cold_bcs``
     - 0.0083
     - 62.8
     - 0.015
   * - ``ff_hot_wcs``
     - 0.82
     - 71.7
     - 2.29
   * - ``ss_hot_high``
     - not finished
     - not finished
     - 1.65
   * - the other five
     - no figures
     - no figures
     - no figures

Where it ran, the leakage stays well below the 10 pA of ``node_leakage``,
which the specification states at fast and 70 C. The sweep needs a start
that converges (a ``.nodeset`` of the latch and the Schmitt, or a slow
transient ramp of the swept source in place of ``dc``) before it can run at
every crossing.

Detector
--------

The falling threshold on the 1 V/ms fall lies between 0.784 V
(``ff_cold_low``) and 0.967 V (``ss_cold_bcs``), inside the 0.75 to 1.02 V
of ``bod_threshold``. The same figure in the short range agrees to 0.1 mV.
The hysteresis is 25.0 to 28.1 mV (``bod_hysteresis``, 20 to 30 mV) and the
highest rising threshold is 0.993 V, below the 1.035 V of
``bod_rising_threshold``, so the macro releases at 1.08 V at every crossing.

Run: ``signoff sim sweeps/crossings.toml brownout --corner CROSSINGS --samples
0 -j 2``, commit e54aa4b, 332 s of CPU.

===============  =============  ====================  =======
Crossing         Threshold (V)  Held-gate droop (mV)  CPU (s)
===============  =============  ====================  =======
``ss_cold_bcs``  0.9667         2.207                 66
``ff_hot_wcs``   0.8171         8.813                 35
``ss_hot_high``  0.957          3.989                 32
``ff_cold_low``  0.7839         3.893                 35
``sf_cold_low``  0.8453         2.994                 32
``sf_hot_high``  0.8367         6.901                 37
``fs_cold_low``  0.9091         2.55                  51
``fs_hot_high``  0.9247         4.488                 39
===============  =============  ====================  =======

``brownout_short`` also runs the temperatures of its rows
``bod_threshold_temperature`` and ``bod_rising_temperature`` (0, 27 and
70 C) at each crossing's process, supply and passives, so it ran 32 times.
Every point meets its rows.

Run: ``brownout_short`` in the same way, commit e54aa4b, 2,076 s of CPU.

===============  ===========  ==========  ===============  ====================  =======
Crossing         Falling (V)  Rising (V)  Hysteresis (mV)  Held-gate droop (mV)  CPU (s)
===============  ===========  ==========  ===============  ====================  =======
``ss_cold_bcs``  0.9667       0.9921      25.42            2.199                 108
``ff_hot_wcs``   0.8171       0.843       25.94            8.808                 47
``ss_hot_high``  0.957        0.9843      27.23            3.985                 74
``ff_cold_low``  0.7839       0.8102      26.27            3.89                  52
``sf_cold_low``  0.8453       0.8724      27.16            2.992                 64
``sf_hot_high``  0.8367       0.8635      26.76            6.869                 57
``fs_cold_low``  0.9091       0.935       25.92            2.547                 75
``fs_hot_high``  0.9247       0.9501      25.39            4.481                 61
===============  ===========  ==========  ===============  ====================  =======

=====================  ===========  ==========  ===============  =======
Crossing               Falling (V)  Rising (V)  Hysteresis (mV)  CPU (s)
=====================  ===========  ==========  ===============  =======
``ss_cold_bcs``, 0 C   0.9667       0.9921      25.42            100
``ss_cold_bcs``, 27 C  0.9655       0.9911      25.64            65
``ss_cold_bcs``, 70 C  0.958        0.9834      25.42            83
``ff_hot_wcs``, 0 C    0.7829       0.811       28.13            38
``ff_hot_wcs``, 27 C   0.7852       0.8129      27.73            50
``ff_hot_wcs``, 70 C   0.8171       0.843       25.94            46
``ss_hot_high``, 0 C   0.9655       0.9928      27.28            137
``ss_hot_high``, 27 C  0.9644       0.9919      27.57            82
``ss_hot_high``, 70 C  0.957        0.9843      27.23            73
``ff_cold_low``, 0 C   0.7839       0.8102      26.27            47
``ff_cold_low``, 27 C  0.7857       0.8118      26.04            51
``ff_cold_low``, 70 C  0.8148       0.8398      25.01            34
``sf_cold_low``, 0 C   0.8453       0.8724      27.16            54
``sf_cold_low``, 27 C  0.8422       0.8694      27.17            60
``sf_cold_low``, 70 C  0.8367       0.8635      26.79            56
``sf_hot_high``, 0 C   0.8453       0.8724      27.15            51
``sf_hot_high``, 27 C  0.8422       0.8694      27.18            61
``sf_hot_high``, 70 C  0.8367       0.8635      26.76            54
``fs_cold_low``, 0 C   0.9091       0.935       25.92            73
``fs_cold_low``, 27 C  0.9094       0.9355      26.01            46
``fs_cold_low``, 70 C  0.9247       0.9501      25.39            49
``fs_hot_high``, 0 C   0.9091       0.935       25.91            73
``fs_hot_high``, 27 C  0.9094       0.9355      26.01            65
``fs_hot_high``, 70 C  0.9247       0.9501      25.39            66
=====================  ===========  ==========  ===============  =======

On the 0.05 V/ms sag the detector trips 5.6 to 8.1 mV above its threshold on
the 1 V/ms fall, and RESET_N stays at ground at 0.70 V (``sag_threshold``,
0.75 to 1.02 V, and ``sag_low``, at most 10%).

Run: ``sag`` in the same way, commit e54aa4b, 848 s of CPU.

===============  =============  =============================  =======
Crossing         Threshold (V)  Highest RESET_N at 0.70 V (%)  CPU (s)
===============  =============  =============================  =======
``ss_cold_bcs``  0.9723         6.367e-07                      115
``ff_hot_wcs``   0.8252         0.000337                       87
``ss_hot_high``  0.9636         1.08e-05                       94
``ff_cold_low``  0.7912         1.851e-05                      100
``sf_cold_low``  0.8524         9.878e-06                      117
``sf_hot_high``  0.8441         0.0001964                      107
``fs_cold_low``  0.9156         1.192e-06                      113
``fs_hot_high``  0.9309         1.93e-05                       99
===============  =============  =============================  =======

After a 20 us collapse to 0.3 V the short-range duration restarts from the
supply's return at every crossing, 1.22 to 2.33 ms against the 0.4 ms floor
of ``collapse_duration``.

Run: ``collapse`` in the same way, commit e54aa4b, 992 s of CPU.

===============  ==============================  =======
Crossing         Duration after the return (ms)  CPU (s)
===============  ==============================  =======
``ss_cold_bcs``  1.225                           132
``ff_hot_wcs``   2.33                            133
``ss_hot_high``  1.582                           109
``ff_cold_low``  1.993                           105
``sf_cold_low``  1.869                           115
``sf_hot_high``  1.617                           131
``fs_cold_low``  1.929                           125
``fs_hot_high``  1.642                           134
===============  ==============================  =======


Long runs at the CI corners
---------------------------

Held gate over 1 s
~~~~~~~~~~~~~~~~~~

``benches/hold_1s.sp`` is ``hold`` with the release held for 1 s instead of
50 ms. The held gate moves by 0.2 uV at slow and 1.9 uV at fast between 5 ms
and 1 s after the release, far inside the 5 mV that ``hold_drift`` allows over
50 ms. At the end of the second GOOD and RESET_N sit at the supply and TRIP at
ground, so the detector has not drifted into a trip.

Run: ``signoff sim sweeps/crossings.toml hold_1s --corner slow,fast --samples
0 -j 2``, commit 60ee9d5, 598 s of CPU.

========  ==========  ===========  ========  =========  =======
Corner    Drift (mV)  RESET_N (%)  GOOD (%)  TRIP (%)   CPU (s)
========  ==========  ===========  ========  =========  =======
``slow``  0.0001856   100          100       1.85e-07   308
``fast``  0.001863    100          100       1.377e-05  288
========  ==========  ===========  ========  =========  =======

The last three columns are shares of the supply at the end of the run.

100 ms supply ramp
~~~~~~~~~~~~~~~~~~

``benches/ramp_100ms.sp`` ramps the supply from 0 V to the corner's VDD in
100 ms, in the long range, and runs until RESET_N is up. It prints the supply
at the release (``release_v``), the release's time after the source passes
1.08 V (``duration_ms``) and the highest RESET_N, as a share of VDD, until
the source passes 0.75 V, the lowest threshold that the limits allow
(``low_pct``). The last two are held to the slow-ramp rows
``ramp_release_long`` (at least 0 ms) and ``ramp_low_long`` (at most 10%),
whose specification names the 10 ms ramp, so on this ramp they are a
comparison.

Run: ``signoff sim sweeps/crossings.toml ramp_100ms --corner tt,slow,fast
--samples 0 -j 2``, commit e54aa4b, 263 s of CPU.

========  =====================  =================  ================================  =======
Corner    Supply at release (V)  After 1.08 V (ms)  Highest RESET_N below 0.75 V (%)  CPU (s)
========  =====================  =================  ================================  =======
``tt``    1.101                  1.729              2.08                              60
``slow``  1.08                   11.09              48.36 (miss)                      144
``fast``  0.9738                 -8.03 (miss)       2.771                             55
========  =====================  =================  ================================  =======

At tt the detector's rising threshold (0.898 V on this ramp) starts the
timing, and the release comes 1.7 ms after the source passes 1.08 V.

At fast the macro releases at 0.974 V, 8.0 ms before the source reaches
1.08 V. This is the slow-ramp limit that the plan foresees. The timing starts when TRIP
falls at 0.831 V, and a duration of about 10.8 ms ends before a ramp of
13.2 V/s has covered the remaining 0.25 V. Any ramp slower than about
(1.08 V less the rising threshold) / the shortest duration, about 23 V/s at
fast, releases below 1.08 V. The datasheet must state that limit.

At slow the macro fails. TRIP falls at a supply of only 0.221 V (20.5 ms into
the ramp), because the detector is not yet working there and reads the
supply good. The timing then runs, the trigger fires at 33.7 ms, and RESET_N
goes up with the supply at 0.367 V and follows it to 0.518 V, 48% of VDD.
At 47.9 ms the detector starts, TRIP rises and RESET_N falls again. TRIP
falls for good at 0.987 V (91.4 ms), and the release follows 11.1 ms after
the ramp's end. On the 10 ms ramp the supply is past 0.52 V long before the
timing ends, so ``ramp_low_long`` does not see this. Logic that runs at
0.37 to 0.52 V would leave reset for 14 ms with no valid supply.

Long-range mismatch at slow and fast
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``power_up_long`` with 30 seeds at slow and at fast. Every seed meets the 4
to 40 ms of ``long_duration_mismatch``. At slow the longest seed reads
28.8 ms, which leaves 11 ms to the ceiling, and at fast the shortest reads
7.1 ms, 3.1 ms above the floor. The spread, one sigma over the mean, is 18%
at slow and 13% at fast. Over all seeds of both corners the longest duration
is 4.1 times the shortest, against the ratio of 3 that the stretch goal sets
for the corners alone. The other figures of every seed also stay within the
limits of ``power_up_low_long``, ``qualification_long``,
``startup_fast_ramp`` and ``bod_startup_fast_ramp``.

Run: ``signoff sim sweeps/crossings.toml power_up_long --corner slow,fast
--samples 30 -j 2``, commit e54aa4b, 3,193 s of CPU.

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal (ms)
     - Seeds
     - Shortest (ms)
     - Longest (ms)
     - Mean (ms)
     - Sigma (ms)
     - Qualification (us)
     - CPU (s)
   * - slow
     - 19.30
     - 30
     - 12.82
     - 28.81
     - 20.45
     - 3.77
     - 42.3 to 67.3
     - 1,992
   * - fast
     - 9.47
     - 30
     - 7.10
     - 12.28
     - 9.84
     - 1.26
     - 19.5 to 26.5
     - 1,159

The CPU column holds the nominal run and the 30 seeds of each corner.

The detector after b2f64b2
--------------------------

The tables above are of commit b2f64b2's circuit. The detector changed
after it: the copy lost its blocking device, the hold-valid clamp holds
itself while TRIP is high (the 100 ms ramp at slow, below), and the nine
switched stage-3 units became one unit of nine fingers. ``make sweeps`` ran
again on commit 55d9727, with the parts ``macro``, ``blocks``, ``hold`` and
``mismatch``, and ``ramp_100ms`` ran at the CI corners on the same circuit.
After 55d9727 the comparator's tail went from 10 to 20 nA and the switched
piece of the divider from 0.45 to 0.55 segment; the sweep has not been run
on that final circuit (commit fc2f043), whose CI corners the README holds.

The detector's benches at the crossings, schematic, commit 55d9727 (the
``brownout_short`` columns cover its runs at 0, 27 and 70 C at each
crossing; margin and overshoot are ``copy_loop`` and ``copy_step``):

.. list-table::
   :header-rows: 1

   * - Crossing
     - ``brownout`` (V)
     - falling, 0 to 70 C (V)
     - rising, highest (V)
     - hysteresis (mV)
     - ``sag`` (V)
     - ``collapse`` (ms)
     - margin (deg)
     - overshoot (mV)
   * - ``ss_cold_bcs``
     - 0.965
     - 0.957 to 0.965
     - 0.990
     - 24.2 to 25.1
     - 0.972
     - 1.21
     - 80.8
     - 0.0000
   * - ``ff_hot_wcs``
     - 0.833
     - 0.781 to 0.833
     - 0.859
     - 25.9 to 29.3
     - 0.843
     - 2.34
     - 86.2
     - 0.0002
   * - ``ss_hot_high``
     - 0.956
     - 0.956 to 0.963
     - 0.991
     - 26.0 to 27.6
     - 0.964
     - 1.57
     - 80.6
     - 0.0001
   * - ``ff_cold_low``
     - 0.782
     - 0.782 to 0.827
     - 0.852
     - 24.6 to 27.1
     - 0.791
     - 1.98
     - 78.8
     - 0.0002
   * - ``sf_cold_low``
     - 0.843
     - 0.837 to 0.843
     - 0.871
     - 26.8 to 28.2
     - 0.852
     - 1.87
     - 79.5
     - 0.0000
   * - ``sf_hot_high``
     - 0.837
     - 0.837 to 0.843
     - 0.871
     - 26.8 to 28.2
     - 0.846
     - 1.61
     - 80.5
     - 0.0001
   * - ``fs_cold_low``
     - 0.907
     - 0.907 to 0.930
     - 0.953
     - 23.9 to 25.4
     - 0.915
     - 1.91
     - 81.0
     - 0.0000
   * - ``fs_hot_high``
     - 0.930
     - 0.907 to 0.930
     - 0.953
     - 23.9 to 25.5
     - 0.937
     - 1.63
     - 80.1
     - 0.0002

Every row held at every crossing: thresholds 0.75 to 1.02 V, rising at most
1.035 V, hysteresis 20 to 30 mV, the sag within 10 mV of the 1 V/ms fall
with RESET_N low to the end, the collapse followed by a full short
duration, and the copy loop at 79 to 86 degrees without overshoot. The
lowest threshold is 0.781 V, at ``ff_hot_wcs`` run at 0 C.

At the CI corners on the same circuit: the 1 s hold drifted 0.33 uV at slow
and 0.66 uV at fast with RESET_N at 100% of VDD at the end; the long-range
duration over 30 seeds spanned 14.03 to 34.98 ms at slow (sigma 5.19 ms) and
7.39 to 13.49 ms at fast (sigma 1.58 ms), inside 4 to 40 ms; and on the
100 ms ramp RESET_N stayed at most 2.1%, 1.3% and 2.8% of VDD at tt, slow
and fast until the source passed 0.75 V, with the release at 1.098 V at tt,
at the end of the ramp at slow (1.080 V), and at 0.981 V at fast, 7.5 ms
before the source reached 1.08 V. These runs took 5,115 s of CPU.

Misses and open cases
---------------------

Every row met at every crossing where its bench ran: the brown-out
thresholds, the hysteresis and the rising threshold, the sag, the collapse,
the copy loop and its step. The misses are:

.. list-table::
   :header-rows: 1

   * - Case
     - Figure
     - Limit
   * - ``ramp_100ms`` at slow (b2f64b2)
     - RESET_N up to 48% of VDD with the supply at 0.37 to 0.52 V; mended
       by the clamp (1.3% on 55d9727), and now the row ``ramp_100ms_low``
     - at most 10%
   * - ``ramp_100ms`` at fast
     - release 8.0 ms before the source passes 1.08 V, at 0.974 V
     - at least 0 ms (``ramp_release_long``, stated for the 10 ms ramp)
   * - ``timer_block`` and ``leakage`` at the crossings
     - no figures at six crossings (five for ``leakage``), because the DC
       sweeps converge only through ngspice's transient fallback and did not
       finish
     - a bench that can't run fails

The power-up benches (``power_up_long``, ``power_up_short``), the slow-ramp
benches and the dip benches were not run at the crossings, because the
crossings take each block's shortest bench. The detector's own block bench
and its temperature sweep (``bod_block``, ``bod_temperature_sweep``) are
not part of ``make sweeps``; the threshold over temperature runs in CI
(``brownout_short`` at 0, 27 and 70 C), and the old block bench stays an
open item.

CPU time
--------

The runs recorded on this page took 8,563 s of CPU (``/usr/bin/time`` over
each ``signoff sim``), 4,403 s of wall time at two simulations at a time.

.. list-table::
   :header-rows: 1

   * - Run
     - Runs of the bench
     - CPU (s)
   * - ``power_up_long`` in mismatch
     - 62
     - 3,193
   * - ``brownout_short``
     - 32
     - 2,076
   * - ``collapse``
     - 8
     - 992
   * - ``sag``
     - 8
     - 848
   * - ``hold_1s``
     - 2
     - 598
   * - ``brownout``
     - 8
     - 332
   * - ``ramp_100ms``
     - 3
     - 263
   * - ``copy_step``
     - 8
     - 130
   * - ``copy_loop``
     - 8
     - 86
   * - ``divider_block``
     - 8
     - 44

The stopped ``timer_block`` and ``leakage`` runs took about 4,400 s more
(about 37 minutes of wall time on two simulations), and a first
``ramp_100ms`` run, before ``low_pct`` was added, 236 s. A whole
``make sweeps`` can take up to four hours more at that rate, because each of
the 16 DC-sweep runs may use signoff's 30 minutes.

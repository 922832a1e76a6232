Benches
=======

Every bench is a plain ngspice deck in ``benches/`` (``dip_timing`` is a
Python command that writes and runs its own decks). ``signoff`` runs each at
the corners of the specification; ``benches/measure.py`` takes the figures of
the macro benches from the waveform that each deck writes, and fails when an
event it needs is missing.

Common to the macro benches: the supply comes from an ideal source through
1 Ohm (the ripple bench adds 2 nH); RANGE is strapped through 1 kOhm, to the
source in the long range and to ground in the short range; RESET_N drives one
sg13g2_buf_4 input and 200 fF. Times that start at 1.08 V are taken from the
ideal source's waveform.

CPU time
--------

Single-thread wall time of one run at tt, read from the run folders of
``signoff run signoff/aitset.toml`` on 2026-12-25 (eight runs at a time on
eight cores). No macro bench reaches its stop time yet (see the design
failures), so for those the time is the time to the point where ngspice
stopped, and the full run will take longer.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Bench
     - Time at tt
     - What it runs, and where it stands
   * - ``power_up_long``
     - 17 s
     - 100 us ramp, long range, 45 ms. Stops at 15.0 ms.
   * - ``power_up_short``
     - 15 s
     - 100 us ramp, short range, 6 ms. Stops at 1.7 ms.
   * - ``ramp_slow_long``
     - 23 s
     - 10 ms ramp, long range, 60 ms, with a second macro for the rising
       threshold. Stops at 0.39 ms.
   * - ``ramp_slow_short``
     - 21 s
     - The same in the short range. Stops at 0.39 ms.
   * - ``brownout``
     - 9 s
     - Short-range power-up, 50 ms released, 1 V/ms fall to 0.5 V, rise at
       0.1 V/ms. Stops at 0.40 ms.
   * - ``dip_long``
     - 17 s
     - Long-range power-up, dip to 0.6 V for 20 us at 42 ms, 84 ms. Stops at
       15.0 ms.
   * - ``dip_short``
     - 14 s
     - Short-range power-up, dip at 5 ms. Stops at 1.7 ms.
   * - ``iq``
     - 17 s
     - Long-range power-up, supply current averaged over the 10 ms after the
       release. Stops at 15.0 ms.
   * - ``ripple``
     - 8 s
     - Short-range power-up, then 100 MHz ripple and 100 ns dips to 0.7 V at
       a 1 ns step. Stops at 0.39 ms, in the power-up.
   * - ``leakage``
     - 54 s (fast)
     - DC sweep of TNODE from 0.3 to 1 times VDD with the switch off, fast
       corner only. Runs through: 2.29 pA.
   * - ``dip_timing``
     - 7 s
     - Undisturbed long-range power-up, then five runs with one dip each. The
       base run stops at 0.08 ms.
   * - block benches
     - not timed
     - ``device_sweep``, ``divider_block``, ``bod_block``, ``timer_block``,
       ``schmitt_block``: run with ``signoff sim`` while designing; no row
       uses them, so ``signoff run`` does not run them.

The whole ``signoff run`` took 3 min 52 s of wall time and 25 min 54 s of CPU
on eight cores, most of it the 120 mismatch samples.

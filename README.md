# Aitset

Aitset is a power-on and brown-out reset macro for the 1.2 V core domain of
IHP SG13G2. It holds the active-low RESET_N for about 10 ms (RANGE high) or
1 ms (RANGE low) after VDD comes up, asserts it again on brown-outs and supply
dips, and stays released while digital logic shares its supply. Every device is
sg13_lv, and the macro is specified from 1.08 to 1.32 V and 0 to 70 C.

The delay comes from a cascaded current-mirror divider. A resistor and NMOS
diode make about 100 nA, three decade mirror stages divide it down to 100 pA,
and that current discharges a 1.7 pF MIM capacitor hanging from VDD until the
capacitor's lower plate (TNODE) crosses the low threshold of a Schmitt trigger.
In the short range the last stage runs 1:1, so the chain is tapped one stage
early.

The brown-out detector compares a rhigh fraction of VDD (28/37.5) with VH, a
held copy of its own reference VR. VR is a long PMOS diode near its
zero-temperature-coefficient point, biased by a resistorless reference, so
the threshold does not follow the resistor or the supply, and a slow sag
trips it where a fast fall does. While tripped, TRIP switches in 0.38 of a
divider segment for hysteresis. A power-loss flag catches a collapse too
deep for TRIP to rise and restarts the clear hold after it.

```
 VDD ──┬──────────────┬─────────────────────┬───────────────────────┐
       │              │                 cmim 1.7 pF                  │
       │              │                     │ TNODE                  │
   aitset_bias ─NB─► aitset_divider ─ICH──► ├──► aitset_schmitt ───► RESET_N
   R + NMOS diode    ÷10 ÷10 ÷10        aitset_timer   6T Schmitt,
   100 nA            100 pA or 1 nA     PMOS switch    qualifier, latch,
                     (RANGE)            across cmim    driver
                          │ NG3H              ▲ CLRN      ▲ CLR, GOOD
                          ▼                   │           │
                      aitset_bod ─────────────┴───────────┘
                      VDD/1.34 against a held reference, filter,
                      clear hold, power-loss flag
 VSS ──────────────────────────────────────────────────────────────────
```

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.2 V core supply, also the supply that is watched |
| VSS | ground | |
| RANGE | input | high selects the long range (10 ms), low the short range (1 ms); a static strap |
| RESET_N | output | low while in reset; drives one sg13g2_buf_4 input and 200 fF of wire |

## Results

The macro is drawn by `layout/aitset_por.py` as one cell, `aitset_por`,
250 um by 100 um (signoff reports 25,185 um2, against the plan's goal of
100 um by 100 um), clean in the kit's DRC and matching its schematic in LVS.

![The drawn macro](doc/aitset_por_layout.png)

Every figure below is from the drawn macro's extracted netlist (Magic's
extraction with its wiring capacitance, reduced by
`scripts/reduce_extracted.py`), from the `signoff run signoff/aitset.toml`
that `.ci/run` made on a fresh clone of commit 6e4c3ab on 2026-12-26, with
an empty HOME on 8 cores. Its verdict was SIGNOFF OPEN: the one row that
failed, `model_agreement`, is on the open list, `signoff/pending`, and the
planted fault was caught. `signoff run signoff/aitset_por.toml` in the same
run gave SIGNOFF PASS (DRC, LVS, `drawn_long_duration` of 9.69 to 19.82 ms
on Magic's whole extraction, and both layout faults caught). `.ci/run`
ended '169 passed, 0 failed' after 32 minutes. The spec check took
11,815 s of CPU, over the 9,000 s that a 2-core machine can afford, which
stays on the open list (the benches page has each bench's share). The CI
run of the next commit, 9b1c1fa, which changed only docs and a report
script, gave exactly the same figures, ended '169 passed, 0 failed' after
28 minutes, and took 10,626 s of CPU in the spec check. Nothing here is
signed off.

| Row | Limit | tt | slow | fast | Met |
|---|---|---|---|---|---|
| function_typical | 4 to 40 ms at tt | 15.25 ms | | | yes |
| long_duration | 4 to 40 ms | 15.25 ms | 19.77 ms | 9.65 ms | yes |
| long_duration_mismatch | 4 to 40 ms, 30 seeds at tt | 9.95 to 23.00 ms | | | yes |
| short_duration | 0.4 to 4 ms | 1.883 ms | 2.649 ms | 1.180 ms | yes |
| ramp_low_long | at most 10% | 2.06% | 0.93% | 3.00% | yes |
| ramp_low_short | at most 10% | 2.09% | 0.94% | 3.00% | yes |
| ramp_release_long | at least 0 ms after 1.08 V | 13.76 ms | 18.70 ms | 8.33 ms | yes |
| startup_fast_ramp | at least 0.9 | 1.009 | 1.012 | 1.007 | yes |
| startup_slow_ramp | at least 0.9 | 1.001 | 1.001 | 1.001 | yes |
| bod_threshold | 0.75 to 1.02 V | 0.872 V | 0.960 V | 0.807 V | yes |
| bod_threshold_mismatch | 0.75 to 1.02 V, 30 seeds at each corner | 0.847 to 0.891 V | 0.930 to 0.985 V | 0.783 to 0.821 V | yes |
| dip_assert_long | at most 20 us | 5.50 us | 11.2 us | 2.37 us | yes |
| dip_assert_short | at most 20 us | 5.50 us | 11.2 us | 2.34 us | yes |
| dip_duration_long | 4 to 40 ms | 15.21 ms | 19.65 ms | 9.65 ms | yes |
| dip_duration_short | 0.4 to 4 ms | 1.842 ms | 2.529 ms | 1.177 ms | yes |
| supply_rejection | at least 90% | 97.5% | 96.4% | 98.1% | yes |
| node_leakage | at most 10 pA at fast | | | 0.988 pA | yes |
| iq | at most 500 nA at tt | 234 nA | | | yes |
| model_agreement | at most 15% | | | | no: no model yet |
| iq_fast (stretch) | at most 1000 nA at fast | | | 992 nA | yes |
| long_longest, long_shortest (stretch) | at most 40 ms, at least 4 ms | | 19.77 ms | 9.65 ms | yes |
| step_agreement (own) | at most 2% at tt | 0.001% | | | yes |
| qualification_long (own) | at least 10 us | 42.2 us | 62.7 us | 26.7 us | yes |
| qualification_short (own) | at least 10 us | 42.2 us | 62.6 us | 26.8 us | yes |
| power_up_low_long (own) | at most 10% | 0.88% | 1.34% | 2.23% | yes |
| power_up_low_short (own) | at most 10% | 0.89% | 1.34% | 2.25% | yes |
| bod_threshold_short (own) | 0.75 to 1.02 V | 0.872 V | 0.960 V | 0.807 V | yes |
| hold_drift (own) | at most 5 mV | 1.1e-04 mV | 4.5e-05 mV | 1.4e-04 mV | yes |
| sag_threshold (own) | 0.75 to 1.02 V | 0.882 V | 0.970 V | 0.816 V | yes |
| sag_low (own) | at most 10% | 0.00% | 0.00% | 0.00% | yes |
| collapse_duration (own) | at least 0.4 ms | 1.842 ms | 2.529 ms | 1.177 ms | yes |
| ramp_100ms_low (own) | at most 10% | 2.26% | 1.30% | 2.99% | yes |
| copy_loop_margin (own) | at least 60 deg | 81.0 deg | 83.7 deg | 83.5 deg | yes |
| copy_step_overshoot (own) | at most 2 mV | 0 mV | 0 mV | 5e-05 mV | yes |
| copy_step_undershoot (own) | at most 2 mV | 1e-05 mV | 3.5e-04 mV | 5e-05 mV | yes |
| bod_startup_fast_ramp (own) | at least 0.9 | 1.000 | 1.000 | 1.000 | yes |
| bod_startup_slow_ramp (own) | at least 0.9 | 1.000 | 1.000 | 1.000 | yes |
| bod_hysteresis (own) | 20 to 30 mV | 26.2 mV | 27.5 mV | 22.6 mV | yes |
| bod_rising_threshold (own) | at most 1.035 V | 0.899 V | 0.987 V | 0.830 V | yes |
| bod_threshold_temperature (own) | 0.75 to 1.02 V at 0, 27 and 70 C | 0.872 to 0.875 V | 0.951 to 0.960 V | 0.781 to 0.807 V | yes |
| bod_rising_temperature (own) | at most 1.035 V at 0, 27 and 70 C | 0.899 to 0.901 V | 0.977 to 0.987 V | 0.805 to 0.830 V | yes |
| dip_timing_early (own) | at most 0.01 ms | 0 ms | 0.004 ms | 0 ms | yes |
| dip_timing_redo (own) | at least 0.4 ms | 1.842 ms | 2.530 ms | 1.177 ms | yes |

The lowest threshold over the temperature rows is at fast and 0 C, 0.781 V,
31 mV above the floor. Mismatch is run at the corners' own temperatures, so
no seed has been run there. On a 100 ms ramp at fast the release comes at
0.969 V, 8.4 ms before the supply reaches 1.08 V (`ramp_100ms` in the same
CI run). The layout moved the dip response most: the detector trips
5.5 us after a dip starts at tt and 11.2 us at slow, against 3.6 us and
7.4 us on the schematic (the CI run of d8336d2), because the comparator's
output and the filter carry the extracted wiring.

`make sweeps` ran the block benches and every macro bench but the step
check at eight crossings of the specification's ranges on the schematic
(commits 63b3426 to 340edab), and its part `extracted` repeated the
detector's and the power-up's macro benches there on the extracted netlist
of commit 6e4c3ab. The crossings page of the docs has the runs and what
they show.

![Long-range power-up at tt](doc/power_up_long_tt.png)

The plot is `make sim`'s run of `power_up_long` at tt on commit f38e64a
(schematic): the release comes 15.00 ms after the source passes 1.08 V, and
37.2 us after the trigger's output switched, which is the qualification
delay. The drawn macro releases 15.25 ms after 1.08 V in the CI run of
6e4c3ab, 42.2 us after the trigger's output.

## Use

| Command | What it does |
|---|---|
| `make layout` | draws the macro, `build/layout/aitset_por.gds` |
| `make extracted` | the layout, its extraction by `signoff extract` and the smaller netlist that the macro benches simulate, `build/extracted/aitset_por_reduced.spice` |
| `make sim` | the typical long-range power-up; prints its figures and writes `doc/power_up_long_tt.png` (VDD, TNODE and RESET_N) |
| `make test` | the unit tests, `make extracted`, the layout rules script, then `signoff run` on every configuration in `signoff/`, then the open items |
| `make sweeps` | the runs too long for CI: the block benches and every macro bench but the step check at the eight crossings of the ranges, a 1 s hold, a 100 ms ramp and the long-range mismatch at slow and fast; writes the page `doc/sweep_results.rst`, and the crossings page of the docs says what they show. `bash scripts/sweeps.sh extracted` repeats the detector's and the power-up's macro benches at the crossings on the extracted netlist and writes `doc/sweep_results_extracted.rst` |

The project needs ngspice, KLayout's Python module, Magic and netgen, the IHP
SG13G2 kit under `$PDK_ROOT`, Python 3 with pytest, NumPy, Matplotlib and
klayout (`requirements.txt`), and `signoff`, the sign-off command installed on
the design machines. `signoff` runs every bench at the
corners of `signoff/aitset.limits.toml` and holds each figure to its limit.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the list in `signoff/pending`.

## Layout of the project

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a file: the three mirror units, the five blocks, the detector's reference (`aitset_bodref`) and held copy (`aitset_bodhold`), and the top `aitset_por` |
| `benches/` | ngspice decks, `windowed.py` (forced time points for the macro decks), `measure.py` (the figures of the macro benches), `dip_timing.py`, `step_check.py`, and `copy_extracted.py` and `leakage_extracted.py` (the copy loop and the leakage inside the drawn macro, with `extracted.py`, which edits its netlist) |
| `layout/` | `aitset_por.py`, the KLayout script that draws the macro |
| `signoff/` | the configurations (the macro's rows, and the drawn macro's DRC, LVS and extracted power-up), the locked limits and the open items |
| `sweeps/` | the configuration of `make sweeps`: the CI configuration with the crossing corners and the sweeps' own benches |
| `scripts/` | `make test` and `make sweeps`, the layout rules (`layout_rules.py`), the netlist reduction (`reduce_extracted.py`), the CPU table and the plots |
| `tests/` | pytest for the measurement code, the forced-point runner, the layout rules and the netlist reduction, with inputs in `tests/cases/`; planted faults in `tests/faults/` |
| `doc/` | layout, design review, design failures, benches and their CPU time, the crossing runs |

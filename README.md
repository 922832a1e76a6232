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

Schematic figures, from the `signoff run signoff/aitset.toml` that `.ci/run`
made on a fresh clone of commit d8336d2 on 2026-12-26, with an empty HOME on
8 cores. Its verdict was SIGNOFF OPEN: the one row that failed,
`model_agreement`, is on the open list, `signoff/pending`, and the planted
fault was caught. `.ci/run` ended '114 passed, 0 failed' after 16 minutes,
and the spec check took 6,715 s of CPU (the benches page has each bench's
share). Nothing here is signed off, and nothing is from an extracted layout,
because there is no layout yet.

| Row | Limit | tt | slow | fast | Met |
|---|---|---|---|---|---|
| function_typical | 4 to 40 ms at tt | 15.00 ms | | | yes |
| long_duration | 4 to 40 ms | 15.00 ms | 19.36 ms | 9.48 ms | yes |
| long_duration_mismatch | 4 to 40 ms, 30 seeds at tt | 11.05 to 21.57 ms | | | yes |
| short_duration | 0.4 to 4 ms | 1.831 ms | 2.545 ms | 1.144 ms | yes |
| ramp_low_long | at most 10% | 1.89% | 0.85% | 2.77% | yes |
| ramp_low_short | at most 10% | 1.91% | 0.86% | 2.77% | yes |
| ramp_release_long | at least 0 ms after 1.08 V | 13.61 ms | 18.35 ms | 8.22 ms | yes |
| startup_fast_ramp | at least 0.9 | 1.000 | 1.000 | 1.000 | yes |
| startup_slow_ramp | at least 0.9 | 1.001 | 1.001 | 1.001 | yes |
| bod_threshold | 0.75 to 1.02 V | 0.877 V | 0.964 V | 0.812 V | yes |
| bod_threshold_mismatch | 0.75 to 1.02 V, 30 seeds at each corner | 0.856 to 0.902 V | 0.939 to 0.991 V | 0.798 to 0.835 V | yes |
| dip_assert_long | at most 20 us | 3.60 us | 7.41 us | 1.59 us | yes |
| dip_assert_short | at most 20 us | 3.60 us | 6.90 us | 1.59 us | yes |
| dip_duration_long | 4 to 40 ms | 14.96 ms | 19.23 ms | 9.48 ms | yes |
| dip_duration_short | 0.4 to 4 ms | 1.791 ms | 2.427 ms | 1.142 ms | yes |
| supply_rejection | at least 90% | 97.3% | 96.3% | 95.1% | yes |
| node_leakage | at most 10 pA at fast | | | 1.20 pA | yes |
| iq | at most 500 nA at tt | 234 nA | | | yes |
| model_agreement | at most 15% | | | | no: no model yet |
| iq_fast (stretch) | at most 1000 nA at fast | | | 994 nA | yes |
| long_longest, long_shortest (stretch) | at most 40 ms, at least 4 ms | | 19.36 ms | 9.48 ms | yes |
| step_agreement (own) | at most 2% at tt | 0.004% | | | yes |
| qualification_long (own) | at least 10 us | 37.2 us | 55.3 us | 23.4 us | yes |
| qualification_short (own) | at least 10 us | 37.1 us | 55.3 us | 23.3 us | yes |
| power_up_low_long (own) | at most 10% | 0.81% | 1.10% | 2.08% | yes |
| power_up_low_short (own) | at most 10% | 0.81% | 1.10% | 2.08% | yes |
| bod_threshold_short (own) | 0.75 to 1.02 V | 0.877 V | 0.964 V | 0.812 V | yes |
| hold_drift (own) | at most 5 mV | 3.5e-04 mV | 2.3e-05 mV | 8.2e-04 mV | yes |
| sag_threshold (own) | 0.75 to 1.02 V | 0.884 V | 0.971 V | 0.819 V | yes |
| sag_low (own) | at most 10% | 9e-06% | 6e-07% | 3e-04% | yes |
| collapse_duration (own) | at least 0.4 ms | 1.791 ms | 2.425 ms | 1.142 ms | yes |
| ramp_100ms_low (own) | at most 10% | 2.08% | 1.30% | 2.77% | yes |
| copy_loop_margin (own) | at least 60 deg | 79.6 deg | 82.6 deg | 82.5 deg | yes |
| copy_step_overshoot (own) | at most 2 mV | 0 mV | 0 mV | 0.0001 mV | yes |
| copy_step_undershoot (own) | at most 2 mV | 0.0001 mV | 0.0002 mV | 0.0001 mV | yes |
| bod_startup_fast_ramp (own) | at least 0.9 | 1.000 | 1.000 | 1.000 | yes |
| bod_startup_slow_ramp (own) | at least 0.9 | 1.000 | 1.000 | 1.000 | yes |
| bod_hysteresis (own) | 20 to 30 mV | 25.5 mV | 27.0 mV | 22.7 mV | yes |
| bod_rising_threshold (own) | at most 1.035 V | 0.902 V | 0.991 V | 0.835 V | yes |
| bod_threshold_temperature (own) | 0.75 to 1.02 V at 0, 27 and 70 C | 0.877 to 0.880 V | 0.956 to 0.964 V | 0.785 to 0.812 V | yes |
| bod_rising_temperature (own) | at most 1.035 V at 0, 27 and 70 C | 0.902 to 0.905 V | 0.981 to 0.991 V | 0.808 to 0.835 V | yes |
| dip_timing_early (own) | at most 0.01 ms | 0 ms | 0 ms | 0 ms | yes |
| dip_timing_redo (own) | at least 0.4 ms | 1.791 ms | 2.426 ms | 1.142 ms | yes |

The lowest threshold over the temperature rows is at fast and 0 C, 0.785 V,
35 mV above the floor. Mismatch is run at the corners' own temperatures, so
no seed has been run there. On a 100 ms ramp at fast the release comes at
0.972 V, before the supply reaches 1.08 V (`ramp_100ms` in the same CI run).
`make sweeps` ran the block benches and every macro bench but the step
check at eight crossings of the specification's ranges on the same circuit
(schematic, commits 63b3426 to 340edab): every row judged there is met,
with the lowest threshold 0.782 V (ff, 1.32 V, wcs resistors, run at 0 C);
the crossings page of the docs has the runs and what they show.

The copy loop's three rows have run on the drawn macro's extracted netlist
since commit bb651d0 (the benches page says how the loop is broken there).
`signoff sim signoff/aitset.toml copy_loop --corner tt,slow,fast --samples 0 -j 2`,
and the same for `copy_step`, gave the figures below on that commit, outside
CI. The schematic column is `copy_loop_block` and `copy_step_block`, the
leaf-schematic decks, at tt on the same commit.

| Row | Limit | tt | slow | fast | tt, schematic | Met |
|---|---|---|---|---|---|---|
| copy_loop_margin (own) | at least 60 deg | 81.0 deg | 83.7 deg | 83.5 deg | 80.0 deg | yes |
| copy_step_overshoot (own) | at most 2 mV | 0.00001 mV | 0.00001 mV | 0.00005 mV | 0.0008 mV | yes |
| copy_step_undershoot (own) | at most 2 mV | 0.00002 mV | 0.00036 mV | 0.00005 mV | 0.0002 mV | yes |

The loop crosses over at 8.2 kHz at tt on the drawn macro (4.2 kHz at slow,
11.3 kHz at fast), against 8.3 kHz on the schematic. The held gate sits
0.77 mV below VR at tt (1.37 mV at slow, 0.35 mV at fast), against 0.08 mV
on the schematic. No row holds that copy error, and the threshold rows,
which run on the extracted macro, include it. The two benches took 217 s
and 290 s of CPU over the three corners (`/usr/bin/time`).

The leakage row has run on the drawn macro's extracted netlist since commit
20e1414, with TNODE and the stage-3 output unit's drain brought out onto
ports of an edited copy (the benches page says how).
`signoff sim signoff/aitset.toml leakage --corner tt,slow,fast --samples 0 -j 2`
gave the figures below on that commit, outside CI. The row is stated at
fast alone, and tt and slow are shown for reference. The schematic column
is `leakage_block`, the leaf-schematic deck, at fast on the same commit.

| Row | Limit | tt | slow | fast | fast, schematic | Met |
|---|---|---|---|---|---|---|
| node_leakage | at most 10 pA at fast | 0.041 pA | 0.258 pA | 0.988 pA | 1.199 pA | yes |

At tt and fast the largest reading comes at the bottom of the steps,
0.3 VDD, where the clear switch's off-current flows into TNODE. At slow it
comes at 0.43 VDD, just before the trigger fires. The drawn macro reads 18%
less than the schematic at fast because the extraction marks every
transistor as drawn (`pre_layout=0`), which shortens the model's gate
overlap by about 9 nm and with it the overlap tunnelling into TNODE. The
schematic deck with that flag on every transistor, run by hand at fast,
read 0.979 pA. With TNODE at VDD the output unit carries 199.9 pA at fast
(102.2 pA at tt, 56.4 pA at slow). The bench took 350 s of CPU over the
three corners (`/usr/bin/time` gave 364 s for the whole command), against
11 s for the schematic deck at fast.

![Long-range power-up at tt](doc/power_up_long_tt.png)

The plot is `make sim`'s run of `power_up_long` at tt on commit f38e64a
(schematic): the release comes 15.00 ms after the source passes 1.08 V, and
37.2 us after the trigger's output switched, which is the qualification
delay. The CI run of d8336d2 gave the same duration to 0.01 ms.

## Use

| Command | What it does |
|---|---|
| `make layout` | draws the macro, `build/layout/aitset_por.gds` |
| `make extracted` | the layout, its extraction by `signoff extract` and the smaller netlist that the macro benches simulate, `build/extracted/aitset_por_reduced.spice` |
| `make sim` | the typical long-range power-up; prints its figures and writes `doc/power_up_long_tt.png` (VDD, TNODE and RESET_N) |
| `make test` | the unit tests, `make extracted`, the layout rules script, then `signoff run` on every configuration in `signoff/`, then the open items |
| `make sweeps` | the runs too long for CI: the block benches and every macro bench but the step check at the eight crossings of the ranges, a 1 s hold, a 100 ms ramp and the long-range mismatch at slow and fast; writes the page `doc/sweep_results.rst`, and the crossings page of the docs says what they show |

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

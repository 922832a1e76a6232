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
                      held reference, sense PMOS, filter, clear hold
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
made on a fresh clone of commit 780c4c9 on 2026-12-26, with an empty HOME on
8 cores. Its verdict was SIGNOFF OPEN: everything that failed is on the open
list, `signoff/pending`, and the planted fault was caught. `.ci/run` ended
'77 passed, 0 failed' after 28 minutes 51 seconds, against the 30 it aims at
(the CPU time of each bench is on the benches page). The CI run of ce245ba,
after review mends that changed no figure, gave the same figures and took
29 minutes 43 seconds, so the aim is met with well under a minute to spare.
Nothing here is signed off, and nothing is from an extracted layout, because
there is no layout yet.

| Row | Limit | tt | slow | fast | Met |
|---|---|---|---|---|---|
| function_typical | 4 to 40 ms at tt | 14.93 ms | | | yes |
| long_duration | 4 to 40 ms | 14.93 ms | 19.23 ms | 9.44 ms | yes |
| long_duration_mismatch | 4 to 40 ms, 30 seeds at tt | 10.81 to 20.16 ms | | | yes |
| short_duration | 0.4 to 4 ms | 1.761 ms | 2.422 ms | 1.098 ms | yes |
| ramp_low_long | at most 10% | 1.90% | 0.85% | 2.77% | yes |
| ramp_low_short | at most 10% | 1.91% | 0.86% | 2.78% | yes |
| ramp_release_long | at least 0 ms after 1.08 V | 13.08 ms | 17.58 ms | 7.75 ms | yes |
| startup_fast_ramp | at least 0.9 | 1.000 | 1.000 | 1.000 | yes |
| startup_slow_ramp | at least 0.9 | 1.001 | 1.001 | 1.001 | yes |
| bod_threshold | 0.75 to 1.02 V | 0.876 V | 0.915 V | 0.824 V | yes |
| bod_threshold_mismatch | 0.75 to 1.02 V, 30 seeds at each corner | 0.803 to 0.922 V | 0.846 to 0.960 V | 0.749 to 0.864 V | no: one seed at fast reads 0.749 V |
| dip_assert_long | at most 20 us | 2.19 us | 5.73 us | 0.63 us | yes |
| dip_assert_short | at most 20 us | 2.20 us | 5.76 us | 0.63 us | yes |
| dip_duration_long | 4 to 40 ms | 14.96 ms | 19.26 ms | 9.46 ms | yes |
| dip_duration_short | 0.4 to 4 ms | 1.794 ms | 2.442 ms | 1.125 ms | yes |
| supply_rejection | at least 90% | 97.3% | 96.5% | 98.1% | yes |
| node_leakage | at most 10 pA at fast | | | 2.29 pA | yes |
| iq | at most 500 nA at tt | 136 nA | | | yes |
| model_agreement | at most 15% | | | | no: no model yet |
| iq_fast (stretch) | at most 1000 nA at fast | | | 718 nA | yes |
| long_longest, long_shortest (stretch) | at most 40 ms, at least 4 ms | | 19.23 ms | 9.44 ms | yes |
| step_agreement (own) | at most 2% at tt | 0.0013% | | | yes |
| qualification_long (own) | at least 10 us | 37.2 us | 55.3 us | 23.4 us | yes |
| qualification_short (own) | at least 10 us | 37.2 us | 55.3 us | 23.4 us | yes |
| power_up_low_long (own) | at most 10% | 0.78% | 1.08% | 2.08% | yes |
| power_up_low_short (own) | at most 10% | 0.81% | 1.08% | 2.07% | yes |
| bod_threshold_short (own) | 0.75 to 1.02 V | 0.876 V | 0.915 V | 0.824 V | yes |
| hold_drift (own) | at most 5 mV | 2.3e-05 mV | 5.9e-05 mV | 6.2e-06 mV | yes |
| dip_timing_early (own) | at most 0.01 ms | 0 ms | 4.8e-05 ms | 0 ms | yes |
| dip_timing_redo (own) | at least 0.4 ms | 1.794 ms | 2.442 ms | 1.125 ms | yes |

![Long-range power-up at tt](doc/power_up_long_tt.png)

The plot is `make sim`'s run of `power_up_long` at tt on commit 780c4c9: the
release comes 14.93 ms after the source passes 1.08 V, and 37.2 us after the
trigger's output switched, which is the qualification delay.

## Use

| Command | What it does |
|---|---|
| `make sim` | the typical long-range power-up; prints its figures and writes `doc/power_up_long_tt.png` (VDD, TNODE and RESET_N) |
| `make test` | the unit tests, then `signoff run` on every configuration in `signoff/`, then the open items |
| `make sweeps` | the runs too long for CI: block and macro benches at the crossings of the ranges, a 1 s hold, a 100 ms ramp and the long-range mismatch at slow and fast, with their table in `build/sweeps/results.md` (see the crossings page of the docs) |

The project needs ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with
pytest, NumPy and Matplotlib (`requirements.txt`), and `signoff`, the sign-off
command installed on the design machines. `signoff` runs every bench at the
corners of `signoff/aitset.limits.toml` and holds each figure to its limit.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the list in `signoff/pending`.

## Layout of the project

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a file: the three mirror units, the five blocks and the top `aitset_por` |
| `benches/` | ngspice decks, `windowed.py` (forced time points for the macro decks), `measure.py` (the figures of the macro benches), `dip_timing.py` and `step_check.py` |
| `signoff/` | the configuration, the locked limits and the open items |
| `sweeps/` | the configuration of `make sweeps`: the CI configuration with the crossing corners and the sweeps' own benches |
| `tests/` | pytest for the measurement code and the forced-point runner, with inputs in `tests/cases/`; planted faults in `tests/faults/` |
| `doc/` | design review, design failures, benches and their CPU time, the crossing runs |

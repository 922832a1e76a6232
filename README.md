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

Schematic figures, from `signoff run signoff/aitset.toml` on 2026-12-25
(verdict SIGNOFF OPEN: all that failed is on the open list). Nothing here is
signed off. Every macro bench runs, but the whole-macro transient still stops
with "timestep too small" before its figure, at the ramp, the end of the clear
or the trigger's switching (see `doc/failures.rst`); only the leakage row,
a DC sweep, has a figure yet.

| Row | Limit | Worst value | Corner | Met |
|---|---|---|---|---|
| function_typical | long range at tt, 4 to 40 ms | not measured | tt | no: the transient stops at 15.0 ms |
| long_duration | 4 to 40 ms, every corner | not measured | all | no: stops |
| long_duration_mismatch | 4 to 40 ms, 30 seeds | not measured | tt | no: stops |
| short_duration | 0.4 to 4 ms | not measured | all | no: stops |
| ramp_low_long, ramp_low_short | at most 10% | not measured | all | no: stops |
| ramp_release_long | at least 0 ms | not measured | all | no: stops |
| startup_fast_ramp, startup_slow_ramp | at least 0.9 | not measured | all | no: stops |
| bod_threshold | 0.75 to 1.02 V | not measured | all | no: stops |
| bod_threshold_mismatch | 0.75 to 1.02 V, 30 seeds | not measured | all | no: stops |
| dip_assert_long, dip_assert_short | at most 20 us | not measured | all | no: stops |
| dip_duration_long | 4 to 40 ms | not measured | all | no: stops |
| dip_duration_short | 0.4 to 4 ms | not measured | all | no: stops |
| supply_rejection | at least 90% | not measured | all | no: stops |
| node_leakage | at most 10 pA | 2.29 pA | fast | yes |
| iq | at most 500 nA | not measured | tt | no: stops |
| model_agreement | at most 15% | not built | all | no: no model yet |
| iq_fast (stretch) | at most 1000 nA | not measured | fast | no: stops |
| long_longest, long_shortest (stretch) | at most 40 ms, at least 4 ms | not measured | all | no: stops |
| dip_timing_early (own) | at most 0.1 ms | not measured | all | no: stops |
| dip_timing_redo (own) | at least 4 ms | not measured | all | no: stops |

## Use

| Command | What it does |
|---|---|
| `make sim` | the typical long-range power-up; prints its figures and writes `doc/power_up_long_tt.png` (VDD, TNODE and RESET_N) |
| `make test` | the unit tests, then `signoff run` on every configuration in `signoff/`, then the open items |
| `make sweeps` | the runs too long for CI; not written yet, it prints what it will hold (see `signoff/pending`) |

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
| `tests/` | pytest for the measurement code and the forced-point runner, with inputs in `tests/cases/`; planted faults in `tests/faults/` |
| `doc/` | design review, design failures, benches and their CPU time |

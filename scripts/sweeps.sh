#!/usr/bin/env bash
# make sweeps: the runs too long for CI. Not written yet; this says what they
# will hold, and fails so that nobody takes it for a run.
cat <<'TEXT'
make sweeps will run, outside CI:
- each block's shortest bench at the crossings: slow and cold, fast and hot
  at 1.08 V, sf and fs, passives against transistors;
- the 1 s hold of the detector at slow and fast;
- the long-range duration in mismatch at slow and fast;
- the detector swept from 0 to 70 C at ss, tt and ff;
- the detector's and the trigger's block benches (bod_block.sp and
  schmitt_block.sp), until they are cut to runs that fit CI.
None of these is written yet (signoff/pending: crossings,
bod_temperature_sweep, bod_block_bench and schmitt_block_bench).
TEXT
exit 1

#!/usr/bin/env bash
# make sweeps: the runs too long for CI, at the crossings and the CI corners.
# Give part names (ramp hold blocks macro edge mismatch sweeps) to run some of
# them, or "table" to rewrite doc/sweep_results.rst from the runs already in
# build/sweeps.
set -u
cd "$(dirname "$0")/.."
CONFIG=sweeps/crossings.toml
OUT=build/sweeps
# Two simulations at a time, because the machine is shared with CI runs.
JOBS=${SWEEP_JOBS:-2}
CROSSINGS=ss_cold_bcs,ff_hot_wcs,ss_hot_high,ff_cold_low,sf_cold_low,sf_hot_high,fs_cold_low,fs_hot_high
BLOCK_BENCHES="divider_block copy_loop copy_step"
SWEEP_BENCHES="leakage timer_block"
# every macro bench of CI but the step check, which holds the simulator's
# step at tt
MACRO_BENCHES="brownout brownout_short sag collapse power_up_long power_up_short ramp_slow_long ramp_slow_short hold dip_long dip_short dip_timing iq ripple"

parts=("$@")
[ ${#parts[@]} -eq 0 ] && parts=(ramp hold blocks macro edge mismatch sweeps)
mkdir -p "$OUT"

# one signoff sim, its output and its CPU kept under the run's name
run() {
    local name=$1
    shift
    echo "$name: signoff sim $CONFIG $* -j $JOBS --out $OUT/$name"
    git rev-parse HEAD > "$OUT/$name.commit"
    echo "signoff sim $CONFIG $* -j $JOBS --out $OUT/$name" > "$OUT/$name.command"
    /usr/bin/time -f "%e %U %S" -o "$OUT/$name.time" \
        signoff sim "$CONFIG" "$@" -j "$JOBS" --out "$OUT/$name" > "$OUT/$name.log" 2>&1
    grep -v '^row \|^Not a sign-off' "$OUT/$name.log"
}

for part in "${parts[@]}"; do
    case "$part" in
        blocks | macro | sweeps)
            case "$part" in
                blocks) benches=$BLOCK_BENCHES ;;
                macro) benches=$MACRO_BENCHES ;;
                sweeps) benches=$SWEEP_BENCHES ;;
            esac
            for bench in $benches; do
                run "$bench" "$bench" --corner "$CROSSINGS" --samples 0
            done ;;
        hold) run hold_1s hold_1s --corner slow,fast --samples 0 ;;
        edge) run dip_edge dip_edge --corner "tt,slow,fast,$CROSSINGS" --samples 0 ;;
        ramp) run ramp_100ms ramp_100ms --corner tt,slow,fast --samples 0 ;;
        mismatch) run power_up_long_mismatch power_up_long --corner slow,fast --samples 30 ;;
        table) ;;
        *) echo "sweeps.sh: no part named $part (ramp, hold, blocks, macro, edge, mismatch, sweeps, table)"; exit 2 ;;
    esac
done

# the page Sweep results is generated, and committed with this script
python3 scripts/sweep_results.py "$OUT" > doc/sweep_results.rst
status=$?
cat doc/sweep_results.rst
exit $status

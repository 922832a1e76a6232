#!/usr/bin/env bash
# make sweeps: the runs too long for CI, at the crossings and the CI corners.
# Give part names (ramp hold blocks macro edge mismatch sweeps) to run some of
# them, or "table" to rewrite doc/sweep_results.rst from the runs already in
# build/sweeps. The part "extracted", given alone, runs the detector's and the
# power-up's macro benches at the crossings into build/sweeps_extracted and
# writes doc/sweep_results_extracted.rst, leaving the page Sweep results as it
# is: the macro benches take the drawn macro's extracted netlist (make
# extracted first), where the page Sweep results holds the schematic's runs.
set -u
cd "$(dirname "$0")/.."
CONFIG=sweeps/crossings.toml
OUT=build/sweeps
PAGE=doc/sweep_results.rst
# Two simulations at a time, because the machine is shared with CI runs.
JOBS=${SWEEP_JOBS:-2}
CROSSINGS=ss_cold_bcs,ff_hot_wcs,ss_hot_high,ff_cold_low,sf_cold_low,sf_hot_high,fs_cold_low,fs_hot_high
BLOCK_BENCHES="divider_block copy_loop copy_step"
SWEEP_BENCHES="leakage timer_block"
# every macro bench of CI but the step check, which holds the simulator's
# step at tt
MACRO_BENCHES="brownout brownout_short sag collapse power_up_long power_up_short ramp_slow_long ramp_slow_short hold dip_long dip_short dip_timing iq ripple"
EXTRACTED_BENCHES="brownout brownout_short sag collapse power_up_long"

parts=("$@")
[ ${#parts[@]} -eq 0 ] && parts=(ramp hold blocks macro edge mismatch sweeps)
PAGE_RUNS=()
if [ "${parts[*]}" = extracted ]; then
    OUT=build/sweeps_extracted
    PAGE=doc/sweep_results_extracted.rst
    PAGE_RUNS=($EXTRACTED_BENCHES)
    [ -f build/extracted/aitset_por_reduced.spice ] || { echo "sweeps.sh: no extracted netlist, run make extracted"; exit 2; }
elif [[ " ${parts[*]} " == *" extracted "* ]]; then
    echo "sweeps.sh: the part extracted runs alone"
    exit 2
fi
mkdir -p "$OUT"

# one signoff sim, its output and its CPU kept under the run's name
run() {
    local name=$1
    shift
    echo "$name: signoff sim $CONFIG $* -j $JOBS --out $OUT/$name"
    git rev-parse HEAD > "$OUT/$name.commit"
    echo "signoff sim $CONFIG $* -j $JOBS --out $OUT/$name" > "$OUT/$name.command"
    python3 scripts/sweep_results.py --netlist "$1" > "$OUT/$name.netlist" || exit 2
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
        extracted)
            for bench in $EXTRACTED_BENCHES; do
                run "$bench" "$bench" --corner "$CROSSINGS" --samples 0
            done ;;
        table) ;;
        *) echo "sweeps.sh: no part named $part (ramp, hold, blocks, macro, edge, mismatch, sweeps, table, or extracted alone)"; exit 2 ;;
    esac
done

# the page is generated, and committed with this script
python3 scripts/sweep_results.py "$OUT" "${PAGE_RUNS[@]}" > "$PAGE"
status=$?
cat "$PAGE"
exit $status

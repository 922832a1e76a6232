#!/usr/bin/env bash
# make test: unit tests, then a whole signoff run on every configuration.
set -u
cd "$(dirname "$0")/.."
mkdir -p build
passed=0
failed=0

python3 -m pytest -q tests 2>&1 | tee build/pytest.log
summary=$(tail -n 1 build/pytest.log)
tests_passed=$(grep -o '[0-9]* passed' <<<"$summary" | grep -o '[0-9]*' || true)
tests_failed=$(grep -o '[0-9]* \(failed\|error\|errors\)' <<<"$summary" | grep -o '[0-9]*' | paste -sd+ | bc 2>/dev/null || true)
if [ -z "$tests_passed" ] && [ -z "$tests_failed" ]; then
    echo "pytest printed no summary"
    failed=$((failed + 1))
fi
passed=$((passed + ${tests_passed:-0}))
failed=$((failed + ${tests_failed:-0}))

# the drawn macro and its extraction, which the configurations read
if make extracted 2>&1 | tee build/layout.log; [ "${PIPESTATUS[0]}" -eq 0 ]; then
    passed=$((passed + 1))
else
    echo "make extracted failed"
    failed=$((failed + 1))
fi

# LU.b and the wide-metal spacing rules, measured by the project's own script
if python3 scripts/layout_rules.py build/layout/aitset_por.gds aitset_por 2>&1 | tee build/layout_rules.log; \
        [ "${PIPESTATUS[0]}" -eq 0 ]; then
    passed=$((passed + 1))
else
    echo "layout_rules.py found violations or could not read the layout"
    failed=$((failed + 1))
fi

for config in signoff/*.toml; do
    case "$config" in *.limits.toml) continue ;; esac
    name=$(basename "$config" .toml)
    signoff run "$config" 2>&1 | tee "build/signoff-$name.log"
    verdict=$(tail -n 1 "build/signoff-$name.log")
    case "$verdict" in
        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) passed=$((passed + 1)) ;;
        *) echo "$config: $verdict"; failed=$((failed + 1)) ;;
    esac
done

echo
echo "Open items (signoff/pending):"
cat signoff/pending
echo
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]

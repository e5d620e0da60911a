#!/usr/bin/env bash
# Runs signoff on every configuration in signoff/ and prints the open items.
set -u
cd "$(dirname "$0")/.."

passed=0
failed=0
for config in signoff/*.toml; do
    case "$config" in *.limits.toml) continue ;; esac
    log="build/signoff-$(basename "$config" .toml).log"
    mkdir -p build
    signoff run "$config" 2>&1 | tee "$log"
    verdict=$(tail -n 1 "$log")
    case "$verdict" in
        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) passed=$((passed + 1)) ;;
        *) failed=$((failed + 1)) ;;
    esac
done

echo
echo "Open items (signoff/pending):"
grep -v '^\s*\(#\|$\)' signoff/pending || echo "none"
echo
echo "configurations: $passed passed, $failed failed"
[ "$failed" -eq 0 ]

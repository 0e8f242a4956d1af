#!/usr/bin/env bash
# Run sign-off and accept only PASS or OPEN
set -uo pipefail
config=${1:-signoff/lane.toml}
mkdir -p build
log=build/signoff_run.log

echo "Open items (signoff/pending):"
sed 's/^/  /' signoff/pending

echo "Running signoff run $config"
signoff run "$config" 2>&1 | tee "$log"
status=${PIPESTATUS[0]}
verdict=$(grep -v '^[[:space:]]*$' "$log" | tail -n 1)

case "$verdict" in
  "SIGNOFF PASS"*|"SIGNOFF OPEN"*) echo "Sign-off verdict: $verdict (exit $status)"; exit 0 ;;
  *) echo "Sign-off verdict: ${verdict:-none} (exit $status)"; exit 1 ;;
esac

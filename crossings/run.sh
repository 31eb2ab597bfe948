#!/usr/bin/env bash
# Each block's shortest bench once at every crossing corner; results go to build/crossings/.
set -u
cd "$(dirname "$0")/.."
mkdir -p build/crossings
status=0
for bench in ${BENCHES:-hold pfd divider dcc vco spur ilfd settle cycles}; do
  for corner in slow_cold fast_hot slow_passives_low fast_passives_high fast_high_supply_hot; do
    log=build/crossings/$bench.$corner.log
    echo "== $bench at $corner"
    signoff sim crossings/escort.toml "$bench" --corner "$corner" --samples 0 >"$log" 2>&1 || status=1
    grep -E '^row ' "$log" || { echo "no row printed, see $log"; status=1; }
  done
done
exit $status

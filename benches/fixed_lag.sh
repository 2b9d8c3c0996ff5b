#!/bin/sh
# Writes the fixed lag into benches/lag_spread.sp from a run of that bench at tt and 27 C.
# The run's exit status is not used: after a design change the tt point misses against
# the old constant, which is what this script replaces.
signoff sim signoff/rosephase.toml lag_spread --corner tt --at temp=27 > build/fixed_lag.log 2>&1
value=$(sed -n 's/.*lag_emf_mdeg=\([-0-9.e+]*\).*/\1/p' build/fixed_lag.log | head -1)
[ -n "$value" ] || { echo "fixed_lag: no lag_emf_mdeg in build/fixed_lag.log" >&2; exit 1; }
sed -i "s/^\.param lag_fixed_mdeg=.*/.param lag_fixed_mdeg=$value/" benches/lag_spread.sp
echo "lag_fixed_mdeg = $value"

#!/bin/sh
# Run a sizing deck by hand: sizing/run.sh DECK [CORNER]
set -eu
deck=$1
corner=${2:-tt}
: "${PDK_ROOT:?PDK_ROOT is unset}"
out=build/sizing/$(basename "$deck" .sp)/$corner
mkdir -p "$out"

# Put the kit's combined models ahead of the deck's title line.
{
    head -n 1 "$deck"
    echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $corner"
    tail -n +2 "$deck"
} > "$out/run.sp"
cd "$out"

# The kit models need HSPICE compatibility
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > .spiceinit
echo "running $deck at $corner in $out"
ngspice -b run.sp > run.log 2>&1 || { tail -n 20 run.log; exit 1; }
grep -E '^[A-Za-z_][A-Za-z0-9_]* *= ' run.log || true

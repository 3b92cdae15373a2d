#!/bin/sh
# Run from the folder that holds slice.mag (build/layout).
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
tech=$PDK_ROOT/sky130A/libs.tech

# DRC AND EXTRACTION
# Capacitance only, and none of it is written for the match.
magic -dnull -noconsole -rcfile "$tech/magic/sky130A.magicrc" > magic_check.log 2>&1 <<'EOF'
load slice
select top cell
drc style drc(full)
drc euclidean on
drc check
drc catchup
puts "DRC count: [drc list count total]"
foreach {reason boxes} [drc listall why] { puts "DRC [llength $boxes] $reason" }
gds write slice.gds
extract style ngspice()
extract no all
extract do local
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh infinite
ext2spice -o slice_extracted.spice
quit -noprompt
EOF
drc=$(sed -n 's/^DRC count: //p' magic_check.log)
echo "Magic DRC errors: ${drc:-unknown}"
grep '^DRC [0-9]' magic_check.log || true
[ "$drc" = 0 ] || exit 1

# The kit's KLayout deck is run too, because sign-off judges the GDS with both.
klayout -b -r "$tech/klayout/drc/sky130A_mr.drc" -rd input=slice.gds -rd top_cell=slice \
    -rd report=klayout_drc.xml -rd feol=true -rd beol=true -rd offgrid=true -rd thr=1 > klayout_drc.log 2>&1
items=$(grep -c '<item>' klayout_drc.xml || true)
echo "KLayout DRC errors: $items"
[ "$items" = 0 ] || exit 1

# REFERENCE
# netgen reads a $ comment as parameters.
cat "$root/cells/sampler.spice" "$root/cells/amp.spice" "$root/cells/latch.spice" "$root/cells/slice.spice" |
    sed 's/[[:space:]]*\$.*//' > slice_reference.spice

# LVS
# Edge dummies have drain, gate and source on one rail and are dropped, as sign-off does.
awk '!(/^X/ && $2 == $3 && $3 == $4)' slice_extracted.spice > slice_layout.spice
netgen -batch lvs "slice_layout.spice slice" "slice_reference.spice slice" \
    "$tech/netgen/sky130A_setup.tcl" lvs.out > netgen.log 2>&1
if grep -q 'Circuits match uniquely' lvs.out && ! grep -q 'Property errors were found' lvs.out; then
    echo "LVS: netlists match"
else
    echo "LVS: mismatch, see $(pwd)/lvs.out"
    exit 1
fi

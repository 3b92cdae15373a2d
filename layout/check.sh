#!/bin/sh
# Run from the folder that holds the drawn cells (build/layout): checks the slice, the sampler and the
# gate driver.
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
tech=$PDK_ROOT/sky130A/libs.tech

check() {
    cell=$1
    shift
    # DRC AND EXTRACTION
    # Capacitance only, and none of it is written for the match.
    magic -dnull -noconsole -rcfile "$tech/magic/sky130A.magicrc" > "magic_check_$cell.log" 2>&1 <<EOT
load $cell
select top cell
drc style drc(full)
drc euclidean on
drc check
drc catchup
puts "DRC count: [drc list count total]"
foreach {reason boxes} [drc listall why] { puts "DRC [llength \$boxes] \$reason" }
gds write $cell.gds
extract style ngspice()
extract no all
extract do local
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh infinite
ext2spice -o ${cell}_extracted.spice
quit -noprompt
EOT
    drc=$(sed -n 's/^DRC count: //p' "magic_check_$cell.log")
    echo "$cell: Magic DRC errors: ${drc:-unknown}"
    grep '^DRC [0-9]' "magic_check_$cell.log" || true
    [ "$drc" = 0 ] || exit 1

    # The kit's KLayout deck is run too, because sign-off judges the GDS with both.
    klayout -b -r "$tech/klayout/drc/sky130A_mr.drc" -rd input=$cell.gds -rd top_cell=$cell \
        -rd report=klayout_drc_$cell.xml -rd feol=true -rd beol=true -rd offgrid=true -rd thr=1 \
        > klayout_drc_$cell.log 2>&1
    items=$(grep -c '<item>' klayout_drc_$cell.xml || true)
    echo "$cell: KLayout DRC errors: $items"
    [ "$items" = 0 ] || exit 1

    # REFERENCE
    # netgen reads a $ comment as parameters.
    for name in "$@"; do cat "$root/cells/$name.spice"; done | sed 's/[[:space:]]*\$.*//' > ${cell}_reference.spice

    # LVS
    # Edge dummies have drain, gate and source on one rail and are dropped, as sign-off does.
    awk '!(/^X/ && $2 == $3 && $3 == $4)' ${cell}_extracted.spice > ${cell}_layout.spice
    netgen -batch lvs "${cell}_layout.spice $cell" "${cell}_reference.spice $cell" \
        "$tech/netgen/sky130A_setup.tcl" lvs_$cell.out > netgen_$cell.log 2>&1
    if grep -q 'Circuits match uniquely' lvs_$cell.out && ! grep -q 'Property errors were found' lvs_$cell.out; then
        echo "$cell: LVS: netlists match"
    else
        echo "$cell: LVS: mismatch, see $(pwd)/lvs_$cell.out"
        exit 1
    fi
}

check slice sampler amp latch slice
check sampler sampler
check trk_driver trk_driver

#!/usr/bin/env bash
# Rate at 20 pA of the extracted pixel for other sides of D1, on the derived photodiode card.
# usage: benches/study/d1_side.sh SIDE_UM [CORNER ...]   (from the project's root, after a sign-off run)
# The pixel is built with D1 of SIDE x SIDE in both its description and its schematic, extracted by
# signoff extract, and run in the deck and header that the last sign-off run wrote for
# pixel_rate_standin at each corner (or in RUNS), with the extracted bias cell of that run.
set -euo pipefail
export PDK=ihp-sg13g2
side=$1; shift
corners=${*:-tt ss_cold ss_hot ff_cold ff_hot}
root=$(pwd)
runs=${RUNS:-$root/build/signoff/pfm/spec/pixel_rate_standin}
work=$root/build/study/d1_side/$side
rm -rf "$work"; mkdir -p "$work"

sed -e "s/^diode: .*/diode: {w: $side, l: $side}/" -e "s#^schematic: .*#schematic: $work/pfm_pixel.sch#" \
    cells/pfm_pixel.yaml > "$work/pfm_pixel.yaml"
sed -e "/name=D1$/,/^}/{s/^l=.*u$/l=${side}u/;s/^w=.*u$/w=${side}u/}" xschem/pfm_pixel.sch > "$work/pfm_pixel.sch"
grep -q "^l=${side}u$" "$work/pfm_pixel.sch" || { echo "d1_side: no D1 size found in the schematic" >&2; exit 1; }
.venv/bin/python -m snopix.schematic --out "$work/spice" "$work/pfm_pixel.sch" > /dev/null
.venv/bin/python -m snopix.cli build --out "$work" "$work/pfm_pixel.yaml" > /dev/null

cat > "$work/extract.toml" <<TOML
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[library]
cells = ["pfm_pixel"]
layout = "$work/gds/{cell}.gds"
schematic = "$work/spice/{cell}.spice"

[[cell]]
name = "pfm_pixel"
parasitics = "c"
TOML
signoff extract "$work/extract.toml" pfm_pixel --out "$work/extracted" > "$work/extract.log" 2>&1 \
    || { tail -3 "$work/extract.log" >&2; exit 1; }

for corner in $corners; do
    run=$work/$corner; mkdir -p "$run"
    [ -f "$runs/$corner/run.sp" ] || { echo "d1_side: no sign-off run of pixel_rate_standin at $corner" >&2; exit 1; }
    sed 's#^\.include ".*cells\.spice"#.include "cells.spice"#' "$runs/$corner/run.sp" > "$run/run.sp"
    { cat "$work/extracted/netlists/pfm_pixel.spice"; sed -n '/^\.subckt pfm_bias/,/^\.ends/p' "$runs/$corner/cells.spice"; } \
        > "$run/cells.spice"
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"
    echo "set num_threads=1" >> "$run/.spiceinit"
    (cd "$run" && ngspice -b run.sp > run.log 2>&1) || { echo "d1_side: ngspice failed at $corner" >&2; exit 1; }
    printf "%s %s " "$side" "$corner"
    (cd "$run" && SIGNOFF_DIR=$run "$root/.venv/bin/python" "$root/benches/pulse_rate.py" rst.dat | tail -1)
done

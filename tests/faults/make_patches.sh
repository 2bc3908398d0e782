#!/usr/bin/env bash
# Generator of the fault patches in this folder: each is a one-line slip in a cell, written as
# a unified diff (patch -p1) headed by the lines that say it is a deliberate test bug.
# Rerun after editing a faulted cell, so that each patch applies to the cell as it stands.
set -euo pipefail
cd "$(dirname "$0")/../.."
make_patch() {  # out, cell file, sed expression, header text
  local out=$1 file=$2 expr=$3 header=$4 tmp
  tmp=$(mktemp -d)
  mkdir -p "$tmp/a/$(dirname "$file")" "$tmp/b/$(dirname "$file")"
  cp "$file" "$tmp/a/$file"
  sed "$expr" "$file" > "$tmp/b/$file"
  if cmp -s "$tmp/a/$file" "$tmp/b/$file"; then echo "make_patches: $expr changes nothing in $file" >&2; exit 1; fi
  { printf '%s\n\n' "$header"; (cd "$tmp" && diff -u --label "a/$file" --label "b/$file" "a/$file" "b/$file" || true); } > "$out"
  rm -rf "$tmp"
}
make_patch tests/faults/f1_cos_quarter.patch cells/gietally_oneshot.spice \
  's/^\(XCOS ramp VSS sky130_fd_pr__cap_mim_m3_1\) w=19.46 l=19.46/\1 w=9.73 l=9.73/' \
  'Deliberate test bug (fault F1): C_OS drawn at a quarter of its area, a slip in w and l.
The packet falls to about a quarter and the rate at 0.5 uA rises to about 1 MHz, so the
function_typical row must fail. signoff applies it to a copy of the project.'
make_patch tests/faults/f2_cc_tenth.patch cells/gietally_integrator.spice \
  's/^\(XCC nz INT sky130_fd_pr__cap_mim_m3_1\) w=19.85 l=19.85/\1 w=6.28 l=6.28/' \
  'Deliberate test bug (fault F2): the Miller capacitor C_C drawn at a tenth of its area.
The loop'"'"'s unity-gain frequency rises about tenfold, past the OTA'"'"'s output pole, and the
integrator loop loses its phase margin, so the ota_phase_margin row must fail. signoff
applies it to a copy of the project.'
make_patch tests/faults/f3_refsink_finger.patch layout/draw_core.py \
  's/^REFSINK_ARRAY = "D K A B A S S O S S A B A D"/REFSINK_ARRAY = "D K A B A S S O S - A B A D"/' \
  'Deliberate test bug (fault F3): one I_SINK unit of the reference sink'"'"'s mirror array (the outer one
above I_OS) is not drawn; its place in the array is left empty. make gds still draws the leaf, but
the I_SINK mirror then has three 2/20 units (w = 6 after merging) against the schematic'"'"'s four
(w = 8), so LVS must fail. signoff applies it to a copy of the project.'

#!/usr/bin/env bash
# Generator of the fault patches in this folder: each is a slip of one line in a cell or in the
# layout script (F1 makes the same slip in the one-shot's cell and in its drawing), written as a
# unified diff (patch -p1) headed by the lines that say it is a deliberate test bug.
# Rerun after editing a faulted file, so that each patch applies to the file as it stands.
set -euo pipefail
cd "$(dirname "$0")/../.."
make_patch() {  # out, cell file, sed expression, header text [, further file and expression pairs]
  local out=$1 header=$4 tmp file expr
  tmp=$(mktemp -d)
  set -- "$2" "$3" "${@:5}"
  printf '%s\n\n' "$header" > "$tmp/patch"
  while (($#)); do
    file=$1 expr=$2
    shift 2
    mkdir -p "$tmp/a/$(dirname "$file")" "$tmp/b/$(dirname "$file")"
    cp "$file" "$tmp/a/$file"
    sed "$expr" "$file" > "$tmp/b/$file"
    if cmp -s "$tmp/a/$file" "$tmp/b/$file"; then echo "make_patches: $expr changes nothing in $file" >&2; exit 1; fi
    (cd "$tmp" && diff -u --label "a/$file" --label "b/$file" "a/$file" "b/$file" || true) >> "$tmp/patch"
  done
  mv "$tmp/patch" "$out"
  rm -rf "$tmp"
}
make_patch tests/faults/f1_cos_quarter.patch cells/gietally_oneshot.spice \
  's/^\(XCOS ramp VSS sky130_fd_pr__cap_mim_m3_1\) w=16.9 l=16.9/\1 w=8.45 l=8.45/' \
  'Deliberate test bug (fault F1): C_BASE, the fixed plate of C_OS, at a quarter of its area (its side
halved), a slip in w and l made alike in the schematic'"'"'s XCOS and in the layout script'"'"'s
COS_W/COS_L, so that the drawn and extracted one-shot carries it too. At code 64 the packet falls to
about 40% (the trim array'"'"'s units and the comparator'"'"'s and logic'"'"'s delay stay): the rate at
0.5 uA rises from 250 to about 600 kHz, and the model'"'"'s full scale, whose T_P comes from the
one-shot'"'"'s bench, rises past 625 kHz, so the rows function_typical and model_full_scale must fail.
signoff applies it to a copy of the project and redraws the leaves (make gds).' \
  layout/draw_core.py \
  's/^\(    COS_W = COS_L = \)16.9$/\18.45/'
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
make_patch tests/faults/f4_window_early.patch rtl/gietally_counter.sv \
  "s/^\(  assign last   = (left == 20'\)d0);/\1d1);/" \
  'Deliberate test bug (fault F4): the window end compared one cycle early. The counter'"'"'s last-cycle
test reads left == 1 in place of left == 0, so every window ends after WINDOW - 1 cycles and the
PULSE edge of what should be its last cycle goes to the next window. The logic bench'"'"'s reference
keeps WINDOW cycles: READY rises a cycle early and COUNTs differ, so the logic_bench row must fail.
signoff applies it to a copy of the project.'

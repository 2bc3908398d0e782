#!/usr/bin/env python3
"""The trim's code steps from the one-shot bench's bit timings (post of bench oneshot).

    python3 benches/trim_steps.py run.log        (the log in $SIGNOFF_DIR)

The deck prints `trim_code CODE T_P_SECONDS` for code 0 and each bit alone (1, 2, 4, ..., 64) when
it runs with trim_steps = 1, and for 31, 63, 95 and 96 as well with trim_steps = 2. The bits'
capacitances add, so T(c) = T(0) + the weights of c's bits (w_k = T(2^k) - T(0)), and a step from
c to c + 1 lowers f by 1 - T(c) / T(c + 1). A log with no such line (a run without trim_steps)
prints nothing; a log with some codes but not all, a code twice, or a garbled line fails.
"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from trim import BITS, TrimError, bit_weights, t_of_code  # noqa: E402  the trim bench's sum of the bits

BIT_CODES = (0,) + tuple(1 << k for k in range(BITS))
CARRIES = ((31, 32), (63, 64), (95, 96))
LINE = re.compile(r"^trim_code\b(.*)$")


class StepsError(Exception):
    pass


def read_codes(text):
    """{code: T_P in s} from the deck's `trim_code CODE SECONDS` lines."""
    out = {}
    for n, line in enumerate(text.splitlines(), 1):
        m = LINE.match(line.strip())
        if not m:
            continue
        parts = m.group(1).split()
        try:
            code, t_p = int(parts[0]), float(parts[1])
        except (IndexError, ValueError):
            raise StepsError(f"line {n}: not a code and a time: {line.strip()!r}") from None
        if len(parts) != 2 or not 0 <= code < 1 << BITS or not 0 < t_p < 1e-3:
            raise StepsError(f"line {n}: not a code and a pulse width: {line.strip()!r}")
        if code in out:
            raise StepsError(f"code {code} timed twice")
        out[code] = t_p
    return out


def steps(t0, w):
    """Each code step's fall of f in %, code 0 to 127: 1 - T(c) / T(c + 1)."""
    return [(1 - t_of_code(t0, w, c) / t_of_code(t0, w, c + 1)) * 100 for c in range((1 << BITS) - 1)]


def figures(codes):
    t0, w = bit_weights(codes)
    s = steps(t0, w)
    out = [("t_p_code0_ns", t0 * 1e9), ("t_p_code127_over_code0", t_of_code(t0, w, 127) / t0)]
    out += [(f"trim_bit{k}_ns", w[k] * 1e9) for k in range(BITS)]
    out += [("trim_step_min_pct", min(s)), ("trim_step_max_pct", max(s))]
    extra = set(codes) - set(BIT_CODES)
    if extra:
        for lo, hi in CARRIES:
            if lo not in codes or hi not in codes:
                raise StepsError(f"carry {lo}/{hi} not timed")
            out.append((f"carry_{lo}_{hi}_pct", (1 - codes[lo] / codes[hi]) * 100))
            out.append((f"carry_{lo}_{hi}_from_bits_pct", (1 - t_of_code(t0, w, lo) / t_of_code(t0, w, hi)) * 100))
    return out


def main(argv):
    if len(argv) != 1:
        raise SystemExit(__doc__)
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / argv[0]
    if not path.is_file():
        raise StepsError(f"no log {path}")
    codes = read_codes(path.read_text())
    if not codes:
        return
    for name, value in figures(codes):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (StepsError, TrimError) as e:
        print(f"trim_steps: {e}", file=sys.stderr)
        sys.exit(1)

# gietally: crossings and yield

Two sweeps too long for CI, run by make targets; the tables are written by
docs/make_corners.py from what the runs printed (never typed in by hand).

## Crossings

`make crossings` runs each leaf's block bench and the steps bench once at the slow corner
(crossing (a): ss, 1.62 V, 0 C, res and cap high) and at the crossings of
signoff/crossings/corners.toml: ff_lowv (ff, 1.62 V, 70 C, res and cap low), ss_rclow (ss, 1.62 V,
0 C, res and cap low), ff_rchigh (ff, 1.98 V, 70 C, res and cap high), sf and fs (1.80 V, 27 C).
A value that misses a limit of the project's configurations is marked "missed".

<!-- crossings:begin -->
not run yet
<!-- crossings:end -->

## Yield over 100 fixed seeds at tt

`make yield` runs full_scale (1.62 and 1.98 V), zero_input (70 C), hysteresis and
test_thresholds at tt over seeds 1 to 100 (`signoff sim signoff/gietally.toml BENCH --corner tt
--samples 100`).

<!-- yield:begin -->
not run yet
<!-- yield:end -->

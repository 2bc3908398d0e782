# gietally: one target for each way a designer works. The benches run through signoff, which
# supplies the kit's models, the corner and the cells; only SIGNOFF PASS is signed off.
SHELL  := /bin/bash
CONFIG ?= signoff/gietally.toml
BENCH  ?= steps
CORNER ?= tt
# the Python that has the klayout module (set on this machine; python3 elsewhere)
PYTHON_EXE ?= python3

.PHONY: help sim demo test signoff tp overrange r6 crowbar delay carries table crossings hysteresis-seeds yield yield-core yield-trim gds layout-png flow model model-params datasheet clean

help:
	@echo "make demo                         the converter at typical: f at 20 nA, 0.5 uA, 1.2 uA"
	@echo "make test                         the project's own tests (measurement code)"
	@echo "make sim BENCH=steps CORNER=tt    one bench at one corner"
	@echo "make signoff                      signoff run, whole"
	@echo "make tp | overrange | r6 | crowbar | delay | carries   the review runs (doc/design_review.rst)"
	@echo "make table                        README's results table from the last signoff run"
	@echo "make gds                          the drawn leaves, build/gds/CELL.gds (layout/draw_core.py)"
	@echo "make layout-png                   doc/layout.png, the drawn leaves side by side"
	@echo "make crossings                    block benches and steps at the crossings (doc/corners.md)"
	@echo "make hysteresis-seeds             the detector's hysteresis over 100 seeds at the ends of its range (doc/corners.md)"
	@echo "make yield                        100 fixed seeds at tt, and the trim at 100 / 20 / 20 (doc/corners.md)"
	@echo "make flow                         the counter through the OpenROAD flow, build/flow (flow/run.sh)"
	@echo "make model CORNER=tt              the model bench: block benches, model, transistor loop"
	@echo "make model-params                 model/params_tt.txt, the model's parameters at tt (bench model)"
	@echo "make datasheet [BUILD=...]        doc/datasheet.md and its plots from a signoff build folder"

sim: gds
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

demo: gds
	signoff sim $(CONFIG) steps --corner tt

test:
	python3 -m unittest discover -s tests -v

signoff: gds
	signoff run $(CONFIG)

# R1: the one-shot's T_P at both supply ends, typical process
tp: gds
	signoff sim $(CONFIG) oneshot --corner tt --at vdd=1.62,1.98

# R2: input ramp 0 to 3 uA: f never falls, IIN stays within the clamp
overrange: gds
	for c in tt slow fast; do signoff sim $(CONFIG) overrange --corner $$c; done

# R6: full_scale with 15 pF more on PULSE against the counter's load alone
r6: gds
	signoff sim $(CONFIG) full_scale --corner tt --samples 0 --at cpulse=1e-18,15p

# R8: crowbar at every corner (detector bench), delay at slow, 0 C (the row) and at tt and fast
crowbar: gds
	for c in tt slow fast; do signoff sim $(CONFIG) detector --corner $$c; done
delay: gds
	for c in slow tt fast; do signoff sim $(CONFIG) detector_delay --corner $$c --out build/delay_$$c; done

# R20: the trim's major carries (31/32, 63/64, 95/96) timed directly on the drawn one-shot at tt,
# against the sum of the bits' weights that the trim_step rows rest on
carries: gds
	signoff sim signoff/gietally_oneshot.toml oneshot --corner tt --at trim_steps=2 --out build/carries

# Crossings of process, passives, supply and temperature (signoff/crossings/corners.toml): each
# leaf's block bench and the steps bench once at each, and the slow corner, crossing (a).
# Benches run side by side, the corners of one bench one after another (they share a run folder).
# signoff sim exits non-zero where a row misses (function_typical, a tt row, misses at the slow
# corner), so its status is not the test: doc/make_corners.py fails on any log that holds no
# figures (a crashed or void run), and marks each value that misses a limit. Each run's ngspice
# log is kept beside it (BENCH.CORNER.out): signoff's summary line names the first 30 figures only.
XCONFIG  := signoff/crossings/gietally_crossings.toml
XCORNERS := slow ff_lowv ss_rclow ff_rchigh sf fs ss_highv
XBENCHES := integrator detector oneshot refsink refsink_vdsat testmux steps
crossings: gds
	rm -rf build/crossings && mkdir -p build/crossings
	for b in $(XBENCHES); do \
	  ( for c in $(XCORNERS); do \
	      flag=; [ $$b = refsink_vdsat ] && flag=--schematic; \
	      signoff sim $(XCONFIG) $$b --corner $$c --samples 0 $$flag > build/crossings/$$b.$$c.log 2>&1; \
	      cp build/signoff/gietally.sim.$$b/spec/$$b/$$c/run.log build/crossings/$$b.$$c.out 2>/dev/null; \
	    done ) & \
	done; wait
	python3 doc/make_corners.py crossings build/crossings doc/corners.md

# The detector's hysteresis (drawn leaf, extracted; detector bench) over 100 fixed seeds at the ends of
# its range: ss_highv (ss, 1.98 V, 70 C), the slow part at the top of the supply; ff_lowv at 0 C
# (ff, 1.62 V), fast parts at the bottom of it; fs at 1.98 V, 0 C and sf at 1.62 V, 0 C, the
# largest and smallest nominal figures of the corners' and crossings' settings at both supply ends
# and both temperature ends. Seeds that miss are counted, as make yield counts them.
HYST_SEEDS ?= 100
HYST_POINTS := "high ss_highv" "low ff_lowv --at temp=0" "skew fs --at vdd=1.98 --at temp=0" \
               "skewlow sf --at vdd=1.62 --at temp=0"
hysteresis-seeds: gds
	rm -rf build/hyst_seeds && mkdir -p build/hyst_seeds
	for p in $(HYST_POINTS); do \
	  set -- $$p; name=$$1; corner=$$2; shift 2; \
	  signoff sim signoff/gietally_detector.toml detector --samples $(HYST_SEEDS) --corner $$corner "$$@" \
	    --out build/hyst_seeds/$$name > build/hyst_seeds/$$name.log 2>&1; \
	  cp build/hyst_seeds/$$name/spec/values.csv build/hyst_seeds/$$name.csv || exit 1; \
	done
	python3 doc/make_corners.py yield-hyst build/hyst_seeds/{high,low,skew,skewlow}.csv doc/corners.md

# 100 fixed seeds at tt: full_scale (both supply ends), zero_input at 70 C, hysteresis and
# test_thresholds; signoff sim runs the seeds side by side. A seed that misses its row makes
# signoff sim exit non-zero; it is counted, not a stop: doc/make_corners.py fails where a row has
# no seeds at all, and counts those that pass.
YIELD_SEEDS ?= 100
yield: yield-core yield-trim
yield-core: gds
	rm -rf build/yield && mkdir -p build/yield
	for b in full_scale zero_input hysteresis; do \
	  signoff sim $(CONFIG) $$b --corner tt --samples $(YIELD_SEEDS) > build/yield/$$b.log 2>&1; \
	  cp build/signoff/gietally.sim.$$b/spec/values.csv build/yield/$$b.csv || exit 1; \
	done
	python3 doc/make_corners.py yield build/yield/full_scale.csv build/yield/zero_input.csv build/yield/hysteresis.csv doc/corners.md

# the tester's trim (bench trim) over 100 fixed seeds at tt and 20 at each of slow and fast: rows
# trim_full_scale_seeds and trim_code_margin_seeds; counted as make yield counts
YIELD_TRIM_SEEDS ?= 100
YIELD_TRIM_CORNER_SEEDS ?= 20
yield-trim: gds
	rm -rf build/yield_trim && mkdir -p build/yield_trim
	signoff sim $(CONFIG) trim --corner tt --samples $(YIELD_TRIM_SEEDS) --out build/yield_trim/tt > build/yield_trim/tt.log 2>&1; \
	  cp build/yield_trim/tt/spec/values.csv build/yield_trim/tt.csv || exit 1
	signoff sim $(CONFIG) trim --corner slow,fast --samples $(YIELD_TRIM_CORNER_SEEDS) --out build/yield_trim/sf > build/yield_trim/sf.log 2>&1; \
	  cp build/yield_trim/sf/spec/values.csv build/yield_trim/sf.csv || exit 1
	python3 doc/make_corners.py yield-trim build/yield_trim/tt.csv build/yield_trim/sf.csv doc/corners.md

# the real-number model: its command bench at one corner (block benches, the parameter file, the
# model in Icarus, the transistor loop and, at tt, the model's linearity ramp)
model: gds
	signoff sim $(CONFIG) model --corner $(CORNER)

# the parameter file that the counter's bench reads: written by model/bench.py in bench model's run
# folder at tt, and committed with its header (generator, corner, run folder, views, date)
MODEL_RUN := build/signoff/gietally.sim.model/spec/model/tt
model-params: gds
	signoff sim $(CONFIG) model --corner tt
	cp $(MODEL_RUN)/params.txt model/params_tt.txt

table:
	python3 doc/make_table.py build/signoff/gietally/spec/values.csv README.md

# the analog leaves drawn by layout/draw_core.py (klayout.db); signoff/gietally_<leaf>.toml checks each.
# Every target that simulates draws them first (under a second), so each works alone on a fresh clone
gds:
	$(PYTHON_EXE) layout/draw_core.py

layout-png: gds
	$(PYTHON_EXE) doc/make_layout_png.py build/gds doc/layout.png

# the counter RTL to routed layout on sky130_fd_sc_hd, its timing at slow and fast and its power
# at typical (the bench flow runs the same script in its own folder); work in build/flow
flow:
	flow/run.sh

# doc/datasheet.md and its plots from the output of the last signoff run of every configuration
# (BUILD: a build/signoff folder; .ci/run writes the same into build/datasheet of its clone)
BUILD ?= build/signoff
datasheet:
	python3 doc/make_datasheet.py $(BUILD) doc/datasheet.md
	python3 doc/make_plots.py $(BUILD) doc

clean:
	rm -rf build

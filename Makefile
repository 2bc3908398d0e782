# gietally: one target for each way a designer works. The benches run through signoff, which
# supplies the kit's models, the corner and the cells; only SIGNOFF PASS is signed off.
CONFIG ?= signoff/gietally.toml
BENCH  ?= steps
CORNER ?= tt

.PHONY: help sim demo test signoff tp overrange r6 crowbar delay table clean

help:
	@echo "make demo                         the converter at typical: f at 20 nA, 0.5 uA, 1.2 uA"
	@echo "make test                         the project's own tests (measurement code)"
	@echo "make sim BENCH=steps CORNER=tt    one bench at one corner"
	@echo "make signoff                      signoff run, whole"
	@echo "make tp | overrange | r6 | crowbar | delay   the review runs (docs/review.md)"
	@echo "make table                        README's results table from the last signoff run"

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

demo:
	signoff sim $(CONFIG) steps --corner tt

test:
	python3 -m unittest discover -s tests -v

signoff:
	signoff run $(CONFIG)

# R1: the one-shot's T_P at both supply ends, typical process
tp:
	signoff sim $(CONFIG) oneshot --corner tt --at vdd=1.62,1.98

# R2: input ramp 0 to 3 uA: f never falls, IIN stays within the clamp
overrange:
	for c in tt slow fast; do signoff sim $(CONFIG) overrange --corner $$c; done

# R6: full_scale with 15 pF more on PULSE against the counter's load alone
r6:
	signoff sim $(CONFIG) full_scale --corner tt --samples 0 --at cpulse=1e-18,15p

# R8: crowbar at every corner (detector bench), delay at slow, 0 C
crowbar:
	for c in tt slow fast; do signoff sim $(CONFIG) detector --corner $$c; done
delay:
	signoff sim $(CONFIG) detector_delay --corner slow

table:
	python3 docs/make_table.py build/signoff/gietally/spec/values.csv README.md

clean:
	rm -rf build

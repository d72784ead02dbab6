# Tomeli charge-metering macro: set-up and checks.
#   make main     the main job: the whole front end on transistors at typical, 100 uA load;
#                 prints the pulse count and the charge per pulse (conv bench, signoff sim)
#   make test     the project's own tests: measurement code against known answers, the error
#                 model's code, the logic bench's figure reader and planted RTL bugs, the flow's
#                 report reader, the latch-up tie distances of the drawn core (layout/latchup.py,
#                 on a copy drawn in build/test/)
#   make signoff  the sign-off run on every configuration in signoff/ (as CI does)
#   make blocks   the block benches at typical (while designing)
#   make layout   the drawn core, build/gds/tomeli_core.gds (layout/tomeli_core.py, klayout.db)
#   make png      doc/tomeli_core.png from the drawn core (layout/png.py)
#   make crossings  the whole front end at the crossings of the ranges (outside CI; doc/crossings.md)
#   make model    the error model at typical (model bench, one run; signoff sim)
#   make logic    tomeli_cal's bench and reset test in Icarus (benches/logic/run.sh)
#   make flow     tomeli_cal through the kit's stock OpenROAD flow, timed at slow and fast
#   make calrecord  one power-up calibration on transistors at slow, at +-5 mV and at the
#                 model's worst offset (outside CI, about an hour each; doc/calibration_record.md)
#   make plots    the datasheet's figures from a sign-off run's folder (doc/plots.py)
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCKS  := bias inswitch gm dac integ comp
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: main test signoff blocks layout png crossings model logic flow calrecord plots
main: layout
	$(SIGNOFF) sim signoff/tomeli.toml conv --corner tt --at iload=1e-4

test:
	python3 tests/run_cases.py
	python3 -m unittest discover -s tests/model
	benches/logic/test_figure.sh
	benches/logic/mutants.sh
	python3 -m unittest discover -s tests/logic
	python3 tests/flow/test_figures.py
	$(PYTHON_EXE) -m unittest discover -s tests/layout
	$(PYTHON_EXE) layout/tomeli_core.py build/test/tomeli_core.gds
	$(PYTHON_EXE) layout/latchup.py build/test/tomeli_core.gds

signoff: layout
	@set -e; for c in $(CONFIGS); do echo "== $$c"; $(SIGNOFF) run $$c; done

blocks:
	@set -e; for b in $(BLOCKS); do echo "== $$b"; benches/block/run.sh $$b; done

layout:
	$(PYTHON_EXE) layout/tomeli_core.py build/gds/tomeli_core.gds

png: layout
	$(PYTHON_EXE) layout/png.py build/gds/tomeli_core.gds doc/tomeli_core.png

XCORNERS := ff_hot_low ff_cold_high ss_pass_bcs ff_pass_wcs
crossings: layout
	@set -e; for c in $(XCORNERS); do for i in 1e-4 1e-3; do \
	  $(SIGNOFF) sim benches/crossings.toml conv --corner $$c --at iload=$$i \
	    --out build/crossings/$$c-$$i; done; done

model: layout
	$(SIGNOFF) sim signoff/tomeli.toml model --corner tt

logic:
	benches/logic/run.sh

flow:
	flow/run.sh

# three offsets: +-5 mV, and the model's least-margin sample of residual_halflsb at slow (its
# offset less the nominal sample's, -1.74 mV; -1.7 mV, where ngspice converges,
# doc/calibration_record.md)
VOS_WORST ?= -1.7e-3
calrecord: layout
	$(SIGNOFF) sim benches/record.toml calrec --corner slow --at vos=5e-3 --out build/record/pos
	$(SIGNOFF) sim benches/record.toml calrec --corner slow --at vos=-5e-3 --out build/record/neg
	$(SIGNOFF) sim benches/record.toml calrec --corner slow --at vos=$(VOS_WORST) --out build/record/worst2

# the datasheet's figures read a whole sign-off run (make signoff) and the record's folders
plots:
	python3 -m pip install --quiet matplotlib
	python3 doc/plots.py build/signoff/tomeli doc

# Kuscap: every step of the flow. Run from the project root.
#   make netlist   leaf schematics to build/xschem/ (xschem)
#   make sim       the main job: the whole chain at tt, its table of figures
#   make test      what CI runs: unit tests, then signoff run on each configuration
#   make design    the design runs of the review's findings (DR1..DR9)
#   make sweeps    outside CI: the crossings, the 300-sample offset (DR6) and THD
#                  under mismatch at fast_hot; tables in build/sweeps/
#   make layout    the core's Magic layout to build/layout/ (layout/layout.mk),
#                  then make drc and make lvs
# Steps not built yet (model, plots) stop with a message; signoff/pending
# lists them.

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := kuscap_otra kuscap_buf kuscap_bias kuscap_net kuscap_rs kuscap_out
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON ?= python3
NGSPICE := ngspice -b

.PHONY: all netlist sim test unit signoff design dr1 dr2 dr3 dr4 dr9 \
        layout drc lvs model plots sweeps crossings offset300 thd_hot clean

all: netlist

netlist: $(NETLISTS) .spiceinit

build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "netlist: $@ not written"; exit 1; }
	@! grep -n "IS MISSING\|^\*\*.*ERROR" $@ || { echo "netlist: $@ has errors"; exit 1; }

# ngspice's kit setup (OSDI models, model paths) for the design runs, which use
# plain ngspice from the project root; signoff writes its own.
.spiceinit: $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
	cp $< $@

sim: netlist
	tools/sim_tt.sh

test: unit signoff

unit:
	@$(PYTHON) -c 'import pytest' 2>/dev/null || $(PYTHON) -m pip install -q pytest
	$(PYTHON) -m pytest -q tests

# signoff run, whole, on each configuration in signoff/ (the locked limits files
# are included by them, not run alone); then the list of what is still open.
# Both configurations need the drawn core and its LVS reference (make layout).
signoff: netlist layout
	@set -e; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c; done
	@echo "== signoff/pending (open items, each with its reason)"
	@cat signoff/pending

# ---- design runs (results in README's review table) ----
design: dr1 dr2 dr3 dr4 dr9

build/design:
	mkdir -p build/design

dr1: netlist | build/design
	$(NGSPICE) benches/design/dr1_otra_noise.sp | tee build/design/dr1.log | grep "^dr1\|ERROR"
	$(PYTHON) tools/noise_top.py build/design/dr1_noise.raw 5 | tee -a build/design/dr1.log

dr2: netlist | build/design
	signoff sim signoff/kuscap.toml noise --corner tt > build/design/dr2.log 2>&1
	grep "^noise" build/design/dr2.log
	$(PYTHON) tools/noise_top.py build/signoff/kuscap.sim.noise/spec/noise/tt/noise_spectra.raw 5 \
	  'xotra\.xm(t|1|2|3|4)p|xotra\.xmr[a-d]p' | tee -a build/design/dr2.log
	$(PYTHON) tools/noise_top.py build/signoff/kuscap.sim.noise/spec/noise/tt/noise_spectra.raw 0 \
	  'xotra\.xm(t|1|2|3|4)n' | tee -a build/design/dr2.log

dr3: netlist | build/design
	$(NGSPICE) benches/design/dr3_step.sp | tee build/design/dr3_step.log | grep "^dr3\|ERROR"
	$(NGSPICE) benches/design/dr3_rey.sp | tee build/design/dr3_rey.log | grep "^dr3\|ERROR"

dr4: netlist | build/design
	$(NGSPICE) benches/design/dr4_net.sp | tee build/design/dr4.log | grep "^dr4\|ERROR"

# DR9: thd and offset at abstol 1e-15 (as signed off) and 1e-16, at tt.
dr9: netlist | build/design
	tools/dr9_abstol.sh

# ---- layout of the core (layout/layout.mk): make layout, drc, lvs ----
include layout/layout.mk

# ---- sweeps, outside CI (results recorded in the README) ----
# Each block's shortest bench at the crossings of sweeps/crossings.toml (and the
# three sign-off corners), mismatch off; each bench's table and values to build/sweeps/.
CROSSING_BENCHES ?= ac ceq otra_loop buffer_loop port_p_loop port_n_loop startup step ripple noise thd
sweeps: crossings offset300 thd_hot

build/sweeps:
	mkdir -p build/sweeps

crossings: netlist | build/sweeps
	@bad=0; for b in $(CROSSING_BENCHES); do \
	  echo "== crossings: $$b"; \
	  signoff sim sweeps/crossings.toml $$b --samples 0 > build/sweeps/crossings_$$b.log 2>&1; \
	  cp build/signoff/crossings.sim.$$b/spec/table.md build/sweeps/crossings_$$b.md || bad=1; \
	  cp build/signoff/crossings.sim.$$b/spec/values.csv build/sweeps/crossings_$$b.csv || bad=1; \
	  grep "^row" build/sweeps/crossings_$$b.log; \
	  if grep -q "not measured\|runs failed\|ERROR" build/sweeps/crossings_$$b.log; then bad=1; fi; \
	done; \
	if [ $$bad != 0 ]; then echo "crossings: a bench did not run at every corner (see build/sweeps/)"; exit 1; fi

# DR6: the offset over 300 fixed-seed mismatch samples at tt
offset300: netlist | build/sweeps
	signoff sim signoff/kuscap.toml offset --corner tt --samples 300 > build/sweeps/offset300.log 2>&1
	cp build/signoff/kuscap.sim.offset/spec/values.csv build/sweeps/offset300.csv
	grep "^offset tt mismatch\|^row" build/sweeps/offset300.log

# The review's R3: THD under the 30 fixed-seed mismatch samples at fast_hot
thd_hot: netlist | build/sweeps
	signoff sim signoff/kuscap.toml thd --corner fast_hot --samples 30 > build/sweeps/thd_hot.log 2>&1
	grep "^thd fast_hot mismatch\|^row" build/sweeps/thd_hot.log

# ---- steps not built yet: each is a row of signoff/pending ----
model plots:
	@echo "make $@: not built yet (see signoff/pending)"; exit 1

clean:
	rm -rf build .spiceinit

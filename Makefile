CONFIG := signoff/ardvane.toml
CONFIGS := signoff/ardvane.toml signoff/rejamp.toml
BENCHES := ac ac_low ac_wide noise noise_wide im3 im3_wide function function_wide loops step startup
TT := build/tt

.PHONY: all results plots layout model sweeps blocker-transistors range-switch test pytest signoff clean

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT := build/layout/rejamp.gds

all: results

# TYPICAL CORNER
# A missed row still leaves its figures, so the table is printed whatever the rows say. A
# bench that printed no figures fails the target.
$(TT)/%.log: cells/*.sp benches/*.sp meas/*.py | $(TT)
	-signoff sim $(CONFIG) $* --corner tt > $@ 2>&1
	@grep -q "^$* tt: [a-z_0-9]*=" $@ || { cat $@; rm -f $@; exit 1; }

$(TT):
	mkdir -p $@

results: $(BENCHES:%=$(TT)/%.log)
	@for bench in $(BENCHES); do grep -h "^$$bench tt:" $(TT)/$$bench.log; done
	@echo
	@head -n 2 build/signoff/ardvane.sim.ac/spec/table.md
	@for bench in $(BENCHES); do tail -n +3 build/signoff/ardvane.sim.$$bench/spec/table.md; done

# DRAWN CORE
# A failed or clamped run leaves no GDS behind, so signoff never judges a stale drawing.
layout: $(LAYOUT)

$(LAYOUT): layout/rejamp.tcl cells/rejamp.sp
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/rejamp.tcl < /dev/null > $(@D)/rejamp.log 2>&1 \
		|| { tail -n 20 $(@D)/rejamp.log; rm -f $@; exit 1; }
	@test -s $@ || { tail -n 20 $(@D)/rejamp.log; echo "no GDS was written"; exit 1; }

# MACROMODELS
MODELS := build/model/tia_opamp.osdi build/model/rejamp.osdi

model: $(MODELS)

build/model/%.osdi: models/%.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# BLOCKER SWEEPS
# Longer than CI allows, so they are recorded under doc/, failures too. The model bench run at
# both corners supplies the fitted macromodels and each corner's netlists.
SWEEPS := build/sweeps
SWEEP_RUN := signoff sim $(CONFIG) model --corner tt,ss_hot_lowrc -j 2 --out $(SWEEPS)
JOBS ?= 4

$(SWEEPS)/model.done: $(MODELS) $(LAYOUT) meas/*.py benches/*.sp cells/*.sp
	$(SWEEP_RUN)
	touch $@

sweeps: $(SWEEPS)/model.done
	@status=0; for corner in tt ss_hot_lowrc; do \
		python3 -m meas.sweep --root $(SWEEPS) --corner $$corner --csv doc/blocker_sweep_$$corner.csv \
			--jobs $(JOBS) --run-name "$(SWEEP_RUN)" || status=1; done; exit $$status

blocker-transistors: $(SWEEPS)/model.done
	python3 -m meas.sweep --root $(SWEEPS) --corner tt --transistors --csv doc/blocker_transistors_tt.csv \
		--jobs 2 --run-name "$(SWEEP_RUN)"

# RANGE CHANGES
# Outside CI: a scratch configuration adds the range-change bench to the filter's, and the run
# goes to build/signoff/range_switch.sim.range_switch.
RANGE_SWITCH := build/range_switch.toml

$(RANGE_SWITCH): signoff/ardvane.toml
	@mkdir -p $(@D)
	cp $< $@
	printf '\n[[bench]]\nname = "range_switch"\ndeck = "benches/range_switch.sp"\npost = "python3 -m meas range_switch"\n' >> $@

range-switch: $(RANGE_SWITCH) $(MODELS) $(LAYOUT)
	signoff sim $(RANGE_SWITCH) range_switch --corner tt,ss_cold_highrc

# WHOLE CHECK
# signoff builds nothing, so the layout and the models come first. Every configuration runs
# even when one fails.
test: layout model pytest signoff

pytest:
	python3 -m pytest -q tests

# signoff prints only the pending rows of its own keys; the whole list is printed here.
signoff: layout model
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending || status=1; exit $$status

clean:
	rm -rf build

# DATASHEET CURVES
# Drawn from the run folders of one whole signoff run (RUNS) and the sweep files in doc/, with a
# Python that has matplotlib (PLOT_PYTHON). The drawn cell needs KLayout's Python module.
PYTHON_EXE ?= python3
PLOT_PYTHON ?= python3
RUNS ?= build/signoff/ardvane/spec

plots: doc/rejamp_layout.png
	$(PLOT_PYTHON) scripts/plots.py --runs $(RUNS)

doc/rejamp_layout.png: $(LAYOUT) scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py --gds $< --png $@

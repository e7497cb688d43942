CONFIG := signoff/ardvane.toml
CONFIGS := signoff/ardvane.toml signoff/rejamp.toml
BENCHES := ac ac_low noise im3 function loops step startup
TT := build/tt

.PHONY: all results plots layout test pytest signoff clean

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT := build/layout/rejamp.gds

all: results

# TYPICAL CORNER
# A missed row still leaves its figures, so the table is printed whatever the rows say. A
# bench that printed no figures fails the target.
$(TT)/%.log: cells/*.sp benches/%.sp meas/*.py | $(TT)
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
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/rejamp.tcl < /dev/null > $(@D)/rejamp.log 2>&1 \
		|| { tail -n 20 $(@D)/rejamp.log; rm -f $@; exit 1; }
	@test -s $@ || { tail -n 20 $(@D)/rejamp.log; echo "no GDS was written"; exit 1; }

# WHOLE CHECK
# signoff builds nothing, so the layout comes first. Every configuration runs even when one fails.
test: layout pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build

# DATASHEET CURVES
# Draws doc/response.png and doc/step.png from the typical runs (needs matplotlib), and
# doc/rejamp_layout.png from the drawn core (needs KLayout's Python module).
PYTHON_EXE ?= python3

plots: results doc/rejamp_layout.png
	python3 scripts/plots.py

doc/rejamp_layout.png: $(LAYOUT) scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py --gds $< --png $@

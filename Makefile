CONFIG := signoff/ardvane.toml
BENCHES := ac ac_low noise im3 function loops step startup
TT := build/tt

.PHONY: all results plots test pytest signoff clean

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

# WHOLE CHECK
test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build

# DATASHEET CURVES
# Draws doc/response.png and doc/step.png from the typical runs; needs matplotlib.
plots: results
	python3 scripts/plots.py

CONFIG := signoff/ardvane.toml
BENCHES := ac ac_low noise im3 function loops step startup
TT := build/tt

.PHONY: all results test pytest signoff clean

all: results

# TYPICAL CORNER
$(TT)/%.log: cells/*.sp benches/%.sp meas/*.py | $(TT)
	signoff sim $(CONFIG) $* --corner tt > $@ 2>&1 || { cat $@; exit 1; }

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

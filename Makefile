# Aitset power-on and brown-out reset, SG13G2

CONFIG := signoff/aitset.toml
SIM := build/signoff/aitset.sim.power_up_long/spec/power_up_long/tt/power_up_long

.PHONY: sim test sweeps lock clean layout extracted

# typical long-range power-up, with its plot
sim:
	signoff sim $(CONFIG) power_up_long --corner tt --samples 0
	python3 scripts/plot_power_up.py $(SIM)/wave.txt doc/power_up_long_tt.png

# the drawn macro
layout:
	python3 layout/aitset_por.py build/layout/aitset_por.gds

# its extraction, and the smaller netlist that the macro benches simulate
extracted: layout
	signoff extract signoff/aitset_por.toml aitset_por
	python3 scripts/reduce_extracted.py build/extracted/aitset_por.spice build/extracted/aitset_por_reduced.spice

# what CI runs
test:
	bash scripts/test.sh

# runs too long for CI, results in doc/sweep_results.rst
sweeps:
	bash scripts/sweeps.sh

# copy of the locked limits
lock:
	rsync -rl --exclude pending ../shared/lock/ .
	signoff lock

clean:
	rm -rf build

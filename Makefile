CONFIG := signoff/skodoubler.toml
SIM := signoff sim $(CONFIG)

.PHONY: test tt signoff cases clean record-no-limit record-vea-held sweep-ripple record-midpoint

# measurement code tests
test:
	python3 -m pytest -q tests

# whole circuit at the typical corner: output level, ripple and efficiency
tt:
	$(SIM) function --corner tt
	$(SIM) pce --corner tt

# every check of the specification
signoff:
	signoff run $(CONFIG)

# synthetic waveforms for the tests
cases:
	python3 tests/cases/make_cases.py

clean:
	rm -rf build

# recorded runs on a patched copy (design review cases D1 and D8)
RECORD := build/record

record-no-limit:
	rm -rf $(RECORD)/no_limit && mkdir -p $(RECORD)/no_limit
	cp -r spice bench signoff $(RECORD)/no_limit/
	cd $(RECORD)/no_limit && patch -p1 < ../../../tests/faults/no_current_limit.patch
	-cd $(RECORD)/no_limit && signoff sim $(CONFIG) regulation --corner tt --at vpk=3.0 --at iload=1e-3,10e-3

record-vea-held:
	rm -rf $(RECORD)/vea_held && mkdir -p $(RECORD)/vea_held
	cp -r spice bench signoff $(RECORD)/vea_held/
	cd $(RECORD)/vea_held && patch -p1 < ../../../tests/faults/vea_held.patch
	-cd $(RECORD)/vea_held && signoff sim $(CONFIG) reverse --corner tt --samples 0

# ripple at 10 mA over the link range at tt, written to doc/ripple_sweep.rst with failed runs listed
SWEEP_RUNS := build/signoff/skodoubler.sim.regulation/spec/regulation

sweep-ripple:
	rm -rf $(SWEEP_RUNS)
	-$(SIM) regulation --corner tt --at vpk=2.3,2.4,2.5,2.6,2.7,2.8,2.9,3.0 --at iload=10e-3
	python3 bench/sweep_table.py $(SWEEP_RUNS) doc/ripple_sweep.rst

# midpoint balance from a stack 0.3 V off balance, at the slow cold corner
record-midpoint:
	mkdir -p build
	-$(SIM) midpoint --corner ss_cold | tee build/midpoint_ss_cold.txt

CONFIG := signoff/skodoubler.toml
SIM := signoff sim $(CONFIG)

.PHONY: test tt signoff cases blocks clean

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

CONFIG := signoff/raksigmadelta.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VIN ?= 0.28
PYTHON ?= python3

.PHONY: sim test unit signoff clean

sim:
	signoff sim $(CONFIG) sdm_dc --corner tt --samples 0 --at vin=$(VIN)

test: unit signoff

unit:
	$(PYTHON) -m unittest discover -s tests -v

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build

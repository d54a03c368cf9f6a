CONFIG := signoff/raksigmadelta.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VIN ?= 0.28
PYTHON ?= python3

.PHONY: sim test unit signoff clean

sim: extracted
	signoff sim $(CONFIG) sdm_dc --corner tt --samples 0 --at vin=$(VIN)

# the project's own tests run on one core beside the sign-off, and their log is printed after its logs
test:
	@mkdir -p build; $(PYTHON) -m unittest discover -s tests -v > build/unit.log 2>&1 & unit=$$!; \
	$(MAKE) --no-print-directory signoff; status=$$?; \
	wait $$unit; tests=$$?; echo "unit tests (build/unit.log):"; cat build/unit.log; \
	[ $$tests -eq 0 ] || { echo "the unit tests failed"; exit 1; }; exit $$status

unit:
	$(PYTHON) -m unittest discover -s tests -v

# configurations side by side, their logs printed once all have ended
signoff: extracted
	@mkdir -p build; status=0; pids=""; \
	for config in $(CONFIGS); do \
		signoff run $$config > build/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).log; done; \
	exit $$status

clean:
	rm -rf build

CROSSINGS := tt,ss_cold,ss_hot,ff_cold,ff_hot_low,ss_fast_passives,ff_slow_passives,ff_hot_1v32,ff_hot_1v08
JOBS ?= $(shell nproc)

# shortest bench of each block at the four corners and at the crossings of the ranges, outside CI
.PHONY: crossings
crossings: extracted
	signoff sim benches/crossings.toml ota1_ac ota2_ac int1_step comp clkgen sdm_startup bias_dc \
		--corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings

PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r

# the drawn first integrator, redrawn every time so that a changed script is never skipped
.PHONY: layout extracted picture
layout:
	$(KLAYOUT) layout/int1.py

# the extraction of int1 that is signed off, each transistor's fingers folded back into one device
extracted: layout
	signoff extract signoff/int1.toml int1 -D folded= --out build/signoff/extract --to build/extracted
	$(PYTHON) layout/fold.py build/extracted/int1.spice build/extracted/int1_folded.spice

picture: layout
	$(KLAYOUT) layout/picture.py

# the transistor modulator against the model over two periods of a -3 dBFS sine, about 40 CPU minutes at tt,
# outside CI; SINE_CYCLES=640 gives a short run
.PHONY: sine
sine: extracted
	signoff sim benches/sine.toml sine --corner tt --samples 0 --out build/sine

# the datasheet's curves from the model, outside CI; make plots draws them into doc/
.PHONY: curves plots
curves: extracted
	signoff sim benches/curves.toml levels model_sndr model_ideal qnoise_levels --corner tt --samples 0 --out build/curves

plots:
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) doc/plots.py

RELTOL_CORNERS := tt,ss_cold,ss_hot,ff_cold
RELTOL_JOBS ?= 4

# sdm_dc and int1_step at reltol 1e-4 and 1e-3, and sdm_dc's mismatch samples at 1e-3, outside CI (doc/reltol.rst);
# every run is made even when one stops, and a stop fails the target at the end
.PHONY: reltol
reltol: extracted
	status=0; \
	signoff sim benches/reltol.toml int1_step_reltol_1e4 int1_step_reltol_1e3 int1_chop_reltol_1e6 int1_chop_reltol_1e3 \
		--corner $(RELTOL_CORNERS) --samples 0 -j $(RELTOL_JOBS) --out build/reltol/int1 || status=1; \
	signoff sim benches/reltol.toml sdm_dc_reltol_1e4 sdm_dc_reltol_1e3 \
		--corner $(RELTOL_CORNERS) --samples 0 --at vin=0.28,-0.28 -j $(RELTOL_JOBS) --out build/reltol/sdm || status=1; \
	signoff sim benches/reltol.toml sdm_dc_reltol_1e3 \
		--corner $(RELTOL_CORNERS) --samples 3 --at vin=0.28,-0.28 -j $(RELTOL_JOBS) --out build/reltol/samples || status=1; \
	exit $$status

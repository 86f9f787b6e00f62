SIGNOFF ?= signoff
CONFIG := signoff/leotrack.toml
CORE_CONFIG := signoff/leotrack_core.toml
CONFIGS := $(CONFIG) $(CORE_CONFIG)
BENCHES := tracking switching quiescent hysteresis offset loop comp_delay power
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

# CROSSED CORNERS
# Each block's shortest bench once at the crossings beyond the locked corners
CROSSED_CORNERS := fast_hot_low,slow_fast_passives,fast_slow_passives
CROSSED_BENCHES := offset loop hysteresis power startup

.PHONY: sim test unit signoff startup layout layout-png plots crossed $(BENCHES)

sim: tracking

$(BENCHES):
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt

startup:
	$(SIGNOFF) sim $(CONFIG) startup --corner tt --at ramp=1u,1m

layout:
	$(KLAYOUT) -r layout/core.py

layout-png: layout
	$(KLAYOUT) -r layout/core_png.py

unit:
	tclsh tests/all.tcl

# Both configurations always run, and each verdict is kept for CI to read.
signoff: layout
	@mkdir -p build/verdicts; status=0; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    $(SIGNOFF) run $$config > build/verdicts/$$name.log 2>&1 || status=1; \
	    cat build/verdicts/$$name.log; \
	done; \
	exit $$status

test: unit signoff

plots: tracking switching
	tclsh doc/plots.tcl

crossed: layout $(addprefix build/crossed/,$(addsuffix .log,$(CROSSED_BENCHES) core.sense))
	tclsh doc/crossed.tcl $(filter %.log,$^)

build/crossed/core.sense.log: FORCE
	@mkdir -p build/crossed
	$(SIGNOFF) sim corners/crossed_core.toml sense --corner $(CROSSED_CORNERS) --samples 0 --at iout=25m,-25m -j 3 > $@ 2>&1 || true

build/crossed/startup.log: FORCE
	@mkdir -p build/crossed
	$(SIGNOFF) sim corners/crossed.toml startup --corner $(CROSSED_CORNERS) --at ramp=1u,1m -j 6 > $@ 2>&1 || true

build/crossed/%.log: FORCE
	@mkdir -p build/crossed
	$(SIGNOFF) sim corners/crossed.toml $* --corner $(CROSSED_CORNERS) --samples 0 -j 3 > $@ 2>&1 || true

FORCE:

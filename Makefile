SIGNOFF ?= signoff
CONFIG := signoff/leotrack.toml
CORE_CONFIG := signoff/leotrack_core.toml
CONFIGS := $(CONFIG) $(CORE_CONFIG)
BENCHES := tracking switching quiescent hysteresis offset loop comp_delay power
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

# CROSSED CORNERS
# Each block's shortest bench once at the crossings beyond the locked corners. The
# corners of one bench run in turn, because they share its run folder.
CROSSED_CORNERS := fast_hot_low slow_fast_passives fast_slow_passives
CROSSED_BENCHES := offset loop hysteresis power startup switching core.sense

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

crossed: layout $(addprefix crossed-,$(CROSSED_BENCHES))
	tclsh doc/crossed.tcl build/crossed/*.log

crossed-%:
	@mkdir -p build/crossed
	@for corner in $(CROSSED_CORNERS); do \
	    case $* in \
	        core.*) config=corners/crossed_core.toml; bench=$(patsubst core.%,%,$*) ;; \
	        *) config=corners/crossed.toml; bench=$* ;; \
	    esac; \
	    extra=""; [ "$$bench" = startup ] && extra="--at ramp=1u,1m"; \
	    echo "$(SIGNOFF) sim $$config $$bench --corner $$corner $$extra"; \
	    $(SIGNOFF) sim $$config $$bench --corner $$corner $$extra > build/crossed/$*.$$corner.log 2>&1 || true; \
	done

SIGNOFF ?= signoff
CONFIG := signoff/leotrack.toml
BENCHES := tracking switching quiescent hysteresis offset loop comp_delay power

.PHONY: sim test unit signoff startup plots $(BENCHES)

sim: tracking

$(BENCHES):
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt

startup:
	$(SIGNOFF) sim $(CONFIG) startup --corner tt --at ramp=1u,1m

unit:
	tclsh tests/all.tcl

signoff:
	$(SIGNOFF) run $(CONFIG)

test: unit signoff

plots: tracking switching
	tclsh doc/plots.tcl

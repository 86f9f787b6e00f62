SIGNOFF ?= signoff
CONFIG := signoff/leotrack.toml
CORE_CONFIG := signoff/leotrack_core.toml
CONFIGS := $(CONFIG) $(CORE_CONFIG)
BENCHES := tracking switching slew booster quiescent hysteresis offset loop comp_delay power model agreement
# The kit's PCell library writes its preprocessed bond-pad code to one fixed name in the
# temporary folder and deletes it once imported, so two KLayout runs at once (the planted
# faults build side by side) can lose the file. Each run gets a temporary folder of its own.
KLAYOUT = tmp=$$(mktemp -d) && TMPDIR=$$tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
KLAYOUT_END = ; status=$$?; rm -rf "$$tmp"; exit $$status

# CROSSED CORNERS
# Each block's shortest bench and the whole modulator once at the crossings beyond the
# locked corners. Every corner here must be defined in corners/crossed.toml and
# corners/crossed_core.toml.
CROSSED_CORNERS := fast_hot_low,slow_fast_passives,fast_slow_passives,hot_high,slow_cold_high
CROSSED_BENCHES := offset loop hysteresis power startup tracking switching

.PHONY: sim test unit signoff startup layout layout-png osdi plots crossed coils datasheet counter flow booster-gm injection $(BENCHES)

sim: tracking

$(BENCHES):
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt

startup:
	$(SIGNOFF) sim $(CONFIG) startup --corner tt --at ramp=1u,1m

# EDGE COUNTER
# The Icarus testbench, and the OpenROAD flow with STA of the routed counter at both Liberty corners
counter:
	tclsh bench/counter_sim.tcl

flow:
	tclsh flow/run.tcl

layout:
	$(KLAYOUT) -r layout/core.py $(KLAYOUT_END)

layout-png: layout
	$(KLAYOUT) -r layout/core_png.py $(KLAYOUT_END)

# The model and agreement benches compile their own copy in each run folder.
osdi:
	@mkdir -p build/model
	openvaf model/leotrack.va -o build/model/leotrack.osdi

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

# DATASHEET
# RUN names the sign-off run, for example RUN="clean-clone CI run of commit abc1234, 2026-12-20".
# DRAFT=1 leaves out the plots whose data files are missing instead of stopping.
MODELS_RUN ?= build/signoff/leotrack
CORE_RUN ?= build/signoff/leotrack_core

datasheet:
	@if [ -z "$(RUN)" ]; then echo 'make datasheet needs RUN="name of the sign-off run"' >&2; exit 1; fi
	tclsh doc/datasheet.tcl $(if $(DRAFT),-allow-missing) $(MODELS_RUN) $(CORE_RUN) "$(RUN)"

crossed: layout $(addprefix build/crossed/,$(addsuffix .log,$(CROSSED_BENCHES) core.sense))
	tclsh doc/crossed.tcl -corners $(CROSSED_CORNERS) $(filter %.log,$^)

build/crossed/%.log: RUN = $(SIGNOFF) sim corners/crossed.toml $* --corner $(CROSSED_CORNERS) --samples 0 -j 3
build/crossed/startup.log: RUN = $(SIGNOFF) sim corners/crossed.toml startup --corner $(CROSSED_CORNERS) --at ramp=1u,1m -j 3
build/crossed/core.sense.log: RUN = $(SIGNOFF) sim corners/crossed_core.toml sense --corner $(CROSSED_CORNERS) --samples 0 --at iout=25m,-25m -j 3

# COIL SWEEP
# Never run by CI. The switching bench with its co-simulated edge counter, with 6.8 and
# 15 uH at tt and the deck's 10 uH at every locked and crossed corner. The crossed runs
# are those of make crossed, so make crossed coils runs them once.
LOCKED_CORNERS := tt,slow,slow_cold,fast
COIL_LOGS := build/coils/tt.log build/coils/locked.log build/crossed/switching.log

coils: layout $(COIL_LOGS)
	tclsh doc/coil_sweep.tcl $(COIL_LOGS)

build/coils/tt.log: RUN = $(SIGNOFF) sim $(CONFIG) switching --corner tt --at coil=6.8u,15u -j 2 --out build/coils/tt
build/coils/locked.log: RUN = $(SIGNOFF) sim $(CONFIG) switching --corner $(LOCKED_CORNERS) -j 3 --out build/coils/locked

# LOGGED RUNS
# The command goes on the first line and its exit code on the last, so that the generators
# quote the command and tell a finished run from one cut short.
define logged_run
	@mkdir -p $(@D)
	@echo "command: $(RUN)" > $@; $(RUN) >> $@ 2>&1; echo "exit: $$?" >> $@
endef

build/crossed/%.log: FORCE
	$(logged_run)

build/coils/%.log: FORCE
	$(logged_run)

# BOOSTER AT SMALL SIGNAL
# Never run by CI. booster-gm sweeps the linear stage's input error at each corner and
# prints the push's and the pull's steepest transconductance beside gm1. injection reruns
# the loop bench at each corner with an ideal transconductance of that size from the input
# error, the push into GP or the pull split between the two cascode sources, one path per
# run. Use make -j 2 to run two at a time.
BOOSTER_CORNERS := tt slow slow_cold fast
GM_LOGS := $(addprefix build/booster/gm_,$(addsuffix .log,$(BOOSTER_CORNERS)))
INJECTION_LOGS := $(foreach path,push pull,$(addprefix build/booster/loop_,$(addsuffix .$(path).log,$(BOOSTER_CORNERS))))

booster-gm: $(GM_LOGS)
	@grep -h "^booster_gm " $(GM_LOGS)

injection: $(INJECTION_LOGS)
	@for log in $(INJECTION_LOGS); do echo "$$log"; grep -h "^loop " $$log; done

build/booster/gm_%.log: FORCE
	@mkdir -p build/booster
	$(SIGNOFF) sim corners/booster_gm.toml booster_gm --corner $* --out build/booster/gm_$* > $@ 2>&1 || true

# A sweep that found no transconductance prints -1, and no loop run follows it.
define injection_run
	@gm=$$(sed -n "s/.*gm_$(1)_ms=\([0-9.e+-]*\).*/\1/p" $<); \
	case "$$gm" in ""|-*) echo "no $(1) transconductance in $<" > $@; exit 1;; esac; \
	echo "$(SIGNOFF) sim $(CONFIG) loop --corner $* --at gm_$(1)=$${gm}m"; \
	$(SIGNOFF) sim $(CONFIG) loop --corner $* --at gm_$(1)=$${gm}m --out build/booster/loop_$*.$(1) > $@ 2>&1 || true
endef

build/booster/loop_%.push.log: build/booster/gm_%.log
	$(call injection_run,push)

build/booster/loop_%.pull.log: build/booster/gm_%.log
	$(call injection_run,pull)

FORCE:

# scrim-quad
PYTHON ?= python3
CORNER ?= tt
BENCH ?= loop
DECK ?= qvco_dev
DEV_BUILD ?= build/dev
DEV_COPY_cosim_dev = $(RTL_COSIM_VVP) benches/cosim_dev.vec
TEMPS ?= -40,27,125
CROSSINGS := slow_cold fast_hot ss_rclow ff_rchigh
CROSSING_DECKS ?= bias_dev tspc_dev cml_dev dac_dev cosim_dev bbpd_dev qvco_dev
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup rtl loop sim flow unit signoff test settle-full clean dev tables corners sweep-temp crossings layout drc-core

all: loop

include rtl/rtl.mk

setup:
	bash scripts/install.sh

# build the logic images from source
rtl: rtl-cosim $(RTL_RESET_VVP)

# main job: the closed loop at one corner, with its figures
# signoff sim also exits 1 when a row is missed, so the bench's last figure
# decides whether the run went through.
# The bench's own log is followed, so that each simulation shows as it starts and ends.
bench_log = build/signoff/qpll.sim.$(1)/spec/$(1)/$(CORNER)/command.log
loop: setup rtl
	-bash scripts/follow.sh $(call bench_log,loop) signoff sim signoff/qpll.toml loop --corner $(CORNER)
	@grep -q '^cpu_minutes = ' $(call bench_log,loop) || { echo "make: the loop bench stopped before its figures"; exit 1; }

# the drawn QVCO core from its script
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/qvco_core.tcl

# one bench at one corner while designing
sim: rtl
	bash scripts/follow.sh $(call bench_log,$(BENCH)) signoff sim signoff/qpll.toml $(BENCH) --corner $(CORNER)

# the logic through the stock OpenROAD flow, with its slack and violations
flow:
	bash scripts/follow.sh $(call bench_log,flow) signoff sim signoff/qpll.toml flow

unit:
	$(PYTHON) -m pytest -q tests

# The short configurations run beside the long one and print their logs when it ends.
MAIN_CONFIG := signoff/qpll.toml
SIDE_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))
signoff: rtl
	@mkdir -p build/signoff; status=0; pids=""; \
	for config in $(SIDE_CONFIGS); do \
		log=build/signoff/$$(basename $$config .toml).log; \
		echo "make: signoff run $$config, beside $(MAIN_CONFIG), into $$log"; \
		signoff run $$config > $$log 2>&1 & pids="$$pids $$!"; \
	done; \
	echo "make: signoff run $(MAIN_CONFIG)"; \
	signoff run $(MAIN_CONFIG) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIDE_CONFIGS); do \
		echo "make: log of signoff run $$config"; \
		cat build/signoff/$$(basename $$config .toml).log; \
	done; \
	exit $$status

# Magic's full rules flag each varactor gate of the drawn core (licon.16, an open item);
# this fails on any other marker
drc-core:
	$(PYTHON) scripts/drc_core.py

# tests and the whole sign-off, as CI runs them
test: setup
	$(MAKE) unit
	$(MAKE) drc-core
	$(MAKE) signoff

# whole loop on transistors from the 10 ps step, outside CI (hours a corner)
settle-full: setup rtl
	bash scripts/follow.sh $(call bench_log,loop_full) signoff sim signoff/qpll.toml loop_full --corner $(CORNER)

# one development deck at one corner, in build/dev/DECK/CORNER
dev: $(DEV_COPY_$(DECK))
	$(PYTHON) scripts/dev.py $(DECK) $(CORNER) --out $(DEV_BUILD) $(if $(TEMP),--temp $(TEMP)) $(if $(VDD),--vdd $(VDD)) \
	    $(addprefix --copy ,$(DEV_COPY_$(DECK)))

# result tables of the README and datasheet from sign-off values
tables:
	$(PYTHON) scripts/tables.py $(or $(VALUES),build/signoff/qpll/spec/values.csv build/signoff/qvco_core/spec/values.csv) \
	    --config $(CONFIGS) $(if $(COMMIT),--commit $(COMMIT))

# one bench at tt, ss and ff in turn, recorded in doc/sweeps.md
corners: rtl
	$(PYTHON) scripts/sweeps.py corners --bench $(BENCH)

# one bench over temperature at one corner, recorded in doc/sweeps.md
sweep-temp: rtl
	$(PYTHON) scripts/sweeps.py temp --bench $(BENCH) --corner $(CORNER) --temps=$(TEMPS)

# every development deck at the crossed corners, outside CI; use make -j2 at most
crossings: $(foreach deck,$(CROSSING_DECKS),$(foreach corner,$(CROSSINGS),crossing.$(deck).$(corner)))
	$(PYTHON) scripts/crossings.py --out $(DEV_BUILD)

# A failing run is recorded and the others go on.
crossing_run = $(PYTHON) scripts/dev.py $(1) $(2) --out $(DEV_BUILD) --summary $(DEV_BUILD)/crossings.csv \
    $(addprefix --copy ,$(DEV_COPY_$(1)))

crossing.%:
	-$(call crossing_run,$(word 1,$(subst ., ,$*)),$(word 2,$(subst ., ,$*)))

crossing.cosim_dev.%: $(DEV_COPY_cosim_dev)
	-$(call crossing_run,cosim_dev,$*)

clean:
	rm -rf build

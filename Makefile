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

.PHONY: all setup rtl loop sim unit signoff test settle-full clean dev tables corners sweep-temp crossings

all: loop

include rtl/rtl.mk

setup:
	bash scripts/install.sh

# build the logic images from source
rtl: rtl-cosim $(RTL_RESET_VVP)

# main job: the closed loop at one corner, with its figures
# signoff sim also exits 1 when a row is missed, so the bench's last figure
# decides whether the run went through.
LOOP_LOG = build/signoff/qpll.sim.loop/spec/loop/$(CORNER)/command.log
loop: setup rtl
	rm -f $(LOOP_LOG)
	-signoff sim signoff/qpll.toml loop --corner $(CORNER)
	@grep -q '^cpu_minutes = ' $(LOOP_LOG) || { echo "make: the loop bench stopped before its figures"; exit 1; }

# one bench at one corner while designing
sim: rtl
	signoff sim signoff/qpll.toml $(BENCH) --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@for config in $(CONFIGS); do \
		echo "make: signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# tests and the whole sign-off, as CI runs them
test: setup
	$(MAKE) unit
	$(MAKE) signoff

# whole loop on transistors from the 10 ps step, outside CI (hours a corner)
settle-full: setup rtl
	signoff sim signoff/qpll.toml loop_full --corner $(CORNER)

# one development deck at one corner, in build/dev/DECK/CORNER
dev: $(DEV_COPY_$(DECK))
	$(PYTHON) scripts/dev.py $(DECK) $(CORNER) --out $(DEV_BUILD) $(if $(TEMP),--temp $(TEMP)) $(if $(VDD),--vdd $(VDD)) \
	    $(addprefix --copy ,$(DEV_COPY_$(DECK)))

# result tables of the README and datasheet from sign-off values
tables:
	$(PYTHON) scripts/tables.py $(or $(VALUES),build/signoff/qpll/spec/values.csv) $(if $(COMMIT),--commit $(COMMIT))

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

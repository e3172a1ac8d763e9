# scrim-quad
PYTHON ?= python3
CORNER ?= tt
BENCH ?= loop
DECK ?= qvco_dev
DEV_BUILD ?= build/dev
DEV_COPY_cosim_dev = $(RTL_COSIM_VVP) benches/cosim_dev.vec
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup rtl loop sim unit signoff test settle-full clean dev

all: loop

include rtl/rtl.mk

setup:
	bash scripts/install.sh

# build the logic images from source
rtl: rtl-cosim $(RTL_RESET_VVP)

# main job: the closed loop at one corner, with its figures
loop: setup rtl
	signoff sim signoff/qpll.toml loop --corner $(CORNER)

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

clean:
	rm -rf build

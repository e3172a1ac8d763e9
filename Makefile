# scrim-quad
PYTHON ?= python3
CORNER ?= tt
BENCH ?= loop
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup rtl loop sim unit signoff test settle-full clean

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

clean:
	rm -rf build

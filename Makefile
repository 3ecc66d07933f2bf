# ------------------------------------------------------------------------------
# Makefile    build, tests and sign-off of hazardfree-tileclock
# ------------------------------------------------------------------------------

TCLSH   ?= tclsh
SIGNOFF ?= signoff
CONFIG  := signoff/tileclock.toml
CORNER  ?= tt
BENCH   ?= osc
DECKS   ?= 2

KIT_CELLS := BUFx4_ASAP7_75t_R BUFx2_ASAP7_75t_R HB1xp67_ASAP7_75t_R \
             INVx1_ASAP7_75t_R INVx2_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R

.PHONY: all build kit rtl model test lock bench ring-mismatch signoff pending check plots clean

all: build

# ==============================================================================
# Build
# ==============================================================================

build: kit rtl model

kit: build/kit/asap7_cells.sp

build/kit/asap7_cells.sp: scripts/kitcells.tcl Makefile
	$(TCLSH) scripts/kitcells.tcl $@ $(KIT_CELLS)

rtl:
	$(TCLSH) scripts/build_rtl.tcl

model: build/model/ring_phase.osdi build/model/model_logic.so

build/model/ring_phase.osdi build/model/model_logic.so &: model/ring_phase.va scripts/build_model.tcl benches/model/model_logic.sv benches/logic/out_buf_model.sv $(wildcard rtl/*.sv)
	$(TCLSH) scripts/build_model.tcl

# ==============================================================================
# Runs
# ==============================================================================

# typical-corner lock, the main job
lock: build
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

# one bench at one corner: make bench BENCH=osc CORNER=ss_hot
bench: build
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# sampler null and trim over five seeds, outside CI: make ring-mismatch
# CORNER=ss_hot, and DECKS=1 to run two corners side by side
ring-mismatch: build
	$(TCLSH) scripts/ring_mismatch.tcl $(CORNER) $(DECKS)

test: build
	$(TCLSH) tests/all.tcl

signoff: build
	$(SIGNOFF) run $(CONFIG)

pending:
	$(TCLSH) scripts/pending.tcl signoff/pending

# what CI runs; the pending list is printed whatever the verdict
check:
	$(MAKE) test && $(MAKE) signoff; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

# datasheet plots from a loop run: make plots RUN=build/signoff/tileclock.sim.loop/spec/loop/tt LABEL="..."
plots:
	$(TCLSH) scripts/plots.tcl $(RUN) "$(LABEL)"

clean:
	rm -rf build

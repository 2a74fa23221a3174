# ----------------------------------------------------------------------------
# Makefile         views of every block, tests and sign-off
# ----------------------------------------------------------------------------

CARGO   ?= cargo
SIZER   := target/release/kudzu-sizer
BUFFER  := build/dac_buffer
TABLES  := build/tables
CHARTS  := build/charts
KIT_LIB := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
SOURCES := Cargo.toml Cargo.lock $(wildcard src/*.rs src/*/*.rs)
SIZED   := $(BUFFER)/sizes.toml $(BUFFER)/predicted.toml $(BUFFER)/dac_buffer.spice
EXTRACT := build/extracted
JOBS    ?= $(shell nproc)
PYTHON_EXE ?= python3

.PHONY: all test cargo-test signoff charts check-prediction check-resistors check-guard-ring clean

all: $(TABLES) $(CHARTS) $(SIZED) $(BUFFER)/tiles.stamp $(BUFFER)/dac_buffer.extracted.spice

# every target but clean needs the kit
ifneq ($(filter-out clean,$(or $(MAKECMDGOALS),all)),)
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set; it must name the folder that holds sky130A)
endif
ifeq ($(wildcard $(KIT_LIB)),)
$(error PDK_ROOT=$(PDK_ROOT) holds no sky130A model library ($(KIT_LIB)))
endif
endif

# each stage prints its own wall time
TIMED = @start=$$(date +%s); $(1); status=$$?; \
	echo "== stage $@ $$(( $$(date +%s) - start )) s"; exit $$status

# ----------------------------------------------------------------------------
# Sizer and tiles
# ----------------------------------------------------------------------------

$(SIZER): $(SOURCES)
	$(CARGO) build --release --locked
	@touch $@

$(SIZED) &: $(SIZER) designs/dac_buffer.toml signoff/dac_buffer.limits.toml $(TABLES)
	$(call TIMED,$(SIZER) size designs/dac_buffer.toml signoff/dac_buffer.limits.toml $(TABLES) $(BUFFER))

$(BUFFER)/tiles.stamp: $(SIZER) $(BUFFER)/sizes.toml
	$(SIZER) tiles $(BUFFER)/sizes.toml $(BUFFER)
	@touch $@

# The rows are judged on Magic's extraction of the top cell, with its
# fingers and unit strings folded back into the schematic's devices.
$(BUFFER)/dac_buffer.extracted.spice: $(BUFFER)/tiles.stamp
	rm -f $(EXTRACT)/dac_buffer.spice
	$(call TIMED,signoff extract -D folded= --out $(EXTRACT)/logs signoff/dac_buffer.toml dac_buffer)
	$(SIZER) fold-extraction $(EXTRACT)/dac_buffer.spice $@

# ----------------------------------------------------------------------------
# gm/ID tables and charts
# ----------------------------------------------------------------------------

# The tables hang on the sweep deck and the kit alone, so a patch under src/
# never sweeps them again. The sizer writes them aside and moves them in whole.
$(TABLES): benches/table_sweep.sp $(KIT_LIB) | $(SIZER)
	$(call TIMED,$(SIZER) tables $@ --jobs $(JOBS))
	@touch $@

$(CHARTS): $(TABLES) $(SIZER)
	$(SIZER) plot $(TABLES) $@
	@touch $@

charts: $(CHARTS)
	cp $(CHARTS)/*.svg doc/charts/

# ----------------------------------------------------------------------------
# Own checks
# ----------------------------------------------------------------------------

check-prediction: $(SIZED)
	$(SIZER) check-prediction $(BUFFER)

# The old extraction goes first, so a failed extract cannot pass on stale units.
check-resistors: $(BUFFER)/tiles.stamp
	rm -f $(EXTRACT)/resistors.spice
	signoff extract --out $(EXTRACT)/logs signoff/dac_buffer.toml resistors
	$(SIZER) check-resistors $(EXTRACT)/resistors.spice $(BUFFER)/resistors.spice

# LVS cannot see the outer guard ring, since every tile ties the substrate on
# its own, so this check reads the block's GDS with KLayout.
check-guard-ring: $(BUFFER)/tiles.stamp
	$(PYTHON_EXE) checks/guard_ring.py $(BUFFER)/dac_buffer.gds dac_buffer

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: cargo-test check-prediction check-resistors check-guard-ring signoff

cargo-test: all
	$(call TIMED,$(CARGO) test --release --locked)

signoff: all
	$(call TIMED,signoff run signoff/dac_buffer.toml)

clean:
	rm -rf build target

# ---------------------------------------------------------------------------
# Makefile: layout, tests and sign-off of rajprim
# ---------------------------------------------------------------------------

SHELL    := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
SIGNOFF  := signoff run signoff/rajprim.toml

# benches whose rows are met on the schematic at every corner
PRESIM_BENCHES := biasop noise

# cells drawn by the primitives' generators; their netlists are committed
PRIMITIVES := rp_switch_array rp_switch_array_p40 rp_switch_array_plvt40 \
              rp_switch_array_w10 rp_switch_array_nvt \
              rp_guard_ring rp_guard_ring_gap3 \
              rp_pair rp_pair_p rp_pair_cc2 rp_ccmirror rp_ccmirror_1to4 \
              rp_dnw_nfet rp_dnw_nfet_w20 \
              rp_moscap_10p rp_polyres_20k rp_mimcap_1p \
              rp_shield_route

# the primitives at their size limits, signed off like the cells above
SIZES := $(sort $(basename $(notdir $(wildcard layout/sizes/*.tcl))))

PACKAGE := $(wildcard rajprim/*.tcl)
LAYOUTS := $(PRIMITIVES:%=build/mag/%.mag) $(SIZES:%=build/sizes/mag/%.mag)

.PHONY: all layout test tests signoff presim netlists clean

all: layout

layout: $(LAYOUTS)

# One Magic run draws a cell and writes its .mag, GDS and netlist under
# the folder given.
define draw
@mkdir -p build/log
@echo "layout $*"
@RP_SCRIPT=$< $(MAGIC) tools/magic_run.tcl > build/log/$*.log 2>&1 \
    || { grep -E '^error|rror' build/log/$*.log | tail -5; exit 1; }
@test -f $@ -a -f $(1)/spice/$*.spice -a -f $(1)/gds/$*.gds \
    || { echo "layout $*: a view is missing after the run"; exit 1; }
endef

build/mag/%.mag: layout/%.tcl $(PACKAGE) tools/magic_run.tcl
	$(call draw,build)

build/sizes/mag/%.mag: layout/sizes/%.tcl $(PACKAGE) tools/magic_run.tcl
	$(call draw,build/sizes)

# Copies the generated netlists into cells/ after a deliberate change.
netlists: layout
	@mkdir -p cells/sizes
	@for cell in $(PRIMITIVES); do cp build/spice/$$cell.spice cells/$$cell.spice; done
	@for cell in $(SIZES); do cp build/sizes/spice/$$cell.spice cells/sizes/$$cell.spice; done

# tcltest suite inside Magic; a whole run writes build/tests/counts, and a
# subset chosen with RP_TESTS always fails.  Magic exits with the suite's
# status, so any other exit status is a crash.
tests:
	@mkdir -p build/tests build/log
	@rm -f build/tests/status build/tests/counts
	@$(MAGIC) tests/all.tcl 2>&1 | tee build/log/tests.log \
	    | { grep -a -v '^\(Loading\|Sourcing\|Scaled\|Input style\|2 Magic\|    ubm\|The following types\|Using \|Processing\|Switching\|Starting\|Magic 8\|WARNING: RLIMIT\|Root cell\|Creating new\)' || true; }; \
	magic=$${PIPESTATUS[0]}; \
	status=$$(cat build/tests/status 2>/dev/null); \
	if [ "$$magic" != 0 ] && [ "$$magic" != "$$status" ]; then echo "tests: Magic exited with status $$magic"; exit 1; fi; \
	case "$$status" in \
	    "")       echo "tests: the suite wrote no status"; exit 1 ;; \
	    *[!0-9]*) echo "tests: build/tests/status holds '$$status', not an exit status"; exit 1 ;; \
	esac; \
	if [ -n "$${RP_TESTS+set}" ]; then \
	    echo "tests: a subset of the suite ran (RP_TESTS=$$RP_TESTS); only a whole run without RP_TESTS can pass"; \
	    exit 1; \
	fi; \
	exit $$status

signoff: layout
	$(SIGNOFF)

# Every corner of a release, on the hand-written schematics; verdicts in
# build/presim/spec/table.md
presim:
	signoff sim signoff/rajprim.toml $(PRESIM_BENCHES) --schematic --samples 0 \
	    -D scope=release --out build/presim

# Every step runs; the last line counts the tcltest cases.
test: layout
	@status=0; \
	$(MAKE) --no-print-directory tests || status=1; \
	$(SIGNOFF) || status=1; \
	echo "pending items (signoff/pending):"; grep -v '^#' signoff/pending | grep -a -v '^$$' | sed 's/^/  /'; \
	tclsh tools/counts.tcl build/tests/counts || status=1; \
	exit $$status

clean:
	rm -rf build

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

# cells placed from the primitives, with hand-written netlists
BLOCKS := rp_biasgen rp_quad rp_enls rp_lodrv

PACKAGE := $(wildcard rajprim/*.tcl)
DRAW    := tools/draw_batch.tcl
QUEUE   := build/queue
BLOCK_LAYOUTS := $(BLOCKS:%=build/mag/%.mag)
LAYOUTS := $(PRIMITIVES:%=build/mag/%.mag) $(SIZES:%=build/sizes/mag/%.mag) $(BLOCK_LAYOUTS)

# the views of each .mag given (a block has no generated netlist), and the
# list of a cell drawn alone
VIEWS    = $(foreach mag,$(1),$(mag) $(subst /mag/,/gds/,$(mag:.mag=.gds)) \
               $(if $(filter $(mag),$(BLOCK_LAYOUTS)),,$(subst /mag/,/spice/,$(mag:.mag=.spice))))
ALONE    = $(subst /,_,$(basename $@))

# batches of make -jN, one per core for a bare -j
JOBFLAG := $(lastword $(filter -j%,$(MAKEFLAGS)))
JOBS    := $(if $(JOBFLAG),$(or $(patsubst -j%,%,$(JOBFLAG)),$(shell nproc)),1)

.PHONY: all layout test tests check-layout signoff presim release netlists clean FORCE

all: layout

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

# Every cell out of date is listed by a second make, in which the cells'
# recipes only write their scripts to the list.  The list is shared out
# among JOBS batches, and a third make draws each batch in one Magic, so
# that the batches take jobs from make.  Each cell keeps its own rule, and
# a cell asked for by name is drawn alone.
layout:
	@mkdir -p $(QUEUE) build/log
	@rm -f $(QUEUE)/stale $(QUEUE)/batch-*
	@touch $(QUEUE)/stale
	@$(MAKE) --no-print-directory -s RP_STALE=$(QUEUE)/stale $(LAYOUTS)
	@sort $(QUEUE)/stale | awk -v jobs=$(JOBS) -v queue=$(QUEUE) \
	    '{ cell = $$1; sub(/.*\//, "", cell); sub(/\.tcl$$/, "", cell); print "layout " cell; \
	       print > (queue "/batch-" ((NR - 1) % jobs + 1)) }'
	@batches=$$(cd $(QUEUE) && ls batch-* 2> /dev/null | sed 's|$$|.drawn|; s|^|$(QUEUE)/|'); \
	if [ -n "$$batches" ]; then $(MAKE) --no-print-directory $$batches; fi
	@status=0; \
	for view in $(call VIEWS,$(LAYOUTS)); do \
	    test -f $$view || { echo "layout: $$view is missing after the run"; status=1; }; \
	done; \
	exit $$status

# One Magic draws the scripts listed in $(1), with its log in $(2).
# draw_batch.tcl names each failing cell and ends with a line "finished:".
# A run that stops early, whatever its status, fails, and the views of the
# cell it was drawing are removed because they may be half written.
define batch
RP_LIST=$(1) $(MAGIC) $(DRAW) < /dev/null > $(2) 2>&1; \
status=$$?; \
grep '^layout ' $(2); \
if ! grep -q '^finished:' $(2); then \
    set -- $$(sed -n 's/^drawing //p' $(2) | tail -1); \
    if [ $$# = 2 ]; then rm -f $$2/mag/$$1.mag $$2/gds/$$1.gds $$2/spice/$$1.spice; fi; \
    echo "layout: Magic stopped with status $$status $${1:+while drawing $$1 }(log in $(2))"; \
    exit 1; \
fi; \
test $$status = 0
endef

$(QUEUE)/%.drawn: $(QUEUE)/%
	@$(call batch,$<,build/log/layout-$*.log)

# A cell whose .mag is older than its script, the package or draw_batch.tcl
# is drawn again, and so is one with a view missing.
ifdef RP_STALE
define draw
$(file >>$(RP_STALE),$< $(1))
endef
else
define draw
@mkdir -p $(QUEUE) build/log
@echo "layout $*"
@echo "$< $(1)" > $(QUEUE)/$(ALONE)
@$(call batch,$(QUEUE)/$(ALONE),build/log/$(ALONE).log)
@for view in $(call VIEWS,$@); do \
    test -f $$view || { echo "layout $*: $$view is missing after the run"; exit 1; }; \
done
endef
endif

$(foreach mag,$(LAYOUTS),$(if $(filter-out $(wildcard $(call VIEWS,$(mag))),$(call VIEWS,$(mag))),$(eval $(mag): FORCE)))

build/mag/%.mag: layout/%.tcl $(PACKAGE) $(DRAW)
	$(call draw,build)

build/sizes/mag/%.mag: layout/sizes/%.tcl $(PACKAGE) $(DRAW)
	$(call draw,build/sizes)

# ---------------------------------------------------------------------------
# Netlists, tests and sign-off
# ---------------------------------------------------------------------------

# Magic's start-up and progress lines, left out of what a run shows
MAGIC_NOISE := ^\(Loading\|Sourcing\|Scaled\|Input style\|2 Magic\|    ubm\|The following types\|Using \|Processing\|Switching\|Starting\|Magic 8\|WARNING: RLIMIT\|Root cell\|Creating new\)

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
	    | { grep -a -v '$(MAGIC_NOISE)' || true; }; \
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

# Guard rings and shielded routes of the assembled cells against their
# floorplans.  The check ends with a line "check-layout: passed" or
# "check-layout: failed"; a run without that line stopped early.
check-layout: layout
	@mkdir -p build/log
	@$(MAGIC) tools/check_layout.tcl < /dev/null 2>&1 | tee build/log/check-layout.log \
	    | { grep -a -v '$(MAGIC_NOISE)\|^CIF output style\|^Cell .* read from path' || true; }; \
	status=$${PIPESTATUS[0]}; \
	if ! grep -a -q '^check-layout: \(passed\|failed\)' build/log/check-layout.log; then \
	    echo "check-layout: Magic stopped with status $$status before the check ended (log in build/log/check-layout.log)"; \
	    exit 1; \
	fi; \
	if [ "$$status" = 0 ] && ! grep -a -q '^check-layout: passed' build/log/check-layout.log; then \
	    echo "check-layout: the check failed but Magic exited with status 0"; \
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

# A release: the schematics at every corner, then every check at the
# release's corners with nothing left open
release: layout
	$(MAKE) --no-print-directory presim
	$(SIGNOFF) -D scope=release --release

# Every step runs; the last line counts the tcltest cases.
test: layout
	@status=0; \
	$(MAKE) --no-print-directory tests || status=1; \
	$(MAKE) --no-print-directory check-layout || status=1; \
	$(SIGNOFF) || status=1; \
	echo "pending items (signoff/pending):"; grep -v '^#' signoff/pending | grep -a -v '^$$' | sed 's/^/  /'; \
	tclsh tools/counts.tcl build/tests/counts || status=1; \
	exit $$status

clean:
	rm -rf build

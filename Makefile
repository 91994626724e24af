# inpulse: make (views, lib/, docs/), make check (what CI runs), make lab LAB=01, make block
SHELL := /bin/bash
# the one process kit this library is drawn for; anything else stops here with its name
PDK ?= sky130A
ifneq ($(PDK),sky130A)
$(error PDK=$(PDK): inpulse is drawn for sky130A only; there is no kit "$(PDK)" for it)
endif
ifeq ($(wildcard $(PDK_ROOT)/$(PDK)/libs.tech),)
$(error no kit $(PDK) under PDK_ROOT="$(PDK_ROOT)": set PDK_ROOT to the folder that holds $(PDK)/libs.tech)
endif
# (ngspice ignores it: flow/spiceinit.tcl sets num_threads=1 in every run folder; make -j does the parallelism)
export OMP_NUM_THREADS := 1
CELLS := $(notdir $(wildcard cells/*))
FAULT_KINDS := spacing.magic spacing.klayout contact.lvs swap.lvs swap.func inner.lvs inner.func lef.lef
CHECKS := $(CELLS:%=build/%/checks.txt) build/tap/checks.txt
FAULTS := $(foreach c,$(CELLS),$(FAULT_KINDS:%=build/faults/$(c)/%.txt))
FLOW := $(wildcard flow/*.tcl)
CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95
# cells whose Liberty is committed are regenerated and compared; tests/run.tcl fails every cell
# that has none (a missing view is reported, not generated at check time)
LIBCELLS := $(sort $(foreach f,$(wildcard lib/liberty/*__tt_025C_1v80.lib),$(firstword $(subst __tt_025C_1v80.lib, ,$(notdir $(f))))))
FRESHLIBS := $(foreach c,$(LIBCELLS),$(foreach k,$(CORNERS),build/liberty/$(c)__$(k).lib))
LABS := $(notdir $(wildcard labs/[0-9]*))
LABRUNS := $(foreach l,$(LABS),build/labs/$(l).ref.txt build/labs/$(l).skel.txt) \
           $(foreach l,$(LABS),$(if $(wildcard labs/$(l)/planted.tcl),build/labs/$(l).planted.txt))

.PHONY: all gds datasheets docs compare kit_char check checks faults labs xor robust liberty libchecks synth lib lef refs lab block clean
.DELETE_ON_ERROR:

# the main job, in minutes: LEF views, the reference copies and the datasheets (with a picture
# from the GDS) from the committed Liberty; `make docs` adds the kit comparison, whose method
# check characterizes two kit cells (about half an hour), and `make lib` is the hours-long
# characterization
all: refs lef gds datasheets

# the GDS view of every cell (build/gds/, never committed)
gds: $(CELLS:%=build/gds/%.gds)
# one-page datasheets from lib/ (and a picture from the GDS view)
datasheets: lef gds
	@for c in $(CELLS); do tclsh flow/datasheet.tcl $$c || exit 1; done
# datasheets, our cells against the kit's, and the reports of the last make check
docs: datasheets
	@$(MAKE) --no-print-directory compare
	@for f in gates faults block/block; do if [ -f build/$$f.md ]; then cp build/$$f.md docs/$$(basename $$f).md; fi; done
# the comparison with the kit (docs/kit_compare.md) from the committed lib/, with the method's offset
# measured on kit cells that flow/char characterizes itself (extracted from the kit's .mag in build/)
KITMAG = $$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag
KITCHAR := sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dlxtp_1
compare: $(KITCHAR:%=build/kit_char/%.tt_025C_1v80.lib)
	@tclsh flow/kit_compare.tcl -calib docs/kit_compare.md
kit_char: $(KITCHAR:%=build/kit_char/%.tt_025C_1v80.lib)
build/kit_char/%.tt_025C_1v80.lib: flow/char/selftest/%.spec.tcl $(wildcard flow/char/*.tcl)
	@mkdir -p build/kit_char/$*
	@MAG=$(KITMAG)/$*.mag MAGPATH="$(KITMAG)" OUTDIR=build/kit_char/$* magic -dnull -noconsole \
	  -rcfile $$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/extract.tcl > build/kit_char/$*.ext.log 2>&1
	@CHAR_SPEC=$< CHAR_PEX=build/kit_char/$*/$*.pex.spice CHAR_MAG=$(KITMAG)/$*.mag CHAR_WORK=build/kit_char/$*/work \
	  tclsh flow/char/char.tcl $* tt_025C_1v80 $@ > $@.log 2>&1 || rm -f $@

# --- per-cell checks (independent: make -j runs them side by side) ---
# abutment arrays of every ordered pair of our cells and of each beside twenty kit cells
# (flow/pairs.tcl), Magic full DRC and the KLayout deck
PAIRS := build/pairs/ours.txt build/pairs/kit.txt
checks: $(CHECKS) $(PAIRS) build/extract_env.txt
# extraction independent of the environment it runs in (tests/extract_env.tcl, about 5 s)
build/extract_env.txt: tests/extract_env.tcl flow/extract.tcl flow/netlist.tcl flow/magic_common.tcl cells/inpulse__sub4_1/inpulse__sub4_1.mag
	@tclsh tests/extract_env.tcl > $@.tmp 2>&1; mv $@.tmp $@
build/pairs/%.txt: flow/pairs.tcl flow/pairs_kit.txt $(FLOW) $(wildcard cells/*/*.mag) tech/inpulse__tap_1.mag
	@mkdir -p build/pairs
	@tclsh flow/pairs.tcl $* > build/pairs/$*.log 2>&1 || true
	@test -f $@ || echo "pairs_$*_complete FAIL flow/pairs.tcl crashed, see build/pairs/$*.log" > $@
define cell_rules
build/$(1)/checks.txt: $(wildcard cells/$(1)/*) $(FLOW)
	@mkdir -p build/$(1)
	@tclsh flow/check_cell.tcl $(1) > build/$(1)/checks.log 2>&1 || true
	@test -f $$@ || echo "checks FAIL check_cell.tcl crashed, see build/$(1)/checks.log" > $$@
lib/lef/$(1).lef: cells/$(1)/$(1).mag flow/lef.tcl
	@mkdir -p lib/lef build/$(1)
	@MAG=$$< MAGPATH="tech cells/$(1)" OUT=$$@ magic -dnull -noconsole \
	  -rcfile $$$$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/lef.tcl > build/$(1)/lef.log 2>&1
build/gds/$(1).gds: cells/$(1)/$(1).mag flow/gds.tcl
	@mkdir -p build/gds
	@MAG=$$< MAGPATH="tech cells/$(1)" OUT=$$@ magic -dnull -noconsole \
	  -rcfile $$$$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/gds.tcl > $$@.log 2>&1
endef
$(foreach c,$(CELLS),$(eval $(call cell_rules,$(c))))

# --- Liberty from our own ngspice runs (flow/char), one session per cell and corner ---
# the characterization extracts into its own folder so it never races the checks
define char_rules
build/char/$(1)/ext/$(1).pex.spice: cells/$(1)/$(1).mag flow/extract.tcl flow/netlist.tcl
	@mkdir -p build/char/$(1)/ext
	@MAG=$$< MAGPATH="tech cells/$(1)" OUTDIR=build/char/$(1)/ext magic -dnull -noconsole \
	  -rcfile $$$$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/extract.tcl > build/char/$(1)/ext/log 2>&1
build/liberty/$(1)__%.lib: build/char/$(1)/ext/$(1).pex.spice cells/$(1)/spec.tcl $(wildcard flow/char/*.tcl)
	@mkdir -p build/liberty
	@CHAR_PEX=$$< tclsh flow/char/char.tcl $(1) $$* $$@ > $$@.log 2>&1 || rm -f $$@ $$(basename $$@ .lib).res
# the committed record replayed (no simulation): decks must match the recorded digests
build/replay/$(1)__%.lib: build/char/$(1)/ext/$(1).pex.spice lib/liberty/$(1)__%.res cells/$(1)/spec.tcl $(wildcard flow/char/*.tcl)
	@mkdir -p build/replay
	@CHAR_REPLAY=lib/liberty/$(1)__$$*.res CHAR_PEX=$$< CHAR_WORK=build/replay/$(1) \
	  tclsh flow/char/char.tcl $(1) $$* $$@ > $$@.log 2>&1 || rm -f $$@
# test of the replay: the extracted netlist with one capacitor added must not replay
build/replay/$(1).stale.txt: build/char/$(1)/ext/$(1).pex.spice lib/liberty/$(1)__ss_100C_1v60.res $(wildcard flow/char/*.tcl)
	@mkdir -p build/replay/$(1)_stale
	@sed 's/^\.ends/Cstale VPWR VGND 1f\n.ends/' $$< > build/replay/$(1)_stale/$(1).pex.spice
	@if CHAR_REPLAY=lib/liberty/$(1)__ss_100C_1v60.res CHAR_PEX=build/replay/$(1)_stale/$(1).pex.spice \
	  CHAR_WORK=build/replay/$(1)_stale tclsh flow/char/char.tcl $(1) ss_100C_1v60 build/replay/$(1)_stale/x.lib \
	  > build/replay/$(1)_stale/log 2>&1; then echo "stale_record_caught FAIL a netlist with an added capacitor replayed"; \
	  elif grep -q "differs from the recorded one" build/replay/$(1)_stale/log; then echo "stale_record_caught ok $$$$(grep -o 'deck [^ ]* differs' build/replay/$(1)_stale/log | head -1)"; \
	  else echo "stale_record_caught FAIL replay failed for another reason: $$$$(tail -1 build/replay/$(1)_stale/log)"; fi > $$@
endef
$(foreach c,$(LIBCELLS),$(eval $(call char_rules,$(c))))
liberty: $(FRESHLIBS)

# --- Liberty checks: committed == regenerated, OpenSTA and yosys read it, one arc re-simulated,
#     and a copy with that delay halved must fail the re-simulation.
# CI budget: every cell at three corners is about 34 CPU-hours (the SI/SE/DE side sessions of the
# scan and enable flops are the slow ones; docs/char_speed.md). `make check` simulates tt afresh for
# the cells listed in flow/char/fresh_cells (pgen_1 and ssaspl_1; Liberty byte-equal to the committed
# one, deck digests equal to the recorded ones) and replays every corner of every cell from its
# committed session record (flow/char/charlib.tcl run_ngspice): each deck is written again from
# today's netlist, spec and code and must match its recorded digest, and the Liberty written from
# the recorded results must equal the committed one byte for byte. resim simulates one arc of
# every cell afresh (within 10 % of its table value).
CHECK_CORNER := tt_025C_1v80
# ORFS synthesis (yosys, SWAP_ARITH_OPERATORS=1 as in ORFS's gcd) of a design of ours that uses
# none of our cells, with our tt Liberty beside the kit's (flow/synth_check.tcl): the Liberty the
# writer gives today (replayed from the records) must synthesize; the tt files of pgen_1,
# pgen5_1 and sub4_1 as committed before their statetable (tests/cases/synth/before/) must stop
# synthesis with yosys's abc9_box error
SYNTH_BEFORE := $(wildcard tests/cases/synth/before/*.lib)
SYNTH_NOW := $(LIBCELLS:%=build/replay/%__$(CHECK_CORNER).lib)
SYNTH_OTHERS := $(filter-out $(SYNTH_BEFORE:tests/cases/synth/before/%=lib/liberty/%),$(wildcard lib/liberty/*__$(CHECK_CORNER).lib))
SYNTH_DEPS := flow/synth_check.tcl flow/orfs_make.tcl $(wildcard tests/cases/synth/*.*)
SYNTHCHECKS := build/synth/synth_orfs.txt build/synth/synth_orfs_old.txt
synth: $(SYNTHCHECKS)
build/synth/synth_orfs.txt: $(SYNTH_NOW) $(SYNTH_DEPS)
	@mkdir -p build/synth; rm -f $@
	@tclsh flow/synth_check.tcl pass $@ $(SYNTH_NOW) > $@.log 2>&1 || true
	@test -f $@ || echo "synth_orfs FAIL flow/synth_check.tcl crashed, see $@.log" > $@
build/synth/synth_orfs_old.txt: $(SYNTH_BEFORE) $(SYNTH_OTHERS) $(SYNTH_DEPS)
	@mkdir -p build/synth; rm -f $@
	@tclsh flow/synth_check.tcl caught $@ $(SYNTH_BEFORE) $(SYNTH_OTHERS) > $@.log 2>&1 || true
	@test -f $@ || echo "synth_orfs_old_caught FAIL flow/synth_check.tcl crashed, see $@.log" > $@
FRESH_CELLS := $(filter $(LIBCELLS),$(shell cat flow/char/fresh_cells))
# the gates of issue 12 on every committed Liberty (flow/char/lib_gates.tcl): output limits, the
# constraint and pulse-width tables against every recorded sweep point and the tightest
# midpoints simulated afresh, the pulsed latches' transparent arcs against OpenSTA; and the
# gates themselves at their limits and on the files committed before them (tests/faults/liberty_gates.tcl)
GATECHECKS := $(foreach c,$(LIBCELLS),$(foreach k,$(CORNERS),build/libcheck/$(c).$(k).gates.txt))
GATETESTS := $(foreach g,limits midpoint pins transparent,build/libcheck/gates_$(g).txt)
define gate_rules
build/libcheck/$(1).$(2).gates.txt: build/char/$(1)/ext/$(1).pex.spice lib/liberty/$(1)__$(2).lib lib/liberty/$(1)__$(2).res cells/$(1)/spec.tcl $(wildcard flow/char/*.tcl) flow/liberty_read.tcl
	@mkdir -p build/libcheck
	@CHAR_PEX=$$< tclsh flow/char/lib_gates.tcl $(1) $(2) > $$@.tmp 2>&1; mv $$@.tmp $$@
endef
$(foreach c,$(LIBCELLS),$(foreach k,$(CORNERS),$(eval $(call gate_rules,$(c),$(k)))))
build/libcheck/gates_%.txt: tests/faults/liberty_gates.tcl $(wildcard flow/char/*.tcl) $(wildcard tests/cases/liberty_before/*.lib) \
  $(wildcard lib/liberty/*.lib) build/char/inpulse__ssaspl_1/ext/inpulse__ssaspl_1.pex.spice
	@mkdir -p build/libcheck
	@tclsh tests/faults/liberty_gates.tcl $* > $@.tmp 2>&1; mv $@.tmp $@
LIBCHECKS := $(foreach c,$(LIBCELLS),build/libcheck/$(c).txt) $(foreach c,$(FRESH_CELLS),build/libcheck/$(c).fresh.txt) \
  $(GATECHECKS) $(GATETESTS) build/leak/off_tt_025C_1v80/off.log build/libcheck/gate_resim.txt
# resim's 10 % gate at +-11 % and +-9 % (the fresh delay of ssaspl_1's resim run reused)
build/libcheck/gate_resim.txt: build/libcheck/inpulse__ssaspl_1.txt tests/faults/gate_limits.tcl tests/faults/lib_edit.tcl
	@tclsh tests/faults/gate_limits.tcl resim > $@.tmp 2>&1; mv $@.tmp $@
libchecks: $(LIBCHECKS) $(SYNTHCHECKS)
# one off nfet_01v8 and pfet_01v8_hvt at tt, at ngspice's default gmin and at the leakage part's
# (flow/char/offcurrent.tcl, one session of ~15 s); tests/run.tcl asserts what gmin does
build/leak/off_%/off.log: flow/char/offcurrent.tcl flow/char/charlib.tcl
	@mkdir -p $(dir $@)
	@tclsh flow/char/offcurrent.tcl $* "" $(dir $@) > $(dir $@)offcurrent.txt 2>&1 || rm -f $@
build/libcheck/%.fresh.txt: build/liberty/%__$(CHECK_CORNER).lib
	@mkdir -p build/libcheck
	@{ if cmp -s build/liberty/$*__$(CHECK_CORNER).lib lib/liberty/$*__$(CHECK_CORNER).lib; then echo "equal_$(CHECK_CORNER) ok"; \
	   else echo "equal_$(CHECK_CORNER) FAIL lib/liberty/$*__$(CHECK_CORNER).lib differs from the regenerated file (or is missing)"; fi; \
	   if [ -n "$$(grep '^DECK' lib/liberty/$*__$(CHECK_CORNER).res 2>/dev/null)" ] && \
	      cmp -s <(grep '^DECK' build/liberty/$*__$(CHECK_CORNER).res) <(grep '^DECK' lib/liberty/$*__$(CHECK_CORNER).res); then echo "record_$(CHECK_CORNER) ok"; \
	   else echo "record_$(CHECK_CORNER) FAIL the fresh decks' digests differ from those recorded in lib/liberty/$*__$(CHECK_CORNER).res (or it is missing)"; fi; \
	 } > $@.tmp; mv $@.tmp $@
build/libcheck/%.txt: $(foreach k,$(CORNERS),build/replay/%__$(k).lib) build/replay/%.stale.txt
	@mkdir -p build/libcheck
	@{ for k in $(CORNERS); do \
	     if [ -f build/replay/$*__$$k.lib ] && cmp -s build/replay/$*__$$k.lib lib/liberty/$*__$$k.lib; then echo "replay_$$k ok"; \
	     else echo "replay_$$k FAIL $$(tail -1 build/replay/$*__$$k.lib.log 2>/dev/null) (lib/liberty/$*__$$k.lib not reproduced from its record)"; fi; \
	   done; \
	   cat build/replay/$*.stale.txt; \
	   for k in $(CORNERS); do \
	     if tclsh flow/char/sta_check.tcl lib/liberty/$*__$$k.lib > $@.sta_$$k.log 2>&1; then echo "sta_$$k ok"; \
	     else echo "sta_$$k FAIL $$(tail -1 $@.sta_$$k.log)"; fi; \
	   done; \
	   if CHAR_PEX=build/char/$*/ext/$*.pex.spice tclsh flow/char/resim.tcl $* lib/liberty/$*__tt_025C_1v80.lib > $@.resim.log 2>&1; \
	   then echo "resim ok $$(tail -1 $@.resim.log)"; else echo "resim FAIL $$(tail -1 $@.resim.log)"; fi; \
	   if CHAR_PEX=build/char/$*/ext/$*.pex.spice tclsh flow/char/fault_halve.tcl $* lib/liberty/$*__tt_025C_1v80.lib > $@.halve.log 2>&1; \
	   then echo "halved_delay_caught ok $$(tail -1 $@.halve.log)"; else echo "halved_delay_caught FAIL $$(tail -1 $@.halve.log)"; fi; \
	 } > $@.tmp; mv $@.tmp $@

build/tap/checks.txt: tech/inpulse__tap_1.mag $(FLOW)
	@mkdir -p build/tap
	@tclsh flow/check_tap.tcl > build/tap/checks.log 2>&1 || true
	@test -f $@ || echo "checks FAIL check_tap.tcl crashed, see build/tap/checks.log" > $@

# --- damaged copies that the checks must catch ---
# the template band check and the rebuild check at their limits (tests/faults/template_damage.tcl,
# rebuild_damage.tcl); the template cases read ssaspl_1's GDS from its checks
GATEFAULTS := build/gatefaults/template.txt build/gatefaults/rebuild.txt build/gatefaults/lef_rules.txt build/gatefaults/pairs_before.txt \
  build/gatefaults/stub_tools.txt build/gatefaults/drc_limits.txt $(foreach g,lvs lef func bands block,build/gatefaults/gate_$(g).txt)
faults: $(FAULTS) $(GATEFAULTS)
build/gatefaults/template.txt: tests/faults/template_damage.tcl flow/template_check.py build/inpulse__ssaspl_1/checks.txt $(wildcard tests/cases/layout_before/*)
	@mkdir -p $(dir $@)
	@tclsh tests/faults/template_damage.tcl > $@.tmp 2>&1; mv $@.tmp $@
build/gatefaults/rebuild.txt: tests/faults/rebuild_damage.tcl flow/rebuild.tcl flow/draw.tcl $(wildcard cells/inpulse__c2latch_1/*)
	@mkdir -p $(dir $@)
	@tclsh tests/faults/rebuild_damage.tcl > $@.tmp 2>&1; mv $@.tmp $@
# the pair arrays with sub4_1 and sspl_1 as committed before their nsdm fix must fail the KLayout deck
build/gatefaults/pairs_before.txt: flow/pairs.tcl $(FLOW) $(wildcard tests/cases/layout_before/*.mag)
	@mkdir -p $(dir $@)
	@tclsh flow/pairs.tcl ours $(wildcard tests/cases/layout_before/*.mag) > $@.log 2>&1 || true
	@if grep -q "^pairs_ours_klayout FAIL" build/pairs_replaced/ours.txt 2>/dev/null; then \
	   echo "pairs_before_caught ok $$(grep '^pairs_ours_klayout' build/pairs_replaced/ours.txt)"; \
	 else echo "pairs_before_caught FAIL the arrays with the layouts committed before passed or did not run: $$(tail -1 $@.log)"; fi > $@
# a broken tool is never a pass: the damage stage with klayout, netgen or ngspice a stub that
# exits 1 (in a copy of the tracked sources) must miss what that tool catches
build/gatefaults/stub_tools.txt: tests/faults/stub_tools.tcl tests/faults/damage.tcl $(FLOW) Makefile
	@mkdir -p $(dir $@)
	@tclsh tests/faults/stub_tools.tcl > $@.tmp 2>&1; mv $@.tmp $@
# DRC width and spacing 5 nm under and exactly at the rule, li1/met1/poly/diff, both decks
build/gatefaults/drc_limits.txt: tests/faults/drc_limits.tcl $(FLOW)
	@mkdir -p $(dir $@)
	@tclsh tests/faults/drc_limits.tcl > $@.tmp 2>&1; mv $@.tmp $@
# LVS device size, LEF pin position, logic levels, lab bands, block slack at their limits
# (tests/faults/gate_limits.tcl; LVS and the bands read ssaspl_1's and every lab cell's checks)
build/gatefaults/gate_%.txt: tests/faults/gate_limits.tcl tests/faults/lib_edit.tcl $(FLOW) $(CHECKS) block/sta_verdict.tcl
	@mkdir -p $(dir $@)
	@tclsh tests/faults/gate_limits.tcl $* > $@.tmp 2>&1; mv $@.tmp $@
build/gatefaults/lef_rules.txt: tests/faults/lef_rules.tcl flow/pingrid.tcl flow/checks.tcl lib/lef/inpulse__c2latch_1.lef lib/lef/inpulse__tap_1.lef
	@mkdir -p $(dir $@)
	@tclsh tests/faults/lef_rules.tcl > $@.tmp 2>&1; mv $@.tmp $@
build/faults/%.txt: $(FLOW) tests/faults/damage.tcl
	@mkdir -p $(dir $@)
	@c=$$(basename $$(dirname $@)); k=$$(basename $@ .txt); \
	 tclsh tests/faults/damage.tcl $$c $${k%.*} $${k#*.} > $@.log 2>&1 || true
	@test -f $@ || echo "$@ MISSED damage run crashed, see $@.log" > $@

# --- lab graders: the reference must score full marks, the skeleton must fail item by item ---
labs: $(LABRUNS)
# the reference grade takes DRC, LVS and function from the per-cell checks of the same file (the
# grader compares the digest of the .mag they checked) and measures the margin itself
build/labs/%.ref.txt: $(FLOW) $(wildcard labs/*/*) $(CHECKS)
	@mkdir -p build/labs
	@c=$$(grep -o -m1 'cell inpulse__[a-z0-9_]*' labs/$*/check.tcl | cut -d' ' -f2); \
	 GRADE_REUSE=build/$$c tclsh labs/$*/check.tcl > $@.tmp 2>&1; echo "exit $$?" >> $@.tmp; mv $@.tmp $@
build/labs/%.skel.txt: $(FLOW) $(wildcard labs/*/*)
	@mkdir -p build/labs
	@tclsh labs/$*/check.tcl labs/$*/skeleton.mag > $@.tmp 2>&1; echo "exit $$?" >> $@.tmp; mv $@.tmp $@

# --- grader robustness on bad inputs (tests/cases/robust.tcl) ---
ROBUST := missing empty garbled wrongtop labels nonconverge
robust: $(ROBUST:%=build/robust/%.txt)
build/robust/%.txt: tests/cases/robust.tcl $(FLOW)
	@mkdir -p build/robust
	@tclsh tests/cases/robust.tcl $* > $@.tmp 2>&1; mv $@.tmp $@

# --- no cell equals a kit cell: KLayout XOR of diff, poly, li1, met1 (needs the GDS from checks) ---
KITGDS = $$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
xor: build/xor.txt build/xor_selftest.txt build/xor_window.txt
build/xor.txt: $(CHECKS) flow/xor_kit.py
	@klayout -b -r flow/xor_kit.py -rd kit=$(KITGDS) -rd report=$@ \
	  -rd ours="$(foreach c,$(CELLS),build/$(c)/$(c)_taps.gds:$(c)) build/tap/inpulse__tap_1_taps.gds:inpulse__tap_1" > $@.log 2>&1 || true
# test of the window search: the kit's dlxtp_1 between two fill cells must be found at x 0.92
build/xor_window.txt: flow/xor_kit.py tests/faults/xor_window.py
	@mkdir -p build
	@klayout -b -r tests/faults/xor_window.py -rd kit=$(KITGDS) -rd out=build/xor_window.gds > $@.log 2>&1 || true
	@klayout -b -r flow/xor_kit.py -rd kit=$(KITGDS) -rd report=$@ -rd ours="build/xor_window.gds:xor_window_case" >> $@.log 2>&1 || true
# test of the test: a kit cell compared with the kit must give an XOR of zero
build/xor_selftest.txt: flow/xor_kit.py
	@mkdir -p build
	@klayout -b -r flow/xor_kit.py -rd kit=$(KITGDS) -rd report=$@ \
	  -rd ours="$(KITGDS):sky130_fd_sc_hd__dlxtp_1" > $@.log 2>&1 || true

build/labs/%.planted.txt: $(FLOW) $(wildcard labs/*/*) tests/faults/damage.tcl $(CHECKS)
	@mkdir -p build/labs
	@tclsh labs/$*/planted.tcl > $@.tmp 2>&1; mv $@.tmp $@

# --- committed views regenerated ---
lib: lef liberty
	@mkdir -p lib/liberty
	@for f in $(FRESHLIBS); do test -f $$f && cp $$f $${f%.lib}.res lib/liberty/; done
lef: $(CELLS:%=lib/lef/%.lef) lib/lef/inpulse__tap_1.lef
lib/lef/inpulse__tap_1.lef: tech/inpulse__tap_1.mag flow/lef.tcl
	@mkdir -p lib/lef build/tap
	@MAG=$< MAGPATH="tech" OUT=$@ magic -dnull -noconsole \
	  -rcfile $$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/lef.tcl > build/tap/lef.log 2>&1

# reference documents, copied by command (nothing retyped)
refs:
	@if [ -d ../shared/references ]; then mkdir -p docs/references; \
	   cp ../shared/references/*.txt ../shared/references/INDEX.md docs/references/; \
	 else echo "refs: no ../shared/references beside this clone; the committed copies in docs/references/ stand"; fi

# stages run one after another, each with make -j inside; the block (one serial ORFS run) shares
# the last stage with the Liberty checks so both cores stay busy
STAGES := checks faults labs+robust+xor libchecks+block
check:
	@rm -f build/stage_times.txt; mkdir -p build; all=$$(date +%s); \
	 for st in $(STAGES); do t=$$(date +%s); \
	   $(MAKE) --no-print-directory -k -j$${JOBS:-$$(getconf _NPROCESSORS_ONLN)} $$(echo $$st | tr + ' '); rc=$$?; \
	   echo "stage $$st: $$(( $$(date +%s) - t )) s, exit $$rc" | tee -a build/stage_times.txt; \
	 done; \
	 echo "stages total: $$(( $$(date +%s) - all )) s" | tee -a build/stage_times.txt; \
	 tclsh tests/faults/table.tcl; \
	 tclsh tests/run.tcl

lab:
	@tclsh labs/$(LAB)_*/check.tcl

# the OpenROAD block that uses every row cell; merged-GDS DRC, LVS and STA (block/run.tcl)
block: build/block/checks.txt build/block/spec.txt
# the block's spec (block/spec.tcl) against what OpenSTA applied at each corner, and damaged SDC
# copies and a wrong RC pairing timed afresh, which must be reported (tests/block_spec.tcl)
build/block/spec.txt: build/block/checks.txt tests/block_spec.tcl block/spec.tcl block/sta.tcl block/constraint.sdc
	@tclsh tests/block_spec.tcl > $@.tmp 2>&1; mv $@.tmp $@
build/block/checks.txt: $(wildcard block/*) $(wildcard lib/lef/*.lef) $(wildcard lib/liberty/*.lib) $(wildcard cells/*/*.mag) $(FLOW)
	@mkdir -p build/block
	@tclsh block/run.tcl > build/block/run.log 2>&1 || true
	@test -f $@ || echo "orfs FAIL block/run.tcl crashed, see build/block/run.log" > $@

clean:
	rm -rf build

# inpulse

A SKY130 (sky130A) standard-cell library that is also a set of graded layout labs: a clocked-inverter
latch, a PPCFF-style flop, the 7-transistor SSASPL pulsed latch, pulse generators, a pulsed-latch
shift register, mux-scan and enable flops. Every cell is hand-placed in Magic, checked in DRC (Magic
and the kit's KLayout deck) and LVS (netgen, against a hand-written CDL), and simulated after
extraction against its Verilog model.

## Set-up (a fresh machine of this kind: PDK_ROOT set, tools on PATH)

    make          # the main job, in minutes: LEF and GDS views, reference copies, datasheets
    make check    # the full check that CI runs (bash .ci/run calls it)

## Targets

| target | what it does |
|---|---|
| `make` | regenerates `lib/lef/*.lef` from the .mag sources, writes each cell's GDS view into `build/gds/` (`make gds`), copies `../shared/references` into `docs/references/` when it is there, and writes the datasheets from the committed Liberty with a picture rendered from the GDS view (`make datasheets`); the kit comparison is `make docs`, the hours-long characterization `make lib` |
| `make check` | per cell, in parallel (`JOBS` jobs, default: the number of online cores, `getconf _NPROCESSORS_ONLN`; `nproc` would say 1 because the Makefile exports OMP_NUM_THREADS=1, which nproc honours): Magic DRC full and KLayout DRC of the cell between taps and in an abutment array with kit cells, extraction, LVS, ngspice function test at tt and ss on the R+C extraction vs Icarus on the Verilog model, LEF pin shapes and byte equality with `lib/`; the tt Liberty of every cell regenerated and compared byte for byte (and its decks' digests with the committed session record), ss and ff replayed from their committed records and compared byte for byte, all three corners read by OpenSTA and yosys, one arc re-simulated (and a halved copy caught), ORFS synthesis with the tt Liberty (`make synth`); the lab graders, planted faults, the kit XOR and the block (`make block`); the damage harness (tests/faults/) on every cell; then `tests/run.tcl` (tcltest) asserts all of it and prints `N passed, N failed`. Stages run in turn (checks, faults, labs+robust+xor, libchecks+block), each with `make -j`; the wall time of each and the total are printed and kept in build/stage_times.txt |
| `make lab LAB=01` | grades the lab's reference cell (`tclsh labs/01_*/check.tcl [layout.mag]` grades any layout) |
| `make lib` | regenerates `lib/lef/` and `lib/liberty/` with each Liberty's session record `.res` (flow/char, one ngspice session per cell and corner, plus one per tied input pin) |
| `make docs` | datasheets in `docs/datasheets/` from lib/ and the built GDS, `docs/kit_compare.md`, and the reports of the last make check copied from build/ (`docs/gates.md`, `docs/faults.md`, `docs/block.md`; make check itself writes only under build/) |
| `make compare` | `docs/kit_compare.md` only: each cell against its nearest sky130_fd_sc_hd cell as OpenSTA reads both Liberty files (area, clock-to-Q, setup/hold, energy per cycle, leakage at tt and ss; `flow/kit_compare.tcl`) |
| `make synth` | ORFS sky130hd synthesis (yosys only, SWAP_ARITH_OPERATORS=1 as in ORFS's gcd) of `tests/cases/synth/synth_counter.v`, which uses none of our cells, with our tt Liberty (replayed from the records) beside the kit's: `build/synth/synth_orfs.txt`; the same run with the pgen/sub Liberty as committed before their statetable (`tests/cases/synth/before/`) must stop with yosys's abc9_box error: `build/synth/synth_orfs_old.txt` (`flow/synth_check.tcl`, about 5 s each) |
| `make block` | the OpenROAD (ORFS sky130hd) block with merged-GDS DRC, LVS and OpenSTA (`block/run.tcl`) |

## Cells and labs

| lab | cell(s) | nearest kit cell |
|---|---|---|
| 01 clocked-inverter latch | inpulse__c2latch_1 (9 sites, 12 T) | dlxtp_1, 12 sites |
| 02 PPCFF master-slave flop | inpulse__ppcff_1 (13 sites, 16 T + 2 T local clock inverter) | dfxtp_1, 16 sites |
| 03 SSASPL pulsed latch | inpulse__ssaspl_1 (7 sites, 7 T) | dlxtp_1 12 / dfxtp_1 16 |
| 04 pulse generator | inpulse__pgen_1 | |
| 05 five-phase generator | inpulse__pgen5_1 | |
| 06 4-bit sub shift register | inpulse__sub4_1 (5 SSASPLs) | 4 x dfxtp_1 |
| 07 mux-scan flop | inpulse__sdff_1, inpulse__sdff_2 | sdfxtp_1 21, sdfxtp_2 22 |
| 08 enable flop | inpulse__edff_1, inpulse__edff_2 | edfxtp_1, 24 sites |
| 09 scan pulsed latch | inpulse__sspl_1 | sdfxtp_1 21 / dlxtp_1 12 |

Against the kit (`docs/kit_compare.md`, OpenSTA on both Liberty files at 0.1 ns slew, 5 fF): every
cell is smaller than its kit counterpart; at tt the flops and the latch have 30-50 % shorter
clock-to-Q and about half the internal energy per cycle of dfxtp/sdfxtp/edfxtp/dlxtp, but longer
setup times (sdff_1 0.29 ns against sdfxtp_1's 0.22 ns, the worse edge of each); the pulsed latches
trade a slow rising output (0.35-0.38 ns) and, for sspl_1, a long rising-data setup (2.18 ns at ss)
for their area. Our characterization run on the kit's own dfxtp_1 and dlxtp_1 reproduces the kit's
Liberty within 2 % on clock-to-Q and within 32 ps on setup (ours reads dfxtp_1's rising setup 0.091
ns against the kit's 0.059 ns), so the larger differences are the cells', not the method's.

Margin reports: `docs/ssaspl_margins.md`, `docs/ppcff_setup_hold.md` and the other `docs/*_margins.md`
/ `*_setup_hold.md`; the damage catch table `docs/faults.md`; datasheets in `docs/datasheets/`.
Liberty is committed for every row cell at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95;
`make check` fails a cell without one. The pulsed-latch cells (sspl_1, sub4_1) are characterized
with 0.6 ns pulses at ss (0.5 ns does not write their 5 fF table loads at ss).

## Layout

- `tech/` our tap cell `inpulse__tap_1` and its placement script; the row template is in `docs/template.md`.
- `cells/<name>/` `place.tcl` (hand-chosen coordinates, Magic Tcl, writes the .mag), `<name>.mag`, hand-written `<name>.cdl`, `<name>.v` (function and specify), `spec.tcl` (pins, vectors, damage locations).
- `flow/` one Magic batch script per view (`magic_drc.tcl`, `extract.tcl`, `lef.tcl`, `gds.tcl`), `lvs.tcl`, `klayout_drc.tcl`, `func.tcl`, `margin.tcl`, `checks.tcl` (the checks, written once), `grade.tcl` (lab grading), `char/` (Liberty).
- `labs/NN_<topic>/` handout, `skeleton.mag`, `check.tcl`.
- `tests/` `run.tcl` (the runner), `faults/damage.tcl` (damaged copies made at check time, never committed), `cases/`, `fixtures/`.

## Choices, and why

- Gates prove themselves at their limits (docs/gates.md, generated by tests/run.tcl into
  build/gates.md; `make docs` copies it): DRC width and spacing 5 nm under each rule on li1, met1,
  poly and diffusion fail in both decks naming that rule alone, and pass exactly at the rule
  (tests/faults/drc_limits.tcl); a device 0.01 um off in W or L fails LVS with property errors; a
  LEF pin moved 5 nm fails; an output at 0.79 (0.21) VDD reads as neither level; every lab's margin
  1 ps outside its band fails and exactly at either edge passes; a block slack of -1 ps fails;
  resim's 10 % gate fails at +-11 % and passes at +-9 % (tests/faults/gate_limits.tcl); the
  template bands, the pin grid, the rebuild check, the Liberty gates likewise. A damaged copy or a
  planted fault counts as caught only for the reason it must cause (the rule name, an LVS mismatch,
  logic mismatches, a margin measured out of band): with klayout, netgen or ngspice a stub that
  exits 1 on PATH, the damage stage reports those damages MISSED (tests/faults/stub_tools.tcl).
  Every stage of make check records its exit status, and a stage that did not end cleanly fails.
- The kit XOR (flow/xor_kit.py) compares every kit cell no wider than ours with every
  site-aligned window of ours in four orientations (a kit cell copied into a wider cell of ours
  shows in a window; pgen5_1 and sub4_1 had no kit cell of their width and were never compared),
  leaving out kit cells without devices (fill, tap) except at equal width; areas bound the XOR
  from below, so the 12 cells take about 15 s. A cell compared with nothing is not run.

- Model libraries: every timing number (Liberty, margins, the labs' margin items) comes from
  `libs.tech/ngspice/sky130.lib.spice`, whose ss corner agrees with the kit's Liberty; each bench
  loads it once per session (11-13 s) and loops inside ngspice. The pass/fail function tests use
  `libs.tech/combined/sky130.lib.spice` (3 s to load): same corners, its ss 8-18 % faster, which
  does not change a logic level; this keeps `make check` inside the CI budget.
- Magic 8.3.629's `property` command reads `MASKHINTS_*` values in lambda and saves them empty, so
  `flow/draw.tcl` appends the implant-edge hints to the saved .mag text in internal units.
- The sc device types (`scnfet`, `scpfethvt`) are locked in the sky130A tech; `tech unlock *`
  before painting them, or Magic silently falls back to generic `nfet`/`pfet` and LVS sees `pfet_01v8`.
- The KLayout report counter counts every `<item>` and fails if any item was not attributed to a rule
  (an earlier regex missed items with `<tags/>`, which would have read 0 errors).
- The tap cell has no devices, so it gets no LVS; its stated DC test checks, on the extraction of
  tap | latch | tap, that the latch's VPB and VNB are the VPWR and VGND nets.

- Abutment arrays: a tap is inserted wherever a row run would pass 28 um (the ORFS sky130hd tap
  pitch), as a placer does; without it the 20-site flops leave diffusion more than 15 um from a
  tap (LU.2/LU.3). For the KLayout deck the array GDS is made the way a placer's merge makes it:
  Magic writes only the subcells (`gds library yes`, flow/gds_cells.tcl) and flow/place_gds.py
  (KLayout, Tcl cannot write GDS instances outside Magic) places them from the parent .mag. A
  Magic-written parent carries its own hierarchical implant patches at cell interactions
  (seen: a 0.34 um psdm sliver inside our tap, psdm.1), which no routed block contains.
- Pair arrays (docs/abutment.md, flow/pairs.tcl): every ordered pair of our cells (de Bruijn rows,
  plain and mirrored, normal and flipped rows) and every cell beside 22 kit cells chosen by what
  reaches their edges (flow/pairs_kit.txt, measured by flow/kit_edges.py), taps every 27 um at
  most where a placer puts them, in Magic full DRC and the kit deck: 0 errors. sub4_1 and sspl_1
  as committed before gave 8 nsdm.1 errors there (Magic's full DRC did not see them).
- Rebuilt from source: make check runs every cell's place.tcl (the tap's tech/place_tap.tcl) with
  the output sent to build/rebuild/ (flow/draw.tcl `finish_cell` honours CELL_OUT) and compares
  the .mag with the committed one, the timestamp line aside (check `rebuild`).
- Template bands (docs/template.md): flow/template_check.py reads each cell's GDS and requires
  nwell, hvtp, nsdm, psdm, n and p diffusion and poly inside the stated bands (check `template`);
  the pin-grid rule (an mcon on a horizontal met1 track in every signal pin) is checked from the
  LEF (check `pingrid`); our tap's LEF is CLASS CORE WELLTAP (check `lef_size`).
- Liberty in CI: a characterization session costs 1 to 160 min (the scan and enable flops, whose
  SI/SE/DE side sessions repeat the constraint sweep, are the slow ones), 34 CPU-hours for every
  cell at three corners (docs/char_speed.md), far more than 2 cores give in 60 min (docs/unmet.md). So every session is recorded: `make lib` commits beside
  each Liberty a record `lib/liberty/<cell>__<corner>.res` (per ngspice session: the digest of its
  deck, with the extracted netlist replaced by the digest of its content and `$PDK_ROOT` by a token,
  and the `RES` lines of its log; flow/char/charlib.tcl `run_ngspice`). `make check` replays every
  corner of every cell (`CHAR_REPLAY`): every deck is written again from today's extraction, spec
  and code, must match its recorded digest, and the Liberty written from the recorded results must
  equal the committed file byte for byte. A replay with one capacitor added to the netlist must fail
  (`stale_record_caught`). That ngspice really returns the recorded numbers is proved afresh for the
  cells listed in `flow/char/fresh_cells` (pgen_1 and ssaspl_1, about 7 CPU-minutes; every cell
  would be about 10 CPU-hours at tt), whose tt Liberty is simulated again and must be byte-equal with equal deck digests,
  and for every cell by `resim` (one arc simulated afresh, within 10 % of its table). The
  extracted netlist is written in a canonical element order (flow/netlist.tcl, called by
  flow/extract.tcl): Magic writes the coupling capacitors in an order that changes from run to run
  (and a two-terminal element either way round), ngspice's results follow the element order in the
  5th-6th digit, and a value on a rounding boundary then printed differently (a regeneration before
  the fix reproduced 31 of 32 files). With it, two extractions of a cell are byte-equal (checked in
  make check for every cell); ppcff_1 ss, the file that differed, came out byte-equal from two
  separate extractions, and make check simulates the tt files afresh (docs/char_speed.md).
  The netlist's digest in a record is the md5 of its canonical text.
- Lab reference grades in `make check` take DRC, LVS and function from the per-cell checks of the
  same file (`GRADE_REUSE`, flow/grade.tcl `reusable_checks`: the per-cell run records the md5 of
  the .mag it checked, and the grader reuses nothing unless the graded file has that digest); the
  margin is always measured by the grader. The planted faults run with `GRADE_REUSE` pointing at the
  reference's checks, so a broken digest guard would let a damaged copy pass and the planted test
  would fail. Planted faults grade only the items they target. Run by hand (`tclsh
  labs/NN_*/check.tcl file.mag`), the grader checks everything itself.
- ngspice threads: ngspice runs its device evaluation with OpenMP on every CPU it may use and
  ignores OMP_NUM_THREADS, so under `make -j2` on 2 cores two sessions spun four threads and each
  ran about 30 times slower (a pgen_1 session: 880 s in make check, 27 s alone). Every run folder's
  `.spiceinit` now sets `num_threads=1` (flow/spiceinit.tcl); results are unchanged (the Liberty of
  every cell regenerated byte-equal after the change).
- CI time (`bash .ci/run` on a clean clone, JOBS=2 pinned to two CPUs with `taskset`,
  2026-12-17, commit da761b5, this 8-vCPU machine with other work on the other CPUs): checks
  335 s, faults 289 s, labs+robust+xor 213 s, libchecks+block 1854 s, 2692 s (45 min) in all,
  764 passed, 0 failed; an earlier run beside a second make check took 3219 s, and the project's
  own CI ran the stages of stop 24 in 1433 s. The last stage is the heavy one: the tt Liberty of
  pgen_1 and ssaspl_1 simulated afresh (about 7 CPU-min), every corner of every cell replayed,
  the tightest midpoints of every constrained pin, edge and corner simulated afresh, the
  transparent arcs, pin and energy checks, resim, ORFS synthesis, and the block (ORFS about
  90-110 s, then DRC, LVS, OpenRCX at three RC corners and STA at three corners, about 150 s in
  all). Before the ngspice thread fix the same check took over an hour (2026-12-16).
- Extraction is made independent of the environment: Magic writes the coupling capacitors of a
  .ext in an order that follows the run's memory layout, and extresist sums them in that order,
  so one capacitor of sub4_1 read 0.09594f or 0.09595f depending on how many environment
  variables the run had, enough to move a Liberty value in its last digit and to make the
  committed records replay in a developer's shell but not in CI. flow/extract.tcl sorts the .ext's
  cap lines before anything reads them, smallest value first (ties by text): of the orders tried
  (text ascending and descending, dictionary, value ascending and descending) only the two by value
  reproduced the committed netlist of all eleven cells (text order moved a last digit of edff_1 and
  edff_2, descending text of sdff_1), so no Liberty had to be re-simulated; adding small terms
  first is also the numerically sound order. tests/extract_env.tcl shows Magic's order changing
  over five environments and the sorted flow giving one netlist.
- Characterization tables: delay/transition 5 x 5 (slew x load). Constraints (issue 12) are
  indexed by clock slew 0.01/0.5/1.5 ns (the kit's) and data slew 0.01/0.1/0.5/1.5 ns (0.1 added
  where the requirement bends most: the SSASPL's setup rises by 0.36 ns between data slews 0.01
  and 0.255 ns); min_pulse_width by clock slew 0.01/0.5/1.5 ns. The runs also measure the
  midpoint of every index interval (a 5 x 7 sweep per kind and data edge; 5 pulse widths), and
  flow/char/char.tcl `safe_table` raises the entries (the slowest around a midpoint first, so the
  fast end keeps its measured values) until the table, interpolated as STA does, is nowhere below
  a measured requirement; values are rounded up. Bisection to 8 ps.
- Pass criterion of every setup, hold and pulse-width run (char.tcl `check_captured`,
  `check_kept`, `check_kept_plat`; stated in every Liberty header): the right value is stored,
  no output (Q and QB both) crosses back over 50 % of VDD afterwards, and clock-to-output is
  pushed out by at most 10 % over its reference run. For the setup of a latch or pulsed latch the
  launch is the later of the data and the opening edge and the reference the longer of the
  output's opening-to-output and data-to-output delays (with one reference for both launches the
  pass region is one interval, which a bisection needs: taking each launch's own reference made a
  fail island at the opening edge, measured on ssaspl_1). A kept value: every output within 10 %
  of VDD of its level (pulsed latch: within 10 % beyond the move of a data edge long after the
  pulse, and never past 50 %). min_pulse_width: both values written (c2latch_1 needs twice the
  pulse to write a 0), both levels for a flop, pulses narrower than their ramp drawn as triangles
  so that slow slews are measured rather than floored at the ramp.
- Transparent arcs (issue 12): a pulsed latch (ssaspl_1, sspl_1, and IN/INB -> Q1 of sub4_1) has
  combinational arcs from every data pin to its outputs, characterized with the pulse pin held
  high (sspl_1's SI and SE in their side sessions: SE non_unate from the `next` function), so
  that OpenSTA sees a data edge that arrives during the pulse.
- Output limits: every output states max_transition 1.5 ns (the kit's) and max_capacitance the
  load at which any of its transition tables reaches it at that corner (char.tcl `max_cap_for`).
- Event energies are checked settled: each is also taken with the leakage of the stretch before
  the window's last one, and the two must agree within 1 % or 1 fJ, or the table windows are
  doubled (pgen5_1's falling-clock energy read -0.0025 pJ at 0.01 ns slew in a window that ended
  while the delay chain was still switching). A complementary data pin (DB, INB) switches with
  its data pin, so the pair's energy is on the data pin and its own internal_power is 0.
- Pins the main characterization run holds tied (SI and SE of the scan cells, DE of the enable
  flops) get a session of their own in which they are the data pin (flow/char/char.tcl,
  `side_runs`): their capacitance with the clock idle and, for SI and SE, setup/hold with the same
  bisection and criteria as D (SI with SE = 1 and D = 0; SE with D = 0 and SI = 1, so SE selects
  the captured bit). A DE edge shows only when D differs from Q, so DE's setup/hold come from
  `deck_enable`: a first CLK edge loads Q = q0, D turns to !q0 while CLK is low, and DE rises
  (D captured: clk-to-Q push-out at most 10 %) or falls (Q kept: within 10 % of VDD of q0) near
  the tested edge; both q0 are run and the Liberty takes the larger value (the same cases as
  labs/08_edff/setup_hold.tcl, whose five-corner spread is docs/edff_setup_hold.md).
- Leakage (docs/leakage.md): every reachable state of every input, the tied pins included, and
  the stored bit(s) (sdff 32 states, edff 16, sspl 24, sub4 486), each held 1 s in one gear
  transient with gmin 1e-15 (ngspice's default 1e-12 puts 1.8 pA across every reverse-biased
  junction, 18 times an off nfet's own current; with it and 3 us holds that left some states
  unsettled, our cells read 3 to 5 times too high at tt), and
  checked settled (last two tenths of the hold within 1 %) with every output at its level, or
  the run stops; each `when` names every input and output. `flow/char/leak.tcl` runs that part
  alone. The models' leakage at ss 100 C is 1-2.5 times tt; the kit's ss_100C Liberty states
  about 1700 times, which stays open (docs/unmet.md).

- Statetables in the Liberty of pgen_1, pgen5_1 and sub4_1: yosys's `read_liberty` (ORFS
  `synth_stdcells.tcl`) makes every cell without an ff, ff_bank, latch, latch_bank or statetable
  group an abc9 box, timed by its combinational arcs; the `-wb -unit_delay` read skips a cell with
  an output without function, so the box has no arcs, and abc_new (ORFS with SWAP_ARITH_OPERATORS,
  as its own gcd config) stopped on it even when the design used none of our cells: "Module
  'inpulse__pgen5_1' with (* abc9_box *) has no timing" (DONT_USE does not help: the check runs on
  every box in the design; ORFS's `UNSET_ABC9_BOX_CELLS` works only as `=inpulse__pgen_1 ...`,
  since a plain name does not select a blackbox module). A pulse is not a Boolean function of CLK, so
  the outputs keep no function; instead flow/char/pulse_char.tcl writes a statetable, as the kit
  does for its clock gates (dlclkp): for a pulse generator the delayed node that ends each pulse
  (settled value !CLK), for sub4_1 its five latches (one pulse high at a time; overlapping pulses
  unspecified), the sub4_1 outputs tied to their latch nodes. No number changed: the files were
  rewritten by replaying the committed records, and the OpenSTA reports of `sta_check` are identical.

- Block: `make block` runs inside `make -k -j2 check`, which exports `-j`/`-k` in MAKEFLAGS.
  The ORFS Makefile is not safe under `-j` (2_1_floorplan.sdc and 5_1_grt.sdc have no rule of
  their own: "No rule to make target ...2_1_floorplan.sdc"), so `flow/orfs_make.tcl` (used by
  `block/run.tcl` and `flow/synth_check.tcl`) clears MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES
  and runs ORFS with `-j1`; the block with NUM_CORES=2. OpenSTA 3.1.0
  crashes (signal 11) on `report_dcalc` for a cell without Liberty and when a pin's
  `arrival_max_rise` is read before the first timing update; `block/sta.tcl` avoids both. ORFS's
  floorplan dead-logic removal deletes the pgen cells; the block keeps them with a dont_touch
  lifted after the floorplan.
- Block timing spec (`block/spec.tcl`): clock period 12.5 ns, clock uncertainty 0.25 ns (setup)
  and 0.05 ns (hold), a 5 % derate (late 1.05, early 0.95), and the kit's own OpenLane limits for
  sky130_fd_sc_hd (`$PDK_ROOT/sky130A/libs.tech/openlane/sky130_fd_sc_hd/config.tcl`: max
  transition 0.75 ns, max capacitance 0.2 pF, max fanout 10, output load 33.442 fF). Sign-off STA
  runs at three corners, each Liberty corner with the kit's OpenRCX rules
  (`rules.openrcx.sky130A.{min,nom,max}.calibre`, extracted by OpenROAD from the routed block):
  tt with nom, ss (setup) with max, ff (hold) with min. A corner passes only with no negative
  slack, no unconstrained endpoint and no pin over a limit (`report_check_types -violators`).
  `tests/block_spec.tcl` compares what OpenSTA applied (its own `write_sdc`, the libraries it
  loaded, the wire capacitance it annotated on net ck1 against each SPEF) with the spec, and
  times damaged copies afresh: each kind of SDC value one printed step off, and ss with min RC,
  must be reported.
- With the limits checked, sub4_1's outputs were over their max_capacitance in the block
  (5 fF at tt, 3.5 fF at ss: Q1..Q4 are the latch nodes), whether ORFS buffered the ports at the
  die edge (6-7 fF on the nets to those buffers), repaired with `CAP_MARGIN` (chains of up to 13
  delay buffers, setup slack -6.6 ns at ss) or repaired after global routing. The block now does
  what a designer does with such a cell: `block/tapcell.tcl` fixes the four sub4_1 abutted in one
  row (T/TB meet the next IN/INB: 0.5 fF of wire) and a kit buf_2 over each Q pin in the row
  above (0.8-1.1 fF of wire); ports are not buffered at the edge (`DONT_BUFFER_PORTS`), and
  `SLEW_MARGIN` 40 over-fixes slews, since the flow repairs with the tt Liberty only and a slew is
  about 1.7 times longer at ss (edff_1 on port eq1 reached 0.78 ns at ss without it).

- Defect found by the placer-style array GDS, fixed: two inpulse__ssaspl_1 abutted left a
  0.28 um nsdm notch (nsdm.1) because the nfet diffusion reached y 0.90 and the derived nsdm rose
  to 1.025, above the template's 1.015 band (raising the band breaks the spacing to the tap's
  nsdm at 1.395). The nmos strip now runs from 0.24 to 0.89 (W stays 0.65; poly end caps moved
  to 0.11, upper Q/QB contacts to 0.68), so the derived nsdm stays inside the band.

## Tool versions used

Magic 8.3.629, Netgen 1.5.321, ngspice 45, KLayout 0.30.8, OpenROAD 26Q2, OpenSTA 3.1.0,
Yosys 0.69, Icarus Verilog 13.0, Tcl 8.6.16. No package was replaced.

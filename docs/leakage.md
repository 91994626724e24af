# Leakage (flow/char, issue 12 item 6)

Leakage is the supply power at rest in each state of a cell, measured in the cell's
characterization session (one ngspice session per cell and corner; the leakage part is the last
part of its deck, `deck_leakage` in flow/char/char.tcl, `pulse_leakage` / `sub_leakage` in
flow/char/pulse_char.tcl, all three written by `leak_deck` in flow/char/charlib.tcl).
`cell_leakage_power` is the mean over the states. Figures below: ngspice 45, the kit's
`libs.tech/ngspice/sky130.lib.spice`, the R+C extraction of each cell, measured 2026-12-16 on this
machine. The committed `lib/liberty/` files were NOT regenerated with this change (a full `make lib`
is about an hour of 8 cores); the "after" figures come from `flow/char/leak.tcl` (the same deck
part alone) and from four tt Liberty files regenerated in `build/` (ssaspl_1, sdff_1, sub4_1,
pgen_1).

## What the leakage part does now

- **gmin 1e-15 S** for the leakage transient only (`option gmin=1e-15` before its `tran`, ngspice's
  default 1e-12 and `method=trap` restored after it; `leak_gmin` in charlib.tcl).
- **Every state over all inputs**: every reachable combination of every input pin, the pins the
  other runs hold tied included (SE, SI of sdff_1/2 and sspl_1; DE of edff_1/2), with every value
  of the stored bit(s), reached one pin toggle at a time (`leak_explore`); the stored bit follows
  the spec's `next` function (scan mux, enable). Each `when` names every input (sorted) and then
  every output, with the level it must have (checked).
- **Settled states**: each state is held 1 s (`leak_hold`, largest time step 20 ms, gear); the
  mean supply current over the last tenth of the hold must agree with the tenth before within
  1 % (`leak_settle`), and every output must sit within 10 % of VDD of its level, or the
  characterization stops with an error (`leak_values`).

| cell | states before | states after | tt before (nW) | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|---|---|
| inpulse__c2latch_1 | 6 | 6 | 0.0248 | 0.0064 | 0.0268 | 0.0101 | 0.0477 | 0.0253 |
| inpulse__ppcff_1 | 8 | 8 | 0.0472 | 0.0141 | 0.0416 | 0.0147 | 0.0947 | 0.0562 |
| inpulse__ssaspl_1 | 6 | 6 | 0.0261 | 0.0050 | 0.0278 | 0.0079 | 0.0396 | 0.0186 |
| inpulse__sspl_1 | 6 | 24 | 0.0318 | 0.0121 | 0.0333 | 0.0144 | 0.0629 | 0.0464 |
| inpulse__sdff_1 | 8 | 32 | 0.0610 | 0.0215 | 0.0510 | 0.0200 | 0.1312 | 0.0851 |
| inpulse__sdff_2 | 8 | 32 | 0.0648 | 0.0221 | 0.0532 | 0.0196 | 0.1368 | 0.0869 |
| inpulse__edff_1 | 8 | 16 | 0.0667 | 0.0195 | 0.0594 | 0.0246 | 0.1381 | 0.0774 |
| inpulse__edff_2 | 8 | 16 | 0.0711 | 0.0203 | 0.0615 | 0.0242 | 0.1454 | 0.0801 |
| inpulse__pgen_1 | 2 | 2 | 0.0277 | 0.0057 | 0.0318 | 0.0144 | 0.0469 | 0.0211 |
| inpulse__pgen5_1 | 2 | 2 | 0.1555 | 0.0323 | 0.1794 | 0.0822 | 0.2636 | 0.1187 |
| inpulse__sub4_1 | 4 | 486 | 0.0878 | 0.0250 | 0.0881 | 0.0395 | 0.1624 | 0.0930 |

State counts: a flop 2^(n+1) (n inputs, data_bar pins not counted: they follow the data), a latch
or pulsed latch 3 x 2^(n-1) (its bit follows the data while the clock is open), a pulse generator
2^n, the sub register 2 x 3^5 (each of its five latches open, or closed at 0 or 1). The sub
register's 486 states make its Liberty 2613 lines instead of 685.

One cell state by state, inpulse__ssaspl_1 (nW; before: 3 us holds at gmin 1e-12, `when` without
DB and QB):

| state | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| CKP&!D&DB&!Q&QB | 0.0147 | 0.00498 | 0.0142 | 0.00652 |
| !CKP&!D&DB&!Q&QB | 0.0147 | 0.00498 | 0.0142 | 0.00652 |
| !CKP&D&!DB&!Q&QB | 0.0490 | 0.00508 | 0.0549 | 0.01070 |
| CKP&D&!DB&Q&!QB | 0.0147 | 0.00498 | 0.0142 | 0.00652 |
| !CKP&D&!DB&Q&!QB | 0.0147 | 0.00498 | 0.0142 | 0.00652 |
| !CKP&!D&DB&Q&!QB | 0.0488 | 0.00508 | 0.0550 | 0.01070 |

The two states with D opposite to the stored bit read 3 times the others before: their foot node
was still charging through the data transistor when the 3 us hold ended (the supply current fell as
1/t: 86.7, 59.0, 45.1 ... 19.7 pA in the second to the last tenth of the hold at gmin 1e-15,
against 2.8 pA settled).

## What gmin does (measured)

ngspice puts gmin across every pn junction of a device; a reverse-biased junction then conducts
gmin x VDD = 1.8 pA at tt, 18 times an off nfet_01v8's own channel current.

One off device (`tclsh flow/char/offcurrent.tcl <corner>`; nfet_01v8 W 0.65 L 0.15, drain at VDD;
pfet_01v8_hvt W 0.42 L 0.15, drain at 0; pA drawn from the supply, of it through the channel and
through the bulk terminal):

| corner | gmin | nfet drawn | nfet channel | nfet bulk | pfet drawn | pfet channel | pfet bulk |
|---|---|---|---|---|---|---|---|
| tt 25 C 1.80 V | 1e-12 | 1.900 | 0.0999 | 1.800 | 4.361 | 0.0157 | 4.345 |
| tt 25 C 1.80 V | 1e-15 | 0.102 | 0.0999 | 0.0021 | 2.562 | 0.0157 | 2.547 |
| ss 100 C 1.60 V | 1e-12 | 2.546 | 0.458 | 2.088 | 2.352 | 0.0204 | 2.332 |
| ss 100 C 1.60 V | 1e-15 | 0.947 | 0.458 | 0.489 | 0.754 | 0.0204 | 0.733 |
| ff -40 C 1.95 V | 1e-12 | 1.967 | 0.0175 | 1.950 | 11.45 | 0.0263 | 11.42 |
| ff -40 C 1.95 V | 1e-15 | 0.0194 | 0.0175 | 0.0020 | 9.499 | 0.0263 | 9.473 |

The channel currents do not depend on gmin; the bulk currents lose gmin x VDD. The pfet_01v8_hvt's
off-current is its drain-to-well current (gate-induced drain leakage), not its channel.

One cell state (`tclsh flow/char/leak.tcl inpulse__ssaspl_1 tt_025C_1v80 <gmin>`), state
CKP&!D&DB&!Q&QB and the mean of the six states:

| gmin | state (pW) | mean tt (pW) | mean ss (pW) | mean ff (pW) |
|---|---|---|---|---|
| 1e-12 | 14.691 | 17.233 | 17.524 | 32.990 |
| 1e-13 | 5.943 | 6.232 | | 20.041 |
| 1e-14 | 5.068 | 5.125 | | 18.737 |
| 1e-15 | 4.981 | 5.014 | 7.915 | 18.607 |
| 1e-16 | 4.972 | 5.003 | | 18.594 |
| 1e-18 | 4.971 | 5.001 | 7.905 | 18.592 |

At gmin 1e-12 the state reads 9.71 pW more: 5.39 pA at 1.8 V, three reverse-biased junctions'
gmin x VDD. At 1e-15 every corner's mean is within 0.25 % of its value at 1e-18, so 1e-15 is used
(a smaller gmin changes no figure at the Liberty's four decimals of nW).

## Settling

With 1 s holds the last two tenths of every state of every cell at every corner (33 runs, 630
states at each corner) agreed within 0.053 % (largest: pgen_1 tt, !CLK&!CKP); the limit is 1 %.
For a node relaxing as 1/t (the SSASPL foot node above), a difference d between the two tenths
means the value is about 8 d above its limit; at 1 s the foot-node states differ by less than
0.001 %. One caution: in pgen5_1's CLK = 0 state the steady supply current depends on the time
steps that led to it (8.60, 8.75 and 8.80 pA with 1 ms holds and steps of H/50, H/20, and 1 s
holds; 8.67 pA as a DC operating point at gmin 1e-15), a spread of about 2 % that each run sees as
steady: per-state values carry about that much numerical uncertainty.

Cost of the leakage transient (ngspice `rusage trantime`, one thread; a session also spends
11-14 s loading the models):

| cell | before (8 or 6 states, 3 us holds) | after |
|---|---|---|
| inpulse__ssaspl_1 | 0.38 s, 9071 time points | 0.020 s, 488 points, 6 states |
| inpulse__c2latch_1 | 0.57 s, 9073 points | 0.034 s, 488 points, 6 states |
| inpulse__sdff_1 | 3.27 s, 18160 points | 0.76 s, 3633 points, 32 states |
| inpulse__sspl_1 | | 0.23 s, 2407 points, 24 states |
| inpulse__sub4_1 | | 16.0 s, 47320 points, 486 states |

Whole tt sessions with this change: ssaspl_1 21.4 s, sdff_1 131.4 s (126.3 s with the code before
it, same netlist, same machine), sub4_1 106.4 s (95 s in docs/char_speed.md), pgen_1 18.3 s. The
Liberty files of ssaspl_1, sdff_1, sub4_1 and pgen_1 regenerated at tt differ from the committed
ones in the leakage groups only; for sdff_1 every non-leakage result line of its three sessions is
identical to the code before (its tied pins became constant PWL sources, so that the leakage part
can move them).

## Temperature: ours against the kit's Liberty

The models' off-currents at the two corners (pA, gmin 1e-15; tt at 100 C:
`tclsh flow/char/offcurrent.tcl tt_025C_1v80 100 build/leak/off_tt100`):

| | tt 25 C | tt 100 C | ss 100 C | ss 100 C / tt 25 C |
|---|---|---|---|---|
| nfet_01v8 drawn | 0.102 | 8.39 | 0.947 | 9.3 |
| nfet_01v8 channel | 0.0999 | 7.93 | 0.458 | 4.6 |
| pfet_01v8_hvt drawn | 2.56 | 7.72 | 0.754 | 0.29 |

Temperature alone raises the nfet's channel current 79 times (tt 25 C to 100 C), but the ss
corner's higher threshold takes 17 times of it back, and the pfet_01v8_hvt's gate-induced drain
leakage falls with the supply (1.8 to 1.6 V). A cell's leakage therefore moves little:

| cell | ours tt (pW) | ours ss (pW) | ours ss/tt | kit cell | kit tt (pW) | kit ss (pW) | kit ss/tt |
|---|---|---|---|---|---|---|---|
| inpulse__ppcff_1 | 14.06 | 14.75 | 1.05 | dfxtp_1 | 8.44 | 14652 | 1736 |
| inpulse__c2latch_1 | 6.36 | 10.14 | 1.59 | dlxtp_1 | 7.93 | 12663 | 1597 |
| inpulse__sdff_1 | 21.46 | 20.02 | 0.93 | sdfxtp_1 | 9.60 | 16519 | 1721 |
| inpulse__edff_1 | 19.50 | 24.58 | 1.26 | edfxtp_1 | 9.79 | 18161 | 1856 |
| inpulse__ssaspl_1 | 5.01 | 7.91 | 1.58 | | | | |
| inpulse__sspl_1 | 12.05 | 14.41 | 1.20 | | | | |
| inpulse__pgen_1 | 5.75 | 14.43 | 2.51 | | | | |
| inpulse__pgen5_1 | 32.29 | 82.21 | 2.55 | | | | |
| inpulse__sub4_1 | 25.01 | 39.53 | 1.58 | | | | |

The same method on the kit's own cells (extracted from the kit's .mag, `flow/char/leak.tcl` with
the self-test specs): dfxtp_1 13.07 pW at tt and 21.00 pW at ss (ratio 1.61), dlxtp_1 6.93 and
16.35 pW (2.36). At tt that is 1.55 and 0.87 times the kit's Liberty (before this change: 7.3 and
4.8 times, docs/kit_compare.md); at ss it is 700 and 775 times less. The kit's ss_100C Liberty
cannot come from these models, so a mixed design's hot-corner leakage adds our cells' figures to
kit figures about 1000 times larger; that stays open (docs/unmet.md).

## Re-measuring

    # extraction (as make check does), then the leakage part alone, any corner, optional gmin
    make build/char/inpulse__ssaspl_1/ext/inpulse__ssaspl_1.pex.spice
    CHAR_PEX=build/char/inpulse__ssaspl_1/ext/inpulse__ssaspl_1.pex.spice \
      tclsh flow/char/leak.tcl inpulse__ssaspl_1 tt_025C_1v80          # 6 states, ~15 s
    CHAR_PEX=build/char/inpulse__ssaspl_1/ext/inpulse__ssaspl_1.pex.spice \
      tclsh flow/char/leak.tcl inpulse__ssaspl_1 tt_025C_1v80 1e-12    # ngspice's default gmin
    # one off nfet_01v8 and pfet_01v8_hvt, default gmin and 1e-15 (temperature optional)
    tclsh flow/char/offcurrent.tcl tt_025C_1v80
    tclsh flow/char/offcurrent.tcl ss_100C_1v60
    tclsh flow/char/offcurrent.tcl tt_025C_1v80 100 build/leak/off_tt100
    # a kit cell by the same method (extraction as the Makefile's kit_char rule)
    c=sky130_fd_sc_hd__dfxtp_1; mkdir -p build/kit_char/$c
    MAG=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag/$c.mag MAGPATH=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag \
      OUTDIR=build/kit_char/$c magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/extract.tcl
    CHAR_SPEC=flow/char/selftest/$c.spec.tcl CHAR_PEX=build/kit_char/$c/$c.pex.spice \
      tclsh flow/char/leak.tcl $c ss_100C_1v60
    # the kit's Liberty figures
    grep -A400 'cell ("sky130_fd_sc_hd__dfxtp_1")' $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib | grep -m1 cell_leakage_power
    # every leakage when of the committed Liberty files names every pin
    tclsh flow/char/leak_check.tcl lib/liberty/*.lib

`make check` asserts (tests/run.tcl): every committed Liberty's `when` conditions
(`liberty.leak_when.*`; 27 of today's 33 files fail: SE/SI, DE, DB, QB, the sub register's pulse
pins and the pulse generators' outputs are missing, until `make lib` regenerates them), every
cell's state set and leakage deck part (`<cell>.leak_states`), the same checks on damaged inputs
(`leak.*`), and the off nfet at tt (`leak.gmin_offcurrent`, from `build/leak/off_tt_025C_1v80`).

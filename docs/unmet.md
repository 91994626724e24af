# Figures and goals not yet met

One row each: what is unmet, the figure, the issue.

- Hot-corner leakage comparable with the kit's Liberty: our cells' ss_100C_1v60 leakage is 0.93 to 2.55 times their tt_025C_1v80 leakage (the device models' own: an off nfet_01v8 draws 9.3 times more at ss 100 C, a pfet_01v8_hvt 0.29 times), while the kit's ss_100C_1v60 Liberty states 1597 to 1856 times its tt leakage (dfxtp_1 14652 pW against 8.44 pW); the same method on the kit's own dfxtp_1 gives 21.0 pW at ss, 700 times below the kit's Liberty, so a mixed design's hot-corner leakage adds figures about 1000 times apart (docs/leakage.md). Issue 12.
- Committed Liberty leakage regenerated with the new leakage part (gmin 1e-15, every input, settled states): not yet; 27 of the 33 files in lib/liberty/ have leakage `when` conditions that omit input or output pins, and every record replay fails on the changed decks until `make lib` (about an hour of 8 cores). Issue 12.

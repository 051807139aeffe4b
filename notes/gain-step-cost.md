# What QS costs the high gain

**Seen.** With QS in place (six npn13G2 Nx=8 beside two Q2) and the sizes of the first `make size`
with it, K at fast was 1.33 on the schematic with its wire loads, but 20 fF more from X to VSS took
it to 0.92, 50 fF to 0.34 and 100 fF to -0.57, at the top of the sweep. The drawing's capacitance
at X is only estimated before the row of eight is drawn, so the sizes sat on an edge.

Other runs of the same deck (hacvar.evaluate with hacvar.core's netlist and wire loads, 2026-12-23):

| change | S21 slow (dB) | NF slow (dB) | K fast | S11 fast (dB) |
|---|---|---|---|---|
| as sized (CB2 0.26 pF, CBS 0.3 pF) | 13.50 | 3.95 | 1.33 | -8.6 |
| Q2 one instance, QS three | 16.50 | 4.28 | 1.69 | -6.8 |
| CB2 0.18 pF | 12.14 | 3.97 | 1.39 | -9.7 |
| CB2 0.35 pF | 14.63 | 3.93 | -0.24 | -7.2 |
| RDMP 20 ohm | 12.46 | 4.22 | 0.92 | -6.7 |

CB2 trades gain at slow for K at fast, because a larger CB2 returns more of the cascode's
regeneration. Q2 of one instance fails NF at slow and S11 at fast. A larger RDMP loses both.

**Cause.** QS's junctions hang between X and BS. BS's return through CBS and LWS (50 pH) turns
inductive above their resonance, and with the capacitance at X this adds to the negative
resistance of the common-base pair near 60 GHz (notes, K at fast).

**Fix.** CBS went from 0.3 pF to 0.6 pF (20 um square) and RDS from 10 to 5 ohm. On the same deck
K at fast then held 1.34, 1.36 and 1.39 with 0, 20 and 50 fF more at X, for about 0.2 dB of S21 at
slow, which `make size` searched back with CB2 in its list of sizes.

**The step's window.** With QS three times Q2 and LE held at 15 pH (below), `make size` gave a step of
11.05 dB at slow and 14.18 dB at fast, over the window's 14 dB, because the high gain's S21 spreads
more over the corners (13.5 to 20.2 dB) than the low gain's. QS of 2.5 times Q2 put the step at 10.53
to 13.86 dB with S21 at slow 13.92 dB and K at fast 1.34 (a second `make size` with five QS of Nx=8).
Four QS of Nx=10 read the same to 0.01 dB and sit two on each side of Q2, so QS is that.

**LWS from half to twice.** With the drawing's wire loads and CB2 searched (0.23 pF), `make crossings`
on the schematics (2026-12-23) held every row at LWS's 50 pH but not around it: K in the high gain fell
to 0.03 at tt and 0.002 at fast with LWS at 25 pH, and to 0.94 at tt and 0.77 at cold at 100 pH, each
between 52 and 60 GHz. The base networks of Q2 and QS both resonate there, and the search had tuned
CB2 to where BS's reactance at LWS's floor happened to help. Neither MNSW (12 and 40 um), RDS (20 and
50 ohm) nor CBS (0.3 and 1.2 pF) held K over LWS's range on the same deck, and RSH down to 800 ohm
left K at 0.51 at fast with 25 pH. CB2 at 0.17 pF held K at 1.43 or more at fast and 1.61 or more
at tt and cold over LWS of 25, 50 and 100 pH, with S21 at slow 12.64 dB before the match was run
again, and 0.19 pF already gave 0.97 at fast. CB2 is therefore fixed at 0.17 pF and no longer searched.

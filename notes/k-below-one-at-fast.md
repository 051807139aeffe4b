# Rollett K below 1 at the fast corner

**Seen.** The first cut's sign-off run (schematic, no wire loads) gave k_min 0.760 at fast, at
53.6 GHz, with K under 1 from 43 to 60 GHz. With the wire loads and the input-to-output coupling
in place, K at fast also fell to 0.23 at 1 GHz.

**Cause.** Two separate loops.
- Above the band, Q2's base return. CB2 (0.3 pF) resonates with LW (50 pH) near 41 GHz; above
  that Q2's base impedance is inductive, and a common-base stage with an inductive base shows a
  negative resistance at its emitter and collector (about -w^2 L / wT). Best-case HBTs at -40 C
  have the most gain there. On the first cut's deck at fast, a smaller CB2 moved the minimum
  down to 11 to 17 GHz and cost 2 to 5 dB of S21 at slow; Q2 of two instances or fewer made K
  worse (down to -0.2 at 60 GHz); a larger RDMP made it worse too.
- Below 5 GHz, coupling. CIN and COUT make both ports almost lossless there (S22 0.9999), so the
  0.1 to 0.5 fF from the input side to C2 and RFOUT is enough to take K under 1 (D2).

**Fix.** Three changes, chosen on the sizing deck at fast and slow (hacvar.size, 2026-12-22).
- RSH, an rppd across LD (VDD to C2), loads the output where the negative resistance appears.
  Its value is one of the search's sizes (about 2.2 kohm), held to K of at least 1.3 at fast.
- Q2 went from three instances of Nx=8 to four. The larger capacitance at X lowers the
  cascode's gain above the band (K at fast 0.76 to 1.18 on the first cut's deck alone).
- ROUT (1.5 kohm, RFOUT to VSS) gives the output port loss below the band. With it K at 1 GHz
  went from 0.23 to 1.7 at fast and B1 from 4e-4 to 0.3, for about 0.1 dB of S21.

The S21 that RSH costs was bought back with current (6.5 to 8.5 mA in Q1, about 13.5 mW). The
figures of the closed corners are in the README, each with its run.

**Open: LW doubled.** With LW and LES doubled (100 pH and 20 pH) K falls under 1 again at fast
and at slow (make crossings). Three attempts to hold it, all on the schematic with its wire loads
(2026-12-22, runs outside the repository's CI):
1. A sweep on the product's sizes at fast with LW at 100 pH: RSH near 1 kohm, RDMP 5 to 60 um
   wide, CB2 8 to 20 um square. K ranged from -0.92 to 1.47; the settings with K above 1 (CB2 of
   10.5 um or less) left S21 at slow 10.5 to 12.2 dB before re-matching.
2. The sizing search with CB2 and RDMP free and a fourth corner, fast with LW doubled, held to K
   1.05, at 8.5 mA: K 1.05 there, CB2 0.19 pF, RDMP 16 ohm, and S21 at slow 12.2 dB.
3. The same search at 10.5 mA (about 17 mW, which the 30-sample power row would not hold, since
   its samples reach 13 % over the nominal): S21 at slow 12.7 dB.

A base network robust to a doubled LW costs 1 to 1.5 dB of S21 at slow, which the 13 dB corner
target and the power limit do not leave. The design keeps the larger CB2, which holds every
corner at LW's floor of 50 pH (the drawn return is estimated at 3.0 pH), and the case stands on
the pending list. Users must keep CB2's return at or under 50 pH (the datasheet's Pins; notes, LW's
stated range).

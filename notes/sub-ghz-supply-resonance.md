# K under 1 below 1 GHz from the supply line's resonance with CFIL

**Seen.** With RFIL 5 ohm and CFIL 20 pF (ideal) on the signed-off extraction and 1 nH of supply
line, K from 1 to 60 GHz held, but from 0.1 GHz it fell to -25 at fast near 0.72 GHz. With 3 nH
at fast it fell under 1 near 0.35 GHz for 5 of the 12 pairs of RFIL (10, 15, 20 ohm) and CFIL (10, 15,
20, 30 pF) that were tried on those decks.

**Cause.** LSUP resonates with CFIL through RFIL. At the resonance VDD swings, JVT carries it to
RFIN, and below 1 GHz the input is almost lossless (CIN blocks it, |S11| about 0.989 at 1 GHz),
so a little feedback makes |S11| exceed 1. A sweep from 1 GHz cannot see this, which is why the
project's row k_min_sub_ghz reads K from 0.1 to 1 GHz.

**Fix.** RFIL is chosen to damp the resonance rather than to filter: at 15 ohm the series loop of
1 nH and 22 pF has a Q of about 0.45. `make size` (step 6) tries CFIL of 8, 12, 16 and 20 squares
of 30 um and RFIL of 5 to 20 ohm, smallest CFIL first, and keeps the first pair that holds K of at
least 1.5 from 0.1 GHz at every corner with LSUP of 0.1, 1 and 3 nH and leaves Q2 0.2 V above the
model's least VCE. It kept 16 squares (21.7 pF) and 15 ohm. The margin at 3 nH is the thinnest:
on the ideal-element decks at fast, |S11| below 1 GHz peaked at 0.9967 for 15 ohm and 20 pF,
against 1.0006 (K -22) for 10 ohm and 20 pF. A resistor from RFIN to VSS (3 kohm) would have given
the input loss below the band and held every case with room (peak |S11| 0.977), at 0.07 dB of S21;
it was not taken, since the filter holds every case without it and the resistor sits in the
noise path.

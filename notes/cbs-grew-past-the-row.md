# CBS at 0.6 pF no longer fitted under the cascode row

**Seen.** The first drawing put RDS and CBS (14.14 um) beside RDMP and CB2 under the cascode row's
right end. When CBS went to 20 um and RDS to 40 um (notes, what QS costs the high gain), CBS with
RDS and its strap needed 26 um of height there, and the space under the X band is 22 um. CB2 under
the row's end also sat 70 um of Metal1 from Q2's bases (some 70 pH that no inductor holds).

**Cause.** Under the row only the space right of the Q1 row is free, and widening it would have
moved the CFIL array right and stretched CFIL's return to the E1 strap.

**Fix.** Both decouplings stand over the cascode row. B2 comes up between the two Q2 instances to
RDMP and CB2 over Q21, about 26 um from any Q2 base. BS comes up in the two gaps beside Q2, joined
over Q2 on Metal3, to RDS and CBS over the left QS group. CB2's and CBS's bottom plates go straight
up to B2R and BSR at the top edge (5.0 and 2.8 pH). Each resistor's far end is strapped along its
width up to Metal5, and only the capacitor's width goes on to TopMetal1, which keeps it 1.64 um
clear of C2's stack. The first cut of this, with each resistor's near end strapped down to 0.4 um
over C2's bar, put 4 fF between B2 and C2, and S21 at tt on the core bench (extraction, 2026-12-23)
fell from 18.80 dB with CB2 under the row to 18.24 dB. With the resistors 1.5 um over the bars, B2
to C2 is 1.7 fF and S21 18.66 dB.

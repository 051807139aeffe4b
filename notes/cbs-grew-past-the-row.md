# CBS at 0.6 pF no longer fitted under the cascode row

**Seen.** The first drawing put RDS and CBS (14.14 um) beside RDMP and CB2 under the cascode row's
right end. When CBS went to 20 um and RDS to 40 um (notes, what QS costs the high gain), CBS with
RDS and its strap needed 26 um of height there, and the space under the X band is 22 um.

**Cause.** Under the row's right end only the Q1 row's height is free, and widening the space
would have moved the CFIL array right and stretched CFIL's return to the E1 strap.

**Fix.** RDS and CBS stand over the cascode row, centred on the gap between the left QS group and
Q2. BS comes up from its track in both gaps beside Q2 to RDS's lower end, which also joins the two
halves of the track, so no QS base is more than half the row from CBS. CBS's bottom plate goes
straight up to the BSR pin at the top edge (3 um, about 2.9 pH). RDS's upper end is strapped along
its 40 um up to Metal5, and only CBS's width goes on to TopMetal1, which keeps it 1.64 um clear of
C2's stack beside it.

# The drawing with CFIL extracted over three wire loads

**Seen.** The first extraction of the core with CFIL beside it gave B2D to VSS 11.7 fF (wire load
11 fF), RFOUT to VSS 5.0 fF (4 fF) and C2 to RFOUT 1.7 fF (1.2 fF). Every other pair stayed under
its load.

**Cause.** RFOUT now leaves COUT at the top edge beside C2's strap instead of the right edge, and
CFIL's return plate runs under CB2.

**Fix.** CW_B2D, CW_RFOUT and CC_C2_RFOUT were raised to 13, 5.5 and 1.9 fF (the extraction plus
about a tenth), `make size` was run again on them, and the core was redrawn at its sizes. That
drawing extracts under every wire load (compared pair by pair with hacvar.core's table).

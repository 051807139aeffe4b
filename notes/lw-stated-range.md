# LW's stated range: "under 100 pH" was not safe

**Seen.** The datasheet's pin table and table of returns, and the README's crossings, told users
to keep CB2's return (LW, from B2R to VSS) under 100 pH. A measurement reported with the fault,
not one of the project's runs and not re-run here, raised LW alone from 50 pH with everything
else as delivered: the stability row (Rollett K above 1 and B1 above 0 from 1 to 60 GHz) failed
well below 100 pH, the least K moving down to the cascode base's return resonance near 50 GHz.

**Cause.** The bound came from the crossing that doubles LW together with LES (100 and 20 pH),
which misses K and stands on the pending list. LW alone between 50 and 100 pH was never run by
the project, so the range between the judged value and the doubled one was assumed to hold.

**Fix (documents only).** The documents now give LW at most 50 pH, the value at which the
project's runs hold every corner (the drawn strap inside the core is estimated at 6.1 pH). The
datasheet says once, in its paragraph on the returns, that the ground beyond the B2R and BSR pins
belongs to the level above, as the inductors do. The circuit is unchanged.

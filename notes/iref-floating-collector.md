# The first operating point crashed ngspice

**Seen.** The first sizing runs of lna_core stopped ngspice with a singular matrix, and with
the `.nodeset`s given, with a segmentation fault, before any analysis.

**Cause.** In the first core netlist written by the sizing script, QREF's collector was not on
the IREF pin: the bench's reference current source fed a net with nothing else on it, so the
net had no DC path at all, and the nodeset on it pinned an unsolvable node.

**Fix.** QREF is diode-connected with its collector on IREF (IREF to QREF's collector, RREF
from IREF to QREF's base A, RBAL from IREF to B1), as lna_core's schematic draws it; the sizing
script writes the same connections. A net fed by a current source alone is now a netlist error
to look for first when an operating point fails.

# The ESD-free reference gave up gain for K

**Seen.** With the wire loads in, the esd_penalty bench failed in turn on three counts. First
the reference's search did not converge in six rounds, then not in eight (each round still
gained 0.01 to 0.65 dB). With twelve rounds allowed it converged, but the reference's S21 was
11.8 dB, under the specification's 12 dB, so the bench refused it. Letting the search move RSH
as well gave 8.5 dB, and RSH with CB2 and RDMP gave 11.0 dB.

**Cause.** The search's cost holds K to 1.5 at tt with a steep weight and S21 to 16 dB with a
soft one. Without the diodes' lossy shunt at RFIN the reference needs more loss to hold K, and
the cheapest loss was gain: LE grew to about 55 pH and CEX fell to its bound, which keeps NF
low and S21 far under target. Two faults of the search made it worse. A size clipped at a bound
made the cost flat beyond it, so the simplex stalled there (CEX below the 5 um square that
cap_cmim can draw). And RSH, the product's own knob for K, was fixed in the reference.

**Fix.** The simplex itself is bounded (scipy's Nelder-Mead with bounds), CEX's lower bound is the
smallest cap_cmim, the reference searches the product's knobs (RSH included) with CEX, CB2 and
RDMP, and its search holds S21 and S11 0.5 dB inside the specification's limits with a steep
cost. The bench still refuses a reference that misses them.

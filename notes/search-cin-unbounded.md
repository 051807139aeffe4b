# The match search drove CIN to 321 pF

**Seen.** With the drawing's wire loads in, the first three-corner search ended with CIN at 321 pF
(a plate 463 um on a side), LG at 300 pH and every target met.

**Cause.** The search works on the logarithm of each size with no bounds. With some 50 fF more
at B1 the input's best match wants no series capacitor at all, so CIN only grew. The same CIN
would have driven the negative pulse's displacement current through JVGS far past the 3 mA per
emitter that JVGS was sized for.

**Fix.** Every searched size has bounds (hacvar.size.BOUNDS). CIN's upper bound, 0.6 pF, is also
the CIN that the JVGS pulse step sizes JVGS against, so the match can never outgrow the junction.
The search now ends with CIN at that bound.

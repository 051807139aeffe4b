# The first cascode row of eight put 125 fF on X

**Seen.** The first drawing with QS beside Q2 extracted 125 fF at X: 42 fF to BS, 26 fF to VSS,
20.5 fF to B2, 16 fF to E1 and 11 fF to VDDL. The schematic's wire loads at X add up to 109 fF,
and 20 fF more at X takes K at fast under 1 (notes, what QS costs the high gain).

**Cause.** Each instance's emitter came down to the X band as one Metal2 sheet as wide as the
device, laid over a Metal1 stub from the base strip to its track that was just as wide: about
60 um2 of plate between X and BS (or B2) for every instance, plus the two tracks under each sheet.

**Fix.** The emitter and the base come down in interleaved fingers, three of Metal2 (0.8 um) and
two of Metal1 (0.6 um) between them, so X and the base nets overlap only where an emitter finger
crosses a 1 um track. BS's two halves are joined over the row, 1 um above C2's bar, not under it.
The finished drawing extracts 91.7 fF at X (40.2 fF to VSS, 15.6 fF to E1, 12.4 fF to BS, 10.5 fF
to VDDL, 7.6 fF to B2). X to VSS alone stays over its wire load CW_X (30 fF), because the fingers
see the substrate where the sheets saw the stubs.

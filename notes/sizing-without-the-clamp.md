# The sizing's macro had no clamp, and RFIL seemed to cost 0.4 dB at slow

**Seen.** The first `make size` with the supply line found S21 at slow falling by 0.36 dB and NF
rising by 0.2 dB as RFIL went from 5 to 15 ohm, where the extraction with the clamp's schematic
showed 0.06 dB. The supply filter step then needed 19 squares of CFIL, and the second match that
this forced stopped on an operating point that fell back to a transient one.

**Cause.** The sizing script's macro had no clamp, since VDD used to be an ideal source. Behind a
1 nH supply line VDD's only RF ground is the clamp's capacitance (CDD and the clamp MOS). Without
it, JVT's capacitance at RFIN returned to ground through RFIL, which put RFIL's resistance and its
noise at the input.

**Fix.** The sizing's macro (hacvar.evaluate.top) holds esd_clamp from its schematic netlist, as
hacvar does, so `make size` needs `make netlist` first. The penalty bench's ESD-free reference
keeps no clamp, as before. With the clamp in, S21 at slow moved by 0.08 dB from 5 to 15 ohm.

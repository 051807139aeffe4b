# K fell under 1 once VDD came through a supply line

**Seen.** The signed-off macro had an ideal source at its VDD pin. With VDD fed through an
inductor and the ports referenced to VSS, K on the extraction fell to 0.18 at fast with 5 pH,
-4.0 with 100 pH and -131 with 1 nH (the third review's figures). A decoupling capacitor at the
pin alone (20 pF) did not mend it.

**Cause.** LD's RF current returned through VDD. Behind a supply line VDD then carries a large
RF voltage, and that reaches RFIN through JVT (diodevdd, RFIN to VDD) and the 24 fF of its metal,
which closes a loop around the amplifier. RSH, across LD, fed the same node.

**Fix.** LD's supply end is the core's own node VDDL, fed from VDD through RFIL and decoupled by
CFIL to VSS; RSH moved to VDDL with it. JVT stays on VDD, the rail that the clamp holds. RB2
stays on VDD as well: with RB2 on VDDL, RFIL's drop would come out of Q1's VCE, the tighter one
(0.53 V at cold), and S21 at slow fell from 13.79 to 13.56 dB on the signed-off extraction with
ideal RFIL (15 ohm) and CFIL (20 pF). On the same decks with that filter and a 1 nH, 0.2 ohm
supply line, K from 1 to 60 GHz came back to 1.44 at fast and 1.89 at slow. The planted fault
ld_on_vdd puts LD back on VDD and must fail k_min (it read K -32 at tt and -94 at fast on the
drawn core, `signoff sim ... sparams` in a patched copy of commit bbefe89).

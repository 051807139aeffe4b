# d_cosim: a reset held from time 0 is no edge to Icarus

**Seen.** in the gainstep deck with rst_n low from 0 to 0.5 ns and the clock's first rise at
2 ns, glo never moved and ready never rose; GLO's driver crossed vddd/2 0 times. A copy of the RTL
with a $display showed rst_sync going x, x1, 11 and glo and ready staying x. The gain_ctrl bench,
whose rst_n was low from 0 to 20 ns, passed, and rst_n released at 3.5 ns worked too.

**Cause.** d_cosim hands Icarus the inputs' values at time 0 before its processes wait on them,
so an input that starts low makes no negedge, and the asynchronous reset never acts. Where the
clock rises while rst_n is still low, the flops' `if (!rst_n)` branch clears rst_sync and the
internal reset follows, which is why the longer resets worked, though through the clock.

**Fix.** both benches start rst_n high and pull it low before the first clock edge (gainstep
0.3 to 0.8 ns; gain_ctrl from 1 ns), so that Icarus sees a real falling edge and the reset acts
with the clock stopped.

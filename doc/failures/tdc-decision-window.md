# TDC: bubbles when the flops compared taps with vref directly

**Run.** Hand sweep of the TDC at tt (4 ns reference period, 20 ps steps), flops
comparing tap k with vref and no sampling switches. Codes such as 1111111111101010
appeared: even taps that the edge had not yet reached read as passed.

**Cause.** A StrongARM keeps integrating its inputs until it regenerates. A tap that
swings to the rail during that window outweighs the 0.8 V reference by the square law,
so a tap rising late in the window won, and a falling tap had to fall early to lose.
Rising and falling taps were sampled at different instants.

**Fix.** Each flop has two switches (tap side and ref side) that open on the falling
edge of track, two stages before fire starts the decision. The flop then compares
two held voltages.

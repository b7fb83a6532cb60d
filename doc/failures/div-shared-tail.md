# Divider: shared tail starved the odd/even slave under mismatch

**Seen in:** divider bench, tt, 27 C, schematic, mismatch samples 1 and 3 of 10.
Neither load divided by 23 at 0.65 and 1.0 GHz, so the bench printed its failing
figures. The prescaler sat in state ABC = 000 with C flipping to 1 in every
ck-low half and back in every ck-high half, so A never left 0 and pclk stayed high.

**Cause:** each flip-flop had one tail, with the ckb switch feeding both the
master's read gate and the slave's latch pair. Their split follows the gate
voltages. Right after ck fell, the slave's read current had already stopped
while ckb was still rising (the tap buffer's ckb rises about 50 ps slower than ck
falls), so both slave outputs had drifted toward VDD and the held 0.37 V had
shrunk to 0.04 V. The odd/even master's NOR devices (gates bn and mcn, both at the
full CML high) then took nearly all of the shared current, the slave's latch pair
got almost none, and its mismatch offset decided the state. Halving the NOR
devices, so that the read gate never outweighs the latch pair by width, left
sample 3 stuck in the same way.

**Fix:** every latch now has its own tail (4 units, about 72 uA at tt), steered
between its read and latch pairs by the ck/ckb switches, as in an ordinary current-
mode latch. During a clock transition the holding latch shares current only with
its own read pair, which reads the same value. The total current is unchanged,
and each flip-flop has three more transistors.

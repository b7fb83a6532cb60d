# Loss of lock in the middle of a tracking pulse

## What failed

A whole-cycle tracking pulse running when LOL rose was dropped. LOCK fell on
the edge of the loss, the pulsed band stayed at the DCO for a cycle or two,
and then went back to the band before the hop with LOCK low, which breaks
the rule that the band moves after lock only while LOCK is high.
`tests/rtl/tb_hop_lol.sv` on that logic saw LOCK fall on the edge of LOL
with the bank on the pulse band, and one bank change with LOCK low in each
of its two pulse cases. The model's band assertion catches it too: the ff
ramp at N = 24 from 125 C, seed 5, cut at 3.2 C with a 5 ns reference jump
(`kick_ns`) three cycles before a 4-cycle pulse ended, stopped on
`band_after_lock` (band back from 21 to 22 with LOCK low), with the jump
one, two and three cycles later alike. A first fix kept LOCK high until the band sent to
the slots had stood still three cycles, but counted from a register that had
not yet seen the pulse end, so LOCK fell 2 cycles after LOL with the pulse
band still out.

## Cause

Tracking stopped one edge after the loss, `pll_loopcal` then cleared the
pulse, and `pll_ctrl` registered it an edge later, while LOCK was already
low. The bank follows the slot two to three fclk periods after that.

## Fix

Tracking stops on the edge of the loss itself, which ends the pulse and
cancels a band write about to go out. The sequencer stays in LOCKED, with
LOL set and LOCK high, until `band_still`: the band sent to the slots equal
to the one a cycle before, for three cycles, with no pulse out or coming.
tb_hop_lol then saw LOCK fall 6 cycles after LOL, on the band before the
hop, and no bank change with LOCK low through the relock. The same model
run with the jump placed on the fixed logic's 4-cycle pulse (LOL at band 21)
ran to its end with no assertion: LOCK fell 5 and 6 cycles after LOL on
band 22, and the loop relocked there.

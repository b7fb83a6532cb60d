# STEP_CAL at the top band

## What failed

The logic bench around the model, case band_search_top_edge (the ss set
scaled so that band 31 reaches 1.22 GHz at fine 127, N = 24, 125 C). Band
search and the FLL put the loop in band 31 at fine 111, as they should, but
STEP_CAL hopped to band 30 and moved there with the fine word at the clip,
127. The TDC stayed saturated, STEP_CAL never ended, and the start ended in
error 5 after 100 us, though the target was in reach.

## Cause

Band 30 would need a word near 170 to reach 1.2 GHz at that corner. STEP_CAL
visited the counted neighbour whatever its jumped word was, and the hop moved
the band after its last pulse even though every pulse had run at the clipped
word. Its slip then no longer bounded the jump, and nothing stopped the move.

## Fix

STEP_CAL visits a neighbour only if it exists and its jumped word (the
integrator plus or minus the predicted step) is inside the fine range. When
the counted neighbour is out of reach, the other one is visited straight from
the found band. A hop whose corrected word leaves the range ends with the
band kept. An unlearned step is taken from the learned one, or from the
counted step when no neighbour was visited. Tracking starts no move whose
jumped word would leave the range and keeps the band after such a hop until
the word is back at mid fine.

The same bench case then locked in 28.8 us at band 31, fine 111, with no
band entered in STEP_CAL, and the other eleven cases still passed. A scratch
mirror set (the ff set scaled so that band 0 starts at 0.795 GHz at 125 C,
N = 16) locked at band 0, fine 3, with no band entered. tb_stepcal covers
both ends, including a counted step 6 LSB short that puts the word inside
the range, where the hop finds it outside and keeps the band.

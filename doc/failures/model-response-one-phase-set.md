# Model: more records did not steady the response

**Run.** `model/run.py`'s lock runs on the block parameters of a tt model bench
run (revision 81be202), N = 16, seeds 1 to 4, with one set of 21 tones sized for
3 D of error (Schroeder phases, 0.29 D a tone), 16 and then 48 records.

**Cause.** Peaking read 1.97 to 2.12 dB and bandwidth 1.02 to 1.08 MHz by seed,
and 48 records gave 1.81 to 2.11 dB and 1.03 to 1.07 MHz. The loop's noise is a small part of
D, so every record of one tone set is nearly the same waveform, and the TDC's
quantisation puts the same distortion on the same bins in each of them. More
records average the noise, not the distortion.

**Fix.** Each response is the mean of four realisations, each a run with its own
seed and its own tone phases (drawn from the seed, then lowered in crest), of
one settling record and four measured ones. On the same parameters, two groups
of four such realisations agreed within 1 % in bandwidth (1.006 and 0.996 MHz)
and 0.03 dB in peaking (1.70 and 1.67 dB), where single realisations spread over
0.97 to 1.03 MHz and 1.68 to 1.96 dB.

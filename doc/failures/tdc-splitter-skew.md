# TDC: skew between the two lines made code widths alternate

**Run.** TDC bench at tt, no mismatch, first cut of the two-line TDC, with one dummy
input on the splitter node sb1. Code widths alternated between 0.64 and 1.40 steps
(DNL 0.40 LSB).

**Cause.** nb0 arrived 8 to 18 ps before n0. With that skew the two taps of a flop
crossed at 0.57 V on even taps and 1.10 V on odd ones, and an NMOS switch holding
1.1 V turns off well before one holding 0.6 V, so odd and even taps were sampled
at different instants.

**Fix.** sb1 carries two dummy inputs. The taps now cross within 0.3 ps of even
spacing at 0.76 to 0.82 V at tt (0.77 to 0.82 V at ss, 0.79 to 0.80 V at ff), and the
widths are even to the bench's resolution.

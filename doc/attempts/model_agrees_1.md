# model_agrees, attempt 1: the model pair at its own lock word

**Bench, corner.** Loop bench at ss (schematic and extracted prescaler against
the model on the parameters that blockfit's own functions measure at the
corner), commit c21f153 with the fit's dither measurement added.

**Figure.** agree_pct 24.1 %: the transistors corrected 53.6 ps by edge 10, the
model 66.6 ps. At tt on the same code it was 1.9 % (66.0 against 67.3 ps).

**What was run.** Run (b) sat at the fraction the model's spur sweep found
worst at N = 24 (0.918, fine word 50.918), and the model pair at the model's
own lock word (51.64). Around those words the DCO's fine step is not the
same: within a code the word moves the DCO by four quarter units per LSB,
across a code by the code's own step, and at band 31 at ss the model's units
(measured at band 16) come out larger in Hz than the transistors' (the fit put
the three together at 1.025 MHz against 1.50 MHz in the model). The two pairs
sat at different fractions, so they saw different mixtures of the two slopes.

**Next.** Place the model pair at the same fraction as run (b), which is the
model's own choice, not a fit of the transistor pair.

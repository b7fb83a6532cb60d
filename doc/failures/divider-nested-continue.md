# Divider bench: the worst N's glides left out without an error

**Seen in:** `signoff sim signoff/pll.toml div --corner tt --at temp=-40 --samples 0`
on the extracted prescaler, the first run of the walks. The plan held the glides
at N = 23 and none at the worst N (17), ngspice reported nothing, and
`meas/divider.py` refused the run ("the glides are not one downward glide of
rhi, rlo at each N of (23, 17)").

**Cause:** in ngspice 45 a `continue` in a `foreach` loop that sits inside
another loop ends the outer loop's pass as well. The upward glide was skipped
with a `continue` on the last pass of the innermost loop, which also skipped the
second N. A three-line deck shows it: with `foreach way 1 -1` and a `continue`
for way = 1, neither the way = -1 pass nor any later outer pass runs.

**Fix:** the glide loops choose their runs with plain `if` blocks, and a
`continue` stands only in the outer walk loop, where it behaves. The
measurement refuses any plan that leaves out a glide or walk that its kind of
run needs, so a run that is skipped in this way fails the bench.

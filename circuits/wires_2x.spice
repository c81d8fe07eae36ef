* Wire loads, 2x: every local net carries twice the specification's 0.15 fF, for the margin report
* (signoff run signoff/pll.toml -D wires=2x).
.param cw=0.30f

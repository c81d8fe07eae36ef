* Wire loads, 1x: every local net carries Cw = {cw} to vss once (specification: 0.15 fF a net).
.param cw=0.15f

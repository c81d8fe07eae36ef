* wire loads, 2x
.param cw=0.30f

* wire loads, 1x
.param cw=0.15f

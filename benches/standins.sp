* standins: behavioural ring and divider for the settling run

* ringdiv: fb at f(vctrl) / N, with f the preset band's curve, which the deck gives as the model
* ringdiv_curve (an XSPICE square oscillator: a table of fb's rate against vctrl)
.subckt ringdiv vctrl fb
Adiv vctrl fb ringdiv_curve
.ends ringdiv

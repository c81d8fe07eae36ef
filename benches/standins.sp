* standins: behavioural ring and divider for the settling run

* ringdiv: fb at f(vctrl) / N of the preset band. The deck defines the model ringdiv_osc, an XSPICE
* d_osc whose table is fb's rate against vctrl and whose init_phase places fb's first edge.
.subckt ringdiv vctrl fb params: high=0.7
Aosc vctrl dfb ringdiv_osc
Aout [dfb] [fb] edge
* mark the end of each 20 ps edge with a breakpoint: the kit driver behind fb then switches on short
* time steps, where a step grown past about 7 ps stops ngspice with "Timestep too small"
Aend dfb dend end
Amark [dend] [mark] edge
Cmark mark 0 1f
.model edge dac_bridge(out_low=0 out_high={high} t_rise=20e-12 t_fall=20e-12)
.model end d_buffer(rise_delay=20e-12 fall_delay=20e-12)
.ends ringdiv

* standins: behavioural ring and divider for the settling run

* ringdiv: the ring at f(vctrl) of the preset band, divided by N to fb. The deck defines the models
* ringdiv_osc, an XSPICE d_osc whose table is the ring's rate against vctrl and whose init_phase puts a ring
* edge on fb's first edge, and ringdiv_div, a d_fdiv whose count before the run makes that edge fb's first
.subckt ringdiv vctrl fb params: high=0.7
Aosc vctrl ring ringdiv_osc
Adiv ring dfb ringdiv_div
Aout [dfb] [fb] edge
* mark the end of each edge with a breakpoint: the kit driver behind fb then switches on short time
* steps, where a step grown past about 7 ps stops ngspice with "Timestep too small"
Aend dfb dend end
Amark [dend] [mark] edge
Cmark mark 0 1f
* 5 ps edges: on 20 ps edges the run stopped on fb's edges (ff_cold, ff_hot) at maximum steps of 35..50 ps
.model edge dac_bridge(out_low=0 out_high={high} t_rise=5e-12 t_fall=5e-12)
.model end d_buffer(rise_delay=5e-12 fall_delay=5e-12)
.ends ringdiv

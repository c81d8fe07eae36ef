# Jorvane logic constraints
current_design jorvane_logic

# fb at its fastest: the ring's clamp over N = 12, 11.36 GHz at ff_cold (bench osc), 11.556 GHz at ff_hot (bench div)
set period 1000
create_clock -name fb -period $period [get_ports fb]

# derate every cell and net delay by 5 %
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# time no path from the monitors' flags and the reset: each enters two flops on fb
set_false_path -from [get_ports {inwin refwin lor fbdead vhi vlo heal cfg_req rst_n}]

# the SoC holds cfg_n and cfg_sel from cfg_req's toggle until cfg_ack; the logic reads them three fb edges later
set_false_path -from [get_ports {cfg_n[*] cfg_sel[*]}]

# the blocks take the codes on fb's falling edge, half a period after the logic launches them (plan section 2)
set_output_delay 0 -clock fb -clock_fall [all_outputs]

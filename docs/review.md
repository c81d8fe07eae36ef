# Review table

Each finding of the design reviews, with the bench, row or test that covers it and its status now. The first
review (findings R1..R10) is the plan's design review; the second (cases S1..S6) was found by reading the plan
and the specification, and each case was checked here with the shortest simulation that shows it where its
part is built. Status words: **covered** (the named bench or row runs in `make test` and holds), **built**
(the fix is in the circuit and shown by the named run, no sign-off row yet), **pending** (on `signoff/pending`,
with its reason), **not built yet** (its part does not exist; the rule is written into that part's description
and the case is on `signoff/pending`).

## First review of the plan (R1..R10)

| finding | fix in the design | bench, row or test | status |
|---|---|---|---|
| R1 reset deadlock: the logic held its own clock in reset | rst_n reaches prescaler, counters, lockwin and postdiv through refmon's rstb_a, released on ref; heal_clr clears only the heal flag | bench loop (fb runs from rst_n's release with no logic); refmon check deck (rstb_a released on ref); logic bench start-up case | built in refmon and pll.sp; logic bench not built yet (pending `logic`) |
| R2 reftgl sampled by fb aliased | refmon gives refwin (ref/64, launched on ref's falling edge) and a lost-reference timer that needs no fb | rows lor_trip (refmon), lor_detect (logic), relock_cold (model) | refmon built; rows pending |
| R3 one-sided band search, no escape from a railed vctrl | bands >= 25 % wide, centres <= 10 % apart, 5th count, vhi/vlo, time-out | rows osc_overlap, relock_cold; logic bench railed-vctrl cases | vhi/vlo built in bias; rows pending |
| R4 the ring can outrun the divider | bias clamps the ring; divider right up to the clamp (row div_reach); fbdead forces hold; cfg_n range check; P, S captured half an fb period from launch | rows div_reach, div_high; refmon fbdead check | clamp and fbdead built; rows pending |
| R5 phase margin fails at corners | about 70 degrees continuous peak (C1/C2 = 35), crossover near 11 MHz | rows phase_margin, bw_low, bw_high (model) | filter built; rows pending |
| R6 bandwidth had no adjustment | icp[2:0] in 20 % steps; ring current 70 % floor plus a linear part | bench loop picks icp from its own Kvco; rows bw_low, bw_high | built; rows pending |
| R7 unsynchronised tile-clock gate | postdiv synchronises gate and sel to the clock they act on | row postdiv_pulse; fault fault_gate_sync_removed | postdiv built; row and fault pending |
| R8 lock window had only a ceiling | window 30..50 ps at every corner and seed | rows lock_window, lock_window_floor; fault fault_lockwin_widened | lockwin built; rows pending |
| R9 simulation budget off by 3x to 100x | budgets from transistors x points; loop from preset codes, short | bench loop's CPU time (README, closing note) | measured at tt |
| R10 benches lacked the blocks they need | each bench holds the cells its figures need (osc has cp; spur has vco and bias; div sees the ring's edges) | bench table in signoff/pll.toml | loop built; other benches pending |

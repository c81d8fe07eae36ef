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
| R1 reset deadlock: the logic held its own clock in reset | rst_n reaches prescaler, counters, lockwin and postdiv through refmon's rstb_a, released on ref; heal_clr clears only the heal flag | bench loop (fb runs from rst_n's release with no logic); bench refmon_cases row reset_on_ref (rstb_a released on the second reference edge); logic bench start-up case | covered by reset_on_ref at every corner; logic bench not built yet (pending `logic`) |
| R2 reftgl sampled by fb aliased | refmon gives refwin (ref/64, launched on ref's falling edge) and a lost-reference timer that needs no fb | rows lor_trip (refmon), lor_detect (logic), relock_cold (model) | refmon built; rows pending |
| R3 one-sided band search, no escape from a railed vctrl | bands >= 25 % wide, centres <= 10 % apart, 5th count, vhi/vlo, time-out | rows osc_overlap, relock_cold; logic bench railed-vctrl cases | vhi/vlo built in bias; rows pending |
| R4 the ring can outrun the divider | bias clamps the ring; divider right up to the clamp (row div_reach); fbdead forces hold; cfg_n range check; P, S captured half an fb period from launch | rows div_reach, div_high; refmon fbdead check | clamp and fbdead built; rows pending |
| R5 phase margin fails at corners | about 70 degrees continuous peak (C1/C2 = 35), crossover near 11 MHz | rows phase_margin, bw_low, bw_high (model) | filter built; rows pending |
| R6 bandwidth had no adjustment | icp[2:0] in 20 % steps; ring current 70 % floor plus a linear part | bench loop picks icp from its own Kvco; rows bw_low, bw_high | built; rows pending |
| R7 unsynchronised tile-clock gate | postdiv synchronises gate and sel to the clock they act on | row postdiv_pulse; fault fault_gate_sync_removed | postdiv built; row and fault pending |
| R8 lock window had only a ceiling | window 30..50 ps at every corner and seed | rows lock_window, lock_window_floor; fault fault_lockwin_widened | lockwin built; rows pending |
| R9 simulation budget off by 3x to 100x | budgets from transistors x points; loop from preset codes, short | bench loop's CPU time: 3,840..4,060 s a corner for 0.42 us at 4 ps (about 800 devices), inside the plan's 60 min a corner | measured at every corner (README) |
| R10 benches lacked the blocks they need | each bench holds the cells its figures need (osc has cp; spur has vco and bias; div sees the ring's edges) | bench table in signoff/pll.toml | loop built; other benches pending |

## Second review of the plan (cases S1..S6)

Each case was read against the plan and the circuits as built; where its part exists, the shortest run that shows
it is named. No case was found wrong.

| case | held for the plan? | what was done | bench, row or test | status |
|---|---|---|---|---|
| S1 fbdead trips in normal lock and in a band search on a slow band | yes, by reading: with fbdead set by one empty reference interval, fb at 125 MHz (N = 24, ring at 3 GHz) leaves every second interval empty, and a few ps of jitter around a reference edge can too | refmon's fbdead is set only after 8 successive reference edges with no fb edge; sticky until clr | bench refmon_cases: rows fbdead_quiet (fb in lock with +-2 ps, and fb at 125 MHz, 20 periods each: no trip at any corner), fbdead_trip (8..9 periods after fb stops: 8, but 7 at ss_cold), fbdead_sticky | fixed; fbdead_trip pending at ss_cold |
| S2 normal pump pulses trip vhi or vlo and step the band | yes: the loop bench's own run shows the flags rise during ordinary acquisition (figure rail_flag_ns) | the logic steps the band only after vhi or vlo has stayed high for 16 fb cycles; the model's event-driven loop carries both flags and this rule (written into the datasheet's logic and model sections) | bench loop prints rail_flag_ns; logic bench and model not built | not built yet (pending `case_s2_band_step_filter`, `logic`, `model`) |
| S3 the tile clock restarts unlocked when a lost reference returns | yes, by reading: a lor that falls when the reference returns can be missed by the logic's two flops on fb | lor is sticky until clr, like fbdead; a clr while the reference is still absent lets the timer raise it again. The logic's part (gate_l = 0 and hold_l = 1 before clr, gate reopened only after lock) is written into the datasheet's logic section | bench refmon_cases: rows lor_sticky, lor_rearm, lor_clear, forced_hold_gate; logic part not built | fixed in refmon; logic part not built yet (pending `logic`) |
| S4 oscillator range and bandwidth signed off without mismatch | yes: the pump's dn cells and the ring's floor come from stacked-pair mirror cells at gm/ID 5..9 /V, so one sigma (20 mV) moves a cell by 10..18 % | mismatch is drawn on every device by the named seeds (benches/mismatch.py, used by bench refmon now); the osc and model benches must run the seeds and print the worst; mirror mismatch enters the band-range and bandwidth budgets | benches osc, model not built | still open (pending `case_s4_mismatch_osc_model`, rows osc_*, bw_*) |
| S5 band code direction undefined; no bench joins the logic to the ring | yes, by reading | b[3:0] is a band number, higher = faster; sel 00 = /1, 01 = /2, 10 = /4 (11 = /4, never driven); icp: Icp = 8 uA x (1 + icp), 100 = 40 uA (datasheet, code tables) | bench loop prints bands_rising (1 when every band is faster than the one below, measured on transistors) and the project row band_code_rising; RTL search against measured bands not built | vco part fixed and covered; logic part not built yet (pending `case_s5_rtl_against_bands`) |
| S6 the post-divider bench can pass with a cleaner clock than the ring gives | yes: the post-divider's /1 path moves duty by only 0.2..0.5 %, so the tile's pulse at /1 is the ring's duty (benches/postdiv_check.sp at tt: 44.8 % with a 55 % source) | the postdiv bench must drive osc with the ring buffer's edge rate at 45 % and 55 % duty, and the osc bench must hold the vco's duty within 45..55 % at every corner | bench loop prints vco_duty_pct at tt; benches postdiv, osc not built | not built yet (pending rows postdiv_pulse, osc_*) |

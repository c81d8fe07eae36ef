Jorvane design review
=====================

Each finding of the design reviews is listed with the case that fails, its severity, the fix (or the
reason for none) and the bench, row or test that covers it. Findings R1 to R10 come from the review of
the plan before any circuit, cases S1 to S6 from the second reading of the plan, F1 to F12 from the
review of the first locking loop, and F13 to F19 from the review of the corners. The first two rounds gave
no severity; theirs were labelled by reading each record: high where the finding blocks a binding row or CI,
medium where it risks one.

A status of *holds* means that the named row or test runs in ``make test`` and passes at every corner it
names. *Pending* means that the row is on ``signoff/pending`` with its reason and best figure.
*Not built* means that the part does not exist yet and is listed on ``signoff/pending``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 26 20 15

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - The logic held its own clock in reset: held counters stop fb, so its fb-synchronised release
       never came. No tile clock at any corner.
     - high
     - rst_n reaches the prescaler, counters, lock window and post-divider through refmon's rstb_a,
       released on ref. The logic resets to N = 16 and clears healing status with heal_clr only.
     - row reset_on_ref (bench refmon_cases); logic bench start-up case
     - holds (reset_on_ref at every corner; logic bench start-up)
   * - R2
     - A toggle on every ref edge sampled by fb aliases (fb = 187.5 MHz counts 0.67 edges a cycle).
     - high
     - refmon gives refwin (ref/64) and a lost-reference timer that needs no fb.
     - rows lor_trip (bench refmon), lor_detect (bench logic), relock_cold (bench model)
     - holds (lor_trip 3.5..7.4 periods, lor_detect 7.0 periods); relock_cold holds
   * - R3
     - A one-sided band search leaves 44 % of targets out of reach, and a railed vctrl has no escape.
     - high
     - Bands at least 25 % wide and at most 12 % apart, a 5th count picks the nearer band, vhi and
       vlo step the band, a time-out reruns the search.
     - rows osc_overlap, band_width, band_step (bench osc), relock_cold (bench model); logic bench
       railed-vctrl case
     - holds: band_width 29.8..62.9 %, osc_overlap 66.6..89.8 % and relock_cold 2.13..2.51 us at every corner
       (CI run of 61c41c6); band_step is pending (F3)
   * - R4
     - The ring can outrun the divider at ff_cold and stay locked up at the top rail.
     - high
     - bias clamps the ring, the divider divides right up to that clamp, fbdead forces hold, cfg_n is
       range-checked, P and S are captured half an fb period from their launch.
     - rows div_reach, div_high (bench div); fbdead_trip (bench refmon_cases); logic bench refused
       cfg_n case
     - holds (div_reach, div_high at every corner; refused cfg_n case)
   * - R5
     - The sampling delay costs 180 deg x fc/fref, so the margin fell to 47 deg at ss_hot.
     - high
     - About 70 deg of continuous phase peak (C1/C2 about 35), crossover centred near 12 MHz.
     - rows phase_margin, bw_low, bw_high (bench model); model_settle, model_peak (bench loop)
     - pending: phase_margin 55.8..59.9 deg and bw_low 8.4..11.9 MHz hold at every corner; bw_high misses at
       ff_hot (20.82 MHz) (bench model, CI run of 61c41c6)
   * - R6
     - A fixed pump cannot hold 8 to 20 MHz over the corners and bands.
     - medium
     - icp[2:0] from a per-band table in the logic; Kvco/f flattened by a floor current.
     - rows bw_low, bw_high (bench model)
     - pending: with the bias of 1c7b514 (kr x Kvco/f flat over the corners) the table holds bw_low at every
       corner; no single code holds bands 6 and 7 within 8..20 MHz from ss_cold to ff_hot (bw_high misses at
       ff_hot)
   * - R7
     - An unsynchronised tile-clock gate gives a runt or metastable pulse at each gate edge.
     - high
     - postdiv synchronises gate and each sel to the clock it acts on.
     - row postdiv_pulse and fault fault_gate_sync_removed (bench postdiv)
     - holds: postdiv_pulse 42.77 (ss_hot) to 44.16 % (ff_hot) at the five corners (release run of 50c1295,
       2026-12-22); fault_gate_sync_removed fails the row at every corner (3.39 to 8.58 %, same run)
   * - R8
     - A lock window sized to 50 ps at ss_cold shrinks to about 25 ps at ff_hot, near the static error.
     - medium
     - Window 30 to 50 ps at every corner and seed.
     - rows lock_window, lock_window_floor (bench lockwin)
     - holds: lock_window 36.65 to 44.75 ps and lock_window_floor 34.28 to 40.34 ps at the five corners, worst
       seed (CI run of 783ee08, 2026-12-23, flop C with a regenerative master), and within 30..50 ps at the nine
       crossings (datasheet, lockwin); at doubled wire loads lock_window misses at ss_cold, ss_hot and ff_cold
       (datasheet, Margins at doubled wire loads)
   * - R9
     - The simulation budget was off by 3x (loop) to 100x (divider).
     - high
     - Budgets from transistors x points, every bench printing cpu_s, the loop in two runs.
     - the README's table of each bench's CPU time a corner
     - holds: CI took 132.3 CPU-minutes with every bench (CI run of 783ee08); model at three corners and loop at
       tt and ff_cold exceed their share of the plan's budget (bench_budgets)
   * - R10
     - Benches lacked the blocks whose figures they need.
     - medium
     - Each bench holds the cells its figures need (osc has cp, div has vco and bias).
     - the cell lists of the benches in signoff/pll.toml
     - holds

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 26 20 15

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - fbdead set by one empty reference interval trips at fb = 125 MHz and on jitter in lock.
     - high
     - fbdead only after 8 successive reference edges with no fb edge, sticky until clr.
     - rows fbdead_quiet, fbdead_trip, fbdead_sticky (bench refmon_cases)
     - holds at every corner
   * - S2
     - Normal pump pulses raise vhi or vlo and would step the band.
     - medium
     - The band steps only after vhi or vlo has stayed high for 16 fb cycles.
     - logic bench railed-vctrl case; the model's event-driven loop carries the same rule
     - holds in the logic bench; the model's Controller matches the RTL on every edge
   * - S3
     - The tile clock restarts unlocked when a lost reference returns.
     - high
     - lor sticky until clr; the logic holds the gate off and vctrl at vmid before clr and reopens the
       gate only after lock.
     - rows lor_sticky, lor_rearm, lor_clear, forced_hold_gate (bench refmon_cases); logic bench
       reference-loss case
     - holds at every corner and in the logic bench
   * - S4
     - The oscillator range and the bandwidth were signed off without mismatch.
     - medium
     - The osc and model benches run the named mismatch seeds and print the worst.
     - benches osc and model
     - built: benches osc and model run the named seeds; rows osc_low, osc_high and the bw rows print the worst seed
   * - S5
     - The band code's direction was undefined and no bench joined the logic to the ring.
     - medium
     - b is a band number (higher is faster); the logic bench searches the bands measured on
       transistors.
     - row band_code_rising (bench osc); logic bench cold-start cases
     - holds where bench osc ran (band_code_rising); the logic bench searches the transistor bands
   * - S6
     - The post-divider bench can pass with a cleaner clock than the ring gives.
     - medium
     - Bench postdiv drives osc with the ring buffer's edges at 45 % and 55 % duty; bench osc holds the
       ring's duty within 45 to 55 %.
     - rows vco_duty_low, vco_duty_high (bench osc); row postdiv_pulse (bench postdiv)
     - holds: vco_duty 49.21 to 52.72 % and postdiv_pulse 42.77 to 44.16 % at the five corners (release run of
       50c1295, 2026-12-22)

Review of the first locking loop
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 26 20 15

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - F1
     - CI took 89 minutes on 8 cores, about 430 CPU-minutes, and cannot finish on two cores.
     - high
     - The two-run loop replaces the whole transistor loop in CI; every bench prints cpu_s; CI stays
       under 160 CPU-minutes. The whole loop runs in ``make lock`` and ``make lock-corners``.
     - the README's table of CPU time; ``make lock-corners`` results in the datasheet
     - holds: CI took 110 CPU-minutes (6,607 s) and 23 minutes on 8 cores (CI run of 61c41c6); make
       lock-corners locked at every corner on commit 8357930 (datasheet, "The loop on transistors")
   * - F2
     - At ss_hot band 15 reaches 5.30 GHz at vmid; at ff_cold band 0 is 3.41 GHz at vmid.
     - high
     - New bands: at every corner the top band at vmid is at least 6.6 GHz and the bottom band at most
       2.7 GHz.
     - rows osc_low, osc_high, band_top_vmid, band_bottom_vmid (bench osc)
     - holds (top band at vmid 7.28..8.67 GHz, bottom 1.78..2.56 GHz at every corner, CI run of 61c41c6)
   * - F3
     - Band 7 to band 8 is a 19 % step at ff_cold and 5 % at ss_hot.
     - medium
     - Adjacent bands at most 12 % apart at every corner.
     - row band_step (bench osc)
     - pending: 13.04 % at ss_cold and 12.74 % at ss_hot (CI run of 61c41c6; 12.81 and 12.60 % before bench
       osc's readings were mended)
   * - F4
     - The loop bench picked icp from its own Kvco and the corner's kr.
     - high
     - icp comes from one per-band table (rtl/icp_table.mem) read by the RTL, the model and the
       benches, the same at every corner.
     - benches model and loop read the table; rows bw_low, bw_high, phase_margin
     - built: one table in rtl/icp_table.mem; bw_low and phase_margin hold, bw_high pending (ff_cold, ff_hot)
   * - F5
     - Clocks reached the blocks from ideal sources.
     - medium
     - Every bench feeds ref, clocks and data through kit inverters (benches/spice.py, drive).
     - the decks of every bench
     - built: every sign-off bench drives ref, clocks and data edges through kit inverters (the settling run's
       behavioural ring too); bench osc sets the band bits and the pump's hold and icp pins, which stand still
       through a run, from sources (h/osc2: f moved at most 0.023 %)
   * - F6
     - fbdead tripped in lock at tt when fb's lead over ref shrank through about 2.3 ps, and held the
       loop open.
     - high
     - An fb activity detector that does not depend on fb's phase against ref.
     - bench refmon_cases offset sweep (-20 to +20 ps in 0.5 ps steps, every corner); row lock_stays
       (bench loop)
     - holds: the sweep (make refmon-sweep, outside CI, about 1,000..1,130 s of CPU a corner) gave no trip and no
       refwin error at every corner, 81 offsets of 10 periods each (runs of branch h/refmon2 on the monitor of
       commit 8d66955, offsets at the pins -21.95..19.03 ps); lock_stays holds at every corner, and make
       lock-corners held lock at every corner (commit 8357930)
   * - F7
     - The swallow counter had two bits.
     - medium
     - A 3-bit S with S <= P; bench div runs S >= 4 settings.
     - row div_errors (bench div)
     - holds (div_errors at every corner, S up to 4 in the sweep)
   * - F8
     - The benches' own measurement code had no test.
     - high
     - Known-answer tests of every measurement in tests/, run by ``make test``.
     - tests/test_*.py
     - holds (tests/, run by make test)
   * - F9
     - No planted fault moved a row of the model.
     - medium
     - Four faults: fault_heal_removed (make heal-check at tt), fault_cp_unit_halved (bench model, row bw_low),
       fault_logic_lor_broken (bench logic), fault_gate_sync_removed (bench postdiv).
     - the [[fault]] entries of signoff/pll.toml
     - three of four planted and caught (CI run of 61c41c6): fault_heal_removed, fault_logic_lor_broken and
       fault_cp_unit_halved (bw_low 4.58..6.40 MHz at the five corners); fault_gate_sync_removed waits for bench
       postdiv
   * - F10
     - The review table lacked severity and lived under another name.
     - medium
     - This table.
     - doc/design_review.rst
     - holds
   * - F11
     - At 0.4 GHz and ff_hot a leaking TSPC node in the counters gave fb a runt pulse.
     - high
     - Counters on static or keeper-held flops; bench div counts extra fb edges and runts.
     - row div_errors (bench div)
     - holds (div_errors and div_low at every corner and seed)
   * - F12
     - At ff_cold and 13.4 GHz heal rose with no flip in every mismatch draw.
     - medium
     - The detector holds to the ring's clamped maximum at every corner.
     - row heal_false (bench div)
     - holds (heal_false 0 at every corner, up to the clamp measured in the run)

Review of the corners
---------------------

Findings F13 to F19 come from the review that read the netlists, RTL, benches and documents against the
specification after the logic, the model and the corners had landed. Severity is the review's own.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 26 20 15

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - F13
     - The settling run's stand-in ring ran at fb's rate (d_osc at f(vctrl)/N), so its fb edges landed 10..33 ps
       off the integral of its own table and missed the proportional path's spike on vctrl; at tt the run settled
       in 75 ns with a 36.8 ps peak where the model gave 49 ns and 22.7 ps. vbp and vbn were loaded with 336 and
       252 fins where circuits/vco.sp has 4,032 and 3,024.
     - high
     - The stand-in at the ring's own rate (d_osc at f(vctrl), then d_fdiv by N); the run fails when an fb edge is
       2 ps or more off the table. The bias-line fins are read from circuits/vco.sp. The lock's fitted tail is
       taken off the step trace, and the model's Icp comes from the pump's charge in the PFD's pulses. lock_held
       comes from the transistor cycles with refmon in them.
     - rows model_settle, model_peak and lock_stays (bench loop); the edge check and the fin count in
       tests/test_loop.py
     - holds: settling_osc_edge_ps 0.35..1.07 ps, model_settle 1.5..9.0 % and model_peak 3.0..3.8 % at the five
       corners, lock_stays 1 at every corner (CI run of 70a3cd3)
   * - F14
     - cfg_req, cfg_sel and cfg_n passed one synchroniser bit by bit and the data were captured on the edge that
       first saw the toggle: a word written in fb's setup window could be taken as N = 23, /1.
     - high
     - Only the toggle is synchronised; cfg_n and cfg_sel are captured one fb edge after the synchronised toggle
       is seen. The datasheet states the protocol (data held from the toggle until cfg_ack).
     - case torn_cfg of bench logic (data with the toggle, data an edge late, some bits late), row logic_failures;
       tests/test_logic.py (the torn words)
     - holds: bench logic 0 failures with case torn_cfg (CI run of 70a3cd3)
   * - F15
     - The crossover relied on the resistors' spread following temperature: with kr 0.8 hot and 1.2 cold,
       bw_min 7.58 MHz at ss_hot and bw_max 21.92 MHz at ff_cold.
     - high
     - The lock's corners pair kr 0.8 with hot and 1.2 with cold. The steering pair's tails come from a
       constant-gm reference on a kr resistor, so dI/dvctrl scales as 1/kr at every temperature; the icp table was
       re-derived by model/icp_design.py.
     - rows bw_low, bw_high and phase_margin (bench model, every corner, the named seeds)
     - pending: bw_low (8.38..10.84 MHz) and phase_margin (50.7..60.5 deg) hold at every corner; bw_high misses at
       tt (20.39), ff_hot (23.28) and ff_cold (26.25 MHz), from the pump's mismatch at the cold corners (CI run of
       70a3cd3; row pll:spec:bw_high of signoff/pending, attempts in notes/failures.md)
   * - F16
     - With the prescaler's clock started 0.5 ns after rstb's release, heal rose at the release and latched the
       compensators on.
     - medium
     - The detector is armed by the first clock edge after the reset, and its set node is cleared before.
     - row heal_false (bench div: a start with clk held low through the release, every corner);
       fault_heal_removed
     - holds: heal_false 0 at every corner with the clock held through the release; fault_heal_removed caught by
       make heal-check (CI run of 70a3cd3)
   * - F17
     - With fb stopped the fb-clocked status read "locked, gate open" for the whole outage.
     - medium
     - refmon's gate, lor and fbdead are pins of the PLL for the SoC to synchronise; the datasheet says that the
       fb-clocked registers stop with fb.
     - case fb_death of bench logic (reads gate, lor and fbdead during the outage), row logic_failures
     - holds: bench logic 0 failures with case fb_death (CI run of 70a3cd3)
   * - F18
     - The datasheet's pins section gave another icp table and unit than rtl/icp_table.mem and bench model.
     - medium
     - doc/icp_table.py prints the table into the datasheet from rtl/icp_table.mem; bench model prints the unit
       current it measures (icp_unit_ua).
     - tests/test_icp_table.py (the table, and that the datasheet's copy is current)
     - holds (tests/test_icp_table.py, run by make test)
   * - F19
     - CI's CPU had no room for the rows still to come: refmon_cases alone took 404..772 s a corner loaded.
     - medium
     - refmon_cases in three runs from power-on with shorter fb-rate cases and looser charge tolerance outside its
       trip windows; each bench prints cpu_s; the README's table of CPU a bench and corner.
     - the CI run named in the README (CPU by bench and corner); row bench_budgets of signoff/pending
     - holds: refmon with refmon_cases took 122..138 s a corner (404..772 s in the review's run; 180 s share)
       and CI's script 132.3 CPU-minutes with every bench built, lockwin, postdiv and the flow among them, on a
       quiet AMD EPYC machine (CI run of 783ee08, the README's table); on a loaded or slower host the same work
       took 150.6 (d60d6a2, without those three) and 290 CPU-minutes (bd3132a, Xeon): row bench_budgets of
       signoff/pending

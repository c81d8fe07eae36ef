# Jorvane datasheet

Jorvane is a per-tile clock PLL for a many-tile accelerator, on ASAP7 LVT FinFETs (predictive models,
pre-layout), 0.7 V +-5 %, -40..110 C. It locks a three-stage current-starved ring (3.0..6.0 GHz, 16 bands)
to a 250 MHz reference through a self-healing TSPC /4/5 prescaler and pulse-swallow counters (N = 4P + S,
12..24), and gives each tile 0.75..6.0 GHz through a /1 /2 /4 post-divider into 50 fF. Every figure below names
the run that made it; a figure with no run is a design target, and says so.

## Pins and codes

| pin | dir | meaning |
|---|---|---|
| ref | in | 250 MHz reference |
| iref | in | bias current: the SoC sinks 20 uA from this pin |
| rst_n | in | the SoC's reset, asynchronous, active low; reaches the divider, lock window and post-divider through refmon's rstb_a, released on ref |
| b[3:0] | in | band number: **higher b = faster** (0000 slowest, 1111 fastest, reset 1000) |
| p[2:0], s[2:0] | in | N = 4P + S, P = 3..6, S = 0..3 with S <= P (s2 unused); captured by the counters two pout cycles after fb rises |
| icp[2:0] | in | pump current **Icp = 8 uA x (1 + icp)**: 000 = 8 uA, 100 = 40 uA (mid), 111 = 64 uA |
| sel[1:0] | in | post-divider: **00 = /1, 01 = /2, 10 = /4**, 11 = /4 (never driven by the logic) |
| gate_l, hold_l, clr, heal_clr | in | the logic's tile-clock gate, vctrl hold, monitor clear, healing-flag clear |
| clk_tile | out | the tile clock, into 50 fF |
| fb | out | the feedback clock (the logic's clock) |
| inwin, refwin, lor, fbdead, heal, vhi, vlo | out | lock window, reference window (ref/64), lost reference, dead feedback, healing status, vctrl above or below the pump's range |

## Blocks (circuits/, one subcircuit a file; sizes and their reasons beside each device)

| block | what it is | devices | figures at tt (run) |
|---|---|---|---|
| pfd | tri-state PFD of static complex gates, reset through stacked inverters | 52 | reset pulse 77.9 ps, no dead zone, up/upb skew under 1 ps, 1.5 uW (benches/pfd_check.sp) |
| cp | current-steering pump with a dummy branch and a matching amplifier; hold ties vctrl to vmid | 33 | up/dn within 0.25 % from vctrl 0.20 to 0.50 V at mid code; Icp 36 uA at vmid (mid code, 10 % under the 40 uA aimed at); leakage under 0.1 nA; 0.028 mW (benches/core_check_cp.sp) |
| lpf | R1 = 8.2 kOhm, C1 = 10 pF, C2 = 0.29 pF, each spread by kr or kc | 0 | zero 1.9 MHz, C1/C2 = 35 (computed from the values, not simulated) |
| bias | iref mirror, V-to-I (floor plus a linear part, clamped), vmid, vhi/vlo | 40 | vhi at 0.510 V, vlo at 0.197 V; 0.109 mW (benches/core_check.sp) |
| vco | three-stage starved ring, binary band capacitors (b0..b2) and a current step (b3), buffer | 49 | 2.58 GHz (b=0) to 7.86 GHz (b=15) at vmid; bands 6.1..9.3 % apart, 31..41 % wide over 0.15..0.55 V; duty 49.3 %; 0.29 mW (benches/core_check.sp) |
| prescaler | TSPC /4/5; a leakage detector on the floating node q1 (a shadow latch and a clocked comparator), three compensators, a latched heal flag | 86 | divides right at 0.4 and 6.6 GHz, and up to 12 GHz (the highest rate tried); a 60 uA, 30 ps kick on q1 at 0.4 GHz: 0 wrong periods, heal raised (benches/div_check.sp, div_check_heal.sp) |
| counters | P counter of three TSPC flops on a fixed chain, S down-counter, mc, fb | 118 | every N of 12, 13, 15, 16, 19, 24 right at 6.6 GHz; mc settles 43.6 ps after its clock edge (benches/div_check.sp) |
| lockwin | two equal delay lines and two TSPC flops; verdict registered on ref's falling edge | 45 | in lock up to 40 ps, out of lock from 42.5 ps, both signs (benches/lockwin_check.sp) |
| refmon | refwin (ref/64), lor (RC timer precharged in reset, sticky), fbdead (8 empty reference edges, sticky), rstb_a, forced hold and gate | 253 | lor 5.1 periods after the reference stops (4.7..5.5 over 8 seeds), fbdead after 8 empty edges, no false trip in lock or at fb = 125 MHz (signoff run, benches refmon_cases and refmon, tt) |
| postdiv | /2, /4, per-branch two-flop synchronisers of sel and gate (the second on the falling edge, the clock gate's latch), NAND-NAND mux, buffer | 146 | shortest tile-clock pulse 44.8 % of the faster period over every ratio change and gate edge with a 45 % and a 55 % ring; 0.18 mW at /1 into 50 fF (benches/postdiv_check.sp) |

The check decks named in this table are the block designers' own plain decks at tt (no corners, no mismatch),
run by hand from build/; the figures are as those runs printed them. Sign-off figures come only from the
benches in signoff/pll.toml.

## The whole loop on transistors (bench loop, 2026-12-20)

N = 24, 6.0 GHz, /1 into 50 fF, rst_n released at 1 ns, band and icp preset from the bench's own band run,
vctrl starting at vmid; 0.42 us at a 4 ps maximum step.

| corner | band (f at vmid) | Kvco | icp | lock | static phase error | power |
|---|---|---|---|---|---|---|
| tt | 11 (5.82 GHz) | 5.79 GHz/V | 011 (32 uA) | 0.197 us | -2.3 ps | 0.63 mW |
| ss_cold | 15 (5.81 GHz) | 5.73 GHz/V | 101 (48 uA) | 0.205 us | 10.1 ps | 0.51 mW |
| ss_hot | 15 (5.30 GHz) | 4.11 GHz/V | 100 (40 uA) | none in 0.42 us: vctrl at the top rail | | |
| ff_cold | 7 (5.56 GHz) | 8.69 GHz/V | 011 (32 uA) | 0.149 us | -2.7 ps | 0.62 mW |
| ff_hot | 7 (5.51 GHz) | 6.25 GHz/V | 010 (24 uA) | 0.197 us | -1.4 ps | 0.65 mW |

The run was `signoff run signoff/pll.toml` on a clean clone of commit eb25e2b; ff_cold ran at a 3.2 ps maximum
step (4 and 3.6 ps stalled early), every other corner at 4 ps. At tt, 0.22 us after
lock, vctrl stepped down by 25 mV and the last fb edge came 60 ps late; the cause is not found yet (row
lock_stays, pending). During acquisition vhi or vlo was raised for 2.7 ns at tt and 24.6 ns at ff_hot (figure
rail_flag_ns): the logic must not step the band on such flags (second review, case S2).

## Loop design (plan section 6, design review R5, R6)

Crossover fc = Icp R1 Kvco / (2 pi N). With the ring's Kvco of 5.79 GHz/V at 6 GHz at tt (bench loop in the CI
run of commit eb25e2b, which measures it at every run) and N = 24, Icp = 32..40 uA gives fc near 11 MHz with R1 = 8.2 kOhm; the zero at 1/(2 pi R1 C1) =
1.9 MHz (about fc/6) and C1/C2 = 35 give about 70 degrees of continuous phase peak, less 180 x fc / fref = 8
degrees of sampling delay. Bench loop picks icp from its own Kvco measurement as the nearest code to
2 pi 11 MHz N / (R1 Kvco).

## The logic (rtl/, not built yet: the rules it must keep)

Clocked from fb; its parts and reset state are those of the plan (architecture, section 3). The second review
added these rules, which the RTL and its bench must keep:
- **Band steps on the rail flags (case S2).** vhi and vlo rise in ordinary acquisition (bench loop, figure
  rail_flag_ns): the band steps only after vhi or vlo has stayed high for 16 consecutive fb cycles, longer than
  normal acquisition; the event-driven model carries both flags and this rule.
- **Lost reference (case S3).** lor and fbdead are sticky in refmon until clr. On either flag the logic sets
  gate_l = 0 and hold_l = 1 before it pulses clr, reruns the band search when refwin runs again, and reopens
  the gate only after lock (inwin for 32 consecutive reference cycles).
- **Codes (case S5).** b is a band number (higher = faster), sel and icp as in the code table above; the band
  search is run in the logic bench against the band frequencies that bench osc measures on transistors,
  indexed by the b pins.
- **Ratio changes.** A second sel change waits at least two fb cycles after the first (a switch through the
  post-divider's synchronisers takes up to about 4 ns at 3 GHz with /4).

## The model (model/, not built yet)

model/pll.py: open-loop gain with the detector's sampling delay, noise transfer of each source, jitter
1..125 MHz, the phase-step response, and an event-driven loop with the logic's parameters, vhi/vlo and the
band-step rule of case S2. Its block measurements (bias, pump, oscillator) run the named mismatch seeds and
take the worst (case S4); mirror mismatch enters the band-range and bandwidth budgets.

## Carried from the 65 nm original

"A 65-nm CMOS Implementation of Efficient PLL Using Self-Healing Prescalar" (section III, section IV) used
a 1.2 V supply, ratios 4..131 with a 5-bit program counter, and a TDC-calibrated pump. At 0.7 V on ASAP7:
- the detector keeps the original's idea (compare a floating node with a held copy, then latch an enable that
  turns on compensators), but watches q1 with a static shadow latch and a comparator gated by the clock itself,
  since at 0.7 V there is no headroom for the original's pulse generator and cascoded pair;
- the ratio range is 12..24 (3-bit P and S), since the ring covers 3.0..6.0 GHz from one 250 MHz reference;
- the pump is matched by a replica amplifier in place of the original's 4-bit TDC calibration of the down
  current.

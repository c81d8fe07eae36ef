# Jorvane datasheet

Jorvane is a per-tile clock PLL for a many-tile accelerator, on ASAP7 LVT FinFETs (predictive models,
pre-layout), 0.7 V +-5 %, -40 to 110 C. It locks a three-stage current-starved ring oscillator (3.0 to 6.0 GHz,
16 bands) to a 250 MHz reference through a self-healing TSPC /4/5 prescaler and pulse-swallow counters
(N = 4P + S = 12 to 24), and gives each tile 0.75 to 6.0 GHz through a /1, /2 or /4 post-divider into 50 fF.
SystemVerilog control, clocked from the feedback clock fb, runs the start-up, the band search, lock detection,
ratio changes and the response to a lost reference.

Every figure below names the run that made it and says whether it comes from the model, the schematic on
transistors or a behavioural stand-in. Nothing is drawn on ASAP7 here: the schematics are simulated with the
wire loads of circuits/wires_1x.spice (0.15 fF on every local net). The kit's BSIM-CMG cards have an empty
junction section, so junction areas change nothing, and the wire loads are the only parasitics beyond the
devices' own. Frequencies and delays below carry that caveat.

## Pins and codes

| pin | dir | meaning |
|---|---|---|
| ref | in | 250 MHz reference |
| iref | in | bias current: the SoC sinks 20 uA from this pin |
| rst_n | in | the SoC's reset, asynchronous, active low. It reaches the divider, the lock window and the post-divider through refmon's rstb_a, released on ref |
| b[3:0] | in | band number, higher is faster (0000 slowest, 1111 fastest, reset 1000) |
| p[2:0], s[2:0] | in | N = 4P + S with P = 3 to 6 and S = 0 to 7, S <= P. The counters load P and S on the second pout edge after fb rises. The logic drives P = N div 4 and S = N mod 4 |
| icp[2:0] | in | pump code: Icp is 1 + icp units of about 6.6 uA at tt. The logic takes it from the per-band table rtl/icp_table.mem |
| sel[1:0] | in | post-divider: 00 = /1, 01 = /2, 10 = /4, 11 = /4 (never driven by the logic) |
| gate_l, hold_l, clr, heal_clr | in | the logic's tile-clock gate, vctrl hold, monitor clear and healing-flag clear |
| clk_tile | out | the tile clock, into 50 fF |
| fb | out | the feedback clock, which also clocks the logic |
| inwin, refwin, lor, fbdead, heal, vhi, vlo | out | lock window, reference window (ref/64), lost reference, dead feedback, healing status, vctrl above or below the pump's range |

The icp table (rtl/icp_table.mem, written by model/icp_design.py from bench model's runs at the five corners)
gives, for bands 0 to 15: 001 001 001 010 001 010 011 011 011 010 101 111 111 100 100 100. It is the same at
every corner. The RTL, the model and the benches read this one file.

## Normal operation

After the SoC releases rst_n, refmon releases rstb_a on the second reference edge, so the prescaler, the counters,
the lock window and the post-divider start before the logic leaves reset. The logic leaves reset on the second fb
edge after rst_n rises, with N = 16, band 1000, vctrl held at vmid (hold_l = 1) and the tile clock gated off.

The band search keeps vctrl at vmid and counts fb cycles while refwin is high (32 reference periods). Four counts
set the band bits from b3 down, and a fifth count picks the nearer of the two bracketing bands. The logic then
sets icp from the table, releases hold_l and waits for lock. Lock means inwin for 32 consecutive reference cycles,
that is, under 50 ps of phase error. The logic then opens the tile-clock gate. A search takes 1.3 to 1.7 us,
and a cold start locks in 1.8 to 2.0 us in the logic bench.

You change N and the post-divider with cfg_n, cfg_sel and a toggle of cfg_req. The logic shuts the gate, waits
for the gate to be off, applies N and sel, and relocks without a new search. The band steps only if vhi or vlo
stays high for 16 fb cycles. The gate reopens once the loop is locked again. A cfg_n outside 12 to 24 is refused
with status_cfg_err, and the old N stays.

## Special cases

- **Lost reference.** refmon raises lor when no reference edge has come for 3 to 8 periods. Its timer needs no
  fb. lor forces hold and shuts the gate at once, and stays high until clr. The logic flags it (within 16
  reference periods), pulses clr once hold_l = 1 and gate_l = 0, and reruns the band search when refwin runs
  again.
- **Dead feedback.** refmon raises fbdead after 8 reference edges with no fb edge, whatever fb's phase against
  ref. It forces hold and shuts the gate like lor, and the logic handles it the same way once fb runs again.
- **Railed vctrl.** vhi or vlo high for 16 consecutive fb cycles while the loop locks steps the band one way. No
  lock within 8 refwin periods (about 2 us) reruns the search.
- **Calibration that cannot succeed.** If every band is too slow or too fast, status_cal_fail is set, no lock is
  claimed, the gate stays shut and the search is retried every 8 refwin periods.
- **Healing.** When the prescaler's detector sees its floating node flip, it turns on the compensators and raises
  heal. The logic counts the repair and clears the flag with heal_clr. The compensators stay on until rstb_a.

## The logic

The control logic (rtl/, SystemVerilog, top module `jorvane_logic`) runs on fb alone. Every input from another
domain passes two flops, so the logic acts on a flag two fb edges after it was seen. After reset it holds vctrl
at vmid, searches for the band, closes the loop and opens the tile-clock gate once the loop is locked. You
change N and the post-divider through the SoC port. The gate is shut while they move and reopens once the loop is
locked again.

| pin | dir | meaning |
|---|---|---|
| fb | in | clock of the logic |
| rst_n | in | asynchronous reset, released on the second fb edge after it rises |
| inwin, refwin, lor, fbdead, vhi, vlo, heal | in | lockwin, refmon, bias and prescaler flags (two flops each) |
| cfg_n[4:0], cfg_sel[1:0] | in | requested N (12..24) and post-divider code; hold them until cfg_ack toggles |
| cfg_req | in | toggle: one request per change; reset it with rst_n (it must be 0 at release) |
| b[3:0], p[2:0], s[2:0], icp[2:0], sel[1:0] | out | band, P = N div 4, S = N mod 4 (s2 = 0), pump code from rtl/icp_table.mem, post-divider |
| gate_l, hold_l, clr, heal_clr | out | tile-clock gate (1 only in lock), vctrl hold, monitor clear, healing-flag clear |
| cfg_ack | out | toggles once per request, taken or refused |
| status_* | out | status register below |

| status | meaning |
|---|---|
| status_locked | the loop is locked and the gate is open (equals gate_l) |
| status_lor, status_fbdead | set straight from the synchroniser, held until the loop locks again |
| status_heal, status_heal_count[3:0] | set by the first repair report; repairs counted, saturating at 15; cleared by rst_n only |
| status_band[3:0], status_icp[2:0] | b and icp |
| status_state[2:0] | state code below |
| status_cfg_err | the last request was refused (N outside 12..24, or sel = 11); the old setting stays |
| status_cal_fail | the last search found every band too slow or too fast by more than CAL_MARGIN counts |

| state | code | hold_l | gate_l | leaves for |
|---|---|---|---|---|
| START | 000 | 1 | 0 | SEARCH on the next edge |
| SEARCH | 001 | 1 | 0 | LOCKING with the chosen band, or CAL_FAIL |
| LOCKING | 010 | 0 | 0 | LOCKED; a band step on a rail; SEARCH on the time-out; CHANGE on a request |
| LOCKED | 011 | 0 | 1 | LOCKING on lost lock; CHANGE on a request |
| CHANGE | 100 | 0 | 0 | LOCKING once N and sel are applied |
| LOST | 101 | 1 | 0 | WAIT_REF after the clr pulse |
| WAIT_REF | 110 | 1 | 0 | SEARCH on a refwin edge with both flags clear, else LOST |
| CAL_FAIL | 111 | 1 | 0 | SEARCH after TIMEOUT_REFWIN refwin periods, or at once on a request |
A lor or fbdead seen in any state but LOST and WAIT_REF sends the logic to LOST.

Reset state: hold_l = 1, gate_l = 0, b = 1000, N = 16 (P = 4, S = 0), sel = 00, icp = the table's code for band 8.

The band search holds vctrl at vmid and counts fb edges while refwin is high (32 reference periods). A count
above SEARCH_TARGET (32) means the band is too fast. Four counts set the band bits from b3 down, as a
successive-approximation search. A fifth count is taken at the result, and the logic takes it or the band above
it (counted during the search), whichever count is nearer 32, the lower on a tie. Each count starts on a refwin
rising edge, so the band settles during the 32 periods that refwin is low. A search takes 5 to 6.5 refwin
periods (1.3..1.7 us). The flag status_cal_fail is set when the chosen band is 15 with a count under 30, or band 0
with a count over 34. In that case no lock is claimed and the search is retried every 8 refwin periods.

Timing is counted in fb edges after the edge that first samples the input.

| rule | parameter | timing |
|---|---|---|
| lock | LOCK_CYCLES = 32 | gate_l rises on the 3rd edge after the 32nd inwin in a row |
| lost lock | UNLOCK_MISSES = 4 of UNLOCK_WINDOW = 8 | gate_l falls on the 3rd edge after the 4th miss |
| rail step (while locking) | RAIL_CYCLES = 16 | b steps by one on the 3rd edge after the 16th vhi (up) or vlo (down) in a row |
| time-out (while locking) | TIMEOUT_REFWIN = 8 | a new search 7.5..8 refwin periods (1.9..2.05 us) after LOCKING began |
| lost reference or fb | CLR_CYCLES = 2 | status flag on the 1st edge; gate_l = 0, hold_l = 1 on the 2nd; clr high on the 3rd and 4th |
| ratio change | GATE_WAIT_CYCLES = 4 | from lock, gate_l falls on the 3rd edge after the toggle; N and sel move 5 edges later, and cfg_ack toggles; LOCKING 4 edges after that |
| sel spacing | SEL_GAP_CYCLES = 2 | two changes of sel are at least 3 edges apart |
| refused request | | cfg_err and cfg_ack on the 2nd edge after the toggle |
| healing | HEAL_CLR_CYCLES = 2 | heal_clr high on the 2nd and 3rd edges after heal |

A change of sel alone keeps the loop closed, and the gate reopens as soon as the lock detector still reads 32
cycles in the window (56 ns at 250 MHz in the bench). A change of N clears the lock detector, and the band steps
only if a rail flag holds for 16 cycles.

The logic never resets a block that makes its clock. heal_clr clears only the prescaler's flag; the repair itself
stays on.

### Verification (bench logic)

Bench logic runs Verilator 5 (`--lint-only -Wall`), Yosys (read_slang, synth), a reset test in Icarus 13
(tb/reset_tb.sv: every output bit after an unclocked reset with unknown inputs, in reset with fb running, and 42
edges after release) and eleven closed-loop cases in cocotb on Icarus (tb/cases.py). The cases run around the
model's event-driven plant (model/pll.py Loop). Its bands are this run's transistor rings at vmid (vco fed by
bias, tt), shaped over vctrl by band 11's measured f at the rail flags' trip points. Its flags' trip points and
the pump's current come from the same run. At every fb edge the bench checks that icp is the table's code for b,
that N and sel move only behind a gate shut for 4 edges, that clr comes only after gate_l = 0 and hold_l = 1,
that the gate opens only after 32 in-window cycles and shuts after 4 misses in 8, and that a band step in the
closed loop follows 16 cycles of one rail flag. The model's Controller (model/pll.py) is clocked beside the RTL on
the same inputs and set the same pins on all 27,569 edges compared (figure model_mismatch_edges = 0), so the
model's relock figures follow these rules.

| case | what it checks | figure (a design run of bench logic at tt, on the ring before its redesign) |
|---|---|---|
| cold_start | every N = 12..24 from vctrl = 0: nearest band within one count, P and S, lock | lock 1.81..2.04 us |
| ratio_steps | 20 to 22, 20, 18, 19, 21, 20 from lock, no search | relock 0.38..0.54 us inside a band |
| sel_changes | six sel changes back to back at N = 16 | gate open again after 56 ns |
| refused_cfg | N = 11, 25, 31, 0 and sel = 11 refused, lock kept; then N = 17 taken | |
| reference_loss | stop in lock at N = 12, 16, 20, 24 and in the search's first count (band 8, N = 24) | lor_ref_periods 6.58..6.89 in lock; relock 1.92..2.18 us after return |
| fb_death | divider stopped 40 periods, then restarted | flagged, search, relock |
| railed_vctrl | vctrl pinned at vdd: band steps up only; released | relock 0.99 us |
| calibration_fails | bands x0.5 at N = 24 and x3 at N = 12: flagged, never locked | |
| lost_lock | reference phase jump | gate shut, relock |
| healing | two repair reports | heal_clr, count 2, nothing else moves |
| lock_timeout | vctrl pinned at vmid | time-outs after 7.46..7.50 refwin periods |

On the final circuits (`signoff sim signoff/pll.toml logic --corner tt`, tree of commit 92a47e9) the bench gave
failures 0, reset_unknown_outputs 0, lor_ref_periods 7.85 (worst case, the reference stopped in the search's first
count at N = 24, where fb is slowest), relock_worst_us 2.12 and model_mismatch_edges 0, in 364 s of CPU. The plant's lost-reference timer trips after 5 periods, so lor_ref_periods is 5 periods plus the logic's 1 to 2 fb
periods. With the transistor refmon's 3..8 periods (bench refmon), the flag comes within 11 periods at 250 MHz fb.

## Blocks

Each block is one subcircuit in circuits/, with the reason for each device's size beside it. circuits/pll.sp
joins the ten leaves with the logic's pins as its ports. It is not a listed cell, and decks `.include` it. Every
net joined there carries the wire load once, and port nets get theirs in the deck that joins them.

### vco and bias

The ring has three current-starved inverter stages of 256 fins, with stacked legs of 672 (pmos) and 504 (nmos)
fins, 42 times the bias diodes, each leg in four instances on a shared middle node so that the seeds' offsets
average, and carries about 1.5 mA at vmid. The bands are capacitors only (ideal capacitors
spread by kc, switched at their bottom plate by nmos to vss). The band number is 4 b[3:2] + 2 b1 + b0. b[3:2]
picks a quarter through a shared NOR decoder, which connects that quarter's base capacitor Cb, and b1 = 0 and
b0 = 0 add the quarter's Cu1 and Cu0. Idle bottom plates are held at vdd through 47 to 150 kOhm, sized against
the switches' leakage. The buffer's first inverter is AC-coupled from the ring (4 fF) and self-biased through
300 kOhm (R C 1.2 ns, under a seventh of the slowest seed's rate), which holds the duty near 50 % under mismatch.
A deck that starts the ring must allow for this coupling to settle.

| quarter (bands) | Cb per stage | Cu0 | Cu1 |
|---|---|---|---|
| 0 (0 to 3) | 169 fF | 28.8 fF | 60.1 fF |
| 1 (4 to 7) | 90.7 fF | 20.0 fF | 41.6 fF |
| 2 (8 to 11) | 37.2 fF | 13.5 fF | 28.4 fF |
| 3 (12 to 15) | none | 7.82 fF | 17.3 fF |

Each node also carries Cf = 30 fF and about 40 fF of device capacitance. The bias block takes iref in five averaged
diode instances and takes every copy straight from them: nb (the pump's unit gate, eight 1-fin diodes at 2.5 uA a
fin), pb (from nb), the ring's floor (52 uA in four instances into the vbn diode) and the tails of the steering
pair. The pair compares vctrl with vmid in weak inversion (200 fins a device, two devices a side), with split 16 uA
tails and 9 kOhm kr between the sources; only the vmid half's drain is on vbn, so no mirror carries the slope,
dI/dvctrl = 1/(Rs + 2/gm) with 1/gm = Ut/I, and since Ut/kr moves by under 5 % over the corners, kr x Kvco/f (and
so Icp R1 Kvco/f) is flat. At vctrl = vmid the ring current is the floor less a tail, 36 uA; at vctrl = vdd it is
the floor, 52 uA, the clamp that keeps the ring within the divider's reach. The tails and their diode are eight
1-fin instances each, since a 20 mV offset moves a weak-inversion device's current by about 60 %. vmid = vdd/2;
vhi and vlo flag vctrl above and below the pump's range. The vco has 58 device lines and the bias 122.

Bench osc measures every band at the edges of the pump's compliance range and at vmid, with nominal devices, and
reruns band 0 at the low edge and band 15 at the high edge for each named mismatch seed. The compliance range is
where the pump's up and dn currents both stay within 10 % of their value at vmid (icp = 100). Overlap, band step,
band width and the vmid rows use nominal devices, because every band shares the ring and bias devices and a seed
moves all bands by nearly one factor.

| figure (schematic) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| compliance range | 0.163 to 0.568 V | 0.154 to 0.555 V | 0.193 to 0.492 V | 0.143 to 0.635 V | 0.177 to 0.612 V |
| vhi trips, vlo clears | 0.514, 0.255 V | 0.539, 0.191 V | 0.545, 0.195 V | 0.475, 0.309 V | 0.487, 0.332 V |
| band 15 with vctrl at vdd (the clamp) | 10.49 GHz | 9.26 GHz | 8.78 GHz | 11.36 GHz | 11.39 GHz |
| Kvco/f, band 0 to band 15 | 1.50 to 1.30 /V | 1.21 to 1.02 /V | 1.21 to 1.01 /V | 1.44 to 1.33 /V | 1.51 to 1.40 /V |
| vco and bias power, band nearest 6 GHz | 1.27 mW (band 11) | 1.08 mW (band 12) | 1.07 mW (band 13) | 1.50 mW (band 10) | 1.61 mW (band 10) |

These come from bench osc in the CI run of commit 61c41c6 (the bias of 1c7b514, nominal devices); the rows' figures
at every corner are in the results table below.

### pump (cp) and filter (lpf)

The pump steers current between vctrl and a dummy branch, so the cells' drains never swing, and a pmos-input
amplifier sets the up cells' gate until up equals dn in the dummy branch at vdum = vctrl. The dn side is 1 + icp
unit cells (`cp_unit`, a 2-fin stack at bias's nb diodes' 2.5 uA a fin: a unit of 5 uA), so Icp is two mirrors
from iref and every unit copies the averaged nb diodes. hold = 1 cuts the pump from vctrl and ties vctrl to vmid.
The icp table (rtl/icp_table.mem, band 0 first) is 100 100 100 100 100 100 101 101 100 101 101 101 110 110 100 100,
set by model/icp_design.py from bench model's runs at the five corners with each corner's worst-seed bandwidth
ratios; no single code holds bands 6 and 7 within 8..20 MHz from ss_cold to ff_hot (row bw_high pending).

| figure | value | run |
|---|---|---|
| idle leakage on vctrl | at most 0.00096 % of Icp (ff_hot) | CI run of 61c41c6, row cp_leakage |

The filter is R1 = 8.2 kOhm kr in series with C1 = 7 pF kc, and C2 = 0.2 pF kc across them: a zero at 2.8 MHz
(about fc/4, a short R1 C1 tail after a ratio step) and C1/C2 = 35, about 71 degrees of phase peak.

### prescaler

A TSPC divide-by-4/5 with a leakage detector on its floating first-stage node q1 (91 devices). A static shadow
latch holds a copy of q1, and a comparator enabled three inverter delays after clk falls compares them until clk
rises. A mismatch sets a latch that turns on the three compensators and raises heal. The delay keeps a q1 that
settles late at the ring's clamped rate from raising a false heal.

| pin | dir | meaning |
|---|---|---|
| clk | in | the ring's buffered output |
| mc | in | 1 = divide by 5, read on the clk edge on which pout rises |
| rstb | in | low: q1 held low, pout high within two clk edges, heal and the compensators cleared |
| heal_clr | in | high: clears heal only; the compensators stay on |
| pout | out | rises every 4 or 5 clk, high for 2 (3) clk |
| heal | out | latched when q1 differed from its shadow copy |

### counters

The pulse-swallow counters run on static master-slave flops with clocked feedback (206 devices), so no node
floats at a 0.4 GHz ring, where pout runs at 80 to 100 MHz. The P counter and fb use a NAND-reset flop and the S
counter a NOR-set flop. S is a 3-bit count-down that stops at 0, so S = 0 to 7 with S <= P.

| pin | dir | meaning |
|---|---|---|
| pout | in | clock, rising edge |
| p[2:0], s[2:0] | in | P = 3 to 6 (2 and 7 stop fb), S = 0 to 7 with S <= P |
| rstb | in | low: fb low at once; the first pout edge after release loads P and S |
| mc | out | high for the S pout cycles after each load |
| fb | out | one period every N = 4P + S clk, high for one pout cycle |

P and S are loaded on the second pout edge after fb rises, at least a third of an fb period after the logic
launches them on fb and a third before its next launch.

Bench div drives clk from the ring buffer's edge rate at 45 % and 55 % duty through kit inverters, sweeps every
(P, S) including S >= 4 from 0.4 GHz to the ring's clamp measured in the same run, with the compensators off and
latched on, and counts every wrong period, extra fb edge and runt. At 0.4 GHz a 60 uA, 30 ps kick on q1 checks the
repair. The clamp it measures is printed as f_clamp_ghz; where it lies below 6.6 GHz the top rate is 6.6 GHz.

### refmon

The reference monitor works from ref alone wherever fb may be missing (438 devices).

| port | dir | meaning |
|---|---|---|
| ref | in | 250 MHz reference |
| fb | in | feedback clock, 125 MHz to about 1.1 GHz |
| rst_n | in | the SoC's reset, active low, asynchronous |
| clr | in | clears lor and fbdead while high |
| hold_l, gate_l | in | the logic's hold and gate requests |
| refwin | out | ref/64, high for 32 periods, its edge 161 ps after a ref falling edge (tt) |
| lor | out | no ref edge for 3 to 8 periods, with ref stopped low or high; sticky until clr or rst_n |
| fbdead | out | 8 reference edges with no fb edge (9 when fb's last edge falls in the sampling aperture), whatever fb's phase; sticky until clr or rst_n |
| rstb_a | out | low at once with rst_n, released on the second ref rising edge after it |
| hold | out | hold_l or lor or fbdead |
| gate | out | gate_l and not (lor or fbdead) |

fb's edges drive a mod-6 Johnson count of edge-triggered flops. ref samples the count, a TSPC stage keeps the
previous sample, and an XOR compares them. While the sample does not change, a 4-bit Johnson count of ref's
falling edges runs, and its 7th step sets the sticky latch. A sample taken near an fb edge may resolve either
way, which costs at most one sample, so fb's phase against ref does not matter. The count aliases only at
fb = 6 x ref (1.5 GHz), beyond the ring's clamp over N = 12.

lor comes from two RC timers of 40 fF. One is emptied by a 1-fin nmos while ref is high and the other while ref is
low, so a reference stopped at either level trips one of them. Each timer has a comparator of six inverter pairs
in parallel (about 0.48 vdd), which averages their mismatch to about 6 mV. rst_n holds both timers empty. refwin
is a six-stage ripple divider of static flops, each clocked by q and qn of the one before (the first by refb and
ref), so that a stopped reference leaves every stage holding its state; it is not defined while rst_n is low.
fbdead's 4-bit count is still TSPC on refb, and steps while the reference is stopped (fbdead rose about 99 ns into a
stop at ff_hot, nominal devices, after lor): listed as refmon_fbdead_counter_leak.

Bench refmon (the timer over the named seeds) and bench refmon_cases (every duty at nominal devices, from kit
drivers, with kit-inverter loads) run in CI at every corner. The sweep of fb's offset against ref from -20 to
+20 ps in 0.5 ps steps, 10 reference periods each, runs outside CI (`make refmon-sweep`). On the monitor of commit
8d66955 (static refwin, branch h/refmon2, runs of 2026-12-21) it gave no fbdead trip over its 810 periods and every
refwin period was 64 reference periods, at every corner:

| corner | fb's offset at the pins (ps) | trips | refwin errors | CPU (s) |
|---|---|---|---|---|
| tt | -21.47 .. 18.86 | 0 | 0 | 994 |
| ss_cold | -21.57 .. 18.76 | 0 | 0 | 1,062 |
| ss_hot | -21.95 .. 18.41 | 0 | 0 | 1,039 |
| ff_cold | -21.27 .. 19.03 | 0 | 0 | 1,120 |
| ff_hot | -21.31 .. 18.84 | 0 | 0 | 1,125 |

### pfd

A tri-state phase-frequency detector on the rising edges of ref and fb (ports ref fb up upb dn dnb vdd vss).
Each side is two static complex gates with no dynamic node, because a side may hold its state for a whole
reference period or longer during acquisition at ff_hot leakage. The armed node x = !(rst + in & xb) is set
while the input is low, and y = !(x & (in + up)) sets up = !y on the input's rising edge. The reset rst = up &
dn passes a NAND and three stacked inverters, so up and dn overlap for the reset time and both fully switch the
pump at ss_cold, which leaves no dead zone. upb is y through an always-on transmission gate whose delay matches
the up inverter's, so up and upb (and dn and dnb) switch together. The block has 52 devices.

| figure at tt | value | run |
|---|---|---|
| reset pulse | 77.9 ps | benches/check/pfd_check.sp (schematic, nominal devices) |
| dead zone | none found | the same run |
| up/upb skew | under 1 ps | the same run |
| power at 250 MHz | 1.5 uW | the same run |

### lockwin

The lock-window detector sets inwin after a reference rising edge whose error against fb's rising edge lies
inside the window (30 to 50 ps either sign), and clears it after one outside (ports ref fb rstb inwin vdd vss;
rstb low clears inwin). ref and fb pass two equal delay lines, each an inverter pair whose first node carries a
MOS capacitor. Flop A samples fb on the delayed reference edge (fb came no later than ref plus the window), and
flop B samples ref on the delayed fb edge. Both high means the edges lie inside the window, which is the line's
delay less the flops' set-up offset. Flop C registers the verdict on the reference's falling edge, 2 ns after
the judged rising edge, and holds it for one reference period. The three flops are TSPC: at 250 MHz no node
floats for more than 2 ns. The block has 45 devices.

| figure at tt | value | run |
|---|---|---|
| in lock up to | 40 ps, both signs | benches/check/lockwin_check.sp (schematic, nominal devices) |
| out of lock from | 42.5 ps, both signs | the same run |

The window at every corner with mismatch (rows lock_window and lock_window_floor) is not built yet.

### postdiv

The post-divider gives the tile osc, osc/2 or osc/4 through a glitch-free mux with a clock gate, and buffers it
into 50 fF (ports osc sel0 sel1 gate rstb clk_tile vdd vss). Branch i passes clock c_i (c1 = osc, c2 = osc/2,
c4 = c2/2) when its enable q_i is set, and clk_tile = c1 q1 + c2 q2 + c4 q4 through two NAND levels. Each
branch's request (branch 1: gate & !sel1 & !sel0 & !q2 & !q4; branch 2: gate & !sel1 & sel0 & !q1 & !q4;
branch 4: gate & sel1 & !q1 & !q2) is synchronised to its own clock by two flops, the first on the rising edge
and the second on the falling edge, so q_i moves only while c_i is low. A branch turns off at a falling edge of
its clock, and another branch turns on only after that, at a falling edge of its own clock: every tile-clock
pulse is a whole pulse of one of the three clocks. The gate acts through the same requests, so a gate edge is
synchronised to the clock it stops or starts. The flops are C2MOS master-slave pairs with no keeper, because
every clock runs while rstb is high (c4 at 750 MHz or more). The reset is asynchronous: its assertion (the
SoC's rst_n through refmon, never the logic) may cut a pulse, and its release is glitch-free. osc sees about
1 fF. The block has 146 devices.

| figure at tt | value | run |
|---|---|---|
| shortest tile-clock pulse over every ratio change and gate edge | 44.8 % of the faster period, with a 45 % and a 55 % ring | benches/check/postdiv_check.sp (schematic, nominal devices) |
| power at /1 into 50 fF, 6 GHz | 0.18 mW | the same run |

Row postdiv_pulse, at every corner with mismatch, is not built yet (bench postdiv).

## Results

Every row of the specification and the project's own rows ("own"), from the sign-off run in CI's script on a clean
clone of commit 61c41c6 (`bash .ci/run`, 2026-12-21, SIGNOFF OPEN), on the schematics with nominal devices and the named
mismatch seeds where the bench runs them. The rows of benches osc, div, refmon, refmon_cases and logic are
transistor (or RTL) figures; bw_low, bw_high, phase_margin, relock_step and relock_cold are the model's, from
the blocks measured on transistors in the same run; lock, lock_stays, model_settle and model_peak come from the
settling run, which has a behavioural ring and divider (below); loop_count, loop_sign and power from the whole
loop on transistors. signoff/pending lists every row not met, with its reason.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | status |
|---|---|---|---|---|---|---|---|
| osc_low (GHz) | <= 3.0 | 1.93 | 1.63 | 1.64 | 2.38 | 2.29 | met |
| osc_high (GHz) | >= 6.0 | 9.66 | 8.60 | 7.92 | 10.22 | 10.10 | met |
| osc_overlap (%) | >= 10 | 85.9 | 76.6 | 66.6 | 89.8 | 88.7 | met |
| band_step, own (%) | <= 12 | 10.41 | 13.04 | 12.74 | 10.02 | 9.84 | pending |
| band_top_vmid, own (GHz) | >= 6.6 | 8.22 | 7.60 | 7.28 | 8.67 | 8.29 | met |
| band_bottom_vmid, own (GHz) | <= 2.7 | 2.16 | 1.78 | 1.78 | 2.55 | 2.56 | met |
| band_width, own (%) | >= 25 | 51.5 | 40.9 | 29.8 | 62.9 | 60.1 | met |
| vco_duty_low, vco_duty_high, own (%) | 45..55 | 46.5..52.3 | 46.5..52.2 | 45.6..52.1 | 47.6..52.5 | 46.8..52.0 | met |
| band_code_rising, own | 1 | 1 | 1 | 1 | 1 | 1 | met |
| div_errors | 0 | 0 | 0 | 0 | 0 | 0 | met |
| div_low (GHz) | <= 0.4 | 0.4 | 0.4 | 0.4 | 0.4 | 0.4 | met |
| div_high (GHz) | >= 6.6 | 10.51 | 9.27 | 8.80 | 11.38 | 11.42 | met |
| div_reach (%) | >= 0 | 0 | 0 | 0 | 0 | 0 | met |
| heal_repair, heal_flag, heal_false (own) | <= 2, 1, 0 | 0, 1, 0 | 0, 1, 0 | 0, 1, 0 | 0, 1, 0 | 0, 1, 0 | met |
| bw_low (MHz) | >= 8 | 10.19 | 8.37 | 8.52 | 9.93 | 11.92 | met |
| bw_high (MHz) | <= 20 | 18.1 | 15.3 | 15.1 | 19.5 | 20.82 | pending |
| phase_margin (deg) | >= 50 | 57.9 | 59.9 | 59.6 | 56.3 | 55.8 | met |
| relock_step (us) | <= 1 | 0.60 | 0.86 | 0.72 | 0.45 | 0.43 | met |
| relock_cold (us) | <= 5 | 2.25 | 2.30 | 2.51 | 2.13 | 2.27 | met |
| cp_leakage, own (% of Icp) | <= 0.5 | 0.0003 | 0.0002 | 0.0002 | 0.0006 | 0.0010 | met |
| lock (us) | <= 1 | 0.073 | 0.077 | 0.065 | 0.025 | 0.073 | met |
| lock_typical (us) | <= 1 | 0.073 | | | | | met |
| lock_stays, own | 1 | 1 | 1 | 1 | 1 | 1 | met |
| model_settle (%) | <= 20 | 34.9 | 31.2 | 16.3 | 22.5 | 47.6 | pending |
| model_peak (%) | <= 20 | 38.4 | 41.9 | 19.9 | 45.0 | 40.7 | pending |
| loop_count | 0 | 0 | 0 | 0 | 0 | 0 | met |
| loop_sign | 1 | 1 | 1 | 1 | 1 | 1 | met |
| power (mW) | <= 12 | 1.52 | | | | | met |
| lor_trip (periods) | <= 8 | 5.13 | 4.95 | 7.30 | 3.44 | 5.02 | met |
| lor_trip_floor, own (periods) | >= 3 | 4.88 | 4.70 | 6.90 | 3.30 | 4.76 | met |
| lor_trip_high, own (periods) | 3..8 | 5.09 | 4.89 | 7.47 | 3.24 | 4.98 | met |
| other refmon_cases rows, own (fbdead_quiet, fbdead_trip 8, fbdead_trip_late 9, sticky, clear, lor rows, forced_hold_gate, reset_on_ref) | as named | held | held | held | held | held | met |
| logic_failures, logic_reset, lor_detect (periods) | 0, 0, <= 16 | 0, 0, 7.74 | | | | | met |
| jitter, spur, lock_window, lock_window_floor, postdiv_pulse, flow_* | see the limits | not built yet | | | | | pending |

The three planted faults of this configuration were caught in that run: fault_heal_removed (`make
heal-check`), fault_logic_lor_broken (row logic_failures) and fault_cp_unit_halved (row bw_low, 4.58 to 6.40 MHz
at the five corners).

### Reference spur

Bench spur (`signoff sim signoff/pll.toml spur --corner tt`) holds the pump and filter in lock at 6.0 GHz with
N = 24 and prints the reference spur (ref_spur_dbc, row spur) and the static phase error (static_phase_ps, row
static_phase) of the worst of nine samples: nominal devices and the eight named mismatch seeds.

- The band is the one the logic's search picks at the corner with nominal devices, and its icp code comes from
  rtl/icp_table.mem. The ring (vco fed by bias) runs at three held vctrl points 15 mV apart about the vctrl that
  gives 6.0 GHz; the quadratic through them gives that vctrl (v6) and Kvco, its slope there.
- A seed's three points are 40 mV apart about the nominal v6 in the same band. Its band is the one nearest 6.0
  GHz at vmid, each neighbour's rate taken as the measured curve times that neighbour's nominal rate over the
  band's (the capacitors set a band's ratio to the next; mismatch moves the current they share), and its v6 and
  Kvco come from that curve.
- The lock run has the pfd, cp, lpf and bias on transistors, ref and fb at 250 MHz from kit drivers with fb a fixed
  offset after ref, each input loaded by a kit inverter in place of lockwin and refmon, the ring's gates on vbp
  and vbn as their capacitance, and vctrl and the filter's node preset to v6 in the operating point. After one
  period it reads two windows, each at its own offset: the net charge a period into the filter (the drift of
  (C1 v(nz) + C2 vctrl) / (C1 + C2), the filter's voltage once its charge has shared out), vctrl's complex
  component at fref over whole periods (a Fourier sum, with the line through the window's ends taken off), and the
  mean t_fb - t_ref at the PFD's inputs.
- A first run with one-period windows at fb 5 ps early and 5 ps late places the offset of zero charge; a second
  with two-period windows at most 2 ps either side of it, both on its side of zero unless it lies within 2 ps of
  zero, gives the static offset (where the line through the two charges crosses zero) and V1, the magnitude of
  the line through the two components at that offset. The spur is 20 log10(beta / 2) dBc with
  beta = Kvco V1 / fref (narrow-band FM).

In lock a type-II loop holds fb where the pump's net charge a period is zero, and vctrl repeats every period. A
run with fb held at that offset from ref and vctrl at its settled value is therefore the closed loop in its
periodic steady state, to first order: the loop's own response to the ripple moves fb's edge by beta / (2 pi
6.0 GHz), 0.1 ps or less at every corner. Up and dn differ on a seed, so the charge and the ripple each bend at
zero offset; the windows are kept on one side of it (notes/failures.md).

Figures of the runs of commit 92f66f8 (`signoff sim signoff/pll.toml spur --corner CORNER`, 2026-12-21 16:55 to
17:27 UTC, schematics, one corner after another on a shared machine at a load average of 6 to 11):

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| band (search, nominal), icp | 11, 101 | 13, 110 | 13, 110 | 10, 101 | 10, 101 |
| v6 (V), Kvco (GHz/V), nominal | 0.365, 9.49 | 0.310, 8.24 | 0.321, 8.93 | 0.381, 9.73 | 0.375, 12.16 |
| V1 (uV), spur (dBc), nominal | 28.8, -65.2 | 22.0, -68.8 | 20.6, -68.7 | 36.7, -62.9 | 34.4, -61.6 |
| static offset (ps), nominal | 0.16 | 4.26 | 3.38 | -2.32 | -2.84 |
| ref_spur_dbc, worst seed (row spur, at most -32) | -56.3 (505) | -63.0 (505) | -57.0 (505) | -58.1 (505) | -54.5 (505) |
| static_phase_ps, worst seed (row static_phase, stretch, at most 15) | 17.7 (505) | 14.1 (505) | 21.5 (505) | 15.9 (505) | 20.4 (505) |
| seeds whose band moved from the corner's | 6 | 6 | 5 | 8 | 6 |
| cpu_s | 279 | 277 | 243 | 355 | 273 |

The spur meets its limit by 22 dB or more at every corner. The static offsets of the eight seeds at tt are -8.0,
0.8, -4.1, 3.4, -17.7, 1.1, -3.9 and 10.8 ps: the pump's matching amplifier sets up equal to dn in the dummy branch,
and its own offset leaves them unequal at vctrl, which the loop pays for in phase over the reset pulse. The nominal
offsets lie within 3 ps of the whole transistor loops' static phase at each corner (below: -0.46, 4.4, 6.3, -3.3
and -3.0 ps, on the circuits of 8357930 and the corners before 25a9d85).

The bench was held against a direct FFT of vctrl in the whole transistor loop at tt (benches/loop.py whole, as
`make lock` runs it, on the circuits of 25a9d85, which the bench's runs share; started 2026-12-21 16:19 UTC, 5,672 s
of CPU; lock at 0.162 us, static phase -0.38 ps over the last 32 edges). `python3 benches/spur.py --fft
build/lock/tt/whole.dat --kvco 9.49177` resamples vctrl evenly over the last whole reference periods, takes off its
least-squares line and reads the fref bin; through the bench's nominal Kvco at tt:

| window of the whole loop | t_fb - t_ref over it (ps) | V1 (uV) | spur (dBc) | against the bench's nominal -65.2 dBc |
|---|---|---|---|---|
| last 16 periods (0.354..0.418 us) | -0.9 to -1.6 | 15.3 | -70.7 | 5.5 dB lower |
| last 32 periods (0.290..0.418 us) | +2.2 to -1.6 | 47.1 | -61.0 | 4.3 dB higher |

They do not agree within 3 dB. At 0.42 us the loop is still settling (t_fb - t_ref moves by about 0.1 ps a
period), and each picosecond off the zero-charge offset adds about 45 uV at fref (Icp times the offset a period,
through the filter's 3 kOhm at 250 MHz), so a direct FFT of this run reads the settling tail as much as the ripple.
Read the bench's way (each two-period window's component against its drift of vctrl, taken at zero drift), the
whole loop gives about 10 uV at t_fb - t_ref = -1.1 ps, where the bench gives 28.8 uV at +0.16 ps: the bench reads
the ripple about 9 dB higher than the whole loop. With fb's and ref's edges slowed to the whole loop's (10 and 6 ps,
20 to 80 %) the bench read 27.2 uV at -0.47 ps, and with trap at 4 ps steps (the whole loop's integration) 28.8 uV,
so neither the edges nor the integration explain the difference (notes/failures.md). A longer whole-loop run, or a
shorter one of the whole loop held in lock, is still to be made.

## The loop on transistors

The whole transistor loop costs about 6 s of CPU a nanosecond of circuit time (about 45 CPU-minutes for 0.42 us
at tt), so CI runs the specification's two runs in its place (bench loop), and the whole loop runs outside CI
(`make lock` at tt, `make lock-corners` at every corner).

- The settling run has the pfd, cp, lpf and bias on transistors, with a behavioural ring and divider (an XSPICE
  oscillator following this run's own measured band curve, and kit inverters on its output) at N = 24 and 6.0 GHz.
  It starts from the band the search would pick and that band's icp from the table, with vctrl at vmid, and steps
  the reference's phase by 200 ps once the loop has locked. It prints lock_us, lock_held, static_phase_ps and the
  settling time and peak error against the model's step response (settle_err_pct, peak_err_pct).
- The transistor cycles run every block on transistors, the logic's pins tied to the codes, for ten reference
  cycles started in lock (vctrl at the value the band needs for 6.0 GHz), with the reference 30 ps early for five
  cycles and 30 ps late for five. They print count_errors (fb periods whose oscillator count is not 24), sign_ok
  (vctrl moves to cancel each offset) and power_mw (all of vdd over the ten cycles, /1 into 50 fF).

The settling run holds every node to ground through 1 GOhm (rshunt) and starts the PFD idle with upb and dnb at
vdd: without them the pfd, cp and bias have no operating point at the cold corners. The transistor cycles start
quiet (supplies, fb's output stage and hold set by .ic, the band plates and ring nodes at their running levels,
and the bias lines and vctrl held at their operating point for the first 30 ps while the devices' internal nodes
charge); the reference copies fb until it is armed at 0.5 ns, so every early fb edge is paired, and a 5 ns run of
the ring on its real loads corrects the 6.0 GHz vctrl before the cycles.

Figures of the CI run of commit 61c41c6 (bench loop, schematics, nominal devices):

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | run |
|---|---|---|---|---|---|---|
| preset band (f at vmid), icp | 11 (5.86 GHz), 101 | 12 (5.85 GHz), 110 | 13 (6.03 GHz), 110 | 10 (5.94 GHz), 101 | 10 (5.81 GHz), 101 | the bench's band search and table read |
| 6.0 GHz vctrl (V), Kvco (GHz/V) | 0.365, 9.22 | 0.349, 9.32 | 0.329, 7.02 | 0.372, 13.1 | 0.389, 9.07 | settling run's band curve |
| lock (us), static phase (ps) | 0.073, -0.2 | 0.077, 5.0 | 0.065, 1.2 | 0.025, -2.5 | 0.073, -3.0 | settling run |
| settling to 20 ps after the 200 ps step (ns): transistors, model | 75.5, 49.2 | 79.5, 54.7 | 84.5, 70.7 | 63.8, 49.4 | 63.0, 33.0 | settling run |
| peak error after the step (ps): transistors, model | 36.8, 22.7 | 41.9, 24.3 | 30.2, 24.2 | 56.1, 30.9 | 34.2, 20.3 | settling run |
| the behavioural ring's largest fb edge error after the step (ps) | 16.5 | 17.3 | 10.2 | 35.0 | 22.0 | settling run |
| oscillator count of each fb period | 24 | 24 | 24 | 24 | 24 | transistor cycles |
| t_fb - t_ref, first edge of the early and late halves (ps) | 32.4, -63.8 | 29.4, -64.8 | 31.1, -76.8 | 38.0, -75.2 | 30.1, -81.3 | transistor cycles |
| phase gained through vctrl over the early and late halves (ps) | 33.8, -56.1 | 31.1, -55.9 | 42.2, -51.4 | 50.7, -66.4 | 49.8, -65.5 | transistor cycles |
| filter's settled charge, change over the early and late halves (mV) | 0.31, -0.67 | 0.16, -0.73 | 0.14, -1.01 | 0.29, -0.89 | 0.11, -1.10 | transistor cycles |
| maximum time step of the cycles (ps) | 5 | 5 | 5 | 3.2 | 4 | transistor cycles |
| power, /1 into 50 fF (mW) | 1.52 | 1.31 | 1.27 | 1.76 | 1.92 | transistor cycles |

The settling time is read where the error's envelope enters the 20 ps band, interpolated between reference edges,
and the model is run as the settling run runs the circuit (lock from vmid, the run's first edges, the step at
the run's time), both traces read the same way. The model still differs from the transistors by 16 to 48 %: the
behavioural ring (XSPICE d_osc) misplaces fb's edges while vctrl moves within a period (the row above), and on the
circuits before the bias redesign the model agreed within 11 % once those errors were put into its divider
(notes/failures.md). loop_sign reads the phase that the ring gained through vctrl in each half (the change of
t_fb - t_ref from the half's first edge to its last); the filter's settled charge cannot tell it, since a type-II
loop returns that charge to its old value once the offset is cancelled. With the bias lines held at the start,
the cycles start in lock: the first early edge reads 29 to 38 ps where 30 ps is applied, and the charge moves up
in the early half and down in the late half at every corner (in the CI run of 1c7b514, before that hold, the first
early edge read -6 to 23 ps and both halves' charge changes were negative).

The whole transistor loop at every corner (`make -j5 lock-corners`, 0.42 us from preset codes, every block on
transistors, nominal devices, N = 24 at 6.0 GHz) ran on the circuits of commit 8357930 (the bias, pump, ring buffer
and filter of 1c7b514), started 2026-12-21 09:14 UTC beside four helpers' bench runs (so its CPU times are high).
It locked at every corner and stayed locked:

| corner | preset band (f at vmid), icp | lock (us) | lock held | static phase (ps) | power (mW) | vctrl on a rail flag (ns) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 11 (5.86 GHz), 101 | 0.162 | 1 | -0.46 | 1.52 | 11.2 | 2,257 |
| ss_cold | 12 (5.86 GHz), 110 | 0.098 | 1 | 4.4 | 1.30 | 3.1 | 2,245 |
| ss_hot | 13 (6.04 GHz), 110 | 0.174 | 1 | 6.3 | 1.27 | 8.8 | 2,165 |
| ff_cold | 10 (5.95 GHz), 101 | 0.110 | 1 | -3.3 | 1.76 | 14.0 | 2,791 (a) |
| ff_hot | 10 (5.83 GHz), 101 | 0.078 | 1 | -3.0 | 1.91 | 4.9 | 2,239 |

(a) At ff_cold ngspice stopped ("Timestep too small") with 4 ps and 3.6 ps maximum steps; the run at 3.2 ps
finished. Lock is the first reference edge from which 32 edges keep |t_fb - t_ref| under 50 ps; static phase is the
mean error over the last 32 edges; power is all of vdd over those edges, /1 into 50 fF. The plot at tt,
doc/lock_tt.png, is that run's own (made by benches/loop.py whole, which `make lock` copies into doc/).

The earlier run on the circuits of commit 73e515b (started 2026-12-21 04:06 UTC) also locked and held at every
corner: lock 0.066..0.246 us, static phase -2.2..18.4 ps, power 1.21..1.91 mW, CPU 2,477..3,276 s.

![lock at tt](lock_tt.png)

## The loop model

model/pll.py reads as the loop's equations. The open-loop gain is Icp Z(s) Kvco / (N s) e^(-sT/2), with Z the
filter's impedance and e^(-sT/2) the detector's sampling delay (T = 1/fref). The crossover fc is where its
magnitude is 1, and the phase margin is atan(w R1 C1) - atan(w R1 C1 C2 / (C1 + C2)) - w T / 2 at fc. The
response to a 200 ps reference phase step gives the settling time (the first edge after which the error stays
under 20 ps) and the peak error. The event-driven Loop models the reference, the PFD with its reset delay, the
pump (whose current falls to zero within 0.1 V of each rail), the filter, the ring from the measured band curves,
the dividers, the lock window and refmon's lor and fbdead. The Controller is a clock-by-clock copy of the RTL, and
the logic bench checks that both set the same pins on every fb edge. model/fit.py turns the block figures into
the model's parameters, and model/icp_design.py chooses the icp table.

Bench model measures at each corner every band at vmid and, for each N = 12 to 24, the two points that bracket
the vctrl where the loop settles in the band the search picks (Kvco is the chord through them), the pump's
currents at every icp code, the PFD's reset delay and the rail flags' trip points, with nominal devices and the
named mismatch seeds. It prints the worst seed's bandwidth and margin over every N, and the relock times from the
event-driven loop with the Controller.

With the bias of 1c7b514 (a steering pair in weak inversion with no mirror in its slope, every copy taken
straight from an averaged iref diode, the pump two mirrors from iref) bw_low, phase_margin and relock_step meet at
every corner; bw_high misses at ff_hot (20.82 MHz) on the worst seed (CI run of 61c41c6; ff_cold read 20.07 MHz in
the run of 1c7b514, before bench osc's readings were mended). Before that bias, the
ring's Kvco at one band varied about 3:1 between corners and the seeds moved Kvco and Icp by about +-50 % each, and
bw_min read 4.3 to 9.1 MHz, bw_max 26.6 to 56.2 MHz and the margin 16.4 to 40.4 deg (CI run of af75f30; six
attempts in notes/failures.md).

## Carried from the 65 nm original

"A 65-nm CMOS Implementation of Efficient PLL Using Self-Healing Prescalar" (section III, section IV) used a
1.2 V supply, ratios 4 to 131 with a 5-bit program counter and a 3-bit swallow counter, and a TDC-calibrated
pump. Jorvane carries it to 0.7 V on ASAP7 as follows:
- The detector keeps the original's idea (compare a floating node with a held copy, then latch an enable that
  turns on compensators), but watches the first stage's floating node with a static shadow latch and a
  comparator enabled three inverter delays after the clock falls, since at 0.7 V there is no headroom for the
  original's pulse generator and cascoded pair, and a node that settles late at the ring's clamped rate must
  not raise a false flag.
- The ratio range is 12 to 24 (a 3-bit P of 3 to 6 and a 3-bit S with S <= P), since the ring covers 3.0 to
  6.0 GHz from one 250 MHz reference. The swallow counter keeps the original's three bits.
- The pump is matched by a replica amplifier in place of the original's 4-bit TDC calibration of the down
  current, and its current comes from a per-band table in the logic.

# Design failures

Each failure met while designing Jorvane: what was seen, its cause, and the fix. A few lines each, newest last.

## Sizing tables: inverter delays five times too long
Seen: the first inverter-delay table gave 37 ps for 2 fins into 1 fF, where a 2-fin ring stage with 1 fF ran at
10 ps. Cause: one 2-fin driver fed all forty inverters of the sweep, so every input edge was slow. Fix: each
inverter has a driver of its own size (a fanout-of-one edge); sizing/sweep.py regenerated the table.

## postdiv: /2 and /4 never started
Seen: with /2 or /4 selected, clk_tile stayed still. Cause: the mux NAND3's inner nodes and the /2 divider's master
node had the same name (nm2), so the divider's node was tied into the mux and stuck. Fix: the mux's nodes renamed
(no1, no2); each block file is now read for nets with one device on them and for exactly one wire cap a net.

## postdiv: /1 duty 47.8 % from a 50 % ring
Cause: the rising edge through the mux path was slower than the falling edge with a 32/32-fin last stage.
Fix: 40 pmos fins in the last stage: 50.2 %.

## pfd: 8.4 ps between up and upb
Cause: upb came through a 2-fin transmission gate, faster than up's 2-fin inverter. Fix: a 1-fin gate against a
3-fin inverter: under 1 ps.

## pfd check deck: no operating point at ss_cold, and silent aborts
Seen: gmin and source stepping both failed on the PFD's two-state latches, so every transient was void; changing
fb's PULSE per offset with alter gave "Timestep too small" with exit code 0. Cause: a latch has no single
operating point; edges a few ps apart. Fix: start from power-on (uic, every node at 0), one transient with a PWL
fb whose edges are kept apart, and a check that the run reached its last time point. The loop bench starts from
power-on for the same reason.

## postdiv check deck: false duty figures
Seen: a first run printed an 11 % pulse. Cause: nutmeg's vector(n) is 0..n-1, not zeros, and the duty windows
divided by a count of high pulses cut at the window's edges. Fix: vector(n)*0+1, and duty as mean high over
mean high plus mean low.

## bias: the ring's current went flat in the upper half of the band
Cause: the first V-to-I stage pulled its current straight out of the vbp diode at about 0.22 V, so the nmos on
vctrl ran out of drain headroom above 0.45 V. Fix: that current has its own low-VGS pmos diode and is mirrored
into the vbn diode; the pmos part on vctrl is mirrored out of the same node.

## vco: the b3 current step ran backwards
Seen: f(b8) below f(b7), and Kvco/f of 0.65 /V on the upper half. Cause: with 24-fin inverters the inverters'
own resistance limited each stage, so the rate rose less than the starving current. Fix: 48-fin inverters and
b3 legs equal to the main legs: f(b8)/f(b7) = 1.093, Kvco/f 0.87 /V at vmid.

## cp check deck: up and dn seemed 10..30 % apart
Cause: with up measured alone, the dummy node fell and the matching amplifier's output moved the up cells'
gate during the measurement. Fix: the deck measures Iup - Idn with both on, as in lock, and Idn alone: within
0.25 % at mid code.

## core check decks: a lost figure and a misread unit
Cause: a vector made with let inside the loop lived in the transient's plot and went with destroy all; supply
currents in mA were printed under mW names. Fix: the vector is made in the const plot before the first analysis,
and the deck prints -I x vdd in mW.

## counters: a TSPC flop that never toggled
Cause: the clocked pmos sat at the top of the first stage's pull-up stack; when the output fell with the clock
high, charge from the stack's inner node lifted the first-stage node. Fix: in every TSPC flop of the prescaler and
counters the clocked device sits next to that node.

## counters: fb alternating between 17 and 12 clock cycles
Cause: the load device (T and p) next to the first-stage node dumped its stored charge onto it while it floated
low. Fix: that device moved to the vss end of the stack.

## counters: a short first fb period after reset
Cause: rstb in series in the second-stage stack, so its release with pout high let the flops evaluate stale
first-stage values (12 clocks where 13 or 15 were due). Fix: a shared rst inverter holds the first-stage node low
and the second-stage node high in reset.

## divider check deck: "Timestep too small" at 0.4 GHz
Seen: with a maximum step of 10 ps or more the 0.4 GHz runs aborted on the prescaler's first-stage node. Fix:
5 ps maximum step; the operating point of the latches does not converge either, so the decks start from uic.

## divider check deck: a run with the wrong P
Cause: nutmeg's let treats > and < as redirections, and a vector first made after a tran goes with the next one.
Fix: gt and lt; each run's results leave through set variables before destroy all.

## loop: no lock at tt with the transistor reference monitor; vctrl sat at vmid
Seen: the whole transistor loop at tt (signoff sim, bench loop) cycle-slipped for all of 0.42 us with vctrl flat
at vmid, where the same loop with a behavioural monitor had locked in 0.23 us. Cause: at power-on the lost-
reference timer's capacitor starts empty, rst_n was released before the reference's first edge, so lor latched
at once; lor is sticky until clr (second review, case S3) and forces hold, so the pump never ran. Fix: rst_n low
precharges the timer capacitor (one pmos), so the timer gives the reference its full 3..8 periods after release.

## loop and monitor benches: "Timestep too small" at ff_cold
Seen: at ff_cold ngspice stopped on an ordinary edge (node iref in the loop, refb in the monitor) with the step
cut to 5e-24 s; gear, a larger itl4, gmin, rshunt and tighter tolerances did not help, and a slightly different
maximum step or any small change in the circuit passed the same point. Cause: not found; an edge that falls
badly on the step grid. Fix (in the benches, not the circuits): a stalled run is tried again on another step
grid, and the step that served is printed with the figures.

## monitor benches: no operating point at the cold corners
Cause: TSPC nodes and latches have no single DC solution. Fix: the benches start from power-on (uic, the
supply ramping in 0.2 ns, rst_n low).

## refmon_cases: fbdead counted from the wrong reference edge
Seen: fbdead_trip_periods read 7 at tt where the circuit keeps the 8-edge rule. Cause: fb's last edge sits within
2 ps of a reference edge, and the bench counted from the next reference edge whether fb came before or after it.
Fix: the bench reads which came first and counts that reference edge when fb was before it. (At ss_cold the
circuit itself trips after 7 edges in that case: pending.)

## refmon bench: every seed gave the same figure
Seen: three seeds gave lor at exactly 41.0619 ns. Cause: ngspice keeps the first `.option seed` it reads, and
signoff's header already holds one; the bench's own seed line came later and did nothing. Fix: the bench writes a
copy of the header with the seed option set to each named seed (benches/mismatch.py).

## refmon: fbdead tripped in lock (review F6)
Seen: in a 0.7 us whole-loop run at tt, fbdead rose eight reference edges after fb's lead over ref shrank through
about 2.3 ps, and, sticky, held the loop open. Cause: the fb-seen latch raced the reference's sample of it, so an
fb edge a few ps before a reference edge was lost. Fix: a mod-6 Johnson count of fb edges sampled on ref, flagged
when the sample has not changed for 8 samples; a sample taken near an fb edge costs at most one sample.

## refmon: the Johnson count stepped twice
Seen: fbdead rose with fb running. Cause: in the pass-gate flops clkb lagged clk (a 1-fin inverter driving 12
gates), so master and slave were both open at fb's falling edge and the count fell into a 001/011 loop. Fix:
six-NAND edge-triggered flops for the fb count. refwin's divider and rstb_a's flops still use the pass-gate flop;
the tt sweep showed refwin right, the other corners are not checked.

## refmon: a glitch in the no-change counter
Cause: the 3-stage ripple counter's terminal state 001 also appears during its first step. Fix: a 4-bit
synchronous Johnson count, decoded as NOR(k3, k4).

## refmon: lor later than 8 periods at ss_hot and ff_hot
Causes: the 4-fin pmos switch leaked into the 2.94 MOhm timer at 110 C, a single inverter's threshold moved with
mismatch, and the kr and kc spread (0.64 to 1.44) leaves only about 8.5 % for everything else. Fix: two timers
emptied over a whole reference phase by a 1-fin nmos, comparators of six inverter pairs in parallel, and the
time constant centred between ff_cold and ss_hot. The spread over the seeds is now about 3.5 %.

## refmon benches: stalls when the lor latch flips after a long quiet step
Seen: ngspice cut the step to 1e-22 s at a driver node whenever lor's latch flipped after a long step; a pulse
generator with a 1.5 ns RC also stalled. Fix: timers emptied by level (nothing slow crosses a threshold while ref
runs), trtol=1 in the cases and timer decks, and a retry at a 10 ps maximum step.

## vco: kit inverters as the ring's load stalled ngspice
Cause: the kit's extracted nets hold 0.03 Ohm resistors with attofarad capacitors. Fix: osc is loaded with 3 fF
in bench osc; kit inverters drive static inputs only there.

## bias: mismatch moved band 0 from -55 % to +10 %
Cause: the ring's current reached it through four mirrors. Fix: the floor is copied once from the iref diode, with
averaged instances: the worst seed moves band 0 by about -35 to +21 % and band 15 by about 19 %.

## vco: the b3 current step moved with the corner (review F3)
Cause: binary capacitors cannot give equal frequency ratios, and a current step tracks the corner differently
from a capacitor step. Fix: bands of capacitors only, in quarters, sized from measured bands. Five sizings
were tried; the largest step is still 12.2 % at ss_hot and 12.5 % at ss_cold (pending).

## vco: bands 11 and 12 swapped at ff_hot
Cause: 1 GOhm bleeders on the idle bottom plates lost to the switches' leakage at warm corners, so the plates sat
near vss and the "off" capacitors half conducted. Fix: bleeders of 47 to 150 kOhm, sized against the leakage.

## vco: duty 42 to 62 % under mismatch
Cause: the buffer was DC-coupled to the ring, so 20 mV offsets moved its threshold. Fix: an AC-coupled,
self-biased first buffer inverter.

## counters: a runt on fb at 0.4 GHz, ff_hot (review F11)
Cause: a leaking TSPC node in the counters, which float for up to 5 ns with pout at 80 to 100 MHz. Fix: static
master-slave flops with clocked feedback. Two slips on the way: the flop's qb port was never joined to its slave
node (fb every 8 clocks), and the S flops hold inverted bits, so a reset to 0 loaded 7 (a set-type flop now).

## prescaler: heal at the ring's clamped rate with no flip (review F12)
Seen: at 17 GHz, ff_cold, seed 707, q1 settled 19 ps after clk rose with clk high for 26 ps; the shadow latch
closed before following q1 and the comparator raised heal. Fix: the latch and the comparator's enable use clk
delayed by three inverters; no false heal up to 20 GHz in that case.

## div bench: "Timestep too small" at the kit driver's first inverter
Cause: the default chgtol (1e-14 C) is larger than the charge on the kit cell's small nodes (about 0.1 fC), so
the step control ignored them; trap at the default trtol then stepped past them after slow edges. Fix: gear with
chgtol=1e-16, trap with trtol=2 as the fallback, and a PWL corner 30 ps before each clock edge.

## div bench: the 0.4 GHz period did not last N
Cause: the fb period after a load of another setting holds only min(S, P - 3) of its setting's divide-by-5
cycles, so S = 3 and 4 were never swallowed at 0.4 GHz. Fix: each 0.4 GHz period follows a load of the same
setting; a test checks that the plan covers every setting.

## pump: the unit dn cell could not be "one fin short"
Cause: the unit was a 1-fin stack. Fix: `cp_unit`, a 2-fin stack at a local diode; four pb copies into four
diodes, since a single local diode added a 35 % spread of Icp over the seeds. A common spread of about 25 % from
bias's pb chain remains.

## model: vctrl ran past both rails in the event-driven loop
Cause: an ideal pump. The rail rule then stepped the band over and over, and relock took 5.5 us at tt, N = 19.
Fix: the pump's current falls to zero within 0.1 V of each rail.

## model: Kvco from ring runs of mixed length
Cause: runs sized by a guess read rings 0.5 to 3.8 % slow against long runs, so Kvco came out between 3.5 and
12 GHz/V at tt. Fix: the two points that bracket each ratio come from one run that also measures vmid, scaled to
the survey's f(vmid).

## loop bench: the settling run stalled at every edge
Cause: with a maximum step of 7 ps or more, the default chgtol (1e-14 C) exceeds the 0.15 fF wire charges, and a
B-source phase integrator gave no breakpoint at its edges. Fix: gear with chgtol=1e-15, and an XSPICE oscillator
with dac bridges whose edges are breakpoints.

## loop bench: the transistor cycles moved vctrl the wrong way
Seen: with the reference 233 to 903 ps ahead of fb at tt, the filter's capacitor fell from 0.3685 to 0.3648 V, and
the ring ran 2.2 % slower than the tune run said. Earlier attempts: a power-up fb pulse 1.5 ns off, then a dn pulse
of 3.6 ns from an unpaired fb edge (fixed by holding hold_l until after the first reference edge), then the ring's
load (not the cause: the whole loop's ring at the tune's vctrl ran at 6.002 GHz). Cause: with uic, vdd started at
0 V, so the pump's coupling capacitor to vdd took the supply step, which turned the up cells off for the whole run
and left vctrl 8 to 10 mV low; holding the pump until the first reference edge also pulled vctrl toward vmid for
about 4 ns. Fix: a quiet start (supplies, fb's output stage and hold set by .ic, the ring's band plates and nodes at
their running levels), the reference copying fb until it is armed so that every early fb edge is paired, the first
reference edge with fb's, and a 5 ns ring run on the real loads to correct the tune's vctrl. loop_sign is 1 at
tt, ss_cold, ss_hot and ff_cold; at ff_hot the loop is underdamped and the net vctrl change is within 0.04 mV of
zero, so the flag flips between runs (pending).

## loop bench: no operating point in the settling run at ss_cold and ff_cold
Cause: the pfd, cp and bias need a DC conductance at the cold corners, and the PFD's latches also solve at
mid-rail; holding up and dn as well gave a singular matrix at tt. Fix: rshunt=1e9 (1 nA/V from every node) and
upb, dnb held at vdd in the settling run and the start operating point. ff_cold still runs at a 20 ps step.

## loop bench: a kink in the band's curve
Cause: vctrl was stepped up within one run, and points after 75 to 97 mV steps read 1.7 to 2.3 % low, a 45 GHz/V
kink. Fix: one run a point. model_peak at tt then read 23.2 % where it had read 12.8 %.

## loop bench: over its CPU budget (pending)
Tried: gear, and 6 and 8 ps maximum steps for the ten cycles (they stalled); ties on voltage sources, a shunt on
one node and moving vctrl did not remove the stall on node iref at ff_cold, where the ring run and cycles run at
3.2 ps. Done: a shorter settling run (step at 0.25 us, 0.16 us kept after) and the cycles stopped 0.8 ns after their
last reference edge.

## refmon benches over their CPU budget
Cause: trtol 1 everywhere (about 25 points an edge) and a whole-deck rerun at each stall. Fix: trtol 1 only at
power-on and where lor trips or the reference returns, trtol 7 elsewhere (switched inside one run with stop,
option and resume, each stop checking that the run got there), a 100 ps maximum step, runs that end at lor's rise,
and a rerun with a 10 ps pace source around a stall. Points at tt 47,414 to 26,417. Tried and rejected, each
stalled: trtol 15 at tt; trtol 3 to 5 and reltol 5e-4 at ff_hot (timer); trtol 7 with reltol 2e-3 at ff_hot;
reltol 5e-3 and 1e-2 at tt; gear with chgtol 1e-16; trtol 2 in the lor windows. ngspice's resume after a stall
restarts the run from 0, hence the check at each stop.

## refmon timer without its reset-time reference edges
Seen: the prescaler-style TSPC outputs float near mid-rail for 9 ns, and ss_hot stalled five times (none with the
edges). The edges were kept.

## refmon: stalls where a TSPC node drifts by leakage and then flips
Seen at ff_hot and ss_hot with trtol 7: XP1 to XP3 outputs and w3's node y drift and then flip inside one long
step. itl4, xmu, abstol and kit-inverter loads changed nothing; a 100 ps maximum step and 10 ps steps around the
stall did. Related find (pending as refmon_refwin_leak): at ff_hot, seed 505, refwin's w3 drooped from 0.735 to
0.35 V with no clock edge.

## logic: a ratio request lost across reset
Cause: the bench kept cfg_req high through rst_n and toggled it in reset; the logic's record of the toggle resets
to 0, so it saw no change. Fix: the bench resets its toggle with rst_n; the datasheet states that cfg_req must be
0 at release.

## logic: Icarus 13 limits
Icarus stops on SystemVerilog `inside` ("sorry: not supported") and cannot bind a `parameter string`. Fix: plain
comparisons and an untyped parameter.

## loop: bandwidth and phase margin with one icp table (bw_low, bw_high, phase_margin; pending)
Seen (bench model, CI run of 8b466bf): bw_min 3.3..6.2 MHz at four corners, bw_max 23.7..58.3 MHz and phase margin
16.6..43.3 deg at every corner, worst at the seed of the highest bandwidth. Cause, found with DC check decks at
five corners and 8 to 12 seeds (h/gain helper's runs, not committed): the seeds' share of the ring current's slope
came through a weak-inversion pmos mirror (Nqd/Nqc), so they moved dI/dvctrl by 0.61..1.41; the steering pair's
tail ran in triode, so kr x Kvco/f of the bias went from 1.84 to 2.87 over the corners; and Icp passed four
single-instance mirrors (iref, nb, pb, the units' diodes), each losing 7 to 17 % to drain-voltage differences
(Icp at code 4 from 25.3 at ss_hot to 37.1 uA, seed sigma 20.7 %).
Attempts:
1. One code in every band: no code holds 8..20 MHz over the corners (previous session).
2. A table from the first-cut ring's Kvco: as above (previous session).
3. A table from the redesigned ring (rtl/icp_table.mem today): model/icp_design.py finds no table within
   8..20 MHz, best worst margin -20 % (previous session).
4. Bias redesigned (branch h/gain, commits 63425e1..ed05fb1, not merged): one iref diode in five averaged
   instances feeding every copy; a split-tail steering pair in weak inversion (2 x 200 fins a side, 9 kOhm between
   the sources) with no mirror in the slope, since 1/gm = Ut/I and Ut/kr is within 5 % over the corners; the pump's
   dn units on bias's nb diodes (two mirrors from iref to Icp). DC: kr x Kvco/f 1.92..2.01 over the corners, seed
   sigma of the slope 5.9 % (was 17.6 %), of Icp 14.9 % (was 20.7 %). Bench model at tt with one code: bw 7.04..15.75
   MHz, pm 58.7 deg, relock_step 0.43 us; ss_hot 5.24..12.40 MHz, 60.3 deg.
5. Attempt 4 with the tail diode and both tails in eight 1-fin instances each, C1 7p and C2 0.2p, and a table from
   each corner's worst-seed fc ratios (h/gain e57841c, not merged). Bench model: bw_low tt 9.74, ss_cold 8.66,
   ss_hot 7.21, ff_hot 11.87 MHz; bw_high 16.0..17.5, ff_hot 20.56 MHz; pm 56.0..58.6 deg; relock_step 0.44..1.06
   us; ff_cold no figure (two seeds' pump runs stopped on a singular matrix). Not merged, because bench osc then
   missed rows that hold on main: duty up to 58.4 % at tt, 61.2 at ss_cold, 67.4 at ff_cold and 55.2 at ff_hot (the
   low end of the ring current became the floor less both tails, about 20 uA: seed 101, band 0 at the low end,
   tt, 1.06 GHz at 58.2 % duty over a 20 ns run), band_step 13.93 % at ff_cold, osc_low 2.96 GHz at ff_cold, and
   ss_hot's osc run stopped on a singular matrix (no figure). The singular matrices came with the added devices
   (main's bias at ss_cold failed 0 of 18 band-survey runs, the redesigned one 4), with no floating node found.
6. Attempt 5 with the ring and bias averaged (merged in commit 1c7b514's parent): each starving leg of the ring
   in four instances on a shared middle node, the buffer's Rb 300 kOhm (R C 1.2 ns, was 0.3 ns), and the vbn
   diode, its copies and the vbp diode in four instances each, every pair on its own middle node. Bench model
   (h/gain 21f41f7; ss_cold from a copy of bench model with the vmid pair fix): bw_low 8.22..12.33 MHz, bw_high
   14.9..21.47 MHz (misses at ff_cold 20.08 and ff_hot 21.47), phase margin 55.2..59.9 deg, relock_step 0.43..0.75
   us. model/icp_design.py finds no single code for bands 6 and 7 over ss_cold to ff_hot (best margins -7 % and
   -1 %).

## osc: duty 58 to 67 % at the slowest seeds (attempt 5 of the bias)
Cause: band 0 at the low end of the range fell to 0.8..1.1 GHz on some seeds, since single-instance starving legs
and bias diodes each take one 20 mV offset, worth about 40 % of the current in weak inversion; the buffer's Cc-Rb
high-pass (0.3 ns, 0.19 ns at ff_cold) then drooped within each half period and turned a rise and fall imbalance
into 58..67 % duty. Fix: Rb 300 kOhm (1.2 ns); legs, the vbn diode, its copies and the vbp diode in four
instances each. Legs and diodes split alone (seed points, 9 samples): tt 49.2..53.1 %, ff_cold 46.6..60.7 %; with
Rb 300 kOhm too: tt 50.0..52.2 %, ff_cold 50.2..52.9 %. One shared middle node for the bias diodes' pairs gave a
singular matrix in the flags' sweep at ss_cold; a node for each pair mended it.

## model bench: a pair point on vmid
Seen at ss_cold on the redesigned bias: KeyError (10, 0.3325), since run_pairs dropped every point at vmid and a
ratio's pair point fell on it. Fix: pair_points keeps a pair's point on vmid and fails plainly on a missing one.

## model: a band's frequency held flat outside its measured points
Seen (h/gain circuits, ss_hot): band 12 measured over 0.2686..0.3486 V only, N = 23 settling at 0.348 V; any
overshoot saw zero Kvco in the model, and the 22 to 23 step took 1.06..1.27 us there. On main's circuits the worst
relock step at ss_hot is N 17 to 18 in band 9 at code 010 (1.288 us): the loop at about 7 MHz, the phase error
swinging to about 1 ns and decaying on the R1 C1 tail (about 118 ns). Not mended yet (row relock_step pending).

## div bench: CPU budget, levers measured
Where the time points go (tt, all seeds): 0.4 GHz cycles cost about 90 points each, 6.6 GHz about 57, the top rate
about 47; judged fb periods 75 %, reset 9 %, lead-in 10 %, tail 4 %, start-up 2 %. Each case is one fb period and
seeds cannot share a run. Tried on seed 101 at tt against a gear run at reltol 1e-4: MAXSTEP 1 ns (-1.2 % points),
no 30 ps guard corner (-2.9 %), reltol 2e-3 (-20 %, fb edges off by 2.7 ps), KLU (3 x the CPU), trap at trtol 7..2
(-24 % to +13 %; trtol 4 to 6 stalled at ff_cold seeds 303 and 707). None taken. The bench costs 160..202 s a corner
on a quiet machine (h/div at 73e515b); the 536..608 s of the CI run of 8b466bf came with the machine loaded by
make lock and two sweeps beside it.

## osc: bands read 0.3 to 4 % slow
Cause: after each vctrl step and after the ring started, the bias took about 0.5 ns a time constant to settle, and
the windows held only a few periods; band 15 at the high end read 4.1 % slow at tt. Starting from n1 held low also
left the idle band plates about 0.4 V off (a 0.3 % drift over 10 ns). Fix: an operating point for each band;
before each point the ring is pinned about mid-rail through 10 Ohm and vbn, vbp are held at their DC values
(0.1 Ohm: 10 Ohm still let them move 1.6 mV), then let go three periods later. Within -0.18..+0.12 % of 10 ns runs
at 100 steps a cycle at tt (bands 0, 8, 15; other bands, the seeds' points and other corners not checked). With
it band_step at tt reads 10.44 % (was 11.99) and at ff_cold 10.14 % (11.19).

## osc: "Timestep too small" at node iref on a vctrl step
Seen at tt and ff_cold, each time rerunning the whole band set. Fix: vctrl steps only while the ring is pinned and
the bias held.

## bias: the seeds' DC sweep gave a singular matrix from vctrl = 0
Seen for seed 202. Fix: the sweep covers only the points' range; the 1 mV retry serves the rest.

## loop bench: loop_sign at ff_hot read the filter's charge after the loop had settled
Seen (CI run of af75f30): vctrl's settled change over the early half -0.02 mV at ff_hot, where it should be
positive. Cause: sign_ok compared the filter's settled charge, (C1 v(nz) + C2 vctrl)/(C1 + C2), before and after
each half of five cycles; a type-II loop returns that charge to its old value once it has cancelled a phase offset,
and at ff_hot it did so within the early half (the late half's first error read -67.5 ps against the -30 ps of
no correction). Fix: the flag reads the phase the ring gained through vctrl in each half, the change of
t_fb - t_ref between the first and last edges of the half (the reference's offset and the divider's count are the
same across them). On the cycles of that CI run: early 20.1..43.0 ps gained, late -45.9..-68.3 ps, 1 at every
corner; the settled-charge changes stay printed (cycles_dv_early_mv, cycles_dv_late_mv).

## loop bench: the model's step response 15 to 35 % off the transistors' (model_settle, model_peak)
Seen (CI run of af75f30): settle_err 21.4..82.4 %, peak_err 26.4..34.8 %. Cause 1: the reference stepped at 0.25 us
while the loop was still settling from its lock from vmid (tt: 56 to 7.8 ps over the last 40 edges; ss_hot: -37
to -4.5 ps); step_trace subtracts only the last 16 edges' mean, so the rest of that drift rode on the response,
while the model stepped a loop in perfect lock. Fix: pll.settling_run runs the model as the bench runs the
circuit (vmid, the run's first edges, the step time), both traces go through step_trace, and traces of opposite
sign are refused instead of one being flipped. Settle/peak error after (bench loop, branch h/mpeak): tt 25.5/0.3,
ss_cold 2.1/12.4, ss_hot 5.0/12.8, ff_cold 67.2/20.6, ff_hot 14.5/8.0 %.
Cause 2 (open): the behavioural ring (XSPICE d_osc) misplaces fb's edges while vctrl moves within a period, up to
48 ps in the first period after the step at ff_cold and 22 ps at tt (figure settling_osc_edge_ps); a d_osc bench
alone gave -0.013..+0.019 cycles with a dip in its control, at 50, 5 and 1 ps maximum steps. With those errors in
the model's divider the model gives the transistors' figures within 11 %. Tried: an analog phase integrator
(B-source current into 1 pF, fb from tanh of its sine) in the settling deck; ngspice stopped with "Timestep too
small" at the edges with gear at 50..5 ps, trap at 4 ps and a 5 ps RC on the edge. Not mended.

## osc: a band's frequency read up to 1.3 % off with the ring's phase at the hold's release
Seen (branch h/osc2, at tt): sizing a run 2 % shorter moved single points by up to 1.3 %; against 25-period runs
the bench's band_step read 12.81 % at ss_cold and 12.60 % at ss_hot where the long runs read 13.30 and 13.01 %.
Cause: the hold on vbn and vbp let go at once, freezing the ring's +-4 mV ripple on them as an offset that took 0.4
to 0.6 ns to die out. Fix: the hold's strength falls in five steps over 0.75 of a period after half a period held;
points after a vctrl step read within 0.13 % of 25-period runs at tt. band_step now reads 13.04 and 12.74 % at the
slow corners, still about 0.25 points under the long runs (the first point of a run is the worst read).

## osc: band runs repeated on a warning from an operating point that converged
Seen at tt (probe and band runs) and in seed runs at every other corner: ngspice printed "singular matrix" in its
first Newton step and then converged by gmin stepping, and the bench took the warning for a failure and reran the
whole band set 1 mV higher at a finer step (so tt's figures were taken 1 mV high). Fix: pivrel 1e-6 in the band
and bias decks, and the bias sweep run again from its high end on that warning.
Attempts not kept (h/osc2): 30 steps a period (stalled on iref at tt); a 20 ps pump step (compliance edges moved
0.7 and 1.0 mV); the pump's up and dn drivers as sources (v_high moved 2 mV); the release over half a period (f
moved up to 0.26 %); one transient a point (operating points ate the saving); node-sets for the operating point;
gminsteps 5 or source stepping in osc's decks (4 minutes for 13 operating points); holding the buffer's input to
its output during the hold (duty overshot 2.7 points); a 3-period first-point hold (+15 s at tt, f still 0.7 % off).
Open: duty_min is set by the seeds' band 15 at the range's high edge, the first point of its run, where the
buffer's coupling capacitor is still charging through Rb (1.2 ns): seed 707 at tt reads 47.6 % there and 50.5 %
after 3 ns, so the row's figure is low by about a point (margin at ss_hot 0.6 points). Mended on h/duty: the restore, below.

## model bench: over its CPU budget, levers measured (not cut)
Measured (branch h/model2, main 8357930): 189..251 s a corner, of which osc's band runs 158..197 s; one pass of
the centring loop ran at every corner. Not kept: a tighter survey (moved bands 10 and 11 by -0.7 % and N = 22 into
another band); resizing a band run by 5 % (moved Kvco up to 5.5 %, since a reading depended on the window's
length before the osc fix above); several bands or a seed's cases in one run (same figures, but one stall reruns
the whole run 1 mV higher: seed 202 at tt); the pump's operating point by source stepping (half the time at tt,
ss_hot and ff_cold, but it failed on iref at ss_cold and the retry cost more); the PFD run with edges 1 ns apart
(t_reset moved 0.18 ps for 1.3 s). relock_step moves 0.65..0.93 us at tt under 0.05 % jiggles of the band points:
it is good to about +-0.15 us.

## refmon: refwin moved with no reference (refmon_refwin_leak)
Seen (lor timer run, ff_hot, seed 505; then a stop of the reference from 19 to 161 ns): w3 fell to 0.33 V at 14 ns
with no clock edge, then w1 drifted to 0.34 V, w2 oscillated and refwin toggled 13 times in 36 ns with no
reference; with nominal devices w3 drooped to 0.26 V. The logic's WAIT_REF takes any refwin edge as the
reference running again. Cause: refwin's first three stages were TSPC, whose nodes float while their clock stands
still. Fix (h/refmon2, 51c4462): every stage a static flop clocked by q and qn of the one before (the first by
refb and ref); in the same stop w1..w4 hold and refwin stays still, and it counts normally when the reference
returns. Still open: fbdead's counter K1..K4 is TSPC on refb too, and fbdead rose about 99 ns into a stop at
ff_hot with nominal devices (row refmon_fbdead_counter_leak).

## refmon sweep: stalled at power-on at ss_cold and ff_cold
Cause: trtol 7 from time 0; ngspice stalled at 57..67 ps, in vdd's ramp, at every maximum step. Fix: trtol 1 until
1 ns, as in the cases and timer runs. The sweep then finished at every corner with no trip.
Note: ngspice's "trouble with node" names only the first such node in the netlist (swapping two drivers' lines
moved the name to the other at the same stall time); the earlier reading that these stalls sit at a driver node
rests on that name alone.

## refmon benches: CPU, levers tried (h/refmon2, on the first 110 ns of the cases deck at tt, 27.7 s)
gear with chgtol 3e-16: 18.4 s, but stalled at 7.2 ns (with cshunt 1e-18 the whole run stalled at 115, 119 and
127 ns); gear with chgtol 1e-15 or 1e-14: stalled near 1 ns; trap with chgtol 1e-16 and cshunt: 20.1 s, the whole
run stalled at 269 ns; a 1 ns maximum step: 13 % fewer points, 5 % more CPU; trtol 10: 23.3 s (whole run not
tried); vntol, abstol, itl4: no change (the rejected steps come from the step-error check). Kept: the timer run
stopped at the first reference edge after rst_n's release (26..50 % fewer points; the same figures on the old
circuit: lor_trip 5.1975 periods, shortest seed 4.8834 against 4.8835), each fb rate of the cases run held 10
periods in place of 12 (10..24 % fewer points). The five fb rates take 62 % of the cases run's points (about 35 a
fb edge at 1..2 ps steps), so halving the run without shortening what it checks is out of reach; a stall reruns the
whole deck (ff_hot's cases run 429 s once for that).

## loop bench: the cycles began with the ring off its rate
Cause: uic starts every device's internal nodes at 0 V (.ic cannot name them): the starve fins kicked vbp to
0.73 V, the steering pair lifted vctrl 22 mV, and iref was missing from the .ic; the ring run read 5.97 GHz for
6.00 and the cycles began 17 ps off (47 ps with vctrl kicked). Fix (h/loop2): iref in the .ic, the bias lines and
vctrl held through 10 Ohm for 30 ps and let go over 10 ps; cycles_offset_early_ps (30 ps applied) now reads 27.6
to 36.3 ps at every corner where it read 13.0 at tt, 9.8 at ff_cold and -6.0 at ff_hot. Tried: a start from the
operating point (clean, but the whole loop's operating point took gmin stepping, 1,600 iterations, 30 s at tt, with
singular-matrix warnings).

## loop bench: larger steps in the cycles
6 ps stalled on fb (10 iterations a point); 5 ps serves at tt, ss_cold and ss_hot and stalled at ff_hot 8.4 ns
in. A 1..3 ns ring run read ff_hot's ring 1 % slow (the band plates settle for ns), so the ring run stays 5 ns with
its periods read from 3 ns. The tune, ring run and cycles try 5, 4, 3.2 ps, from 4 ps at ff_hot and 3.2 ps at
ff_cold (where larger steps stalled); side by side with 8357930: tt 435 -> 357 s, ff_cold 556 -> 507, ff_hot
424 -> 419.

## loop bench: stalls at ff_cold (open)
Ring run: stalls at 4 and 5 ps, passes at 3.4, 3.6 and 4.5 ps. Tune: stalls at 3.6..4.5 ps. Cycles: stalled at
3.6 ps (9 iterations a point where 3.2 ps took 4). Settling run: stalls at 30..50 ps, passes at 20, 25 and 35 ps.
ngspice names the deck's first node (iref, fb) or no cause, at every step down to 5e-24 s. No effect: gmin,
rshunt 1e8, abstol, vntol, reltol, gear, xmu, itl4, a capacitor on the bench's iref source. Suspected, not shown:
Newton in the ring's starve stacks near Vds = 0 at -40 C.

## loop bench: the settling run's ring at fb's rate (review F13)
Seen (CI run of 61c41c6): the stand-in's fb edges 10..35 ps off the integral of its own table
(settling_osc_edge_ps); at tt the run settled in 75.5 ns with a 36.8 ps peak after the 200 ps step, the model in
49.2 ns with 22.7 ps. Cause: an XSPICE d_osc at f(vctrl)/N places its next edge from the rate at its last time
point, one edge in 2 ns, while each pump pulse puts a spike on vctrl that decays in R1 C2 (1.6 ns). Fix: d_osc at
the ring's own rate (an edge every 83 ps at 6 GHz) and an XSPICE d_fdiv by 24; the run fails when an fb edge is
2 ps or more off the table. settling_osc_edge_ps 0.55..1.19 ps at the five corners; at tt the transistors then
settled in 43.1 ns with a 21.5 ps peak (runs of 2026-12-21 on 25a9d85's circuits). The same deck loaded vbp and
vbn with 336 and 252 fins where circuits/vco.sp has 4,032 and 3,024: the count is now read from the netlist.

## loop bench: the stand-in ring's first edge
d_osc let a rising edge 17 ps after time 0 pass unseen (one at 42 ps it took), so fb's first edge came a ring
period late. Fix: the ring's first edge at least 0.4 of its period in (fb's first edge up to 70 ps later).

## loop bench: settling run stalls on fb's edges (ff_cold, ff_hot)
Seen: "Timestep too small" with no node named, at 50, 40 and 35 ps maximum steps, on fb's edges (ff_cold at
1.37 ns and 7.13 ns, ff_hot at 253 and 257 ns; the late ones cost about 100 s of CPU each). Cause: the stand-in's
20 ps dac_bridge edges into fb's kit driver. Tried on the ff_cold deck: no breakpoint mark, trap, the default
chgtol (still stalled); trtol 3 or 7 in place of the 1 XSPICE sets (stalled at 1.0..1.4 ns). Fix: 5 ps edges;
both ff corners then ran whole at 50 ps.

## loop bench: the lock's tail under the step response
Seen: at ff_cold the transistors' peak read 19.8 ps and the model's 20.7 ps, either side of the 20 ps band, and
settling 9.8 against 32.4 ns (230 %). Cause: the step came while the loop still settled from its lock (its slow
mode, 41..47 ns); the mean of the 16 edges before the step left 1.3..2.8 ps of that tail in each trace (the model
at tt: peak 23.1 ps with the step at 0.25 us, 25.0 ps at 0.6 us), and the transistors' tail ends at their static
error (-1.8 ps at ff_cold) where the model's ends at zero. Fix: the tail fitted over the 40 edges before the step
(a constant and one exponential; 43 ns in the transistors, 47 ns in the model at ff_cold) and taken off the trace.

## loop bench: no lock before the step at ss_cold
With the corners' new resistor pairing (kr 1.2, kc 1.2 at ss_cold) the band search picks band 13 (6.19 GHz at
vmid), 23 mV from vmid, and the settling run locked at 0.141 us: the step at 0.25 us came first, and the
fallback run to 1.16 us costs about four times as much. Fix: the step at 0.3 us.

## model: Icp from the pump's steady current (model_settle, model_peak)
Seen: with the lock's tail taken off, the model still settled 5..31 % slower than the transistors and peaked
1..2 ps higher (ff_cold: 28.3 against 37.0 ns, 30.5 %); fitting one factor on Icp to each run's first 20 edges
gave 1.04..1.06 at every corner. Cause: the model took Icp as the mean of up and dn over the second half of
0.4 ns pulses into a held vctrl, and the PFD's 100..300 ps dn pulses into the filter deliver more: a pulse run
(pfd, cp, bias and filter; a lock cycle, then fb 200 ps ahead) read 31.1 against 29.6 uA at tt, 33.7 against
31.3 at ff_cold (1.03..1.08 over the corners). Fix: the preset code's Icp from that pulse run; settle/peak
error 0.5..10.8 % and 1.1..5.1 % on the same settling runs. Open: the up side's charge grows with its pulse
(ff_cold: 19 uA over its first 25 ps, 54 uA over 100..200 ps) and depends on the cycles before it, so one
pulse run does not give it; bench model's bandwidths still use the steady currents.

## loop bench: rail sweep at ff_cold
With the new pairing the rails' DC sweep printed "singular matrix" on its first point (a diode's internal
node) before gmin stepping found it, and the run counted as failed. Fix: the band runs' options (rshunt,
itl1, pivrel 1e-6).

## loop bench: stalls at ff_cold, their cause (transistor ring)
The tune deck at ff_cold (two rings and their bias, 4.4 ns) stalls at 4 and 5 ps maximum steps within 0.2..0.8 ns,
naming iref0 or xv0.x1.sn (a starve node) with the step cut to 5e-24 s, with or without 10 Mohm or 100 fF on the
iref source and with gear. With a copy of the kit's FF card with igcmod = 0 (the gate-to-channel tunnelling
current off; a diagnosis only, no bench uses it) it ran whole at 4 and 5 ps (18.6 s at 5 ps against 23.6 s at
3.2 ps on the kit's card); gidlmod = 0 still stalled. The stalls come from the kit's gate-current model at
-40 C on nodes held only by small currents. The benches keep the kit's card, so the cycles still start at 3.2 ps
at ff_cold.
## spur bench: the first reference edge stopped the lock run
Seen at tt: "Timestep too small" 14 ps after the first reference edge (in the kit driver), with maximum steps of
10, 20 and 50 ps, gear or trap; without rshunt it ran 5 ns further, then stopped at a PFD reset. Fix: reltol 1e-4
(3e-4 still stopped, and so did 1e-4 with trtol 20).

## spur bench: V1 extrapolated across zero offset
Seen (tt, seed 505): windows at fb 3 ps early and 3 ps late put zero charge at -26.7 ps and V1 there at 47 uV; a
run with both windows near -28 ps read 106 uV. Cause: up and dn differ by 13 % at that vctrl, so the net charge and
vctrl's component at fref each have a kink at zero offset, and a line through points either side of it does not
hold beyond them. Tried: one run with windows at -8, 0 and +8 ps and the line on the zero's side (45 uV where two
runs read 67 uV at seed 505, 34 where they read 29 nominal). Fix: a first run with one-period windows at +-5 ps
places the zero; a second with its windows at most 2 ps either side of it, both on its side of zero unless it lies
within 2 ps of zero, gives the figures.

## spur bench: one period's ripple alternates
Seen at tt, nominal devices, fb at ref: vctrl's component at fref over single periods read 24, 37, 25, 38 uV (gear,
20 ps) and 44, 18, 44, 18 uV (trap, 50 ps); over pairs of periods 30.6 to 31.2 uV in both. Cause not found. Fix:
windows of two periods.

## spur bench: over its CPU budget (pending)
At tt 279 s against 180 (92f66f8, machine load 7 to 11): the band search 18 s, each sample's Kvco points 7 to 17 s
(a seed whose 6.0 GHz lay beyond its points ran them again), its two lock runs 12 to 22 s. Done: the hold pin tied
by 1 Ohm in place of a kit driver (a lock run 8.7 -> 5.7 s), the first reference edge at 0.3 ns, a seed's points 40
mV apart and its band picked from them before any re-centring (tt 279 -> 229 s, figures within 0.2 ps and 0.1 dB).
Now 173 to 266 s a corner (8042e61, two corners at a time). Tried: a 200 ps maximum step (10 % fewer points, V1
within 0.6 %), the first lock run without a settling period (its zero 1.7 ps off at seed 505, V1 0.4 dB off, no CPU
saved), one run of three windows (see above). The two lock runs and the ring's points take about 20 s a sample.
Second pass (e766c7d against 149e9c7, signoff runs three corners at a time, machine load 8 to 11): tt 354 -> 301 s,
ss_cold 364 -> 310, ff_hot 371 -> 315 (then ss_hot 219 and ff_cold 279, two at a time); the two side by side at tt on
one netlist outside signoff, so under one load: 280 -> 208 s. Done: a 100 ps maximum step (ss_cold seed 606, second
run: 1013 -> 831 points, V1 within 0.1 dB; 140 and 200 ps read V1 0.2 dB high), each run stopped at its last window's
end (it ran 0.6 ns and one reference edge past it), the second run's operating point started from the first's (623 to
758 Newton iterations -> 5) and a first run's from the last sample's with the same icp code (15 iterations where plain
Newton converges; 2 to 4 first runs a corner still need gmin stepping), and each band search run after the first sized
about the nearest band measured (the search 17 to 22 s, was 22 to 30). Worst-seed and nominal figures within 0.2 dB
and 0.05 ps at every corner (the nominal spur at ff_cold 0.20 dB: Kvco 1 % higher, its points placed about a centre
from a differently sized search run); at tt, ss_cold and ff_hot every seed within 0.21 dB and 0.12 ps but seed 808 at
ss_cold, V1 0.38 dB lower (20.4 uV, was 21.3): its first run's zero is a line through +-5 ps carried 8 ps out, and
moved from 13.8 to 13.2 ps; the second run's windows moved with it and read V1 off another span. (With 200 ps steps
that zero moved 2 ps and V1 0.8 dB: V1 depends on where the windows fall by that much there, pending.)
Tried and dropped: fb's falling edge on ref's (8 to 12 % fewer points: the corners of two edges a few ps apart are
four breakpoints, each followed by small steps; but the nominal figures at ff_cold moved 0.21 ps and 0.64 dB, the
pump's charge follows the falling edges too); the second run from the first run's last state (.ic on every node) with
no settling period (V1 1.7 to 4.0 dB low at tt and ff_hot: the period before a window carries into it; with the
period, no CPU saved); the second run from its operating point with no settling period (V1 0.3 dB low); reltol 1e-3,
3e-4 or trtol 20 after the first 1.5 ns (stop, option, resume: stalled on node iref at a later edge) and 2e-4 (V1 1.3
dB low); chgtol 3e-15 or 1e-14 (stalled at the first edge); ref's and fb's falling edges over 150 or 500 ps (stalled
at the first); a nodeset on the ring runs (901 -> 680 Newton iterations, no CPU saved; osc's decks in any case); a
seed's Kvco from two points and the nominal curve's bend (the bend, a / f, runs from -1.5 to +1.4 /V^2 over the seeds:
up to 5 % in Kvco).
Where it goes now (tt): the search 17 to 22 s, the nominal ring 12 to 14 s, a seed's ring run 12 to 16 s (its
operating point takes 900 Newton iterations with gmin stepping, a quarter of the run), a sample's two lock runs 14 to
19 s (eight reference edges of about 100 points each, after the operating point). Still over 3 minutes a corner on a
loaded machine (pending).

## spur bench: the ripple 9 dB above the whole transistor loop's
Seen at tt, nominal devices: the bench read V1 = 28.8 uV at zero charge (fb 0.16 ps after ref); the whole loop
(make lock's run on the same circuits, 0.42 us) read about 10 uV at zero drift, fb 1.1 ps before ref. Tried first:
ref and fb slowed to the whole loop's edges (27.2 uV), trap at 4 ps steps (28.8 uV). Cause: rshunt 1e9, taken from
the settling run for the operating point at the cold corners, drains about 0.4 nA from vctrl and from the filter's
node; the pulse's net charge balances it, and the hump it leaves after each pulse is the extra ripple. Fix: rshunt
1e10 (no operating point at ss_cold and ff_cold with 1e11), 1e9 only where 1e10 finds none: V1 8.07 uV at -0.36 ps
(tt), against 8.60 uV by a direct FFT of the whole loop's last 8 periods.

## logic: a torn configuration word taken and acknowledged (F14)
Cause: cfg_req, cfg_sel and cfg_n each passed its own two-flop synchroniser, and jorvane_cfg took the word on the
edge that first saw the toggle, so a write in fb's setup window could pass the toggle with some data bits still
old. The bench had always set the data an fb edge before the toggle. Seen: case torn_cfg run once against the old
capture (jorvane_cfg and jorvane_logic of 25a9d85, the new cases, tt plant, 2026-12-21): from N = 16, /4 a write
of 15, /2 was taken as 23, /1; a word settling an edge late was taken as the old one; a third read N = 8, sel 11
and was refused; 7 failed checks. Fix: cfg_req alone passes two flops, and cfg_n and cfg_sel are read from the
pins one fb edge after the synchronised toggle is seen; torn_cfg passes.

## logic: status stood still while fb was stopped (F17)
Cause: every status register is clocked by fb; with the divider stopped, status_locked read 1 and status_fbdead 0
for the whole outage though refmon had shut the gate. Fix: refmon's gate is a port of pll beside lor and fbdead,
and the SoC reads the three through its own synchroniser; case fb_death reads them through the outage.

## prescaler: heal at reset release with the clock stopped (review F16)
Seen: bench div's start decks (clk held low from power-up until 0.5 ns after rstb rises) on main's prescaler
(bench of 36c9cde, tt, 2026-12-21): heal rose 0.27 to 0.62 ns into the run, in reset or within 25 ps of the
release at 0.6 ns, and stayed, and the compensators latched on, with nominal devices and all eight seeds
(heal_false 1). Cause: the comparator works whenever clk and cd are low, so with no clock it compared q1 with a
shadow latch never loaded since power-up, and dset held the heal latch's hb against its reset. Fix (7be4749): an
arm latch, cleared by rstb low and set by cd high after release; cdarm = NAND(clkb, arm) takes cd's place at the
comparator's enable and dset's clear, so the detector is off with dset low until the first clk edge after reset.
13 devices more (104). heal_false 0 at all five corners, every other div and heal row unchanged. The check deck
at tt (0.4 GHz) reads the comparator's enable 11.9 ps after clk falls (12.2 before) and the latch closed at
20.5 ps (18.3): clkb now also drives the NAND.

## div bench: the start decks stalled while clk was held low
Seen: "Timestep too small" on the kit driver's inner node 0.42 ns into start_s1 (tt), in the 0.9 ns with clk held
low, with gear and again with trap. Cause: one long step over the quiet input, as in the 0.4 GHz flats. Fix: a PWL
corner every 20 ps on clk's source until its first edge. Once since (start_s3 at ss_cold, 2.62 ns, in a 0.4 GHz low
phase) gear stalled and the trap fallback served.

## jitter: the kicked node read twice at its own crossing
Seen (first impulse-sensitivity run, tt, band 11): two of 24 kicks read -67.8 ps and +45.6 ps of phase shift where
their neighbours read under 1.6 ps. Cause: a kick during n1's own falling crossing pushed it back over vdd/2, so
n1 crossed twice and the edge count after the kick slipped. Fix: the phase shift is read on n3's edges (the node
before the kicked one, reached a stage later), and only the kick's phase comes from n1; the same run then read
every kick within a smooth curve.

## jitter: kicks too close, or landing in pairs
With 4 periods between kicks and 1.5 periods left out after each, a kick had 4 edges about it, too few for a fit
with drift. With 4.5 periods the kicks' phases, set by a 6.0 GHz guess against a ring at 6.01 GHz, fell in pairs
0.01 cycle apart and left gaps of 0.1 cycle. Kept: 5 periods plus a twentieth between kicks, so the phases sweep
the cycle once. Leaving out 1 period in place of 1.5 read one kick near n3's crossing 5 times off (350 fs for 66).

## jitter: the held-stage noise runs took 53 s
The 16 held points ran as 16 stage instances in one deck, and each of the 48 noise runs solved the whole deck
(53 s of CPU at tt). Fix: one held stage whose input and output sources are altered for each point (2 s). ngspice
names each noise run's plots noise1 and noise2, then noise3 and noise4, whatever was destroyed, so each table is
written from its own plot by number.

## jitter: the bias's noise sets the jitter (row jitter missed at tt)
Bench model at tt (the circuits of 654a9a5, band 11 at 6.0 GHz, Kvco 9.48 GHz/V): 7.00 ps rms from 1 to 125 MHz,
of which the bias 6.87 ps, R1 1.05, the ring's own devices 0.69, the pump 0.46, the dividers 0.10 and the
post-divider 0.03 ps. The bias's noise on vbn - vbp, referred to vctrl, is 69 nV/rtHz white (R1's is 11.7), and
it reaches the ring's current in all three stages at once, as vctrl does. Cause: the ring's current is a 42 x copy
of a vbn diode of about 36 uA, the floor (52 uA from iref's 1-fin diodes) carries its own mirrors' noise in full,
and the control slope is only about 70 uA/V. At 10 MHz (ngspice's noise by device) iref's diodes give 24 % of the
power, the vbn diode 22 %, the floor's mirrors 19 %, the tails' diode 10 % and the tails 9 %, the vbp copy and
diode 11 %, the steering pair under 1 %: no one device dominates. A low-pass on vbn or vbp below the crossover
would sit in the loop's control path, and one on iref's gate line alone would take at most its 24 %. What-if, on a
copy of the bias with every device's fins and iref four times (Rs a quarter, the same ring current from a 10.5 x
mirror), not committed since the bias is being redesigned on another branch: 34.8 nV/rtHz, half, so the bias's
share falls to about 3.4 ps and the total to about 3.7 ps (the bias's current rises from about 0.2 mA to 0.8 mA).
Target for the bias: the ring's frequency noise from the bias is Kvco times its vctrl-referred noise, 1.1e-7 of f
per rtHz now (9.48 GHz/V x 69 nV/rtHz at 6.0 GHz); under about 5e-8 per rtHz its share stays under 3 ps.

## jitter: make phase-noise drew no plot
signoff sim exits non-zero when a row misses, so with the jitter row missed the plot step never ran. Fix: the
target ignores the simulation's exit code and empties the run folder first, so the plot fails on its own when the
run left no phase-noise table.

## bias: the slope did not follow the resistor spread (review F15)
Seen (bench model on the landed bias at the lock's new corners): bw_min 7.58 MHz at ss_hot, bw_max 21.92 MHz at
ff_cold. Cause: dI/dvctrl = 1/(Rs + 2/gm) with 2/gm from fixed 16 uA tails in weak inversion (2.6 kOhm cold, 4.3
hot), which kr does not scale: R1 x slope of the bias alone (DC) went from 0.489 at ss_hot to 0.678 at ff_cold.
Fix: the tails from a constant-gm reference on a kr resistor (2/gm = 2 Rg / (3 ln 32)), a copy of a tail into vbn so
that the ring current at vmid stays the floor, and a limiter on the vctrl half for the clamp; R1 x slope 0.565 to
0.643 over the five corners (DC, bias alone, build/study on this branch).

## bias: a slope resistor made to dominate 2/gm (F15, rejected)
Tried: 48 uA tails with Rs 11.2 kOhm kr, the floor raised to 84 uA and a pmos limiter on the vctrl half. R1 x
slope still went from 0.496 (ss_hot) to 0.621 (ff_cold), since 2/gm at 48 uA is 1.4 to 2.0 kOhm and the tails'
output conductance adds 1 to 2 kOhm hot. Worse, the ring current at vmid became 84 uA less a 48 uA tail: 29.7 to
49.9 uA over the eight seeds at ss_hot (30.5 to 38.0 on the landed bias), and bench model at ss_hot gave 5.89 MHz at
seed 404 (Kvco 32 % under nominal).

## bias: the constant-gm reference's offsets reached the ring
Seen (first cut, DC, bias alone, eight seeds): ring current at vmid with a standard deviation of 4.9 uA at ss_hot
and 7.4 uA at ff_cold (2.3 and 4.8 on the landed bias), and at ff_cold the slope of seed 808 at 0.64 of nominal.
Cause: four weak-inversion mirrors now feed the ring (Nga to the tails, Npf to Nga, the tail copy, the floor), and
at -40 C a 20 mV offset moves a device's current by a factor near e. Fix: a source resistor under every device of
those mirrors and of iref's diode and copies (40 mV on the nmos, 50 to 100 mV on the pmos), single devices in
place of the pmos stacks: 2.3 and 3.4 uA.

## bias: the slope ran out at the cold corners
Seen (bench model, ff_cold, second cut): with 16 uA tails at tt the constant-gm tails fall to 10 uA at the cold
corners, so the pair steered only 10 uA either way, and seeds 303 and 606 settled on the knee with Kvco at 0.62 of
nominal. Fix: 24 uA tails at tt (16 uA cold, 39 uA hot) with Rs 9.6 kOhm kr, and the limiter (the vctrl tail's copy
and 20 uA from iref) for the clamp at the hot corners: the seeds' Kvco at ff_cold 0.86 to 1.21 of nominal.

## bias noise: the reference's lines filtered (attempt 1)
Seen: on the bias of 9b81d7b, bench model at tt (2e37cff, 2026-12-21) gave 9.32 ps rms, the bias 9.19 ps; the
bias alone under .noise (vctrl 0.35 V, tt, build/bn) gave 80.7 nV/rtHz at 10 MHz referred to vctrl. Per device,
1 to 125 MHz: the constant-gm reference (Rga, Rpf, Nga, Npf) and iref's diodes gave about half the power, the vbn
diode 15 %. Tried: an RC of 4 MOhm kr and 2 pF kc (20 kHz) on iref's line to the floor, on pg to the tail copy and
on ng to the tails. Figure: 56.6 nV/rtHz at 10 MHz, bias alone (not run in bench model); what was left is each
copy's own noise and its source resistor's (the vbn diode 31 %, the vbp copy and diode 17 %, the floor, the tail
copy and the vmid tail about 15 % each), which no gate filter reaches.

## bias noise: the output side at four times the current (attempt 2)
Tried on top of the filters: the floor, the tail copy, the tails, the pair and the vbn and vbp diodes at four
times the current and fins (Rs and the source resistors a quarter), so the ring's legs copy the vbn diode 10.5 x
and the ring's current and slope stay. Bias alone: 29.6 nV/rtHz at 10 MHz. Bench model at tt (f591003's bias with
4 MOhm filters, build/sim/model-tt1): 3.65 ps, the bias 3.31 ps; but the ring current at vmid rose 2.3 % and Kvco
fell 2.5 % (bw_nominal_min 9.20 MHz against 9.44). Cause: gate leakage drops about 1 mV across each 4 MOhm filter.
Fix: 1 MOhm kr and 4 pF kc (40 kHz), 0.2 to 0.4 mV: ring current at vmid 0.6 % over the bias of 9b81d7b and kr x
slope within 0.2 % of it at all five corners (bias alone, DC). Bench model at tt (f591003, build/sim/model-tt2):
3.71 ps, the bias 3.38 ps; bw_min 7.25 MHz (7.35 before), pm_min 59.7 deg. The bias takes about 0.40 mW at tt
(0.15 mW before).

## bias noise: the filters' first Newton step met a singular matrix
Seen: the bias alone at five corners and nine vctrl from 0 to vdd, op from scratch: with the 4 MOhm filters 4 of
25 points printed "singular matrix" before gmin stepping found the point (bench decks fail on that message). The
bias of 9b81d7b printed it at 1 of 25, and in two of five DC sweeps. Fix: .nodeset on the three filtered lines:
1 of 45 points (ss_hot, vctrl 0.7 V) and none in the five DC sweeps.
and 20 uA from iref) for the clamp at the hot corners: the seeds' Kvco at ff_cold 0.86 to 1.21 of nominal. The
larger tails cost some of the matching: the seeds' ring current at vmid 3.5 uA at ss_hot and 4.6 uA at ff_cold.

## loop: bandwidth over the seeds on the new bias (bw_high pending)
Seen (bench model on the constant-gm bias, this branch): the same band and code give 1.6 to 1.8 times the
crossover at ff_cold as at ss_hot, and the seeds move it from 0.73 to 1.59 of nominal at ff_cold. Causes: the
ring's Kvco/f over its current (about 1.6 times higher at ff_cold than at ss_hot, now that the bias tracks kr), and
Icp under mismatch at the cold corners: the pump's codes at vmid, ff_cold, seeds 505, 707 and 101 gave 49.5, 37.9 and
22.3 uA at code 5 (30.9 nominal); with offsets on the bias alone 41.9, 37.7 and 28.2 uA (the eight nb diodes'
average offset, worth about 25 % at -40 C), with offsets on the pump alone 29.1, 30.3 and 26.5 uA. A window of 8
to 20 MHz then needs 2.9:1 from ss_hot's slowest seed to ff_cold's fastest. Attempts, each bench model at the five
corners on the bias of 9b81d7b (2026-12-21):
1. The landed table: bw_min 9.45 (ss_hot) to 14.28 MHz, bw_max 18.27 (ss_hot) to 32.55 MHz
   (ff_cold; tt 24.79, ss_cold 20.39, ff_hot 27.50), phase margin 44.1 deg at ff_cold (seed 505, fc 32.6 MHz).
2. model/icp_design.py's table of the largest worst margin: bw_min 7.07 (ss_hot), 7.17 (ff_cold),
   7.24 (ss_cold), 7.35 (tt) and 8.30 MHz (ff_hot); bw_max 13.68 to 20.30 MHz (ff_cold, seed 505).
3. The same with codes of four units or more: tt 9.06 to 15.96 MHz; ss_hot 7.07 and ss_cold
   7.24 MHz as in 2, since their bands kept their codes.
4. Kept: the lowest code that clears bw_low by 10 % at every corner with that corner's worst seed
   (`--low-margin 0.1`, commit 4da3cc8): bw_min 8.46 (ss_cold) to 11.49 MHz, phase margin 50.5 (ff_cold) to 60.6 deg,
   bw_max 14.13 (ss_hot), 15.79 (ss_cold), 20.23 (tt), 23.54 (ff_hot) and 26.36 MHz (ff_cold, seed 505). bw_high stays
   pending; a pump whose unit cells and nb diodes average more instances, or run at a lower gm/ID, is the lever.

## osc: duty 55.19 % at ff_cold, seed 707 (vco_duty_high; mended on h/duty, below)
Seen (bench osc, ff_cold, on the constant-gm bias): band 15 at the range's high edge, seed 707, 9.99 GHz at
55.19 % (52.5 % worst on the landed bias). The offsets are drawn in netlist order with the bias first, so the
bias's 14 added devices gave every seed's ring a new sample. With offsets on the bias alone (drawn as in the full
seed) the same point read 50.4 %, so the spread is the ring's own duty under mismatch; not mended here.

## bias: its noise rose with the constant-gm tails (jitter, pending)
Seen (bench model at tt after the merge of main): jitter 8.54 ps rms, of which the bias 8.42 ps (7.00 and 6.87 on
the landed bias). The ring current at vmid now carries the noise of the tail copy and the vmid tail (24 uA each) on
top of the floor's. Not mended; the bias's noise is the jitter row's main source either way.

## osc: duty 44.62 % at ss_hot, seed 202, and band_step 12.88 % at ss_hot (duty mended on h/duty, below)
Seen (bench osc, ss_hot, on the constant-gm bias): band 15 at the range's high edge, seed 202, 9.24 GHz at
44.62 % (vco_duty_low; 45.6 % worst on the landed bias), a new sample of the ring as above. The largest band step
at vmid, nominal devices, read 12.88 % at ss_hot (12.74 % on the landed bias, row band_step pending); the ring
current at vmid there is 35.5 uA where it was 34.6 uA. Not mended.
## refmon: fbdead's count stepped with the reference stopped (refmon_fbdead_counter_leak), h/refmon
Cause: K1..K4 were TSPC flops on refb; with no clock edge their dynamic nodes float and leak, and a flipped output
is a step of the count. Fix: four static master-slave flops (refmon_dff) clocked by refb and ref, as refwin's first
stage, with chn in each master's NAND, so a changed sample loads 0000 at ref's next falling edge (at once while ref
is low); the decode is NOR(b3, b4n, ch), as a clear moves b3 and b4 on one edge. Row fbdead_ref_stop (refmon_cases,
lor run): fbdead stays low through a 154 ns stop of both clocks with the count 4 steps in. Not reproduced: the old
counter, in the same run at ff_hot with nominal devices, did not trip either (the find came from a different run),
so the row shows that the new count holds, not that it catches the old one. Still TSPC: XP1..XP3, which keep the
previous sample; their drift can move ch, which clears the count.

## refmon benches over their CPU budget (review F19), h/refmon
Measured in Newton iterations (load-free) on a 4-period deck of fb at 4.47 x ref, tt: chgtol 1e-16 after the
power-on 8,045 -> 5,053 (-37 %); trtol 10 on top, 9 % fewer (stalled at ff_cold); reltol 2e-3 (stalled at tt and
ff_cold); 5 ps source edges +5 %; a 200 ps maximum step -2 %. chgtol 1e-16 stalled at ff_cold in vdd's ramp, at tt
where lor and fbdead flipped and where the reference came back, and at ss_cold and ss_hot where hold switched: kept
at 1e-17 through the power-on and the trtol-1 windows (now also around fbdead's trips) and 5e-17 elsewhere (the
first 60 ns of the rates run at ss_cold: 2,327 -> 1,771 points). The timer's wait at 400 ps stalled at lor's flip
at ss_cold and ff_cold; 200 ps kept (ss_cold 589 -> 449 points a seed, figures within 0.0001 period). Also kept:
three runs from power-on in place of one deck, fb rates 9 periods, fb stopped while the reference is stopped (at
trtol 1 each of its edges took about 70 points), the timer's rst_n released before its only reference edge (figures
within 0.001 period of the run with three edges). Table points: cases 23,764 (tt, before) -> 16,600..17,300 (every
corner, of which the rates run 8,900..9,600), timer 5,969 (tt, before) -> 2,900..3,700. CPU on this machine at a
load of 6..10: cases 577 s (tt, before) -> 386..425 s, timer 122 s (tt, before) -> 62..87 s. Still over the 180 s
together a corner: the five fb rates are 55 % of the cases' points, at about 100 points a reference period and
20 a fb transition. The lor run stalled once in its long stop at ss_hot (80.1 ns) and ff_hot (72.7 ns; the old counter stalled
there at the same time), cause not read (TSPC stages that drift and flip stalled runs before, notes above); each
reran once, paced.

## loop: bw_high on the bias with its noise filters (attempt 5, bw_high pending)
Seen (bench model at the five corners on merge commit d67d796, one run a corner, 2026-12-21): bw_max 20.11 (tt),
15.47 (ss_cold), 14.03 (ss_hot), 26.05 (ff_cold, seed 505, N = 20) and 23.31 MHz (ff_hot); bw_min 8.39 (ss_cold) to
10.86 MHz; phase margin 50.9 (ff_cold) to 60.4 deg; jitter 3.37 ps at tt. The four-times output side left the
nominal crossovers where they were (ff_cold 12.72..16.80 MHz) but not the seeds' spread at ff_cold (0.79 to 1.55 of
nominal), which comes from the pump's unit cells and nb diodes (notes above). model/icp_design.py on these runs
gives the landed table at --low-margin 0 and raises bands 8 and 11 at 0.1, which only raises bw_max: the landed
table was kept. bw_high stays pending; the lever is the pump's mismatch (more averaged unit cells and nb diodes,
or a lower gm/ID in them), not the table.

## loop bench: the transistor cycles started off lock on the four-times bias
Seen (bench loop at tt on merge commit d67d796, run l1-tt, 2026-12-21): loop_sign 0 and lock_held 0, fb 115 ps off
the reference in the first cycle and both halves' vctrl steps negative. Cause: the cycles start from uic with the
bias lines held for 30 ps while the devices' internal nodes charge; with the steering pair at four times its fins,
vctrl rose 57 mV over the 0.3 ns after the hold (the pair's internal nodes still charging), with the PFD idle.
Fix: the hold at 300 ps (fb's first edge comes at about 0.74 ns): on the same deck vctrl then moved 0.1 mV after
the release (a copy of l1-tt's cycles deck cut at 1.2 ns; 150 ps still let it rise 16 mV).
## refmon benches over their CPU budget, second pass (review F19), h/refmon
Before (commit 149e9c7, runs base_cases_C and base_timer_C of 2026-12-21, load 8 to 11 of 8 cores): refmon_cases 501
/ 497 / 561 s at tt / ss_cold / ff_hot (rates run 298..314 s and 9,227..9,368 points, fbdead 124..126 s and
4,498..4,557, lor 75 s and 2,868..2,900, at ff_hot 123 s with a paced rerun after a stall), refmon 84.5 / 90.7 /
66.4 s (2,922..3,651 points over 8 seeds): 586..628 s together a corner. A lock period took about 110 points: about
30 at each edge (steps of 2..5 ps for about 80 ps after it), the rest between. Tried on the rates run at tt, 3
periods a rate (3,320 points, 86.8 s): the sources as B-source pwl, which set no breakpoint at each corner: stalled
at 2.9 and 4.9 ns; 60 ps source edges: stalled at 5.0 and 6.5 ns (rst_n's release); a 400 ps maximum step: 3,051
points, 80.8 s (between edges the steps stay near 200 ps, held by the truncation error); chgtol 1e-16: 2,888 points,
83.8 s. The rates run at 4 periods and a 400 ps step at ff_hot: 3,982 points for 4,300, not kept (7 %, and not run
at the other corners).
Kept: (1) each fb rate 4 periods in place of 9, with fbdead's count (b1..b4 inside refmon) read before every
reference edge; a rate whose count reaches 3 steps counts as a false trip, beside fbdead itself (datasheet, refmon).
Read at tt, ss_cold and ff_hot: by rate 2, 1, 1, 0, 0 steps at most, the 2 at the run's start (rst_n's release
leaves one unchanged sample before fb's first edge, and the sample at fb's first edge, at ref's own source time,
read the old count); rates run 4,261..4,347 points. (2) fbdead's stops end with fb back 10 periods after its last
edge (was 11), half a period after the latest legal trip, and clr 2.5 periods later: 35 periods for 39. (3) the
fbdead run at a 400 ps maximum step: no stall at any of the five corners (tt, ss_cold, ff_hot on the 39-period run,
ss_hot and ff_cold on the 35-period one); 3,325..3,431 points for 4,498..4,557 with (2). (4) the rates run at 400 ps
too: no stall at any corner, 3,752..4,094 points for 4,106..4,409. After (commit c197a53, runs g_cases_C and
g_timer_C): refmon_cases 193 / 193 / 235 s at tt / ss_cold / ff_hot (load about 6; ff_hot with a stall and paced
rerun), 10,142..10,933 points for 16,625..17,323 (37..39 % fewer); refmon 121 / 125 / 115 s (load about 10) on the
same points as before (its runs did not change; its CPU moved from 66..91 s with the load alone): 314 / 318 / 350 s
together, for 586 / 588 / 628. Side by side at tt (build/exp pair runs, load about 9): the old cases 455 s, the new
306 s. ss_hot 338 s (the lor run stalled at 80.11 ns and reran) and ff_cold 261 s on c197a53, every row met, the
count's deepest 2. Every row's figure is the same as before at every corner run, to the printed digit (lor_trip_high
5.0898 / 7.3514 / 3.3039 periods at tt / ss_cold / ff_hot; lor_trip and lor_trip_floor from the timer, whose runs
are unchanged; fbdead_trip 8, fbdead_trip_late 9). Still over the 180 s together a corner under load, where a time
point costs 19 to 30 ms against about 8 ms quiet (tools notes: 16 us a transistor a point; about 115 s a corner, not
run). ff_hot's lor run stalls at 72.65 ns every time (about 35 to 60 s for the paced rerun): all four bits of
fbdead's count fall at once there, 44 ns into the reference's stop, when the previous-sample TSPC stage has drifted
far enough to flip ch (the datasheet's refmon section says the drift can clear the count), after a 200 ps step at
trtol 1; at ss_hot the same (stall at 80.11 ns, the count cleared at 80.38 ns). Not tried: the timer, where half of
each seed's 410 points are the power-on and rst_n's release at trtol 1 (trtol loosened before 1 ns stalled,
POWER_ON's note).
## spur bench: a seed's bias is two samples (pending)
Seen (ngspice at tt, seed 505, bias alone at vctrl 0.36 V): vbn 0.3450 V, nb 0.3195 V; the same deck with an
unconnected pfd instance before the bias: 0.3532 and 0.3406 V; with it after the bias: as alone. Cause: ngspice draws
each device's offset in the order the deck instantiates them. The ring runs (bench osc's decks) instantiate bias
first, the lock deck pfd and cp before it, so a seed's v6 and Kvco come from one draw of the bias and its pump's
bias (nb, pb, vmid) from another. Fix, not made: bias first in the lock deck; it draws every seed's pfd and cp
anew, so every seed's figures move, and the bias is being changed on another branch.
## osc: duty 44.59 % at ss_hot and 55.14 % at ff_cold on the filtered bias (vco_duty_low, vco_duty_high), h/duty
Seen (bench osc on 9533b23, runs o1-CORNER of h/noise): band 15 at the range's high edge, seed 202 at ss_hot and
seed 707 at ff_cold, each the first point of its run. Two causes.
Measurement: the window opened 0.23 ns after the operating point, where Cc holds the pinned n3 (vdd/2) less the
first inverter's threshold, while the running ring's n3 mean sits up to 34 mV away (seed 707, ff_cold: 0.410 V
against 0.377 V); Rb settles it over about 3 ns. The same points run for 5 ns read 46.0 % (ss_hot 202) and 54.16 %
(ff_cold 707); nominal devices 48.54 and 50.46 % where the window read 47.61 and 48.86 %.
Design: offsets on subsets of the devices (every offset drawn as in the seed, the others multiplied by 0; 3 ns
runs): ff_cold 707, first buffer inverter alone 52.45 %, ring legs 51.67, ring inverters 50.94, band switches 50.46,
second inverter 50.31, none 50.46; ss_hot 202, first inverter 48.11, ring inverters 48.10, legs 48.52, bias 48.41,
none 48.54. Rb holds bi's mean at ob's mean, not at the inverter's threshold, so that threshold still moves the
crossing; and at ss_hot the nominal buffer sits 1.5 points low, from its second inverter's rise and fall (one more
fin of four on its p moved band 15 by +2.85 points at ss_hot, on its n by -2.1).
Fix, vco.sp: the first inverter in four 1-fin instances a side (Cc 8f and Rb 150k: the same R C), the second
inverter 8 fins a side. Band 15 at the high edge, nominal, 3 ns: ss_hot 49.70 %, tt 50.10, ff_cold 50.56; f moved
-0.01 % (ss_hot) to -0.05 % (ff_cold). The ring's and bias's offsets are drawn before the buffer's, so the seeds keep
them (ff_cold 707, legs alone: 51.68 %, was 51.67); 6 ns runs: ss_hot 202 50.37 %, ff_cold 707 52.83 %.
Fix, bench osc: a restore drives the one-period mean of ob - bi to zero from a run's first release until a period
past its hold's release, then lets go (see RESTORE_PERIODS). Read by the bench against the 6 ns runs: ss_hot 202
50.40 % (50.37), 9.2629 GHz (9.2628); ff_cold 707 52.78 % (52.83), 10.0166 GHz (10.0162); with 2 periods (d1..d4)
50.49 and 52.94 %. Not kept: the restore let
go with the hold (53.46 % at ff_cold 707: the ring's n3 mean moves by 7 mV as the hold lets go); its integrator at
1 A a volt into 1 nF (runs stalled on iref: d1 3, d2 1, d3 3 of three corners each, one of them the whole of tt's
nominal bands; with its nodes in microamps the deck that stalled ran through, but d4 still stalled 3 seed runs at
ff_cold, each run again 1 mV higher: open, see below).
The other points of a run follow a vctrl step with Cc as the point before left it and are not restored: band 15,
nominal, ss_hot, at vdd after 0.498 V read 48.96 %, and 49.74 % after 3 ns more (open; a restore a point needs a
line a point, and about 3 periods each).
The ring's decks also skip the plain Newton steps from zero (noopiter): they failed in every operating point of the
bench (main and 9533b23), and took 0.8 s of its 1.8 s (ff_cold 707: op alone 1.75 -> 0.98 s, the seed's deck 11.2 ->
8.1 s, figures equal to 1e-9 V).
band_step at ss_hot: the design moved no step (bands 11 and 12 at vmid, each the first point of its own run, nominal:
13.04 % with the old buffer, 13.03 % with the new); the bench's row reads 12.96 % (d3), 12.95 % on 9533b23, and
varied by 0.08 points between runs that differ only in how the restore was built (d1 13.03 %).
Bench osc with both fixes (commit 31ccee9, runs build/sim/d5-CORNER, 2026-12-21): vco_duty ss_hot 48.76..52.29 %,
ff_cold 49.85..52.83 %, tt 49.05..52.33 % (9533b23: 44.59..52.99, 47.30..55.14, 45.88..53.28); band_step ss_hot
12.949 % (12.951), tt 10.421 % (10.425), ff_cold 9.93 %; power_6g ss_hot 1.447 mW (1.444). The restore of 2
periods gave the same duty within 0.2 points (d4 at 5213751: 48.71..52.13, 49.72..52.95, 49.09..52.35 %; d2 at
21e923c: 48.71..51.92, 49.72..52.98, 49.10..52.78 %). ss_cold and ff_hot not run on this branch.
CPU (open): with the restore of 2 periods (d4), against 9533b23 run at the same time (build/old, a copy of that
commit): ss_hot 295.5 s against 275.0 s, tt 377.4 s against 310.4 s, of which 33 s were tt's seed 303 run again 1
and 2 mV higher after stalls on iref (ff_cold: 383.5 s with 3 such runs again, 37 s). The restore's 2.75 more
periods (1.75 now) at each run's first point cost more than noopiter saves; and with the restore acting, runs stall
on iref more often (16 runs again in 15 corner runs d1..d5, two of them on the last try, tt seed 303's run again, d4
and d5; 1 in 7 corner runs on 9533b23). d5 printed 341.7, 431.7 and 422.4 s (ss_hot, ff_cold, tt; loaded, also by
three stall tests run beside them, with 35.5 s and 26.1 s of runs again at ff_cold and tt). No cause found: the deck
that stalled in d4 (ff_cold seed 202) ran through without the restore's elements, with them idle, and with half its
gain; tt seed 303's run again stalled also without them, and ran through with the old buffer, with the second
inverter at 4 fins, or with the first inverter as one 2-fin device. The stalls move with any change to the run
(iref's convergence, as in the notes above); the bench's two tries 1 and 2 mV higher caught each one.
With the restore of 1 period (d6-tt at 68f8e3f against old-tt2, 9533b23, started together at 20:31): 385.5 s against
335.1 s (+15 %), of which 28.1 s were seed 303's run again 1 and 2 mV higher after stalls on iref (+7 % without
them); bands_nominal 169.6 s against 147.8 s; duty 49.05..52.33 % against 45.88..53.28 %, band_step 10.421 % against
10.425 %. The CPU rule is not met: osc is 7 to 15 % dearer than on 9533b23 under the same load.
Why osc's cpu_s grew from 80..98 s (CI on main, quiet) to 317..378 s: mostly the load. Runs o-main-tt and
o-noise-tt (/work/h/cmp, osc at tt on main and on h/noise, started together at 19:25) printed 327.9 s and 388.4 s:
the filtered bias costs 18 % under the same load, as band runs about 15 % longer (bias 136 devices where main has
122, so each Newton step costs more) and 15 s of runs again (probe 4.8 s, seed 303 10.6 s: points outside the range
their run was sized for); the other 3.3 to 4 times is the machine's load.

## div bench: trtol 14 stalled on the kit driver's first inverter (CPU cut, h/c-div)
Seen: with gear at trtol 14 (21 % fewer Newton iterations on seed 101 at tt, pout and fb edges within 1.4 ps of
trtol 7) start_s3 stalled at tt (1.173 ns, 73 ps after clk's first edge) and div_s0 at ss_cold (24.82 ns, 37 ps
after a 0.4 GHz edge), both at xdrv.xa.n_m0_d with the inverter settled (its output within 30 uV of a rail); trtol
20 stalled at ss_cold seed 606 in the 6.6 GHz lead-in. Not moved by itl4 40, vntol 3e-6 to 1e-7, abstol 1e-10 to
1e-13, gmin 1e-10, rshunt 1e12 or 1e14, chgtol 1e-17, or an INVx1 first stage (same node). The held-low corners of
the start decks at 50 or 100 ps in place of 20 ps (11 % fewer iterations) stalled at tt seed 606 and ss_cold seed
404; clk as a B-source (no breakpoints) stalled at 0.94 ns. Fix: none; trtol 7 and 20 ps corners kept. The
bench's CPU is its edges (about 38 points an edge at 0.4 GHz, 24 at the top rate, steps of 2 to 5 ps for about
100 ps after each edge while the prescaler's stages settle) over its cases.
## refmon and spur benches over their CPU budget, third pass (CPU cut to 40 %), c/spur
Seen (profile runs at tt of f05b294, build/sim/prof-*-tt, load about 7): refmon_cases 279 s on 10,261 points
(rates 3,986, fbdead 3,407, lor 2,868), a point about 30 ms (3,258 Newton steps on 944 points for the first 30 ns of
the rates run, 7 ms a step, 86 % of it device loads: 485 transistors in refmon, about 100 in drivers and loads); refmon
(timer) 96 s on 3,282 points, half of each seed's in the first nanosecond; spur 302 s, of which ring runs 163 s
(about 11 ms a point, 1,300 points a 3-point run), lock runs 126 s (12 ms a point, 150 points a period) and bias
sweeps 13 s. No cut that keeps every check reaches the target (cases about 110 s, spur about 150 s a corner).
Tried and not kept:
- rates run, chgtol 1e-16 (for 5e-17) from the 2.02 x rate on: stalled at tt at 81.1 ns, inside the 4.47 x rate
  (trouble node xdref.xa.n_m0_d, the reference driver's, as in every stall seen here).
- lor run: the stall at hot corners is fbdead's count clearing in the stop (notes above); trtol 7 in the quiet part of
  the stop and method gear both stalled at the same 80.10 ns at ss_hot (the lor deck alone to 90 ns).
- every cases run with rst_n released at 0.5 ns (before the reference's first edge, as the timer's) to save the two
  periods of reset: rstb_a rose 25 ps after rst_n with no reference edge (its synchroniser needs edges while rst_n
  is low), row reset_on_ref missed at tt (run shiftfail-tt of eeef5a6). Undone in c7d2fc3.
- spur, the nominal's and the re-centred seeds' Kvco runs sized for 0.9..1.12 of their guess (for 0.75..1.3): nominal
  Kvco 9.84 -> 9.67 GHz/V and v6 +0.8 mV at tt (run spur1-tt): a point's rate moves about 0.1 % with its run's
  sizing, and the 3-point slope over 15 mV magnifies it. The first lock run without its settling period: its zero
  charge moved 0.3 ps (tt, nominal), which moved the second run's offsets (-3.4/-1.1 for -4.0/0.0 ps) and nominal V1
  9.55 -> 8.64 uV. Both undone.
- the timer's rst_n released at 0.25 ns inside the power-on: the same 404 points as at 0.5 ns.
- the lor run's return 2 periods shorter (stuck high at R + 5) and trtol 7 in its stop once lor had risen again
  (2,713 points for 2,868 at tt): it stalled at ss_cold at 234.4 ns, at lor's rise with the reference stuck high
  (trtol 1 there as before), and reran whole (lor 151..159 s, runs cases1-ss_cold of d89e891 and cases3-ss_cold of
  c7d2fc3). Undone in 46e36b6: the lor run is the one before, with its own 1 ns power-on, and stalls at ss_hot and
  ff_hot alone, as before.
Kept (figures and runs in the report of this branch): the timer's power-on tolerances until 0.45 ns (its release at
trtol 7; no stall at any corner, lor's time equal to 1e-5 period), and the rates and fbdead runs' too; the fbdead
run ends 10 periods after stop B (fb's return and a clr after it repeated stop A's) and its clr comes 1.25 periods
after fb's return; the rates run at 3 periods a rate (125 MHz 4) with a trip from 2 steps after a rate's first read
(rates_figures; the reads by rate at every corner: 2 0 0 | 0 0 1 0 | 1 0 0 | 0 0 0 | 0 0 0); spur's second lock run
with a 1-period first window (its first period after the settling one reads within 0.3 % of the next).
After (load 6 to 10 of 8 cores; every row's status and every refmon figure equal to 923e4bb's at every corner):
refmon_cases 222 / 245 / 257 / 272 / 319 s at tt / ss_cold / ss_hot / ff_cold / ff_hot (runs cases4-C of 46e36b6;
tt 8,929 points for 10,261, ss_hot and ff_hot with the lor run's paced rerun as before), refmon 83 / 81 / 65 / 75 /
68 s (timer2-C of 9d0ed5f, 2,532..3,250 points over 8 seeds, tt 2,894 for 3,282), spur 289 / 334 / 243 / 349 /
324 s (spur2-C of 9d0ed5f; lock runs 106 s at tt for 126). Side by side with the profile runs of f05b294 at tt:
cases 279 -> 222 s, refmon 96 -> 83 s, spur 302 -> 289 s. Still over the targets by about 2 times.
## osc: band runs stalled on a rail flag's edge and on osc's edges (CPU cut, branch c/osc)
Seen (bench osc, tt and ss_cold, while cutting its CPU): "Timestep too small ... node iref" 24 to 34 ps after a
vctrl step while the ring was pinned (tt band 0, 0.163 -> 0.35 V; ss_cold band 0, 0.1535 -> 0.3325 V), and in runs
of band 0 alone at the range's low edge at steps of 20 to 27 ps (8 of 10 such runs at tt, 24 steps a period).
Cause: at the first, vlo falls as vctrl crosses its trip (0.71 -> 0.28 V in one step; ngspice names iref, the big
capacitance on the flag's mirror line); at the second, the buffer's edge taken in one coarse step. Fix: bench osc's
own sweep runs each point in its own deck (no vctrl step in a run) with steps of at most 15 ps, and a point that
still stops runs again alone, not its whole band run. Not kept: xmu 0.45 (ran through, f +0.5 to +1.3 %); itl4 40,
abstol 1e-10, trtol 1 and chgtol 1e-13 (stalled all the same, elsewhere); gmin 1e-11 (ran through, but it is a leak).
Also seen: plain Newton steps failed before gmin stepping in the pump's deck, in the bias's sweeps (at the first
point and once more) and in the flags' sweep; noopiter there: pump 1169 -> 770 iterations, seed 101's sweep 1843 ->
1041, edges within 2 uV and vbn, vbp within 12 nV (tt). A .nodeset of another band's operating point at the same
vctrl and seed, the band's own nodes set by its bits, finds a point in about 20 iterations where gmin stepping took
600; from another vctrl, or from nominal devices for a seed (even with the seed's own bias nodes), plain Newton
failed. PWL sources' corners cost about three steps each (22 % of a point's time points); behavioural sources of
time set none. A hold of 0.35 and a release of 0.5 periods moved duty by up to 0.4 points: not kept.
The clamp point (band 15 at vdd) read 10.880 GHz at tt as the last point of band 15's run, straight after a step
from the range's high edge; as a first point, settled, it reads 10.751 GHz over 10 periods (32 steps) and 10.730
GHz in the sweep: f_clamp_ghz moves -1.4 % with the cut.
At 15 ps osc's edges still stalled at the ff corners (ff_cold: bands 2 and 3 and six seeds' band 0 at the range's
low edge, each caught by its run again 1 mV higher at 11.5 ps, about 40 s; ff_hot one point). Fix: the longest step
shrinks with the square of the corner's rate over the plan's (ff_cold 12.0 ps: those decks ran through; one point
still ran again at ff_cold in h-ff_cold).
CPU after the cut (runs build/sim/h-CORNER at 4cd8084, machine loaded by other benches, load 3 to 7): tt 237.6,
ss_cold 232.6, ss_hot 202.4, ff_cold 249.6, ff_hot 246.9 s (CI's run of 923e4bb: 450.1, 614.2, 356.5, 482.3, 448.1 s).
The old code (f05b294) run beside the new under the same load: tt 400.5 against 253.6 s (ad956a1) and 413.8 against
237.2 s (468be18); ff_cold 438.4 against 299.9 s (32a2511, with the eight runs again above). Open: the seeds' 16
operating points take gmin stepping (about 600 iterations each, a third of the seeds' CPU), and osc stays at about
55 to 60 % of its old CPU under the same load, not 40 %.
## model bench's CPU cut (h/c-model): three tries that moved figures
Seen (runs build/sim/v1-tt, v2-tt, cut-ss_cold, fin-ss_cold of the first try, h/c-model, 2026-12-22), against CI's
run of 923e4bb:
- A survey sized from the bands already measured (geometric between them) moved each band's f at vmid by up to
  0.1 %, the pairs' centres by 1 to 2 mV and Kvco by up to 1 %; the nominal fc at N = 13 and 14 came within 0.01
  MHz (14.98, 14.97), so bw_max was taken at N = 13: 20.15 MHz against 20.39 (v1-tt). Fix: each band's run sized as
  the survey of all sixteen sized it (the plan scaled to band 8's rate); its figures then read as before.
- A seed's points each sized for the nominal rate there moved seed 505's Kvco at N = 14 by 1.8 % (bw_max 20.02
  against 20.39 MHz, v2-tt): before, one end of that pair was read again at a coarser step (out of its range), and
  a 0.1 % step difference between a chord's ends moves its slope over 80 mV by about 1 %. Fix: a seed's runs sized
  as before.
- Pair runs without vmid (the scale it gave was 1 within 0.08 %) and all bands in one run: at ss_cold the merged
  run stopped early on one band and all eight ran again 1 and 2 mV higher (220 s); per band, the pair points still
  read up to 0.05 % off (a band's upper point came after a step of 80 mV, not of 20 mV: band 12 at 0.3516 V,
  5.7592 against 5.7623 GHz), and relock_step read 1.016 us (limit 1.0; 0.808 before), its worst ratio step now
  22 to 23 in band 12. Fix: the nominal pair runs take vmid again, one run a band; relock_step 0.807994 us as before
  (fin-ss_cold).
- The pump decks from spice3 gmin and source stepping (300 Newton steps at tt where ngspice's dynamic gmin
  stepping takes 850) found no operating point at ss_cold, nominal or any seed; dropped.
- The ring's kick run at 35 points a cycle stopped ("Timestep too small") on a kick at tt; 45 ran through, but
  moved gamma_rms by 5.3 % (jitter_ps by 0.2 %) against 70, for about 30 s of CPU at tt only. Fix: back at 70
  points a cycle, the resolution of the datasheet's ISF table and phase-noise plot.
## loop bench: the ten cycles alone are over 420 s of CPU a corner (open)
Seen: CI's run of 923e4bb took 906..1247 s a corner against a target of about 420 s; the ten transistor cycles
alone took 568..826 s and the settling run 187..207 s. Profile at tt (run base-tt of f05b294): the cycles are 41.6
ns of the whole pll (4,096 equations) at the 5 ps maximum step, 4.4 Newton iterations a point, 87 % of the time in
the device loads; the settling run is about 200 points a reference period, 120 of them on the edges of ref, fb, up
and dn, at 3.9 iterations a point. The reference starts 0.8 ns in, so the cycles have no settling to cut.
Tried and dropped (first 6 ns of the cycles, first 10..30 ns of the settling run, at tt): the cycles at 8 and 10 ps
(stalled on fb at 0.03 to 2.2 ns, 7.2 iterations a point at 8 ps), gear (4 % more iterations), reltol 2e-3,
abstol 1e-9 and vntol 1e-5 (iterations within 4 %); the whole settling run at 100 ps (19 % fewer points, no less
CPU, settling_osc_edge_ps 0.35 to 1.06 ps and lock_us 0.109 to 0.113 us), and with chgtol 3e-15 (stalled at 1.3
ns); KLU in the tune, whose operating point then printed "singular matrix" at tt and ff_cold, which fails the run.
The band fit's four points in one osc run moved the fitted curve by up to 0.12 % (tt), and at ss_cold the settling
run then locked three reference edges later (lock_us 0.061 to 0.073 us) with its static error 0.8 ps smaller.
At tt the tune then stalled at 5 ps (2 ns in, node xv0.x1.sn), and the ring run and cycles went to 4 ps (cycles 694
s where 5 ps took 579 s in CI's run); a tune or ring run that stalls now runs again at its step 1 mV higher.
Open: at about 12 s of CPU a simulated ns (tt), the ten cycles that the specification names cannot come under 420 s.
Done (b753b86's bench; runs cut3-tt, cut3-ss_cold, cut3-ss_hot, cut3-ff_hot and cut2-ff_cold, whose code differs
only in the retry that did not act there): cpu_s 916, 900, 889, 1323 and 1062 s (CI's 956, 934, 906, 1247, 997 s)
on a machine at a load of 5 to 8; side by side at ff_hot, f05b294's bench 1168 s (old-ff_hot) and this one 1055 s
(pair-ff_hot). Every row of the bench kept its status at every corner.
## loop bench: the start's operating point failed on a singular matrix at ff_cold (CI's script on b85743e)
Seen: bench loop at ff_cold exited with "ngspice start: singular matrix" before the transistor cycles; the row
items lock, lock_stays, model_settle, model_peak, loop_count and loop_sign had no ff_cold value, and signoff's spec
check ended in error. The start deck (pfd, cp, lpf and bias with vctrl held at v6) had converged: ngspice printed
the warning on node xbias.nlk#t in dynamic gmin stepping's first step, then "Dynamic gmin stepping completed" and
every node. The band fit's one-run points (c/loop) moved ff_cold's v6 from 0.3436 to 0.3475 V, where the first
step meets it; the bench runner reads any "singular matrix" as a failure.
Fix (bd3132a): the start stands when every error in its log is a singular matrix followed by a completed gmin or
source stepping (loop.converged_through_singular, tests/test_loop.py with tests/cases/loop_start_singular.txt,
trimmed from that run's log); a failed stepping or any other error still fails the bench.
## CI's CPU, the cut of 2026-12-22 (row bench_budgets)
Tried: five cuts a bench (branches c/osc, c/div, c/model, c/loop, c/spur), each in simulated time, points and
reruns, none in what a row is judged over; targets of about 40 % of each bench's CPU in CI's run of 923e4bb.
Figures by bench (CI's script on b85743e, 8 cores, cpu_s a corner, against 923e4bb's): osc 184..212 s (357..614),
div 537..657 (729..903), model 349..506 (538..690), loop 873..1,049 (906..1,247), spur 233..311 (262..343),
refmon 67..88 (71..92), refmon_cases 224..290 (237..352). Only osc reached its target: its own sweep reads two
periods from either edge, one deck a point with a guessed operating point, and a stalled point reruns alone. div's
time is its clock edges (about 38 points an edge at 0.4 GHz); the loop's ten transistor cycles cost about 12 s of
CPU a simulated ns; model's ring runs are sized points that each need their settling; refmon's time points cost
about 25 ms each for its 485 devices and their drivers. Open: with the faults, CI is still over 160 CPU-minutes on
this machine; the next levers are in the circuits and the benches' shared ring runs, not in simulated time.
## loop bench: the settling run's printed times repeated at tt (another machine, 2026-12-22)
Seen: bench loop at tt failed with "ring edges: one vctrl a time point and rising times wanted" on an AMD EPYC
machine, where the Xeon of earlier runs had passed the same commit (a93a26a). The settling run's table held two
time points 0.1 fs apart at 337 ns (after a very short step), which wrdata's nine digits print as one time;
osc_edge_error refused any time that did not rise.
Fix: osc_edge_error refuses a falling time and takes a repeated one (a zero-length interval adds nothing to the
ring's phase); tests/test_loop.py has both. At tt the bench then gave the earlier figures (lock 0.109 us, settle 4.78
%, peak 2.98 %, power 1.78 mW) in 486 s of CPU (918 s in CI's run of bd3132a on the Xeon).
## CI's CPU on another machine, and refmon_cases' lor stall (row bench_budgets, review F19)
Seen: CI's script on a clean clone of 02abe68 (the benches of bd3132a, and the loop's time check above) took 159.1
CPU-minutes and 32.5 minutes on 8 cores of an AMD EPYC machine, where bd3132a's took 290 and 57 on the Xeon machine
of the earlier runs; each bench's cpu_s fell by 1.2 (refmon at tt) to 2.2 times (div at tt), and every figure was
the same. Under the 160 by less than one: no room for lockwin, postdiv and the flow.
Tried (refmon with refmon_cases at 184..214 s a corner against a 180 s share): the lor run at ss_hot and ff_hot
stalls once, at 80.11 and 72.65 ns, and reruns paced (52 and 56 s where the cold corners take 35 s, run alone).
With trtol back at 7 through the idle part of the reference's stop (TIGHT only until lor has risen again after the
first clr and from 1 ns before the reference returns) it stalled at the same moments (80.1 and 72.7 ns) at every
try: the stall is where fbdead's count clears by itself, 44 to 51 ns into the stop (b1..b4 all fell at 72.93 ns at
ff_hot), a regenerative flip in an idle stretch, not the step tolerance. Reverted; the pair stays over its share.
Then (same row): KLU in refmon_cases.sp, the deck of refmon_cases, the lor timer and the offset sweep. The kit
drivers' and loads' parasitic nets (INVx4 alone brings about 110 resistors and capacitors) make most of the matrix.
Side by side at tt on 02abe68's circuits, KLU took the same time points in every run (rates 3,156, fbdead 2,905, lor
2,868) with figures within 1e-8 of Sparse's, and 5 to 12 % less CPU (fbdead 39.9 s against 44.5 s, two pairs); the
timer 38.1 and 45.8 s at ff_hot and ff_cold (CI's 41.3 and 48.4). KLU in bench div took 48 s for the deck where
Sparse took 31 s (seed 101, tt, gear): left at Sparse. Also tried for the lor stall, at ss_hot and ff_hot: xmu 0.4
(stalled at the same moments, and at ff_hot again at 226 ns: 95 s) and a 150 ps maximum step (stalled at the same
moments, 9 % more points); neither kept.
CI's script on a clean clone of d60d6a2 (KLU in refmon's deck, nothing else changed): 150.6 CPU-minutes and 30.3
minutes on 8 cores of the AMD EPYC machine, refmon with refmon_cases 156..170 s a corner (184..214 s in 02abe68's
run), every figure as before (lor_trip_high at ss_cold 7.35142 against 7.3514 periods); the lor run still stalled
once at ss_hot and ff_hot.

## flow: the full route over the bench's 5 CPU-minutes (row flow_drc pending), w-flow
Seen: the stock flow to its final report took 443 s of CPU with two threads (utilisation 40 %, density 0.60): the
detailed router 235 s (its four iterations 58, 83, 39 and 6 s for 183, 25, 3 and 0 violations, and 37 s redoing
global routing's pin access), global routing 55 s (40 s of it pin access), and each of the other OpenROAD steps 6 to
12 s, about 6 s of it reading both corners' Liberty. Cause: the router's first two iterations cost 60 to 90 s on
ASAP7 whatever the floorplan. Attempts, each a whole run or the route step alone:
- one thread: router 230 s, the same violations;
- utilisation 60 %, density 0.75: 444 s in all, router 164 s (254, 34, 2, 0 violations);
- one site of cell padding: first iterations 81 s and 76 s (149, 30 violations);
- top routing layer M5: 72 s and 78 s (156, 18 violations);
- the router reusing global routing's pin access (-no_pin_access): 37 s less, the same violations (kept);
- the M2 power rails taken out of a copy (not a flow): first iteration 76 s, 233 violations, no change.
Fix: CI's bench stops at global routing, 199 s of CPU, with setup and hold slack from global routing's parasitics;
the full route is make flow-route: 463 s of CPU (run beside the CI bench), 0 violations, setup 110.48 ps, hold
23.91 ps.
## postdiv bench: a tour of every event at every seed is ten times its CPU share (w-postdiv)
Seen: with osc at 6 GHz a run takes about 280 time points a ns (trap at 5 ps: four PWL corners an osc cycle, each
followed by about five short steps, and 5 ps steps between), at 4.5 to 7 ms a point on the loaded machine. A tour of
the events (reset releases, the six sel changes, the gate walked over a period at each ratio at 1/8 of an osc
period) is 45 to 60 ns, so one tour for each duty and seed would take 10 to 20 times the bench's 60 s a corner.
Fix: one tour dealt over the ten runs (nominal devices at 45 and 55 %, each seed at one duty), the gate walked at
/2 and /4 at 1/4 and 1/3 of an osc period; the supply on from time 0 (its 0.1 ns ramp took about 40 points a run)
and rstb released after one osc cycle in reset. Attempts: the first deal, with /2 and /4 walked at 1/8 of an osc
period, 10,837 points, 72 s at ss_cold; the final one 10,153 points, 46 to 73 s a corner without a stall.
Stalls: trap or gear at 6 to 10 ps stalled at tt; at ff_cold trap at 5 ps stalled in six runs of ten as c2 or c4
toggled, each at the same moment with trtol 50, reltol 1e-4, vntol 1e-4, abstol 1e-10, gmin 1e-9, rshunt 1e9, xmu
0.3, chgtol 1e-15 or 1e-16 (trap), gear maxord 1 or 3, 4.5 or 5.5 ps, a 5 fF load or 0.3 fF on the driver's mid
net; every stall named xdrv.xa.n_m0_d, as bench div's did. trap at 4 ps passes four of the six, gear with chgtol
1e-16 the other two (1.6 times the points): 12,949 points and 86 s at ff_cold, over the share (row bench_budgets).
Dealing the /4 visits to the 45 % runs (the two that fell back both ran /4 at 55 %) stalled nine runs of ten at
ff_cold, three of them at 4 ps too: 14,527 points, 167 s; reverted. No option tried passes every run with fewer points
than gear at chgtol 1e-16 (trap at chgtol 3e-17 took as many).
Also: the /4 path from osc to clk_tile takes 125 ps at ss_hot, past the plan's first delay bound of 0.75 osc
periods (no whole tile period in a /4 window); the bound is now one osc period.
## lockwin: the window spread 35.8 to 55.7 ps over the corners and seeds (lock_window, lock_window_floor)
Seen: bench lockwin on the first design (each line a 1-fin inverter into a 38-fin MOS capacitor, then a 2-fin
inverter): nominal devices read in up to 41.7 ps at tt, 47.0 at ss_cold, 52.2 at ss_hot, 35.8 at ff_cold and 38.8 at
ff_hot; with the seeds, window_ps and window_min_ps 45.25 and 38.35 at tt, 51.52 and 42.37 at ss_cold, 55.70 and
46.31 at ss_hot. Cause: every part of the window slows with the devices (1.46 from ff_cold to ss_hot), and single
1-fin devices set each edge's offset. Tried (nominal devices; "ss_hot/ff_hot" is ss_hot's fb-early edge against
ff_hot's fb-late edge, the window's extremes):
1. A line alone into 0.5 fF at the five corners, slowest over fastest: the first line 1.40; a detector switching
   near the nmos threshold after the capacitor, two inverters after it, 1.47; an ideal R of 10k*kr between the
   inverter and the capacitor (R's low end is at the hot corners, where the devices are slow) 1.10 to 1.17.
2. In the block, R 10k, 22 fins, the detector and two inverters: 56.6 ps at tt, 63.3 at ss_cold; trap stalled at
   ff_cold and ff_hot. R at the nmos source, 8 fins: 48.5 at tt, 54.9 ss_cold, 56.1 ss_hot, 45.7 ff_cold, 44.3 ff_hot.
3. R after the inverter and the detector (2 pmos fins, 8 nmos fins, in instances) as the line's last stage, 12 fins:
   ss_hot/ff_hot 48.2/38.8. With 12 nmos fins: 52.2/42.5 at 10 fins, 49.3/38.9 at 7, 47.0/37.0 at 5; 16 fins 58.2/48.5.
4. Flop A's and B's input pull-down, evaluate device and foot at 2 fins: 46.1/37.3 at 7 fins, 44.5/34.7 at 5; with
   the seeds 48.34 at ss_hot and 34.62 at ff_hot, met, but gear stalled at ff_cold at every maximum step.
5. Attempt 4 with the stacks at 1 fin and a 3-fin trim: 45.2/34.8, and both rows met at every corner with the seeds.
6. A keeper on each flop's dynamic node (two pmos in series, gated by the flop's output and its input latch), so
   that a node left between the rails settles at once: the window 5 ps wider (45.5 ps at ss_cold, fb late) and ngspice
   still stalled at ss_cold. Not kept.
Fix: attempt 5 (the datasheet's lockwin table). The detector's nmos in four instances and its pmos in two average
their offsets; over the seeds an edge moves from its nominal place by -2.5 to +2.3 ps at ss_hot.

## lockwin bench: ngspice stalled where a flop settles slowly
Seen: in trap at trtol 7, "Timestep too small" (reported at the ref driver's inner node, xdref.xa.n_m0_d) 50 to 90
ps after reference edges at ff_cold and ff_hot, and at ss_hot 1.5 ns after an edge (first design, seed 202), at every
maximum step down to 50 ps at the ff corners. Cause: at an error near a window edge, fb pulls xa low while ya is
being discharged: ya is left at 0.32 V and qa_n at 0.34 V, and nothing restores them, so they drift for 1 to 2 ns
before ref falls and flop C takes the verdict. Other dynamic nodes are kicked 50 mV past the rails by the clock
edges. Fix: gear, chgtol 5e-17 after power-on (an ff_hot coarse run: 2,750 points and 5.8 s where trap stalled;
trap at a 100 ps maximum step took 8.3 s; gear at chgtol 1e-16 stalled); fine sweeps at
100 ps, then 50 ps; a run that still stalls runs again with 10 ps steps from 0.3 ns before the stall to 0.5 ns
after it (one such rerun served each of the three stalls at ss_cold), and at trtol 1 through every edge last. With
the flop stacks at 2 fins gear stalled at ff_cold at any maximum step. Open: flops A and B do not regenerate, so
close to an edge the verdict rests on that drift; the bench found a clean inwin at every point it read.

## lockwin bench's CPU (nominal devices and 8 seeds a corner, 60 s share)
Tried: the first bench (a coarse sweep of 12 errors a sign and a fine one at 1 ps, two warm cycles, the kit drive on
ref and rstb, kit inverters for ref's and fb's other gates) took 93.5 s at tt on the first design. Cut: rstb through
one INVx1, the other gates as their capacitance (16 and 18 fins at 0.04 fF), no warm cycle (nominal edges within
0.12 ps of a run with one), each seed's first sweep about nominal devices' edges (4 errors a sign, 3 ps apart, the
coarse sweep where an edge lies outside them), then 2 fine errors a sign: 12 reference cycles a seed, 18 for
nominal devices. That is about 160 time points a cycle at 2.5 to 3 ms a point. A stall costs a paced rerun of its
run. Also tried: ref through an INVx1 and an INVx2 in place of the kit drive (more points in gear), trtol 12 in gear
(no gain at tt, edges moved by up to 0.6 ps). The figures by corner are in the datasheet's lockwin table: 46 to 48 s a
corner with each corner run alone, 65 to 70 s with the machine loaded (two of these runs and other benches at once).
## lockwin: the window past 50 ps at SS, 110 C with the resistors at their high end (crossings), w-lwmend
Seen: `signoff sim signoff/pll.toml lockwin --corner ss_hot --at kr=1.2` read lock_window 52.03 ps (window_min 45.57),
and at ff_cold with kr 0.8 the floor was 30.125 ps (window_ps 32.97). With nominal devices the window ran from 31.27
ps (ff_cold, kr 0.8, out of lock) to 47.71 ps (ss_hot, kr 1.2, in lock), 1.53 to 1, where the limits less the seeds'
spread (+4.3 ps over the nominal edge at ss_hot kr 1.2, -1.2 ps at ff_cold kr 0.8) leave about 1.46. Cause: the
corners pair the resistor's low end with the hot corners, where the devices are slow, and the pairing hid most of
the devices' spread. At one kr the window is 1.3 to 1.45 times longer at ss_hot than at ff_cold, hot is 4.7 to 7.4
ps slower than cold at either process, and the flops' own part (the window less the line's delay: 5 ps at ff_cold
kr 0.8, 9.4 ps at ss_hot kr 1.2) grows with the devices too. Each variant below was first screened with nominal
devices through the bench's own sweep at the extreme cases (largest error read in over smallest read out), then the
chosen one was run by the bench at every case (window_ps/window_min_ps, worst seed).
1. Design 1, a larger share from the resistor. Screened: 5k with an 8-fin capacitor 1.62, 20k with 1 fin 1.45,
   the detector's nmos at 2 or 5 fins an instance 1.62 and 1.52, the line's inverter nmos at 2 fins 1.42 to 1.44
   (17 to 20k), at 3 fins 1.40 to 1.45, at 4 fins 1.41 to 1.44; with the detector's nmos at 4 or 5 fins (11 to
   15k) 1.41 to 1.48. Run: 2 fins, 1-fin capacitor, 17.5k for ref and
   16.5k for fb (fb early's edge was up to 2 ps wider than fb late's). tt 38.95/35.31, ss_cold 44.31/40.13, ss_hot
   41.82/37.55, ff_cold 42.99/38.84, ff_hot 37.34/32.67, ss_hot kr 1.2 48.30/43.82, ff_hot kr 1.2 47.97/41.07,
   ss_cold kr 0.8 36.32/33.22, ff_cold kr 0.8 33.11/29.85 (floor missed), ss_cold kc 0.8 44.31/40.13, ff_hot kc 1.2
   37.34/32.67, ff_hot 0.665 V 38.23/33.32. Not kept: the floor missed by 0.15 ps, and a window long enough to clear
   it leaves under 1 ps at ss_hot kr 1.2. The resistor is now most of the window (25 ps per unit of kr at ff_hot),
   so its 20 % spread sets the rest.
2. Design 2, design 1 with a 1-fin nmos across each resistor, its gate at a fixed share of vdd from a divider of two
   ideal resistors (a ratio, so kr cancels). Near threshold its current rises with temperature while the other
   devices slow down (1 fin, 0.26 V on the gate, drain at vdd: 0.37 uA at ss_cold, 1.5 at ss_hot, 0.98 at ff_cold,
   3.1 at ff_hot), so it shortens the hot corners' window. Screened: gate at 0.37 vdd 1.38, 0.43 vdd 1.36 to 1.37,
   0.45 vdd 1.38, 0.48 vdd 1.37, 0.33 vdd with 2 fins 1.40. Run: 0.43 vdd (114k over 86k, 3.5 uA), 19k for ref and
   18.1k for fb. tt 39.86/36.85, ss_cold 44.59/39.19, ss_hot 41.58/36.37, ff_cold 43.44/40.41, ff_hot 36.65/34.38,
   ss_hot kr 1.2 48.88/43.30, ff_hot kr 1.2 45.14/41.41, ss_cold kr 0.8 37.31/32.12, ff_cold kr 0.8 33.90/31.62,
   ss_cold kc 0.8 44.59/39.19, ff_hot kc 1.2 36.65/34.38, ff_hot 0.665 V 37.65/35.14, and tt at -40 C 38.15/35.17
   and at 110 C 41.91/38.67. Every case met.
Fix: design 2 (the datasheet's lockwin table). The margins are 1.1 ps under 50 at ss_hot kr 1.2 and 1.6 ps over 30
at ff_cold kr 0.8. CPU: 55.3 to 67.6 s a case, twelve cases at once on a machine at load 16 to 24, where the first
design took 58.6 s (ff_cold kr 0.8) and 86.5 s (ss_hot kr 1.2) in the same hour; the bench prints no time-point
count. Its stall handling served at seven of the twelve cases (a fine sweep stalled at 100 ps and ran at 50 ps,
and at ss_hot kr 1.2 one paced rerun). Left: kc has nothing to act on in this block, and the seeds still add up to
2.5 ps over the nominal edge (ss_hot kr 1.2, at fb early).

## model and loop benches over their CPU shares, second pass (row bench_budgets), w-budget
Seen (runs build/sim/*-base of ede067f on the AMD EPYC machine, load 2 to 10): model 388 s at tt (pair runs 111, the
seeds' ring runs 104 with their pump decks 24 and bias sweeps 7, the kick run 56, the survey 40, the pump decks 27,
pfd 6) and 405 s at ff_cold (pairs 111, seeds 176, survey 59, pump decks 47); loop 647 s at tt (cycles 350,
settling 173, tune 37, band search 37, ring run 23, pulses 13), 691 and 662 s at ss_cold and ss_hot (cycles 392 and
383), 1,062 s at ff_cold (cycles 732 at 2.8 ps) and 848 s at ff_hot (cycles 536 at 4 ps). Each run gives a figure
of its own; the CPU is time points of devices (about 7 ms a point for bias and ring, 9 ms for the settling run, 42
ms for the whole loop at tt). The only run that gave nothing was tt's first tune, which stalled at 5 ps 2.05 ns in.
Tried and not kept:
- KLU in the settling deck (tt): 19,534 points for 19,562 and 153 s for 149 s side by side, and its operating point
  printed singular-matrix warnings on two xbias nodes, which fail the run.
- The pump decks' operating point, 12 of the nominal pump deck's 16.5 s at tt (852 Newton iterations of dynamic gmin
  stepping) and 2.5 of a seed's 5.4 s: noopiter took 751 iterations and no less CPU side by side (22.8 against 21.9
  s), and moved the currents by up to 3.9 nA (9.4310 against 9.4271 uA); KLU took 383 iterations with
  singular-matrix warnings; with gminfactor 30 and 100 it took 863 and 839. Another path to the operating point
  moves the pump's currents by 0.04 %, so none serves.
- Bench loop at ff_cold with the cycles' steps 4, 3.2 and 2.8 ps (for 2.8 and 2.4): the tune stalled at 4 and at
  3.2 ps at every shift (0.56 to 1.71 ns in, nodes xv0.x1.sn, xv0.x1.sm and xv0.b0n), as on 8357930's circuits.
Read from these runs and not tried: the cycles' stop at rph 10.15 (for 10.2) saves 0.2 ns of 41.6 and leaves about
0.06 ns after the last read; the settling run's 30 edges after the step cut to 25 would end 8 ns after ss_hot's
settling (92.1 ns).
Fix: tt's tune starts 1 mV higher (all 38 figures as before at tt). Open: no run is left in either bench that the
figures do not need. The ten transistor cycles (54 to 69 % of loop) and the seeds' and pair runs (63 to 71 % of
model) are the levers, and each cut in their points tried so far moved a figure (above and in the first pass).
## div bench: the cut to 200 s a corner stops at the kit driver's stall (row bench_budgets)
Seen: bench div took 304..366 s a corner in CI's script on d60d6a2; the budget wants about 200. Where it goes (tt,
trtol 7, 41,001 points): the seed decks 83 % (of their points the 0.4 GHz periods 40 %, the top rate 38 %, reset and
lead-in at 6.6 GHz 20 %), the nine start decks 17 % (300 of each one's 760 points before clk starts). An edge costs
about 24 points at the top rate and 45 at 0.4 GHz; device loads are 88 % of ngspice's time, at 3.6 Newton
iterations a step with a fifth of the steps rejected by the truncation test. The plan repeats nothing: each
top-rate setting and each seed's 0.4 GHz period runs once. So only the step tolerance is left, and every looser one
stalls on the clk driver's first inverter, xdrv.xa.n_m0_d, as its output settles through the rail.
Fix (b2caed7): gear at trtol 10 first, then trtol 7, then trap at trtol 2: points -11.5 % at tt, -10.4 % at
ff_cold and -8.0 % at ss_hot, every figure unchanged at all five corners, fb's edges after the release within 1.4
ps of trtol 7's (seed 101's first 5 ns at tt: 1.6 ps from a trtol 2, chgtol 3e-17 run, where trtol 7 is 1.2 ps).
div_s2 at ss_hot stalls at 27.7 ns with trtol 10 and reruns at 7 (2,470 points lost: ss_hot gains 1.4 % in all);
no other deck stalls at the five corners. Side by side at ff_cold, seed 606's deck took 84.1 s against 93.1 s. The start decks' edges before the release differ by up to tens of ps, and a start deck may then
give one fb rise more or less (start_s6): the power-up state that clk held low leaves; heal_false stays 0.
Tried (seed 101's first 5 ns at tt against trtol 7's 9,148 iterations, unless said):
- trtol 14 (the same as reltol 2e-3): 7,267 iterations, fb 1.1 ps off; the whole bench stalled in 4 of 34 decks at
  tt and ff_cold (div_s5, start_s3; div_s2, div_s4) and cost more CPU than trtol 7 with the reruns. trtol 28:
  stalled at 4.34 ns, 49 ps after a 0.4 GHz edge, the driver's first output at -4.5 mV, then 26 uV.
- trap at trtol 7: 6,723 (fb within 0.5 ps); the whole bench stalled in 8 of 34 decks.
- chgtol 3e-16: 6,577, fb 2.4 ps off; 1e-15 stalled at 0.25 ns. 5e-17: 10,939.
- clk from a B-source (pwl, or tanh edges: no breakpoints), gear, trap or gear at maxord 1: stalled at 0.41 ns,
  as the input began to fall; with a breakpoint 8 or 15 ps before each edge, 8,572 (-5 %) and edges 1 ps off.
- against the stall (trtol 28, chgtol 1e-15): 100 ohm, 1k or 5k between the source and the driver (the trouble
  moved to clkin), 0.02 fF on the first stage's drains, a kit INVx1 before the driver or two plain devices in place
  of its first stage (the trouble moved to that stage's output), itl4 50 or 100, gmin 1e-9, vntol 1e-4, rshunt
  1e9: all stalled.
- no guard corner and a 1 ns longest step (whole seed-101 deck): 14,307 to 13,994 iterations, edges within 0.09
  ps; not taken for 2 % (the guard is the 0.4 GHz stall fix).
- vntol 1e-5 or 1e-4, abstol 1e-10, itl4 30, maxord 3 (ngspice raises gear's order to 2 only): within 3 %.
- clk straight from the source, no driver: 7,984 (-13 %), clk 10 ps early; no loads on fb and heal: 9,130.
Open: the bench at about 300 s a corner in CI's terms; the 200 s needs a step tolerance that the driver's first
stage does not stall on.
## flow bench's CPU: an OpenROAD process a stage, each reading the Liberty (w-bflow)
Seen: bench flow took 231 s of CPU alone, and 201.5 and 204 s side by side later. The flow's logs (user+sys, run
alone): yosys 2.9 + 8.5 s, 1_synth 7.5, floorplan's four steps 11.7, 9.7, 7.2 and 7.9, placement's five 11.5,
10.1, 17.3, 11.4 and 13.7, CTS 22.0, global routing 67.7 (pin access 52 of it, DRT-0267), and about 22 s in make's
reparses, noop.tcl and the elapsed-time script between steps. Each OpenROAD step spends 7 to 9 s reading both
corners' Liberty (read alone: 9.3 to 9.9 s, 7.5 to 8.0 s uncompressed); macro placement, tap cells and the PDN do
little else. The bench's own STA (slack.tcl) is 0.6 s. Tried, side by side, each checked by the sha1 of every
stage's database against the stock flow's:
- NUM_CORES 1 against 2: 220 against 228 s in the stock flow, 91.8 and 101.2 against 94.6 and 91.3 s in the
  sessions below; pin access 44 to 57 s of CPU either way. The same databases. Kept at 2 (pin access's wall 36 to
  44 s against 62 to 65 s).
- the Liberty uncompressed (copies of the same files), with NUM_CORES 1: 211 against 220 s, the same databases.
  Not kept: two reads are left after the sessions.
- global routing without pin_access (stubbed in a PRE_GLOBAL_ROUTE_TCL): the step 18 s, but setup 87.92 / 301.71
  ps and hold 52.34 / 22.62 ps at slow / fast: global routing uses the access points. Not kept.
- every stage from 1_synth to 5_1_grt in one session: 112.8 s, but 3_3_place_gp's database differs and setup
  107.09 / 312.71, hold 53.23 / 24.13 ps. Sessions give the stock databases from 1_synth through 2_1_floorplan,
  and from 2_2 (a fresh start from floorplan's database) through 5_1_grt; one carrying floorplan's state in memory
  (its repair_timing ran there) moves global placement's first timing-driven repair (+0.6 % area against +0.8 %).
- the stages before global routing without report_metrics (SKIP_REPORT_METRICS, their reports unread): 97.6
  against 109.0 s in the sessions (floorplan 1.4 to 0.5, placement 12.1 to 8.4, CTS 11.6 to 10.1 s), the same
  databases. Kept.
Fix: flow/run.sh to global routing: yosys by make, then the stock stage scripts in two OpenROAD sessions
(flow/stages.tcl), 1_synth and 2_1_floorplan, then 2_2_floorplan_macro to 5_1_grt, the stages before global routing
without reports. Every database as the stock flow's; setup 89.21 / 302.06 ps, hold 52.74 / 22.45 ps, power, cells
and area unchanged. Side by side: 98.0 and 82.8 s against 204 and 201.5 s for the stock flow, with signoff sim
beside them at 94.6 s; the committed scripts 89.4 s, and 103.1 s in signoff sim, against 196.8 s. What is left (one
profiled run): the Liberty 7 to 10 s a session (in 1_synth's and 2_2's figures), yosys 6 to 8 s, floorplan 0.5,
placement 6 to 8, CTS 7 to 11 (clock_tree_synthesis 10), global routing 52 to 60 (pin access 45, repair_design and
repair_timing 2.6, check_antennas 1.3, slack.tcl 0.6). The full route (make flow-route) keeps the stock flow.
## postdiv bench's CPU: ff_cold's stalls, and where the time points go (row bench_budgets), w-bpostdiv
Seen (signoff sim one corner at a time, 43fb058's bench beside the new one, Newton iterations from `rusage totiter`
in copies of both): 10,153 time points at tt, ss_cold, ss_hot and ff_hot (36,543 to 37,533 iterations); at ff_cold
12,949 in the runs and 4,985 more in eight stalled attempts (six runs, nominal_55 and seed404 twice), 79,473
iterations of which 29,724 in the stalled attempts. Cause of the points: at trap's 5 ps the truncation test never
cuts a step (trtol 14 took the same 3,169 points in seed303 at tt), so a run's points are the step cap and the osc
source's corners: after each corner ngspice steps a tenth of the step and doubles (0.5, 1, 2, 4 ps), nine points an
edge, 18 of the 46 or so in each osc cycle. Cause of the stalls: at ff_cold trap at 5 ps stalls as c2 or c4 toggles
(five of the six runs that visit /2 or /4, 32 to 57 ps after osc's rising edge, again each /4 period once passed),
always naming xdrv.xa.n_m0_d; seed707 stalls at its reset at /1. About 100 Newton iterations go into each rejected
step of a stall, whatever itl4 (2 to 40). The figure moves with the step grid: seed606 at tt 44.02 % at 5 ps, 43.76
at 4 ps, 43.91 at 1 ps (trap and gear at chgtol 1e-17 within 0.002); at ff_cold 44.07, 44.38 and 44.23. So the reset
runs at /1, which give each corner's figure, keep trap at 5 ps. Tried (seed303 at tt unless said):
- Longer steps: trap at 6 ps stalled at 1.29 ns; trap at 8 ps ran (2,494 points) but stalled seed101 and seed404 at
  tt (0.76 and 0.15 ns); trap at 10 ps stalled seeds 101, 303 and 404, gear at 8 and 10 ps every one of seeds 101
  to 404 but seed303 at 8 ps (2,502 points); gear chgtol 1e-16 at 10 ps 4,144 points, and at 10 ps with trtol 30 or
  100, or chgtol 3e-16, it stalled, as trap at chgtol 1e-16 and trtol 30.
- Gear at 5 ps: 3,179 points; at ff_cold it stalled three of four runs (nominal_55 at the same 3.941 ns as trap).
- KLU: the same points, 18,873 iterations against 11,562 and 37 s against 24 s side by side; at ff_cold it stalled
  at the same moment.
- ngspice's resume after "Timestep too small" starts the run again from time 0 ("Note: run starting"), so a stall
  cannot be continued with other options. Trap at 5 ps with gear chgtol 1e-16 only from 0.1 ns before each stall
  to 0.2 ns after it (stop, option, resume): nominal_55 and seed404 stalled again one /4 period later each time,
  four attempts, more points than the ladder.
- At ff_cold (the six runs that visit /2 or /4 and seed707): trap at 4.5 ps stalled three of seven (nominal_55,
  seed202, seed404), 4 ps three (the same), 3.5 ps one of six (seed404), 3 ps none of seven; xmu 0.1 to 0.45 ran
  seed707 (its pulse 44.59 to 45.21 % for 44.96) but stalled seed101 except at 0.35; gear chgtol 3e-16 stalled three
  of six, 1e-15 five of five; at seed707's stall abstol 1e-14, vntol 1e-8, pivrel 1e-2, pivtol 1e-20 and gmin 1e-15
  stalled at the same moment; reltol 1e-5 ran seed707 in 391 points for 213.
  seed707's stall went away with the postdiv fed from an ideal copy of osc (the driver on its wire load alone) and
  with 50 ohm between driver and block, not with 1 or 10 ohm.
- osc's first edge at 30 or 20 ps for 50: 4 and 6 points a run fewer; at 20 ps the reset runs lost their first two
  pulses and seed606 stalled at ff_cold. Not kept.
- Newton's tolerances: reltol 2e-3, vntol 1e-5 and abstol 1e-11 took 3.6 to 4.3 % fewer iterations for the same
  points (nominal_55 and seed303 at tt), pulses within 0.003 points, no new stall at ff_cold; reltol 3e-3 5 %.
Fix: .tran's step at osc's first corner (ngspice broke at the 1 ps step: 7 points a run); Newton's tolerances as
above; the ladder trap 5, 4, 3 ps, then gear; at ff_cold the runs that visit /2 or /4 start at 3 ps (nominal_45
2,071 points, nominal_55 2,403, seed101 1,889, seed202 1,110, seed303 4,670, seed404 1,445). Side by side: tt 10,066
points, 35,673 iterations (-4.5 %); ss_cold 10,066, 35,572 (-5.2 %); ss_hot 10,066, 34,873 (-4.6 %); ff_hot 10,066,
34,990 (-6.2 %); ff_cold 14,442 and 64 in one stalled attempt (seed707), 48,354 iterations (-39 %), 53.9 s of CPU
against 89.4 s. Figures: tt 44.015, ss_cold 43.151 (43.150), ss_hot 42.774, ff_cold 44.072, ff_hot 44.162 %; every
run's pulse within 0.02 points except at ff_cold, where the runs at 3 ps moved by up to 0.12 (nominal_45 45.14 for
45.05, nominal_55 44.54 for 44.61, seed202 49.00 for 49.12). With fault_gate_sync_removed: tt 5.50 % (5.49),
11,096 points with a stalled attempt of seed101 (11,197), 40,470 iterations (42,411); ff_cold 8.58 % (8.83), 14,506
points (16,987), 48,236 iterations (75,158). Open: at tt, ss and ff_hot the points are the 5 ps cap and osc's corners;
a longer step needs the stall on the kit driver's node gone (benches div and lockwin meet it too).
## lockwin bench: its CPU cut stops at the verdicts near the window's edges (row bench_budgets), w-blockwin
Seen (runs of 43fb058 with the runs' time points counted, five corners at once beside other work): 28,003 time
points and 92,993 Newton iterations at tt, 29,199 at ss_cold, 28,310 at ss_hot, 30,359 at ff_cold, 30,260 at ff_hot,
stalls in the first sweeps' slow settling (ss_cold seed 808, ss_hot seed 505, ff_hot seeds 505 and 707) and one fine
sweep at 100 ps (ff_hot seed 404). A cycle costs about 155 points at 400 ps and 190 at 100 ps, the lead-in to the
first edge about 240 of a first sweep's 1,751 (tt, seed 101: vdd's ramp 130, rstb's release 45), and a stall about
950 (the run to the stall and the paced run's extra). Tried, figures against 40.65/36.44 (tt), 46.01/39.46
(ss_cold), 48.44/42.11 (ss_hot), 38.96/34.82 (ff_cold), 37.75/34.77 (ff_hot); "runner" is a script of mine that
ran the bench's sweeps outside signoff, with its own .spiceinit (from the same decks it moved the figures by up to
0.0013 ps and changed which runs stalled):
- A looser LOOSE first: trtol 10 (runner: tt 26,201 points, 39.88/36.79; ff_hot 37.63/34.68), chgtol 1e-16
  (runner: tt 40.67/36.98) and trtol 8 at all five (40.04/36.52, 46.23/40.30, 49.42/42.53, 38.13/35.13,
  37.80/34.85, 3 to 9 % fewer points) read points near the edges the other way, without a stall. At ff_hot seed
  505's +37.2 ps (a flop left between the rails) runner runs at TIGHT throughout with 10 and 20 ps steps read in, as
  the bench does; LOOSE at 10 ps read out.
- The first sweeps' step cap at 800 ps (runner, tt seed 101): 1 % fewer points, errors up to 0.07 ps off. Fine
  sweeps at 400 ps first, then 100 and 50 (with the lead-in below): tt 3.5 % fewer points and 40.73/36.31, ss_hot
  4.1 % and 48.44/42.11, ff_hot five stalls and no gain.
- Sparse for KLU (with the lead-in below): the same points within 4 and the same figures, 45.5 against 46.0 s side
  by side at tt. itl4 30 (runner): no change at all, the stalls at the same moments.
- The lead-in at LOOSE from time 0: 9 to 11 % fewer points at tt, ss_hot and ff_hot, figures within 0.011 ps; at
  ff_cold every run stalled in vdd's ramp at 0.048 ns (at ss_cold seed 101 at 0.068 ns), and the bench failed
  ("paced window 8e-10..5.48e-10 s is not after 0 s": a stall before 0.8 ns had no rerun). With a rerun tight to
  0.8 ns on such a stall, ff_cold took 31,583 points. One-cycle runs (runner) of the nine samples at the five
  corners: chgtol 1e-17 at trtol 7 to 0.1 ns, then LOOSE, about 280 points a run (430 tight, 330 tight to 0.1 ns),
  no stall.
- That lead-in with its tolerances changed at 0.1 ns only: ff_hot failed, seed 505's first sweep stalled twice (10.76
  and 11.8 ns) and then read inwin unclean after its +37.2 ps edge (0.085 to 0.725 V). With the run still paused at
  0.8 ns, where ngspice starts again with a short step as it did after the tight lead-in, it passes.
Fix: that last one (aff4488, which also counts each run's time points and Newton iterations in the bench's log):
25,509 points at tt (-8.9 %), 26,646 at ss_cold (-8.7 %), 25,931 at ss_hot (-8.4 %), 27,751 at ff_cold (-8.6 %),
27,661 at ff_hot (-8.6 %); side by side with 43fb058, 53.2 against 57.9 s, 55.4/60.6, 57.0/62.8, 60.5/66.5 and
58.0/65.0. Each of the 612 errors read gives the same verdict as before; errors move by up to 0.24 ps (mostly a
run's first cycle) and the figures by up to 0.012 ps: 40.6595/36.4388 (40.6474/36.4393), 46.0135/39.4604
(46.0135/39.4618), 48.4377/42.1095 (48.4377/42.1090), 38.9532/34.8286 (38.9585/34.8247), ff_hot the same. The
stalls are the same runs as before. Open: about 20 s of CPU over the five corners, not the few minutes CI is over.
What is left is the edges' points at trtol 7, and a looser tolerance moves the verdicts of points near an edge,
where the flops settle slowly.

## make lock-corners: no lock at any corner on 43fb058 (the bias's filtered lines started at 0 V)
Seen (`make -j5 lock-corners` on 43fb058, 0.42 us from preset codes, beside other runs): lock_us nan and lock_held 0 at
all five corners (bands tt 11, ss_cold 13, ss_hot 12, ff_cold 11, ff_hot 10; icp 4; 4,073 to 4,820 s of CPU
loaded). fb gave five edges at tt and then stopped (sparse edges at ss_cold); vdd's current was about 0.26 mA, the
ring nearly off; refmon then held vctrl at vmid. Cause: the bias's noise filters (1 Mohm and 4 pF on irf, pgf and
ngf, 4 us, added after the 8357930 runs) start at 0 V under uic, and the ring's tails and floor take about 20 us to
come up, far past the run's end. CI's bench loop was not touched: its cycles start from the bias's operating point.
Fix (benches/loop.py, whole_deck): the three filtered lines start at their values from the bias's own operating
point at vctrl = vdd/2 (tt: irf 0.2519, pgf 0.3924, ngf 0.2926 V), a line on vdd set at its value less vdd so that
its capacitor keeps its charge through the 0.2 ns supply ramp. Check at tt over 80 ns: fb's edges 4.13 ns apart at
first, 4.00 ns by 70 ns, 2.64 mA from vdd on average over 40..80 ns, 808 s of CPU (10 s a ns). A chip's power-on takes
those 20 us for the bias lines; the datasheet says so, and no bench simulates it.

## model bench: the pump's noise deck found no operating point at TT, -40 C (crossing tt_cold), w-jitcold
Seen (`make crossing-tt_cold` on 43fb058; again with `signoff sim signoff/pll.toml model --corner tt --at temp=-40`
on 50c1295 with the fix below, whose first deck is 50c1295's): no jitter; deck noise_pump (up and dn both on, vctrl
0.31741 V, code 4) failed gmin stepping, source stepping and the transient op ("trouble with node iref", every node
NaN). The deck by hand at -40 C failed at 0.35 V code 3 and 0.37048 V code 4 too; the bias deck alone converged.
Cause: with up and dn both on, all four dummy switches are off, so the dummy node vdum is held by nothing but the
off switches' and Npa's gate leakage. The amplifier then rails vpu (tt, 0.37048 V, code 4: vdum 0.286 V, vpu 7 mV,
59 uA net into vctrl), and at -40 C the leakage is too small for Newton's steps, which end in NaN. At tt the deck
converges only by the transient op, which leaves vdum where its transient stopped.
Tried (by hand, TT, -40 C, 0.37048 V, code 4, unless named; W in A^2/Hz):
- gmin 1e-15, 1e-13, 1e-11 or 1e-10, or noopiter: converge there (W 1.2656e-23 to 1.2660e-23), but gmin 1e-15,
  1e-11, 1e-10 and noopiter fail at 0.33 V code 4 (1e-10 and noopiter also at code 7). Over 19 points (-40, -20, 0,
  25, 110 C at 0.33, 0.37048, 0.41 V, code 4; codes 0 and 7 at -40 and 25 C) gmin 1e-11 failed at one, noopiter at
  two. A nodeset of the bias's nodes from its operating point (iref, nb, pb), method gear, or itl1 1000, itl6 500,
  gminsteps and srcsteps 100: fail as before.
- nodeset vdum 0.2 V: 15 of 21 points at -40 C (0.30..0.43 V, codes 2, 4, 6); rshunt 1e12: 18 of 21; rshunt 1e13: 2
  of the 7 that failed either. rshunt 1e12 with the nodeset: those 7, and 83 of 84 over -40, -20, 25 and 110 C,
  0.30..0.43 V, codes 2, 4, 6 (fails at -40 C, 0.39 V, code 2).
- In the deck itself at tt, the nodeset or noopiter take gmin stepping in place of the transient op, and W moves
  from 1.5002e-23 to 1.4621e-23 (2.5 %; F 7.0067e-18 to 6.9691e-18); gmin 1e-11 kept the transient op (1.5001e-23).
- vdum held at vctrl by a source: converges at once at -40 C, but in another state (vpu 0.271 V, the amplifier's
  noise reaching the up cells: 1.67e-9 against 9.4e-11 A/rtHz at 1 kHz). At tt, 0.37048 V, code 4, it gives W
  2.516e-23 and F 1.738e-15 against the deck's 1.500e-23 and 7.007e-18; its jitter was not run.
Fix (benches/noise.py, pump_noise): the deck as it was first, so tt is unchanged; only on ngspice's failed operating
point a second deck, noise_pump_start, with rshunt 1e12 and vdum's nodeset at 0.2 V. TT, -40 C: jitter 3.320 ps
(ring 0.716, bias 3.018, R1 1.099, pump 0.434), the second deck converging by gmin stepping. Open: the second try
failed at one point in 84, and the deck's state is not the lock's (vpu railed, vdum set by leakage): the pump's
noise figure rests on it at every case.
## osc: band 0 at vmid 2.759 GHz at FF, 110 C, 0.665 V (crossing_band_bottom_vmid, open), w-bandbot
Seen: `signoff sim signoff/pll.toml osc --corner ff_hot --at vdd=0.665 -j 1` on 50c1295 (2026-12-22) read band 0 at
vmid 2.7592 GHz against at most 2.7, as make crossing-ff_hot_0v665 did on 43fb058; at ff_hot (0.735 V) the same bench
reads 2.6155 GHz. Every other row of the bench holds at the case (osc_low 2.295 GHz, band_top_vmid 9.007 GHz,
band_step 9.68 %). Runs below are bench osc through signoff sim, one corner a run, on 50c1295 with the attempt's
change in the worktree (not committed), 2026-12-22; each figure is the bench's own (nominal devices for the vmid
rows). Base runs of the same bench on 50c1295: ff_hot bottom 2.6155, top 8.492 GHz; ss_hot step 13.03 % (bands 11 to
12), top 7.488; ss_cold step 12.78 % (11 to 12), top 7.286, bottom 1.708; ff_cold step 10.24 %, bottom 2.455.
Cause: the ring's rate at one current rises as the supply falls, and nothing in the bias turns that back.
- At vctrl = vmid the tail copy into vbn cancels the vmid half's tail whatever vmid is, so vmid = vdd/2 falling with
  vdd moves no current by itself: the ring takes the floor, a copy of iref. A deck of bias and vco alone (band 0 and
  band 15, vctrl held at vdd/2, ff_hot, a transient of 6 ns, nominal devices; scratch, not kept) gave a replica of the
  vbn diode's stacked pair 37.78 uA at 0.735 V and 36.90 uA at 0.665 V (-2.3 %, the copies' drain voltage only).
- The ring swings nearly rail to rail: n3 0.033..0.692 V at 0.735 V, 0.030..0.623 V at 0.665 V (-10 %). Each edge
  moves 10 % less charge, so at the same current f rises: band 0 2.625 to 2.769 GHz (+5.5 %), band 15 8.541 to 9.054
  GHz (+6.0 %) in that deck; the bench's vmid figures rose 5.3 to 6.1 % over every band. The devices' own capacitance
  grows at the lower swing and takes back about 3 of the 8 points that charge and current alone give.
- The band capacitors' share is not the cause: every band rises alike, band 0 (the most fixed capacitance) a little
  less than band 15. It is a supply coefficient of the ring at vmid, about -0.56 in ln f against ln vdd. Band 0 has
  the least room at the fast end: 2.6155 GHz at ff_hot is 3.2 % under 2.7, and the low supply adds 5.5 %.
- Turning it back in the bias would take a ring current rising with vdd by about 0.56 of its share, about 118 uA/V
  into the vbn diode. A resistor from vdd (about 8.5k kr, 45 uA at tt in place of as much floor) gives that only in
  proportion to 1/kr, largest at ff_hot (kr 0.8): about 16 uA, 11 % of the ring current, more there at the nominal
  supply. A vmid tap below vdd/2 for the pair gives its 300 uA/V slope times the tap's share of the supply step, under
  1 uA across 0.735 to 0.665 V for a 20 mV offset. Both are estimates by hand; neither was built. So the attempts take
  the room from the top instead: the worst top at vmid is 7.209 GHz (ss_hot, kr 1.2, crossings on 43fb058), 9 % over
  6.6, where band 0 needs 2.2 %.
Attempts (case = ff_hot at 0.665 V; bottom and top at vmid in GHz, band_step in %):
1. Quarter 0's capacitance, tapered so that band 0 falls about 4 % and band 3 about 1 % (Cb0 169 to 172 fF, Cu00 28.8
   to 32.2, Cu01 60.1 to 67.9, the switches in proportion: Nq0 199, Nu00 66, Nu01 139 fins). Case: bottom 2.648, top
   8.940, step 10.94 (bands 1 to 2). ss_hot: step 12.79 and bands 3 to 4 12.17 (10.56 on the base), top 7.440.
   ss_cold: step 12.77, bands 1 to 2 and 2 to 3 12.03 each (10.72, 10.70 on the base), top 7.234. ff_cold: step 10.91,
   bottom 2.357. Not kept: quarter 0's steps rise 0.7 to 1.6 points at SS and three pass 12 % there; the SS steps have
   no 4 % to give.
2. The floor 144 to 136 uA: two of its four instances 8 fins on 3.13k kr (were 9 fins on 2.78k), the same density and
   source drop. Every band falls 3 to 5 %, no step moves by a capacitor, and the slope (Kvco in Hz/V) is the pair's,
   unchanged. Case: bottom 2.630, top 8.630, step 9.63, osc_low 2.138. tt: bottom 2.027, top 7.797, step 10.37,
   overlap 88.7 %, width 61.8 %, osc_high 8.665, duty 49.15..52.33 %. ss_hot: top 7.256, step 12.85 (13.03 on the
   base), osc_high 8.061, overlap 80.9 %, width 45.8 %. ss_cold: top 7.019, step 13.14 (12.78 on the base), osc_high
   7.075, overlap 73.9 %, width 38.5 %. ff_cold: bottom 2.328, step 10.76, overlap 85.7 %. ff_hot: bottom 2.482, top
   8.100, step 9.97, overlap 93.4 %. ss_hot at kr 1.2 (the worst top among the crossings): top 6.967, step 12.91. Duty
   49.1..52.8 % everywhere. Holds band_bottom_vmid at the case with 2.6 % and every row but band_step at all five
   corners; band_step misses at ss_cold and ss_hot as on the base, and at ss_cold bands 11 to 12 read 0.36 points
   higher (band 12 fell 4.0 %, band 11 4.3 %: the top quarter has no base capacitor, so the devices' own capacitance,
   which moved with the lower current, is more of its load). One run a corner; the sweep's own spread is about 0.3
   points.
3. Half of each: the floor 144 to 140 uA (one instance 8 fins on 3.13k) and quarter 0 tapered by half of attempt 1
   (Cb0 170.4 fF, Cu00 30.5, Cu01 64.0; Nq0 194, Nu00 63, Nu01 131 fins). Case: bottom 2.642, top 8.784, step 10.23.
   ss_hot: top 7.348, step 12.79, bands 3 to 4 11.29. ss_cold: top 7.132, step 12.74, bands 1 to 2 11.44, 2 to 3
   11.40. ff_cold: bottom 2.354, step 10.39. tt and ff_hot not run. Holds the case and keeps the top 1.3 to 1.6 %
   higher than attempt 2, but quarter 0's steps at SS come within 0.56 points of 12 %.
Why it stays open: attempt 2 mends the case, but no attempt holds every row of bench osc at all five corners, since
band_step misses at ss_cold and ss_hot before and after (row band_step pending, bands 11 to 12), so no circuit was
changed. Attempt 2's cost is 3.1 to 4.8 % of the top band over the corners and, on one run, 0.36 points more on the
ss_cold step that already misses. Not run with the attempts: the other benches the ring current reaches (div, model,
loop, lockwin, postdiv), the seeds' rows beyond bench osc's own, and the crossings but ss_hot at kr 1.2.
Then `make -j5 lock-corners` on 50c1295 (2026-12-22 20:06 UTC, beside the release check): locked and held at all
five corners, lock 0.106 to 0.214 us, 5,355 to 6,311 s of CPU a corner loaded (datasheet, "The loop on transistors").

## osc bench at doubled wire loads: the bias's DC sweep singular from both ends (ff_cold, seed 101)
Seen: `signoff run signoff/pll.toml -D wires=2x --only spec` on 55a9016 (2026-12-22): bench osc failed at ff_cold,
"ngspice bias_dc_seed101: singular matrix", so every osc row had no 2x figure. The sweep's first operating point
printed "singular matrix" before gmin stepping found it, from the low end and again from the high end; both sweeps
then ran through (76 points). The wires are capacitors and move no DC point: the sweep's ends moved by a few mV with
the vctrl points that the 2x bands gave, and the first point's gmin stepping printed the warning from there.
Fix: two more tries, each end half a step (2.5 mV) wider (0.1348 and 0.5156 V at that case: no warning either way).
Bench osc at 2x then ran at all five corners (`benches/margins.py again osc --cores 2`, the script of `make
margins-again-osc`, with this fix), with the same rows met as at 1x and
band_step missed at ss_cold and ss_hot as at 1x; at 1x the first sweep serves as before.
`benches/margins.py again` wrote its log into signoff's --out folder before signoff ran, and signoff refused the
folder; signoff now writes into a folder of its own (again-BENCH/signoff) with the log and run.txt beside it.
## postdiv bench: the /4 window missed its second tile rise with doubled wire loads (m-postdiv)
Seen: `signoff run signoff/pll.toml -D wires=2x --only spec` on 55a9016 failed bench postdiv at ss_hot, seed 303
(reset release at /4): "no whole tile period in the /4 window 8.833e-10..1.717e-09 s". Cause: the bench's DELAY, one
osc period (167 ps), bounds a cause's delay to what it moves, and the /4 path outgrew it. From osc's source to clk_tile
at ss_hot (vdd/2, nominal devices, 45 %; the bench's decks with the inner nodes saved, rerun in ngspice): /1 65 ps at
1x and 69 at 2x, /2 107 and 124, /4 139 and 169 (the bench's osc driver 12 ps of each). seed 303's /4 rises came
167.2 ps after their source edges, 0.5 ps past the window (27 to 29 ps inside it at 1x). At 2x the /4 path's 1-fin
c4b and c4 take 19.5 and 18.1 ps, the mux's NAND3 21.5, the last stage 25.4. The same bound placed the sel changes:
at 2x, at ss_cold and ss_hot, /4 to /1 took one osc period more (q4 reached the /1 request after the next osc edge),
so nominal_55's run ended before the first /1 pulse, unjudged and unflagged. The design meets its rows there: no
delay from osc to clk_tile is specified, and the later handshake lengthens the low between the branches (236 % of an
osc period against 152 % at 1x). Attempts (signoff sim, one corner a run, two at a time; CPU seconds move about 10 %
with the load, time points not):
1. Bench: DELAY 1.25 osc periods (208 ps, 23 % over the slowest path at 2x). 2x: ss_hot 42.855 %, tt 43.946,
   ss_cold 43.208, ff_cold 44.285, ff_hot 44.310; every change's run holds the new ratio's pulses, 1x and 2x. 1x: tt
   44.015, ss_cold 43.151, ss_hot 42.774, ff_cold 44.072, ff_hot 44.162 % (as on 55a9016); 10,793 time points for
   10,066 (ff_cold 15,512 for 14,442), +7.2 %; cpu_s 30.2, 31.2, 31.4, 38.3, 25.8 against 30.6, 28.7, 25.6, 38.0,
   29.4 for 55a9016's bench in the same session. Any bound over one period costs the same: the sel changes wait a
   period more (the plans' runs 35.8 ns at one period, 38.3 at 1.05, 38.6 at 1.25, 39.0 at 1.5).
2. Circuit: c4b and c4 at 2 fins (were 1), the bench as on 55a9016: /4 158 ps from source at 2x, 132 at 1x. 2x
   ss_hot 42.855 %, the /4 windows 8.7 ps from their ends, and the /4 to /1 run still ends before its first /1
   pulse. 1x: 44.015, 43.151, 42.766, 44.072, 44.162 %; 10,066 time points. Not landed: the bound stays within 5 %
   of the path, and a shorter /4 path is asked by the bench, not by the specification.
fault_gate_sync_removed with attempt 1's bench: tt 5.49 %, ss_cold 4.08, ss_hot 3.39, ff_cold 8.58, ff_hot 8.28.
Fix: attempt 1.
## lockwin: inwin between the rails for a whole reference cycle at FF, 110 C with doubled wires, m-lockwin
Seen: `signoff run signoff/pll.toml -D wires=2x --only spec` on 55a9016, bench lockwin at ff_hot: seed 808's first
sweep failed, "inwin is not a clean level after the reference edge at 9.02e-09 s (0.369 to 0.582 V)". Its deck run
again alone gave the same 1,414 rows; with the block's nodes saved it was the third of eight errors, fb late by 44.46
ps at the pins (41.37 read in and 47.41 out in the same run). fb reached flop A 9.8 ps after refd: ya stayed at 0.34
to 0.35 V through ref's high phase (9.06 to 11.05 ns), qa_n at 0.35 to 0.37 V and inl at 0.13 to 0.52 V from 9.2 ns.
Flop C's input stage had xc at 0.06 V against that inl; when ref fell its pmos (gate at 0.40 V) pulled xc to 0.72 V
within 40 ps, and flop A's precharge kicked qa_n to 0.42 V and inl to 0.05 V besides. yc's charge stopped at 0.37 V
and yc floated there through ref's low phase; qc_n sat at 0.35 to 0.41 V between its pull-up and pull-down, then
floated at 0.33 V through the high phase. inwin was between 10 and 90 % of vdd from 11.12 to 15.04 ns, the whole
cycle up to flop C's next edge. Cause: flop C did not regenerate. A TSPC input stage is no latch for a level between
the rails, and a partial evaluation leaves its dynamic nodes there until the next edge. Flops A and B leave inl
between the rails close to a window edge (the open point of "lockwin bench: ngspice stalled where a flop settles
slowly"); at 1x the bench had not met it at ref's falling edge. inwin is a register's output into the logic's
synchroniser: so close to an edge either verdict will do, a level that is neither for a cycle will not.
Tried (window_ps/window_min_ps; 55a9016 at 1x, run here: tt 39.86/36.85, ss_cold 44.59/39.19, ss_hot 41.56/35.82,
ff_cold 43.43/40.40, ff_hot 36.65/34.38, and 154.7 to 167.9 s of CPU over the five corners in four runs, 135,502 time
points and 462,756 Newton iterations; each run `signoff sim` at one corner, two at once beside other work):
1. Flop C as refmon's static master-slave flop on ref's falling edge: an inverter for refb; master pass gate, NAND2
   with rstb and clocked keeper; slave pass gate, clocked keeper whose pull-down rstb cuts, clear pmos (22
   transistors for 14 with the output inverter; the block 64). ff_hot 2x 44.33/41.33, every verdict clean; 1x
   39.96/37.02, 44.35/39.17, 41.65/35.96, 43.40/40.36, 36.61/34.28. CPU 179.0 and 190.0 s (+13 %), 138,047 points,
   485,849 iterations; one ff_hot deck alone, best of eight runs, 1.07 s against 0.96 (84 transistors for 76).
2. Attempt 1 without the slave's keeper: the slave holds qc_n through ref's high phase as the TSPC output did, the
   clear pmos kept (17 transistors, the block 59). Runs of 0d18b2e: ff_hot 2x 44.50/41.35, every verdict clean; 1x
   40.09/37.12, 44.75/39.12, 41.58/35.66, 43.38/40.34, 36.65/34.28, each seed's edges within 1.05 ps (the fine
   sweep's step) of 55a9016's. CPU 167.9, 173.1 and 174.6 s (+5.5 %), 136,180 points (+0.5 %), 470,790 iterations
   (+1.7 %); by corner, three runs against four: tt 33.7/33.1, ss_cold 35.0/33.1, ss_hot 31.9/32.1, ff_cold
   36.7/34.3, ff_hot 34.7/30.4 s, where ff_hot's fine sweeps of seeds 404 and 606 stalled at the kit driver's node
   and ran paced (28,515 points against 26,545). One deck alone, best of eight: 1.03 s against 0.96. With the same
   devices before that commit: 2x tt 49.81/45.06, ss_cold 56.81/49.48, ss_hot 53.45/46.74, ff_cold 50.97/47.73, all
   verdicts clean (55a9016: 49.12/45.10, 57.06/49.43, 53.50/46.55, 51.03/47.68); ss_hot kr 1.2 48.90/43.39 and ff_cold
   kr 0.8 33.83/31.45 (datasheet 48.88/43.30, 33.90/31.62); lockwin_check at tt in up to 37.5 ps, out from 40, rstb
   clearing inwin. Across seed 808's fb-late edge at ff_hot 2x in 0.05 and 0.2 ps steps, inl stood at 0.22 and 0.65 V
   at ref's fall and the master reached a rail within 26 ps.
Fix: attempt 2 (0d18b2e, branch m-lockwin). Left: the datasheet's lockwin table and the whole loop's runs are of the
TSPC flop C, and at 2x lock_window exceeds 50 ps at ss_cold, ss_hot and ff_cold with either flop C.
## div at 2x wires: seeds 404 and 606 miscount at the clamp at ss_hot (div_errors, heal_false at 2x), m-div
Seen: `signoff run signoff/pll.toml -D wires=2x --only spec` on 55a9016: bench div at ss_hot read errors 1, div_high
6.6 GHz (reach -26.6 % against a clamp of 8.992 GHz; 9.172 at 1x), heal_repair 4 and heal_false 1. Seeds 404 and 606
give one error each at 8.992 GHz, 606 also a false heal. Every other corner held at 2x and every corner at 1x.
Cause: both seeds run the top rate after the kick, with the compensators latched on (odd seeds; the even ones run it
before the kick). While clk is low q1 floats and its compensator holds it at the shadow latch's copy L, so a new q1
must be in L before clk falls and the compensator takes it back. Read on the bench's own decks div_s3 and div_s5
from that run, rerun with ngspice with internal nodes saved (scratch, not kept):
- seed 404, third top-rate cycle (45.47 ns): q1 fell past mid-supply within 12 ps and to 0.10 V, but L's clocked 1-fin input inverter
  opens only when cdb falls, three inverter delays after clk rises, and lb had reached 0.12 V as clk fell 50 ps
  after rising. The compensator pulled q1 back to 0.50 V by the next edge, L never flipped, F2 read q1 high, and the
  q1-q2 loop stood still for 14 clk cycles (a pout cycle of 18).
- seed 606, first top-rate cycle (58.51 ns): q1, pulled up by F1's 2-fin output stage against the compensator's
  stacked 1-fin pull-down, reached only 0.50 V as clk fell; the compensator took it back, L never flipped, and the
  comparator raised heal at 58.77 ns (the false flag); pout cycles of 7, 6 and 7 clk.
- next in line: F3's 1-fin q3 against its keeper. With q1 mended (attempts 1 and 2) q3 reached 0.31 V in its
  high phase, the keeper pulled it back to 0, and seed 606's swallow was lost (an fb period of 20 clk cycles for
  (5,1), in place of 21).
So the first stage to fail is F1's output q1 with the shadow latch that copies it, racing the q1 compensator; then
F3's output q3, racing its keeper.
Attempts: each a `signoff sim signoff/pll.toml div --corner ss_hot -D wires=2x` on 55a9016 with the change in the
worktree, 2026-12-22 (rows in the order errors, div_high, reach, heal_repair, heal_flag, heal_false; CPU, points):
1. L's clocked input inverter 2 fins (Npl1, Npl2, Nnl2, Nnl1; were 1): 1, 6.6 GHz, -26.6 %, 1, 1, 0; 247 s, 36,480.
   Seed 404 held; seed 606 lost its swallow at q3.
2. F1's output stage 3 fins (Np1q, Nn1q, Nn1s; were 2): the same rows as attempt 1; 254 s, 36,698. The same q3 loss.
3. Both, and F3's output stage 2 fins (Np3q, Nn3q, Nn3s; were 1): 0, 8.992 GHz, 0 %, 0, 1, 0; 246 s, 36,668.
   Screened first on decks div_s3 and div_s5 with the bench's own judge (scratch): F3 alone failed both seeds (q1
   first); L and F3 held both, |l - lb| at cd's fall at least 0.34 V; F1 and F3 held both, at least 0.10 V; all
   three at least 0.41 V (0.037 V on the base), a rising q1 at clk's fall at least 0.59 V and q3 0.63 V.
Attempt 3 at 1x, one corner a run (div_high in GHz; errors 0, heal_repair 0, heal_flag 1, heal_false 0 at each;
CPU and points, against the base 55a9016 run on this machine in the same hour): tt 10.775, 244.0 s, 36,206 (base
251.7 s, 36,281); ss_cold 8.923, 285.5 s, 36,759 (269.2 s, 36,817); ss_hot 9.172, 260.3 s, 33,827 (272.6 s, 34,241,
where the base's div_s2 stalled at trtol 10 and reran); ff_cold 10.946, 307.6 s, 40,739 (311.5 s, 40,441); ff_hot
11.485, 281.5 s, 37,080 (296.8 s, 37,128). Points within -1.2 to +0.7 %; CPU 1,379 s against 1,402 in all, each
corner within -5.2 to +6.1 % on a machine shared with other runs. At 2x, every row met at the other four corners
too, div_high at the clamp: tt 10.559, ss_cold 8.745, ff_cold 10.729, ff_hot 11.263 GHz (301, 304, 328, 279 s).
make check-div_check and make heal-check at tt: every count as expected, heal flagged.
Cost: 10 devices one fin larger each, 2 more fins on clk (27 in place of 25, straight from the ring's output in
the loop). The prescaler alone at tt, 1x, nominal devices, compensators off (scratch deck, its own supply): 23.9 to
25.4 uA at 6 GHz /4, 23.8 to 25.5 uA /5 (+6 to +7 %), 42.5 to 45.6 uA at 10.775 GHz /5 (+7 %), and 45.5 to 45.3 uA
at 10.775 GHz /4; the supply of the clk driver and the pout load +1.3 to +1.4 %.
Fix: attempt 3 (m-div). Not rerun with it: bench loop (the only other bench with the transistor prescaler), and
benches osc and noise, whose 3 fF load stands for the prescaler's and post-divider's inputs.

## lockwin: the window past 50 ps with doubled wire loads at ss_cold, ss_hot and ff_cold, m-lw2x
Seen: on 47257be, `signoff sim signoff/pll.toml lockwin --corner ss_cold -D wires=2x -j 1` read 56.81/49.48 ps
(window_ps/window_min_ps, cpu_s 55.3); at 1x the rows held (tt 40.09, ss_cold 44.75, ss_hot 41.58, ff_cold 43.38,
ff_hot 36.65 ps). Cause: the timing nodes carry little capacitance of their own. A one-edge deck of the block from
the bench's drivers (nominal devices, ss_cold, each edge bisected to 0.1 ps; a screen in build/, not kept) moved by
these per 0.15 fF more on a pair of nets (fb late/fb early): ra2/fa2 +4.1/+3.8 ps, ya/yb +2.7/+2.7, refd/fbd
+2.4/+2.4, yam/ybm +1.9/+2.0, ra1/fa1 +1.3/+1.3, xa/xb -1.8/-1.5 (the input latch's node: slower to fall, a shorter
window), and xa1, qa_n, qam, nb under 0.2; all nets 42.2/42.8 to 53.1/54.5. The lines' nets give 7.5 ps, flops A
and B 3.5. Screened there too: the flops' evaluate stacks at 2 or 3 fins halve their share but shorten the kr-free
part, so the corners spread more (the margin over the ten corner cases, nominal edges with 2 ps over and 3.5 under
for the seeds: -0.4 ps at 2 fins with lines at twice the size, against +0.6 at 1 fin; 3 fins stalled at ff_cold in
the screen). Attempt 1's sizes screened +0.8 ps, lines at four times the size +0.7, attempt 1 with a 6-fin capacitor
+0.9; the detector's nmos at 6 or 7 fins an instance against 3 pmos, or the bypass gate at 0.50, 0.55, 0.70 or 0.90
vdd, no gain.
Tried (each run `signoff sim ... lockwin --corner C [-D wires=2x] [--at kr=K] -j 1`, two at once on two cores):
1. Both lines three times the size: the line inverter's nmos 6 fins, the MOS capacitor 3, the bypass nmos 3, the
   detector 2 x 3 pmos and 4 x 9 nmos fins; 7.6k and 7.24k. ss_cold 2x 47.45/41.93 (47.4 s). 1x: tt 38.83/35.03
   (32.9 s), ss_cold 41.01/35.74 (30.5), ss_hot 37.15/32.40 (28.3), ff_cold 45.16/41.66 (43.4), ff_hot 35.98/33.72
   (41.5). 2x: tt 43.75/40.23 (39.2), ss_hot 44.31/38.67 (33.7), ff_cold 49.18/45.14 (41.1), ff_hot 40.21/37.64
   (37.9). Crossings at 1x: ss_hot kr 1.2 45.15/40.08 (33.9), ff_cold kr 0.8 34.06/30.92 (37.4), ss_cold kr 0.8
   33.52/28.61 (55.3), floor missed.
2. Attempt 1 with 7.4k and 7.05k (ff_cold 2x was 0.8 ps from 50). ss_cold 2x 47.46/41.55 (45.2 s). 1x: tt
   38.05/34.85 (36.3 s), ss_cold 40.23/35.40 (38.2), ss_hot 36.67/31.50 (29.8), ff_cold 43.80/40.45 (41.0), ff_hot
   35.26/32.98 (47.3). 2x: tt 42.75/39.27 (38.1), ss_hot 44.24/38.48 (41.4), ff_cold 47.82/44.69 (41.3), ff_hot
   40.16/37.03 (49.5). The window grows 4.0 to 7.6 ps from 1x to 2x (7.6 to 12.1 on 47257be). Crossings at 1x:
   ss_hot kr 1.2 44.19/39.59, ff_hot kr 1.2 44.74/40.99, ff_cold kr 0.8 33.23/30.91, ss_cold kr 0.8 33.13/28.81
   (floor missed; 47257be 37.36/32.86, run here, 42.4 s), the other five held (their figures were kept on the
   attempt's branch only); at 2x ss_hot kr
   1.2 52.25/45.91 (missed), ff_cold kr 0.8 37.21/34.13. lockwin_check at tt: in up to 35 ps, out from 37.5.
3. Lines at twice the size (nmos 4 fins, capacitor 2, bypass 2, detector 2 x 2 and 4 x 6), 10.3k and 9.8k, so
   that fb carries 7 fins of the block rather than 9. ss_cold 2x 48.39/42.36 (54.8 s). 1x: tt 37.50/34.18 (39.8 s),
   ss_cold 40.34/35.41 (56.1), ss_hot 37.73/32.21 (34.4), ff_cold 42.89/39.46 (40.3), ff_hot 34.81/32.54 (40.8). 2x:
   tt 43.88/39.68 (41.6), ss_hot 46.37/40.03 (48.3), ff_cold 47.58/44.30 (47.7), ff_hot 39.88/37.65 (47.7).
   Crossings at 1x: ss_hot kr 1.2 44.57/39.70 (37.6), ff_cold kr 0.8 32.33/30.09 (37.9), ss_cold kr 0.8 33.37/28.95
   (64.4), floor missed.
Result: attempt 2 (not landed) holds both rows at the five corners at 1x and at 2x, at least 1.50 ps inside the
limits (ss_hot 1x floor 31.50, ff_cold 2x 47.82), each run under 60 s of CPU. It does not hold the crossing SS, -40 C,
resistors at their low end, at 1x: seed 707 reads out of lock from 28.81 ps, where 47257be held at 32.86. Over the
corners at both loads and the crossings at 1x the edges span 28.81 to 47.82 ps, 19 of the 20 ps the rows allow, so a
resistor value alone cannot hold them all with margin, and no attempt held ss_hot kr 1.2 at 2x. Left: seed 707's
fb-late edge sets the floor in every case (3 to 4 ps under nominal devices); the fb load grows from 5 to 9 fins and
ref's from 10 to 14, where benches spur and loop (its driver's delay) stand kit inverters for lockwin's and refmon's
inputs; neither they nor the whole loop were run with these sizes. No attempt landed: lockwin stays as of
47257be, and lock_window misses at 2x at ss_cold, ss_hot and ff_cold (Jorvane margins at doubled wire loads).

## loop bench at tt: the cycles' stall read as a singular matrix (CI's run of 60f3297)
Seen: CI's script on a clean clone of 60f3297 (2026-12-23, the prescaler of b9d33ce and lockwin's new flop C) ended
SIGNOFF FAIL: bench loop at tt failed, "ngspice cycles: singular matrix". The cycles deck at 5 ps had printed six
singular-matrix warnings (node xpll.xrm.xw5.ns1p, in refmon) and then stopped with "Timestep too small" at 1.82 ns
(node fb). The bench named the run by the first of ngspice's errors, the warning, so bench loop's stepped retry,
which runs the tune, ring run and cycles again at the next step after a stall, did not see a stall.
Fix (783ee08): a failed run is named by its stall where there is one, else by its first error (spice.failure, with
a test). `signoff sim signoff/pll.toml loop --corner tt` then stalled at 5 ps, ran whole at 4 ps and met every row
(lock 0.109 us, power 1.78 mW, 464 s of CPU).

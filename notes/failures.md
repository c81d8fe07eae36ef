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

# Jorvane: a per-tile clock PLL on ASAP7

Jorvane is an integer-N charge-pump PLL IP for a many-tile accelerator, on ASAP7 LVT FinFETs (predictive
models, pre-layout), 0.7 V +-5 %, -40 to 110 C. It locks a three-stage current-starved ring oscillator
(16 bands, 3.0 to 6.0 GHz) to a 250 MHz reference through a self-healing TSPC /4/5 prescaler and pulse-swallow
counters (N = 4P + S = 12 to 24), and gives each tile 0.75 to 6.0 GHz through a /1, /2 or /4 post-divider into
50 fF. The analog blocks are hand-written SPICE subcircuits for ngspice. The control logic is synthesisable
SystemVerilog clocked from the feedback clock, and the loop model is NumPy and SciPy. The datasheet
(doc/datasheet.md) is the user guide, and doc/design_review.rst lists every review finding with what covers it.

```
            ┌─────┐ up,upb ┌────┐ vctrl ┌──────┐ vbp,vbn ┌─────────────┐ osc ┌──────────────┐
 ref ──┬───►│ pfd │───────►│ cp │──┬───►│ bias │────────►│ vco         │──┬─►│ postdiv      │──► clk_tile
       │ ┌─►│     │ dn,dnb │icp │  │    │ iref │         │ 3-stage ring│  │  │ /1 /2 /4 mux │    (50 fF)
       │ │  └─────┘        └────┘  │    │vhi,vlo         │ b[3:0] bands│  │  │ gate (synced)│
       │ │      hold: vctrl = vmid │    └──────┘         └─────────────┘  │  └──────────────┘
       │ │                     ┌───┴───┐                                  ▼
       │ │                     │ lpf   │              ┌───────────────┐ pout ┌──────────┐
       │ │                     └───────┘              │ prescaler /4/5│─────►│ counters │──┐
       │ fb◄──────────────────────────────────────────│ self-healing  │◄─mc──│ P, S     │  │ fb
       │                                              └───────────────┘      └──────────┘  │
       ├──►┌─────────┐ inwin                                                                │
       │   │ lockwin │◄── fb ──────────────────────────────────────────────────────────────┤
       │   └─────────┘        ┌─────────────────────────┐                                   │
       ├──►┌─────────┐ refwin │ logic (SV), clock = fb  │◄──────────────────────────────────┘
       │   │ refmon  │ lor,   │ band, P, S, icp, sel,   │  status, config (SoC)
       └──►│ (ref +  │ fbdead │ gate_l, hold_l, heal_clr│
   rst_n ─►│  fb)    │───────►└─────────────────────────┘
           └─────────┘ rstb_a (analog reset, released on ref); hold, gate (forced by lor, fbdead)
```

## Results

Figures of the sign-off run `signoff run signoff/pll.toml` in CI's script on a clean clone of commit 783ee08
(`bash .ci/run` with an empty HOME, 2026-12-23, 8 cores of an AMD EPYC machine), on the schematics with nominal
devices and the named mismatch seeds where the bench runs them. It ended SIGNOFF OPEN, exit 0: every row is met or
stands in `signoff/pending`, which is not a sign-off. Against the release check's run of 50c1295, the lock
window's rows moved by up to 0.27 ps (flop C's regenerative master); the rows compared with it (osc_low, div_high,
bw_high, lock, lor_trip, spur, static_phase, model_settle) read the same at this table's precision. The jitter figure is an estimate from sensitivities and device
noise (the ring's impulse sensitivity and .noise of every block through the model's closed-loop transfers), not a
noisy transient. A row not met or not built stands in `signoff/pending` with its reason.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | status |
|---|---|---|---|---|---|---|---|
| osc_low (GHz) | <= 3.0 | 1.91 | 1.78 | 1.64 | 2.43 | 1.91 | met |
| osc_high (GHz) | >= 6.0 | 8.96 | 7.33 | 8.25 | 7.94 | 9.57 | met |
| osc_overlap (%) | >= 10 | 87.8 | 71.0 | 78.5 | 84.5 | 92.7 | met |
| band_step, own (%) | <= 12 | 10.55 | 12.78 | 13.03 | 10.24 | 9.78 | pending |
| band_top_vmid, own (GHz) | >= 6.6 | 8.13 | 7.29 | 7.49 | 8.30 | 8.49 | met |
| band_bottom_vmid, own (GHz) | <= 2.7 | 2.13 | 1.71 | 1.83 | 2.45 | 2.62 | met |
| band_width, own (%) | >= 25 | 57.7 | 35.8 | 42.2 | 46.7 | 77.0 | met |
| vco_duty_low, vco_duty_high, own (%) | 45..55 | 49.2..52.2 | 49.3..52.4 | 49.3..51.9 | 49.2..52.7 | 49.7..52.3 | met |
| band_code_rising, own | 1 | 1 | 1 | 1 | 1 | 1 | met |
| div_errors | 0 | 0 | 0 | 0 | 0 | 0 | met |
| div_low (GHz) | <= 0.4 | 0.4 | 0.4 | 0.4 | 0.4 | 0.4 | met |
| div_high (GHz) | >= 6.6 | 10.78 | 8.92 | 9.17 | 10.95 | 11.49 | met |
| div_reach (%) | >= 0 | 0 | 0 | 0 | 0 | 0 | met |
| heal_repair, heal_flag, heal_false (own) | <= 2, 1, 0 | 0, 1, 0 | 0, 1, 0 | 0, 1, 0 | 0, 1, 0 | 0, 1, 0 | met |
| bw_low (MHz) | >= 8 | 9.86 | 8.38 | 8.61 | 10.25 | 10.85 | met |
| bw_high (MHz) | <= 20 | 20.37 | 15.85 | 14.13 | 26.30 | 23.31 | pending |
| phase_margin (deg) | >= 50 | 56.0 | 58.8 | 60.5 | 50.6 | 54.2 | met |
| relock_step (us) | <= 1 | 0.60 | 0.80 | 0.78 | 0.52 | 0.41 | met |
| relock_cold (us) | <= 5 | 2.22 | 2.40 | 2.34 | 2.41 | 2.27 | met |
| cp_leakage, own (% of Icp) | <= 0.5 | 0.0004 | 0.0002 | 0.0002 | 0.0003 | 0.0013 | met |
| jitter (ps rms, 1 to 125 MHz, estimate) | <= 5 | 3.37 | | | | | met |
| jitter_stretch (ps rms, estimate) | <= 4 | 3.37 | | | | | met (stretch) |
| spur (dBc) | <= -32 | -63.96 | -68.19 | -58.52 | -67.58 | -60.68 | met |
| static_phase (ps) | <= 15 | 19.00 | 17.44 | 30.67 | 22.22 | 21.91 | missed (stretch) |
| lock (us) | <= 1 | 0.109 | 0.073 | 0.113 | 0.121 | 0.017 | met |
| lock_typical (us) | <= 1 | 0.109 | | | | | met |
| lock_stays, own | 1 | 1 | 1 | 1 | 1 | 1 | met |
| model_settle (%) | <= 20 | 4.78 | 1.64 | 4.08 | 0.94 | 4.81 | met |
| model_peak (%) | <= 20 | 2.98 | 0.91 | 3.61 | 2.54 | 2.74 | met |
| settling_osc_edge_ps, the run's own check (ps) | < 2 | 0.38 | 0.29 | 0.47 | 0.51 | 1.12 | met |
| loop_count | 0 | 0 | 0 | 0 | 0 | 0 | met |
| loop_sign | 1 | 1 | 1 | 1 | 1 | 1 | met |
| power (mW) | <= 12 | 1.78 | | | | | met |
| lor_trip (periods) | <= 8 | 5.13 | 7.19 | 5.01 | 4.92 | 3.50 | met |
| lor_trip_floor, own (periods) | >= 3 | 4.88 | 6.82 | 4.74 | 4.70 | 3.33 | met |
| lor_trip_high, own (periods) | 3..8 | 5.09 | 7.35 | 4.96 | 4.86 | 3.30 | met |
| other refmon_cases rows, own (fbdead_quiet, fbdead_trip 8, fbdead_trip_late 9, fbdead_ref_stop, sticky, clear, lor rows, forced_hold_gate, reset_on_ref) | as named | held | held | held | held | held | met |
| logic_failures, logic_reset, lor_detect (periods) | 0, 0, <= 16 | 0, 0, 7.78 | | | | | met |
| lock_window (ps) | <= 50 | 40.09 | 44.75 | 41.58 | 43.38 | 36.65 | met |
| lock_window_floor (ps) | >= 30 | 37.12 | 39.12 | 35.66 | 40.34 | 34.28 | met |
| postdiv_pulse (% of the faster period) | >= 40 | 44.01 | 43.15 | 42.77 | 44.07 | 44.16 | met |
| flow_setup, flow_hold (ps, at global routing) | >= 0, >= 0 | 89.21, 22.45 | | | | | met |
| flow_drc (router's count) | 0 | not measured in CI (0 in `make flow-route`) | | | | | pending |

The four planted faults of this configuration were caught in that run (fault_heal_removed by `make heal-check`,
fault_logic_lor_broken by row logic_failures at 21, fault_gate_sync_removed by row postdiv_pulse at 3.39 to 8.58 %,
fault_cp_unit_halved by row bw_low at every corner, 4.48 to 6.17 MHz); the faults took 550 s of wall time and
1,182 s of CPU in their benches together.

The loop figures come from bench loop's two runs: lock, lock_stays and the model comparison from the settling run
(transistor pfd, cp, lpf and bias with a behavioural ring and divider), loop_count, loop_sign and power from ten
reference cycles with every block on transistors, started in lock. The whole transistor loop (`make
lock-corners`, run of 2026-12-23 00:19 UTC on commit 7200a7b, the circuits of 783ee08) locked at every corner in
0.11 to 0.21 us and held lock, static phase -5.8 to -0.3 ps, power 1.39 to 2.32 mW. Its transient at tt:

![lock at tt](doc/lock_tt.png)

## Simulation cost

CPU time of each bench a corner, as each printed it (cpu_s), in the CI run of commit 783ee08 (2026-12-23) on 8 cores
of an AMD EPYC machine with nothing else running: 6,587 s (110 CPU-minutes) in the benches, and 1,182 s more in
the planted faults' benches (bench model at five corners for fault_cp_unit_halved 952 s, bench postdiv at five
corners for fault_gate_sync_removed 147 s, bench logic for fault_logic_lor_broken 83 s). The whole script took 25.1
minutes of wall time and 132.3 CPU-minutes (7,895 s of user time that `time` printed, and 41 s of system time):
under CI's 160 CPU-minutes. CI's script on a clean clone of 7a2a78c (a test input renamed and a retry's tag, no
bench figure moved) gave the same values.csv and took 136.8 CPU-minutes (8,163 s user, 43 s system, 26.2 minutes).
The host moves each bench's CPU: the same benches without lockwin, postdiv and the flow
took 150.6 CPU-minutes in the CI run of d60d6a2 on a loaded machine of the same kind, and 290 on the Xeon machine of
bd3132a's run, so the total holds only on a machine as fast and as quiet as this one. Over the plan's shares a
corner (architecture, section 6): model at tt, ff_cold and ff_hot (203 to 218 s against 180) and loop at tt and
ff_cold (490 and 564 s against 480); row bench_budgets of `signoff/pending`.

| bench | tt | ss_cold | ss_hot | ff_cold | ff_hot | plan's budget a corner |
|---|---|---|---|---|---|---|
| osc | 79 s | 78 s | 72 s | 86 s | 86 s | 120 s |
| div | 220 s | 229 s | 205 s | 275 s | 239 s | 300 s |
| model | 218 s | 180 s | 156 s | 212 s | 203 s | 180 s |
| loop | 490 s | 414 s | 385 s | 564 s | 463 s | 480 s |
| spur | 129 s | 121 s | 104 s | 141 s | 123 s | 180 s |
| refmon (lor timer, 8 seeds) | 29 s | 33 s | 28 s | 38 s | 31 s | 180 s with refmon_cases |
| refmon_cases | 101 s | 95 s | 94 s | 94 s | 107 s | |
| lockwin | 28 s | 30 s | 28 s | 32 s | 33 s | 120 s |
| postdiv | 30 s | 31 s | 30 s | 42 s | 33 s | 180 s |
| logic (once) | 96 s | | | | | 600 s with the flow |
| flow (once, to global routing) | 51 s | | | | | (with logic) |

Loop at ff_cold runs its transistor cycles at 2.8 ps steps (5 ps at ss_cold and ss_hot, 4 ps at ff_hot; at tt the
cycles stalled at 5 ps and ran again, with their tune and ring run, at 4 ps), and
refmon_cases' lor run at ss_hot and ff_hot stalls once where fbdead's count clears in the reference stop and runs
again paced (about 25 s more). refmon's deck runs with KLU since d60d6a2 (the same time points as Sparse, about a
tenth less CPU). The cut of 2026-12-22 took the benches from 298 to 247 CPU-minutes on the Xeon machine (CI runs of
923e4bb and bd3132a), in simulated time, points and reruns, with every row's status kept and each figure's move
recorded in notes/failures.md. CPU moves with the machine's load by a tenth or more between runs of one commit.

Outside CI: the whole transistor loop (`make lock`, `make lock-corners`) cost 3,411 to 4,222 s of CPU a corner
(run of commit 7200a7b beside one or two other runs; 3,533 s at tt, 4,222 s at ff_cold at a 3.2 ps step), and the F6 offset sweep (`make refmon-sweep`) 994 to 1,125 s a
corner (runs of branch h/refmon2, no trip at any corner).

## Set-up and the two commands

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT` (BSIM-CMG OSDI models, and the kit's LVT
cell netlist for the benches' kit-inverter drivers), Icarus Verilog 13, Verilator 5, Yosys with read_slang,
Python 3, GNU make, and **signoff**, the project's sign-off tool (`signoff help`). The Python packages (NumPy,
SciPy, Matplotlib, pytest, cocotb) are listed in requirements.txt, and both commands below install them first.
signoff's last line is its verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every miss
is on the pending list, which is not a sign-off.

- `make lock` runs the main job: the whole transistor loop at tt from preset codes (0.42 us, all ten blocks on
  transistors, about 60 CPU-minutes at tt). It prints the lock time, power and the codes it preset, and writes the
  lock-transient plot doc/lock_tt.png.
- `make test` runs the tests of the project's own measurement code (tests/), prints `signoff/pending` (every row
  not met and every part not built yet, with its reason), then runs `signoff run signoff/pll.toml` on every core:
  every row at every corner, ending with signoff's verdict. CI runs it through `.ci/run`.

Other targets: `make lock-corners` (the whole loop at every corner, `make -j2 lock-corners` for two at a time),
`make refmon-sweep` (fb's phase against ref swept at every corner, about 18 CPU-minutes a corner),
`make sim-BENCH CORNER=ss_hot` (one bench at one corner), `make heal-check` (the prescaler's repair at tt),
`make sizing` (the sizing tables) and `make check-NAME` (a designer's check deck at tt, for example
`make check-pfd_check`).

## Layout

```
circuits/   one .subckt a leaf block; pll.sp joins them; wires_1x/2x.spice (the wire load a net)
sizing/     sweep.py and the tables it writes (current per fin, gm/ID, inverter delay at tt)
benches/    the sign-off benches: osc.py, div.py, model.py, loop.py, spur.py, refmon.py (with refmon_cases.sp),
            lockwin.py (with lockwin.sp), postdiv.py, logic.py, flow.py; noise.py (jitter by source);
            spice.py (ngspice runs, kit-inverter drivers), measure.py (waveform measurements), mismatch.py
            (the named seeds), corner.py (a bench at a corner outside signoff), crossings.py and margins.py
            (the runs outside CI and their tables), standins.sp (the settling run's behavioural ring and divider);
            check/ holds the designers' check decks at tt
flow/       the logic's OpenROAD-flow-scripts flow on asap7: config.mk, constraint.sdc, run.sh, slack.tcl
model/      pll.py (the loop's equations and the event-driven loop), fit.py, icp_design.py
rtl/        the control logic, one module a file, its parameters and the icp table
tb/         the logic bench (cocotb on Icarus, around the model's event-driven loop) and the reset test
tests/      tests of the measurement code; cases/ their inputs; faults/ the planted faults' patches
signoff/    pll.limits.toml (the locked limits), pll.toml (cells, benches, the project's own rows), pending
doc/        datasheet.md, design_review.rst, margins.md, icp_table.py (the datasheet's icp table), and the
            plots lock_tt.png and tuning.png (make phase-noise adds phase_noise_tt.png)
notes/      failures.md: each design failure, its cause and its fix
```

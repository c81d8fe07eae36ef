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

Figures of the sign-off run `signoff run signoff/pll.toml` in CI's script on a clean clone of commit 1c7b514
(`bash .ci/run` with an empty HOME, 2026-12-21, 8 cores, nothing else running), on the schematics with nominal
devices and the named mismatch seeds where the bench runs them. Its verdict was SIGNOFF FAIL only because four rows
of the pending list had come to be met (bw_low, phase_margin, relock_step, vco_duty_low) and stood there still;
they were then removed, and every failing item of that run is on the list. CI's script on a clean clone of
commit b51ebf9 (that list, documents changed) then gave the same figure for every row and SIGNOFF OPEN, exit 0
(7,759 s of CPU, 20 minutes on 8 cores). A row not met or not built stands in `signoff/pending` with its reason.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | status |
|---|---|---|---|---|---|---|---|
| osc_low (GHz) | <= 3.0 | 1.93 | 1.63 | 1.65 | 2.38 | 2.29 | met |
| osc_high (GHz) | >= 6.0 | 9.64 | 8.56 | 7.88 | 10.15 | 10.22 | met |
| osc_overlap (%) | >= 10 | 85.9 | 76.6 | 67.4 | 89.5 | 88.8 | met |
| band_step, own (%) | <= 12 | 10.37 | 12.81 | 12.60 | 10.04 | 9.85 | pending |
| band_top_vmid, own (GHz) | >= 6.6 | 8.26 | 7.60 | 7.27 | 8.70 | 8.23 | met |
| band_bottom_vmid, own (GHz) | <= 2.7 | 2.16 | 1.78 | 1.78 | 2.55 | 2.56 | met |
| band_width, own (%) | >= 25 | 51.9 | 40.9 | 30.1 | 62.9 | 59.5 | met |
| vco_duty_low, vco_duty_high, own (%) | 45..55 | 47.3..52.2 | 47.2..52.1 | 46.2..52.1 | 48.6..52.6 | 47.8..52.2 | met |
| band_code_rising, own | 1 | 1 | 1 | 1 | 1 | 1 | met |
| div_errors | 0 | 0 | 0 | 0 | 0 | 0 | met |
| div_low (GHz) | <= 0.4 | 0.4 | 0.4 | 0.4 | 0.4 | 0.4 | met |
| div_high (GHz) | >= 6.6 | 10.51 | 9.28 | 8.80 | 11.37 | 11.38 | met |
| div_reach (%) | >= 0 | 0 | 0 | 0 | 0 | 0 | met |
| heal_repair, heal_flag, heal_false (own) | <= 2, 1, 0 | 0, 1, 0 | 0, 1, 0 | 0, 1, 0 | 0, 1, 0 | 0, 1, 0 | met |
| bw_low (MHz) | >= 8 | 9.64 | 8.22 | 8.53 | 10.31 | 12.33 | met |
| bw_high (MHz) | <= 20 | 17.8 | 15.4 | 14.9 | 20.07 | 21.47 | pending |
| phase_margin (deg) | >= 50 | 58.2 | 59.9 | 59.8 | 56.0 | 55.2 | met |
| relock_step (us) | <= 1 | 0.75 | 0.71 | 0.44 | 0.43 | 0.44 | met |
| relock_cold (us) | <= 5 | 2.27 | 2.26 | 2.46 | 2.20 | 2.20 | met |
| cp_leakage, own (% of Icp) | <= 0.5 | 0.0003 | 0.0002 | 0.0002 | 0.0006 | 0.0010 | met |
| lock (us) | <= 1 | 0.073 | 0.077 | 0.069 | 0.029 | 0.077 | met |
| lock_typical (us) | <= 1 | 0.073 | | | | | met |
| lock_stays, own | 1 | 1 | 1 | 1 | 1 | 1 | met |
| model_settle (%) | <= 20 | 33.7 | 30.6 | 15.8 | 21.4 | 82.0 | pending |
| model_peak (%) | <= 20 | 39.1 | 41.7 | 19.9 | 43.6 | 41.5 | pending |
| loop_count | 0 | 0 | 0 | 0 | 0 | 0 | met |
| loop_sign | 1 | 1 | 1 | 1 | 1 | 1 | met |
| power (mW) | <= 12 | 1.52 | | | | | met |
| lor_trip (periods) | <= 8 | 5.20 | 5.02 | 7.41 | 3.49 | 5.10 | met |
| lor_trip_floor, own (periods) | >= 3 | 4.88 | 4.69 | 6.92 | 3.30 | 4.79 | met |
| lor_trip_high, own (periods) | 3..8 | 5.09 | 4.89 | 7.47 | 3.24 | 4.98 | met |
| other refmon_cases rows, own (fbdead_quiet, fbdead_trip 8, fbdead_trip_late 9, sticky, clear, lor rows, forced_hold_gate, reset_on_ref) | as named | held | held | held | held | held | met |
| logic_failures, logic_reset, lor_detect (periods) | 0, 0, <= 16 | 0, 0, 7.80 | | | | | met |
| jitter, spur, lock_window, lock_window_floor, postdiv_pulse, flow_* | see the limits | not built yet | | | | | pending |

Both planted faults of this configuration were caught in that run (fault_heal_removed by `make heal-check`,
fault_logic_lor_broken by row logic_failures).

The loop figures come from bench loop's two runs: lock, lock_stays and the model comparison from the settling run
(transistor pfd, cp, lpf and bias with a behavioural ring and divider), loop_count, loop_sign and power from ten
reference cycles with every block on transistors, started in lock. The whole transistor loop (`make
lock-corners`, run of 2026-12-21 09:14 UTC on commit 8357930) locked at every corner in 0.08 to 0.17 us and
held lock, static phase -3.3 to 6.3 ps, power 1.27 to 1.91 mW. Its transient at tt:

![lock at tt](doc/lock_tt.png)

## Simulation cost

CPU time of each bench a corner, as each printed it (cpu_s), in the CI run of commit 1c7b514. That run took
8,318 s of CPU (139 CPU-minutes, under CI's 160) and 22 minutes of wall time on 8 cores; on two cores it would take
about 70 minutes. The redesigned bias and ring (about 70 devices more) raised osc, model and loop by about 30 %
over the run of af75f30 (6,838 s). CPU times on this machine move by 10 to 30 % with its load: the CI run of
8b466bf, made beside `make lock` and two sweeps, read about three times the figures of af75f30 for the same decks.

| bench | tt | ss_cold | ss_hot | ff_cold | ff_hot | plan's budget a corner |
|---|---|---|---|---|---|---|
| osc | 221 s | 200 s | 179 s | 218 s | 203 s | 120 s |
| div | 207 s | 207 s | 185 s | 229 s | 208 s | 300 s |
| model | 275 s | 282 s | 244 s | 341 s | 279 s | 180 s |
| loop | 496 s | 493 s | 471 s | 624 s | 484 s | 480 s |
| refmon (lor timer, 8 seeds) | 80 s | 85 s | 113 s | 81 s | 145 s | 180 s with refmon_cases |
| refmon_cases | 284 s | 290 s | 326 s | 290 s | 305 s | |
| logic (once) | 106 s | | | | | 600 s with the flow |
| faults (fault_heal_removed, fault_logic_lor_broken, once) | 100 s of wall time together | | | | | |

Outside CI: the whole transistor loop (`make lock`, `make lock-corners`) cost 2,165 to 2,791 s of CPU a corner
(run of commit 8357930, beside other work), and the F6 offset sweep (`make refmon-sweep`) 994 to 1,125 s a
corner (runs of branch h/refmon2, no trip at any corner).

## Set-up and the two commands

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT` (BSIM-CMG OSDI models, and the kit's LVT
cell netlist for the benches' kit-inverter drivers), Icarus Verilog 13, Verilator 5, Yosys with read_slang,
Python 3, GNU make, and **signoff**, the project's sign-off tool (`signoff help`). The Python packages (NumPy,
SciPy, Matplotlib, pytest, cocotb) are listed in requirements.txt, and both commands below install them first.
signoff's last line is its verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every miss
is on the pending list, which is not a sign-off.

- `make lock` runs the main job: the whole transistor loop at tt from preset codes (0.42 us, all ten blocks on
  transistors, about 45 CPU-minutes at tt). It prints the lock time, power and the codes it preset, and writes the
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
benches/    the sign-off benches: osc.py, div.py, model.py, loop.py, refmon.py (with refmon_cases.sp), logic.py;
            spice.py (ngspice runs, kit-inverter drivers), measure.py (waveform measurements), mismatch.py
            (the named seeds), corner.py (a bench at a corner outside signoff), standins.sp (the settling
            run's behavioural ring and divider); check/ holds the designers' check decks at tt
model/      pll.py (the loop's equations and the event-driven loop), fit.py, icp_design.py
rtl/        the control logic, one module a file, its parameters and the icp table
tb/         the logic bench (cocotb on Icarus, around the model's event-driven loop) and the reset test
tests/      tests of the measurement code; cases/ their inputs; faults/ the planted faults' patches
signoff/    pll.limits.toml (the locked limits), pll.toml (cells, benches, the project's own rows), pending
doc/        datasheet.md, design_review.rst, lock_tt.png
notes/      failures.md: each design failure, its cause and its fix
```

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

Figures of the sign-off run `signoff run signoff/pll.toml` in CI's script on a clean clone of commit 61c41c6
(`bash .ci/run` with an empty HOME, 2026-12-21, 8 cores, nothing else running), on the schematics with nominal
devices and the named mismatch seeds where the bench runs them: SIGNOFF OPEN, every failing item on the pending
list, 6,607 s of CPU (110 CPU-minutes) and 23 minutes of wall time. CI's script on a clean clone of commit d4abce3
(documents changed) gave the same figure for every row and SIGNOFF OPEN, exit 0, with 6,854 s of CPU (114
CPU-minutes; div and model read 10 to 20 % higher) and 24 minutes of wall time. A row not met or not built stands
in `signoff/pending` with its reason.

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

The three planted faults of this configuration were caught in that run (fault_heal_removed by `make
heal-check`, fault_logic_lor_broken by row logic_failures, fault_cp_unit_halved by row bw_low at every corner, 4.58
to 6.40 MHz).

The loop figures come from bench loop's two runs: lock, lock_stays and the model comparison from the settling run
(transistor pfd, cp, lpf and bias with a behavioural ring and divider), loop_count, loop_sign and power from ten
reference cycles with every block on transistors, started in lock. The whole transistor loop (`make
lock-corners`, run of 2026-12-21 09:14 UTC on commit 8357930) locked at every corner in 0.08 to 0.17 us and
held lock, static phase -3.3 to 6.3 ps, power 1.27 to 1.91 mW. Its transient at tt:

![lock at tt](doc/lock_tt.png)

## Simulation cost

CPU time of each bench a corner, as each printed it (cpu_s), in the CI run of commit 61c41c6. That run took
6,607 s of CPU (110 CPU-minutes, under CI's 160) and 23 minutes of wall time on 8 cores; on two cores it would take
about 55 minutes. Against the run of 1c7b514 (8,318 s): bench osc releases the hold on the bias lines in steps and
sets its static pins from sources, bench loop holds the bias lines for its first 30 ps and tries a 5 ps step first,
the refmon timer stops at the first reference edge after the reset, and fault_cp_unit_halved came in (bench model
again at every corner). CPU times on this machine move by 10 to 30 % with its load, and a stall costs a rerun
(refmon_cases at ff_hot).

| bench | tt | ss_cold | ss_hot | ff_cold | ff_hot | plan's budget a corner |
|---|---|---|---|---|---|---|
| osc | 92 s | 87 s | 80 s | 98 s | 91 s | 120 s |
| div | 162 s | 161 s | 150 s | 199 s | 172 s | 300 s |
| model | 129 s | 118 s | 112 s | 177 s | 154 s | 180 s |
| loop | 379 s | 381 s | 362 s | 488 s | 437 s | 480 s |
| refmon (lor timer, 8 seeds) | 66 s | 71 s | 80 s | 64 s | 66 s | 180 s with refmon_cases |
| refmon_cases | 250 s | 242 s | 222 s | 231 s | 386 s (a stall, rerun) | |
| logic (once) | 64 s | | | | | 600 s with the flow |
| faults (fault_heal_removed, fault_logic_lor_broken, fault_cp_unit_halved, once) | 398 s of wall time together | | | | | |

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

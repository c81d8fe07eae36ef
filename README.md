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

Figures of the sign-off run `signoff run signoff/pll.toml` in CI's script on a clean clone of commit 8b466bf
(`bash .ci/run`, 2026-12-21, 8 cores), on the schematics with nominal devices and the named mismatch seeds where
the bench runs them. The commits after it change only documents, the pending list, the benches' time-outs
(`minutes`), comment lines and one case of the logic bench (below). A row not met or not built stands in `signoff/pending` with its reason, and so does every corner
whose bench gave no figure.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | status |
|---|---|---|---|---|---|---|---|
| osc_low (GHz) | <= 3.0 | 2.04 | 1.76 | 1.70 | 2.52 (a) | 2.31 | met |
| osc_high (GHz) | >= 6.0 | 7.77 | 6.70 | 6.97 | 7.95 (a) | 8.55 | met |
| osc_overlap (%) | >= 10 | 79.9 | 68.0 | 59.1 | 88.1 (a) | 87.3 | met |
| band_step, own (%) | <= 12 | 11.99 | 12.52 | 12.19 | 11.19 (a) | 11.34 | pending |
| band_top_vmid, own (GHz) | >= 6.6 | 7.93 | 7.26 | 7.12 | 8.31 (a) | 8.01 | met |
| band_bottom_vmid, own (GHz) | <= 2.7 | 2.12 | 1.70 | 1.77 | 2.49 (a) | 2.60 | met |
| band_width, own (%) | >= 25 | 41.4 | 31.7 | 24.2 | 55.3 (a) | 51.2 | pending |
| vco_duty_low, vco_duty_high, own (%) | 45..55 | 46.4..51.4 | 45.6..51.4 | 45.3..50.8 | 44.9..52.5 (a) | 46.9..51.3 | pending (vco_duty_low) |
| band_code_rising, own | 1 | 1 | 1 | 1 | 1 (a) | 1 | met |
| div_errors | 0 | 0 | 0 | 0 | 0 | 0 | met |
| div_low (GHz) | <= 0.4 | 0.4 | 0.4 | 0.4 | 0.4 | 0.4 | met |
| div_high (GHz) | >= 6.6 | 11.12 | 9.53 | 8.89 | 12.50 | 12.32 | met |
| div_reach (%) | >= 0 | 0 | 0 | 0 | 0 | 0 | met |
| heal_repair, heal_flag, heal_false (own) | <= 2, 1, 0 | 0, 1, 0 | 0, 1, 0 | 0, 1, 0 | 0, 1, 0 | 0, 1, 0 | met |
| bw_low (MHz) | >= 8 | 5.88 | 3.33 | 5.83 | 6.20 | 8.56 | pending |
| bw_high (MHz) | <= 20 | 45.1 | 29.3 | 23.7 | 58.3 | 47.6 | pending |
| phase_margin (deg) | >= 50 | 21.9 | 42.8 | 43.3 | 16.6 | 19.7 | pending |
| relock_step (us) | <= 1 | 0.84 | 0.68 | 1.28 | 0.65 | 0.42 | pending (ss_hot) |
| relock_cold (us) | <= 5 | 2.35 | 2.66 | 2.66 | 2.09 | 2.47 | met |
| cp_leakage, own (% of Icp) | <= 0.5 | 0.0002 | 0.0002 | 0.0001 | 0.0002 | 0.0003 | met |
| lock (us) | <= 1 | 0.085 | no figure | 0.021 | no figure | no figure | pending |
| lock_typical (us) | <= 1 | 0.085 | | | | | met |
| lock_stays, own | 1 | 1 | no figure | 1 | no figure | no figure | pending |
| model_settle (%) | <= 20 | 25.0 | no figure | 33.3 | no figure | no figure | pending |
| model_peak (%) | <= 20 | 12.8 | no figure | 3.6 | no figure | no figure | pending |
| loop_count | 0 | 0 | no figure | 0 | no figure | no figure | pending |
| loop_sign | 1 | 0 | no figure | 0 | no figure | no figure | pending |
| power (mW) | <= 12 | 1.47 | | | | | met |
| lor_trip (periods) | <= 8 | 5.20 | 5.02 | 7.41 | 3.49 | 5.10 | met |
| lor_trip_floor, own (periods) | >= 3 | 4.88 | 4.69 | 6.92 | 3.30 | 4.79 | met |
| refmon_cases rows, own (fbdead_quiet, fbdead_trip 8, fbdead_trip_late 9, sticky, clear, lor rows, forced_hold_gate, reset_on_ref) | as named | held | held | held | held | held | met |
| logic_failures, logic_reset, lor_detect (periods) | 0, 0, <= 16 | 1, 0, 7.03 | | | | | see below |
| jitter, spur, lock_window, lock_window_floor, postdiv_pulse, flow_* | see the limits | not built yet | | | | | pending |

(a) In the CI run bench osc stopped at ff_cold at its 12-minute time-out (now 40 minutes). These figures come from
`signoff sim signoff/pll.toml osc --corner ff_cold` on the circuits of commit 92a47e9 (779 s of CPU).

The loop figures come from bench loop's two runs. lock, lock_stays, static phase and the model comparison come
from the settling run (transistor pfd, cp, lpf and bias with a behavioural ring and divider), and loop_count,
loop_sign and power from the ten cycles with every block on transistors. At ss_cold, ff_cold and ff_hot the
settling run stopped with a singular matrix, so the bench printed no figure there.

In that run logic_failures read 1: the reference-loss case waited for the band search to count at band 4
for N = 18, a band that the search no longer visits with the redesigned ring, so the case could not start. The
case now stops the reference in the search's first count (band 8, N = 24), and bench logic gives failures 0,
reset_unknown_outputs 0 and lor_ref_periods 7.85 (`signoff sim signoff/pll.toml logic --corner tt` on commit
92a47e9). fault_logic_lor_broken failed in that run for the same reason (the row failed without the fault), and
fault_heal_removed was caught.

The lock transient below (phase error of each reference edge, and vctrl) is the whole transistor loop at tt on
the first-cut circuits, from the CI run of commit eb25e2b, before the oscillator, monitor, counters and pump were
redesigned. `make lock` on the final circuits had not finished after 95 CPU-minutes when this session ended.

![lock at tt](doc/lock_tt.png)

## Simulation cost

CPU time of each bench a corner, as each printed it (cpu_s) in the CI run of commit 8b466bf. The run took
19,547 s of CPU (326 CPU-minutes) and 61 minutes of wall time on 8 cores, with `make lock` running beside it and,
for its last 20 minutes, two runs of `make refmon-sweep`. This is twice the 160 CPU-minutes that CI must stay
under (listed in `signoff/pending` as ci_budget), and on a machine of two cores it would not finish within CI's
120 minutes.

| bench | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| osc | 438 s | 299 s | 270 s | stopped at its 12-minute time-out | 305 s |
| div | 570 s | 573 s | 536 s | 608 s | 542 s |
| model | 366 s | 377 s | 339 s | 540 s | 362 s |
| loop | 998 s | stopped in the settling run | 960 s | stopped in the settling run | stopped in the settling run |
| refmon | 328 s | 446 s | 414 s | 427 s | 850 s |
| refmon_cases | 1,275 s | 1,334 s | 1,366 s | 1,426 s | 1,577 s |
| logic (once) | 347 s | | | | |
| fault_logic_lor_broken, fault_heal_removed (once) | 344 s of wall time together | | | | |

Outside CI: the whole transistor loop (`make lock`) costs about 12 s of CPU a nanosecond of circuit time, about
85 CPU-minutes at tt, and the refmon sweep (`make refmon-sweep`) about 2,960 s of CPU a corner.

## Set-up and the two commands

The project needs ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT` (BSIM-CMG OSDI models, and the kit's LVT
cell netlist for the benches' kit-inverter drivers), Icarus Verilog 13, Verilator 5, Yosys with read_slang,
Python 3, GNU make, and **signoff**, the project's sign-off tool (`signoff help`). The Python packages (NumPy,
SciPy, Matplotlib, pytest, cocotb) are listed in requirements.txt, and both commands below install them first.
signoff's last line is its verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every miss
is on the pending list, which is not a sign-off.

- `make lock` runs the main job: the whole transistor loop at tt from preset codes (0.42 us, all ten blocks on
  transistors, about 85 CPU-minutes). It prints the lock time, power and the codes it preset, and writes the
  lock-transient plot doc/lock_tt.png.
- `make test` runs the tests of the project's own measurement code (tests/), prints `signoff/pending` (every row
  not met and every part not built yet, with its reason), then runs `signoff run signoff/pll.toml` on every core:
  every row at every corner, ending with signoff's verdict. CI runs it through `.ci/run`.

Other targets: `make lock-corners` (the whole loop at every corner, `make -j2 lock-corners` for two at a time),
`make refmon-sweep` (fb's phase against ref swept at every corner, about 50 CPU-minutes a corner),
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

# Jorvane: a per-tile clock PLL on ASAP7

Jorvane is an integer-N charge-pump PLL IP for a many-tile accelerator, on ASAP7 LVT FinFETs (predictive
models, pre-layout), 0.7 V +-5 %, -40..110 C. It locks a three-stage current-starved ring oscillator
(3.0..6.0 GHz, 16 bands) to a 250 MHz reference through a self-healing TSPC /4/5 prescaler and pulse-swallow
counters (N = 4P + S = 12..24), and gives each tile 0.75..6.0 GHz through a /1 /2 /4 post-divider into 50 fF.
The analog blocks are hand-written SPICE subcircuits for ngspice; the control logic (SystemVerilog, clocked from
the feedback clock) and the NumPy/SciPy loop model are not built yet. Status: the whole loop locks on
transistors at the typical corner; see the table of results and `signoff/pending`.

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
       └──►│ (ref +  │ fbdead │ gate_l, hold_l, heal_clr│   (not built yet)
   rst_n ─►│  fb)    │───────►└─────────────────────────┘
           └─────────┘ rstb_a (analog reset, released on ref); hold, gate (forced by lor, fbdead)
```

## Results

Figures of the last whole sign-off run, `signoff run signoff/pll.toml` on a clean clone of commit eb25e2b
(`bash .ci/run`, 2026-12-20, 89 minutes on 8 cores), unless the row says otherwise; the commits after it change
only the pending list, the documents, the own row lock_stays (read from the same runs) and two printed CPU
figures. Every row of the specification is listed; a row not met or not built
yet stands in `signoff/pending` with its reason.

| row | limit | figure | corners | status |
|---|---|---|---|---|
| lock_typical: lock from preset codes, tt | <= 1.0 us | 0.197 us (band 11, icp 011, static phase error -2.3 ps) | tt | met |
| lock: the same at every corner | <= 1.0 us | tt 0.197, ss_cold 0.205, ff_cold 0.149, ff_hot 0.197 us; ss_hot no lock in 0.42 us (top band 5.30 GHz at vmid) | all five | pending |
| power: whole loop locked at 6.0 GHz, /1 into 50 fF | <= 12 mW | 0.63 mW | tt | met |
| band_code_rising (own row): higher b is faster | 1 | 1 (b0..b15 at vmid: 2.57..7.87 GHz at tt) | all five | met |
| lock_stays (own row): in lock to the end of the run | 1 | 0 at tt (a 25 mV step of vctrl 0.22 us after lock, cause not found yet) | all five | pending |
| lor_trip: reference stop to lor, worst seed | <= 8 periods | tt 5.5, ss_cold 4.9, ff_cold 3.6; ff_hot 9.99, ss_hot 9.0 | all five, 8 seeds | pending |
| lor_trip_floor (own row) | >= 3 periods | 3.1 at ff_cold; ss_hot seed 202 gives no trip within 10 | all five, 8 seeds | pending |
| fbdead_quiet (own row, case S1): no trip in lock or at fb = 125 MHz | 0 | 0 | all five | met |
| fbdead_trip (own row, case S1) | 8..9 periods | 8; 7 at ss_cold | all five | pending |
| fbdead_sticky, lor_sticky, lor_rearm, lor_clear, lor_quiet, forced_hold_gate, reset_on_ref (own rows, cases S1, S3, R1) | as named | all held | all five | met |
| osc_*, div_*, heal_*, spur, lock_window*, postdiv_pulse | see the limits | benches not built yet | | pending |
| bw_*, phase_margin, relock_*, jitter, model_settle, model_peak | see the limits | the model is not built yet | | pending |
| logic_failures, lor_detect, flow_* | see the limits | the logic and its flow are not built yet | | pending |

The lock transient at tt (phase error of each reference edge, and vctrl), from that run's bench loop:

![lock at tt](docs/lock_tt.png)

Simulation cost of that run, each corner's run on a core of its own: bench loop 3,840..4,060 s of CPU a corner
(its own cpu_*_s figures; 0.42 us of the whole transistor loop, about 800 devices, 4 ps maximum step) and
4,930 s at ff_cold, where 4 and 3.6 ps stalled early and 3.2 ps served; bench refmon_cases 380..610 s a corner and 1,050 s at ff_cold, bench
refmon (8 seeds) 640..710 s and 1,710 s at ff_cold (wall time of each run on a fully loaded machine: these two
benches did not yet print their CPU time; they do now, as cpu_s). The lock figure with the maximum step halved (2 ps) is
not shown yet: that run needs about two hours of one core and did not finish in this session.

## Set-up and the two commands

The project needs ngspice 45 (with OSDI), the ASAP7 kit under `$PDK_ROOT` (BSIM-CMG OSDI models), Python 3
with NumPy, SciPy and Matplotlib (`python3 -m pip install numpy scipy matplotlib`), GNU make, and **signoff**,
the project's sign-off tool (`signoff help`). signoff's last line is its verdict: only **SIGNOFF PASS** is signed
off; SIGNOFF OPEN means every miss is on the pending list, which is not a sign-off.

- `make lock`: the main job. The whole transistor loop at the typical corner (`signoff sim signoff/pll.toml
  loop --corner tt`), printing the lock time, power and the codes it preset, and its lock-transient plot
  `docs/lock_tt.png`. It took 4,050 s of CPU for the loop in the CI run of commit eb25e2b.
- `make test`: the tests. Prints `signoff/pending` (every row not met and every part not built yet, with its
  reason), then `signoff run signoff/pll.toml`: every row at every corner, ending with signoff's verdict. CI
  runs it through `.ci/run`, which installs what it uses.

Other targets: `make sizing` (the sizing tables), `make loop-halfstep` (the loop at tt with the maximum step
halved), `make loop-dev STANDIN=vco,bias` (the loop with behavioural stand-ins), `make check-NAME` (a block
designer's check deck at tt, for example `make check-pfd_check`).

## Layout

```
circuits/   one .subckt a leaf block; pll.sp joins them; wires_1x/2x.spice (the wire load a net)
sizing/     sweep.py and the tables it writes (current per fin, gm/ID, inverter delay at tt)
benches/    loop.py (bench loop), refmon.py and refmon_cases.sp (the reference monitor), mismatch.py (seeds),
            standins.sp (behavioural stand-ins), *_check*.sp (the block designers' check decks at tt)
signoff/    pll.limits.toml (the locked limits), pll.toml (cells, benches, the project's own rows), pending
docs/       datasheet.md, review.md (each review finding and what covers it), lock_tt.png
notes/      failures.md: each design failure, its cause and its fix
```

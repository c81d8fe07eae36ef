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

RESULTS_TABLE

## Set-up and the two commands

The project needs ngspice 45 (with OSDI), the ASAP7 kit under `$PDK_ROOT` (BSIM-CMG OSDI models), Python 3
with NumPy, SciPy and Matplotlib (`python3 -m pip install numpy scipy matplotlib`), GNU make, and **signoff**,
the project's sign-off tool (`signoff help`). signoff's last line is its verdict: only **SIGNOFF PASS** is signed
off; SIGNOFF OPEN means every miss is on the pending list, which is not a sign-off.

- `make lock`: the main job. The whole transistor loop at the typical corner (`signoff sim signoff/pll.toml
  loop --corner tt`), printing the lock time, power and the codes it preset, and its lock-transient plot
  `docs/lock_tt.png`. About an hour of one core.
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

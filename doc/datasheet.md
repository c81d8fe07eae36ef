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

SECTION_PINS

SECTION_OPERATION

SECTION_LOGIC

SECTION_BLOCKS

SECTION_RESULTS

SECTION_LOOP

SECTION_MODEL

## Carried from the 65 nm original

"A 65-nm CMOS Implementation of Efficient PLL Using Self-Healing Prescalar" (section III, section IV) used a
1.2 V supply, ratios 4 to 131 with a 5-bit program counter and a 3-bit swallow counter, and a TDC-calibrated
pump. Jorvane carries it to 0.7 V on ASAP7 as follows:
- The detector keeps the original's idea (compare a floating node with a held copy, then latch an enable that
  turns on compensators), but watches the first stage's floating node with a static shadow latch and a
  comparator gated by the clock itself, since at 0.7 V there is no headroom for the original's pulse
  generator and cascoded pair.
- The ratio range is 12 to 24 (a 3-bit P of 3 to 6 and a 3-bit S with S <= P), since the ring covers 3.0 to
  6.0 GHz from one 250 MHz reference. The swallow counter keeps the original's three bits.
- The pump is matched by a replica amplifier in place of the original's 4-bit TDC calibration of the down
  current, and its current comes from a per-band table in the logic.

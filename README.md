# ISAVO

ISAVO is a 10-bit voltage-output tuning DAC hard macro on SKY130. It turns a 1.8 V code into
0.2 to 1.6 V on the 20 pF varactor of a frequency-hopping transmitter's LC oscillator, with INL
within 1.5 mV untrimmed (endpoint fit), power-down with the pin held low, and a defined wake-up
sequence with a READY flag. The analog supply is 3.0-3.6 V on g5v0d10v5 devices, the logic runs
at 1.62-1.98 V from a 10 MHz clock, and the two ladder references are 0.8 V and 0.1 V.

Milestone one (this state): the whole macro exists at transistor level (five xschem leaf cells
wired by a hand-written SPICE level) with its control logic in SystemVerilog, run in ngspice through
d_cosim on a Verilator build, and it converts codes at typical. Corners, mismatch and the drawn
ladder are milestone two; the real-number model, the sequencer's own benches and flow, and the
datasheet are milestone three.

## Block diagram

```
        1.8 V domain (VDDL)                      3.3 V domain (VDDA)
 CLK ──┐                            ┌──────────────────────────────────────────────────────┐
 RST_N ┤ isavo_ctrl (SystemVerilog) │ 24 x isavo_ls      isavo_ladder           isavo_buf   │
 EN ───┤  EN synchroniser           │  skewed latch      15 MSB legs (2R)       PMOS input, │
 CODE ─┤  code register ─ therm[15],│─ level shifters ─► + 6-bit R-2R (2R) vlad folded      │
       │  bin[6], registered        │  1.8 -> 3.3 V      NMOS switch pairs ───► cascode +   │
 READY◄┤  wake-up sequencer:        │  (t, tb per line)  VREFH 0.8 V, VREFL 0.1 V  Miller,x2│
       │  bias_en, buf_en, out_en   │                                              │     vo │
       └────────────────────────────│─ isavo_bias: beta multiplier + start-up ─ib──┘      │ │
                                    │  isavo_outsw: transmission gate vo -> VOUT, pull-down◄┘ │
                                    └──────────────────────────────────────────┬───────────┘
                                                                               VOUT ── 20 pF varactor
```

| file | what |
|---|---|
| xschem/isavo_ls.sch, isavo_bias.sch, isavo_ladder.sch, isavo_buf.sch, isavo_outsw.sch | the five leaf cells (the ladder's schematic is written by xschem/gen_isavo_ladder.py) |
| spice/isavo_analog.spice | the analog level: 24 shifters, bias, ladder, buffer, output switch |
| rtl/isavo_ctrl.sv | EN and reset synchronisers, code register and thermometer decoder, wake-up sequencer |
| benches/*.sp, benches/lib/ | plain ngspice decks, one per row group; the varactor load; the d_cosim subcircuit of isavo_ctrl |
| signoff/isavo.toml | the sign-off configuration; signoff/isavo.limits.toml is the locked copy of the specification's limits |
| signoff/pending | every row not met and every part not built yet, each with its reason |
| docs/review.md, docs/design-notes.md | the review table (DR1-DR11 and later cases) and the design failures met |

## Results

RESULTS_TABLE

## Commands

    make          # netlists from xschem, the Verilator object for d_cosim, then the system bench at tt
    make check    # CI's check: build, signoff run on every configuration in signoff/, print signoff/pending

`make bench-NAME` runs one bench at tt while designing (`signoff sim signoff/isavo.toml NAME --corner tt`).
`bash .ci/run` installs what the check needs and runs `make check` on a clean build.

## Tools

The project needs `signoff` (the project's sign-off command, installed on this machine kind),
ngspice 45, xschem, Verilator and the sky130A kit under $PDK_ROOT. signoff's last line is its
verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is on the pending
list (signoff/pending), which CI prints.

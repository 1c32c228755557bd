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
| xschem/isavo_ls.sch, isavo_bias.sch, isavo_ladder.sch, isavo_buf.sch, isavo_outsw.sch | the five leaf cells, edited as schematics |
| spice/isavo_analog.spice | the analog level: 24 shifters, bias, ladder, buffer, output switch |
| rtl/isavo_ctrl.sv | EN and reset synchronisers, code register and thermometer decoder, wake-up sequencer |
| benches/*.sp, benches/lib/ | plain ngspice decks, one per row group; the varactor load; the d_cosim subcircuit of isavo_ctrl |
| signoff/isavo.toml | the sign-off configuration; signoff/isavo.limits.toml is the locked copy of the specification's limits |
| signoff/pending | every row not met and every part not built yet, each with its reason |
| doc/review.md, doc/design-notes.md | the review table (DR1-DR11 and later cases) and the design failures met |

## Results

Figures from `signoff run signoff/isavo.toml` in CI (`bash .ci/run` on a clean clone of commit e188203), all leaves simulated from their schematics; each cell names its bench and corner.

| row | bench figure | limit | at tt | worst (corner) | state |
|---|---|---|---|---|---|
| inl | inl.inl_mv | <= 1.5 mV, every corner | 0.1728 mV | 0.1877 mV (ff_hot) | met, on the schematic |
| inl_mismatch | inl.inl_mv | <= 1.5 mV, each of 30 samples at tt | mean 0.265, sigma 0.0427 over 30 samples mV | 0.3658 mV (tt sample 9) | met, on the schematic |
| wakeup | wakeup.t_wake_us | <= 5 us, every corner | 2.989 us | 3.459 us (ss_cold) | met, on the schematic |
| settling | settle.t_settle_us | <= 2 us, every corner | 0.574 us | 0.8657 us (ss_cold) | met, on the schematic |
| phase_margin | stability.pm_deg | >= 55 deg, 5-50 pF, every corner | 85.41 (5p), 77.27 (20p), 63.97 (50p) deg | 62.17 deg (ff_hot cload=50p) | met, on the schematic |
| i_active | supply.iactive_ua | <= 300 uA at tt | 200.2 uA | 200.2 uA (tt) | met, on the schematic |
| i_powerdown | supply.ipd_ua | <= 1 uA at ff_hot | - uA | 0.06502 uA (ff_hot) | met, on the schematic |
| system | system.misses | <= 0 misses, every corner | 0  | 0  (tt) | met, on the schematic |
| bias_startup | startup.t_start_us | <= 2 us, every corner | 0.1162 us | 0.2499 us (ff_hot) | met, on the schematic |
| system_tt | system.misses | <= 0 misses at tt (project row) | 0  | 0  (tt) | met, on the schematic |
| ready_margin | wakeup.ready_margin_us | >= 0.1 us (project row, DR7) | 1.312 us | 0.8416 us (ss_cold) | met, on the schematic |
| pm_open | stability.pm_open_deg | >= 55 deg (project row, DR9) | 88.75 deg | 87.49 deg (ff_hot) | met, on the schematic |
| vddl_off_iref | system.iref_vddl_off_ua | <= 1 uA (project row, second review case 1) | 3.091e-05 uA | 0.01552 uA (ff_hot) | met, on the schematic |

Not built yet, each on signoff/pending: the real-number model (model_inl), the stretch row fhss_error, the sequencer's bench, reset test and flow (ctrl_*), the drawn ladder, the datasheet and the four planted faults. The whole CI run took 911 s on 8 cores (same run).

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

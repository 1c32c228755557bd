# ISAVO review table

The project's record of the design review of the plan (the findings DR1-DR11 of "ISAVO design
review of the plan") and of the cases from the second review of the plan, each with the bench or
run that covers it and its state now. A state names the run that showed it.

## Design review of the plan

| finding | covered by | state now |
|---|---|---|
| DR1 reference-impedance INL (10 ohm references, R-2R current) | inl bench at every corner (prints inl_code, the worst code); unit R >= 80 kOhm at ff_hot | STATE_DR1 |
| DR2 unit resistor size (W 1.41 x L about 415 um) | isavo_ladder units; inl_mismatch (30 samples at tt), inl at ff_hot | STATE_DR2 |
| DR3 mismatch share for 30 passes of 30 | inl_mismatch row: 30 fixed-seed samples at tt, every sample judged; spread in the run's values | STATE_DR3 |
| DR4 buffer speed at ss_cold | settling and wakeup rows at ss_cold | STATE_DR4 |
| DR5 input pair and output stage headroom at the hot corners | inl and phase_margin at fs_hot and ff_hot; the pair's n-well on VDDA in isavo_buf | STATE_DR5 |
| DR6 level shifter at fs_cold; enables with VDDL off | system bench at fs_cold, its phase A (VDDA up, VDDL at 0); isavo_ls skewed latch | STATE_DR6 |
| DR7 READY before VOUT settled | system bench phase C and G (VOUT within 1 LSB at READY's edge); ready_margin project row (>= 0.1 us) | STATE_DR7 |
| DR8 power-down current after activity | supply bench (ipd after 20 us of activity-then-power-down); system phase E; planted fault not built yet (pending) | STATE_DR8 |
| DR9 stability at one operating point, switch open | stability bench at codes 0, 512, 1023 and 5/20/50 pF; pm_open project row | STATE_DR9 |
| DR10 start-up after slow supply ramps | startup bench: en step, 1 us and 1 ms ramps, floored at 0, run length if it never starts | STATE_DR10 |
| DR11 figure definitions (LSB, final, EN phase, max abs INL) | wakeup, settle, inl and system benches convert codes 0 and 1023 themselves; EN 2 ns after a CLK edge | STATE_DR11 |

## Second review of the plan (cases found by reading the plan and the specification)

| case | what held | covered by | state now |
|---|---|---|---|
| 1. With VDDL off the code shifters turn on both switches of every leg | It held for the plan: only the enable shifters were defined with VDDL at 0, and a plain cross-coupled pair rises on both sides. | isavo_ls is one skewed latch for all 24 shifters, resolving to out low, outb high with VDDL at 0; system bench phase A counts a VREFH current over 1 uA as a miss | STATE_C1 |
| 2. The stability bench leaves out the pole at the divider tap | It held for a plain voltage break at the tap: the tap no longer drives the gate's capacitance. | stability bench injects voltage and current at the break (Tian's method), so the tap keeps its load | STATE_C2 |

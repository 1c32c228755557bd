# ISAVO review table

The project's record of the design review of the plan (the findings DR1-DR11 of "ISAVO design
review of the plan") and of the cases from the second review of the plan, each with the bench or
run that covers it and its state now. A state names the run that showed it.

## Design review of the plan

| finding | covered by | state now |
|---|---|---|
| DR1 reference-impedance INL (10 ohm references, R-2R current) | inl bench at every corner (prints inl_code, the worst code); unit R >= 80 kOhm at ff_hot | met on the schematic ladder: inl_mv 0.1728 mV at tt, worst 0.1877 mV at ff_hot (worst code 171 at tt, ss_cold, ff_hot, fs_cold; 789 at fs_hot), signoff run in CI, commit e188203; unit 87.4 kOhm at ff_hot (scratch run of the ladder). The drawn ladder is milestone two (pending). |
| DR2 unit resistor size (W 1.41 x L about 415 um) | isavo_ladder units; inl_mismatch (30 samples at tt), inl at ff_hot | met: W 1.41 x L 415 um units, 95.8 kOhm at tt; inl_mismatch worst 0.3658 mV of 30 samples, signoff run in CI, commit e188203 |
| DR3 mismatch share for 30 passes of 30 | inl_mismatch row: 30 fixed-seed samples at tt, every sample judged; spread in the run's values | met: 30 of 30 samples within 1.5 mV; inl_mv mean 0.265 mV, sigma 0.043 mV, largest 0.3658 mV (sample 9), signoff run in CI, commit e188203 |
| DR4 buffer speed at ss_cold | settling and wakeup rows at ss_cold | met: settling 0.866 us and wake-up 3.459 us at ss_cold (limits 2 and 5 us), signoff run in CI, commit e188203; the buffer alone wakes in 1.20 us at ss_cold (switch open, scratch run), over its 1.0 us slot of the plan, so at ss_cold the output switch closes before the buffer has settled; the wake-up row still holds |
| DR5 input pair and output stage headroom at the hot corners | inl and phase_margin at fs_hot and ff_hot; the pair's n-well on VDDA in isavo_buf | met: inl 0.1751 mV at fs_hot and 0.1877 mV at ff_hot; phase margin 64.3 deg (fs_hot) and 62.2 deg (ff_hot) at 50 pF, signoff run in CI, commit e188203; the buffer's first stage is a folded cascode with its fold nodes near 0.3 V (design notes) |
| DR6 level shifter at fs_cold; enables with VDDL off | system bench at fs_cold, its phase A (VDDA up, VDDL at 0); isavo_ls skewed latch | met: system 0 misses at fs_cold, phase A included (VOUT < 10 mV, nothing biased, VREFH current 17 pA), signoff run in CI, commit e188203 |
| DR7 READY before VOUT settled | system bench phase C and G (VOUT within 1 LSB at READY's edge); ready_margin project row (>= 0.1 us) | met: system phases C and G at every corner (0 misses); ready_margin least 0.84 us at ss_cold, signoff run in CI, commit e188203 |
| DR8 power-down current after activity | supply bench (ipd after 20 us of activity-then-power-down); system phase E; planted fault not built yet (pending) | met: ipd 0.065 uA at ff_hot after activity; system phase E at every corner, signoff run in CI, commit e188203. The planted fault (a power-down device left out) is not built yet and stands on the pending list. |
| DR9 stability at one operating point, switch open | stability bench at codes 0, 512, 1023 and 5/20/50 pF; pm_open project row | met: least phase margin 62.2 deg (ff_hot, 50 pF) over codes 0, 512, 1023 and 5/20/50 pF; pm_open least 87.5 deg (ff_hot), signoff run in CI, commit e188203 |
| DR10 start-up after slow supply ramps | startup bench: en step, 1 us and 1 ms ramps, floored at 0, run length if it never starts | met: t_start worst 0.250 us (ff_hot, en step); 1 us ramps 0.015 us, 1 ms ramps 0 (floored), signoff run in CI, commit e188203 |
| DR11 figure definitions (LSB, final, EN phase, max abs INL) | wakeup, settle, inl and system benches convert codes 0 and 1023 themselves; EN 2 ns after a CLK edge | met: the benches print lsb_mv (1.3671 mV at tt) from their own codes 0 and 1023, signoff run in CI, commit e188203 |

## Second review of the plan (cases found by reading the plan and the specification)

| case | what held | covered by | state now |
|---|---|---|---|
| 1. With VDDL off the code shifters turn on both switches of every leg | It held for the plan: only the enable shifters were defined with VDDL at 0, and a plain cross-coupled pair rises on both sides. | isavo_ls is one skewed latch for all 24 shifters, resolving to out low, outb high with VDDL at 0; system bench phase A counts a VREFH current over 1 uA as a miss | fixed and kept as the project row vddl_off_iref: VREFH current 31 pA at tt, 15.5 nA at ff_hot (limit 1 uA); system 0 misses at every corner, signoff run in CI, commit e188203 |
| 2. The stability bench leaves out the pole at the divider tap | It held for a plain voltage break at the tap: the tap no longer drives the gate's capacitance. | stability bench injects voltage and current at the break (Tian's method), so the tap keeps its load | fixed: the stability bench combines a voltage and a current injection at the break (isavo_buf carries the two zero-valued probes); least margin 62.2 deg at ff_hot, 50 pF, signoff run in CI, commit e188203. The margin a plain voltage break would read was not run. |

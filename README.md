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

## Measurements

Each bench's measurement text is a file of its own, benches/meas/BENCH.meas, included by the bench
after its analysis and by the bench's tests; the stability bench includes stability_pair.meas in its
loop over codes and stability.meas after it. Figures print as `name = number`. LSB is always the
run's own endpoint LSB, (V(1023) - V(0))/1023, from V(0) and V(1023) read in the same run. "No
figures": the measurement prints its reason, ending "no figures", and ends ngspice with exit status
1. A failed ngspice `meas` keeps its old value, so each measured value starts at 1e9 and is checked.

**inl** (rows inl, inl_mismatch). The code steps every tc = 5 us; V(k) is VOUT at k tc.
- inl_mv: max over k of |INL(k)|, INL(k) = V(k) - V(0) - k LSB; inl_code: the first k where it is largest.
- dnl_max_lsb, dnl_min_lsb: the largest and least DNL(k) = (V(k) - V(k-1))/LSB - 1, k = 1 to 1023.
- lsb_mv: the endpoint LSB.
- No figures: fewer than 1024 readings of VOUT (no VOUT, or a short run: ngspice clamps an index past
  a vector's end), or V(0) or V(1023) more than 50 mV off the ideal 0.2 V and 1.5986 V.

**settle** (row settling). Code 0 to 10 us, 1023 to 20 us, 0 to 30 us; the code lines switch 1 ns
after the CLK edges at 10 and 20 us. Finals: V(1023) is VOUT at 19.99 us, V(0) at 29.99 us.
- t_settle_up_us: from the edge at 10 us to the last sample (5 ns apart at most) in 10-19.99 us with
  |VOUT - V(1023)| over 1 LSB; t_settle_dn_us: from the edge at 20 us, in 20-29.99 us, against V(0).
- t_settle_us: the larger of the two.
- overshoot_up_mv: the peak of VOUT in 10-19.99 us minus V(1023); overshoot_dn_mv: V(0) minus the
  least VOUT in 20-29.99 us (design review MR3). lsb_mv; v1023 and v0 as read.
- No figures: an endpoint missing or more than 50 mV off the ideal transfer, or VOUT outside 1 LSB
  of final in the last 1 us of a segment (not settled within it).

**wakeup** (rows wakeup, ready_margin). EN rises at 2.052 us, 2 ns after a CLK edge (the longest
synchroniser wait), with code 1023 until 12.052 us, then code 0. V(1023) is VOUT at 12.05 us, V(0)
at 22.05 us.
- t_wake_us: from EN's rise to the last sample (10 ns apart at most) in 2.052-12.05 us with
  |VOUT - V(1023)| over 1 LSB.
- t_ready_us: from EN's rise to READY's first rise through 0.8 V; ready_margin_us: t_ready_us -
  t_wake_us (negative when READY comes first; design review DR7).
- overshoot_mv: the peak of VOUT in 2.052-12.05 us minus V(1023) (design review MR3). lsb_mv.
- No figures: an endpoint missing or more than 50 mV off the ideal transfer, VOUT outside 1 LSB of
  V(1023) in the last 1 us of the segment, or no READY rise after EN.

**stability** (rows phase_margin, pm_open; design review DR9). Passes: switch closed, then open,
each at codes 0, 512 and 1023, ac from 0.1 Hz to 1 GHz at 20 points a decade. The loop is broken at
the divider tap: Tv = -v(fb)/v(fbg) with Vstb injecting; Ti = -i/(1 + i), i = i(Vstb) from fb to
fbg, with Istb injecting; T = (Tv Ti - 1)/(Tv + Ti + 2) (Middlebrook's double injection, exact for
any linear loading at the break).
- `ugf_mhz_c<code>`: where |T| first falls through 0 dB (interpolated between points);
  `pm_deg_c<code>`: 180 deg plus the phase of T there.
- `gm_db_c<code>`: the least -|T| in dB over the points where the phase is at or below -180 deg;
  where it never gets there, -|T| at 1 GHz (a lower bound).
- `t0_db_c<code>`: |T| at 0.1 Hz; `vo_c<code>`: vo at the operating point, switch closed.
- pm_deg, ugf_mhz, gm_db: the least of the three codes, switch closed; `pm_open_deg_c<code>` and
  pm_open_deg (the least): the phase margin with the switch open.
- No figures: vo more than 50 mV off 2 (VREFL + (VREFH - VREFL) code/1024) with the switch closed,
  a pass where |T| never falls through 0 dB, or other than three passes of each state.

**supply** (rows i_active, i_powerdown, vout_pd). Means over windows of one transient, never an operating point.
- iactive_ua: the mean VDDA current over 15-20 us, enabled at code 512.
- ipd_ua: the mean over 30.1-40.1 us, EN low since 20 us (power-down after activity; design review DR8).
- midscale_shift_mv: the mean VOUT over 75-80 us (VDDA 3.6 V) minus the mean over 55-60 us (3.0 V).
- vout_pd_mv: the largest |VOUT| over 30.1-40.1 us, the pin in power-down after activity (row vout_pd).
- No figures: a window without VDDA current or VOUT, or a run shorter than 80 us (ngspice's meas
  avg over a window past the run's end gives 0 without failing).

**startup** (row bias_startup; design review DR10, MR2). Three bias cells, each into its real next
stages (ib1 into the buffer, ib2 into the output switch's gate drive, both enabled with the bias): a,
en steps at 2 us with VDDA steady; b and c, VDDA ramps from 0 in 1 us and in 1 ms with en high. A
cell's current is its ib1, the current the buffer receives; its final is the mean over 1.00-1.01 ms.
- t_start_a_us, t_start_b_us, t_start_c_us: from the case's reference (en's step at 2 us; VDDA final
  at 1 us; VDDA final at 1 ms) to the last sample (50 ns apart at most) with the cell's current
  outside 5% of its final, floored at 0. A cell whose final current is under 1 uA has not started,
  and its figure is the run after its reference (1008, 1009 and 10 us).
- t_start_us: the largest of the three; ibias_ua: case a's final current.
- No figures: a case's current missing, or a run shorter than 1.01 ms.

**system** (rows system, system_tt, vddl_off_iref; design review DR6-DR8, second review case 1).
CLK edges at 50 ns + k 100 ns; EN and CODE move 2 ns after an edge. Each failed check is one miss.
- A, VDDA up with VDDL at 0: VOUT under 10 mV at 3.5 us; mean VDDA and mean VREFH current over
  3-3.5 us each under 1 uA.
- B, reset with EN low: VOUT under 10 mV at 7.5 us; mean VDDA current over 7-7.5 us under 1 uA.
- C, wake-up at code 1023 from 8.052 us: at READY's first rise through 0.8 V, VOUT within 1 LSB of
  V(1023), VOUT at 18.05 us.
- D, code 0 (V(0) at 28.05 us), then 14 codes of 5 us each: each within 2 LSB of the endpoint line
  V(0) + k LSB at the end of its segment.
- E, EN low from 98.052 us: VOUT under 10 mV at 118 us; mean VDDA current over 113-118 us under 1 uA.
- F, wake-up at code 300 with EN dropped 1.5 us later: at 123 us VOUT under 10 mV and READY under
  0.5 V; mean VDDA current over 122.5-123.5 us under 1 uA.
- G, wake-up at code 700, code 300 then 600 during it: at READY's rise VOUT within 1 LSB of its value
  at 134 us, which is within 2 LSB of the line at 600.
- H, EN low, wake-up at code 900, RST_N low 142-144 us: at 143.5 us VOUT under 10 mV and READY under
  0.5 V; at 154 us READY at least 0.8 V and VOUT within 2 LSB of the line at 900.
- misses: the number of failed checks (miss_a to miss_h by phase); ready_us: from EN's rise at
  8.052 us to READY's first rise; iref_vddl_off_ua: phase A's mean VREFH current; lsb_mv.
- No figures: a reading that these checks need is missing (no vector, a READY edge that never
  comes, a run shorter than 154 us).

**Tests.** `make test` runs tests/run-meas over tests/cases/meas_*.sp: each a small ngspice deck
that makes signals with a known answer on the bench's node names and includes the same measurement
file. They check known answers (tight enough to catch a factor of 2, a swapped edge or sign), both
orders where a figure is the worst of several (settle up and down; the stability codes with the
worst first, in the middle and last; each of startup's cases), and garbled input (endpoints off, a
signal that never settles, a missing vector, a short run), which passes only when the measurement
refuses with its "no figures" line and exit status 1. They run in ngspice's HSPICE compatibility
mode, as the benches do under signoff. The runner prints a line a case and ends with
`meas: N passed, N failed`; a case listed in tests/misses with its reason prints as a listed miss
and does not fail. `make check` runs the tests, then signoff, and fails if either fails.

## Commands

    make          # netlists from xschem, the Verilator object for d_cosim, then the system bench at tt
    make test     # the measurement tests (tests/run-meas)
    make check    # CI's check: build, the measurement tests, signoff run on every configuration in signoff/, print signoff/pending

`make bench-NAME` runs one bench at tt while designing (`signoff sim signoff/isavo.toml NAME --corner tt`).
`bash .ci/run` installs what the check needs and runs `make check` on a clean build.

## Tools

The project needs `signoff` (the project's sign-off command, installed on this machine kind),
ngspice 45, xschem, Verilator and the sky130A kit under $PDK_ROOT. signoff's last line is its
verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is on the pending
list (signoff/pending), which CI prints.

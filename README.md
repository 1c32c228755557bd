# ISAVO

ISAVO is a 10-bit voltage-output tuning DAC hard macro on SKY130. It turns a 1.8 V code into
0.2 to 1.6 V on the 20 pF varactor of a frequency-hopping transmitter's LC oscillator, with INL
within 1.5 mV untrimmed (endpoint fit), power-down with the pin held low, and a defined wake-up
sequence with a READY flag. The analog supply is 3.0-3.6 V on g5v0d10v5 devices, the logic runs
at 1.62-1.98 V from a 10 MHz clock, and the two ladder references are 0.8 V and 0.1 V.
The datasheet is doc/datasheet.md; how each bench measures, and why, is in
[ISAVO measurements](doc/measurements.md); the design history is in the design notes.

## Block diagram

```
        1.8 V domain (VDDL)                      3.3 V domain (VDDA)
 CLK ──┐                            ┌──────────────────────────────────────────────────────┐
 RST_N ┤ isavo_ctrl (SystemVerilog) │ 24 x isavo_ls      isavo_ladder           isavo_buf   │
 EN ───┤  EN synchroniser           │  skewed latch      15 MSB legs (2R)       PMOS input, │
 CODE ─┤  code register ─ therm[15],│─ level shifters ─► + 6-bit R-2R (2R) vlad folded      │
       │  bin[6], registered        │  1.8 -> 3.3 V      NMOS switch pairs ───► cascode,    │
 READY◄┤  wake-up sequencer:        │  (t, tb per line)  VREFH 0.8 V, VREFL 0.1 V  class-AB │
       │  bias_en, buf_en, out_en   │                                              │     vo │
       │  pok: clears as RST_N ◄────│─ isavo_mon: VDDL present (resets the shifters,      │ │
       │                            │    cuts their input pull-downs), VDDA good -> pok_l │ │
       └────────────────────────────│─ isavo_bias: beta multiplier + start-up ─ib──┘      │ │
                                    │  isavo_outsw: soft close, then hard pull; pull-down ◄┘ │
                                    └──────────────────────────────────────────┬───────────┘
                                                                               VOUT ── 20 pF varactor
```

## Commands

    make          # netlists from xschem, the Verilator object for d_cosim, the layout, then the system bench at tt
    make test     # the tests of every figure script: tests/run-meas, run-ctrl, run-model, run-doc
    make check    # CI's check: build, the tests, signoff run on every configuration in signoff/, print signoff/pending
    bash .ci/run  # CI: installs what make check needs, runs it on a clean build, prints wall and CPU time

    signoff run signoff/isavo.toml   # the macro's sign-off (also isavo_ladder, isavo_buf, isavo_ls.toml); minutes: run it in the background
    make bench-NAME   # one bench at tt while designing (signoff sim signoff/isavo.toml NAME --corner tt)
    make layout       # the ladder's, the buffer's and the shifter's .mag and GDS under build/layout (Magic)
    make plots        # the datasheet's plots from fresh runs in build/plots, and make model-doc
    make datasheet-tables RUN="CI run of <commit>"   # the datasheet's tables from build/signoff/isavo and isavo_ladder
    make crossings    # outside CI: each block's shortest bench at the crossings (doc/crossings.md)

`make check` is the test command CI calls (.ci/run). `signoff run` ends with its verdict, and only
SIGNOFF PASS is signed off (Tools, below). ISAVO measurements, section Commands, has every make
target.

## Results

Figures from `signoff run` in CI: `bash .ci/run` on a clean clone of commit b328849, with an empty
HOME and matplotlib uninstalled first (.ci/run installed it): SIGNOFF PASS for isavo, isavo_buf,
isavo_ladder and isavo_ls, every planted fault caught (powerdown_device, ladder_unit,
sequencer_order, monitor_gate and monitor_hysteresis in isavo; msb_contact in isavo_ladder;
miller_via in isavo_buf; ls_cross_wire in isavo_ls), the tests of the figure scripts passed (meas
92, ctrl 18, model 60, doc 13). That run took 1818 s of wall time and 210.5 CPU-minutes with eight
runs at once on 8 cores. `make check` now runs the macro's sign-off on two cores: the final CI run,
on a clean clone of 65d596c, exit 0, SIGNOFF PASS for isavo, isavo_buf, isavo_ladder and isavo_ls, every fault caught, 6397 s and 217.6 CPU-minutes (over the budget: signoff/pending). The table is printed by
`python3 doc/results_table.py "CI run of b328849"` from that run's values; the netlist column says
what each bench simulated (the drawn ladder, buffer and level shifter extracted, capacitance only,
the other leaves as schematics; or no SPICE cells for the logic's benches and flow).

| row | figure | limit | at tt | worst (where) | netlist | state |
|---|---|---|---|---|---|---|
| inl | inl.inl_mv | <= 1.5 mV | 0.1718 mV | 0.1838 mV (ff_hot) | extracted ladder, buffer and level shifter, other leaves schematic | met |
| inl_mismatch | inl.inl_mv | <= 1.5 mV, each of 30 samples at tt | mean 0.2592, sigma 0.0619 over 30 samples mV | 0.3857 mV (tt sample 20) | extracted ladder, buffer and level shifter, other leaves schematic | met |
| wakeup | wakeup.t_wake_us | <= 5 us | 3.354 us | 3.679 us (ss_cold) | extracted ladder, buffer and level shifter, other leaves schematic | met |
| settling | settle.t_settle_us | <= 2 us | 0.6733 us | 1.094 us (ss_cold) | extracted ladder, buffer and level shifter, other leaves schematic | met |
| phase_margin | stability.pm_deg | >= 55 deg (cload 5p, 20p, 50p) | 85.22, 80.73, 71.99 deg | 70.85 deg (ff_hot cload=50p) | extracted ladder, buffer and level shifter, other leaves schematic | met |
| i_active | supply.iactive_ua | <= 300 uA at tt | 170.6 uA | 170.6 uA (tt) | extracted ladder, buffer and level shifter, other leaves schematic | met |
| i_powerdown | supply.ipd_ua | <= 1 uA at ff_hot | - uA | 0.37 uA (ff_hot) | extracted ladder, buffer and level shifter, other leaves schematic | met |
| system | system.misses | <= 0 | 0 | 0 (tt) | extracted ladder, buffer and level shifter, other leaves schematic | met |
| bias_startup | startup.t_start_us | <= 2 us | 0.1378 us | 0.2677 us (ff_hot) | extracted buffer, other leaves schematic | met |
| model_inl | model.inl_err_lsb | <= 0.3 LSB at tt | 0.0001249 LSB | 0.0001249 LSB (tt) | extracted ladder, buffer and level shifter, other leaves schematic | met |
| fhss_error | fhss.freq_err_khz | <= 25 kHz (stretch) | 5.625 kHz | 5.821 kHz (fs_hot) | extracted ladder, buffer and level shifter, other leaves schematic | met, printed only |
| ctrl_bench | ctrl_bench.failures | <= 0 at tt | 0 | 0 (tt) | no SPICE cells (logic) | met |
| ctrl_reset | ctrl_reset.unknown_outputs | <= 0 at tt | 0 | 0 (tt) | no SPICE cells (logic) | met |
| ctrl_route | ctrl_flow.route_violations | <= 0 at tt | 0 | 0 (tt) | no SPICE cells (logic) | met |
| ctrl_setup_slow | ctrl_flow.setup_slack_slow_ns | >= 0 ns at tt | 75.25 ns | 75.25 ns (tt) | no SPICE cells (logic) | met |
| ctrl_hold_slow | ctrl_flow.hold_slack_slow_ns | >= 0 ns at tt | 0.7956 ns | 0.7956 ns (tt) | no SPICE cells (logic) | met |
| ctrl_setup_fast | ctrl_flow.setup_slack_fast_ns | >= 0 ns at tt | 78.31 ns | 78.31 ns (tt) | no SPICE cells (logic) | met |
| ctrl_hold_fast | ctrl_flow.hold_slack_fast_ns | >= 0 ns at tt | 0.1073 ns | 0.1073 ns (tt) | no SPICE cells (logic) | met |
| system_tt | system.misses | <= 0 at tt | 0 | 0 (tt) | extracted ladder, buffer and level shifter, other leaves schematic | met |
| ready_margin | wakeup.ready_margin_us | >= 0.1 us | 1.347 us | 1.022 us (ss_cold) | extracted ladder, buffer and level shifter, other leaves schematic | met |
| ready_margin_mismatch | wakeup.ready_margin_us | >= 0.1 us, each of 10 samples at ss_cold | mean 1.006, sigma 0.0497 over 10 samples us | 0.9163 us (ss_cold sample 8) | extracted ladder, buffer and level shifter, other leaves schematic | met |
| gates_before_ready | wakeup.gate_margin_us | >= 0.2 us | 0.8659 us | 0.4567 us (fs_cold) | extracted ladder, buffer and level shifter, other leaves schematic | met |
| gates_before_ready_mismatch | wakeup.gate_margin_us | >= 0.2 us, each of 10 samples at ss_cold | mean 1.029, sigma 0.112 over 10 samples us | 0.8672 us (ss_cold sample 8) | extracted ladder, buffer and level shifter, other leaves schematic | met |
| step_at_ready | wakeup.t_step_ready_us | <= 2 us | 0.7685 us | 1.198 us (ss_cold) | extracted ladder, buffer and level shifter, other leaves schematic | met |
| pm_open | stability.pm_open_deg | >= 55 deg | 87.4 deg | 86.53 deg (ff_hot) | extracted ladder, buffer and level shifter, other leaves schematic | met |
| overshoot_up | settle.overshoot_up_mv | <= 10 mV | 0.0003539 mV | 0.0003539 mV (tt) | extracted ladder, buffer and level shifter, other leaves schematic | met |
| overshoot_dn | settle.overshoot_dn_mv | <= 10 mV | 1.877e-05 mV | 4.627e-05 mV (fs_hot) | extracted ladder, buffer and level shifter, other leaves schematic | met |
| wakeup_overshoot | wakeup.overshoot_mv | <= 10 mV | 6.234 mV | 6.442 mV (ff_hot) | extracted ladder, buffer and level shifter, other leaves schematic | met |
| pm_wide | stability.pm_deg | >= 55 deg (cload 1p, 100p) (stretch) | 86.36, 61.21 deg | 60.56 deg (ff_hot cload=100p) | extracted ladder, buffer and level shifter, other leaves schematic | met, printed only |
| noise_ldac | noise.ldac_dbc | <= -110 dBc/Hz | -113.6 dBc/Hz | -112.4 dBc/Hz (fs_hot) | extracted ladder, buffer and level shifter, other leaves schematic | met |
| vddl_off_iref | system.iref_vddl_off_ua | <= 1 uA | 8.132e-05 uA | 0.01573 uA (ff_hot) | extracted ladder, buffer and level shifter, other leaves schematic | met |
| vddl_loss_vout | vddl_loss.vout_mv | <= 10 mV | 3.802e-06 mV | 2.169e-05 mV (fs_hot) | extracted ladder, buffer and level shifter, other leaves schematic | met |
| vddl_loss_ivdda | vddl_loss.ivdda_ua | <= 1 uA | 0.115 uA | 0.1866 uA (fs_cold) | extracted ladder, buffer and level shifter, other leaves schematic | met |
| vddl_loss_ipeak | vddl_loss.ipeak_ua | <= 1000 uA (stretch) | 919.4 uA | 1364 uA (fs_cold) | extracted ladder, buffer and level shifter, other leaves schematic | missed, printed only |
| order_ready_early | supply_order.ready_early | <= 0 | 0 | 0 (tt) | extracted ladder, buffer and level shifter, other leaves schematic | met |
| order_misses | supply_order.order_misses | <= 0 | 0 | 0 (tt) | extracted ladder, buffer and level shifter, other leaves schematic | met |
| order_ready_lsb | supply_order.ready_lsb | <= 1 LSB | 0 LSB | 0.06875 LSB (fs_cold) | extracted ladder, buffer and level shifter, other leaves schematic | met |
| pok_hold | supply_order.pok_hold_us | >= 0.2 us | 1.86 us | 1.665 us (ff_hot) | extracted ladder, buffer and level shifter, other leaves schematic | met |
| mon_vddl_off | monitor.vddl_off_margin_v | >= 0.05 V | 0.1625 V | 0.1237 V (fs_hot) | extracted buffer and level shifter, other leaves schematic | met |
| mon_vddl_on | monitor.vddl_on_v | <= 1.55 V | 1.339 V | 1.47 V (fs_cold) | extracted buffer and level shifter, other leaves schematic | met |
| mon_vddl_hyst | monitor.vddl_hyst_v | >= 0.05 V | 0.125 V | 0.1102 V (fs_cold) | extracted buffer and level shifter, other leaves schematic | met |
| mon_vdda_off | monitor.vdda_off_margin_v | >= 0.1 V | 0.4733 V | 0.2096 V (ff_hot) | extracted buffer and level shifter, other leaves schematic | met |
| mon_vdda_on | monitor.vdda_on_v | <= 2.95 V | 2.522 V | 2.913 V (ss_cold) | extracted buffer and level shifter, other leaves schematic | met |
| mon_vdda_hyst | monitor.vdda_hyst_v | >= 0.05 V | 0.1169 V | 0.09948 V (fs_hot) | extracted buffer and level shifter, other leaves schematic | met |
| mon_pok_hold | monitor_tran.pok_hold_min_us | >= 0.2 us | 1.575 us | 1.406 us (ff_hot) | extracted buffer and level shifter, other leaves schematic | met |
| mon_pok_hold_max | monitor_tran.pok_hold_max_us | <= 5 us | 2.101 us | 3.279 us (ss_cold) | extracted buffer and level shifter, other leaves schematic | met |
| mon_joint | monitor_tran.joint_margin_v | >= 0 V | 0.2662 V | 0.1372 V (fs_hot) | extracted buffer and level shifter, other leaves schematic | met |
| mon_noise | monitor_tran.noise_extra_edges | <= 0 | 0 | 0 (tt) | extracted buffer and level shifter, other leaves schematic | met |
| mon_dip_runts | monitor_tran.dip_runts | <= 0 | 0 | 0 (tt) | extracted buffer and level shifter, other leaves schematic | met |
| mon_trip_delay | monitor_tran.trip_delay_us | <= 2 us | 0.6428 us | 1.325 us (fs_hot) | extracted buffer and level shifter, other leaves schematic | met |
| mon_vddl_off_mismatch | monitor.vddl_off_margin_v | >= 0.05 V, each of 10 samples at fs_cold, ss_cold | mean 0.1455, sigma 0.00987 over 20 samples V | 0.1287 V (fs_cold sample 1) | extracted buffer and level shifter, other leaves schematic | met |
| mon_vdda_off_mismatch | monitor.vdda_off_margin_v | >= 0.1 V, each of 10 samples at fs_cold, ss_cold | mean 0.6701, sigma 0.0876 over 20 samples V | 0.5591 V (ss_cold sample 7) | extracted buffer and level shifter, other leaves schematic | met |
| dnl_max | inl.dnl_max_lsb | <= 0.5 LSB (stretch) | 0.03605 LSB | 0.03956 LSB (ff_hot) | extracted ladder, buffer and level shifter, other leaves schematic | met, printed only |
| dnl_min | inl.dnl_min_lsb | >= -0.5 LSB (stretch) | -0.04454 LSB | -0.05197 LSB (fs_hot) | extracted ladder, buffer and level shifter, other leaves schematic | met, printed only |
| midscale_shift | supply.midscale_shift_mv | >= -1.367 mV, <= 1.367 mV (stretch) | -0.0238 mV | -0.0238 mV (tt) | extracted ladder, buffer and level shifter, other leaves schematic | met, printed only |
| i_active_corners | supply.iactive_ua | <= 300 uA (stretch) | 170.6 uA | 344.5 uA (ff_hot) | extracted ladder, buffer and level shifter, other leaves schematic | missed, printed only |
| startup_ss_3v6 | startup.t_start_us | <= 2 us at ss_cold (vdd 3.6) | - us | 0.06812 us (ss_cold vdd=3.6) | extracted buffer, other leaves schematic | met |
| vout_pd | supply.vout_pd_mv | <= 10 mV | 5.382e-06 mV | 2.361e-05 mV (fs_hot) | extracted ladder, buffer and level shifter, other leaves schematic | met |
| vddl_off_mismatch | vddl_off.iref_ua | <= 1 uA, each of 30 samples at fs_cold, ss_cold | mean 6.721e-05, sigma 8.75e-10 over 60 samples uA | 6.721e-05 uA (ss_cold sample 4) | extracted ladder, buffer and level shifter, other leaves schematic | met |
| model_step_settle | model.step_dt_settle_us | <= 0.1 us at tt | 0.03661 us | 0.03661 us (tt) | extracted ladder, buffer and level shifter, other leaves schematic | met |
| model_step_overshoot | model.step_d_overshoot_mv | <= 5 mV at tt | 8.044e-09 mV | 8.044e-09 mV (tt) | extracted ladder, buffer and level shifter, other leaves schematic | met |
| model_wake_settle | model.wake_dt_settle_us | <= 0.1 us at tt | 0.04711 us | 0.04711 us (tt) | extracted ladder, buffer and level shifter, other leaves schematic | met |
| model_wake_overshoot | model.wake_d_overshoot_mv | <= 5 mV at tt | 2.082 mV | 2.082 mV (tt) | extracted ladder, buffer and level shifter, other leaves schematic | met |
| inl_model | fhss.model_inl_mv | <= 1.5 mV | 0.1717 mV | 0.1847 mV (ff_hot) | extracted ladder, buffer and level shifter, other leaves schematic | met |
| ladder_inl | ladder.inl_mv | <= 0.75 mV | 0.08603 mV | 0.09516 mV (ff_hot) | extracted ladder, other leaves schematic | met |
| buf_inl | buf.inl_mv | <= 0.12 mV | 0.0002068 mV | 0.001041 mV (ff_hot) | extracted buffer, other leaves schematic | met |
| ls_delay_rise | ls.tpd_rise_ns | <= 50 ns (vdd 3.0, 3.6, vdd_lv 1.62) | 32.11, 25.85 ns | 36.5 ns (fs_hot vdd=3.0 vdd_lv=1.62) | extracted level shifter, other leaves schematic | met |

## Pending

signoff/pending has every row not met and every part not built yet, each with its reason, and CI
prints it: the stretch rows i_active_corners and vddl_loss_ipeak (missed, printed only, above), the
plan's 20 ns budget for the shifter's delay (ls_delay_plan), three misses of the monitor at make
crossings' crossings (mon_crossings) and that run's full repeat, the layout of the bias, the output
switch and the monitor, and the macro's assembly. What is built and how it is simulated: ISAVO measurements, section State.

## Tools

The project needs `signoff` (the project's sign-off command, installed on this machine kind),
ngspice 45, xschem, Verilator, Icarus Verilog (iverilog, vvp), Magic (with Netgen and KLayout for
signoff's LVS and DRC), OpenROAD-flow-scripts under $FLOW_HOME with Yosys, OpenROAD and OpenSTA
(sta), and the sky130A kit under $PDK_ROOT; matplotlib for `make plots` and the tests of doc/plots.py (.ci/run installs it). signoff's last line is its
verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is on the pending
list (signoff/pending), which CI prints. ISAVO measurements, section Commands, has every make
target and what .ci/run installs.

## Files

| file | what |
|---|---|
| xschem/isavo_ls.sch, isavo_bias.sch, isavo_ladder.sch, isavo_buf.sch, isavo_outsw.sch, isavo_mon.sch | the six leaf cells, edited as schematics; isavo_mon is the supply monitor (VDDL present, VDDA good, pok_l to the sequencer) |
| spice/isavo_analog.spice | the analog level: supply monitor, 24 shifters, bias, ladder, buffer, output switch |
| layout/isavo_ladder.tcl, layout/isavo_buf.tcl, layout/isavo_ls.tcl, layout/magic_draw.tcl | the ladder and its switches, the buffer and the level shifter (a tile for the row of 24; signoff/isavo_ls.toml judges it alone), in Magic Tcl with the kit's device generators (make layout); the drawing procedures they share |
| layout/ladder_wires.py | the ladder's wire resistance (buses, tracks, risers) measured on its GDS with the kit's sheet and cut resistances, added to a copy of the extracted netlist (make ladder-wires, outside CI) |
| rtl/isavo_ctrl.sv | EN and reset synchronisers, code register and thermometer decoder, wake-up sequencer |
| benches/*.sp, benches/meas/, benches/lib/ | plain ngspice decks, one per row group; their measurement text, shared with the tests; the varactor load, the register outputs (the kit's buf_1) and the d_cosim subcircuit of isavo_ctrl |
| signoff/isavo.toml, signoff/isavo_ladder.toml, signoff/isavo_buf.toml | the sign-off configurations (the macro, kind models; the drawn ladder and the drawn buffer, kind analog); signoff/isavo.limits.toml is the locked copy of the specification's limits |
| signoff/crossings/ | the crossings configuration and its script (make crossings, outside CI) |
| signoff/pending | every row not met and every part not built yet, each with its reason |
| model/isavo_model.sv, benches/model/ | the real-number model with isavo_analog's ports; the model and fhss command benches (block decks, parameter extraction, the model over all codes and through the wake block's sequence, the tank model) |
| tb/, flow/ | the sequencer's self-checking bench around the model and its Icarus reset test; the stock OpenROAD flow script for isavo_ctrl with its configuration and SDC |
| tests/run-meas, run-ctrl, run-model, tests/cases/, tests/faults/ | the tests of the figure scripts and their inputs; the planted faults as patches (powerdown_device, ladder_unit, msb_contact, miller_via, sequencer_order, monitor_gate) |
| doc/measurements.md | ISAVO measurements: how each bench measures its figures and why, the figures of the runs it names, every make target |
| doc/design_review.rst, doc/design-notes.md, doc/crossings.md | the review record (every finding with its case, severity, fix and cover), the design failures met, the crossings table (generated) |
| doc/isavo_ladder_layout.png, doc/ladder-placement.md, doc/isavo_buf_layout.png | the drawn ladder and its placement map, the drawn buffer (generated by make layout-doc) |
| doc/datasheet.md, doc/isavo_*.png, doc/results_table.py | the datasheet; its tables generated by doc/datasheet_tables.py from a run's values (make datasheet-tables), its plots drawn by doc/plots.py from fresh runs (make plots); the README's results table printed by doc/results_table.py from a run's values |
| tests/run-doc, tests/cases/doc_*.toml | the tests of the datasheet's scripts (make test-doc) |

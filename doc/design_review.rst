ISAVO design review record
==========================

The project's one record of the review findings: the design review of the plan (DR1-DR11, "ISAVO
design review of the plan"), the second review of the plan (cases 1 and 2), the review of
milestone one (MR1-MR6, "Review of milestone one"), the review of milestone three (MR7-MR14,
"Review of milestone three"), the review of the plan for the next two issues (P1-P5), the review of
the issue on CI and supply safety (MR15-MR19), the review of the plan for the issue on the
monitor's thresholds (Q1-Q5), and the findings of this project's own corner work (X1-X3), of
milestone three's model and sequencer (M1-M4) and of the datasheet (DS1). Each names its failing
case, its severity (high: a binding row or the pin's safety could fail unseen; medium: a figure or a
margin is wrong or unguarded; low: form), the fix or the reason for none, and the test or run that
covers it. The figures that the rows print are in the README's results table, with the run that
made them.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - DR1
     - 10 ohm references with the R-2R section's own current: 0.316 mV at VOUT for R = 55 kOhm
       (code 171), over its 0.20 mV share
     - high
     - unit R >= 80 kOhm at ff_hot (W 1.41 x L 415 um, 87.4 kOhm there)
     - row inl at every corner on the extracted ladder (prints inl_code); row ladder_inl; the
       model's nodal solve with the 10 ohm references (row model_inl, project row inl_model)
   * - DR2
     - example unit 1.41 x 250 um: sigma 0.111 % and 49 kOhm at res low
     - high
     - W 1.41 x L 415 um units; extracted unit 96.04 kOhm, sigma 0.0877 % against the schematic's
       95.76 kOhm, 0.0839 % (scratch deck, 200 seeds, tt)
     - rows inl_mismatch (30 samples at tt) and inl at ff_hot
   * - DR3
     - mismatch share let P(30 of 30 pass) fall to 0.83
     - high
     - share sigma <= 0.19 mV with the mapping in the plan
     - row inl_mismatch, every sample judged
   * - DR4
     - 1 MHz loop at ss_cold: tau 184 ns, buffer wake slot 1.25 us
     - high
     - loop >= 1.3 MHz, slew >= 3 V/us at ss_cold; counts 10, 20, 40
     - rows settling and wakeup at ss_cold
   * - DR5
     - input pair and output stage headroom judged at ss_cold, worst at fs_hot and ff_hot
     - high
     - corners fs_cold and fs_hot locked; pair n-well on VDDA; folded-cascode first stage
     - rows inl and phase_margin at fs_hot and ff_hot
   * - DR6
     - shifter at fs_cold in no corner; enables undefined with VDDL off
     - high
     - fs_cold locked; skewed latches; the system bench starts with VDDL at 0
     - row system at fs_cold (phase A); the VDDL grid of the crossings (doc/crossings.md)
   * - DR7
     - READY at a fixed count could rise before VOUT is within 1 LSB
     - high
     - the system bench counts it as a miss; READY one clock or more after VOUT settles
     - row system (phases C, G); project row ready_margin; row ctrl_bench (every READY rise judged
       against the model's VOUT, within 1 LSB of final)
   * - DR8
     - power-down current read only in the operating point's power-down
     - medium
     - ipd read 10 us after a real EN fall; VOUT checked after activity; planted fault
     - row i_powerdown; project row vout_pd; fault powerdown_device (caught by vout_pd, see
       design notes: no single power-down device moves ipd past 1 uA)
   * - DR9
     - stability at one operating point; switch-open state not judged
     - high
     - codes 0, 512, 1023 at 5, 20, 50 pF; switch open too
     - row phase_margin; project row pm_open
   * - DR10
     - start-up after a slow ramp ill-posed (negative or always failing)
     - medium
     - timed from en, and from VDDA final after 1 us and 1 ms ramps, floored at 0
     - row bias_startup; project row startup_ss_3v6; tests meas_startup_*
   * - DR11
     - LSB, final value, EN phase and inl_mv not defined
     - medium
     - each bench converts codes 0 and 1023; final = end of a 10 us segment; EN 2 ns after an edge
     - ISAVO measurements, section Measurements; tests meas_inl_*, meas_settle_*, meas_wakeup_*
   * - second review, case 1
     - with VDDL off the code shifters put legs on VREFH (reference current, wrong power-up state)
     - high
     - skewed latches (milestone one); reset of the code shifters by the bias enable's outb (X2)
     - project rows vddl_off_iref (system bench, every corner) and vddl_off_mismatch (30 samples
       at fs_cold and ss_cold, 1 us and 1 ms ramps)
   * - second review, case 2
     - a plain voltage break at the divider tap drops the tap's pole and overstates the margin
     - medium
     - double injection (voltage and current) at the break
     - row phase_margin; tests meas_stability_* (a 4 pF gate makes the voltage-only answer wrong)
   * - MR1
     - the 24 shifter inputs came from ideal sources: no source impedance or real edge at 1.62 V
     - medium
     - every line through the kit's sky130_fd_sc_hd__buf_1 at transistor level on VDDL
       (benches/lib/isavo_regout.spice), in every bench that drives the shifters
     - every row; the crossings' VDDL grid
   * - MR2
     - the startup bench tied ib1 and ib2 to VDDA, not to their next stages
     - medium
     - ib1 into an enabled buffer, ib2 into the output switch's gate drive; the figure is the
       current the buffer receives
     - row bias_startup; project row startup_ss_3v6
   * - MR3
     - wake-up overshoot 0.43-0.61 V over the final 1.598 V; full-scale step overshoot 56-155 mV
     - high
     - wake-up: the output switch closes softly (gates at about 0.13 uA from the bias), 19.1-29.6
       mV at the five corners (CI run of fb06d09); step: not removed (56-151 mV), the change is a
       class-AB output stage (design notes)
     - figures wakeup.overshoot_mv and settle.overshoot_up_mv / overshoot_dn_mv at every corner
       (printed by CI, no row)
   * - MR4
     - four leaf schematics were generator output
     - low
     - the .sch files are the sources; generators removed
     - make netlists from the schematics
   * - MR5
     - file openings summarised steps, ports and timing
     - low
     - title line and short labels; figure definitions in ISAVO measurements, section Measurements
     - reading of the benches, benches/meas, rtl and benches/lib (not a test)
   * - MR6
     - the benches' measurements had no tests
     - medium
     - shared measurement files (benches/meas) and 43 known-answer, order and garbled-input cases
     - make test (tests/run-meas), run by make check in CI
   * - MR7
     - on a machine where nothing was installed by hand, make check ended with status 2: tests/run-doc
       imports matplotlib through doc/plots.py and .ci/run never installed it (case
       doc_plots_inl_known; baseline run of 5010092 on a clean clone, status 2)
     - high
     - .ci/run installs matplotlib into the python3 that make calls (pip, from the registry), with an
       empty HOME; the last CI run of the issue starts after uninstalling what was installed by hand
     - .ci/run itself: the issue's CI run on a clean clone after pip uninstall (closing note)
   * - MR8
     - one CI run cost 292 CPU-minutes in the review's run (117 on a clean clone of 5010092 on this
       machine kind with 8 cores): on a two-core machine over CI's 120-minute limit, with no room for
       the blocks still to be drawn
     - high
     - benches made cheaper, no row, corner, sample count, limit or seed eased: the INL readings as a
       pseudo-transient a code (every corner's and sample's inl_mv within 0.22 uV of the old bench),
       the system bench's clock on the event-driven side, KLU in vddl_off, and the further cuts in
       the design notes (Issue: CI on any machine); .ci/run prints its CPU-minutes and wall time
     - the CPU-minutes that .ci/run prints at its end (at most 120 for this issue, 150 lasting)
   * - MR9
     - VDDL lost while awake left the macro on: 14 us after VDDL reached 0 at tt, every enable at
       3.3 V, VOUT 1.598 V, 195 uA from VDDA (isavo_ls is a static latch; the enable shifters had
       no reset)
     - high
     - supply monitor isavo_mon on VDDA: lok (VDDL present, with hysteresis) resets the three enable
       shifters (the code shifters follow through bias_enb) and cuts the footer of every shifter's
       input pull-downs, so the reset meets no fight; the model and the datasheet describe it
     - project rows vddl_loss_vout and vddl_loss_ivdda at every corner (falls of 1 us and 100 us at
       code 1023), stretch row vddl_loss_ipeak; planted fault monitor_gate; ctrl_bench's VDDL-loss
       scenario on the model
   * - MR10
     - the wake-up rested on unmatched 80 nA gate currents: at ss_cold gp still at 0.58 V when READY
       rose; with 3-sigma mirror offsets ready_margin 0.052 us
     - high
     - isavo_outsw: a boost lifts gn through the dead zone to near MSN's threshold, the soft ramp
       closes the switch through conduction as before (review MR3), then a comparator on gn latches
       gn to VDDA and pulls gp to 0 V; matched larger sources for the soft ramp
     - project rows ready_margin_mismatch and gates_before_ready_mismatch (10 samples at ss_cold),
       gates_before_ready and step_at_ready (a full-scale step taken at READY's rise in a second
       wake-up) at every corner; row ready_margin
   * - MR11
     - a full-scale up-step overshoots by 56-151 mV (3.5 kHz/mV at 1.6 V: over three channels)
     - medium
     - isavo_buf's output stage rebuilt class-AB (floating class-AB control in the mirror's output
       branch, pull-up Mdp and pull-down Mdn at about 100 uA each at tt, two Miller paths); the
       wake-up's load step, the rest of the overshoot, cut by slowing the output switch's soft
       ramp (MLP L 14, MLN L 7) and the sequencer's counts moved to 8, 18, 44 so READY still
       follows the switch's gates at their rails (design notes, Issue: the buffer class-AB)
     - project rows overshoot_up, overshoot_dn and wakeup_overshoot (10 mV) at every corner, with
       the locked rows settling, wakeup and phase_margin; stretch rows pm_wide (1 and 100 pF) and
       i_active_corners; each row's failing case in the design notes
   * - MR12
     - the model's buffer is a table of its own residual; no slew or overshoot; it latched the pin
       at 0 V where the transistors overshoot; it switched off on VDDL loss where the circuit stayed
       on
     - medium
     - VDDL loss: the circuit powers down and the model follows it (its supply monitor, pok_l).
       The buffer in model/isavo_model.sv as physical parameters from the block runs: a constant
       offset and the loop gain as a fitted function of vo (buf_dc), a two-pole Miller loop with
       slew limits fitted to the full-scale steps, the output switch's soft close and its PMOS
       half's kick read from the wake block run; closing the switch on a disabled buffer follows
       the buffer as it wakes (design notes, The model follows the circuit)
     - row model_inl; project rows model_step_settle, model_step_overshoot, model_wake_settle and
       model_wake_overshoot at tt, each seen to fail on a planted slip in a scratch copy (design
       notes); tests tests/run-model; ctrl_bench (supply scenarios on the model)
   * - MR13
     - READY ignored VDDA: with VDDL up and EN high before VDDA, READY rose over a dead output and the
       wake-up order was skipped when VDDA came
     - high
     - isavo_mon's pok_l (VDDA good and VDDL present, held low 1.3-3.3 us after VDDL returns) clears
       the sequencer as RST_N does (isavo_ctrl input pok)
     - project rows order_ready_early, order_misses, order_ready_lsb and pok_hold at every corner
       (supply_order bench); ctrl_bench's VDDA-late and VDDL-return scenarios
   * - MR14
     - benches/model/__pycache__ committed; extraction capacitance only, so the reference buses
       (about 3 ohm end to end) carry no resistance in any run
     - low
     - the bytecode removed and ignored; make ladder-wires (outside CI) adds the buses', tracks' and
       risers' resistance measured on the drawn GDS to a copy of the extracted netlist and runs the
       inl bench at tt on it; each bus now has a pin at both ends
     - .gitignore; make ladder-wires on 7e1af0a (fed from the left: INL 0.1719 -> 0.1971 mV) and
       on 4c51d9b (both ends: 0.1719 -> 0.1795 mV); design notes, ladder wire resistance
   * - P1
     - the CPU budget had no room for the new work (about 140 CPU-minutes more at the review's rate)
     - high
     - this issue ends at 120 CPU-minutes; the supply fault aims at the short logic-free bench
       vddl_loss; the cases that need no logic run without it
     - the CPU-minutes that .ci/run prints
   * - P2
     - once the stability probes leave isavo_buf, nowhere to break the loop
     - medium
     - the divider tap fb and the inverting gate fbg are pins of isavo_buf, joined in
       isavo_analog; isavo_analog_open brings them out, and the stability bench and the model's
       buf_dc deck break the loop with their own sources
     - rows phase_margin, pm_open and pm_wide (stability bench); the model's loop-gain fit (row
       model_inl)
   * - P3
     - noise read through fully-on switches: the kit gives a fully-on nfet_g5v0d10v5 negative
       thermal noise
     - medium
     - the noise bench gives every MOS at rest (VDS under 1 % of its saturation voltage) a copy of
       its model without the kit's noise partition, so its term is the channel's and its contacts'
       Johnson noise (2.5-3.2 % under 4kT Ron); every term at 450 kHz must be a non-negative
       number and the terms must sum to ngspice's total, else the bench refuses; the buffer's
       sinks and divider resized for margin (design notes, Noise; Noise margin of the class-AB
       buffer)
     - project row noise_ldac (-110 dBc/Hz) at every corner; tests tests/cases/meas_noise_* (a
       negative and a nan term refused); the row failed on a scratch copy with the divider four
       times longer (-109.26 dBc/Hz at tt)
   * - P4
     - a slow VDDL fall makes a latch reset fight the shifters' inputs (1.0-20 uA per shifter in a
       scratch run)
     - high
     - a footer under each shifter's input pull-downs, gated by lok, so the reset meets no fight
     - project row vddl_loss_ivdda (100 us fall) and stretch row vddl_loss_ipeak at every corner
   * - P5
     - nothing restarted the sequencer when VDDL returned; d_cosim keeps its state through the loss
     - high
     - pok_l held low at least two CLK edges after VDDL returns, clearing the sequencer as RST_N
       does; the bench drives EN, RST_N and CLK as a host would
     - project rows pok_hold and order_misses (supply_order, case R); ctrl_bench
   * - MR15
     - the monitor released VDDL present below the VDDL at which a shifter flips: fs_cold, VDDL
       rising at 1.6 mV/us, READY at VDDL 1.14 V with VOUT at 0 V, a shifter needing 1.16 V; the
       old monitor on the monitor bench: lok falls 0.106 V under the bench shifter's least VDDL at
       fs_cold
     - high
     - VDDL present from a replica of one shifter's fight (MN2 on VDDL against MP2 on VDDA) scaled
       down 200 times and handicapped, with hysteresis (MRH joined while lok is high) and a Schmitt
       inverter on its output, so that it tracks the shifters over process, heat and VDDA (design
       notes, The supply monitor redesigned)
     - project rows mon_vddl_off (also under mismatch, ten samples at fs_cold and ss_cold),
       mon_vddl_on and mon_vddl_hyst at every corner (monitor bench); mon_joint (monitor_tran);
       planted fault monitor_hysteresis, caught by mon_vddl_hyst
   * - MR16
     - VDDA good at 2.13-2.66 V with no hysteresis and moving with VDDL; order_ready_early ran only a
       1 us VDDA ramp and could not fail; the old monitor on the monitor bench: VDDA good's
       hysteresis 0.004 V at fs_cold
     - high
     - VDDA good from a PMOS and an NMOS diode in series on VDDA alone, their current mirrored
       against a long pull-up, with hysteresis (MAS, MDS) and its nodes held up at VDDA's ramp
       (MCU); order_ready_early's text says what covers it
     - project rows mon_vdda_off (also under mismatch), mon_vdda_on, mon_vdda_hyst (monitor bench),
       mon_joint (monitor_tran); ctrl_bench's check that READY comes at least C_READY clocks after
       pok rises (it failed on a scratch copy of the sequencer whose READY compared with C_OUT)
   * - MR17
     - the notes, the datasheet and the model gave thresholds that were not the circuit's (lok's
       release at 1.16-1.39 V in the notes against 0.85-1.13 V on a ramp)
     - medium
     - every threshold and hysteresis stated from named runs: the schematic's notes, the datasheet's
       monitor paragraph and the model's vddl_trip, vddl_rise, vdda_trip and vdda_rise (monitor
       bench at tt)
     - the monitor bench prints each threshold at both ends of the other supply at every corner
       (ISAVO measurements, section monitor); the README's results table
   * - MR18
     - short full dips of VDDL were not seen, the hot corners not shown; a lok that dips part-way
       can reset the enable shifters without restarting the sequencer
     - medium
     - lok through a Schmitt inverter, so that it swings fully once x has crossed; a dip either
       leaves pok_l high or restarts its whole hold; the shortest dip that clears the sequencer is
       printed at each corner, and the datasheet asks the host to assert RST_N after a shorter one
     - project rows mon_dip_runts and mon_trip_delay at every corner (monitor_tran, dips of 50 ns to
       10 us to 0 V and to the shifters' least VDDL less 0.05 V); a plain inverter on x gave a runt
       on a 1 us sag at tt (design notes)
   * - MR19
     - vddl_loss_ipeak 941 uA at fs_cold (the 24 shifters crowbar at once); a README of 468 lines
     - low
     - the README is a screen and a half above its results table (the IP, the block diagram, the
       commands, the table) and the measurement narrative is in ISAVO measurements; the shifters'
       crowbar is not changed in this issue
     - stretch row vddl_loss_ipeak (pending, with its attempts)
   * - Q1
     - each threshold taken only with the other supply at the corner's own value; both rails
       ramping together never tried
     - high
     - each threshold at both ends of the other supply, the worse printed; a joint-ramp row,
       together and each rail leading; the monitor benches in make crossings
     - project rows mon_vddl_* (VDDA 3.0 and 3.6 V), mon_vdda_* (VDDL 1.62 and 1.98 V), mon_joint;
       doc/crossings.md
   * - Q2
     - rows read on pok_l, whose hold adds to the thresholds; the VDDA margin on the rising edge
     - medium
     - thresholds read on lok and on the VDDA-good node ag, both edges; the VDDA margin on the
       falling edge; pok_l's hold bounded above (5 us); a noisy slow ramp giving exactly one edge
     - project rows mon_vdda_off, mon_pok_hold, mon_pok_hold_max, mon_noise
   * - Q3
     - order_ready_early's wording (5 % of the final VDDA) could not be kept
     - medium
     - the row's text now: no READY while VDDA is below the headroom plus 0.1 V, covered by
       mon_vdda_off, mon_joint and ctrl_bench's C_READY check; its own figure stays as printed
     - project row order_ready_early; ctrl_bench
   * - Q4
     - the dip requirement was unsound (a full dip to 0 V is the benign case; a lone flop shows
       nothing about the counter)
     - medium
     - dips to 0 V and sags to the shifters' least VDDL less 0.05 V, 50 ns to 10 us; every dip that
       moves lok restarts pok_l's whole hold; lok's trip delay bounded; the shortest cleared dip
       printed and the host's RST_N in the datasheet
     - project rows mon_dip_runts, mon_trip_delay (monitor_tran)
   * - Q5
     - four leaves drawn beside the redesign would not fit one issue or the CPU budget
     - medium
     - the shifter drawn in this issue (signoff/isavo_ls.toml, fault ls_cross_wire); the bias, the
       output switch and the monitor in the next; each new bench's CPU measured, the cuts written
       down (design notes, What CI costs after this issue)
     - DRC, LVS and row ls_delay_rise of isavo_ls.toml; the CPU-minutes that .ci/run prints
   * - X1
     - startup bench read 247 us at ss, -40 C, 3.6 V (trapezoidal integration offset)
     - medium
     - Gear integration in the startup deck
     - project row startup_ss_3v6; make crossings (doc/crossings.md)
   * - X2
     - code shifters powered up on VREFH with a 1 ms ramp and VDDL at 0 (2.44 uA at tt; 30 of 30
       mismatch samples failed at fs_cold and ss_cold)
     - high
     - reset device on each code shifter's out, driven by the bias enable's outb
     - project row vddl_off_mismatch
   * - X3
     - dummies at the row's two ends only; the array's top and bottom edges are the units' own
       aligned heads inside the guard ring
     - low
     - none: every unit sees the same ends above and below; a dummy row there would be a row of
       heads with nothing to match
     - LVS and DRC of isavo_ladder.toml; rows inl and inl_mismatch on the extraction
   * - M1
     - the model's first parameter extraction took each unit pair from the reference currents, so
       the off switches' leakage at ff_hot read as unit resistance (R-2R units 0.03-0.11 % off,
       model INL 0.2245 against the transistors' 0.1867 mV)
     - medium
     - unit ratios from KCL at vlad and n0-n5, which meet only resistors; the scale alone from the
       VREFH currents (design notes, Milestone three: the model)
     - row model_inl; project row inl_model at every corner; tests tests/run-model (leakage case)
   * - M2
     - a ladder unit of the wrong value in schematic and layout alike passes DRC and LVS
     - high
     - none needed in the design: the model takes each leg's resistance from the block runs on the
       extraction, so its INL moves (14.25 mV at tt with one MSB unit doubled, against 0.17 mV)
     - planted fault ladder_unit, caught by project row inl_model; row inl on the transistors
   * - M3
     - a sequencer that closes the output switch before the buffer is enabled connects the pin
       to an unbiased buffer at wake-up
     - high
     - ctrl_bench checks the order bias, buffer, switch, READY on every wake-up, and the model
       holds the pin at 0 V when the switch closes on an unenabled buffer
     - row ctrl_bench; planted fault sequencer_order (94 failures on the patched copy)
   * - M4
     - swapping the count parameters to plant that fault stops the elaboration (a crash is no
       catch)
     - low
     - the planted patch swaps the two compares instead
     - planted fault sequencer_order
   * - DS1
     - ff_hot, EN high, VDDA ramped from 0 in 20-80 us: READY with VDDA still ramping, VOUT
       1.30-3.87 LSB off; the netlist label called the buffer schematic
     - medium
     - datasheet's READY claims narrowed; label defined
     - none: scratch runs, named in commit 30c8ce5

# ISAVO design notes

Each design failure met while building the macro, with its cause and its fix. Figures name the
run that showed them (scratch runs are single-cell decks at the named corner).

## Milestone one: the macro at transistor level, converting codes at typical

**Level shifter powered up to the wrong state with VDDL at 0.** The first isavo_ls had a
cross-coupled PMOS pair and a single keeper NMOS on `out`, gated by `outb`. With VDDL at 0 and
VDDA ramping (1 us and 1 ms), `out` rose to VDDA and `outb` stuck near 0.8 V at tt, ss_cold and
fs_cold (scratch runs of the cell): the gate of the `outb` pull-up, hanging on `out`, coupled `out`
up with the ramp faster than `outb`, and once `out` was high nothing pulled `outb` up to turn the
keeper on. The keeper also fought the `out` pull-up, 120 nA static. Fix: a full latch, skewed both
ways (weak pull-up and strong pull-down on `out`, strong pull-up and weak pull-down on `outb`). All
five corners with 1 us and 1 ms ramps now power up to out low, outb high, leakage 3.9 nA at ff_hot.

**No model bin for a 40 um long thick-oxide PMOS.** ngspice stopped with "could not find a valid
modelname" for pfet_g5v0d10v5 W 0.42 L 40 (the bias start-up pull-up). The kit's bins end below
that length. Fix: two 0.42/20 devices in series.

**A four-finger 1 um NMOS failed the model's parameter check.** nfet_g5v0d10v5 W 4 L 4 nf 4
stopped ngspice with "Vsat at current temperature ... is not positive" (BSIM4 parameter check).
Fix: the bias's K = 4 device is four separate W 1 / L 4 instances, equal to M1, which also matches
them better.

**Bias current 35% low.** With R 280 um (about 65 kOhm) the beta multiplier gave 3.4 uA at tt, not
5 uA: at this current the NMOS pair is in moderate inversion and the square-law formula over-reads
the current. Fix: R 220 um; 5.4 uA at tt (scratch run of the cell). With the corners' resistor spreads it is 0.59x at ss_cold and 1.85x at ff_hot (buffer runs with the real bias cell), a little over the plan's 1.7x; the buffer's loop gain at code 0 is 81.5 dB there (scratch run).

**Output switch over 200 ohm at ss_cold.** A 40 um NMOS and 60 um PMOS transmission gate read
284 ohm at 1.6 V, ss_cold (NMOS nearly off, PMOS with 0.5 V overdrive). Fix: 60 um and 120 um,
175 ohm worst at ss_cold (scratch run of the cell).

**A bench source named ena was a controlled source.** In the startup bench the enable source
`ena en_a 0 pwl(...)` was read as a VCVS (first letter e), and the run stopped with a singular
matrix at node pwl. Fix: every independent source in the benches starts with v.

**A plain two-stage buffer could not reach 80 dB of loop gain at vo = 0.2 V.** With a mirror-loaded
PMOS pair, the driver NMOS at VDS = 0.2 V gives a gm/gds of only about 10 (ff_hot) to 28 (tt),
whatever its size or length, and the pair stage at most about 300 (scratch runs of the buffer).
Fix: the first stage is a folded cascode (PMOS pair, NMOS sinks and cascodes, a self-biased PMOS
cascode mirror), a departure from the plan's mirror load; its fold nodes sit near 0.3 V, which also
clears the input pair's headroom at fs_hot (design review DR5). Loop gain at vo 0.2 V: 102 dB at
tt, 81.5 dB at ff_hot (stability bench at codes 0, scratch runs at the other corners).

**Impact ionisation in the thick-oxide PMOS.** The pfet_g5v0d10v5 bins with L from about 1.5 to
4 um model a large substrate current at high VSD (up to 20% of the drain current at 3.4 V), which
moved the buffer's offset and gain. Fix: the buffer's bias mirrors and top cascodes use L 1; devices
with L 2-3 sit only where VSD is low.

**Slow buffer wake-up (3.6 us at tt).** Large mirror gates were charged by 1.25 uA branches. Fix:
smaller bias devices (0.69 us at tt, 1.20 us at ss_cold, switch open, scratch runs); this cost loop
gain, hence the 81.5 dB at ff_hot.

**Overshoot after a full-scale step.** The second-stage load was cut to keep the stage under
150 uA with the bias cell's 5.4 uA; both stages then slew at about the same rate and a full-scale
up-step overshoots 56-155 mV (settle bench, tt 114 mV). Settling still meets its row; the first
stage draws 33 uA against a 30 uA budget of the plan. Left as is for milestone two's corner work.

**Ladder switch model stopped ngspice.** nfet_g5v0d10v5 W 20 nf 4 (5 um fingers) at L 0.5 failed the
model's parameter check ("Pclm = -0.576 is not positive"). Fix: 10 um fingers, W 40 nf 4.

**The plan's switch rule names the wrong corner.** A switch meeting "<= 0.1% of 2R at ss_cold"
(W 20) has 1.75x that resistance at fs_hot (slow NMOS, 125 C, 3.0 V), where the VREFH/VREFL
difference gave 0.155 mV of switch INL, over its 0.15 mV share. Fix: W 40, 0.084 mV at fs_hot
(ladder with an ideal x2 amplifier, scratch .dc runs).

**A .dc INL sweep takes 15-20 minutes under signoff, and gives false figures at the hot corners.**
signoff runs ngspice in its HSPICE compatibility mode, where a .dc sweep solves every point from a
cold start; the buffer's cold operating point needs gmin stepping at every code (about 1 s a point).
With stepping turned off the sweep stopped at code 15 (tt); nodesets on the buffer's nodes made it
fast but converged to wrong points (inl 1.10 mV, DNL -0.9 LSB at tt); at ff_hot the stepped sweep
gave 0.38 mV with DNL +/-0.35 LSB from points that barely converged. Fix: the inl bench steps the
code once every 5 us in a transient (Gear integration) and reads VOUT at the end of each step; each
code starts from the last one's state. Same figures as the .dc sweep at tt (0.17278 mV, worst code
171; within 1.2 uV at every code), 2 min 43 s a run.

**Trapezoidal ringing in the INL staircase.** With trapezoidal integration the readings were up to
54 uV off the .dc sweep after the 63 -> 64 class of steps. Fix: Gear integration (1.2 uV at 5 us).

**Logic tools.** Icarus refused a constant select inside always_comb ("sorry: constant selects in
always_* processes are not fully supported"): the thermometer decoder is a generate loop of assigns.
ngspice's vlnggen names its object after a .v source only (with .sv it wrote a hidden `.so`), and it
exits 0 after a failed Verilator run: the cosim rule renames the one object it finds and fails when
there is none. A missing shared object does not stop ngspice (d_cosim prints "failed to load
simulation binary" and every output stays 0): the wakeup and system benches then fail on READY's
measure, which never finds its edge.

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
the current. Fix: R 220 um; 5.4 uA at tt, 4.0 at ss_cold, 7.5 at ff_hot (scratch runs of the cell).

**Output switch over 200 ohm at ss_cold.** A 40 um NMOS and 60 um PMOS transmission gate read
284 ohm at 1.6 V, ss_cold (NMOS nearly off, PMOS with 0.5 V overdrive). Fix: 60 um and 120 um,
175 ohm worst at ss_cold (scratch run of the cell).

**A bench source named ena was a controlled source.** In the startup bench the enable source
`ena en_a 0 pwl(...)` was read as a VCVS (first letter e), and the run stopped with a singular
matrix at node pwl. Fix: every independent source in the benches starts with v.

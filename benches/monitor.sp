ISAVO monitor -- the supply monitor's thresholds against the shifters' least VDDL and VOUT's VDDA headroom
* The macro's analog core with no logic and the ladder's output as a source: the monitor and its 24
* shifters (isavo_front), the bias, the buffer and the switch. The 24 lines at code 1023 with the
* enables high, each through the kit's buf_1 on VDDL, so that they follow VDDL as the registers'
* outputs do. The bench's shifter, one more isavo_ls, twice (xt30, xt36) on rails of its own,
* footer on.
*   headroom   VDDA swept down from the corner's VDDA to 1.5 V: the lowest VDDA above which VOUT stays within
*              1 LSB (1.367 mV) of its value at the corner's VDDA
*   lok        VDDL swept 1.7 -> 0.8 -> 1.7 V at VDDA 3.0 and 3.6 V: where lok falls and rises
*   ag         VDDA swept 3.6 -> 1.6 -> 3.6 V at VDDL 1.62 and 1.98 V: where VDDA good (the monitor's node ag)
*              falls and rises
*   flip       at VDDA 3.0 and 3.6 V, the least VDDL at which the shifter's out rises within 100 ns of its input
*              stepping from 0 to VDDL (bisection, 6.3 mV)
* The sweeps are one pseudo-transient (the INL bench's method): backward-Euler steps of 20 us (20 mV) along a
* schedule of the rails at 1 mV/us, slow against the monitor's nA nodes, each step in effect a DC solve started from the last, so every
* latch follows the branch a slow ramp would give it. A threshold is read where the node crosses half
* its rail. Figures: ISAVO measurements, section monitor.
* ---- Include
.include ../spice/isavo_analog.spice
.include lib/varactor_load.spice
.include lib/isavo_regout.spice
.include lib/monitor_dut.spice
.include lib/monitor_thresholds.spice
.include meas/monitor.meas
.end

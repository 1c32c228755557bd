* varactor_load -- the bench load on VOUT (plan, Benches: load model).
* A linear capacitor for the varactor's small-signal capacitance, in parallel with a reverse
* n+/p-well junction (anode on VSS) that stands for the varactor's leakage, largest at 125 C.
* The junction is 45 um x 45 um (2025 um^2, 180 um perimeter), the size of a 20 pF-class
* MOS/junction varactor; its leakage sets the output switch's and pull-down's DC burden.
.subckt varactor_load vout vss cload=20p
cvar vout vss {cload}
xdleak vss vout sky130_fd_pr__diode_pw2nd_05v5 area=2025 perim=180
.ends varactor_load

* varactor_load -- the bench load on VOUT: the varactor's capacitance and its junction leakage
.subckt varactor_load vout vss cload=20p
* small-signal capacitance of the varactor
cvar vout vss {cload}
* reverse n+/p-well junction, anode on VSS, 45 x 45 um (2025 um^2, 180 um): a 20 pF-class
* varactor's leakage, largest at 125 C, the DC burden of the output switch and pull-down
xdleak vss vout sky130_fd_pr__diode_pw2nd_05v5 area=2025 perim=180
.ends varactor_load

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {isavo_outsw: output disconnect. Transmission gate vo -> vout, pull-down on vout in power-down.} -500 -460 0 0 0.35 0.35 {}
T {The buffer's loop closes at vo, so the switch's resistance carries no DC error; it stays under 200 ohm over} -500 -425 0 0 0.25 0.25 {}
T {0.2-1.6 V at ss_cold (plan), where the NMOS loses overdrive near 1.6 V and the PMOS takes over.} -500 -400 0 0 0.25 0.25 {}
T {Power-down: both switch halves off and MPD holds vout low (< 10 mV with the varactor's 125 C leakage).} -500 -375 0 0 0.25 0.25 {}
C {iopin.sym} -500 -330 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -500 -300 0 0 {name=p2 lab=VSS}
C {iopin.sym} -500 -270 0 0 {name=p3 lab=vo}
C {iopin.sym} -500 -240 0 0 {name=p4 lab=vout}
C {ipin.sym} -500 -210 0 0 {name=p5 lab=en}
C {ipin.sym} -500 -180 0 0 {name=p6 lab=enb}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MSN L=0.5 W=60 nf=12 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=vout}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=vo}
C {lab_pin.sym} 20 0 0 1 {name=l10 lab=VSS}
T {MSN W 60 / L 0.5 nf 12: NMOS half: carries the 0.2 V end (36 ohm there at ss_cold); 12 fingers of 5 um} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=MSP L=0.5 W=120 nf=24 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 1 {name=l11 lab=vo}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=enb}
C {lab_pin.sym} 620 30 0 1 {name=l13 lab=vout}
C {lab_pin.sym} 620 0 0 1 {name=l14 lab=VDDA}
T {MSP W 120 / L 0.5 nf 24: PMOS half: carries the 1.6 V end, where the NMOS is nearly off; 175 ohm in parallel at ss_cold, 1.6 V (scratch run; limit 200)} 660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=MPD L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=vout}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=enb}
C {lab_pin.sym} 1220 30 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l18 lab=VSS}
T {MPD W 2 / L 0.5: pull-down in power-down: about 1 kOhm, 17 nA leakage gives < 0.1 mV} 1260 -20 0 0 0.2 0.2 {}
C {capa.sym} 1800 0 0 0 {name=CW1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 -30 0 1 {name=l19 lab=vout}
C {lab_pin.sym} 1800 30 0 1 {name=l20 lab=VSS}
T {CW1 20f: estimated wire load (route to the pin)} 1860 -20 0 0 0.2 0.2 {}

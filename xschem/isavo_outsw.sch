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
T {Soft closing (review MR3): the gates gn and gp move at a current drawn from the bias (ib), so vout follows vo through a slowly} -500 -350 0 0 0.25 0.25 {}
T {rising conductance and vo never collapses onto the 20 pF at 0 V; opening and MPD stay fast (break before make at wake-up).} -500 -330 0 0 0.25 0.25 {}
T {Then a hard pull (review MR10): a comparator sees gn within about 80 mV of VDDA (the NMOS half has brought vout to vo), and MHN latches gn} -500 -305 0 0 0.25 0.25 {}
T {to VDDA while MHP passes MHL's 1.3 uA (tt) from gp: the PMOS half closes onto vout already at vo; both gates reach their rails before READY.} -500 -285 0 0 0.25 0.25 {}
T {Dead zone (review MR10): until gn nears MSN's threshold, where MT pulls z low, MLB adds its 1.3 uA (tt) through MBS: the ramp starts at once.} -500 -265 0 0 0.25 0.25 {}
C {iopin.sym} -500 -330 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -500 -300 0 0 {name=p2 lab=VSS}
C {iopin.sym} -500 -270 0 0 {name=p3 lab=vo}
C {iopin.sym} -500 -240 0 0 {name=p4 lab=vout}
C {ipin.sym} -500 -210 0 0 {name=p5 lab=en}
C {ipin.sym} -500 -180 0 0 {name=p6 lab=enb}
C {iopin.sym} -500 -150 0 0 {name=p7 lab=ib}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MSN L=0.5 W=60 nf=12 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=vout}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=gn}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=vo}
C {lab_pin.sym} 20 0 0 1 {name=l10 lab=VSS}
T {MSN W 60 / L 0.5 nf 12: NMOS half: carries the 0.2 V end (36 ohm there at ss_cold); 12 fingers of 5 um} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=MSP L=0.5 W=120 nf=24 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 1 {name=l11 lab=vo}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=gp}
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=MDP L=2 W=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 370 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} -20 400 0 0 {name=l22 lab=ib}
C {lab_pin.sym} 20 430 0 1 {name=l23 lab=ib}
C {lab_pin.sym} 20 400 0 1 {name=l24 lab=VDDA}
T {MDP W 8 / L 2: diode for the bias's spare output ib2 (5 uA at tt); W/L 4 as before, 4x the area for matching (review MR10)} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 400 0 0 {name=MLP L=14 W=0.74 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 370 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} 580 400 0 0 {name=l26 lab=ib}
C {lab_pin.sym} 620 430 0 1 {name=l27 lab=sp}
C {lab_pin.sym} 620 400 0 1 {name=l28 lab=VDDA}
T {MLP W 0.74 / L 14: about 0.07 uA at tt, charges gn and sets how slowly the NMOS half closes: the pin's ramp (about 1.7 V/us) and the
buffer's load step as it ends, the wake-up overshoot, which goes as the ramp's square (design review MR11); 6x the area of the first W 0.42 / L 4} 660 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 400 0 0 {name=MUP L=0.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 370 0 1 {name=l29 lab=sp}
C {lab_pin.sym} 1180 400 0 0 {name=l30 lab=enb}
C {lab_pin.sym} 1220 430 0 1 {name=l31 lab=gn}
C {lab_pin.sym} 1220 400 0 1 {name=l32 lab=VDDA}
T {MUP W 0.42 / L 0.5: passes MLP's current to gn when enabled} 1260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 400 0 0 {name=MDN L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 370 0 1 {name=l33 lab=gn}
C {lab_pin.sym} 1780 400 0 0 {name=l34 lab=enb}
C {lab_pin.sym} 1820 430 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1820 400 0 1 {name=l36 lab=VSS}
T {MDN W 1 / L 0.5: pulls gn low at once in power-down (fast opening)} 1860 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 800 0 0 {name=MMP L=4 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 770 0 1 {name=l37 lab=VDDA}
C {lab_pin.sym} -20 800 0 0 {name=l38 lab=ib}
C {lab_pin.sym} 20 830 0 1 {name=l39 lab=vbn}
C {lab_pin.sym} 20 800 0 1 {name=l40 lab=VDDA}
T {MMP W 0.42 / L 4: about 0.13 uA into MND, the only static current added (enabled only)} 60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 800 0 0 {name=MND L=4 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 770 0 1 {name=l41 lab=vbn}
C {lab_pin.sym} 580 800 0 0 {name=l42 lab=vbn}
C {lab_pin.sym} 620 830 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 620 800 0 1 {name=l44 lab=VSS}
T {MND W 0.42 / L 4: NMOS diode for the gp sink} 660 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 800 0 0 {name=MLN L=7 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 770 0 1 {name=l45 lab=sn}
C {lab_pin.sym} 1180 800 0 0 {name=l46 lab=vbn}
C {lab_pin.sym} 1220 830 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1220 800 0 1 {name=l48 lab=VSS}
T {MLN W 0.42 / L 7: 4/7 of MND, about 0.07 uA: discharges gp; sets how slowly the PMOS half closes, slowed with MLP so the halves keep step} 1260 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 800 0 0 {name=MDN2 L=0.5 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 770 0 1 {name=l49 lab=gp}
C {lab_pin.sym} 1780 800 0 0 {name=l50 lab=en}
C {lab_pin.sym} 1820 830 0 1 {name=l51 lab=sn}
C {lab_pin.sym} 1820 800 0 1 {name=l52 lab=VSS}
T {MDN2 W 0.42 / L 0.5: passes MLN's current from gp when enabled} 1860 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 800 0 0 {name=MUP2 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 770 0 1 {name=l53 lab=VDDA}
C {lab_pin.sym} 2380 800 0 0 {name=l54 lab=en}
C {lab_pin.sym} 2420 830 0 1 {name=l55 lab=gp}
C {lab_pin.sym} 2420 800 0 1 {name=l56 lab=VDDA}
T {MUP2 W 1 / L 0.5: pulls gp high at once in power-down (fast opening)} 2460 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1200 0 0 {name=MCT L=4 W=4.2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1170 0 1 {name=l57 lab=ct}
C {lab_pin.sym} -20 1200 0 0 {name=l58 lab=vbn}
C {lab_pin.sym} 20 1230 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l60 lab=VSS}
T {MCT W 4.2 / L 4: comparator tail, 10x MND: about 1.3 uA at tt (awake only), c moves in tens of ns} 60 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1200 0 0 {name=MC1 L=1 W=1.68 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1170 0 1 {name=l61 lab=c}
C {lab_pin.sym} 580 1200 0 0 {name=l62 lab=gn}
C {lab_pin.sym} 620 1230 0 1 {name=l63 lab=ct}
C {lab_pin.sym} 620 1200 0 1 {name=l64 lab=VSS}
T {MC1 W 1.68 / L 1: gn side, 4x MC2: the pair trips with gn about 80 mV under VDDA (3.0 V, ss_cold, scratch run)} 660 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1200 0 0 {name=MC2 L=1 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1170 0 1 {name=l65 lab=cd}
C {lab_pin.sym} 1180 1200 0 0 {name=l66 lab=VDDA}
C {lab_pin.sym} 1220 1230 0 1 {name=l67 lab=ct}
C {lab_pin.sym} 1220 1200 0 1 {name=l68 lab=VSS}
T {MC2 W 0.42 / L 1: reference side, gate on VDDA} 1260 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 1200 0 0 {name=MC3 L=1 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 1170 0 1 {name=l69 lab=VDDA}
C {lab_pin.sym} 1780 1200 0 0 {name=l70 lab=cd}
C {lab_pin.sym} 1820 1230 0 1 {name=l71 lab=cd}
C {lab_pin.sym} 1820 1200 0 1 {name=l72 lab=VDDA}
T {MC3 W 1 / L 1: load diode} 1860 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 1200 0 0 {name=MC4 L=1 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 1170 0 1 {name=l73 lab=VDDA}
C {lab_pin.sym} 2380 1200 0 0 {name=l74 lab=cd}
C {lab_pin.sym} 2420 1230 0 1 {name=l75 lab=c}
C {lab_pin.sym} 2420 1200 0 1 {name=l76 lab=VDDA}
T {MC4 W 1 / L 1: load mirror: c high until MC1 takes more than MC2} 2460 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1600 0 0 {name=MCR L=0.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1570 0 1 {name=l77 lab=VDDA}
C {lab_pin.sym} -20 1600 0 0 {name=l78 lab=en}
C {lab_pin.sym} 20 1630 0 1 {name=l79 lab=c}
C {lab_pin.sym} 20 1600 0 1 {name=l80 lab=VDDA}
T {MCR W 0.42 / L 0.5: c to VDDA in power-down (bias off, no tail): MQ and MHN off} 60 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1600 0 0 {name=MQ L=0.5 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1570 0 1 {name=l81 lab=VDDA}
C {lab_pin.sym} 580 1600 0 0 {name=l82 lab=c}
C {lab_pin.sym} 620 1630 0 1 {name=l83 lab=e}
C {lab_pin.sym} 620 1600 0 1 {name=l84 lab=VDDA}
T {MQ W 2 / L 0.5: second stage: on when c falls to the tail node, VDDA less one VGS} 660 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1600 0 0 {name=MES L=4 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1570 0 1 {name=l85 lab=e}
C {lab_pin.sym} 1180 1600 0 0 {name=l86 lab=vbn}
C {lab_pin.sym} 1220 1630 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1220 1600 0 1 {name=l88 lab=VSS}
T {MES W 0.42 / L 4: holds e low against nothing but leakage until MQ turns on (about 0.13 uA)} 1260 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1600 0 0 {name=MER L=0.5 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 1570 0 1 {name=l89 lab=e}
C {lab_pin.sym} 1780 1600 0 0 {name=l90 lab=enb}
C {lab_pin.sym} 1820 1630 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1820 1600 0 1 {name=l92 lab=VSS}
T {MER W 0.42 / L 0.5: e to VSS in power-down: MHP off, MUP2 alone on gp} 1860 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 1600 0 0 {name=MHP L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 1570 0 1 {name=l93 lab=gp}
C {lab_pin.sym} 2380 1600 0 0 {name=l94 lab=e}
C {lab_pin.sym} 2420 1630 0 1 {name=l95 lab=sh}
C {lab_pin.sym} 2420 1600 0 1 {name=l96 lab=VSS}
T {MHP W 1 / L 0.5: switch: passes MHL's current from gp once gn is at VDDA} 2460 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 1600 0 0 {name=MHN L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 1570 0 1 {name=l97 lab=VDDA}
C {lab_pin.sym} 2980 1600 0 0 {name=l98 lab=c}
C {lab_pin.sym} 3020 1630 0 1 {name=l99 lab=gn}
C {lab_pin.sym} 3020 1600 0 1 {name=l100 lab=VDDA}
T {MHN W 1 / L 0.5: hard pull of gn to VDDA: latches the comparator, gn at its rail in tens of ns} 3060 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 1600 0 0 {name=MHL L=4 W=4.2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 1570 0 1 {name=l101 lab=sh}
C {lab_pin.sym} 3580 1600 0 0 {name=l102 lab=vbn}
C {lab_pin.sym} 3620 1630 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 3620 1600 0 1 {name=l104 lab=VSS}
T {MHL W 4.2 / L 4: 10x MND, about 1.3 uA at tt: gp falls the rest of its way in 0.1-0.3 us, slowly enough for the
buffer to take up the charge that MSP's gate returns (a hard pull kicked VOUT over 1 LSB: 0.2 us later wake-up at tt)} 3660 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2000 0 0 {name=MLB L=4 W=4.2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1970 0 1 {name=l110 lab=VDDA}
C {lab_pin.sym} -20 2000 0 0 {name=l111 lab=ib}
C {lab_pin.sym} 20 2030 0 1 {name=l112 lab=sb}
C {lab_pin.sym} 20 2000 0 1 {name=l113 lab=VDDA}
T {MLB W 4.2 / L 4: boost source, about 10x MLP: lifts gn through the dead zone (NMOS half still off) in about 0.1 us} 60 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 2000 0 0 {name=MBS L=0.5 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1970 0 1 {name=l114 lab=sb}
C {lab_pin.sym} 580 2000 0 0 {name=l115 lab=z}
C {lab_pin.sym} 620 2030 0 1 {name=l116 lab=sp}
C {lab_pin.sym} 620 2000 0 1 {name=l117 lab=VSS}
T {MBS W 0.42 / L 0.5: boost switch into sp (and through MUP to gn), on while z is high} 660 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 2000 0 0 {name=MZW L=4 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1970 0 1 {name=l118 lab=VDDA}
C {lab_pin.sym} 1180 2000 0 0 {name=l119 lab=ib}
C {lab_pin.sym} 1220 2030 0 1 {name=l120 lab=z}
C {lab_pin.sym} 1220 2000 0 1 {name=l121 lab=VDDA}
T {MZW W 0.42 / L 4: weak pull-up of z, about 0.13 uA} 1260 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 2000 0 0 {name=MT L=0.5 W=0.84 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 1970 0 1 {name=l122 lab=z}
C {lab_pin.sym} 1780 2000 0 0 {name=l123 lab=gn}
C {lab_pin.sym} 1820 2030 0 1 {name=l124 lab=VSS}
C {lab_pin.sym} 1820 2000 0 1 {name=l125 lab=VSS}
T {MT W 0.84 / L 0.5: sense of gn: the switch MSN's type and L, so z falls, and the boost stops, as gn nears MSN's threshold} 1860 1980 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {isavo_bias: self-biased beta multiplier (NMOS K = 4, res_high_po source resistor) with start-up and power-down.} -500 -560 0 0 0.35 0.35 {}
T {I = 2 (1 - 1/sqrt K)^2 / (k' (W/L)1 R^2) = 1 / (2 k' (W/L)1 R^2): about 5 uA in each branch and at ib1, ib2 at tt;} -500 -525 0 0 0.25 0.25 {}
T {it goes as 1/(mu R^2): 5.4 uA at tt; 0.59x at ss_cold, 1.85x at ff_hot with the corners' resistors (plan: 0.6x-1.7x). ib1, ib2 sink copies of M1.} -500 -500 0 0 0.25 0.25 {}
T {Start-up: MSK pulls the PMOS gate line low while n1 is below the sensing inverter's trip point; once n1 sits at} -500 -475 0 0 0.25 0.25 {}
T {VGS of M1 the inverter output x is low and MSK is off. The inverter's long pull-up draws well under 1 uA while running.} -500 -450 0 0 0.25 0.25 {}
T {Power-down (en low): n1 to VSS, n2 to VDDA, x to VSS; every gate at a rail and no branch conducts.} -500 -425 0 0 0.25 0.25 {}
C {iopin.sym} -500 -380 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -500 -350 0 0 {name=p2 lab=VSS}
C {ipin.sym} -500 -320 0 0 {name=p3 lab=en}
C {ipin.sym} -500 -290 0 0 {name=p4 lab=enb}
C {opin.sym} -500 -260 0 0 {name=p5 lab=ib1}
C {opin.sym} -500 -230 0 0 {name=p6 lab=ib2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -150 0 0 {name=M3 L=4 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -180 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} -20 -150 0 0 {name=l8 lab=n2}
C {lab_pin.sym} 20 -120 0 1 {name=l9 lab=n2}
C {lab_pin.sym} 20 -150 0 1 {name=l10 lab=VDDA}
T {M3 W 2 / L 4: PMOS mirror diode; L 4 for output resistance (supply rejection)} 60 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -150 0 0 {name=M4 L=4 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -180 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 380 -150 0 0 {name=l12 lab=n2}
C {lab_pin.sym} 420 -120 0 1 {name=l13 lab=n1}
C {lab_pin.sym} 420 -150 0 1 {name=l14 lab=VDDA}
T {M4 W 2 / L 4: mirror of M3 into the M1 diode} 460 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -800 100 0 0 {name=M2a L=4 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -780 70 0 1 {name=l15 lab=n2}
C {lab_pin.sym} -820 100 0 0 {name=l16 lab=n1}
C {lab_pin.sym} -780 130 0 1 {name=l17 lab=rs}
C {lab_pin.sym} -780 100 0 1 {name=l18 lab=VSS}
T {M2a W 1 / L 4: K = 4: four units equal to M1, source on R} -740 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -600 100 0 0 {name=M2b L=4 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -580 70 0 1 {name=l19 lab=n2}
C {lab_pin.sym} -620 100 0 0 {name=l20 lab=n1}
C {lab_pin.sym} -580 130 0 1 {name=l21 lab=rs}
C {lab_pin.sym} -580 100 0 1 {name=l22 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 100 0 0 {name=M2c L=4 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -380 70 0 1 {name=l23 lab=n2}
C {lab_pin.sym} -420 100 0 0 {name=l24 lab=n1}
C {lab_pin.sym} -380 130 0 1 {name=l25 lab=rs}
C {lab_pin.sym} -380 100 0 1 {name=l26 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 100 0 0 {name=M2d L=4 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 70 0 1 {name=l27 lab=n2}
C {lab_pin.sym} -220 100 0 0 {name=l28 lab=n1}
C {lab_pin.sym} -180 130 0 1 {name=l29 lab=rs}
C {lab_pin.sym} -180 100 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 100 0 0 {name=M1 L=4 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 70 0 1 {name=l31 lab=n1}
C {lab_pin.sym} 380 100 0 0 {name=l32 lab=n1}
C {lab_pin.sym} 420 130 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l34 lab=VSS}
T {M1 W 1 / L 4: NMOS diode, W/L 1/4: VGS about 1.4 V at 5 uA} 460 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=R1 W=1.41 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 1 {name=l35 lab=rs}
C {lab_pin.sym} 0 330 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l37 lab=VSS}
T {R1 W 1.41 / L 220: about 51 kOhm at tt: sets 5 uA (scratch run: 4.9 uA at tt)} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 100 0 0 {name=M5 L=4 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 70 0 1 {name=l38 lab=ib1}
C {lab_pin.sym} 780 100 0 0 {name=l39 lab=n1}
C {lab_pin.sym} 820 130 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 820 100 0 1 {name=l41 lab=VSS}
T {M5 W 1 / L 4: copy of M1: sinks 5 uA from ib1 (buffer)} 860 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 100 0 0 {name=M6 L=4 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 70 0 1 {name=l42 lab=ib2}
C {lab_pin.sym} 1180 100 0 0 {name=l43 lab=n1}
C {lab_pin.sym} 1220 130 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 1220 100 0 1 {name=l45 lab=VSS}
T {M6 W 1 / L 4: copy of M1: sinks 5 uA from ib2 (spare reference)} 1260 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -400 0 0 {name=MSE L=1 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -430 0 1 {name=l46 lab=VDDA}
C {lab_pin.sym} 780 -400 0 0 {name=l47 lab=enb}
C {lab_pin.sym} 820 -370 0 1 {name=l48 lab=xs}
C {lab_pin.sym} 820 -400 0 1 {name=l49 lab=VDDA}
T {MSE W 0.42 / L 1: cuts the sensing inverter in power-down} 860 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -250 0 0 {name=MSQ L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -280 0 1 {name=l50 lab=xs}
C {lab_pin.sym} 780 -250 0 0 {name=l51 lab=n1}
C {lab_pin.sym} 820 -220 0 1 {name=l52 lab=xm}
C {lab_pin.sym} 820 -250 0 1 {name=l53 lab=VDDA}
T {MSQ W 0.42 / L 20: long weak pull-up, two in series (L 20 is the longest the models bin)} 860 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -100 0 0 {name=MSP L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -130 0 1 {name=l54 lab=xm}
C {lab_pin.sym} 780 -100 0 0 {name=l55 lab=n1}
C {lab_pin.sym} 820 -70 0 1 {name=l56 lab=x}
C {lab_pin.sym} 820 -100 0 1 {name=l57 lab=VDDA}
T {MSP W 0.42 / L 20: second half: together well under 1 uA once running} 860 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -100 0 0 {name=MSN L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -130 0 1 {name=l58 lab=x}
C {lab_pin.sym} 1180 -100 0 0 {name=l59 lab=n1}
C {lab_pin.sym} 1220 -70 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 1220 -100 0 1 {name=l61 lab=VSS}
T {MSN W 1 / L 1: pulls x low once n1 is at VGS of M1} 1260 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -250 0 0 {name=MSK L=1 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -280 0 1 {name=l62 lab=n2}
C {lab_pin.sym} 1580 -250 0 0 {name=l63 lab=x}
C {lab_pin.sym} 1620 -220 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 1620 -250 0 1 {name=l65 lab=VSS}
T {MSK W 0.42 / L 1: start-up kick: pulls n2 low while x is high} 1660 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 100 0 0 {name=MD1 L=1 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 70 0 1 {name=l66 lab=n1}
C {lab_pin.sym} 1580 100 0 0 {name=l67 lab=enb}
C {lab_pin.sym} 1620 130 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 1620 100 0 1 {name=l69 lab=VSS}
T {MD1 W 0.42 / L 1: power-down: NMOS gates to VSS} 1660 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -550 0 0 {name=MD2 L=1 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -580 0 1 {name=l70 lab=VDDA}
C {lab_pin.sym} 1580 -550 0 0 {name=l71 lab=en}
C {lab_pin.sym} 1620 -520 0 1 {name=l72 lab=n2}
C {lab_pin.sym} 1620 -550 0 1 {name=l73 lab=VDDA}
T {MD2 W 0.42 / L 1: power-down: PMOS gates to VDDA} 1660 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 100 0 0 {name=MD3 L=1 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 70 0 1 {name=l74 lab=x}
C {lab_pin.sym} 1980 100 0 0 {name=l75 lab=enb}
C {lab_pin.sym} 2020 130 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 2020 100 0 1 {name=l77 lab=VSS}
T {MD3 W 0.42 / L 1: power-down: start-up node to VSS, kick off} 2060 80 0 0 0.2 0.2 {}
C {capa.sym} 2000 -250 0 0 {name=CW1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2000 -280 0 1 {name=l78 lab=n1}
C {lab_pin.sym} 2000 -220 0 1 {name=l79 lab=VSS}
T {CW1 5f: estimated wire load} 2060 -270 0 0 0.2 0.2 {}

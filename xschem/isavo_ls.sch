v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {isavo_ls: 1.8 V (VDDL) to 3.3 V (VDDA) level shifter, cross-coupled latch over NMOS pull-downs.} -400 -505 0 0 0.35 0.35 {}
T {No static current in either state (leakage only: 3.9 nA at ff_hot, scratch run of this cell).} -400 -470 0 0 0.25 0.25 {}
T {Power-down dominant (design review DR6; second review case 1): the latch is skewed, a weak pull-up and strong} -400 -445 0 0 0.25 0.25 {}
T {pull-down on out, a strong pull-up and weak pull-down on outb, so with VDDL at 0 (in and inb both 0) VDDA's rise} -400 -420 0 0 0.25 0.25 {}
T {resolves it to out low, outb high: every ladder leg sits on VREFL (no reference current), every enable is off.} -400 -395 0 0 0.25 0.25 {}
T {The skew alone fails on a 1 ms VDDA ramp with the references up (code shifters, vddl_off bench): rst (VDDA level) forces out low.} -400 -370 0 0 0.25 0.25 {}
T {The code shifters take rst from the bias enable's outb, high in power-down and with VDDL at 0; the enable shifters take the supply monitor's lokb (VDDL lost).} -400 -345 0 0 0.25 0.25 {}
T {ok (VDDA level, the monitor's lok: VDDL present) gates MF, the footer of MN1 and MN2: with VDDL lost or falling, the inputs are cut, so rst meets no fight (design review P4).} -400 -320 0 0 0.25 0.25 {}
T {Drawn (layout/isavo_ls.tcl): its wire loads come from the extraction; the estimated CW1 and CW2 (10 fF on out and outb) are gone.} -400 -295 0 0 0.25 0.25 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VDDL}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=in}
C {opin.sym} -400 -180 0 0 {name=p5 lab=out}
C {opin.sym} -400 -150 0 0 {name=p6 lab=outb}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=rst}
C {ipin.sym} -400 -90 0 0 {name=p8 lab=ok}
C {sky130_fd_pr/pfet_01v8.sym} -300 0 0 0 {name=MPI L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -280 -30 0 1 {name=l7 lab=VDDL}
C {lab_pin.sym} -320 0 0 0 {name=l8 lab=in}
C {lab_pin.sym} -280 30 0 1 {name=l9 lab=inb}
C {lab_pin.sym} -280 0 0 1 {name=l10 lab=VDDL}
T {MPI W 0.84 / L 0.15: VDDL inverter, 2x the NMOS for equal edges} -240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 150 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -280 120 0 1 {name=l11 lab=inb}
C {lab_pin.sym} -320 150 0 0 {name=l12 lab=in}
C {lab_pin.sym} -280 180 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} -280 150 0 1 {name=l14 lab=VSS}
T {MNI W 0.42 / L 0.15: minimum; drives one 6 um gate} -240 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -150 0 0 {name=MP1 L=4 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -180 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 280 -150 0 0 {name=l16 lab=outb}
C {lab_pin.sym} 320 -120 0 1 {name=l17 lab=out}
C {lab_pin.sym} 320 -150 0 1 {name=l18 lab=VDDA}
T {MP1 W 0.42 / L 4: weak pull-up of out (skew toward out low); rise 10 ns at fs_hot} 360 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -150 0 0 {name=MP2 L=1 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -180 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 880 -150 0 0 {name=l20 lab=out}
C {lab_pin.sym} 920 -120 0 1 {name=l21 lab=outb}
C {lab_pin.sym} 920 -150 0 1 {name=l22 lab=VDDA}
T {MP2 W 0.42 / L 1: strong pull-up of outb (skew); MN2 still beats it 4x at fs_cold} 960 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 300 0 0 {name=MKO L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 270 0 1 {name=l23 lab=out}
C {lab_pin.sym} 280 300 0 0 {name=l24 lab=outb}
C {lab_pin.sym} 320 330 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 320 300 0 1 {name=l26 lab=VSS}
T {MKO W 1 / L 0.5: strong latch pull-down of out (skew: low trip point of the out inverter)} 360 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 300 0 0 {name=MKB L=4 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 270 0 1 {name=l27 lab=outb}
C {lab_pin.sym} 880 300 0 0 {name=l28 lab=out}
C {lab_pin.sym} 920 330 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 920 300 0 1 {name=l30 lab=VSS}
T {MKB W 0.42 / L 4: weak latch pull-down of outb (skew)} 960 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 100 0 0 {name=MN1 L=0.5 W=6 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 70 0 1 {name=l31 lab=out}
C {lab_pin.sym} 280 100 0 0 {name=l32 lab=inb}
C {lab_pin.sym} 320 130 0 1 {name=l33 lab=ft}
C {lab_pin.sym} 320 100 0 1 {name=l34 lab=VSS}
T {MN1 W 6 / L 0.5: W/L 12 at 1.62 V gate: beats MP1 easily} 360 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 100 0 0 {name=MN2 L=0.5 W=6 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 70 0 1 {name=l35 lab=outb}
C {lab_pin.sym} 880 100 0 0 {name=l36 lab=in}
C {lab_pin.sym} 920 130 0 1 {name=l37 lab=ft}
C {lab_pin.sym} 920 100 0 1 {name=l38 lab=VSS}
T {MN2 W 6 / L 0.5: W/L 12 at 1.62 V gate against MP2's 0.42 at 3.6 V, fast P, -40 C} 960 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 500 0 0 {name=MR L=0.5 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 470 0 1 {name=l43 lab=out}
C {lab_pin.sym} 280 500 0 0 {name=l44 lab=rst}
C {lab_pin.sym} 320 530 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 320 500 0 1 {name=l46 lab=VSS}
T {MR W 0.42 / L 0.5: reset of out: W/L 0.84 against MP1's 0.105 (PMOS), so it wins from VDDA near 1 V up} 360 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 500 0 0 {name=MF L=0.5 W=12 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 470 0 1 {name=l47 lab=ft}
C {lab_pin.sym} 880 500 0 0 {name=l48 lab=ok}
C {lab_pin.sym} 920 530 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 920 500 0 1 {name=l50 lab=VSS}
T {MF W 12 / L 0.5: footer of MN1 and MN2 (only one conducts at a time); its gate at VDDA, twice MN1's width: with it the shifter delays 3.2-6.6 ns (out rising) and 0.5-0.7 ns (falling) over the corners, scratch run} 960 480 0 0 0.2 0.2 {}

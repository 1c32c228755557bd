v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {isavo_mon: supply monitor. lok (VDDA level): VDDL present; lokb its complement, the enable shifters' reset and (through bias_enb) the code shifters'.} -400 -520 0 0 0.35 0.35 {}
T {lok also gates the footer of every shifter's input pull-downs, so a reset during a slow VDDL fall meets no fight (design review P4).} -400 -485 0 0 0.25 0.25 {}
T {pok_l (VDDL level): VDDA good and VDDL present, held low 1.3-3.3 us after VDDL returns; it clears the sequencer as RST_N does (design review P5, MR13).} -400 -450 0 0 0.25 0.25 {}
T {VDDL present: ratioed inverter, gate on VDDL, with hysteresis. VDDA good: VDDA above gsh (VDDL less a follower) + |Vtp|: 2.09-2.66 V over the corners and VDDL 1.62-1.98 V, against a nA sink mirrored from VDDL.} -400 -415 0 0 0.25 0.25 {}
T {Static VDDA current with VDDL up: the L 200 load and the sink, 10-50 nA over the corners (scratch deck of this cell alone, 10 us mean of a transient, commit 52f5c8c).} -400 -380 0 0 0.25 0.25 {}
T {A dip of VDDL to 0 V and straight back (1 us down, 1 us up) still holds pok_l low 1.3-3.2 us after VDDL is back (scratch run of this cell over the corners).} -400 -345 0 0 0.25 0.25 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VDDL}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=VSS}
C {opin.sym} -400 -210 0 0 {name=p4 lab=lok}
C {opin.sym} -400 -180 0 0 {name=p5 lab=lokb}
C {opin.sym} -400 -150 0 0 {name=p6 lab=pok_l}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=MPL1 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=VDDL}
C {lab_pin.sym} 320 30 0 1 {name=l3 lab=a1}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=VDDA}
T {MPL1-MPL10 W 0.42 / L 20 each, in series (L 200): the load of the VDDL-presence inverter, gate on VDDL; with the VDDA-good sink, the cell draws 10-50 nA from VDDA with VDDL up over the corners (see the title)} 360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 0 0 0 {name=MPL2 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -30 0 1 {name=l5 lab=a1}
C {lab_pin.sym} 880 0 0 0 {name=l6 lab=VDDL}
C {lab_pin.sym} 920 30 0 1 {name=l7 lab=a2}
C {lab_pin.sym} 920 0 0 1 {name=l8 lab=VDDA}
T {as MPL1} 960 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 0 0 0 {name=MPL3 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -30 0 1 {name=l9 lab=a2}
C {lab_pin.sym} 1480 0 0 0 {name=l10 lab=VDDL}
C {lab_pin.sym} 1520 30 0 1 {name=l11 lab=a3}
C {lab_pin.sym} 1520 0 0 1 {name=l12 lab=VDDA}
T {as MPL1} 1560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 0 0 0 {name=MPL4 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -30 0 1 {name=l13 lab=a3}
C {lab_pin.sym} 2080 0 0 0 {name=l14 lab=VDDL}
C {lab_pin.sym} 2120 30 0 1 {name=l15 lab=a4}
C {lab_pin.sym} 2120 0 0 1 {name=l16 lab=VDDA}
T {as MPL1} 2160 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 200 0 0 {name=MPL5 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 170 0 1 {name=l17 lab=a4}
C {lab_pin.sym} 280 200 0 0 {name=l18 lab=VDDL}
C {lab_pin.sym} 320 230 0 1 {name=l19 lab=a5}
C {lab_pin.sym} 320 200 0 1 {name=l20 lab=VDDA}
T {as MPL1} 360 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 200 0 0 {name=MPL6 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 170 0 1 {name=l21 lab=a5}
C {lab_pin.sym} 880 200 0 0 {name=l22 lab=VDDL}
C {lab_pin.sym} 920 230 0 1 {name=l23 lab=a6}
C {lab_pin.sym} 920 200 0 1 {name=l24 lab=VDDA}
T {as MPL1} 960 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 200 0 0 {name=MPL7 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 170 0 1 {name=l25 lab=a6}
C {lab_pin.sym} 1480 200 0 0 {name=l26 lab=VDDL}
C {lab_pin.sym} 1520 230 0 1 {name=l27 lab=a7}
C {lab_pin.sym} 1520 200 0 1 {name=l28 lab=VDDA}
T {as MPL1} 1560 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 200 0 0 {name=MPL8 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 170 0 1 {name=l29 lab=a7}
C {lab_pin.sym} 2080 200 0 0 {name=l30 lab=VDDL}
C {lab_pin.sym} 2120 230 0 1 {name=l31 lab=a8}
C {lab_pin.sym} 2120 200 0 1 {name=l32 lab=VDDA}
T {as MPL1} 2160 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 400 0 0 {name=MPL9 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 370 0 1 {name=l33 lab=a8}
C {lab_pin.sym} 280 400 0 0 {name=l34 lab=VDDL}
C {lab_pin.sym} 320 430 0 1 {name=l35 lab=a9}
C {lab_pin.sym} 320 400 0 1 {name=l36 lab=VDDA}
T {as MPL1} 360 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 400 0 0 {name=MPL10 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 370 0 1 {name=l37 lab=a9}
C {lab_pin.sym} 880 400 0 0 {name=l38 lab=VDDL}
C {lab_pin.sym} 920 430 0 1 {name=l39 lab=nl}
C {lab_pin.sym} 920 400 0 1 {name=l40 lab=VDDA}
T {as MPL1} 960 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 400 0 0 {name=MPH L=1 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 370 0 1 {name=l41 lab=VDDA}
C {lab_pin.sym} 1480 400 0 0 {name=l42 lab=lok}
C {lab_pin.sym} 1520 430 0 1 {name=l43 lab=a5}
C {lab_pin.sym} 1520 400 0 1 {name=l44 lab=VDDA}
T {MPH W 0.42 / L 1: hysteresis: once lok falls it shorts MPL1-MPL5, so VDDL must climb to 1.16-1.39 V (falls trip at 0.72-1.07 V) before lok rises again} 1560 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 400 0 0 {name=MNL L=4 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 370 0 1 {name=l45 lab=nl}
C {lab_pin.sym} 2080 400 0 0 {name=l46 lab=VDDL}
C {lab_pin.sym} 2120 430 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 2120 400 0 1 {name=l48 lab=VSS}
T {MNL W 0.42 / L 4: VDDL-presence pull-down: beats the L 200 load from VDDL 0.72 V (ff_hot) to 1.07 V (fs_cold) up; ss_cold at 1.62 V keeps 0.67 V of margin} 2160 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 600 0 0 {name=MI1P L=4 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 570 0 1 {name=l49 lab=VDDA}
C {lab_pin.sym} 280 600 0 0 {name=l50 lab=nl}
C {lab_pin.sym} 320 630 0 1 {name=l51 lab=lok}
C {lab_pin.sym} 320 600 0 1 {name=l52 lab=VDDA}
T {MI1P, MI1N W 0.42 / L 4: nl to lok; long, so that the crossing current of a slow nl stays a few uA} 360 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 600 0 0 {name=MI1N L=4 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 570 0 1 {name=l53 lab=lok}
C {lab_pin.sym} 880 600 0 0 {name=l54 lab=nl}
C {lab_pin.sym} 920 630 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 920 600 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 600 0 0 {name=MI2P L=1 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 570 0 1 {name=l57 lab=VDDA}
C {lab_pin.sym} 1480 600 0 0 {name=l58 lab=lok}
C {lab_pin.sym} 1520 630 0 1 {name=l59 lab=lokb}
C {lab_pin.sym} 1520 600 0 1 {name=l60 lab=VDDA}
T {MI2P, MI2N W 0.42 / L 1: lokb, the shifters' reset; drives 3 reset gates and the NAND} 1560 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 600 0 0 {name=MI2N L=1 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 570 0 1 {name=l61 lab=lokb}
C {lab_pin.sym} 2080 600 0 0 {name=l62 lab=lok}
C {lab_pin.sym} 2120 630 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 2120 600 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 800 0 0 {name=MPR L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 770 0 1 {name=l65 lab=VDDL}
C {lab_pin.sym} 280 800 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 320 830 0 1 {name=l67 lab=nb}
C {lab_pin.sym} 320 800 0 1 {name=l68 lab=VDDL}
T {MPR W 0.42 / L 20: reference current from VDDL (0.1-0.5 uA, VDDL only): sets the sink of the VDDA comparator} 360 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 800 0 0 {name=MNR L=4 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 770 0 1 {name=l69 lab=nb}
C {lab_pin.sym} 880 800 0 0 {name=l70 lab=nb}
C {lab_pin.sym} 920 830 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 920 800 0 1 {name=l72 lab=VSS}
T {MNR W 4 / L 4: diode of the reference} 960 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 800 0 0 {name=MNB L=8 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 770 0 1 {name=l73 lab=ag}
C {lab_pin.sym} 1480 800 0 0 {name=l74 lab=nb}
C {lab_pin.sym} 1520 830 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1520 800 0 1 {name=l76 lab=VSS}
T {MNB W 0.42 / L 8: 1/19 of MNR: a 5-20 nA sink on ag, drawn from VDDA only while VDDA is good} 1560 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 800 0 0 {name=MNF L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 770 0 1 {name=l77 lab=VDDL}
C {lab_pin.sym} 2080 800 0 0 {name=l78 lab=VDDL}
C {lab_pin.sym} 2120 830 0 1 {name=l79 lab=gsh}
C {lab_pin.sym} 2120 800 0 1 {name=l80 lab=VSS}
T {MNF W 4 / L 0.15: source follower from VDDL, near threshold at MNS's few nA: gsh about 0.65 V below VDDL, so that VDDA good does not follow VDDL one for one (VDDA 3.0 V with VDDL 1.98 V must hold)} 2160 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1000 0 0 {name=MNS L=8 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 970 0 1 {name=l81 lab=gsh}
C {lab_pin.sym} 280 1000 0 0 {name=l82 lab=nb}
C {lab_pin.sym} 320 1030 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 320 1000 0 1 {name=l84 lab=VSS}
T {MNS W 0.42 / L 8: as MNB: the follower's 5-20 nA, from VDDL} 360 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 1000 0 0 {name=MPB L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 970 0 1 {name=l85 lab=VDDA}
C {lab_pin.sym} 880 1000 0 0 {name=l86 lab=gsh}
C {lab_pin.sym} 920 1030 0 1 {name=l87 lab=ag}
C {lab_pin.sym} 920 1000 0 1 {name=l88 lab=VDDA}
T {MPB W 0.42 / L 20: VDDA good: beats the sink once VDDA exceeds gsh by about |Vtp|: 2.09-2.66 V over the corners at VDDL 1.62-1.98 V (scratch run), at least 0.34 V under the lowest VDDA, 3.0 V} 960 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 1000 0 0 {name=MG1P L=1 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 970 0 1 {name=l89 lab=VDDA}
C {lab_pin.sym} 1480 1000 0 0 {name=l90 lab=ag}
C {lab_pin.sym} 1520 1030 0 1 {name=l91 lab=okb}
C {lab_pin.sym} 1520 1000 0 1 {name=l92 lab=VDDA}
T {MG1P-MG2N W 0.42 / L 1: NAND: okb low only with VDDL present (lok) and VDDA good (ag)} 1560 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 1000 0 0 {name=MG2P L=1 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 970 0 1 {name=l93 lab=VDDA}
C {lab_pin.sym} 2080 1000 0 0 {name=l94 lab=lok}
C {lab_pin.sym} 2120 1030 0 1 {name=l95 lab=okb}
C {lab_pin.sym} 2120 1000 0 1 {name=l96 lab=VDDA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1200 0 0 {name=MG1N L=1 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1170 0 1 {name=l97 lab=okb}
C {lab_pin.sym} 280 1200 0 0 {name=l98 lab=ag}
C {lab_pin.sym} 320 1230 0 1 {name=l99 lab=nx}
C {lab_pin.sym} 320 1200 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 1200 0 0 {name=MG2N L=1 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1170 0 1 {name=l101 lab=nx}
C {lab_pin.sym} 880 1200 0 0 {name=l102 lab=lok}
C {lab_pin.sym} 920 1230 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 920 1200 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 1200 0 0 {name=MI3P L=1 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 1170 0 1 {name=l105 lab=VDDA}
C {lab_pin.sym} 1480 1200 0 0 {name=l106 lab=okb}
C {lab_pin.sym} 1520 1230 0 1 {name=l107 lab=oka}
C {lab_pin.sym} 1520 1200 0 1 {name=l108 lab=VDDA}
T {MI3P, MI3N W 0.42 / L 1: oka, high when VDDA and VDDL are both good; 0 V with VDDA at 0} 1560 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 1200 0 0 {name=MI3N L=1 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1170 0 1 {name=l109 lab=oka}
C {lab_pin.sym} 2080 1200 0 0 {name=l110 lab=okb}
C {lab_pin.sym} 2120 1230 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 2120 1200 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1400 0 0 {name=MPC1 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1370 0 1 {name=l113 lab=VDDL}
C {lab_pin.sym} 280 1400 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 320 1430 0 1 {name=l115 lab=c1}
C {lab_pin.sym} 320 1400 0 1 {name=l116 lab=VDDL}
T {MPC1-MPC3 W 0.42 / L 20 each, in series: charge d from VDDL, about 0.1 uA: pok_l rises 1.3-3.3 us after VDDL returns (two CLK edges are 0.2 us)} 360 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 1400 0 0 {name=MPC2 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1370 0 1 {name=l117 lab=c1}
C {lab_pin.sym} 880 1400 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 920 1430 0 1 {name=l119 lab=c2}
C {lab_pin.sym} 920 1400 0 1 {name=l120 lab=VDDL}
T {as MPC1} 960 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 1400 0 0 {name=MPC3 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 1370 0 1 {name=l121 lab=c2}
C {lab_pin.sym} 1480 1400 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 1520 1430 0 1 {name=l123 lab=c}
C {lab_pin.sym} 1520 1400 0 1 {name=l124 lab=VDDL}
T {as MPC1} 1560 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 1400 0 0 {name=MNP L=0.5 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1370 0 1 {name=l125 lab=d}
C {lab_pin.sym} 2080 1400 0 0 {name=l126 lab=oka}
C {lab_pin.sym} 2120 1430 0 1 {name=l127 lab=c}
C {lab_pin.sym} 2120 1400 0 1 {name=l128 lab=VSS}
T {MNP W 0.42 / L 0.5: passes the charge only with oka high: with VDDA at 0, d stays at 0} 2160 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1600 0 0 {name=MND L=0.5 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1570 0 1 {name=l129 lab=d}
C {lab_pin.sym} 280 1600 0 0 {name=l130 lab=okb}
C {lab_pin.sym} 320 1630 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 320 1600 0 1 {name=l132 lab=VSS}
T {MND W 0.42 / L 0.5: empties d whenever VDDL is lost or VDDA is low (okb high)} 360 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 1600 0 0 {name=MCD L=10 W=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1570 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 880 1600 0 0 {name=l134 lab=d}
C {lab_pin.sym} 920 1630 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 920 1600 0 1 {name=l136 lab=VSS}
T {MCD W 10 / L 10: gate capacitance of d, about 0.3 pF} 960 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1600 0 0 {name=MO1P L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 1570 0 1 {name=l137 lab=VDDL}
C {lab_pin.sym} 1480 1600 0 0 {name=l138 lab=d}
C {lab_pin.sym} 1520 1630 0 1 {name=l139 lab=e}
C {lab_pin.sym} 1520 1600 0 1 {name=l140 lab=VDDL}
T {MO1P, MO1N W 0.42 / L 1: reads the slow ramp on d; long to limit the VDDL crossing current} 1560 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1600 0 0 {name=MO1N L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1570 0 1 {name=l141 lab=e}
C {lab_pin.sym} 2080 1600 0 0 {name=l142 lab=d}
C {lab_pin.sym} 2120 1630 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 2120 1600 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 1800 0 0 {name=MO5P L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1770 0 1 {name=l145 lab=VDDL}
C {lab_pin.sym} 280 1800 0 0 {name=l146 lab=e}
C {lab_pin.sym} 320 1830 0 1 {name=l147 lab=e2}
C {lab_pin.sym} 320 1800 0 1 {name=l148 lab=VDDL}
T {MO5P, MO5N minimum: restores d's sense} 360 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1800 0 0 {name=MO5N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1770 0 1 {name=l149 lab=e2}
C {lab_pin.sym} 880 1800 0 0 {name=l150 lab=e}
C {lab_pin.sym} 920 1830 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 920 1800 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1800 0 0 {name=MO2P L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 1770 0 1 {name=l153 lab=VDDL}
C {lab_pin.sym} 1480 1800 0 0 {name=l154 lab=e2}
C {lab_pin.sym} 1520 1830 0 1 {name=l155 lab=f}
C {lab_pin.sym} 1520 1800 0 1 {name=l156 lab=VDDL}
T {MO2P-MO3N: NAND of d and oka in the VDDL domain: pok_l drops at once when VDDA falls, without waiting for d} 1560 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 1800 0 0 {name=MO3P L=0.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1770 0 1 {name=l157 lab=VDDL}
C {lab_pin.sym} 2080 1800 0 0 {name=l158 lab=oka}
C {lab_pin.sym} 2120 1830 0 1 {name=l159 lab=f}
C {lab_pin.sym} 2120 1800 0 1 {name=l160 lab=VDDL}
T {MO3P W 0.42 / L 0.5: thick oxide, its gate at VDDA level} 2160 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2000 0 0 {name=MO2N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1970 0 1 {name=l161 lab=f}
C {lab_pin.sym} 280 2000 0 0 {name=l162 lab=e2}
C {lab_pin.sym} 320 2030 0 1 {name=l163 lab=g}
C {lab_pin.sym} 320 2000 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 2000 0 0 {name=MO3N L=0.5 W=0.84 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1970 0 1 {name=l165 lab=g}
C {lab_pin.sym} 880 2000 0 0 {name=l166 lab=oka}
C {lab_pin.sym} 920 2030 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 920 2000 0 1 {name=l168 lab=VSS}
T {MO3N W 0.84 / L 0.5: thick oxide, its gate at VDDA level} 960 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2000 0 0 {name=MO4P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 1970 0 1 {name=l169 lab=VDDL}
C {lab_pin.sym} 1480 2000 0 0 {name=l170 lab=f}
C {lab_pin.sym} 1520 2030 0 1 {name=l171 lab=pok_l}
C {lab_pin.sym} 1520 2000 0 1 {name=l172 lab=VDDL}
T {MO4P, MO4N: pok_l, one input of the sequencer} 1560 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2000 0 0 {name=MO4N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 1970 0 1 {name=l173 lab=pok_l}
C {lab_pin.sym} 2080 2000 0 0 {name=l174 lab=f}
C {lab_pin.sym} 2120 2030 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 2120 2000 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 2200 0 0 {name=MO6N L=0.5 W=0.84 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 2170 0 1 {name=l177 lab=pok_l}
C {lab_pin.sym} 280 2200 0 0 {name=l178 lab=okb}
C {lab_pin.sym} 320 2230 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 320 2200 0 1 {name=l180 lab=VSS}
T {MO6N W 0.84 / L 0.5: holds pok_l low from VDDA while okb is high: the VDDL gates above are not yet working while VDDL ramps back (at ss_cold pok_l followed VDDL to 0.83 V without it)} 360 2180 0 0 0.2 0.2 {}

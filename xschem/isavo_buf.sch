v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1400 -900 0 0 {name=p1 lab=VDDA sim_pinnumber=1}
C {iopin.sym} -1400 -870 0 0 {name=p2 lab=VSS sim_pinnumber=2}
C {ipin.sym} -1400 -840 0 0 {name=p3 lab=vin sim_pinnumber=3}
C {opin.sym} -1400 -810 0 0 {name=p4 lab=vo sim_pinnumber=4}
C {iopin.sym} -1400 -780 0 0 {name=p5 lab=ib sim_pinnumber=5}
C {ipin.sym} -1400 -750 0 0 {name=p6 lab=en sim_pinnumber=6}
C {ipin.sym} -1400 -720 0 0 {name=p7 lab=enb sim_pinnumber=7}
C {opin.sym} -1400 -690 0 0 {name=p8 lab=fb sim_pinnumber=8}
C {ipin.sym} -1400 -660 0 0 {name=p9 lab=fbg sim_pinnumber=9}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1100 -700 0 0 {name=Mpd
W=2
L=1
nf=1
mult=4
model=pfet_g5v0d10v5
spiceprefix=X
}
N -1080 -730 -1080 -750 {lab=VDDA}
C {lab_pin.sym} -1080 -750 1 0 {name=l1 sig_type=std_logic lab=VDDA}
N -1080 -670 -1080 -650 {lab=ib}
C {lab_pin.sym} -1080 -650 3 0 {name=l2 sig_type=std_logic lab=ib}
N -1120 -700 -1140 -700 {lab=ib}
C {lab_pin.sym} -1140 -700 0 0 {name=l3 sig_type=std_logic lab=ib}
N -1080 -700 -1060 -700 {lab=VDDA}
C {lab_pin.sym} -1060 -700 2 0 {name=l4 sig_type=std_logic lab=VDDA}
T {ref diode: 4 units = ib} -1190 -645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -910 -700 0 0 {name=Mtail
W=2
L=1
nf=1
mult=11
model=pfet_g5v0d10v5
spiceprefix=X
}
N -890 -730 -890 -750 {lab=VDDA}
C {lab_pin.sym} -890 -750 1 0 {name=l5 sig_type=std_logic lab=VDDA}
N -890 -670 -890 -650 {lab=ns}
C {lab_pin.sym} -890 -650 3 0 {name=l6 sig_type=std_logic lab=ns}
N -930 -700 -950 -700 {lab=ib}
C {lab_pin.sym} -950 -700 0 0 {name=l7 sig_type=std_logic lab=ib}
N -890 -700 -870 -700 {lab=VDDA}
C {lab_pin.sym} -870 -700 2 0 {name=l8 sig_type=std_logic lab=VDDA}
T {tail 11 units, 13.75 uA} -1000 -645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -720 -700 0 0 {name=Mld
W=2
L=1
nf=1
mult=100
model=pfet_g5v0d10v5
spiceprefix=X
}
N -700 -730 -700 -750 {lab=VDDA}
C {lab_pin.sym} -700 -750 1 0 {name=l9 sig_type=std_logic lab=VDDA}
N -700 -670 -700 -650 {lab=vo}
C {lab_pin.sym} -700 -650 3 0 {name=l10 sig_type=std_logic lab=vo}
N -740 -700 -760 -700 {lab=ib}
C {lab_pin.sym} -760 -700 0 0 {name=l11 sig_type=std_logic lab=ib}
N -700 -700 -680 -700 {lab=VDDA}
C {lab_pin.sym} -680 -700 2 0 {name=l12 sig_type=std_logic lab=VDDA}
T {stage-2 load 100 units} -810 -645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -530 -700 0 0 {name=Mpb1
W=2
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N -510 -730 -510 -750 {lab=VDDA}
C {lab_pin.sym} -510 -750 1 0 {name=l13 sig_type=std_logic lab=VDDA}
N -510 -670 -510 -650 {lab=vbn}
C {lab_pin.sym} -510 -650 3 0 {name=l14 sig_type=std_logic lab=vbn}
N -550 -700 -570 -700 {lab=ib}
C {lab_pin.sym} -570 -700 0 0 {name=l15 sig_type=std_logic lab=ib}
N -510 -700 -490 -700 {lab=VDDA}
C {lab_pin.sym} -490 -700 2 0 {name=l16 sig_type=std_logic lab=VDDA}
T {1 unit to vbn} -620 -645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -340 -700 0 0 {name=Mpb2
W=2
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N -320 -730 -320 -750 {lab=VDDA}
C {lab_pin.sym} -320 -750 1 0 {name=l17 sig_type=std_logic lab=VDDA}
N -320 -670 -320 -650 {lab=vcn}
C {lab_pin.sym} -320 -650 3 0 {name=l18 sig_type=std_logic lab=vcn}
N -360 -700 -380 -700 {lab=ib}
C {lab_pin.sym} -380 -700 0 0 {name=l19 sig_type=std_logic lab=ib}
N -320 -700 -300 -700 {lab=VDDA}
C {lab_pin.sym} -300 -700 2 0 {name=l20 sig_type=std_logic lab=VDDA}
T {1 unit to vcn} -430 -645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -150 -700 0 0 {name=Mt1
W=16
L=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N -130 -730 -130 -750 {lab=VDDA}
C {lab_pin.sym} -130 -750 1 0 {name=l21 sig_type=std_logic lab=VDDA}
N -130 -670 -130 -650 {lab=a1}
C {lab_pin.sym} -130 -650 3 0 {name=l22 sig_type=std_logic lab=a1}
N -170 -700 -190 -700 {lab=gp}
C {lab_pin.sym} -190 -700 0 0 {name=l23 sig_type=std_logic lab=gp}
N -130 -700 -110 -700 {lab=VDDA}
C {lab_pin.sym} -110 -700 2 0 {name=l24 sig_type=std_logic lab=VDDA}
T {top mirror (low VSD)} -240 -645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 40 -700 0 0 {name=Mt2
W=16
L=2
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 60 -730 60 -750 {lab=VDDA}
C {lab_pin.sym} 60 -750 1 0 {name=l25 sig_type=std_logic lab=VDDA}
N 60 -670 60 -650 {lab=a2}
C {lab_pin.sym} 60 -650 3 0 {name=l26 sig_type=std_logic lab=a2}
N 20 -700 0 -700 {lab=gp}
C {lab_pin.sym} 0 -700 0 0 {name=l27 sig_type=std_logic lab=gp}
N 60 -700 80 -700 {lab=VDDA}
C {lab_pin.sym} 80 -700 2 0 {name=l28 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 230 -700 0 0 {name=Mpu1
W=1
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 250 -730 250 -750 {lab=VDDA}
C {lab_pin.sym} 250 -750 1 0 {name=l29 sig_type=std_logic lab=VDDA}
N 250 -670 250 -650 {lab=ib}
C {lab_pin.sym} 250 -650 3 0 {name=l30 sig_type=std_logic lab=ib}
N 210 -700 190 -700 {lab=en}
C {lab_pin.sym} 190 -700 0 0 {name=l31 sig_type=std_logic lab=en}
N 250 -700 270 -700 {lab=VDDA}
C {lab_pin.sym} 270 -700 2 0 {name=l32 sig_type=std_logic lab=VDDA}
T {PD: ib to VDDA} 140 -645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 -700 0 0 {name=Mpu2
W=1
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 440 -730 440 -750 {lab=VDDA}
C {lab_pin.sym} 440 -750 1 0 {name=l33 sig_type=std_logic lab=VDDA}
N 440 -670 440 -650 {lab=gp}
C {lab_pin.sym} 440 -650 3 0 {name=l34 sig_type=std_logic lab=gp}
N 400 -700 380 -700 {lab=en}
C {lab_pin.sym} 380 -700 0 0 {name=l35 sig_type=std_logic lab=en}
N 440 -700 460 -700 {lab=VDDA}
C {lab_pin.sym} 460 -700 2 0 {name=l36 sig_type=std_logic lab=VDDA}
T {PD: gp to VDDA} 330 -645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -910 -440 0 0 {name=Mp1
W=32
L=3
nf=2
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N -890 -470 -890 -490 {lab=ns}
C {lab_pin.sym} -890 -490 1 0 {name=l37 sig_type=std_logic lab=ns}
N -890 -410 -890 -390 {lab=f1}
C {lab_pin.sym} -890 -390 3 0 {name=l38 sig_type=std_logic lab=f1}
N -930 -440 -950 -440 {lab=fbg}
C {lab_pin.sym} -950 -440 0 0 {name=l39 sig_type=std_logic lab=fbg}
N -890 -440 -870 -440 {lab=VDDA}
C {lab_pin.sym} -870 -440 2 0 {name=l40 sig_type=std_logic lab=VDDA}
T {pair, inverting (tap)} -1000 -385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -720 -440 0 0 {name=Mp2
W=32
L=3
nf=2
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N -700 -470 -700 -490 {lab=ns}
C {lab_pin.sym} -700 -490 1 0 {name=l41 sig_type=std_logic lab=ns}
N -700 -410 -700 -390 {lab=f2}
C {lab_pin.sym} -700 -390 3 0 {name=l42 sig_type=std_logic lab=f2}
N -740 -440 -760 -440 {lab=vin}
C {lab_pin.sym} -760 -440 0 0 {name=l43 sig_type=std_logic lab=vin}
N -700 -440 -680 -440 {lab=VDDA}
C {lab_pin.sym} -680 -440 2 0 {name=l44 sig_type=std_logic lab=VDDA}
T {pair, non-inverting} -810 -385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -150 -440 0 0 {name=Mt3
W=24
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N -130 -470 -130 -490 {lab=a1}
C {lab_pin.sym} -130 -490 1 0 {name=l45 sig_type=std_logic lab=a1}
N -130 -410 -130 -390 {lab=gp}
C {lab_pin.sym} -130 -390 3 0 {name=l46 sig_type=std_logic lab=gp}
N -170 -440 -190 -440 {lab=gc}
C {lab_pin.sym} -190 -440 0 0 {name=l47 sig_type=std_logic lab=gc}
N -130 -440 -110 -440 {lab=VDDA}
C {lab_pin.sym} -110 -440 2 0 {name=l48 sig_type=std_logic lab=VDDA}
T {top cascodes L=1} -240 -385 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 40 -440 0 0 {name=Mt4
W=24
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 60 -470 60 -490 {lab=a2}
C {lab_pin.sym} 60 -490 1 0 {name=l49 sig_type=std_logic lab=a2}
N 60 -410 60 -390 {lab=n1}
C {lab_pin.sym} 60 -390 3 0 {name=l50 sig_type=std_logic lab=n1}
N 20 -440 0 -440 {lab=gc}
C {lab_pin.sym} 0 -440 0 0 {name=l51 sig_type=std_logic lab=gc}
N 60 -440 80 -440 {lab=VDDA}
C {lab_pin.sym} 80 -440 2 0 {name=l52 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/res_high_po.sym} 270 -440 0 0 {name=Rt
W=1.41
L=259.51
model=res_high_po
spiceprefix=X
mult=1}
N 270 -470 270 -490 {lab=gp}
C {lab_pin.sym} 270 -490 1 0 {name=l53 sig_type=std_logic lab=gp}
N 270 -410 270 -390 {lab=gc}
C {lab_pin.sym} 270 -390 3 0 {name=l54 sig_type=std_logic lab=gc}
N 250 -440 230 -440 {lab=VSS}
C {lab_pin.sym} 230 -440 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {Rt 60k: VSD of Mt1,2} 210 -385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -910 -180 0 0 {name=Mc1
W=40
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N -890 -210 -890 -230 {lab=gc}
C {lab_pin.sym} -890 -230 1 0 {name=l56 sig_type=std_logic lab=gc}
N -890 -150 -890 -130 {lab=f1}
C {lab_pin.sym} -890 -130 3 0 {name=l57 sig_type=std_logic lab=f1}
N -930 -180 -950 -180 {lab=vcn}
C {lab_pin.sym} -950 -180 0 0 {name=l58 sig_type=std_logic lab=vcn}
N -890 -180 -870 -180 {lab=VSS}
C {lab_pin.sym} -870 -180 2 0 {name=l59 sig_type=std_logic lab=VSS}
T {NMOS cascodes} -1000 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -720 -180 0 0 {name=Mc2
W=40
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N -700 -210 -700 -230 {lab=n1}
C {lab_pin.sym} -700 -230 1 0 {name=l60 sig_type=std_logic lab=n1}
N -700 -150 -700 -130 {lab=f2}
C {lab_pin.sym} -700 -130 3 0 {name=l61 sig_type=std_logic lab=f2}
N -740 -180 -760 -180 {lab=vcn}
C {lab_pin.sym} -760 -180 0 0 {name=l62 sig_type=std_logic lab=vcn}
N -700 -180 -680 -180 {lab=VSS}
C {lab_pin.sym} -680 -180 2 0 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -530 -180 0 0 {name=Mnb
W=3
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N -510 -210 -510 -230 {lab=vbn}
C {lab_pin.sym} -510 -230 1 0 {name=l64 sig_type=std_logic lab=vbn}
N -510 -150 -510 -130 {lab=VSS}
C {lab_pin.sym} -510 -130 3 0 {name=l65 sig_type=std_logic lab=VSS}
N -550 -180 -570 -180 {lab=vbn}
C {lab_pin.sym} -570 -180 0 0 {name=l66 sig_type=std_logic lab=vbn}
N -510 -180 -490 -180 {lab=VSS}
C {lab_pin.sym} -490 -180 2 0 {name=l67 sig_type=std_logic lab=VSS}
T {sink diode} -620 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -340 -180 0 0 {name=Mcb
W=0.7
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N -320 -210 -320 -230 {lab=vcn}
C {lab_pin.sym} -320 -230 1 0 {name=l68 sig_type=std_logic lab=vcn}
N -320 -150 -320 -130 {lab=VSS}
C {lab_pin.sym} -320 -130 3 0 {name=l69 sig_type=std_logic lab=VSS}
N -360 -180 -380 -180 {lab=vcn}
C {lab_pin.sym} -380 -180 0 0 {name=l70 sig_type=std_logic lab=vcn}
N -320 -180 -300 -180 {lab=VSS}
C {lab_pin.sym} -300 -180 2 0 {name=l71 sig_type=std_logic lab=VSS}
T {cascode bias (Sooch)} -430 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -910 80 0 0 {name=Ms1
W=3
L=2
nf=1
mult=11
model=nfet_g5v0d10v5
spiceprefix=X
}
N -890 50 -890 30 {lab=f1}
C {lab_pin.sym} -890 30 1 0 {name=l72 sig_type=std_logic lab=f1}
N -890 110 -890 130 {lab=VSS}
C {lab_pin.sym} -890 130 3 0 {name=l73 sig_type=std_logic lab=VSS}
N -930 80 -950 80 {lab=vbn}
C {lab_pin.sym} -950 80 0 0 {name=l74 sig_type=std_logic lab=vbn}
N -890 80 -870 80 {lab=VSS}
C {lab_pin.sym} -870 80 2 0 {name=l75 sig_type=std_logic lab=VSS}
T {sinks 11 units} -1000 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -720 80 0 0 {name=Ms2
W=3
L=2
nf=1
mult=11
model=nfet_g5v0d10v5
spiceprefix=X
}
N -700 50 -700 30 {lab=f2}
C {lab_pin.sym} -700 30 1 0 {name=l76 sig_type=std_logic lab=f2}
N -700 110 -700 130 {lab=VSS}
C {lab_pin.sym} -700 130 3 0 {name=l77 sig_type=std_logic lab=VSS}
N -740 80 -760 80 {lab=vbn}
C {lab_pin.sym} -760 80 0 0 {name=l78 sig_type=std_logic lab=vbn}
N -700 80 -680 80 {lab=VSS}
C {lab_pin.sym} -680 80 2 0 {name=l79 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -340 80 0 0 {name=Md
W=500
L=1
nf=10
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N -320 50 -320 30 {lab=vo}
C {lab_pin.sym} -320 30 1 0 {name=l80 sig_type=std_logic lab=vo}
N -320 110 -320 130 {lab=VSS}
C {lab_pin.sym} -320 130 3 0 {name=l81 sig_type=std_logic lab=VSS}
N -360 80 -380 80 {lab=n1}
C {lab_pin.sym} -380 80 0 0 {name=l82 sig_type=std_logic lab=n1}
N -320 80 -300 80 {lab=VSS}
C {lab_pin.sym} -300 80 2 0 {name=l83 sig_type=std_logic lab=VSS}
T {driver W=500 L=1 nf=10} -430 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -150 80 0 0 {name=Mo1
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N -130 50 -130 30 {lab=n1}
C {lab_pin.sym} -130 30 1 0 {name=l84 sig_type=std_logic lab=n1}
N -130 110 -130 130 {lab=VSS}
C {lab_pin.sym} -130 130 3 0 {name=l85 sig_type=std_logic lab=VSS}
N -170 80 -190 80 {lab=enb}
C {lab_pin.sym} -190 80 0 0 {name=l86 sig_type=std_logic lab=enb}
N -130 80 -110 80 {lab=VSS}
C {lab_pin.sym} -110 80 2 0 {name=l87 sig_type=std_logic lab=VSS}
T {PD: n1 low} -240 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 40 80 0 0 {name=Mo2
W=2
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 60 50 60 30 {lab=vo}
C {lab_pin.sym} 60 30 1 0 {name=l88 sig_type=std_logic lab=vo}
N 60 110 60 130 {lab=VSS}
C {lab_pin.sym} 60 130 3 0 {name=l89 sig_type=std_logic lab=VSS}
N 20 80 0 80 {lab=enb}
C {lab_pin.sym} 0 80 0 0 {name=l90 sig_type=std_logic lab=enb}
N 60 80 80 80 {lab=VSS}
C {lab_pin.sym} 80 80 2 0 {name=l91 sig_type=std_logic lab=VSS}
T {PD: vo low} -50 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 230 80 0 0 {name=Mo3
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 250 50 250 30 {lab=vbn}
C {lab_pin.sym} 250 30 1 0 {name=l92 sig_type=std_logic lab=vbn}
N 250 110 250 130 {lab=VSS}
C {lab_pin.sym} 250 130 3 0 {name=l93 sig_type=std_logic lab=VSS}
N 210 80 190 80 {lab=enb}
C {lab_pin.sym} 190 80 0 0 {name=l94 sig_type=std_logic lab=enb}
N 250 80 270 80 {lab=VSS}
C {lab_pin.sym} 270 80 2 0 {name=l95 sig_type=std_logic lab=VSS}
T {PD: vbn low} 140 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 80 0 0 {name=Mo4
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 440 50 440 30 {lab=vcn}
C {lab_pin.sym} 440 30 1 0 {name=l96 sig_type=std_logic lab=vcn}
N 440 110 440 130 {lab=VSS}
C {lab_pin.sym} 440 130 3 0 {name=l97 sig_type=std_logic lab=VSS}
N 400 80 380 80 {lab=enb}
C {lab_pin.sym} 380 80 0 0 {name=l98 sig_type=std_logic lab=enb}
N 440 80 460 80 {lab=VSS}
C {lab_pin.sym} 460 80 2 0 {name=l99 sig_type=std_logic lab=VSS}
T {PD: vcn low} 330 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -1060 340 0 0 {name=Rz
W=1.41
L=43.25
model=res_high_po
spiceprefix=X
mult=1}
N -1060 310 -1060 290 {lab=n1}
C {lab_pin.sym} -1060 290 1 0 {name=l100 sig_type=std_logic lab=n1}
N -1060 370 -1060 390 {lab=nz}
C {lab_pin.sym} -1060 390 3 0 {name=l101 sig_type=std_logic lab=nz}
N -1080 340 -1100 340 {lab=VSS}
C {lab_pin.sym} -1100 340 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {Rz 10k nulling} -1120 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -910 340 0 0 {name=Cc 
model=cap_mim_m3_1
W=31.62
L=31.62
MF=1
spiceprefix=X}
N -910 310 -910 290 {lab=nz}
C {lab_pin.sym} -910 290 1 0 {name=l103 sig_type=std_logic lab=nz}
N -910 370 -910 390 {lab=vo}
C {lab_pin.sym} -910 390 3 0 {name=l104 sig_type=std_logic lab=vo}
T {Cc 2.0 pF MIM} -970 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -720 340 0 0 {name=Rf1
W=1.41
L=207
model=res_high_po
spiceprefix=X
mult=1}
N -720 310 -720 290 {lab=vo}
C {lab_pin.sym} -720 290 1 0 {name=l105 sig_type=std_logic lab=vo}
N -720 370 -720 390 {lab=rfm}
C {lab_pin.sym} -720 390 3 0 {name=l106 sig_type=std_logic lab=rfm}
N -740 340 -760 340 {lab=VSS}
C {lab_pin.sym} -760 340 0 0 {name=l107 sig_type=std_logic lab=VSS}
T {Rf = Rf1+Rf2} -780 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -530 340 0 0 {name=Rf2
W=1.41
L=207
model=res_high_po
spiceprefix=X
mult=1}
N -530 310 -530 290 {lab=rfm}
C {lab_pin.sym} -530 290 1 0 {name=l108 sig_type=std_logic lab=rfm}
N -530 370 -530 390 {lab=fb}
C {lab_pin.sym} -530 390 3 0 {name=l109 sig_type=std_logic lab=fb}
N -550 340 -570 340 {lab=VSS}
C {lab_pin.sym} -570 340 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -340 340 0 0 {name=Rg1
W=1.41
L=207
model=res_high_po
spiceprefix=X
mult=1}
N -340 310 -340 290 {lab=fb}
C {lab_pin.sym} -340 290 1 0 {name=l111 sig_type=std_logic lab=fb}
N -340 370 -340 390 {lab=rgm}
C {lab_pin.sym} -340 390 3 0 {name=l112 sig_type=std_logic lab=rgm}
N -360 340 -380 340 {lab=VSS}
C {lab_pin.sym} -380 340 0 0 {name=l113 sig_type=std_logic lab=VSS}
T {Rg = Rg1+Rg2} -400 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -150 340 0 0 {name=Rg2
W=1.41
L=207
model=res_high_po
spiceprefix=X
mult=1}
N -150 310 -150 290 {lab=rgm}
C {lab_pin.sym} -150 290 1 0 {name=l114 sig_type=std_logic lab=rgm}
N -150 370 -150 390 {lab=VSS}
C {lab_pin.sym} -150 390 3 0 {name=l115 sig_type=std_logic lab=VSS}
N -170 340 -190 340 {lab=VSS}
C {lab_pin.sym} -190 340 0 0 {name=l116 sig_type=std_logic lab=VSS}
N 40 310 40 290 {lab=fb}
C {lab_pin.sym} 40 290 1 0 {name=l117 sig_type=std_logic lab=fb}
N 40 370 40 390 {lab=fbg}
C {lab_pin.sym} 40 390 3 0 {name=l118 sig_type=std_logic lab=fbg}
T {divider tap to pin fb} -20 395 0 0 0.2 0.2 {}
N 230 310 230 290 {lab=VSS}
C {lab_pin.sym} 230 290 1 0 {name=l119 sig_type=std_logic lab=VSS}
N 230 370 230 390 {lab=fbg}
C {lab_pin.sym} 230 390 3 0 {name=l120 sig_type=std_logic lab=fbg}
T {inverting gate from pin fbg} 170 395 0 0 0.2 0.2 {}
C {capa.sym} 460 340 0 0 {name=Cw_n1 
m=1
value=20f
footprint=1206
device="wire load estimate"}
N 460 310 460 290 {lab=n1}
C {lab_pin.sym} 460 290 1 0 {name=l121 sig_type=std_logic lab=n1}
N 460 370 460 390 {lab=VSS}
C {lab_pin.sym} 460 390 3 0 {name=l122 sig_type=std_logic lab=VSS}
T {wire load estimate 20f} 400 395 0 0 0.2 0.2 {}
C {capa.sym} 650 340 0 0 {name=Cw_vo 
m=1
value=100f
footprint=1206
device="wire load estimate"}
N 650 310 650 290 {lab=vo}
C {lab_pin.sym} 650 290 1 0 {name=l123 sig_type=std_logic lab=vo}
N 650 370 650 390 {lab=VSS}
C {lab_pin.sym} 650 390 3 0 {name=l124 sig_type=std_logic lab=VSS}
T {wire load estimate 100f} 590 395 0 0 0.2 0.2 {}
C {capa.sym} 840 340 0 0 {name=Cw_fbg 
m=1
value=10f
footprint=1206
device="wire load estimate"}
N 840 310 840 290 {lab=fbg}
C {lab_pin.sym} 840 290 1 0 {name=l125 sig_type=std_logic lab=fbg}
N 840 370 840 390 {lab=VSS}
C {lab_pin.sym} 840 390 3 0 {name=l126 sig_type=std_logic lab=VSS}
T {wire load estimate 10f} 780 395 0 0 0.2 0.2 {}
C {capa.sym} 1030 340 0 0 {name=Cw_f1 
m=1
value=10f
footprint=1206
device="wire load estimate"}
N 1030 310 1030 290 {lab=f1}
C {lab_pin.sym} 1030 290 1 0 {name=l127 sig_type=std_logic lab=f1}
N 1030 370 1030 390 {lab=VSS}
C {lab_pin.sym} 1030 390 3 0 {name=l128 sig_type=std_logic lab=VSS}
T {wire load estimate 10f} 970 395 0 0 0.2 0.2 {}
C {capa.sym} 1220 340 0 0 {name=Cw_f2 
m=1
value=10f
footprint=1206
device="wire load estimate"}
N 1220 310 1220 290 {lab=f2}
C {lab_pin.sym} 1220 290 1 0 {name=l129 sig_type=std_logic lab=f2}
N 1220 370 1220 390 {lab=VSS}
C {lab_pin.sym} 1220 390 3 0 {name=l130 sig_type=std_logic lab=VSS}
T {wire load estimate 10f} 1160 395 0 0 0.2 0.2 {}
T {isavo_buf: x2 buffer. Folded-cascode first stage (PMOS pair, NMOS sinks and cascodes, self-biased} -1400 -1050 0 0 0.25 0.25 {}
T {wide-swing PMOS cascode mirror) into an NMOS common-source second stage, Miller Cc with nulling Rz.} -1400 -1032 0 0 0.25 0.25 {}
T {Why folded cascode: at vo = 0.2 V the driver has gm/gds of only 10 (ff_hot) to 28 (tt), so a plain} -1400 -1014 0 0 0.25 0.25 {}
T {mirror-loaded first stage (gain about 300) cannot give 80 dB of loop gain there; this one gives over 1000} -1400 -996 0 0 0.25 0.25 {}
T {and keeps the pair drains at the fold nodes (about 0.3 V), far below vin + |Vtp| at fs_hot.} -1400 -978 0 0 0.25 0.25 {}
T {Bias: own PMOS diode Mpd at ib (4 units of W 2 L 1, 1.25 uA each). L = 1 on the PMOS mirrors: the} -1400 -960 0 0 0.25 0.25 {}
T {sky130 g5v0d10v5 PMOS bins with L in [1.5, 4) model a large impact-ionisation current at high VSD.} -1400 -942 0 0 0.25 0.25 {}
T {Currents at tt (ib 5 uA): ref 5, stage 1 about 29 (tail 13.75, top 2 x 6.9, bias 2 x 1.25), stage 2} -1400 -924 0 0 0.25 0.25 {}
T {about 135 at mid-scale, divider 4.7 at mid-scale (8.3 at 1.6 V). Scale all by ib/5 uA. Divider: four equal res_high_po units W 1.41 L 207 (about 48 k each),} -1400 -906 0 0 0.25 0.25 {}
T {drawn A B B A (Rf1 Rg1 Rg2 Rf2). The loop closes at vo, before the output switch.} -1400 -888 0 0 0.25 0.25 {}
T {The divider tap fb and the inverting gate fbg are pins, joined in isavo_analog, so a bench can break the loop there.} -1400 -870 0 0 0.25 0.25 {}
T {Power-down (en low, enb high): ib and gp to VDDA (all PMOS off), n1, vbn, vcn and vo to VSS.} -1400 -816 0 0 0.25 0.25 {}
T {Capacitors named Cw_* are wire-load estimates; remove them when the block is drawn.} -1400 -798 0 0 0.25 0.25 {}

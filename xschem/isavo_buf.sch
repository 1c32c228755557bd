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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -720 -700 0 0 {name=Mdp
W=200
L=1
nf=10
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N -700 -730 -700 -750 {lab=VDDA}
C {lab_pin.sym} -700 -750 1 0 {name=l9 sig_type=std_logic lab=VDDA}
N -700 -670 -700 -650 {lab=vo}
C {lab_pin.sym} -700 -650 3 0 {name=l10 sig_type=std_logic lab=vo}
N -740 -700 -760 -700 {lab=np}
C {lab_pin.sym} -760 -700 0 0 {name=l11 sig_type=std_logic lab=np}
N -700 -700 -680 -700 {lab=VDDA}
C {lab_pin.sym} -680 -700 2 0 {name=l12 sig_type=std_logic lab=VDDA}
T {pull-up W 200 L 1: 2 x 100 uA at the} -830 -645 0 0 0.2 0.2 {}
T {Mbp2 ratio, 1.3 mS} -830 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -530 -700 0 0 {name=Mpb1
W=2
L=1
nf=1
mult=2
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
T {2 units to vbn: charges the sinks'} -620 -645 0 0 0.2 0.2 {}
T {gates in time at wake-up} -620 -630 0 0 0.2 0.2 {}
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
N 60 -410 60 -390 {lab=np}
C {lab_pin.sym} 60 -390 3 0 {name=l50 sig_type=std_logic lab=np}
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
N -700 -210 -700 -230 {lab=nn}
C {lab_pin.sym} -700 -230 1 0 {name=l60 sig_type=std_logic lab=nn}
N -700 -150 -700 -130 {lab=f2}
C {lab_pin.sym} -700 -130 3 0 {name=l61 sig_type=std_logic lab=f2}
N -740 -180 -760 -180 {lab=vcn}
C {lab_pin.sym} -760 -180 0 0 {name=l62 sig_type=std_logic lab=vcn}
N -700 -180 -680 -180 {lab=VSS}
C {lab_pin.sym} -680 -180 2 0 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -530 -180 0 0 {name=Mnb
W=3
L=4
nf=1
mult=2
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
T {sink diode, 2 units as Mpb1:} -620 -125 0 0 0.2 0.2 {}
T {each sink unit 1 : 1} -620 -110 0 0 0.2 0.2 {}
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
L=4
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
T {sinks 11 units of W 3 L 4: L 4 for less gm,} -1000 135 0 0 0.2 0.2 {}
T {the noise's largest share} -1000 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -720 80 0 0 {name=Ms2
W=3
L=4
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -340 80 0 0 {name=Mdn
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
N -360 80 -380 80 {lab=nn}
C {lab_pin.sym} -380 80 0 0 {name=l82 sig_type=std_logic lab=nn}
N -320 80 -300 80 {lab=VSS}
C {lab_pin.sym} -300 80 2 0 {name=l83 sig_type=std_logic lab=VSS}
T {pull-down W 500 L 1 nf 10: 100 uA} -450 135 0 0 0.2 0.2 {}
T {weak inversion, saturated at 0.2 V} -450 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -150 80 0 0 {name=Mo1
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N -130 50 -130 30 {lab=nn}
C {lab_pin.sym} -130 30 1 0 {name=l84 sig_type=std_logic lab=nn}
N -130 110 -130 130 {lab=VSS}
C {lab_pin.sym} -130 130 3 0 {name=l85 sig_type=std_logic lab=VSS}
N -170 80 -190 80 {lab=enb}
C {lab_pin.sym} -190 80 0 0 {name=l86 sig_type=std_logic lab=enb}
N -130 80 -110 80 {lab=VSS}
C {lab_pin.sym} -110 80 2 0 {name=l87 sig_type=std_logic lab=VSS}
T {PD: nn low} -240 135 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/res_high_po.sym} -1060 340 0 0 {name=Rz1
W=1.41
L=43.25
model=res_high_po
spiceprefix=X
mult=1}
N -1060 310 -1060 290 {lab=nn}
C {lab_pin.sym} -1060 290 1 0 {name=l100 sig_type=std_logic lab=nn}
N -1060 370 -1060 390 {lab=nz1}
C {lab_pin.sym} -1060 390 3 0 {name=l101 sig_type=std_logic lab=nz1}
N -1080 340 -1100 340 {lab=VSS}
C {lab_pin.sym} -1100 340 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {Rz 10k nulling (nn side)} -1120 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -910 340 0 0 {name=Cc1 
model=cap_mim_m3_1
W=25.5
L=25.5
MF=1
spiceprefix=X}
N -910 310 -910 290 {lab=nz1}
C {lab_pin.sym} -910 290 1 0 {name=l103 sig_type=std_logic lab=nz1}
N -910 370 -910 390 {lab=vo}
C {lab_pin.sym} -910 390 3 0 {name=l104 sig_type=std_logic lab=vo}
T {Cc1 1.3 pF MIM} -970 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -720 340 0 0 {name=Rf1
W=1.41
L=103.5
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
L=103.5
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
L=103.5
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
L=103.5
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

C {sky130_fd_pr/pfet_g5v0d10v5.sym} -910 640 0 0 {name=Mabp
W=11
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N -890 610 -890 590 {lab=np}
C {lab_pin.sym} -890 590 1 0 {name=l201 sig_type=std_logic lab=np}
N -890 670 -890 690 {lab=nn}
C {lab_pin.sym} -890 690 3 0 {name=l202 sig_type=std_logic lab=nn}
N -930 640 -950 640 {lab=vabp}
C {lab_pin.sym} -950 640 0 0 {name=l203 sig_type=std_logic lab=vabp}
N -890 640 -870 640 {lab=np}
C {lab_pin.sym} -870 640 2 0 {name=l204 sig_type=std_logic lab=np}
T {floating PMOS, body on np:} -1000 695 0 0 0.2 0.2 {}
T {11/4 of Mbp1 at 2.75x its current} -1000 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -720 640 0 0 {name=Mabn
W=11
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N -700 610 -700 590 {lab=np}
C {lab_pin.sym} -700 590 1 0 {name=l205 sig_type=std_logic lab=np}
N -700 670 -700 690 {lab=nn}
C {lab_pin.sym} -700 690 3 0 {name=l206 sig_type=std_logic lab=nn}
N -740 640 -760 640 {lab=vabn}
C {lab_pin.sym} -760 640 0 0 {name=l207 sig_type=std_logic lab=vabn}
N -700 640 -680 640 {lab=VSS}
C {lab_pin.sym} -680 640 2 0 {name=l208 sig_type=std_logic lab=VSS}
T {floating NMOS: 11/4 of Mbn1} -810 695 0 0 0.2 0.2 {}
T {at 2.75x its current} -810 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -530 640 0 0 {name=Mpb3
W=2
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N -510 610 -510 590 {lab=VDDA}
C {lab_pin.sym} -510 590 1 0 {name=l209 sig_type=std_logic lab=VDDA}
N -510 670 -510 690 {lab=vabn}
C {lab_pin.sym} -510 690 3 0 {name=l210 sig_type=std_logic lab=vabn}
N -550 640 -570 640 {lab=ib}
C {lab_pin.sym} -570 640 0 0 {name=l211 sig_type=std_logic lab=ib}
N -510 640 -490 640 {lab=VDDA}
C {lab_pin.sym} -490 640 2 0 {name=l212 sig_type=std_logic lab=VDDA}
T {1 unit (1.25 uA) into} -620 695 0 0 0.2 0.2 {}
T {the NMOS stack} -620 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -340 640 0 0 {name=Mbn1
W=4
L=2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N -320 610 -320 590 {lab=vabn}
C {lab_pin.sym} -320 590 1 0 {name=l213 sig_type=std_logic lab=vabn}
N -320 670 -320 690 {lab=xn}
C {lab_pin.sym} -320 690 3 0 {name=l214 sig_type=std_logic lab=xn}
N -360 640 -380 640 {lab=vabn}
C {lab_pin.sym} -380 640 0 0 {name=l215 sig_type=std_logic lab=vabn}
N -320 640 -300 640 {lab=VSS}
C {lab_pin.sym} -300 640 2 0 {name=l216 sig_type=std_logic lab=VSS}
T {replica of Mabn, source} -430 695 0 0 0.2 0.2 {}
T {raised as Mabn's} -430 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -150 640 0 0 {name=Mbn2
W=5
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N -130 610 -130 590 {lab=xn}
C {lab_pin.sym} -130 590 1 0 {name=l217 sig_type=std_logic lab=xn}
N -130 670 -130 690 {lab=VSS}
C {lab_pin.sym} -130 690 3 0 {name=l218 sig_type=std_logic lab=VSS}
N -170 640 -190 640 {lab=xn}
C {lab_pin.sym} -190 640 0 0 {name=l219 sig_type=std_logic lab=xn}
N -130 640 -110 640 {lab=VSS}
C {lab_pin.sym} -110 640 2 0 {name=l220 sig_type=std_logic lab=VSS}
T {replica of Mdn: 1/100, sets} -240 695 0 0 0.2 0.2 {}
T {its 100 uA (tt)} -240 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 40 640 0 0 {name=Mo5
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 60 610 60 590 {lab=vabn}
C {lab_pin.sym} 60 590 1 0 {name=l221 sig_type=std_logic lab=vabn}
N 60 670 60 690 {lab=VSS}
C {lab_pin.sym} 60 690 3 0 {name=l222 sig_type=std_logic lab=VSS}
N 20 640 0 640 {lab=enb}
C {lab_pin.sym} 0 640 0 0 {name=l223 sig_type=std_logic lab=enb}
N 60 640 80 640 {lab=VSS}
C {lab_pin.sym} 80 640 2 0 {name=l224 sig_type=std_logic lab=VSS}
T {PD: vabn low} -50 695 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 230 640 0 0 {name=Mnb2
W=3
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
N 250 610 250 590 {lab=vabp}
C {lab_pin.sym} 250 590 1 0 {name=l225 sig_type=std_logic lab=vabp}
N 250 670 250 690 {lab=VSS}
C {lab_pin.sym} 250 690 3 0 {name=l226 sig_type=std_logic lab=VSS}
N 210 640 190 640 {lab=vbn}
C {lab_pin.sym} 190 640 0 0 {name=l227 sig_type=std_logic lab=vbn}
N 250 640 270 640 {lab=VSS}
C {lab_pin.sym} 270 640 2 0 {name=l228 sig_type=std_logic lab=VSS}
T {as Mnb: 1.25 uA out of} 140 695 0 0 0.2 0.2 {}
T {the PMOS stack} 140 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 640 0 0 {name=Mbp1
W=4
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 440 610 440 590 {lab=xp}
C {lab_pin.sym} 440 590 1 0 {name=l229 sig_type=std_logic lab=xp}
N 440 670 440 690 {lab=vabp}
C {lab_pin.sym} 440 690 3 0 {name=l230 sig_type=std_logic lab=vabp}
N 400 640 380 640 {lab=vabp}
C {lab_pin.sym} 380 640 0 0 {name=l231 sig_type=std_logic lab=vabp}
N 440 640 460 640 {lab=xp}
C {lab_pin.sym} 460 640 2 0 {name=l232 sig_type=std_logic lab=xp}
T {replica of Mabp, body} 330 695 0 0 0.2 0.2 {}
T {on source as Mabp} 330 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 610 640 0 0 {name=Mbp2
W=2
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 630 610 630 590 {lab=VDDA}
C {lab_pin.sym} 630 590 1 0 {name=l233 sig_type=std_logic lab=VDDA}
N 630 670 630 690 {lab=xp}
C {lab_pin.sym} 630 690 3 0 {name=l234 sig_type=std_logic lab=xp}
N 590 640 570 640 {lab=xp}
C {lab_pin.sym} 570 640 0 0 {name=l235 sig_type=std_logic lab=xp}
N 630 640 650 640 {lab=VDDA}
C {lab_pin.sym} 650 640 2 0 {name=l236 sig_type=std_logic lab=VDDA}
T {replica of Mdp: 1/100, sets} 520 695 0 0 0.2 0.2 {}
T {its 100 uA (tt)} 520 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 640 0 0 {name=Mpu3
W=1
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 820 610 820 590 {lab=VDDA}
C {lab_pin.sym} 820 590 1 0 {name=l237 sig_type=std_logic lab=VDDA}
N 820 670 820 690 {lab=np}
C {lab_pin.sym} 820 690 3 0 {name=l238 sig_type=std_logic lab=np}
N 780 640 760 640 {lab=en}
C {lab_pin.sym} 760 640 0 0 {name=l239 sig_type=std_logic lab=en}
N 820 640 840 640 {lab=VDDA}
C {lab_pin.sym} 840 640 2 0 {name=l240 sig_type=std_logic lab=VDDA}
T {PD: np to VDDA (Mdp off)} 710 695 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 990 640 0 0 {name=Mpu4
W=1
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
N 1010 610 1010 590 {lab=VDDA}
C {lab_pin.sym} 1010 590 1 0 {name=l241 sig_type=std_logic lab=VDDA}
N 1010 670 1010 690 {lab=vabp}
C {lab_pin.sym} 1010 690 3 0 {name=l242 sig_type=std_logic lab=vabp}
N 970 640 950 640 {lab=en}
C {lab_pin.sym} 950 640 0 0 {name=l243 sig_type=std_logic lab=en}
N 1010 640 1030 640 {lab=VDDA}
C {lab_pin.sym} 1030 640 2 0 {name=l244 sig_type=std_logic lab=VDDA}
T {PD: vabp to VDDA} 900 695 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -1060 900 0 0 {name=Rz2
W=1.41
L=43.25
model=res_high_po
spiceprefix=X
mult=1}
N -1060 870 -1060 850 {lab=np}
C {lab_pin.sym} -1060 850 1 0 {name=l245 sig_type=std_logic lab=np}
N -1060 930 -1060 950 {lab=nz2}
C {lab_pin.sym} -1060 950 3 0 {name=l246 sig_type=std_logic lab=nz2}
N -1080 900 -1100 900 {lab=VSS}
C {lab_pin.sym} -1100 900 0 0 {name=l247 sig_type=std_logic lab=VSS}
T {Rz2 10k nulling (np side)} -1120 955 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -910 900 0 0 {name=Cc2
model=cap_mim_m3_1
W=25.5
L=25.5
MF=1
spiceprefix=X}
N -910 870 -910 850 {lab=nz2}
C {lab_pin.sym} -910 850 1 0 {name=l248 sig_type=std_logic lab=nz2}
N -910 930 -910 950 {lab=vo}
C {lab_pin.sym} -910 950 3 0 {name=l249 sig_type=std_logic lab=vo}
T {Cc2 1.3 pF MIM} -970 955 0 0 0.2 0.2 {}
T {isavo_buf: x2 buffer. Folded-cascode first stage (PMOS pair, NMOS sinks and cascodes, self-biased wide-swing} -1400 -1100 0 0 0.25 0.25 {}
T {PMOS cascode mirror) into a class-AB second stage: pull-up Mdp and pull-down Mdn, their gates np and nn held apart by a} -1400 -1082 0 0 0.25 0.25 {}
T {floating class-AB control (Mabp, Mabn) in series in the mirror's output branch (Monticelli); two Miller paths Cc1/Rz1, Cc2/Rz2 (1.3 pF each: 60 deg at 100 pF).} -1400 -1064 0 0 0.25 0.25 {}
T {Why class-AB (design review MR11): the class-A pull-up (135 uA) slewed slower than the first stage, its driver's gate collapsed} -1400 -1046 0 0 0.25 0.25 {}
T {and a full-scale up-step overshot 56-151 mV; now either device can take many times its quiescent current, so neither edge waits.} -1400 -1028 0 0 0.25 0.25 {}
T {Quiescent current (translinear loops): VDDA - vabp = VSG(Mbp2) + VSG(Mbp1) = VSG(Mdp) + VSG(Mabp) and vabn = VGS(Mbn1) + VGS(Mbn2)} -1400 -1010 0 0 0.25 0.25 {}
T {= VGS(Mabn) + VGS(Mdn); Mabp, Mabn are 2.75x their replicas at 2.75x the current, so Mdp and Mdn carry 100x the stacks' 1.25 uA.} -1400 -992 0 0 0.25 0.25 {}
T {Why folded cascode: at vo = 0.2 V the pull-down's gm/gds is low, so a plain mirror-loaded first stage cannot give 80 dB of loop} -1400 -974 0 0 0.25 0.25 {}
T {gain there; this one keeps the pair drains at the fold nodes (about 0.3 V), far below vin + |Vtp| at fs_hot.} -1400 -956 0 0 0.25 0.25 {}
T {Bias: own PMOS diode Mpd at ib (4 units of W 2 L 1, 1.25 uA each). L = 1 on the PMOS mirrors: the sky130 g5v0d10v5 PMOS bins} -1400 -938 0 0 0.25 0.25 {}
T {with L in [1.5, 4) model a large impact-ionisation current at high VSD.} -1400 -920 0 0 0.25 0.25 {}
T {Currents at tt (ib 5 uA): ref 5, stage 1 about 29 (tail 13.75, top 2 x 6.9, bias 2 x 1.25), class-AB stacks 2 x 1.25, output} -1400 -902 0 0 0.25 0.25 {}
T {about 100 quiescent, divider 9.4 at mid-scale (16.6 at 1.6 V). Scale all by ib/5 uA. Divider: four equal res_high_po units} -1400 -884 0 0 0.25 0.25 {}
T {W 1.41 L 103.5 (about 24 k each; its thermal noise was 22 % of VOUT's at 450 kHz at L 207), drawn A B B A (Rf1 Rg1 Rg2 Rf2). The loop closes at vo, before the output switch.} -1400 -866 0 0 0.25 0.25 {}
T {The divider tap fb and the inverting gate fbg are pins, joined in isavo_analog, so a bench can break the loop there.} -1400 -848 0 0 0.25 0.25 {}
T {Power-down (en low, enb high): ib, gp, np and vabp to VDDA (all PMOS off), nn, vabn, vbn, vcn and vo to VSS.} -1400 -830 0 0 0.25 0.25 {}
T {Drawn (layout/isavo_buf.tcl): its wire loads come from the extraction; the estimated Cw_* capacitors are gone.} -1400 -812 0 0 0.25 0.25 {}

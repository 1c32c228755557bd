v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {isavo_ladder: segmented voltage-mode ladder, 4 MSBs thermometer (15 legs) + 6-bit R-2R. Sixteen equal 2R branches meet at vlad; V(vlad) = VREFL + (VREFH - VREFL) code/1024; output resistance R/8 (12 kOhm at tt); no DC load on vlad (the buffer's PMOS gate).} -600 -1480 0 0 0.25 0.25 {}
C {ipin.sym} -600 -700 0 0 {name=p_VREFH lab=VREFH}
C {ipin.sym} -600 -680 0 0 {name=p_VREFL lab=VREFL}
C {iopin.sym} -600 -660 0 0 {name=p_VSS lab=VSS}
C {ipin.sym} -600 -640 0 0 {name=p_t14 lab=t14}
C {ipin.sym} -600 -620 0 0 {name=p_t13 lab=t13}
C {ipin.sym} -600 -600 0 0 {name=p_t12 lab=t12}
C {ipin.sym} -600 -580 0 0 {name=p_t11 lab=t11}
C {ipin.sym} -600 -560 0 0 {name=p_t10 lab=t10}
C {ipin.sym} -600 -540 0 0 {name=p_t9 lab=t9}
C {ipin.sym} -600 -520 0 0 {name=p_t8 lab=t8}
C {ipin.sym} -600 -500 0 0 {name=p_t7 lab=t7}
C {ipin.sym} -600 -480 0 0 {name=p_t6 lab=t6}
C {ipin.sym} -600 -460 0 0 {name=p_t5 lab=t5}
C {ipin.sym} -600 -440 0 0 {name=p_t4 lab=t4}
C {ipin.sym} -600 -420 0 0 {name=p_t3 lab=t3}
C {ipin.sym} -600 -400 0 0 {name=p_t2 lab=t2}
C {ipin.sym} -600 -380 0 0 {name=p_t1 lab=t1}
C {ipin.sym} -600 -360 0 0 {name=p_t0 lab=t0}
C {ipin.sym} -600 -340 0 0 {name=p_tb14 lab=tb14}
C {ipin.sym} -600 -320 0 0 {name=p_tb13 lab=tb13}
C {ipin.sym} -600 -300 0 0 {name=p_tb12 lab=tb12}
C {ipin.sym} -600 -280 0 0 {name=p_tb11 lab=tb11}
C {ipin.sym} -600 -260 0 0 {name=p_tb10 lab=tb10}
C {ipin.sym} -600 -240 0 0 {name=p_tb9 lab=tb9}
C {ipin.sym} -600 -220 0 0 {name=p_tb8 lab=tb8}
C {ipin.sym} -600 -200 0 0 {name=p_tb7 lab=tb7}
C {ipin.sym} -600 -180 0 0 {name=p_tb6 lab=tb6}
C {ipin.sym} -600 -160 0 0 {name=p_tb5 lab=tb5}
C {ipin.sym} -600 -140 0 0 {name=p_tb4 lab=tb4}
C {ipin.sym} -600 -120 0 0 {name=p_tb3 lab=tb3}
C {ipin.sym} -600 -100 0 0 {name=p_tb2 lab=tb2}
C {ipin.sym} -600 -80 0 0 {name=p_tb1 lab=tb1}
C {ipin.sym} -600 -60 0 0 {name=p_tb0 lab=tb0}
C {ipin.sym} -600 -40 0 0 {name=p_b5 lab=b5}
C {ipin.sym} -600 -20 0 0 {name=p_b4 lab=b4}
C {ipin.sym} -600 0 0 0 {name=p_b3 lab=b3}
C {ipin.sym} -600 20 0 0 {name=p_b2 lab=b2}
C {ipin.sym} -600 40 0 0 {name=p_b1 lab=b1}
C {ipin.sym} -600 60 0 0 {name=p_b0 lab=b0}
C {ipin.sym} -600 80 0 0 {name=p_bb5 lab=bb5}
C {ipin.sym} -600 100 0 0 {name=p_bb4 lab=bb4}
C {ipin.sym} -600 120 0 0 {name=p_bb3 lab=bb3}
C {ipin.sym} -600 140 0 0 {name=p_bb2 lab=bb2}
C {ipin.sym} -600 160 0 0 {name=p_bb1 lab=bb1}
C {ipin.sym} -600 180 0 0 {name=p_bb0 lab=bb0}
C {opin.sym} -600 200 0 0 {name=p_vlad lab=vlad}
T {R units (RT*, RB*, RS*, RO, RX*): res_high_po W 1.41 / L 415, one instance each (own mismatch draw, never m=).} -300 -1400 0 0 0.25 0.25 {}
T {  L 415: 95.8 kOhm at tt, 105 kOhm at ss_cold, 87.4 kOhm at ff_hot: >= 80 kOhm keeps the 10 ohm reference term (17.4 V-ohm/R) <= 0.22 mV.} -300 -1365 0 0 0.25 0.25 {}
T {  W 1.41 x L 415 = 585 um2: 2.06%/sqrt(WL) = 0.085% body, 6.3%/sqrt(W) of the 221 ohm head = 0.012%: sigma 0.086% per unit (budget 0.1%).} -300 -1330 0 0 0.25 0.25 {}
T {  2R = two units in series: every branch is built from the one unit and matches by construction. 50 units: 30 MSB, 20 R-2R.} -300 -1295 0 0 0.25 0.25 {}
T {Leg switches (MH*, ML*, MBH*, MBL*, MX*): nfet_g5v0d10v5 W 40 (nf 4) / L 0.5, all identical; gates swing 0..VDDA from the level shifters.} -300 -1260 0 0 0.25 0.25 {}
T {  L 0.5: minimum. W 40: on-resistance through VREFH 73 ohm at ss_cold, 128 ohm at fs_hot (the worst: slow NMOS, 125 C, 3.0 V),} -300 -1225 0 0 0.25 0.25 {}
T {  0.035% and 0.063% of 2R (budget 0.1%). W is set by the VREFH/VREFL on-resistance difference (VGS 0.7 V apart): 21 ohm at ss_cold,} -300 -1190 0 0 0.25 0.25 {}
T {  40 ohm at fs_hot. Switch INL at VOUT (ladder alone, ideal x2, ideal references, .dc): 0.041 mV at ss_cold, 0.084 mV at fs_hot} -300 -1155 0 0 0.25 0.25 {}
T {  (budget 0.15 mV); W 20 would give 0.155 mV at fs_hot. 10 um fingers (nf 4): the kit's 5 um / 0.5 um bin fails its own parameter check.} -300 -1120 0 0 0.25 0.25 {}
T {  Gate load per t/tb/b/bb line: one switch, 42 fF on, 18 fF off at tt (b0 and bb0: two, one of them in MXA/MXB).} -300 -1085 0 0 0.25 0.25 {}
T {MXA/MXB: the termination's always-on switch. No VDDA port, so two switches in parallel gated by b0 and bb0: exactly one is on} -300 -1050 0 0 0.25 0.25 {}
T {  in every code and in power-down (b0 low, bb0 high), on the VREFL side like a bit leg at 0, so the termination has the same} -300 -1015 0 0 0.25 0.25 {}
T {  switch resistance as a bit leg, and b0 and bb0 carry equal loads. The off one has no drain-source voltage (both ends at VREFL).} -300 -980 0 0 0.25 0.25 {}
T {Output resistance R/8 (12 kOhm at tt), no DC load on vlad. Layout (layout/isavo_ladder.tcl): each unit two series segments of L 207.5,} -300 -945 0 0 0.25 0.25 {}
T {  both ends on top; one row of 52 unit slots: MSB legs in common centroid in the middle, R-2R units mirrored beside them, a dummy unit on VSS at each end; the 44 switches in one row above.} -300 -910 0 0 0.25 0.25 {}
T {Thermometer legs (t<i> high: leg to VREFH; tb<i> high: leg to VREFL); each leg 2R plus one switch: one 2R branch of sixteen} 0 -130 0 0 0.25 0.25 {}
T {leg 14} -40 -90 0 0 0.25 0.25 {}
T {W 40 nf 4 / L 0.5: Ron 73 ohm at ss_cold; H/L difference sets W (note above)} -40 -70 0 0 0.15 0.15 {}
T {W 1.41 / L 415: 95.8 kOhm, sigma 0.086% (note above)} 160 330 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MH14 L=0.5 W=40 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=st14}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=t14}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VREFH}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=ML14 L=0.5 W=40 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=st14}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=tb14}
C {lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=VREFL}
C {lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 140 400 0 0 {name=RT14A W=1.41 L=415 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 140 370 0 1 {name=l9 sig_type=std_logic lab=st14}
C {lab_pin.sym} 140 430 0 1 {name=l10 sig_type=std_logic lab=mt14}
C {lab_pin.sym} 120 400 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 140 600 0 0 {name=RT14B W=1.41 L=415 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 140 570 0 1 {name=l12 sig_type=std_logic lab=mt14}
C {lab_pin.sym} 140 630 0 1 {name=l13 sig_type=std_logic lab=vlad}
C {lab_pin.sym} 120 600 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {leg 13} 240 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 0 0 0 {name=MH13 L=0.5 W=40 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 -30 0 1 {name=l15 sig_type=std_logic lab=st13}
C {lab_pin.sym} 260 0 0 0 {name=l16 sig_type=std_logic lab=t13}
C {lab_pin.sym} 300 30 0 1 {name=l17 sig_type=std_logic lab=VREFH}
C {lab_pin.sym} 300 0 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 200 0 0 {name=ML13 L=0.5 W=40 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 170 0 1 {name=l19 sig_type=std_logic lab=st13}
C {lab_pin.sym} 260 200 0 0 {name=l20 sig_type=std_logic lab=tb13}
C {lab_pin.sym} 300 230 0 1 {name=l21 sig_type=std_logic lab=VREFL}
C {lab_pin.sym} 300 200 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 400 0 0 {name=RT13A W=1.41 L=415 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 370 0 1 {name=l23 sig_type=std_logic lab=st13}
C {lab_pin.sym} 420 430 0 1 {name=l24 sig_type=std_logic lab=mt13}
C {lab_pin.sym} 400 400 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 600 0 0 {name=RT13B W=1.41 L=415 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 570 0 1 {name=l26 sig_type=std_logic lab=mt13}
C {lab_pin.sym} 420 630 0 1 {name=l27 sig_type=std_logic lab=vlad}
C {lab_pin.sym} 400 600 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {leg 12} 520 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 0 0 0 {name=MH12 L=0.5 W=40 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 -30 0 1 {name=l29 sig_type=std_logic lab=st12}
C {lab_pin.sym} 540 0 0 0 {name=l30 sig_type=std_logic lab=t12}
C {lab_pin.sym} 580 30 0 1 {name=l31 sig_type=std_logic lab=VREFH}
C {lab_pin.sym} 580 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 200 0 0 {name=ML12 L=0.5 W=40 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 170 0 1 {name=l33 sig_type=std_logic lab=st12}
C {lab_pin.sym} 540 200 0 0 {name=l34 sig_type=std_logic lab=tb12}
C {lab_pin.sym} 580 230 0 1 {name=l35 sig_type=std_logic lab=VREFL}
C {lab_pin.sym} 580 200 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 400 0 0 {name=RT12A W=1.41 L=415 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 370 0 1 {name=l37 sig_type=std_logic lab=st12}
C {lab_pin.sym} 700 430 0 1 {name=l38 sig_type=std_logic lab=mt12}
C {lab_pin.sym} 680 400 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 600 0 0 {name=RT12B W=1.41 L=415 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 570 0 1 {name=l40 sig_type=std_logic lab=mt12}
C {lab_pin.sym} 700 630 0 1 {name=l41 sig_type=std_logic lab=vlad}
C {lab_pin.sym} 680 600 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {leg 11} 800 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 0 0 0 {name=MH11 L=0.5 W=40 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 -30 0 1 {name=l43 sig_type=std_logic lab=st11}
C {lab_pin.sym} 820 0 0 0 {name=l44 sig_type=std_logic lab=t11}
C {lab_pin.sym} 860 30 0 1 {name=l45 sig_type=std_logic lab=VREFH}
C {lab_pin.sym} 860 0 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 200 0 0 {name=ML11 L=0.5 W=40 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 170 0 1 {name=l47 sig_type=std_logic lab=st11}
C {lab_pin.sym} 820 200 0 0 {name=l48 sig_type=std_logic lab=tb11}
C {lab_pin.sym} 860 230 0 1 {name=l49 sig_type=std_logic lab=VREFL}
C {lab_pin.sym} 860 200 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 980 400 0 0 {name=RT11A W=1.41 L=415 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 980 370 0 1 {name=l51 sig_type=std_logic lab=st11}
C {lab_pin.sym} 980 430 0 1 {name=l52 sig_type=std_logic lab=mt11}
C {lab_pin.sym} 960 400 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 980 600 0 0 {name=RT11B W=1.41 L=415 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 980 570 0 1 {name=l54 sig_type=std_logic lab=mt11}
C {lab_pin.sym} 980 630 0 1 {name=l55 sig_type=std_logic lab=vlad}
C {lab_pin.sym} 960 600 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {leg 10} 1080 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 0 0 0 {name=MH10 L=0.5 W=40 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 -30 0 1 {name=l57 sig_type=std_logic lab=st10}
C {lab_pin.sym} 1100 0 0 0 {name=l58 sig_type=std_logic lab=t10}
C {lab_pin.sym} 1140 30 0 1 {name=l59 sig_type=std_logic lab=VREFH}
C {lab_pin.sym} 1140 0 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 200 0 0 {name=ML10 L=0.5 W=40 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 170 0 1 {name=l61 sig_type=std_logic lab=st10}
C {lab_pin.sym} 1100 200 0 0 {name=l62 sig_type=std_logic lab=tb10}
C {lab_pin.sym} 1140 230 0 1 {name=l63 sig_type=std_logic lab=VREFL}
C {lab_pin.sym} 1140 200 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1260 400 0 0 {name=RT10A W=1.41 L=415 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 370 0 1 {name=l65 sig_type=std_logic lab=st10}
C {lab_pin.sym} 1260 430 0 1 {name=l66 sig_type=std_logic lab=mt10}
C {lab_pin.sym} 1240 400 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1260 600 0 0 {name=RT10B W=1.41 L=415 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 570 0 1 {name=l68 sig_type=std_logic lab=mt10}
C {lab_pin.sym} 1260 630 0 1 {name=l69 sig_type=std_logic lab=vlad}
C {lab_pin.sym} 1240 600 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {leg 9} 1360 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 0 0 0 {name=MH9 L=0.5 W=40 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -30 0 1 {name=l71 sig_type=std_logic lab=st9}
C {lab_pin.sym} 1380 0 0 0 {name=l72 sig_type=std_logic lab=t9}
C {lab_pin.sym} 1420 30 0 1 {name=l73 sig_type=std_logic lab=VREFH}
C {lab_pin.sym} 1420 0 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 200 0 0 {name=ML9 L=0.5 W=40 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 170 0 1 {name=l75 sig_type=std_logic lab=st9}
C {lab_pin.sym} 1380 200 0 0 {name=l76 sig_type=std_logic lab=tb9}
C {lab_pin.sym} 1420 230 0 1 {name=l77 sig_type=std_logic lab=VREFL}
C {lab_pin.sym} 1420 200 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1540 400 0 0 {name=RT9A W=1.41 L=415 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1540 370 0 1 {name=l79 sig_type=std_logic lab=st9}
C {lab_pin.sym} 1540 430 0 1 {name=l80 sig_type=std_logic lab=mt9}
C {lab_pin.sym} 1520 400 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1540 600 0 0 {name=RT9B W=1.41 L=415 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1540 570 0 1 {name=l82 sig_type=std_logic lab=mt9}
C {lab_pin.sym} 1540 630 0 1 {name=l83 sig_type=std_logic lab=vlad}
C {lab_pin.sym} 1520 600 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {leg 8} 1640 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 0 0 0 {name=MH8 L=0.5 W=40 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 -30 0 1 {name=l85 sig_type=std_logic lab=st8}
C {lab_pin.sym} 1660 0 0 0 {name=l86 sig_type=std_logic lab=t8}
C {lab_pin.sym} 1700 30 0 1 {name=l87 sig_type=std_logic lab=VREFH}
C {lab_pin.sym} 1700 0 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 200 0 0 {name=ML8 L=0.5 W=40 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 170 0 1 {name=l89 sig_type=std_logic lab=st8}
C {lab_pin.sym} 1660 200 0 0 {name=l90 sig_type=std_logic lab=tb8}
C {lab_pin.sym} 1700 230 0 1 {name=l91 sig_type=std_logic lab=VREFL}
C {lab_pin.sym} 1700 200 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1820 400 0 0 {name=RT8A W=1.41 L=415 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1820 370 0 1 {name=l93 sig_type=std_logic lab=st8}
C {lab_pin.sym} 1820 430 0 1 {name=l94 sig_type=std_logic lab=mt8}
C {lab_pin.sym} 1800 400 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1820 600 0 0 {name=RT8B W=1.41 L=415 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1820 570 0 1 {name=l96 sig_type=std_logic lab=mt8}
C {lab_pin.sym} 1820 630 0 1 {name=l97 sig_type=std_logic lab=vlad}
C {lab_pin.sym} 1800 600 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {leg 7} 1920 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1960 0 0 0 {name=MH7 L=0.5 W=40 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1980 -30 0 1 {name=l99 sig_type=std_logic lab=st7}
C {lab_pin.sym} 1940 0 0 0 {name=l100 sig_type=std_logic lab=t7}
C {lab_pin.sym} 1980 30 0 1 {name=l101 sig_type=std_logic lab=VREFH}
C {lab_pin.sym} 1980 0 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1960 200 0 0 {name=ML7 L=0.5 W=40 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1980 170 0 1 {name=l103 sig_type=std_logic lab=st7}
C {lab_pin.sym} 1940 200 0 0 {name=l104 sig_type=std_logic lab=tb7}
C {lab_pin.sym} 1980 230 0 1 {name=l105 sig_type=std_logic lab=VREFL}
C {lab_pin.sym} 1980 200 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 400 0 0 {name=RT7A W=1.41 L=415 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 370 0 1 {name=l107 sig_type=std_logic lab=st7}
C {lab_pin.sym} 2100 430 0 1 {name=l108 sig_type=std_logic lab=mt7}
C {lab_pin.sym} 2080 400 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 600 0 0 {name=RT7B W=1.41 L=415 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 570 0 1 {name=l110 sig_type=std_logic lab=mt7}
C {lab_pin.sym} 2100 630 0 1 {name=l111 sig_type=std_logic lab=vlad}
C {lab_pin.sym} 2080 600 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {leg 6} 2200 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2240 0 0 0 {name=MH6 L=0.5 W=40 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2260 -30 0 1 {name=l113 sig_type=std_logic lab=st6}
C {lab_pin.sym} 2220 0 0 0 {name=l114 sig_type=std_logic lab=t6}
C {lab_pin.sym} 2260 30 0 1 {name=l115 sig_type=std_logic lab=VREFH}
C {lab_pin.sym} 2260 0 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2240 200 0 0 {name=ML6 L=0.5 W=40 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2260 170 0 1 {name=l117 sig_type=std_logic lab=st6}
C {lab_pin.sym} 2220 200 0 0 {name=l118 sig_type=std_logic lab=tb6}
C {lab_pin.sym} 2260 230 0 1 {name=l119 sig_type=std_logic lab=VREFL}
C {lab_pin.sym} 2260 200 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2380 400 0 0 {name=RT6A W=1.41 L=415 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2380 370 0 1 {name=l121 sig_type=std_logic lab=st6}
C {lab_pin.sym} 2380 430 0 1 {name=l122 sig_type=std_logic lab=mt6}
C {lab_pin.sym} 2360 400 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2380 600 0 0 {name=RT6B W=1.41 L=415 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2380 570 0 1 {name=l124 sig_type=std_logic lab=mt6}
C {lab_pin.sym} 2380 630 0 1 {name=l125 sig_type=std_logic lab=vlad}
C {lab_pin.sym} 2360 600 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {leg 5} 2480 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2520 0 0 0 {name=MH5 L=0.5 W=40 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 -30 0 1 {name=l127 sig_type=std_logic lab=st5}
C {lab_pin.sym} 2500 0 0 0 {name=l128 sig_type=std_logic lab=t5}
C {lab_pin.sym} 2540 30 0 1 {name=l129 sig_type=std_logic lab=VREFH}
C {lab_pin.sym} 2540 0 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2520 200 0 0 {name=ML5 L=0.5 W=40 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 170 0 1 {name=l131 sig_type=std_logic lab=st5}
C {lab_pin.sym} 2500 200 0 0 {name=l132 sig_type=std_logic lab=tb5}
C {lab_pin.sym} 2540 230 0 1 {name=l133 sig_type=std_logic lab=VREFL}
C {lab_pin.sym} 2540 200 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2660 400 0 0 {name=RT5A W=1.41 L=415 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2660 370 0 1 {name=l135 sig_type=std_logic lab=st5}
C {lab_pin.sym} 2660 430 0 1 {name=l136 sig_type=std_logic lab=mt5}
C {lab_pin.sym} 2640 400 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2660 600 0 0 {name=RT5B W=1.41 L=415 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2660 570 0 1 {name=l138 sig_type=std_logic lab=mt5}
C {lab_pin.sym} 2660 630 0 1 {name=l139 sig_type=std_logic lab=vlad}
C {lab_pin.sym} 2640 600 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {leg 4} 2760 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 0 0 0 {name=MH4 L=0.5 W=40 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 -30 0 1 {name=l141 sig_type=std_logic lab=st4}
C {lab_pin.sym} 2780 0 0 0 {name=l142 sig_type=std_logic lab=t4}
C {lab_pin.sym} 2820 30 0 1 {name=l143 sig_type=std_logic lab=VREFH}
C {lab_pin.sym} 2820 0 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 200 0 0 {name=ML4 L=0.5 W=40 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 170 0 1 {name=l145 sig_type=std_logic lab=st4}
C {lab_pin.sym} 2780 200 0 0 {name=l146 sig_type=std_logic lab=tb4}
C {lab_pin.sym} 2820 230 0 1 {name=l147 sig_type=std_logic lab=VREFL}
C {lab_pin.sym} 2820 200 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2940 400 0 0 {name=RT4A W=1.41 L=415 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2940 370 0 1 {name=l149 sig_type=std_logic lab=st4}
C {lab_pin.sym} 2940 430 0 1 {name=l150 sig_type=std_logic lab=mt4}
C {lab_pin.sym} 2920 400 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2940 600 0 0 {name=RT4B W=1.41 L=415 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2940 570 0 1 {name=l152 sig_type=std_logic lab=mt4}
C {lab_pin.sym} 2940 630 0 1 {name=l153 sig_type=std_logic lab=vlad}
C {lab_pin.sym} 2920 600 0 0 {name=l154 sig_type=std_logic lab=VSS}
T {leg 3} 3040 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3080 0 0 0 {name=MH3 L=0.5 W=40 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3100 -30 0 1 {name=l155 sig_type=std_logic lab=st3}
C {lab_pin.sym} 3060 0 0 0 {name=l156 sig_type=std_logic lab=t3}
C {lab_pin.sym} 3100 30 0 1 {name=l157 sig_type=std_logic lab=VREFH}
C {lab_pin.sym} 3100 0 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3080 200 0 0 {name=ML3 L=0.5 W=40 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3100 170 0 1 {name=l159 sig_type=std_logic lab=st3}
C {lab_pin.sym} 3060 200 0 0 {name=l160 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 3100 230 0 1 {name=l161 sig_type=std_logic lab=VREFL}
C {lab_pin.sym} 3100 200 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3220 400 0 0 {name=RT3A W=1.41 L=415 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3220 370 0 1 {name=l163 sig_type=std_logic lab=st3}
C {lab_pin.sym} 3220 430 0 1 {name=l164 sig_type=std_logic lab=mt3}
C {lab_pin.sym} 3200 400 0 0 {name=l165 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3220 600 0 0 {name=RT3B W=1.41 L=415 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3220 570 0 1 {name=l166 sig_type=std_logic lab=mt3}
C {lab_pin.sym} 3220 630 0 1 {name=l167 sig_type=std_logic lab=vlad}
C {lab_pin.sym} 3200 600 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {leg 2} 3320 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3360 0 0 0 {name=MH2 L=0.5 W=40 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3380 -30 0 1 {name=l169 sig_type=std_logic lab=st2}
C {lab_pin.sym} 3340 0 0 0 {name=l170 sig_type=std_logic lab=t2}
C {lab_pin.sym} 3380 30 0 1 {name=l171 sig_type=std_logic lab=VREFH}
C {lab_pin.sym} 3380 0 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3360 200 0 0 {name=ML2 L=0.5 W=40 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3380 170 0 1 {name=l173 sig_type=std_logic lab=st2}
C {lab_pin.sym} 3340 200 0 0 {name=l174 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 3380 230 0 1 {name=l175 sig_type=std_logic lab=VREFL}
C {lab_pin.sym} 3380 200 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3500 400 0 0 {name=RT2A W=1.41 L=415 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3500 370 0 1 {name=l177 sig_type=std_logic lab=st2}
C {lab_pin.sym} 3500 430 0 1 {name=l178 sig_type=std_logic lab=mt2}
C {lab_pin.sym} 3480 400 0 0 {name=l179 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3500 600 0 0 {name=RT2B W=1.41 L=415 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3500 570 0 1 {name=l180 sig_type=std_logic lab=mt2}
C {lab_pin.sym} 3500 630 0 1 {name=l181 sig_type=std_logic lab=vlad}
C {lab_pin.sym} 3480 600 0 0 {name=l182 sig_type=std_logic lab=VSS}
T {leg 1} 3600 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3640 0 0 0 {name=MH1 L=0.5 W=40 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3660 -30 0 1 {name=l183 sig_type=std_logic lab=st1}
C {lab_pin.sym} 3620 0 0 0 {name=l184 sig_type=std_logic lab=t1}
C {lab_pin.sym} 3660 30 0 1 {name=l185 sig_type=std_logic lab=VREFH}
C {lab_pin.sym} 3660 0 0 1 {name=l186 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3640 200 0 0 {name=ML1 L=0.5 W=40 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3660 170 0 1 {name=l187 sig_type=std_logic lab=st1}
C {lab_pin.sym} 3620 200 0 0 {name=l188 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 3660 230 0 1 {name=l189 sig_type=std_logic lab=VREFL}
C {lab_pin.sym} 3660 200 0 1 {name=l190 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3780 400 0 0 {name=RT1A W=1.41 L=415 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3780 370 0 1 {name=l191 sig_type=std_logic lab=st1}
C {lab_pin.sym} 3780 430 0 1 {name=l192 sig_type=std_logic lab=mt1}
C {lab_pin.sym} 3760 400 0 0 {name=l193 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3780 600 0 0 {name=RT1B W=1.41 L=415 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3780 570 0 1 {name=l194 sig_type=std_logic lab=mt1}
C {lab_pin.sym} 3780 630 0 1 {name=l195 sig_type=std_logic lab=vlad}
C {lab_pin.sym} 3760 600 0 0 {name=l196 sig_type=std_logic lab=VSS}
T {leg 0} 3880 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3920 0 0 0 {name=MH0 L=0.5 W=40 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3940 -30 0 1 {name=l197 sig_type=std_logic lab=st0}
C {lab_pin.sym} 3900 0 0 0 {name=l198 sig_type=std_logic lab=t0}
C {lab_pin.sym} 3940 30 0 1 {name=l199 sig_type=std_logic lab=VREFH}
C {lab_pin.sym} 3940 0 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3920 200 0 0 {name=ML0 L=0.5 W=40 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3940 170 0 1 {name=l201 sig_type=std_logic lab=st0}
C {lab_pin.sym} 3900 200 0 0 {name=l202 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 3940 230 0 1 {name=l203 sig_type=std_logic lab=VREFL}
C {lab_pin.sym} 3940 200 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4060 400 0 0 {name=RT0A W=1.41 L=415 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4060 370 0 1 {name=l205 sig_type=std_logic lab=st0}
C {lab_pin.sym} 4060 430 0 1 {name=l206 sig_type=std_logic lab=mt0}
C {lab_pin.sym} 4040 400 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4060 600 0 0 {name=RT0B W=1.41 L=415 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4060 570 0 1 {name=l208 sig_type=std_logic lab=mt0}
C {lab_pin.sym} 4060 630 0 1 {name=l209 sig_type=std_logic lab=vlad}
C {lab_pin.sym} 4040 600 0 0 {name=l210 sig_type=std_logic lab=VSS}
T {R-2R section: bit j leg 2R into node n<j>; series R n<j> -> n<j+1>; termination 2R at n0 behind MXA||MXB; node n5 has Thevenin R; RO adds R: the sixteenth 2R branch, weight (code mod 64)/64} 0 870 0 0 0.25 0.25 {}
T {bit 5} -40 910 0 0 0.25 0.25 {}
T {same switch pair and units as a thermometer leg} -40 930 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1000 0 0 {name=MBH5 L=0.5 W=40 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 970 0 1 {name=l211 sig_type=std_logic lab=sb5}
C {lab_pin.sym} -20 1000 0 0 {name=l212 sig_type=std_logic lab=b5}
C {lab_pin.sym} 20 1030 0 1 {name=l213 sig_type=std_logic lab=VREFH}
C {lab_pin.sym} 20 1000 0 1 {name=l214 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1200 0 0 {name=MBL5 L=0.5 W=40 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1170 0 1 {name=l215 sig_type=std_logic lab=sb5}
C {lab_pin.sym} -20 1200 0 0 {name=l216 sig_type=std_logic lab=bb5}
C {lab_pin.sym} 20 1230 0 1 {name=l217 sig_type=std_logic lab=VREFL}
C {lab_pin.sym} 20 1200 0 1 {name=l218 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 140 1400 0 0 {name=RB5A W=1.41 L=415 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 140 1370 0 1 {name=l219 sig_type=std_logic lab=sb5}
C {lab_pin.sym} 140 1430 0 1 {name=l220 sig_type=std_logic lab=mb5}
C {lab_pin.sym} 120 1400 0 0 {name=l221 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 140 1600 0 0 {name=RB5B W=1.41 L=415 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 140 1570 0 1 {name=l222 sig_type=std_logic lab=mb5}
C {lab_pin.sym} 140 1630 0 1 {name=l223 sig_type=std_logic lab=n5}
C {lab_pin.sym} 120 1600 0 0 {name=l224 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 140 1800 0 0 {name=RO W=1.41 L=415 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 140 1770 0 1 {name=l225 sig_type=std_logic lab=n5}
C {lab_pin.sym} 140 1830 0 1 {name=l226 sig_type=std_logic lab=vlad}
C {lab_pin.sym} 120 1800 0 0 {name=l227 sig_type=std_logic lab=VSS}
T {bit 4} 240 910 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 1000 0 0 {name=MBH4 L=0.5 W=40 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 970 0 1 {name=l228 sig_type=std_logic lab=sb4}
C {lab_pin.sym} 260 1000 0 0 {name=l229 sig_type=std_logic lab=b4}
C {lab_pin.sym} 300 1030 0 1 {name=l230 sig_type=std_logic lab=VREFH}
C {lab_pin.sym} 300 1000 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 1200 0 0 {name=MBL4 L=0.5 W=40 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 1170 0 1 {name=l232 sig_type=std_logic lab=sb4}
C {lab_pin.sym} 260 1200 0 0 {name=l233 sig_type=std_logic lab=bb4}
C {lab_pin.sym} 300 1230 0 1 {name=l234 sig_type=std_logic lab=VREFL}
C {lab_pin.sym} 300 1200 0 1 {name=l235 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 1400 0 0 {name=RB4A W=1.41 L=415 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 1370 0 1 {name=l236 sig_type=std_logic lab=sb4}
C {lab_pin.sym} 420 1430 0 1 {name=l237 sig_type=std_logic lab=mb4}
C {lab_pin.sym} 400 1400 0 0 {name=l238 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 1600 0 0 {name=RB4B W=1.41 L=415 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 1570 0 1 {name=l239 sig_type=std_logic lab=mb4}
C {lab_pin.sym} 420 1630 0 1 {name=l240 sig_type=std_logic lab=n4}
C {lab_pin.sym} 400 1600 0 0 {name=l241 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 1800 0 0 {name=RS4 W=1.41 L=415 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 1770 0 1 {name=l242 sig_type=std_logic lab=n4}
C {lab_pin.sym} 420 1830 0 1 {name=l243 sig_type=std_logic lab=n5}
C {lab_pin.sym} 400 1800 0 0 {name=l244 sig_type=std_logic lab=VSS}
T {bit 3} 520 910 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 1000 0 0 {name=MBH3 L=0.5 W=40 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 970 0 1 {name=l245 sig_type=std_logic lab=sb3}
C {lab_pin.sym} 540 1000 0 0 {name=l246 sig_type=std_logic lab=b3}
C {lab_pin.sym} 580 1030 0 1 {name=l247 sig_type=std_logic lab=VREFH}
C {lab_pin.sym} 580 1000 0 1 {name=l248 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 1200 0 0 {name=MBL3 L=0.5 W=40 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 1170 0 1 {name=l249 sig_type=std_logic lab=sb3}
C {lab_pin.sym} 540 1200 0 0 {name=l250 sig_type=std_logic lab=bb3}
C {lab_pin.sym} 580 1230 0 1 {name=l251 sig_type=std_logic lab=VREFL}
C {lab_pin.sym} 580 1200 0 1 {name=l252 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 1400 0 0 {name=RB3A W=1.41 L=415 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 1370 0 1 {name=l253 sig_type=std_logic lab=sb3}
C {lab_pin.sym} 700 1430 0 1 {name=l254 sig_type=std_logic lab=mb3}
C {lab_pin.sym} 680 1400 0 0 {name=l255 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 1600 0 0 {name=RB3B W=1.41 L=415 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 1570 0 1 {name=l256 sig_type=std_logic lab=mb3}
C {lab_pin.sym} 700 1630 0 1 {name=l257 sig_type=std_logic lab=n3}
C {lab_pin.sym} 680 1600 0 0 {name=l258 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 1800 0 0 {name=RS3 W=1.41 L=415 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 1770 0 1 {name=l259 sig_type=std_logic lab=n3}
C {lab_pin.sym} 700 1830 0 1 {name=l260 sig_type=std_logic lab=n4}
C {lab_pin.sym} 680 1800 0 0 {name=l261 sig_type=std_logic lab=VSS}
T {bit 2} 800 910 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 1000 0 0 {name=MBH2 L=0.5 W=40 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 970 0 1 {name=l262 sig_type=std_logic lab=sb2}
C {lab_pin.sym} 820 1000 0 0 {name=l263 sig_type=std_logic lab=b2}
C {lab_pin.sym} 860 1030 0 1 {name=l264 sig_type=std_logic lab=VREFH}
C {lab_pin.sym} 860 1000 0 1 {name=l265 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 1200 0 0 {name=MBL2 L=0.5 W=40 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 1170 0 1 {name=l266 sig_type=std_logic lab=sb2}
C {lab_pin.sym} 820 1200 0 0 {name=l267 sig_type=std_logic lab=bb2}
C {lab_pin.sym} 860 1230 0 1 {name=l268 sig_type=std_logic lab=VREFL}
C {lab_pin.sym} 860 1200 0 1 {name=l269 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 980 1400 0 0 {name=RB2A W=1.41 L=415 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 980 1370 0 1 {name=l270 sig_type=std_logic lab=sb2}
C {lab_pin.sym} 980 1430 0 1 {name=l271 sig_type=std_logic lab=mb2}
C {lab_pin.sym} 960 1400 0 0 {name=l272 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 980 1600 0 0 {name=RB2B W=1.41 L=415 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 980 1570 0 1 {name=l273 sig_type=std_logic lab=mb2}
C {lab_pin.sym} 980 1630 0 1 {name=l274 sig_type=std_logic lab=n2}
C {lab_pin.sym} 960 1600 0 0 {name=l275 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 980 1800 0 0 {name=RS2 W=1.41 L=415 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 980 1770 0 1 {name=l276 sig_type=std_logic lab=n2}
C {lab_pin.sym} 980 1830 0 1 {name=l277 sig_type=std_logic lab=n3}
C {lab_pin.sym} 960 1800 0 0 {name=l278 sig_type=std_logic lab=VSS}
T {bit 1} 1080 910 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 1000 0 0 {name=MBH1 L=0.5 W=40 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 970 0 1 {name=l279 sig_type=std_logic lab=sb1}
C {lab_pin.sym} 1100 1000 0 0 {name=l280 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1140 1030 0 1 {name=l281 sig_type=std_logic lab=VREFH}
C {lab_pin.sym} 1140 1000 0 1 {name=l282 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 1200 0 0 {name=MBL1 L=0.5 W=40 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 1170 0 1 {name=l283 sig_type=std_logic lab=sb1}
C {lab_pin.sym} 1100 1200 0 0 {name=l284 sig_type=std_logic lab=bb1}
C {lab_pin.sym} 1140 1230 0 1 {name=l285 sig_type=std_logic lab=VREFL}
C {lab_pin.sym} 1140 1200 0 1 {name=l286 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1260 1400 0 0 {name=RB1A W=1.41 L=415 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 1370 0 1 {name=l287 sig_type=std_logic lab=sb1}
C {lab_pin.sym} 1260 1430 0 1 {name=l288 sig_type=std_logic lab=mb1}
C {lab_pin.sym} 1240 1400 0 0 {name=l289 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1260 1600 0 0 {name=RB1B W=1.41 L=415 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 1570 0 1 {name=l290 sig_type=std_logic lab=mb1}
C {lab_pin.sym} 1260 1630 0 1 {name=l291 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1240 1600 0 0 {name=l292 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1260 1800 0 0 {name=RS1 W=1.41 L=415 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 1770 0 1 {name=l293 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1260 1830 0 1 {name=l294 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1240 1800 0 0 {name=l295 sig_type=std_logic lab=VSS}
T {bit 0} 1360 910 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 1000 0 0 {name=MBH0 L=0.5 W=40 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 970 0 1 {name=l296 sig_type=std_logic lab=sb0}
C {lab_pin.sym} 1380 1000 0 0 {name=l297 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1420 1030 0 1 {name=l298 sig_type=std_logic lab=VREFH}
C {lab_pin.sym} 1420 1000 0 1 {name=l299 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 1200 0 0 {name=MBL0 L=0.5 W=40 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 1170 0 1 {name=l300 sig_type=std_logic lab=sb0}
C {lab_pin.sym} 1380 1200 0 0 {name=l301 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 1420 1230 0 1 {name=l302 sig_type=std_logic lab=VREFL}
C {lab_pin.sym} 1420 1200 0 1 {name=l303 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1540 1400 0 0 {name=RB0A W=1.41 L=415 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1540 1370 0 1 {name=l304 sig_type=std_logic lab=sb0}
C {lab_pin.sym} 1540 1430 0 1 {name=l305 sig_type=std_logic lab=mb0}
C {lab_pin.sym} 1520 1400 0 0 {name=l306 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1540 1600 0 0 {name=RB0B W=1.41 L=415 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1540 1570 0 1 {name=l307 sig_type=std_logic lab=mb0}
C {lab_pin.sym} 1540 1630 0 1 {name=l308 sig_type=std_logic lab=n0}
C {lab_pin.sym} 1520 1600 0 0 {name=l309 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1540 1800 0 0 {name=RS0 W=1.41 L=415 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1540 1770 0 1 {name=l310 sig_type=std_logic lab=n0}
C {lab_pin.sym} 1540 1830 0 1 {name=l311 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1520 1800 0 0 {name=l312 sig_type=std_logic lab=VSS}
T {termination} 1640 910 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 1000 0 0 {name=MXA L=0.5 W=40 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 970 0 1 {name=l313 sig_type=std_logic lab=sx}
C {lab_pin.sym} 1660 1000 0 0 {name=l314 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1700 1030 0 1 {name=l315 sig_type=std_logic lab=VREFL}
C {lab_pin.sym} 1700 1000 0 1 {name=l316 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 1200 0 0 {name=MXB L=0.5 W=40 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1700 1170 0 1 {name=l317 sig_type=std_logic lab=sx}
C {lab_pin.sym} 1660 1200 0 0 {name=l318 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 1700 1230 0 1 {name=l319 sig_type=std_logic lab=VREFL}
C {lab_pin.sym} 1700 1200 0 1 {name=l320 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1820 1400 0 0 {name=RXA W=1.41 L=415 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1820 1370 0 1 {name=l321 sig_type=std_logic lab=sx}
C {lab_pin.sym} 1820 1430 0 1 {name=l322 sig_type=std_logic lab=mx}
C {lab_pin.sym} 1800 1400 0 0 {name=l323 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1820 1600 0 0 {name=RXB W=1.41 L=415 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1820 1570 0 1 {name=l324 sig_type=std_logic lab=mx}
C {lab_pin.sym} 1820 1630 0 1 {name=l325 sig_type=std_logic lab=n0}
C {lab_pin.sym} 1800 1600 0 0 {name=l326 sig_type=std_logic lab=VSS}

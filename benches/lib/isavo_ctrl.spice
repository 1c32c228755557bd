* isavo_ctrl_x -- isavo_ctrl (rtl/isavo_ctrl.sv) in ngspice: its Verilator build through d_cosim
* Model, once in the deck: .model isavo_ctrl_so d_cosim simulation="$ROOT/build/cosim/isavo_ctrl.so"
* Pins: one input and one output vector, MSB first, in the order of isavo_ctrl_cosim.sv.
* One instance a deck: ngspice's shim keeps its state in the shared object.
.subckt isavo_ctrl_x VDDL VSS clk rst_n pok en code9 code8 code7 code6 code5 code4 code3 code2 code1
+ code0 therm_l14 therm_l13 therm_l12 therm_l11 therm_l10 therm_l9 therm_l8 therm_l7 therm_l6
+ therm_l5 therm_l4 therm_l3 therm_l2 therm_l1 therm_l0 bin_l5 bin_l4 bin_l3 bin_l2 bin_l1 bin_l0
+ bias_en_l buf_en_l out_en_l ready

* ---- inputs: threshold at V(VDDL)/2, as a CMOS input (an ideal buffer: no load on VDDL); 0.1 ns delay
ehalf vth VSS VDDL VSS 0.5
aadc_in [ %vd(clk vth) %vd(rst_n vth) %vd(pok vth) %vd(en vth) %vd(code9 vth) %vd(code8 vth) %vd(code7 vth)
+ %vd(code6 vth) %vd(code5 vth) %vd(code4 vth) %vd(code3 vth) %vd(code2 vth) %vd(code1 vth)
+ %vd(code0 vth)
+ ] [ d_clk d_rst_n d_pok d_en d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1
+ d_code0 ] isavo_ctrl_in
.model isavo_ctrl_in adc_bridge in_low=0 in_high=0 rise_delay=0.1n fall_delay=0.1n

* ---- the logic: one input vector, one output vector
acosim [ d_clk d_rst_n d_pok d_en d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2
+ d_code1 d_code0
+ ] [ d_therm_l14 d_therm_l13 d_therm_l12 d_therm_l11 d_therm_l10 d_therm_l9 d_therm_l8 d_therm_l7
+ d_therm_l6 d_therm_l5 d_therm_l4 d_therm_l3 d_therm_l2 d_therm_l1 d_therm_l0 d_bin_l5 d_bin_l4
+ d_bin_l3 d_bin_l2 d_bin_l1 d_bin_l0 d_bias_en_l d_buf_en_l d_out_en_l d_ready ] isavo_ctrl_so

* ---- outputs: 0..1 from the bridge (2 ns edges after d_cosim's 1 ns), times the logic supply by
* a B-source each: at VDDL when high, following any ramp, and 0 V with VDDL at 0 (an unpowered flop)
adac_out [ d_therm_l14 d_therm_l13 d_therm_l12 d_therm_l11 d_therm_l10 d_therm_l9 d_therm_l8
+ d_therm_l7 d_therm_l6 d_therm_l5 d_therm_l4 d_therm_l3 d_therm_l2 d_therm_l1 d_therm_l0 d_bin_l5
+ d_bin_l4 d_bin_l3 d_bin_l2 d_bin_l1 d_bin_l0 d_bias_en_l d_buf_en_l d_out_en_l d_ready
+ ] [ u_therm_l14 u_therm_l13 u_therm_l12 u_therm_l11 u_therm_l10 u_therm_l9 u_therm_l8 u_therm_l7
+ u_therm_l6 u_therm_l5 u_therm_l4 u_therm_l3 u_therm_l2 u_therm_l1 u_therm_l0 u_bin_l5 u_bin_l4
+ u_bin_l3 u_bin_l2 u_bin_l1 u_bin_l0 u_bias_en_l u_buf_en_l u_out_en_l u_ready ] isavo_ctrl_out
.model isavo_ctrl_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=2n t_fall=2n
b_therm_l14 therm_l14 VSS v = v(u_therm_l14) * max(v(VDDL, VSS), 0)
b_therm_l13 therm_l13 VSS v = v(u_therm_l13) * max(v(VDDL, VSS), 0)
b_therm_l12 therm_l12 VSS v = v(u_therm_l12) * max(v(VDDL, VSS), 0)
b_therm_l11 therm_l11 VSS v = v(u_therm_l11) * max(v(VDDL, VSS), 0)
b_therm_l10 therm_l10 VSS v = v(u_therm_l10) * max(v(VDDL, VSS), 0)
b_therm_l9 therm_l9 VSS v = v(u_therm_l9) * max(v(VDDL, VSS), 0)
b_therm_l8 therm_l8 VSS v = v(u_therm_l8) * max(v(VDDL, VSS), 0)
b_therm_l7 therm_l7 VSS v = v(u_therm_l7) * max(v(VDDL, VSS), 0)
b_therm_l6 therm_l6 VSS v = v(u_therm_l6) * max(v(VDDL, VSS), 0)
b_therm_l5 therm_l5 VSS v = v(u_therm_l5) * max(v(VDDL, VSS), 0)
b_therm_l4 therm_l4 VSS v = v(u_therm_l4) * max(v(VDDL, VSS), 0)
b_therm_l3 therm_l3 VSS v = v(u_therm_l3) * max(v(VDDL, VSS), 0)
b_therm_l2 therm_l2 VSS v = v(u_therm_l2) * max(v(VDDL, VSS), 0)
b_therm_l1 therm_l1 VSS v = v(u_therm_l1) * max(v(VDDL, VSS), 0)
b_therm_l0 therm_l0 VSS v = v(u_therm_l0) * max(v(VDDL, VSS), 0)
b_bin_l5 bin_l5 VSS v = v(u_bin_l5) * max(v(VDDL, VSS), 0)
b_bin_l4 bin_l4 VSS v = v(u_bin_l4) * max(v(VDDL, VSS), 0)
b_bin_l3 bin_l3 VSS v = v(u_bin_l3) * max(v(VDDL, VSS), 0)
b_bin_l2 bin_l2 VSS v = v(u_bin_l2) * max(v(VDDL, VSS), 0)
b_bin_l1 bin_l1 VSS v = v(u_bin_l1) * max(v(VDDL, VSS), 0)
b_bin_l0 bin_l0 VSS v = v(u_bin_l0) * max(v(VDDL, VSS), 0)
b_bias_en_l bias_en_l VSS v = v(u_bias_en_l) * max(v(VDDL, VSS), 0)
b_buf_en_l buf_en_l VSS v = v(u_buf_en_l) * max(v(VDDL, VSS), 0)
b_out_en_l out_en_l VSS v = v(u_out_en_l) * max(v(VDDL, VSS), 0)
b_ready ready VSS v = v(u_ready) * max(v(VDDL, VSS), 0)
.ends isavo_ctrl_x

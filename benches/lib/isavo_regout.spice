* isavo_regout -- isavo_ctrl's 24 register outputs: the kit's sky130_fd_sc_hd__buf_1 on VDDL
* Each line leaves the logic through a kit cell at transistor level (review MR1): its output
* stage (nfet 0.52 / pfet 0.79 um) is weaker than the Q stage of the register's dfrtp_1
* (0.65 / 1.0 um), so edges and source impedance at the shifters are no better than the flops'.
.subckt isavo_regout VDDL VSS
+ therm_l14 therm_l13 therm_l12 therm_l11 therm_l10 therm_l9 therm_l8 therm_l7 therm_l6 therm_l5
+ therm_l4 therm_l3 therm_l2 therm_l1 therm_l0 bin_l5 bin_l4 bin_l3 bin_l2 bin_l1 bin_l0
+ bias_en_l buf_en_l out_en_l therm_l14_q therm_l13_q therm_l12_q therm_l11_q therm_l10_q
+ therm_l9_q therm_l8_q therm_l7_q therm_l6_q therm_l5_q therm_l4_q therm_l3_q therm_l2_q
+ therm_l1_q therm_l0_q bin_l5_q bin_l4_q bin_l3_q bin_l2_q bin_l1_q bin_l0_q bias_en_l_q
+ buf_en_l_q out_en_l_q
xd_therm_l14 therm_l14 VSS VSS VDDL VDDL therm_l14_q sky130_fd_sc_hd__buf_1
xd_therm_l13 therm_l13 VSS VSS VDDL VDDL therm_l13_q sky130_fd_sc_hd__buf_1
xd_therm_l12 therm_l12 VSS VSS VDDL VDDL therm_l12_q sky130_fd_sc_hd__buf_1
xd_therm_l11 therm_l11 VSS VSS VDDL VDDL therm_l11_q sky130_fd_sc_hd__buf_1
xd_therm_l10 therm_l10 VSS VSS VDDL VDDL therm_l10_q sky130_fd_sc_hd__buf_1
xd_therm_l9 therm_l9 VSS VSS VDDL VDDL therm_l9_q sky130_fd_sc_hd__buf_1
xd_therm_l8 therm_l8 VSS VSS VDDL VDDL therm_l8_q sky130_fd_sc_hd__buf_1
xd_therm_l7 therm_l7 VSS VSS VDDL VDDL therm_l7_q sky130_fd_sc_hd__buf_1
xd_therm_l6 therm_l6 VSS VSS VDDL VDDL therm_l6_q sky130_fd_sc_hd__buf_1
xd_therm_l5 therm_l5 VSS VSS VDDL VDDL therm_l5_q sky130_fd_sc_hd__buf_1
xd_therm_l4 therm_l4 VSS VSS VDDL VDDL therm_l4_q sky130_fd_sc_hd__buf_1
xd_therm_l3 therm_l3 VSS VSS VDDL VDDL therm_l3_q sky130_fd_sc_hd__buf_1
xd_therm_l2 therm_l2 VSS VSS VDDL VDDL therm_l2_q sky130_fd_sc_hd__buf_1
xd_therm_l1 therm_l1 VSS VSS VDDL VDDL therm_l1_q sky130_fd_sc_hd__buf_1
xd_therm_l0 therm_l0 VSS VSS VDDL VDDL therm_l0_q sky130_fd_sc_hd__buf_1
xd_bin_l5 bin_l5 VSS VSS VDDL VDDL bin_l5_q sky130_fd_sc_hd__buf_1
xd_bin_l4 bin_l4 VSS VSS VDDL VDDL bin_l4_q sky130_fd_sc_hd__buf_1
xd_bin_l3 bin_l3 VSS VSS VDDL VDDL bin_l3_q sky130_fd_sc_hd__buf_1
xd_bin_l2 bin_l2 VSS VSS VDDL VDDL bin_l2_q sky130_fd_sc_hd__buf_1
xd_bin_l1 bin_l1 VSS VSS VDDL VDDL bin_l1_q sky130_fd_sc_hd__buf_1
xd_bin_l0 bin_l0 VSS VSS VDDL VDDL bin_l0_q sky130_fd_sc_hd__buf_1
xd_bias_en_l bias_en_l VSS VSS VDDL VDDL bias_en_l_q sky130_fd_sc_hd__buf_1
xd_buf_en_l buf_en_l VSS VSS VDDL VDDL buf_en_l_q sky130_fd_sc_hd__buf_1
xd_out_en_l out_en_l VSS VSS VDDL VDDL out_en_l_q sky130_fd_sc_hd__buf_1
.ends isavo_regout

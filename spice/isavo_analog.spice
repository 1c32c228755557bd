* isavo_analog -- the ISAVO analog core: the leaf cells wired (the macro is isavo_ctrl + this)
* *_l: 1.8 V lines from isavo_ctrl's registers, one level shifter each; pok_l: 1.8 V line to
* isavo_ctrl's pok (VDDA good and VDDL present)
.subckt isavo_analog VDDA VDDL VSS VREFH VREFL VOUT
+ therm_l14 therm_l13 therm_l12 therm_l11 therm_l10 therm_l9 therm_l8 therm_l7
+ therm_l6 therm_l5 therm_l4 therm_l3 therm_l2 therm_l1 therm_l0
+ bin_l5 bin_l4 bin_l3 bin_l2 bin_l1 bin_l0 bias_en_l buf_en_l out_en_l pok_l
* the buffer's loop closes here: its divider tap (fb) joined to its inverting gate (fbg)
xopen VDDA VDDL VSS VREFH VREFL VOUT
+ therm_l14 therm_l13 therm_l12 therm_l11 therm_l10 therm_l9 therm_l8 therm_l7
+ therm_l6 therm_l5 therm_l4 therm_l3 therm_l2 therm_l1 therm_l0
+ bin_l5 bin_l4 bin_l3 bin_l2 bin_l1 bin_l0 bias_en_l buf_en_l out_en_l pok_l fb fb isavo_analog_open
.ends isavo_analog

* isavo_analog_open -- the same leaves wired, with the buffer's divider tap (fb) and inverting gate
* (fbg) as two pins, so that the stability bench can break the loop there with its own sources
.subckt isavo_analog_open VDDA VDDL VSS VREFH VREFL VOUT
+ therm_l14 therm_l13 therm_l12 therm_l11 therm_l10 therm_l9 therm_l8 therm_l7
+ therm_l6 therm_l5 therm_l4 therm_l3 therm_l2 therm_l1 therm_l0
+ bin_l5 bin_l4 bin_l3 bin_l2 bin_l1 bin_l0 bias_en_l buf_en_l out_en_l pok_l fb fbg

* ---- the front: the supply monitor and the 24 level shifters (isavo_front, below)
xfront VDDA VDDL VSS
+ therm_l14 therm_l13 therm_l12 therm_l11 therm_l10 therm_l9 therm_l8 therm_l7
+ therm_l6 therm_l5 therm_l4 therm_l3 therm_l2 therm_l1 therm_l0
+ bin_l5 bin_l4 bin_l3 bin_l2 bin_l1 bin_l0 bias_en_l buf_en_l out_en_l
+ t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ tb14 tb13 tb12 tb11 tb10 tb9 tb8 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0
+ b5 b4 b3 b2 b1 b0 bb5 bb4 bb3 bb2 bb1 bb0
+ bias_en bias_enb buf_en buf_enb out_en out_enb lok lokb pok_l isavo_front

* ---- bias: ib1 feeds the buffer; ib2 feeds the output switch's soft-closing gate drive
xbias VDDA VSS bias_en bias_enb ib1 ib2 isavo_bias

* ---- ladder
xlad VREFH VREFL VSS
+ t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ tb14 tb13 tb12 tb11 tb10 tb9 tb8 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0
+ b5 b4 b3 b2 b1 b0 bb5 bb4 bb3 bb2 bb1 bb0 vlad isavo_ladder

* ---- buffer (x2) and output switch; the loop closes at vo, before the switch
xbuf VDDA VSS vlad vo ib1 buf_en buf_enb fb fbg isavo_buf
xosw VDDA VSS vo VOUT out_en out_enb ib2 isavo_outsw
.ends isavo_analog_open

* isavo_front -- the supply monitor and the 24 level shifters: the 1.8 V lines in, their VDDA-level
* pairs out (t/tb to the ladder's thermometer switches, b/bb to its binary switches, the enables and
* their complements to the bias, the buffer and the switch), and the monitor's lok, lokb and pok_l.
* The monitor bench drives it without the ladder.
.subckt isavo_front VDDA VDDL VSS
+ therm_l14 therm_l13 therm_l12 therm_l11 therm_l10 therm_l9 therm_l8 therm_l7
+ therm_l6 therm_l5 therm_l4 therm_l3 therm_l2 therm_l1 therm_l0
+ bin_l5 bin_l4 bin_l3 bin_l2 bin_l1 bin_l0 bias_en_l buf_en_l out_en_l
+ t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ tb14 tb13 tb12 tb11 tb10 tb9 tb8 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0
+ b5 b4 b3 b2 b1 b0 bb5 bb4 bb3 bb2 bb1 bb0
+ bias_en bias_enb buf_en buf_enb out_en out_enb lok lokb pok_l

* ---- supply monitor: lok (VDDL present) gates every shifter's input footer; lokb resets the
* enable shifters, and through bias_enb the code shifters (design review MR9, P4)
xmon VDDA VDDL VSS lok lokb pok_l isavo_mon

* ---- 15 thermometer shifters: t (leg to VREFH) and tb (leg to VREFL); reset (every leg on VREFL)
* by bias_enb, high in power-down and with VDDL lost
xls_t14 VDDA VDDL VSS therm_l14 t14 tb14 bias_enb lok isavo_ls
xls_t13 VDDA VDDL VSS therm_l13 t13 tb13 bias_enb lok isavo_ls
xls_t12 VDDA VDDL VSS therm_l12 t12 tb12 bias_enb lok isavo_ls
xls_t11 VDDA VDDL VSS therm_l11 t11 tb11 bias_enb lok isavo_ls
xls_t10 VDDA VDDL VSS therm_l10 t10 tb10 bias_enb lok isavo_ls
xls_t9  VDDA VDDL VSS therm_l9  t9  tb9 bias_enb lok isavo_ls
xls_t8  VDDA VDDL VSS therm_l8  t8  tb8 bias_enb lok isavo_ls
xls_t7  VDDA VDDL VSS therm_l7  t7  tb7 bias_enb lok isavo_ls
xls_t6  VDDA VDDL VSS therm_l6  t6  tb6 bias_enb lok isavo_ls
xls_t5  VDDA VDDL VSS therm_l5  t5  tb5 bias_enb lok isavo_ls
xls_t4  VDDA VDDL VSS therm_l4  t4  tb4 bias_enb lok isavo_ls
xls_t3  VDDA VDDL VSS therm_l3  t3  tb3 bias_enb lok isavo_ls
xls_t2  VDDA VDDL VSS therm_l2  t2  tb2 bias_enb lok isavo_ls
xls_t1  VDDA VDDL VSS therm_l1  t1  tb1 bias_enb lok isavo_ls
xls_t0  VDDA VDDL VSS therm_l0  t0  tb0 bias_enb lok isavo_ls
* ---- 6 binary shifters for the R-2R section
xls_b5  VDDA VDDL VSS bin_l5 b5 bb5 bias_enb lok isavo_ls
xls_b4  VDDA VDDL VSS bin_l4 b4 bb4 bias_enb lok isavo_ls
xls_b3  VDDA VDDL VSS bin_l3 b3 bb3 bias_enb lok isavo_ls
xls_b2  VDDA VDDL VSS bin_l2 b2 bb2 bias_enb lok isavo_ls
xls_b1  VDDA VDDL VSS bin_l1 b1 bb1 bias_enb lok isavo_ls
xls_b0  VDDA VDDL VSS bin_l0 b0 bb0 bias_enb lok isavo_ls
* ---- 3 enable shifters, reset by lokb: with VDDL lost (or not yet up) every enable is off, the
* switch open and the pin held low; the skew alone settles them while VDDA is below the monitor's reach
xls_bias VDDA VDDL VSS bias_en_l bias_en bias_enb lokb lok isavo_ls
xls_buf  VDDA VDDL VSS buf_en_l  buf_en  buf_enb lokb lok isavo_ls
xls_out  VDDA VDDL VSS out_en_l  out_en  out_enb lokb lok isavo_ls
.ends isavo_front

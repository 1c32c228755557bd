ISAVO ls -- the level shifter alone: delay of in (VDDL) to out (VDDA), out rising (MN2 against MP2) and falling
* figures: tpd_rise_ns, tpd_fall_ns (ISAVO measurements, section ls)

* ---- Include
* the shifter comes from signoff (extracted layout or schematic); in is driven through the kit's
* buf_1 on VDDL (the register outputs' cell, benches/lib/isavo_regout.spice), read from the kit's
* SPICE netlist that the configuration includes

* ---- Options
* none: the deck's own step bound (20 ps) resolves the edges

* ---- Parameters (signoff's corner lines follow and win; the row sets vdd 3.6, vdd_lv 1.62)
.param vdd=3.3 vdd_lv=1.8

* ---- Force
vdda VDDA 0 {vdd}
vddl VDDL 0 {vdd_lv}
vss  VSS  0 0
* footer on (ok at VDDA), reset off
vok  ok  0 {vdd}
vrst rst 0 0
* the register's input: low, up at 10 ns, down at 110 ns (one 10 MHz clock period high), 0.1 ns
* edges; the buf_1 shapes them. A flip that never comes reads its whole 100 ns window.
vd d 0 pwl(0 0 10n 0 10.1n {vdd_lv} 110n {vdd_lv} 110.1n 0)
vrefh refh 0 0.8
vrefl refl 0 0.1

* ---- DUT
xd d VSS VSS VDDL VDDL in sky130_fd_sc_hd__buf_1
xls VDDA VDDL VSS in out outb rst ok isavo_ls
* the heaviest line's load: b0 drives two ladder switches' gates (MBH0 from VREFH, MXA from
* VREFL; nfet_g5v0d10v5 W 40 nf 4 L 0.5, junctions as xschem gives the ladder's, channel ends
* held at their reference), bb0 two more on
* VREFL; and 10 fF a line for the route from the shifter row to the ladder's gate pins, until the
* macro is assembled
xsh1 refh out refh VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725
xsh2 refl out refl VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725
xsl1 refl outb refl VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725
xsl2 refl outb refl VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725
cwo  out  0 10f
cwb  outb 0 10f

* ---- Probe and control
.control
set num_threads=1
save v(in) v(out) v(VDDA) v(VDDL)
tran 10p 215n 0 20p
.endc
.include meas/ls.meas

.end

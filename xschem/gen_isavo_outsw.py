"""isavo_outsw: the schematic's devices, sizes and reasons; writes xschem/isavo_outsw.sch."""
exec(open("xschem/isavo_sch.py").read())
WN, WP, NFN, NFP = 60, 120, 12, 24   # switch widths (um) and fingers: 175 ohm at ss_cold, 1.6 V
text(-500, -460, "isavo_outsw: output disconnect. Transmission gate vo -> vout, pull-down on vout in power-down.", 0.35)
text(-500, -425, "The buffer's loop closes at vo, so the switch's resistance carries no DC error; it stays under 200 ohm over", 0.25)
text(-500, -400, "0.2-1.6 V at ss_cold (plan), where the NMOS loses overdrive near 1.6 V and the PMOS takes over.", 0.25)
text(-500, -375, "Power-down: both switch halves off and MPD holds vout low (< 10 mV with the varactor's 125 C leakage).", 0.25)
pin("io", -500, -330, "VDDA"); pin("io", -500, -300, "VSS"); pin("io", -500, -270, "vo"); pin("io", -500, -240, "vout")
pin("i", -500, -210, "en"); pin("i", -500, -180, "enb")
mos("n5", "MSN", 0, 0, "vout", "en", "vo", "VSS", WN, 0.5, nf=int(NFN), note="NMOS half: carries the 0.2 V end (36 ohm there at ss_cold); 12 fingers of 5 um")
mos("p5", "MSP", 600, 0, "vout", "enb", "vo", "VDDA", WP, 0.5, nf=int(NFP), note="PMOS half: carries the 1.6 V end, where the NMOS is nearly off; 175 ohm in parallel at ss_cold, 1.6 V (scratch run; limit 200)")
mos("n5", "MPD", 1200, 0, "vout", "enb", "VSS", "VSS", 2, 0.5, note="pull-down in power-down: about 1 kOhm, 17 nA leakage gives < 0.1 mV")
cap("CW1", 1800, 0, "vout", "VSS", "20f", "estimated wire load (route to the pin)")
done("xschem/isavo_outsw.sch", "xschem/gen_isavo_outsw.py")

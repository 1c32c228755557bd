"""isavo_bias: the schematic's devices, sizes and reasons; writes xschem/isavo_bias.sch."""
exec(open("xschem/isavo_sch.py").read())
text(-500, -560, "isavo_bias: self-biased beta multiplier (NMOS K = 4, res_high_po source resistor) with start-up and power-down.", 0.35)
text(-500, -525, "I = 2 (1 - 1/sqrt K)^2 / (k' (W/L)1 R^2) = 1 / (2 k' (W/L)1 R^2): about 5 uA in each branch and at ib1, ib2 at tt;", 0.25)
text(-500, -500, "it goes as 1/(mu R^2): 5.4 uA at tt; 0.59x at ss_cold, 1.85x at ff_hot with the corners' resistors (plan: 0.6x-1.7x). ib1, ib2 sink copies of M1.", 0.25)
text(-500, -475, "Start-up: MSK pulls the PMOS gate line low while n1 is below the sensing inverter's trip point; once n1 sits at", 0.25)
text(-500, -450, "VGS of M1 the inverter output x is low and MSK is off. The inverter's long pull-up draws well under 1 uA while running.", 0.25)
text(-500, -425, "Power-down (en low): n1 to VSS, n2 to VDDA, x to VSS; every gate at a rail and no branch conducts.", 0.25)
pin("io", -500, -380, "VDDA"); pin("io", -500, -350, "VSS"); pin("i", -500, -320, "en"); pin("i", -500, -290, "enb")
pin("o", -500, -260, "ib1"); pin("o", -500, -230, "ib2")
# core
mos("p5", "M3", 0, -150, "n2", "n2", "VDDA", "VDDA", 2, 4, note="PMOS mirror diode; L 4 for output resistance (supply rejection)")
mos("p5", "M4", 400, -150, "n1", "n2", "VDDA", "VDDA", 2, 4, note="mirror of M3 into the M1 diode")
for i, nm in enumerate("abcd"):
    mos("n5", "M2" + nm, -800 + 200 * i, 100, "n2", "n1", "rs", "VSS", 1, 4, note=("K = 4: four units equal to M1, source on R" if i == 0 else ""))
mos("n5", "M1", 400, 100, "n1", "n1", "VSS", "VSS", 1, 4, note="NMOS diode, W/L 1/4: VGS about 1.4 V at 5 uA")
res("R1", 0, 300, "rs", "VSS", "VSS", 1.41, 220, note="about 51 kOhm at tt: sets 5 uA (scratch run: 4.9 uA at tt)")
# outputs
mos("n5", "M5", 800, 100, "ib1", "n1", "VSS", "VSS", 1, 4, note="copy of M1: sinks 5 uA from ib1 (buffer)")
mos("n5", "M6", 1200, 100, "ib2", "n1", "VSS", "VSS", 1, 4, note="copy of M1: sinks 5 uA from ib2 (spare reference)")
# start-up
mos("p5", "MSE", 800, -400, "xs", "enb", "VDDA", "VDDA", 0.42, 1, note="cuts the sensing inverter in power-down")
mos("p5", "MSQ", 800, -250, "xm", "n1", "xs", "VDDA", 0.42, 20, note="long weak pull-up, two in series (L 20 is the longest the models bin)")
mos("p5", "MSP", 800, -100, "x", "n1", "xm", "VDDA", 0.42, 20, note="second half: together well under 1 uA once running")
mos("n5", "MSN", 1200, -100, "x", "n1", "VSS", "VSS", 1, 1, note="pulls x low once n1 is at VGS of M1")
mos("n5", "MSK", 1600, -250, "n2", "x", "VSS", "VSS", 0.42, 1, note="start-up kick: pulls n2 low while x is high")
# power-down
mos("n5", "MD1", 1600, 100, "n1", "enb", "VSS", "VSS", 0.42, 1, note="power-down: NMOS gates to VSS")
mos("p5", "MD2", 1600, -550, "n2", "en", "VDDA", "VDDA", 0.42, 1, note="power-down: PMOS gates to VDDA")
mos("n5", "MD3", 2000, 100, "x", "enb", "VSS", "VSS", 0.42, 1, note="power-down: start-up node to VSS, kick off")
cap("CW1", 2000, -250, "n1", "VSS", "5f", "estimated wire load")
done("xschem/isavo_bias.sch", "xschem/gen_isavo_bias.py")

from schematic import Schematic, output_folder, stamp, symbol

PORTS = [("iopin", "vdd", "inout"), ("iopin", "vss", "inout"), ("iopin", "tport", "inout"),
         ("iopin", "rfin", "inout"), ("ipin", "att_hi", "in"), ("ipin", "att_lo", "in")]

folder = output_folder()
schematic = Schematic()
for index, (kind, net, direction) in enumerate(PORTS):
    schematic.pin(kind, -400, -400 + 40 * index, net)
schematic.text(-400, -460, "switched-resistor injector")

# isolation control
schematic.mos("pfet", "MNA", -200, -300, "nor_mid", "att_hi", "vdd", 1, 0.15, 1)
schematic.mos("pfet", "MNB", -200, -200, "iso", "att_lo", "nor_mid", 1, 0.15, 1)
schematic.mos("nfet", "MNC", -200, -100, "iso", "att_hi", "vss", 0.5, 0.15, 1)
schematic.mos("nfet", "MND", -100, -100, "iso", "att_lo", "vss", 0.5, 0.15, 1)
schematic.text(-260, -360, "iso = nor(att_hi, att_lo)")
schematic.mos("nfet", "MISO", 0, -300, "tport", "iso", "vss", 40, 0.15, 8,
              "holds tport low in normal operation")

# 15 dB step
x = 200
schematic.text(x, -460, "15 dB step")
schematic.mos("nfet", "MSH", x, -300, "xhi", "att_hi", "tport", 17, 0.15, 4,
              "series, ron 45 ohm sets off cap at rfin")
for index in range(2):
    schematic.poly(f"RSH{index}", x + 200 + 80 * index, -300, "xhi", "rfin", 5.73, 0.5)
schematic.mos("nfet", "MPH", x, -100, "tport", "att_hi", "vss", 14, 0.15, 2, "shunt ron alone, tracks series ron")

# 25 dB step
x = 900
schematic.text(x, -460, "25 dB step")
schematic.mos("nfet", "MSL", x, -300, "xlo", "att_lo", "tport", 10, 0.15, 2, "series, ron 77 ohm")
schematic.poly("RSL0", x + 200, -300, "xlo", "rfin", 2.85, 0.5)
schematic.mos("nfet", "MPL", x, -100, "padlo", "att_lo", "vss", 80, 0.15, 8, "shunt, ron well below poly")
for index in range(5):
    schematic.poly(f"RPL{index}", x + 200 + 80 * index, -100, "tport", "padlo", 5.73, 0.5)

# resistor notes
schematic.text(400, -380, "2 x 101 ohm units in parallel")
schematic.text(1100, -380, "200 ohm unit, same l as the 101 ohm unit")
schematic.text(1100, -160, "5 x 101 ohm units, 20 ohm")
schematic.text(0, 80, "every resistor has l = 0.5 so head and body share, and so temperature drift, match")
schematic.wire("CWRF", -100, 100, "rfin", "vss", "3f", "wire estimate: 60 um of met1 at 0.05 fF/um")

schematic.text(-400, -500, stamp(__file__), 0.1)
schematic.write(folder, "ikalna_att")
symbol(folder, "ikalna_att", [(net, direction) for kind, net, direction in PORTS], __file__)

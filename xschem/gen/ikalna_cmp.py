from schematic import Schematic, output_folder, stamp

PORTS = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "clk"), ("ipin", "inp"), ("ipin", "inn"),
         ("ipin", "thp"), ("ipin", "thn"), ("ipin", "test_en"), ("opin", "q")]

folder = output_folder()
schematic = Schematic()
for index, (kind, net) in enumerate(PORTS):
    schematic.pin(kind, -400, index * 40, net)
schematic.text(-400, -120, stamp(__file__), 0.1)


def inverter(number, x, y, gate, output, nmos_width=0.5, pmos_width=1):
    schematic.mos("pfet", f"M{number}a", x, y, output, gate, "vdd", pmos_width, 0.15, 1)
    schematic.mos("nfet", f"M{number}b", x, y + 100, output, gate, "vss", nmos_width, 0.15, 1)


schematic.text(-400, -80, "strongarm with signal and threshold pairs")
# input pairs, each on its own tail resistor
schematic.mos("nfet", "M1", 0, 0, "xl", "inp", "ss", 24, 1, 4, "wl 24 um2 for 3 mV sigma")
schematic.mos("nfet", "M2", 300, 0, "xl", "thn", "st", 24, 1, 4, "matches m1")
schematic.mos("nfet", "M3", 600, 0, "xr", "inn", "ss", 24, 1, 4, "matches m1")
schematic.mos("nfet", "M4", 900, 0, "xr", "thp", "st", 24, 1, 4, "matches m1")
schematic.poly("R1", 20, 200, "ss", "tail", 1, 28, "own tail per pair, current set by its own common mode")
schematic.poly("R2", 320, 200, "st", "tail", 1, 28, "matches r1")
schematic.mos("nfet", "M17", 450, 400, "tail", "clk", "vss", 8, 0.15, 2, "strong switch holds tail near vss")

# regenerative pairs
schematic.mos("nfet", "M9", 0, -200, "outl", "outr", "xl", 4, 0.3, 1, "latch pair, l 0.3 trims its offset")
schematic.mos("nfet", "M10", 600, -200, "outr", "outl", "xr", 4, 0.3, 1, "matches m9")
schematic.mos("pfet", "M11", 0, -400, "outl", "outr", "vdd", 2, 0.3, 1, "latch pair, l 0.3 trims its offset")
schematic.mos("pfet", "M12", 600, -400, "outr", "outl", "vdd", 2, 0.3, 1, "matches m11")

# precharge
schematic.mos("pfet", "M13", 300, -400, "outl", "clk", "vdd", 1, 0.15, 1, "precharge in 10 ns")
schematic.mos("pfet", "M14", 900, -400, "outr", "clk", "vdd", 1, 0.15, 1, "matches m13")
schematic.mos("pfet", "M15", 300, -200, "xl", "clk", "vdd", 2, 0.15, 1,
              "restores x before the outputs, no dip into set")
schematic.mos("pfet", "M16", 900, -200, "xr", "clk", "vdd", 2, 0.15, 1, "matches m15")

# output inverters
schematic.text(1300, -480, "low threshold, ignores precharge dips")
inverter(20, 1300, -400, "outl", "set", 1, 0.42)
inverter(21, 1500, -400, "outr", "rst", 1, 0.42)
inverter(22, 1700, -400, "test_en", "clear")
schematic.text(1700, -440, "clear is high while test_en is low")

schematic.text(1300, -80, "reset-dominant sr latch")
# qi = nor(rst, clear, qbi)
schematic.mos("pfet", "M30", 1300, 0, "qp1", "rst", "vdd", 1.5, 0.15, 1, "three in series, 1.5 um")
schematic.mos("pfet", "M31", 1300, 100, "qp2", "clear", "qp1", 1.5, 0.15, 1)
schematic.mos("pfet", "M32", 1300, 200, "qi", "qbi", "qp2", 1.5, 0.15, 1)
schematic.mos("nfet", "M33", 1500, 0, "qi", "rst", "vss", 0.5, 0.15, 1, "minimum logic")
schematic.mos("nfet", "M34", 1500, 100, "qi", "clear", "vss", 0.5, 0.15, 1)
schematic.mos("nfet", "M35", 1500, 200, "qi", "qbi", "vss", 0.5, 0.15, 1)
# qbi = nor(set, qi)
schematic.mos("pfet", "M36", 1700, 0, "qp3", "set", "vdd", 1, 0.15, 1, "two in series, 1 um")
schematic.mos("pfet", "M37", 1700, 100, "qbi", "qi", "qp3", 1, 0.15, 1)
schematic.mos("nfet", "M38", 1900, 0, "qbi", "set", "vss", 0.5, 0.15, 1)
schematic.mos("nfet", "M39", 1900, 100, "qbi", "qi", "vss", 0.5, 0.15, 1)

schematic.text(1300, 320, "output buffer, drives the sequencer input")
inverter(40, 1300, 400, "qi", "qib")
inverter(41, 1500, 400, "qib", "q", 1, 2)

schematic.write(folder, "ikalna_cmp")

from schematic import Schematic, output_folder, stamp, symbol

PORTS = [("iopin", "vdd", "inout"), ("iopin", "vss", "inout"), ("iopin", "drain", "inout"),
         ("ipin", "en", "in"), ("ipin", "pins_on", "in"),
         ("opin", "fdet", "out"), ("opin", "frep", "out"), ("opin", "vdet", "out"), ("opin", "vrep", "out")]

# signal device, copied by the bias diode
WIDTH, LENGTH, FINGERS = 60, 1, 6
LOAD_LENGTH = 214

folder = output_folder()
schematic = Schematic()
for index, (kind, net, direction) in enumerate(PORTS):
    schematic.pin(kind, -600, -600 + 40 * index, net)

# enable and pin control
schematic.text(-400, -660, "control inverters")
schematic.mos("pfet", "MIEP", -400, -560, "en_b", "en", "vdd", 1, 0.15, 1)
schematic.mos("nfet", "MIEN", -400, -460, "en_b", "en", "vss", 0.5, 0.15, 1)
schematic.mos("pfet", "MIPP", -250, -560, "pins_b", "pins_on", "vdd", 1, 0.15, 1)
schematic.mos("nfet", "MIPN", -250, -460, "pins_b", "pins_on", "vss", 0.5, 0.15, 1)

# reference branch
schematic.text(-400, -360, "reference, id = (vdd - vgs) / (5 rload), so the typical part reads 10")
schematic.mos("pfet", "MREN", -400, -300, "reftop", "en_b", "vdd", 4, 0.15, 1, "ron under 1% of rref")
chain = ["reftop", "refm1", "refm2", "refm3", "refm4", "vbias"]
for index in range(5):
    schematic.poly(f"RREF{index}", -250 + 80 * index, -300, chain[index], chain[index + 1], 1.41, LOAD_LENGTH)
schematic.mos("nfet", "MREF", -400, -150, "vbias", "vbias", "vss", WIDTH, LENGTH, FINGERS,
              "diode, same as signal device")
schematic.mim("CBIAS", -100, -150, "vbias", "vss", 22.4, "1 pf, keeps tap rf off the diode")
schematic.mos("nfet", "MDIS", -250, -150, "vbias", "en_b", "vss", 1, 0.15, 1, "holds gates low when off")

# signal and replica halves
halves = [("SIG", 200, "drain", "gsig", "fdet", "vdet", "signal device"),
          ("REP", 900, "vss", "grep", "frep", "vrep", "idle replica, divider input at vss")]
for side, x, tap, gate, filtered, output, title in halves:
    schematic.text(x, -660, title)
    schematic.mim(f"CC{side}", x, -560, tap, gate, 10.5, "tap, about 0.46 of drain with gate cap")
    schematic.mim(f"CSH{side}", x + 100, -560, gate, "vss", 2)
    schematic.poly(f"RB{side}", x + 200, -560, "vbias", gate, 0.35, 25, "25 kohm gate feed, pins the gate dc")
    schematic.poly(f"RL{side}", x + 300, -560, "vdd", filtered, 1.41, LOAD_LENGTH, "50 kohm load")
    schematic.mim(f"CFA{side}", x + 400, -560, filtered, "vdd", 19.4, "filter, 1.5 pf with cfb, tau 75 ns")
    schematic.mim(f"CFB{side}", x + 500, -560, filtered, "vdd", 19.4)
    schematic.mos("nfet", f"M{side}", x, -350, filtered, gate, "vss", WIDTH, LENGTH, FINGERS,
                  "4 uA, weak inversion; wl set by offset")
    schematic.mos("nfet", f"MTN{side}", x + 200, -350, output, "pins_on", filtered, 2, 0.15, 1, "pin gate")
    schematic.mos("pfet", f"MTP{side}", x + 350, -350, output, "pins_b", filtered, 2, 0.15, 1)
    schematic.wire(f"CW{side}", x + 500, -350, gate, "vss", "2f", "wire estimate: 40 um of met1 at 0.05 fF/um")
schematic.wire("CWDRAIN", 200, -200, "drain", "vss", "3f", "wire estimate: 60 um of met1 at 0.05 fF/um")

schematic.text(-600, -720, stamp(__file__), 0.1)
schematic.write(folder, "ikalna_det")
symbol(folder, "ikalna_det", [(net, direction) for kind, net, direction in PORTS], __file__)

# Typing of the bias, error amplifier and trim DAC sheets
import sys

PIN = {
    "nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pmos": {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)},
    "cap": {"c0": (0, -30), "c1": (0, 30)},
    "res": {"r0": (0, -30), "r1": (0, 30)},
}
SYM = {
    "sg13_hv_nmos": ("sg13g2_pr/sg13_hv_nmos.sym", "nmos"),
    "sg13_hv_pmos": ("sg13g2_pr/sg13_hv_pmos.sym", "pmos"),
    "sg13_lv_nmos": ("sg13g2_pr/sg13_lv_nmos.sym", "nmos"),
    "sg13_lv_pmos": ("sg13g2_pr/sg13_lv_pmos.sym", "pmos"),
}


class Sheet:
    def __init__(self, title):
        self.lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.lines.append("T {%s} 0 -120 0 0 0.4 0.4 {}" % title)
        self.lines.append("T {Typed out by type_leaves.py beside this sheet. Edit the script, not the sheet.} 0 -80 0 0 0.2 0.2 {}")
        self.label = 0
        self.port = 0
        self.x = 300
        self.y = 0
        self.column = 0

    def ports(self, kinds):
        for y, (kind, name) in enumerate(kinds):
            self.port += 1
            self.lines.append("C {%s.sym} 0 %d 0 0 {name=p%d lab=%s}" % (kind, y * 20, self.port, name))

    def place(self):
        x, y = self.x + 300 * (self.column % 8), 200 * (self.column // 8)
        self.column += 1
        return x, y

    def pins(self, x, y, kind, nets):
        for pin, net in nets.items():
            dx, dy = PIN[kind][pin]
            self.label += 1
            flip = 0 if dx < 0 else 1
            self.lines.append("C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}" % (x + dx, y + dy, flip, self.label, net))

    def note(self, x, y, text):
        if text:
            self.lines.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (text, x + 40, y - 60))

    def mos(self, name, model, d, g, s, b, w, l, ng=1, why=""):
        symbol, kind = SYM[model]
        x, y = self.place()
        self.note(x, y, why)
        self.lines.append("C {%s} %d %d 0 0 {name=%s l=%s w=%s ng=%d m=1 model=%s spiceprefix=X}"
                          % (symbol, x, y, name, l, w, ng, model))
        self.pins(x, y, kind, {"d": d, "g": g, "s": s, "b": b})

    def cmim(self, name, top, bottom, w, l, m=1, why=""):
        x, y = self.place()
        self.note(x, y, why)
        self.lines.append("C {sg13g2_pr/cap_cmim.sym} %d %d 0 0 {name=%s model=cap_cmim w=%s l=%s m=%d spiceprefix=X}"
                          % (x, y, name, w, l, m))
        self.pins(x, y, "cap", {"c0": top, "c1": bottom})

    def rppd(self, name, top, bottom, w, l, why=""):
        x, y = self.place()
        self.note(x, y, why)
        self.lines.append("C {sg13g2_pr/rppd.sym} %d %d 0 0 {name=%s w=%s l=%s model=rppd body=gnd spiceprefix=X b=0 m=1}"
                          % (x, y, name, w, l))
        self.pins(x, y, "res", {"r0": top, "r1": bottom})

    def wire(self, name, net, value, why=""):
        x, y = self.place()
        self.note(x, y, why)
        self.lines.append("C {sg13g2_pr/cap_cpara.sym} %d %d 0 0 {name=%s model=cparasitic C=%s spiceprefix=X}"
                          % (x, y, name, value))
        self.pins(x, y, "cap", {"c0": net, "c1": "gnd"})

    def write(self, path):
        with open(path, "w") as f:
            f.write("\n".join(self.lines) + "\n")


HVN, HVP, LVN, LVP = "sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"


def bias(path):
    s = Sheet("Cascode bias mirror and EN level shifter")
    s.ports([("iopin", "vin"), ("iopin", "gnd"), ("iopin", "vlogic"), ("ipin", "iref"), ("ipin", "en"),
             ("opin", "vbn"), ("opin", "vbnc"), ("opin", "vbp"), ("opin", "vbpc"), ("opin", "env"),
             ("opin", "envb")])
    # EN complement on the logic rail, then shift to VIN
    s.mos("M1", LVN, "enl", "en", "gnd", "gnd", "0.3u", "0.13u", why="EN complement, vlogic only")
    s.mos("M2", LVP, "enl", "en", "vlogic", "vlogic", "0.6u", "0.13u")
    s.mos("M3", HVN, "shb", "en", "gnd", "gnd", "2u", "0.45u", why="shifter pull-down, beats M5 at 1.08 V gate")
    s.mos("M4", HVN, "sha", "enl", "gnd", "gnd", "2u", "0.45u")
    s.mos("M5", HVP, "shb", "sha", "vin", "vin", "0.3u", "1u", why="weak latch load")
    s.mos("M6", HVP, "sha", "shb", "vin", "vin", "0.3u", "1u")
    s.mos("M7", HVN, "envb", "sha", "gnd", "gnd", "0.5u", "0.45u", why="envb driver")
    s.mos("M8", HVP, "envb", "sha", "vin", "vin", "1u", "0.4u")
    s.mos("M9", HVN, "env", "envb", "gnd", "gnd", "0.5u", "0.45u", why="env driver")
    s.mos("M10", HVP, "env", "envb", "vin", "vin", "1u", "0.4u")
    # reference, two units with a low-voltage cascode
    s.mos("M11", HVN, "iref", "vbnc", "nref", "gnd", "2u", "0.5u", why="two cascode units")
    s.mos("M30", HVN, "iref", "vbnc", "nref", "gnd", "2u", "0.5u")
    s.mos("M12", HVN, "nref", "vbn", "gnd", "gnd", "2u", "1u", why="two sink units, 10 uA, repeated so that 2u matches 2u")
    s.mos("M31", HVN, "nref", "vbn", "gnd", "gnd", "2u", "1u")
    s.mos("M13", HVN, "iref", "env", "vbn", "gnd", "1u", "0.45u", why="vbn pass gate, no DC current")
    s.mos("M14", HVP, "vbn", "envb", "iref", "vin", "2u", "0.4u")
    # vbpc: diode over a triode device, about 0.25 V below VIN
    s.mos("M15", HVN, "vbpc", "vbn", "gnd", "gnd", "2u", "1u", why="unit sink, 5 uA, no cascode so the loop starts")
    s.mos("M16", HVP, "vbpc", "vbpc", "ypc", "vin", "4u", "0.5u", why="cascode replica")
    s.mos("M17", HVP, "ypc", "vbpc", "vin", "vin", "2.5u", "1.5u", why="triode, sets VSD of the sources")
    # vbp: unit source under its own cascode
    s.mos("M18", HVN, "vbp", "vbn", "gnd", "gnd", "1.85u", "1u", why="no cascode so the loop starts, narrowed for its VDS")
    s.mos("M19", HVP, "vbp", "vbpc", "yp", "vin", "4u", "0.5u")
    s.mos("M20", HVP, "yp", "vbp", "vin", "vin", "4u", "1u", why="unit source reference")
    # vbnc: diode over a triode device, about 0.3 V above ground
    s.mos("M21", HVP, "yn", "vbp", "vin", "vin", "4u", "1u", why="unit source, 5 uA")
    s.mos("M22", HVP, "vbnc", "vbpc", "yn", "vin", "4u", "0.5u")
    s.mos("M23", HVN, "vbnc", "vbnc", "xnc", "gnd", "2u", "0.5u", why="cascode replica")
    s.mos("M24", HVN, "xnc", "vbnc", "gnd", "gnd", "1u", "2u", why="triode, sets VDS of the sinks")
    # shutdown clamps
    s.mos("M25", HVN, "vbn", "envb", "gnd", "gnd", "0.5u", "0.45u", why="shutdown clamps")
    s.mos("M26", HVN, "iref", "envb", "gnd", "gnd", "1u", "0.45u", why="parks IREF at ground")
    s.mos("M27", HVN, "vbnc", "envb", "gnd", "gnd", "0.5u", "0.45u")
    s.mos("M28", HVP, "vbp", "env", "vin", "vin", "0.5u", "0.4u")
    s.mos("M29", HVP, "vbpc", "env", "vin", "vin", "0.5u", "0.4u")
    s.write(path)


def ea(path, c1_side):
    s = Sheet("Folded-cascode error amplifier")
    s.ports([("iopin", "vin"), ("iopin", "gnd"), ("ipin", "inp"), ("ipin", "inn"), ("opin", "out"),
             ("ipin", "vbn"), ("ipin", "vbnc"), ("ipin", "vbp"), ("ipin", "vbpc"), ("ipin", "envb"),
             ("iopin", "foldp"), ("iopin", "foldn")])
    s.mos("M1", HVN, "foldp", "inp", "tail", "gnd", "16u", "1u", ng=2, why="input pair, 5 uA each, linear over the trim range")
    s.mos("M2", HVN, "foldn", "inn", "tail", "gnd", "16u", "1u", ng=2)
    s.mos("M3", HVN, "tail", "vbn", "gnd", "gnd", "2u", "1u", why="tail, two units, no cascode for headroom")
    s.mos("M4", HVN, "tail", "vbn", "gnd", "gnd", "2u", "1u")
    s.mos("M5", HVP, "foldp", "vbp", "vin", "vin", "12u", "1u", ng=2, why="three source units, 15 uA")
    s.mos("M6", HVP, "foldn", "vbp", "vin", "vin", "12u", "1u", ng=2)
    s.mos("M7", HVP, "mirror", "vbpc", "foldp", "vin", "24u", "2u", ng=2, why="folding cascodes")
    s.mos("M8", HVP, "out", "vbpc", "foldn", "vin", "24u", "2u", ng=2)
    s.mos("M9", HVN, "mirror", "ncas", "nb1", "gnd", "12u", "2u", why="mirror cascodes")
    s.mos("M10", HVN, "out", "ncas", "nb2", "gnd", "12u", "2u")
    s.mos("M11", HVN, "nb1", "mirror", "gnd", "gnd", "24u", "2u", ng=2, why="mirror, weak inversion for a low VDS")
    s.mos("M12", HVN, "nb2", "mirror", "gnd", "gnd", "24u", "2u", ng=2)
    s.mos("M14", HVP, "ycas", "vbp", "vin", "vin", "4u", "1u", why="own cascode bias, 5 uA, so out reaches 0.45 V")
    s.mos("M15", HVP, "ncas", "vbpc", "ycas", "vin", "4u", "0.5u")
    s.mos("M16", HVN, "ncas", "ncas", "xcas", "gnd", "8u", "2u", why="cascode replica")
    s.mos("M17", HVN, "xcas", "ncas", "gnd", "gnd", "2u", "2u", why="triode, holds the mirror at about 0.17 V")
    s.mos("M18", HVN, "ncas", "envb", "gnd", "gnd", "0.5u", "0.45u", why="shutdown clamp")
    s.mos("M13", HVN, "out", "envb", "gnd", "gnd", "1u", "0.45u", why="shutdown clamp on out and C1")
    # split C1 in four because the kit allows at most 5625 um2 of MIM a device (MIM.g)
    half = "%gu" % (float(c1_side.rstrip("u")) / 2)
    s.cmim("C1", "out", "gnd", half, half, m=4, why="C1, sets the outer-loop UGB, four for MIM.g")
    s.wire("C2", "foldp", "10f", why="wire loads")
    s.wire("C3", "foldn", "10f")
    s.wire("C4", "mirror", "5f")
    s.wire("C5", "tail", "5f")
    s.wire("C6", "out", "10f")
    s.wire("C7", "ncas", "5f")
    s.write(path)


def trim_dac(path):
    s = Sheet("Trim current DAC")
    s.ports([("iopin", "vlogic"), ("iopin", "gnd"), ("ipin", "trim4"), ("ipin", "trim3"), ("ipin", "trim2"),
             ("ipin", "trim1"), ("ipin", "trim0"), ("ipin", "vbn"), ("ipin", "vbnc"), ("iopin", "foldp"),
             ("iopin", "foldn")])
    index = 0
    switch_width = {0: "1u", 1: "1u", 2: "1u", 3: "2u", 4: "4u"}
    for bit in range(5):
        s.mos("M%d" % (index + 1), LVN, "trimb%d" % bit, "trim%d" % bit, "gnd", "gnd", "0.3u", "0.13u",
              why="complement on vlogic" if bit == 0 else "")
        s.mos("M%d" % (index + 2), LVP, "trimb%d" % bit, "trim%d" % bit, "vlogic", "vlogic", "0.6u", "0.13u")
        s.mos("M%d" % (index + 3), HVN, "foldp", "trim%d" % bit, "bit%d" % bit, "gnd", switch_width[bit], "0.45u",
              why="steering pair" if bit == 0 else "")
        s.mos("M%d" % (index + 4), HVN, "foldn", "trimb%d" % bit, "bit%d" % bit, "gnd", switch_width[bit], "0.45u")
        index += 4
        for unit in range(2 ** bit):
            upper = "u%d_%d" % (bit, unit)
            lower = "v%d_%d" % (bit, unit)
            why = "unit, 0.3u/4u cells only so that it tracks the 2u/1u sink" if bit == 0 and unit == 0 else ""
            s.mos("M%d" % (index + 1), HVN, "bit%d" % bit, "vbn", upper, "gnd", "0.3u", "4u", why=why)
            s.mos("M%d" % (index + 2), HVN, upper, "vbn", lower, "gnd", "0.3u", "4u")
            for cell in range(3):
                s.mos("M%d" % (index + 3 + cell), HVN, lower, "vbn", "gnd", "gnd", "0.3u", "4u")
            index += 5
    s.wire("C1", "foldp", "10f", why="wire loads")
    s.wire("C2", "foldn", "10f")
    s.write(path)


def vinok(path):
    s = Sheet("VIN monitor and enable sequencing")
    s.ports([("iopin", "vin"), ("iopin", "gnd"), ("iopin", "vlogic"), ("ipin", "en"), ("ipin", "envb"),
             ("ipin", "vbn"), ("ipin", "vref"), ("opin", "on"), ("opin", "run"), ("opin", "runb"),
             ("opin", "runl")])

    # VIN divider, switched at its top
    s.mos("M1", HVP, "top", "envb", "vin", "vin", "1u", "0.45u", why="divider switch on VIN, off while EN is low")
    s.mos("M2", HVN, "tap", "envb", "gnd", "gnd", "0.3u", "8u",
          why="grounds the taps while EN is low, slowly, so the pair does not kick VREF")
    chain = ["top"] + ["r%d" % k for k in range(1, 8)] + ["tap"] + ["r%d" % k for k in range(9, 38)] + ["hys"] \
        + ["r%d" % k for k in range(39, 41)] + ["gnd"]
    for k in range(len(chain) - 1):
        why = {0: "8 units above the tap", 8: "30 units below the tap, 3 more switched for hysteresis",
               38: "hysteresis units, shorted while VIN is low"}.get(k, "")
        s.rppd("R%d" % (k + 1), chain[k], chain[k + 1], "0.5u", "%gu" % UNIT_LENGTH, why=why)
    s.mos("M3", HVN, "hys", "low", "gnd", "gnd", "1u", "0.45u", why="raises the trip by 40 mV while VIN is low")

    # comparator of the tap against VREF, on VIN
    s.mos("M4", HVN, "mirror", "tap", "tail", "gnd", "4u", "2u", why="hv pair, VREF sees a gate only")
    s.mos("M5", HVN, "out", "vrefg", "tail", "gnd", "4u", "2u",
          why="output on the VREF side, so out stays low while VIN is too low for the mirror")
    s.rppd("R43", "vref", "vrefg", "0.5u", "400u", why="keeps the pair's kick at EN edges off the VREF pin")
    s.mos("M6", HVN, "tail", "vbn", "gnd", "gnd", "1u", "2u", why="tail about 1.3 uA from the bias mirror")
    s.mos("M7", HVP, "mirror", "mirror", "vin", "vin", "2u", "2u", why="mirror load")
    s.mos("M8", HVP, "out", "mirror", "vin", "vin", "2u", "2u")
    s.mos("M9", HVN, "out", "low", "gnd", "gnd", "0.15u", "50u",
          why="weak pull-down, reads low VIN while the tail is off and adds to the hysteresis")
    s.mos("M10", HVP, "low", "out", "vin", "vin", "0.5u", "0.45u", why="low and good on VIN")
    s.mos("M11", HVN, "low", "out", "gnd", "gnd", "0.5u", "0.45u")
    s.mos("M12", HVP, "good", "low", "vin", "vin", "0.5u", "0.45u")
    s.mos("M13", HVN, "good", "low", "gnd", "gnd", "0.5u", "0.45u")

    # level-down of good, low unless VIN drives it
    s.mos("M14", HVN, "vinlow", "good", "gnd", "gnd", "1u", "0.45u", why="the only pull-down of vinlow")
    s.mos("M15", LVP, "vinlow", "gnd", "vlogic", "vlogic", "0.15u", "10u",
          why="weak pull-up, reads VIN not good while VIN is missing")
    s.mos("M16", LVP, "vinok", "vinlow", "vlogic", "vlogic", "0.6u", "0.13u")
    s.mos("M17", LVN, "vinok", "vinlow", "gnd", "gnd", "0.3u", "0.13u")

    # bias-ready delay from EN, emptied at once while EN is low
    s.mos("M42", LVP, "enb", "en", "vlogic", "vlogic", "0.6u", "0.13u")
    s.mos("M43", LVN, "enb", "en", "gnd", "gnd", "0.3u", "0.13u")
    s.rppd("R44", "en", "slow", "0.5u", "975u", why="RC of about 0.6 us, so on waits for the bias mirror")
    s.rppd("R45", "slow", "ready_rc", "0.5u", "975u")
    s.cmim("C1", "ready_rc", "gnd", "20u", "20u")
    s.mos("M44", LVN, "ready_rc", "enb", "gnd", "gnd", "1u", "0.13u",
          why="empties the RC in a few ns, so a short EN gap gets the whole delay")
    s.mos("M45", LVP, "readyb", "ready_rc", "vlogic", "vlogic", "0.3u", "1u")
    s.mos("M46", LVN, "readyb", "ready_rc", "gnd", "gnd", "0.3u", "1u")
    s.mos("M47", LVP, "ready", "readyb", "vlogic", "vlogic", "0.6u", "0.13u")
    s.mos("M48", LVN, "ready", "readyb", "gnd", "gnd", "0.3u", "0.13u")

    # on = EN and vinok and ready
    s.mos("M18", LVP, "onb", "en", "vlogic", "vlogic", "0.6u", "0.13u", why="NAND of EN, vinok and ready")
    s.mos("M19", LVP, "onb", "vinok", "vlogic", "vlogic", "0.6u", "0.13u")
    s.mos("M49", LVP, "onb", "ready", "vlogic", "vlogic", "0.6u", "0.13u")
    s.mos("M20", LVN, "onb", "en", "nand", "gnd", "0.9u", "0.13u")
    s.mos("M21", LVN, "nand", "vinok", "nand2", "gnd", "0.9u", "0.13u")
    s.mos("M50", LVN, "nand2", "ready", "gnd", "gnd", "0.9u", "0.13u")
    s.mos("M22", LVP, "on", "onb", "vlogic", "vlogic", "2u", "0.13u", why="drives the FSM, the one-shot and the shifter")
    s.mos("M23", LVN, "on", "onb", "gnd", "gnd", "1u", "0.13u")

    # shift on to VIN
    s.mos("M24", HVN, "shb", "on", "gnd", "gnd", "2u", "0.45u", why="shifter pull-downs, beat M26 and M27 at 1.08 V")
    s.mos("M25", HVN, "sha", "onb", "gnd", "gnd", "2u", "0.45u")
    s.mos("M26", HVP, "shb", "sha", "vin", "vin", "0.3u", "1u", why="weak latch load")
    s.mos("M27", HVP, "sha", "shb", "vin", "vin", "0.3u", "1u")
    s.mos("M28", HVP, "runb", "sha", "vin", "vin", "2u", "0.45u", why="runb and run drive the core's clamps")
    s.mos("M29", HVN, "runb", "sha", "gnd", "gnd", "1u", "0.45u")
    s.mos("M30", HVP, "run", "runb", "vin", "vin", "2u", "0.45u")
    s.mos("M31", HVN, "run", "runb", "gnd", "gnd", "1u", "0.45u")

    # level-down of run to vlogic, full swing
    s.mos("M32", HVN, "rlb", "run", "gnd", "gnd", "1u", "0.45u", why="hv pull-downs from run and runb")
    s.mos("M33", HVN, "rl", "runb", "gnd", "gnd", "1u", "0.45u")
    s.mos("M34", LVP, "rlb", "rl", "vlogic", "vlogic", "0.3u", "0.5u", why="cross-coupled load on vlogic")
    s.mos("M35", LVP, "rl", "rlb", "vlogic", "vlogic", "0.3u", "0.5u")

    # buffer rl into runl
    s.mos("M36", LVP, "rld", "rl", "vlogic", "vlogic", "0.3u", "1u",
          why="long channels, a few ns more lag behind run. A longer lag on either edge lets x rise, see the design notes")
    s.mos("M37", LVN, "rld", "rl", "gnd", "gnd", "0.3u", "1u")
    s.mos("M38", LVP, "runl", "rld", "vlogic", "vlogic", "2u", "0.13u", why="drives the shunt cascode gate")
    s.mos("M39", LVN, "runl", "rld", "gnd", "gnd", "1u", "0.13u")

    s.wire("C2", "tap", "5f", why="wire loads")
    s.wire("C3", "out", "5f")
    s.wire("C4", "run", "20f")
    s.wire("C5", "runb", "20f")
    s.wire("C6", "runl", "20f")
    s.wire("C7", "on", "10f")
    s.write(path)


UNIT_LENGTH = 58


if __name__ == "__main__":
    root = sys.argv[1]
    c1_side = sys.argv[2] if len(sys.argv) > 2 else "100u"
    bias(root + "/xschem/jorldo_bias.sch")
    ea(root + "/xschem/jorldo_ea.sch", c1_side)
    trim_dac(root + "/xschem/jorldo_trim_dac.sch")
    vinok(root + "/xschem/jorldo_vinok.sch")

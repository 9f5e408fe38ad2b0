"""Write cells/dco_lo.sch, the four-stage DCO of weavelock_lo.

The cell repeats one unit per ring node many times over, so its schematic is generated: run
`make cells/dco_lo.sch` after an edit here and commit both files.
"""

import sys

STAGES = 4
FINE_UNIT = 8
BAND_PASS = 16
BAND_LOAD = 88

# main inverter, cross pair, tap
MAIN_N, MAIN_P = 144, 180
CROSS_N, CROSS_P = 88, 110
CROSS_LENGTH = "20n"
CROSS_MODEL = "slvt"
TAP_N, TAP_P = 8, 10


def true_node(stage):
    return f"ring{stage}"


def comp_node(stage):
    return f"ring{stage}b"


ALL_NODES = [node for stage in range(STAGES) for node in (true_node(stage), comp_node(stage))]
# stages 1 and 3: a load spread over them leaves the lag from stage 0 to stage 2 at exactly a quarter period
SIDE_NODES = [true_node(1), comp_node(1), true_node(3), comp_node(3)]


class Sheet:
    def __init__(self):
        self.lines = []
        self.row = 0
        self.column = 0
        self.devices = 0
        self.pins = 0

    def text(self, words, size=0.25, x=0, gap=30):
        self.lines.append(f"T {{{words}}} {x} {self.row} 0 0 {size} {size} {{}}")
        self.row += gap

    def group(self, title, note=None):
        if self.column:
            self.newline()
        self.row += 60
        self.text(title)
        if note:
            self.text(note, size=0.15, gap=70)

    def newline(self):
        self.row += 200
        self.column = 0

    def device(self, kind, model, length, fins, drain, gate, source, comment):
        """One FinFET; bulk goes to vdd for a PMOS and vss for an NMOS."""
        if self.column == 8:
            self.newline()
        self.devices += 1
        x, y = self.column * 300, self.row + 100
        body = "vdd" if kind == "pfet" else "vss"
        top, bottom = (source, drain) if kind == "pfet" else (drain, source)
        self.lines.append(f"C {{asap7/{kind}.sym}} {x} {y} 0 0 {{name=N{self.devices} model={model} "
                          f"l={length} nfin={fins}}}")
        for dx, dy, net in ((20, -30, top), (-20, 0, gate), (20, 30, bottom), (20, 0, body)):
            self.pins += 1
            self.lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 0 {{name=l{self.pins} lab={net}}}")
        self.lines.append(f"T {{{comment}}} {x + 50} {y + 40} 0 0 0.15 0.15 {{}}")
        self.column += 1

    def inverter(self, model, length, fins_p, fins_n, output, input_, comment_p, comment_n):
        self.device("pfet", f"pmos_{model}", length, fins_p, output, input_, "vdd", comment_p)
        self.device("nfet", f"nmos_{model}", length, fins_n, output, input_, "vss", comment_n)


def ports(sheet):
    names = ([("ipin", f"band{bit}") for bit in range(5, -1, -1)] + [("ipin", f"fine{bit}") for bit in range(9, -1, -1)]
             + [("ipin", "bb_up"), ("ipin", "m1"), ("ipin", "m0")]
             + [("opin", name) for name in ("out", "outb", "out_q", "out_qb")] + [("iopin", "vdd"), ("iopin", "vss")])
    for number, (kind, name) in enumerate(names, 1):
        sheet.lines.append(f"C {{{kind}.sym}} {(number - 1) * 100} {sheet.row} 0 0 {{name=p{number} lab={name}}}")
    sheet.row += 40


def ring(sheet):
    sheet.group("Ring: four stages, two phases each",
                "Stage 0 takes its inputs crossed from stage 3, so the differential loop inverts and oscillates "
                "with eight nodes 45 degrees apart.")
    for stage in range(STAGES):
        previous = (stage - 1) % STAGES
        inputs = (comp_node(previous), true_node(previous)) if stage == 0 else (true_node(previous), comp_node(previous))
        for node, source in zip((true_node(stage), comp_node(stage)), inputs):
            first = stage == 0 and node == true_node(0)
            sheet.inverter("lvt", "40n", MAIN_P, MAIN_N, node, source,
                           f"{MAIN_P} fins, 40n: P is weaker at 40n, so 1.25x the N" if first else "as stage 0",
                           f"{MAIN_N} fins, 40n: band 63 at slow above 4.2 GHz, 6 mW at 4.0 GHz" if first else "as stage 0")

    sheet.group("Cross pairs",
                "Each pair ties the two phases of a stage. It is large enough that the common-mode state, in which "
                "each phase is a latched four-inverter ring, has no DC solution at any corner.")
    for stage in range(STAGES):
        for node, other in ((true_node(stage), comp_node(stage)), (comp_node(stage), true_node(stage))):
            first = stage == 0 and node == true_node(0)
            sheet.inverter(CROSS_MODEL, CROSS_LENGTH, CROSS_P, CROSS_N, other, node,
                           f"{CROSS_P} fins" if first else "as stage 0",
                           f"{CROSS_N} fins, SLVT 20n: common-mode gain below 0.85, no latch" if first else "as stage 0")


def taps(sheet):
    sheet.group("Taps", "Every node carries one tap, so the eight nodes see the same load.")
    outputs = {comp_node(0): "out", true_node(0): "outb", comp_node(2): "out_q", true_node(2): "out_qb"}
    for node in ALL_NODES:
        output = outputs.get(node, f"spare_{node}")
        use = {"out": "into div_tspc2", "outb": "into clk_out's out_buffer", "out_qb": "into clk_out_q's out_buffer",
               "out_q": "port, dummy load"}.get(output, "dummy tap")
        sheet.inverter("lvt", "20n", TAP_P, TAP_N, output, node, f"{TAP_P} fins: {use}", f"{TAP_N} fins")


def band(sheet):
    sheet.group("Band bank: pass, load, keeper per unit; 0 turns the load on",
                f"The unit is {BAND_PASS} pass fins and {BAND_LOAD} load fins on one node. Bits 2 to 5 sit on "
                "all eight nodes. Bits 0 and 1 sit on stages 1 and 3 at twice the weight, which keeps the lag "
                "from stage 0 to stage 2 at a quarter period and saves 24 devices. An off pass device hides its load, "
                "so the load has 5.5 times the pass fins, which lowers band 0 without slowing band 63.")
    for bit in range(5, -1, -1):
        nodes = ALL_NODES if bit >= 2 else SIDE_NODES
        units = 2 ** bit * (1 if bit >= 2 else 2)
        for number, node in enumerate(nodes):
            load = f"load{bit}_{node}"
            first = number == 0
            sheet.device("pfet", "pmos_slvt", "20n", units * BAND_PASS, load, f"band{bit}_buffered", node,
                         f"{units} x {BAND_PASS} fins" + (": SLVT passes more of the swing" if bit == 5 and first else ""))
            sheet.device("nfet", "nmos_slvt", "40n", units * BAND_LOAD, "vss", load, "vss",
                         f"{units} x {BAND_LOAD} fins" + (", 40n: more gate cap per fin" if bit == 5 and first else ""))
            sheet.device("nfet", "nmos_lvt", "20n", 1, load, f"band{bit}_buffered", "vss",
                         "1 fin: holds the load low when off" if bit == 5 and first else "keeper")


def fine(sheet):
    sheet.group("Fine bank: driver and PMOS varactors per bit; 1 takes the load off",
                f"The LSB is {FINE_UNIT} varactor fins. Bits 6 to 9 are spread over all eight nodes. Bits 0 to 4 "
                "sit on both phases of stage 1 and bit 5 on both phases of stage 3, so the two stages carry 31 and 32 "
                f"LSB. A driver has one fin for every {FINE_UNIT} varactor fins, so the drive nodes ripple alike and "
                "the weights stay binary.")
    for bit in range(10):
        total = 2 ** bit * FINE_UNIT
        if bit >= 6:
            nodes = ALL_NODES
        elif bit == 5:
            nodes = [true_node(3), comp_node(3)]
        else:
            nodes = [true_node(1), comp_node(1)]
        drive = f"drive{bit}"
        gate = f"fine{bit}_buffered" if bit >= 8 else f"fine{bit}"
        fins = total // FINE_UNIT
        sheet.inverter("lvt", "20n", fins, fins, drive, gate, f"{fins} fins", f"{fins} fins")
        for node in nodes:
            sheet.device("pfet", "pmos_lvt", "20n", total // len(nodes), drive, node, drive,
                         f"{total // len(nodes)} fins" + (": LSB about 100 ppm at 3.0 GHz" if bit == 0 else ""))


def proportional(sheet):
    sheet.group("Proportional unit on stage 3, both phases; bb_up = 1 takes the load off",
                "NMOS varactors, as in dco, because their swing moves least over the corners.")
    sheet.inverter("lvt", "20n", 2, 2, "bb_n", "bb_up", "2 fins: light load on the BBPD flop", "2 fins")
    sheet.inverter("lvt", "20n", 5, 5, "drive_bb", "bb_n", "5 fins: holds the drive node quiet", "5 fins")
    for node in (true_node(3), comp_node(3)):
        sheet.device("nfet", "nmos_slvt", "40n", PROP_FINS, "drive_bb", node, "drive_bb",
                     f"{PROP_FINS} fins, 40n: {PROP_NOTE}")

    sheet.group("Proportional units chosen by m",
                "beta grows with frequency, so the unit above alone gives too small a swing at M = 2 and too "
                "large a one at M = 4. At M = 2 a second pair switches with bb_up, and at M = 4 a pair on the "
                f"opposite phase of bb_up takes some swing back. At M = 3 both stay off. {M_NOTE}")
    sheet.device("pfet", "pmos_lvt", "20n", 2, "m2_stack1", "m1", "vdd", "2 fins each, three in series")
    sheet.device("pfet", "pmos_lvt", "20n", 2, "m2_stack2", "m0", "m2_stack1", "series")
    sheet.device("pfet", "pmos_lvt", "20n", 2, "m2_select", "drive_bb", "m2_stack2", "series")
    sheet.device("nfet", "nmos_lvt", "20n", 1, "m2_select", "drive_bb", "vss", "1 fin: drives one inverter")
    sheet.device("nfet", "nmos_lvt", "20n", 1, "m2_select", "m1", "vss", "1 fin")
    sheet.device("nfet", "nmos_lvt", "20n", 1, "m2_select", "m0", "vss", "1 fin")
    sheet.inverter("lvt", "20n", 2, 2, "drive_m2", "m2_select", "2 fins", "2 fins: as the 5-fin driver, scaled to the unit")
    for node in (true_node(3), comp_node(3)):
        sheet.device("nfet", "nmos_slvt", "40n", M2_FINS, "drive_m2", node, "drive_m2",
                     f"{M2_FINS} fins: M = 2 swing near that of M = 3")
    sheet.device("pfet", "pmos_lvt", "20n", 2, "drive_m4", "drive_bb", "vdd", "2 fins")
    sheet.device("pfet", "pmos_lvt", "20n", 2, "drive_m4", "m1", "vdd", "2 fins")
    sheet.device("nfet", "nmos_lvt", "20n", 3, "drive_m4", "drive_bb", "m4_stack", "3 fins each, two in series")
    sheet.device("nfet", "nmos_lvt", "20n", 3, "m4_stack", "m1", "vss", "series")
    for node in (true_node(3), comp_node(3)):
        sheet.device("nfet", "nmos_slvt", M4_LENGTH, M4_FINS, "drive_m4", node, "drive_m4",
                     f"{M4_FINS} fins, {M4_LENGTH}: M = 4 swing near that of M = 3")


PROP_FINS = 12
PROP_NOTE = "swing 2.4 to 2.9 ps at 3.0 GHz over the corners"
M2_FINS = 5
M4_FINS = 3
M4_LENGTH = "40n"
M_NOTE = ("With its own m the swing is 2.2 to 2.8 ps at 2.0 GHz and 2.4 to 2.7 ps at 4.0 GHz over the "
          "three corners, against 1.7 and 3.4 ps at typical with this pair alone.")


def drivers(sheet):
    sheet.group("Code drivers",
                "Each code input sees only a small first inverter, because the logic drives it through an "
                "output cell of about 3 kohm. The band bits take two inverters because their pass gates need the "
                "code's own polarity. Fine bits 8 and 9 get a buffer so that their large drivers switch with the "
                "other bits.")
    for bit in range(5, -1, -1):
        first = bit == 5
        sheet.inverter("lvt", "20n", 6, 4, f"band{bit}_inverted", f"band{bit}",
                       "6 fins: about 5 ps into the second stage" if first else "as bit 5",
                       "4 fins: light load on the logic" if first else "as bit 5")
        sheet.inverter("lvt", "20n", 40, 32, f"band{bit}_buffered", f"band{bit}_inverted",
                       "40 fins: an off pass gate couples by its overlap only" if first else "as bit 5",
                       "32 fins: about 90 ohm" if first else "as bit 5")
    for bit, (second_p, second_n) in ((9, (32, 16)), (8, (16, 8))):
        sheet.inverter("lvt", "20n", 4, 2, f"fine{bit}_inverted", f"fine{bit}", "4 fins", "2 fins: light load on the logic")
        sheet.inverter("lvt", "20n", second_p, second_n, f"fine{bit}_buffered", f"fine{bit}_inverted",
                       f"{second_p} fins", f"{second_n} fins: about 15 ps into the driver")


def build():
    sheet = Sheet()
    sheet.lines += ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    sheet.text("Four-stage pseudo-differential ring DCO with quadrature taps", size=0.3)
    sheet.text("Generated by cells/dco_lo.py; edit the generator, not this file", size=0.15, gap=60)
    ports(sheet)
    ring(sheet)
    taps(sheet)
    band(sheet)
    fine(sheet)
    proportional(sheet)
    drivers(sheet)
    return "\n".join(sheet.lines) + "\n"


if __name__ == "__main__":
    sys.stdout.write(build())

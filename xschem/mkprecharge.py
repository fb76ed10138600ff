# types out the precharge leaf as an xschem schematic:
# python3 xschem/mkprecharge.py xschem
# each device pin gets a lab_pin at its exact coordinate, and each size its reason
import sys

PR = "sky130_fd_pr"


class Schematic:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0
        self.column = 0
        self.row = 0

    def pin(self, kind, net, index):
        self.lines.append(f"C {{{kind}.sym}} -200 {-400 + 30 * index} 0 0 {{name=p{index + 1} lab={net}}}")

    def label(self, x, y, net, flip):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def group(self, title):
        # each group starts a column of its own
        if self.row:
            self.column += 1
            self.row = 0
        self.lines.append(f"T {{{title}}} {300 * self.column} -460 0 0 0.3 0.3 {{}}")

    def place(self):
        x, y = 60 + 300 * self.column, -400 + 130 * self.row
        self.row += 1
        if self.row == 7:
            self.column += 1
            self.row = 0
        return x, y

    def mos(self, name, model, drain, gate, source, body, width, length, fingers=1, note=None):
        x, y = self.place()
        finger = width / fingers
        drains, sources = (fingers + 1) // 2, fingers // 2 + 1
        area, perimeter = finger * 0.29, 2 * (finger + 0.29)
        text = (f"C {{{PR}/{model}.sym}} {x} {y} 0 0 {{name={name}\nW={width:g}\nL={length:g}\nnf={fingers}\nmult=1\n"
                f"ad={area * drains:.4g}\npd={perimeter * drains:.4g}\nas={area * sources:.4g}\nps={perimeter * sources:.4g}\n"
                f"nrd=0 nrs=0\nsa=0 sb=0 sd=0\nmodel={model}\nspiceprefix=X")
        self.lines.append(text + (f'\ncomment="{note}"}}' if note else "}"))
        top, bottom = (source, drain) if model.startswith("pfet") else (drain, source)
        self.label(x + 20, y - 30, top, 1)
        self.label(x - 20, y, gate, 0)
        self.label(x + 20, y + 30, bottom, 1)
        self.label(x + 20, y, body, 1)

    def cap(self, name, top, bottom, side, note=None):
        x, y = self.place()
        text = f"C {{{PR}/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={side} L={side} MF=1 spiceprefix=X"
        self.lines.append(text + (f'\ncomment="{note}"}}' if note else "}"))
        self.label(x, y - 30, top, 0)
        self.label(x, y + 30, bottom, 0)

    def res(self, name, model, plus, minus, body, length, note=None):
        x, y = self.place()
        text = f"C {{{PR}/{model}.sym}} {x} {y} 0 0 {{name={name}\nL={length:g}\nmodel={model}\nspiceprefix=X\nmult=1"
        self.lines.append(text + (f'\ncomment="{note}"}}' if note else "}"))
        self.label(x, y - 30, plus, 0)
        self.label(x, y + 30, minus, 0)
        self.label(x - 20, y, body, 0)

    def write(self, path):
        with open(path, "w") as file:
            file.write("\n".join(self.lines) + "\n")


def precharge():
    s = Schematic()
    n, p, nl, pl = "nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"
    for index, (kind, net) in enumerate([("iopin", "vdd"), ("iopin", "vss"), ("ipin", "pre_en"), ("ipin", "en_ss"),
                                         ("ipin", "en_tt"), ("ipin", "en_ff"), ("ipin", "sel_tt"), ("ipin", "sel_ff"),
                                         ("iopin", "vref"), ("iopin", "stack_ss"), ("iopin", "stack_tt"),
                                         ("iopin", "stack_ff")]):
        s.pin(kind, net, index)

    s.group("enable")
    s.mos("M1", n, "en_b", "pre_en", "vss", "vss", 0.42, 0.5, note="long channel for leakage at ff 70 c")
    s.mos("M2", p, "en_b", "pre_en", "vdd", "vdd", 0.42, 0.5, note="long channel for leakage at ff 70 c")
    s.mos("M3", n, "en", "en_b", "vss", "vss", 0.42, 0.5)
    s.mos("M4", p, "en", "en_b", "vdd", "vdd", 0.42, 0.5)

    s.group("bias")
    s.mos("M5", p, "head", "hold", "vdd", "vdd", 4, 0.5, note="supply switch, wide enough for both level pairs")
    s.mos("M6", pl, "bias", "bias", "head", "vdd", 8, 4,
          note="lvt leaves m9 its drain voltage at ss, 1.0 v, 0 c, and 32 um2 matches the legs")
    s.mos("M7", pl, "ref", "bias", "head", "vdd", 8, 4)
    s.mos("M8", n, "ref", "ref", "vss", "vss", 5, 2, note="beta multiplier in weak inversion")
    s.mos("M9", n, "bias", "ref", "deg", "vss", 40, 2, 8, note="eight times m8 sets n kt/q ln 8 across r1")
    s.res("R1", "res_xhigh_po_0p35", "deg", "vss", "vss", 1000,
          note="one segment, about 6 mohm, for about 7 na a unit leg at ss, 1.0 v, 0 c")
    s.mos("M10", nl, "bias", "vss", "vss", "vss", 10, 0.5, note="zero-vgs floor, so no zero-current solution exists")
    s.cap("C1", "bias", "vss", 20, note="holds bias low while the supply rises or hold falls, which starts the loop")

    s.group("ff-sized level")
    s.mos("M11", pl, "gate_ff", "bias", "head", "vdd", 48, 4, 6, note="six units, so gate_ff charges in about 0.1 ms at ss, 1.0 v, 0 c")
    s.mos("M12", nl, "gate_ff", "gate_ff", "pair_ff", "vss", 2000, 0.5, 100,
          note="the ff-sized replica's lvt bin, 1000 um2 like m13 for a level sigma near 0.25 mv")
    s.mos("M13", n, "pair_ff", "gate_ff", "vss", "vss", 3960, 0.25, 198,
          note="l 0.25 steps with the ff-sized replica over corners at 0 c, w centres pair_ff on it")

    s.group("tt-sized level")
    s.mos("M14", pl, "gate_tt", "bias", "head", "vdd", 48, 4, 6, note="six units, as m11")
    s.mos("M15", nl, "gate_tt", "gate_tt", "pair_tt", "vss", 2000, 0.35, 100,
          note="l 0.35 over the svt at 0.26 steps with the tt-sized replica over corners at 0 c")
    s.mos("M16", n, "pair_tt", "gate_tt", "vss", "vss", 2240, 0.26, 112,
          note="w centres pair_tt on the tt-sized replica at 0 c")

    s.group("stack level")
    s.mos("M17", pl, "level", "bias", "head", "vdd", 16, 4, 2, note="two units")
    s.mos("M18", n, "level", "level", "vss", "vss", 820, 1, 41,
          note="puts level between the stack nodes at 1.0 and 1.8 v, ss, 0 c")

    s.group("level select")
    s.mos("M19", n, "sel_ff_b", "sel_ff", "vss", "vss", 0.42, 0.5)
    s.mos("M20", p, "sel_ff_b", "sel_ff", "vdd", "vdd", 0.42, 0.5)
    s.mos("M21", n, "use_ff", "sel_tt", "select_mid", "vss", 0.42, 0.5)
    s.mos("M22", n, "select_mid", "sel_ff_b", "vss", "vss", 0.42, 0.5)
    s.mos("M23", p, "use_ff", "sel_tt", "vdd", "vdd", 0.42, 0.5)
    s.mos("M24", p, "use_ff", "sel_ff_b", "vdd", "vdd", 0.42, 0.5)
    s.mos("M25", n, "use_tt", "use_ff", "vss", "vss", 0.42, 0.5)
    s.mos("M26", p, "use_tt", "use_ff", "vdd", "vdd", 0.42, 0.5)
    s.mos("M27", n, "pair_ff", "use_ff", "out", "vss", 0.42, 0.5, note="ff-sized level unless sel_tt is high alone")
    s.mos("M28", n, "pair_tt", "use_tt", "out", "vss", 0.42, 0.5)

    s.group("held while off")
    for index, net in enumerate(["bias", "ref", "gate_ff", "pair_ff", "gate_tt", "pair_tt", "level"]):
        s.mos(f"M{29 + index}", n, net, "hold", "vss", "vss", 0.42, 0.5,
              note="holding bias low also kicks the loop at enable" if net == "bias" else None)

    s.group("switches")
    s.mos("M36", n, "out", "close", "vref", "vss", 0.42, 1, note="minimum width cut-off switch, long for leakage into vref")
    for index, net in enumerate(["stack_ss", "stack_tt", "stack_ff"]):
        s.mos(f"M{37 + index}", n, "level", "close", net, "vss", 0.42, 0.5)

    s.group("switch delay")
    chain = ["close"] + [f"delay{index}" for index in range(1, 10)] + ["vdd"]
    for index in range(10):
        s.mos(f"M{40 + index}", pl, chain[index], "en_b", chain[index + 1], "vdd", 0.42, 20,
              note="ten in series into c2 hold close low until out has settled" if index == 0 else None)
    s.mos("M50", n, "close", "en_b", "sink", "vss", 0.42, 0.5)
    s.mos("M51", n, "sink", "ref", "vss", "vss", 20, 2, 4,
          note="four units, so close falls over about 30 us and the output switch takes little charge from vref")
    s.cap("C2", "close", "vss", 22, note="one plate, so the switches close about 0.1 ms after enable at ss, 1.0 v, 0 c")

    s.group("hold")
    s.mos("M52", n, "hold", "en", "vss", "vss", 0.42, 0.5)
    s.mos("M53", n, "hold", "close", "vss", "vss", 0.42, 0.5, note="out stays driven until the switches have opened")
    s.mos("M54", p, "hold", "close", "hold_mid", "vdd", 0.42, 2,
          note="weak, so hold rises only once close is well below the switch threshold")
    s.mos("M55", p, "hold_mid", "en", "vdd", "vdd", 0.42, 0.5)
    s.mos("M56", n, "close", "hold", "vss", "vss", 0.42, 0.5, note="m51 stops with the bias, so close is held here")

    s.group("stacks parked while off")
    for index, name in enumerate(["ss", "tt", "ff"]):
        s.mos(f"M{57 + 4 * index}", n, f"en_{name}_b", f"en_{name}", "vss", "vss", 0.42, 0.5)
        s.mos(f"M{58 + 4 * index}", p, f"en_{name}_b", f"en_{name}", "vdd", "vdd", 0.42, 0.5)
        s.mos(f"M{59 + 4 * index}", n, f"stack_{name}", f"en_{name}_b", f"park_{name}", "vss", 0.42, 0.5,
              note="a disabled replica's stack goes to vss once the switches are open" if index == 0 else None)
        s.mos(f"M{60 + 4 * index}", n, f"park_{name}", "hold", "vss", "vss", 0.42, 0.5)
    return s


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else "xschem"
    precharge().write(f"{folder}/precharge.sch")

# types out the sensor leaves osc_fast, osc_slow and osc_bias as xschem schematics:
# python3 xschem/mksch.py xschem
# each device pin gets a lab_pin at its exact coordinate
import sys
PR = "sky130_fd_pr"
class Sch:
    def __init__(s):
        s.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        s.n = 0; s.x = 0; s.y = 0; s.col = 0
    def pin(s, kind, name, x, y):
        s.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{len(s.lines)} lab={name}}}")
    def lab(s, x, y, net):
        s.n += 1
        s.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{s.n} sig_type=std_logic lab={net}}}")
    def place(s):
        x, y = 200 + 260 * (s.col % 8), 100 + 200 * (s.col // 8)
        s.col += 1
        return x, y
    def mos(s, name, model, d, g, src, b, w, l, note=None, mult=1, nf=1):
        x, y = s.place()
        # w is the total width; a finger's drain and source areas are shared by the next finger
        finger = w / nf
        drains, sources = (nf + 1) // 2, nf // 2 + 1
        a = round(finger * 0.29, 4); p = round(2 * (finger + 0.29), 4)
        s.lines.append(f"C {{{PR}/{model}.sym}} {x} {y} 0 0 {{name={name}\nW={w}\nL={l}\nnf={nf}\nmult={mult}\n"
                       f"ad={round(a * drains, 4)}\npd={round(p * drains, 4)}\nas={round(a * sources, 4)}\nps={round(p * sources, 4)}\n"
                       f"nrd=0\nnrs=0\nsa=0 sb=0 sd=0\nmodel={model}\nspiceprefix=X\n}}")
        if model.startswith("pfet"):
            s.lab(x + 20, y + 30, d); s.lab(x + 20, y - 30, src)
        else:
            s.lab(x + 20, y - 30, d); s.lab(x + 20, y + 30, src)
        s.lab(x - 20, y, g); s.lab(x + 20, y, b)
        if note: s.lines.append(f"T {{{note}}} {x - 60} {y + 40} 0 0 0.2 0.2 {{}}")
    def res(s, name, model, plus, minus, body, length, note=None):
        x, y = s.place()
        s.lines.append(f"C {{{PR}/{model}.sym}} {x} {y} 0 0 {{name={name}\nL={length}\nmodel={model}\nspiceprefix=X\nmult=1\n}}")
        s.lab(x, y - 30, plus); s.lab(x, y + 30, minus); s.lab(x - 20, y, body)
        if note: s.lines.append(f"T {{{note}}} {x - 60} {y + 40} 0 0 0.2 0.2 {{}}")
    def cap(s, name, plus, minus, w, l, note=None):
        x, y = s.place()
        s.lines.append(f"C {{{PR}/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={w} L={l} MF=1 spiceprefix=X}}")
        s.lab(x, y - 30, plus); s.lab(x, y + 30, minus)
        if note: s.lines.append(f"T {{{note}}} {x - 60} {y + 40} 0 0 0.2 0.2 {{}}")
    def buf(s, name, cell, a, xo, vdd, vss, note=None):
        x, y = s.place()
        s.lines.append(f"C {{sky130_stdcells/{cell}.sym}} {x} {y} 0 0 {{name={name} VGND={vss} VNB={vss} VPB={vdd} VPWR={vdd} prefix=sky130_fd_sc_hd__ }}")
        s.lab(x - 40, y, a); s.lab(x + 40, y, xo)
        if note: s.lines.append(f"T {{{note}}} {x - 60} {y + 40} 0 0 0.2 0.2 {{}}")
    def text(s, t, x, y):
        s.lines.append(f"T {{{t}}} {x} {y} 0 0 0.3 0.3 {{}}")
    def section(s, t):
        s.col += -s.col % 8
        s.text(t, 200, 40 + 200 * (s.col // 8))
    def write(s, path):
        open(path, "w").write("\n".join(s.lines) + "\n")

def sym(path, pins):
    # pins: list of (name, dir) ; inputs on the left, outputs right
    L = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
         'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}"]
    left = [p for p in pins if p[1] != "out"]; right = [p for p in pins if p[1] == "out"]
    h = 20 * max(len(left), len(right)) + 20
    L.append(f"B 4 -60 -20 60 {h - 20} {{}}")
    for i, (n, d) in enumerate(left):
        y = 20 * i
        L.append(f"B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={n} dir={d}}}")
        L.append(f"L 4 -80 {y} -60 {y} {{}}")
        L.append(f"T {{{n}}} -55 {y - 6} 0 0 0.2 0.2 {{}}")
    for i, (n, d) in enumerate(right):
        y = 20 * i
        L.append(f"B 5 77.5 {y - 2.5} 82.5 {y + 2.5} {{name={n} dir={d}}}")
        L.append(f"L 4 60 {y} 80 {y} {{}}")
        L.append(f"T {{{n}}} 55 {y - 6} 0 1 0.2 0.2 {{}}")
    L.append(f"T {{@symname}} -40 {h - 15} 0 0 0.25 0.25 {{}}")
    L.append(f"T {{@name}} -40 -38 0 0 0.25 0.25 {{}}")
    open(path, "w").write("\n".join(L) + "\n")

STAGES = 9
# starving fingers a stage: 45 lvt and 216 svt fingers a ring hold the count's
# mismatch inside its budget, and the svt excess keeps the count near 55 at tt
FINGERS = {"lvt": 5, "svt": 24}


def stage(s, index, inp, out, starve, fingers, length, load=True):
    d, src = f"d{index}", f"s{index}"
    first = index == 1
    s.mos(f"Mp{index}", "pfet_01v8", out, inp, "vdd", "vdd", 24, 0.2,
          "wide: unstarved rise under 3 ns at ss, 1.0 v, 0 c" if first else None, nf=2)
    s.mos(f"Mc{index}", "nfet_01v8_lvt", out, "vc", d, "vss", 2, 1,
          "cascode holds the starving drain" if first else None)
    s.mos(f"Ms{index}", starve, d, "vb", src, "vss", 20 * fingers, length,
          "replica_tt bins, 20 um fingers" if first else None, nf=fingers)
    s.mos(f"Mn{index}", "nfet_01v8", src, inp, "vss", "vss", 0.42, 0.15,
          "switch below, so its charge goes to vss" if first else None)
    s.mos(f"Mh{index}", "nfet_01v8", d, "en_b", "vss", "vss", 0.42, 0.15,
          "starving drain held while off" if first else None)
    if load:
        s.cap(f"C{index}", out, "vdd", 7, 7, "load to vdd, so the fall does not follow the supply" if first else None)


def ring(flavour):
    s = Sch()
    for i, (k, n) in enumerate([("iopin", "vdd"), ("iopin", "vss"), ("ipin", "vb"), ("ipin", "vc"),
                                ("ipin", "osc_en"), ("ipin", "en_b"), ("opin", "clk")]):
        s.pin(k, n, -200, -200 + 40 * i)
    starve, length = ("nfet_01v8_lvt", 0.5) if flavour == "lvt" else ("nfet_01v8", 0.285)
    fingers = FINGERS[flavour]

    s.section("starved stages: only the fall is starved, the rise is a strong pull-up")
    for i in range(1, STAGES + 1):
        stage(s, i, f"a{STAGES}" if i == 1 else f"a{i - 1}", f"a{i}", starve, fingers, length)

    s.section("off: a1 high and the even nodes low, so the ring starts with one edge")
    s.mos("Mo1", "pfet_01v8", "a1", "osc_en", "vdd", "vdd", 0.42, 0.15, "a1 high while off")
    for i in range(2, STAGES, 2):
        s.mos(f"Mo{i}", "nfet_01v8", f"a{i}", "en_b", "vss", "vss", 0.42, 0.15, "even nodes low while off" if i == 2 else None)

    s.section("tap: a stage without load, so t moves fast")
    stage(s, "t", f"a{STAGES}", "t", starve, fingers, length, load=False)
    s.mos("Mtx", "pfet_01v8", "t", "osc_en", "vdd", "vdd", 0.42, 0.15, "t high, clk low while off")
    s.mos("Msp1", "pfet_01v8", "pm", "t", "vdd", "vdd", 0.42, 1, "schmitt, L 1 limits crossbar")
    s.mos("Msp2", "pfet_01v8", "sh", "t", "pm", "vdd", 0.42, 1)
    s.mos("Msp3", "pfet_01v8", "vss", "sh", "pm", "vdd", 0.42, 1, "hysteresis feedback")
    s.mos("Msn1", "nfet_01v8", "nm", "t", "vss", "vss", 0.42, 1)
    s.mos("Msn2", "nfet_01v8", "sh", "t", "nm", "vss", 0.42, 1)
    s.mos("Msn3", "nfet_01v8", "vdd", "sh", "nm", "vss", 0.42, 1, "hysteresis feedback")
    s.buf("x1", "buf_2", "sh", "pre", "vdd", "vss", "kit buffer keeps the load on sh")
    s.section("clock driver: the two stages of a pair of buf_16 as multi-finger devices")
    s.mos("Md1p", "pfet_01v8_hvt", "mid", "pre", "vdd", "vdd", 12, 0.15, "1.5 ns into 20 clock pins at ss, 1.0 v, 0 c", nf=12)
    s.mos("Md1n", "nfet_01v8", "mid", "pre", "vss", "vss", 7.8, 0.15, nf=12)
    s.mos("Md2p", "pfet_01v8_hvt", "clk", "mid", "vdd", "vdd", 32, 0.15, nf=32)
    s.mos("Md2n", "nfet_01v8", "clk", "mid", "vss", "vss", 20.8, 0.15, nf=32)
    return s


def bias():
    s = Sch()
    for i, (k, n) in enumerate([("iopin", "vdd"), ("iopin", "vss"), ("ipin", "osc_en"),
                                ("opin", "vb"), ("opin", "vc"), ("opin", "en_b")]):
        s.pin(k, n, -200, -200 + 40 * i)

    s.section("enable inverter, always on: long channels for leakage at ff, 1.8 v, 70 c")
    s.mos("Mi1", "pfet_01v8", "en_b", "osc_en", "vdd", "vdd", 0.42, 1, "enable inverter")
    s.mos("Mi2", "nfet_01v8", "en_b", "osc_en", "im", "vss", 0.42, 1, "stacked pull-down")
    s.mos("Mi3", "nfet_01v8", "im", "osc_en", "vss", "vss", 0.42, 1)

    s.section("beta multiplier core, i = n ut ln4 / r, about 5 na")
    s.mos("M1", "nfet_01v8", "vbc", "vbc", "vss", "vss", 1, 20, "small core settles in microseconds")
    for i, tag in enumerate("abcd"):
        s.mos(f"M2{tag}", "nfet_01v8", "nb", "vbc", "ns", "vss", 1, 20, "4x m1 for ln4" if i == 0 else None)
    for i in range(1, 13):
        s.res(f"R{i}", "res_xhigh_po_0p35", "ns" if i == 1 else f"r{i - 1}", "vss" if i == 12 else f"r{i}", "vss", 100,
              "12 x 100 um, about 9 Mohm" if i == 1 else None)
    s.mos("Mcl", "nfet_01v8", "ns", "ns", "vss", "vss", 0.42, 1,
          "clamp: the kit's xhigh_po voltage term turns negative past 700 v, where the solver can settle")
    s.mos("Mp1", "pfet_01v8_lvt", "vbc", "nb", "vdd", "vdd", 2, 4, "lvt keeps headroom at ss, 1.0 V")
    s.mos("Mp2", "pfet_01v8_lvt", "nb", "nb", "vdd", "vdd", 2, 4)

    s.section("vb: two copies into the slow ring's own starving bins")
    for i, tag in enumerate("ab"):
        s.mos(f"Mp3{tag}", "pfet_01v8_lvt", "vb", "nb", "vdd", "vdd", 2, 4, "about 2 na a finger" if i == 0 else None)
    s.mos("Mo", "nfet_01v8", "vb", "vb", "vss", "vss", 100, 0.285, "5 fingers of the svt starving device", nf=5)

    s.section("vc: one copy into the cascode's own device over an svt finger")
    s.mos("Mp4", "pfet_01v8_lvt", "vc", "nb", "vdd", "vdd", 2, 4)
    s.mos("Mcd", "nfet_01v8_lvt", "vc", "vc", "vm", "vss", 6, 1, "three ring cascodes wide")
    s.mos("Mvd", "nfet_01v8", "vm", "vm", "vss", "vss", 40, 0.285, "two svt starving fingers", nf=2)

    s.section("off: every node held")
    s.mos("Moff1", "pfet_01v8", "nb", "osc_en", "vdd", "vdd", 0.42, 0.15, "mirror gate to vdd")
    s.mos("Moff2", "nfet_01v8", "vb", "en_b", "vss", "vss", 0.42, 0.15, "vb to vss")
    s.mos("Moff3", "nfet_01v8", "vbc", "en_b", "vss", "vss", 0.42, 0.15, "core gate to vss")
    s.mos("Moff4", "nfet_01v8", "vc", "en_b", "vss", "vss", 0.42, 0.15, "vc to vss, cascodes off")

    s.section("start-up latch: st is set while off and cleared once vb is near its level")
    s.mos("Mpre", "pfet_01v8", "st", "osc_en", "vdd", "vdd", 0.42, 0.15, "sets st while off")
    s.mos("Mip", "pfet_01v8", "stb", "st", "vdd", "vdd", 0.42, 1)
    s.mos("Min", "nfet_01v8", "stb", "st", "vss", "vss", 0.42, 1)
    s.mos("Mkc", "pfet_01v8_lvt", "kp", "nb", "vdd", "vdd", 1, 8, "keeper, 1/4 of the mirror current")
    s.mos("Mks", "pfet_01v8", "st", "stb", "kp", "vdd", 0.42, 0.5, "keeper off once cleared")
    s.mos("Mdet", "nfet_01v8", "st", "vb", "vss", "vss", 40, 0.285, "two diode fingers: clears st 40 mv below vb", nf=2)
    s.mos("Mh", "nfet_01v8", "st", "stb", "vss", "vss", 0.42, 8, "holds st low, weak so that mpre sets st when off")

    s.section("start pull on the mirror gate, limited by 16 long devices that are always on")
    s.mos("Msw", "nfet_01v8", "nb", "osc_en", "pa", "vss", 0.42, 0.5)
    s.mos("Mst", "nfet_01v8", "pa", "st", "pb", "vss", 0.42, 0.5)
    for i in range(1, 17):
        s.mos(f"Msl{i}", "nfet_01v8", "pb" if i == 1 else f"q{i - 1}", "vdd", "vss" if i == 16 else f"q{i}", "vss", 0.42, 8,
              "keeps every node of the stack tied" if i == 1 else None)
    return s

if __name__ == "__main__":
    out = sys.argv[1]
    ring("lvt").write(f"{out}/osc_fast.sch")
    ring("svt").write(f"{out}/osc_slow.sch")
    bias().write(f"{out}/osc_bias.sch")
    rp = [("vdd", "inout"), ("vss", "inout"), ("vb", "in"), ("vc", "in"), ("osc_en", "in"), ("en_b", "in"), ("clk", "out")]
    sym(f"{out}/osc_fast.sym", rp); sym(f"{out}/osc_slow.sym", rp)
    sym(f"{out}/osc_bias.sym", [("vdd", "inout"), ("vss", "inout"), ("osc_en", "in"), ("vb", "out"), ("vc", "out"), ("en_b", "out")])

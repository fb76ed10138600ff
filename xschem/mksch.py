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
    def pnp(s, name, model, c, b, e, note=None, m=1):
        x, y = s.place()
        s.lines.append(f"C {{{PR}/pnp_05v5.sym}} {x} {y} 0 0 {{name={name}\nmodel={model}\nm={m}\nspiceprefix=X\n}}")
        s.lab(x + 20, y + 30, c); s.lab(x - 20, y, b); s.lab(x + 20, y - 30, e)
        if note: s.lines.append(f"T {{{note}}} {x - 60} {y + 40} 0 0 0.2 0.2 {{}}")
    def buf(s, name, cell, a, xo, vdd, vss, note=None):
        x, y = s.place()
        s.lines.append(f"C {{sky130_stdcells/{cell}.sym}} {x} {y} 0 0 {{name={name} VGND={vss} VNB={vss} VPB={vdd} VPWR={vdd} prefix=sky130_fd_sc_hd__ }}")
        s.lab(x - 40, y, a); s.lab(x + 40, y, xo)
        if note: s.lines.append(f"T {{{note}}} {x - 60} {y + 40} 0 0 0.2 0.2 {{}}")
    def text(s, t, x, y):
        s.lines.append(f"T {{{t}}} {x} {y} 0 0 0.3 0.3 {{}}")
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

def ring(flavour):
    s = Sch()
    for i, (k, n) in enumerate([("iopin", "vdd"), ("iopin", "vss"), ("ipin", "vb"), ("ipin", "osc_en"), ("opin", "clk")]):
        s.pin(k, n, -200, -200 + 40 * i)
    starve = "nfet_01v8_lvt" if flavour == "lvt" else "nfet_01v8"
    # the slow ring's starving device is doubled: the count falls from about 270 to 90
    # at tt, so a search simulates a third of the ring cycles
    parallel = 2 if flavour == "svt" else 1
    s.text("starved stages", 200, 40)
    for i in range(1, 6):
        inp = "x" if i == 1 else f"r{i-1}"
        a = f"a{i}"
        s.mos(f"Mp{i}", "pfet_01v8", a, inp, "vdd", "vdd", 0.42, 0.5, "unstarved pull-up" if i == 1 else None)
        if i == 1:
            s.mos("Mpe", "pfet_01v8", a, "osc_en", "vdd", "vdd", 0.42, 0.5, "holds a1 high when off")
            s.mos("Mn1", "nfet_01v8", a, inp, "m1", "vss", 0.42, 0.5)
            s.mos("Mne", "nfet_01v8", "m1", "osc_en", "s1", "vss", 0.42, 0.5, "enable in pull-down")
        else:
            s.mos(f"Mn{i}", "nfet_01v8", a, inp, f"s{i}", "vss", 0.42, 0.5)
        s.mos(f"Ms{i}", starve, f"s{i}", "vb", "vss", "vss", 2.5, 20,
              ("starving, W L 50 um2 for matching" + (", two in parallel" if parallel > 1 else "")) if i == 1 else None,
              mult=parallel)
        s.mos(f"Mrp{i}", "pfet_01v8", f"r{i}", a, "vdd", "vdd", 0.42, 4,
              "long L limits crossbar" if i == 1 else None)
        s.mos(f"Mrn{i}", "nfet_01v8", f"r{i}", a, "vss", "vss", 0.42, 4)
    s.mos("Mxp", "pfet_01v8", "x", "r5", "vdd", "vdd", 0.42, 4, "odd inversion count")
    s.mos("Mxn", "nfet_01v8", "x", "r5", "vss", "vss", 0.42, 4)
    s.mos("Mxc", "pfet_01v8", "x", "osc_en", "vdd", "vdd", 0.42, 0.15, "clamps x high, clk low")
    s.mos("Msp1", "pfet_01v8", "pm", "x", "vdd", "vdd", 0.42, 1, "schmitt, L 1 limits crossbar")
    s.mos("Msp2", "pfet_01v8", "sh", "x", "pm", "vdd", 0.42, 1)
    s.mos("Msp3", "pfet_01v8", "vss", "sh", "pm", "vdd", 0.42, 1, "hysteresis feedback")
    s.mos("Msn1", "nfet_01v8", "nm", "x", "vss", "vss", 0.42, 1)
    s.mos("Msn2", "nfet_01v8", "sh", "x", "nm", "vss", 0.42, 1)
    s.mos("Msn3", "nfet_01v8", "vdd", "sh", "nm", "vss", 0.42, 1, "hysteresis feedback")
    s.buf("x1", "buf_2", "sh", "pre", "vdd", "vss", "kit buffer keeps the load on sh")
    s.text("clock driver: the two stages of a pair of buf_16 as multi-finger devices", 200, 1040)
    s.mos("Md1p", "pfet_01v8_hvt", "mid", "pre", "vdd", "vdd", 12, 0.15, "1.5 ns into 20 clock pins at ss, 1.0 v, 0 c", nf=12)
    s.mos("Md1n", "nfet_01v8", "mid", "pre", "vss", "vss", 7.8, 0.15, nf=12)
    s.mos("Md2p", "pfet_01v8_hvt", "clk", "mid", "vdd", "vdd", 32, 0.15, nf=32)
    s.mos("Md2n", "nfet_01v8", "clk", "mid", "vss", "vss", 20.8, 0.15, nf=32)
    return s

def bias():
    s = Sch()
    for i, (k, n) in enumerate([("iopin", "vdd"), ("iopin", "vss"), ("ipin", "osc_en"), ("opin", "vb")]):
        s.pin(k, n, -200, -200 + 40 * i)

    s.text("beta multiplier core, i = n ut ln4 / r, about 5 na", 200, 40)
    s.mos("Mi1", "pfet_01v8", "en_b", "osc_en", "vdd", "vdd", 0.42, 0.15, "enable inverter")
    s.mos("Mi2", "nfet_01v8", "en_b", "osc_en", "vss", "vss", 0.42, 0.15)
    s.mos("M1", "nfet_01v8", "vbc", "vbc", "vss", "vss", 1, 20, "small core settles in microseconds")
    for i, tag in enumerate("abcd"):
        s.mos(f"M2{tag}", "nfet_01v8", "nb", "vbc", "ns", "vss", 1, 20, "4x m1 for ln4" if i == 0 else None)
    for i in range(1, 13):
        s.res(f"R{i}", "res_xhigh_po_0p35", "ns" if i == 1 else f"r{i - 1}", "vss" if i == 12 else f"r{i}", "vss", 100,
              "12 x 100 um, about 9 Mohm" if i == 1 else None)
    s.mos("Mp1", "pfet_01v8_lvt", "vbc", "nb", "vdd", "vdd", 2, 4, "lvt keeps headroom at ss, 1.0 V")
    s.mos("Mp2", "pfet_01v8_lvt", "nb", "nb", "vdd", "vdd", 2, 4)

    s.text("output: three copies into four diodes of 10 / 20 um", 200, 640)
    for i, tag in enumerate("abc"):
        s.mos(f"Mp3{tag}", "pfet_01v8_lvt", "vb", "nb", "vdd", "vdd", 2, 4,
                 "3:4 matches vb of the single-diode bias" if i == 0 else None)
    for i, tag in enumerate("abcd"):
        s.mos(f"Mo{tag}", "nfet_01v8", "vb", "vb", "vss", "vss", 10, 20, "sets vb" if i == 0 else None)

    s.text("off: every node held", 200, 1040)
    s.mos("Moff1", "pfet_01v8", "nb", "osc_en", "vdd", "vdd", 0.42, 0.15, "mirror gate to vdd")
    s.mos("Moff2", "nfet_01v8", "vb", "en_b", "vss", "vss", 0.42, 0.15, "vb to vss")
    s.mos("Moff3", "nfet_01v8", "vbc", "en_b", "vss", "vss", 0.42, 0.15, "core gate to vss")

    s.text("start-up latch: st is set while off and cleared once vb is near its level", 200, 1240)
    s.mos("Mpre", "pfet_01v8", "st", "osc_en", "vdd", "vdd", 0.42, 0.15, "sets st while off")
    s.mos("Mip", "pfet_01v8", "stb", "st", "vdd", "vdd", 0.42, 1)
    s.mos("Min", "nfet_01v8", "stb", "st", "vss", "vss", 0.42, 1)
    s.mos("Mkc", "pfet_01v8_lvt", "kp", "nb", "vdd", "vdd", 1, 8, "keeper, 1/4 of the mirror current")
    s.mos("Mks", "pfet_01v8", "st", "stb", "kp", "vdd", 0.42, 0.5, "keeper off once cleared")
    s.mos("Mdet", "nfet_01v8", "st", "vb", "vss", "vss", 20, 5, "clears st below the momentary level of vb")
    s.mos("Mh", "nfet_01v8", "st", "stb", "vss", "vss", 0.42, 8, "holds st low, weak so that mpre sets st when off")

    s.text("start pull on the mirror gate, limited by 16 long devices that are always on", 200, 1640)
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
    rp = [("vdd", "inout"), ("vss", "inout"), ("vb", "in"), ("osc_en", "in"), ("clk", "out")]
    sym(f"{out}/osc_fast.sym", rp); sym(f"{out}/osc_slow.sym", rp)
    sym(f"{out}/osc_bias.sym", [("vdd", "inout"), ("vss", "inout"), ("osc_en", "in"), ("vb", "out")])

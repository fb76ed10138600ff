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
    def mos(s, name, model, d, g, src, b, w, l, note=None, mult=1):
        x, y = s.place()
        a = round(w * 0.29, 4); p = round(2 * (w + 0.29), 4)
        sym = "pfet_01v8" if model.startswith("pfet") else ("nfet_01v8_lvt" if model.endswith("lvt") else "nfet_01v8")
        s.lines.append(f"C {{{PR}/{sym}.sym}} {x} {y} 0 0 {{name={name}\nW={w}\nL={l}\nnf=1\nmult={mult}\n"
                       f"ad={a}\npd={p}\nas={a}\nps={p}\nnrd=0\nnrs=0\nsa=0 sb=0 sd=0\nmodel={model}\nspiceprefix=X\n}}")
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
              "starving, W L 50 um2 for matching" if i == 1 else None)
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
    s.buf("x1", "buf_2", "sh", "clk", "vdd", "vss", "kit edge for the logic")
    return s

def bias():
    s = Sch()
    for i, (k, n) in enumerate([("iopin", "vdd"), ("iopin", "vss"), ("ipin", "osc_en"), ("opin", "vb")]):
        s.pin(k, n, -200, -200 + 40 * i)
    s.text("subthreshold beta multiplier, i = n ut ln4 / r, about 5 na", 200, 40)
    s.mos("Mi1", "pfet_01v8", "en_b", "osc_en", "vdd", "vdd", 0.42, 0.15, "enable inverter")
    s.mos("Mi2", "nfet_01v8", "en_b", "osc_en", "vss", "vss", 0.42, 0.15)
    s.mos("M1", "nfet_01v8", "vb", "vb", "vss", "vss", 10, 20, "diode, four starving devices")
    for i, tag in enumerate("abcd"):
        s.mos(f"M2{tag}", "nfet_01v8", "nb", "vb", "ns", "vss", 10, 20, "4x m1 for ln4" if i == 0 else None)
    for i in range(1, 13):
        s.res(f"R{i}", "res_xhigh_po_0p35", "ns" if i == 1 else f"r{i - 1}", "vss" if i == 12 else f"r{i}", "vss", 100,
              "12 x 100 um, about 9 Mohm" if i == 1 else None)
    s.mos("Mp1", "pfet_01v8", "vb", "nb", "vdd", "vdd", 2, 4, "1:1 mirror")
    s.mos("Mp2", "pfet_01v8", "nb", "nb", "vdd", "vdd", 2, 4)
    s.mos("Moff1", "pfet_01v8", "nb", "osc_en", "vdd", "vdd", 0.42, 0.15, "off: mirror gate to vdd")
    s.mos("Moff2", "nfet_01v8", "vb", "en_b", "vss", "vss", 0.42, 0.15, "off: vb to vss")
    s.text("start-up: st is high until vb nears its level", 200, 1040)
    s.mos("Ms1", "pfet_01v8", "pd", "en_b", "vdd", "vdd", 0.42, 0.15, "detector supply, on with osc_en")
    s.mos("Ms2", "pfet_01v8", "pm", "vss", "pd", "vdd", 0.42, 20, "weak pull-up, two in series")
    s.mos("Ms3", "pfet_01v8", "st", "vss", "pm", "vdd", 0.42, 20)
    s.mos("Ms4", "nfet_01v8", "st", "vb", "vss", "vss", 40, 1, "80x m1's density, trips below vb")
    s.mos("Ms5", "nfet_01v8", "st", "en_b", "vss", "vss", 0.42, 0.15, "st low when off")
    s.mos("Ms6", "nfet_01v8", "nb", "st", "vss", "vss", 0.42, 4, "start-up pull on the mirror gate")
    return s

if __name__ == "__main__":
    out = sys.argv[1]
    ring("lvt").write(f"{out}/osc_fast.sch")
    ring("svt").write(f"{out}/osc_slow.sch")
    bias().write(f"{out}/osc_bias.sch")
    rp = [("vdd", "inout"), ("vss", "inout"), ("vb", "in"), ("osc_en", "in"), ("clk", "out")]
    sym(f"{out}/osc_fast.sym", rp); sym(f"{out}/osc_slow.sym", rp)
    sym(f"{out}/osc_bias.sym", [("vdd", "inout"), ("vss", "inout"), ("osc_en", "in"), ("vb", "out")])

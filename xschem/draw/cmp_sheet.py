#!/usr/bin/env python3
"""Sheet writer for the comparator and trim schematics: xschem text with a label on every device pin."""
import math, sys, os

OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HEAD = ("v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
        "T {Written by xschem/draw/cmp_cells.py (make schematics); change the sizes there} -400 -520 0 0 0.3 0.3 {}\n")

def fmt(x):
    s = f"{x:.4f}".rstrip("0").rstrip(".")
    return s if s else "0"

def mos_geom(w, nf):
    wf = w / nf
    ad = int((nf + 1) / 2) * wf * 0.29
    as_ = int((nf + 2) / 2) * wf * 0.29
    pd = 2 * int((nf + 1) / 2) * (wf + 0.29)
    ps = 2 * int((nf + 2) / 2) * (wf + 0.29)
    return ad, as_, pd, ps

class Sch:
    def __init__(self, name, ports):
        self.name, self.ports = name, ports   # ports: list of (name, dir)
        self.lines = []
        self.n = {}
        self.col = 0
        self.row = 0
        self.x0 = 0
        self.y0 = 0
        self.ncols = 6

    def uid(self, p):
        self.n[p] = self.n.get(p, 0) + 1
        return f"{p}{self.n[p]}"

    def group(self, title, ncols=6):
        """Start a new block of devices below the previous one."""
        if self.col or self.row:
            self.y0 += (self.row + 1) * 200 + 120
        self.col, self.row, self.ncols = 0, 0, ncols
        self.lines.append(f"T {{{title}}} {self.x0} {self.y0 - 90} 0 0 0.35 0.35 {{}}")

    def place(self):
        x = self.x0 + self.col * 300
        y = self.y0 + self.row * 200
        self.col += 1
        if self.col >= self.ncols:
            self.col, self.row = 0, self.row + 1
        return x, y

    def lab(self, x, y, net, right):
        self.lines.append(f"C {{lab_pin.sym}} {fmt(x)} {fmt(y)} 0 {1 if right else 0} {{name={self.uid('l')} sig_type=std_logic lab={net}}}")

    def note(self, x, y, text):
        if text:
            self.lines.append(f"T {{{text}}} {fmt(x + 40)} {fmt(y + 40)} 0 0 0.2 0.2 {{}}")

    def mos(self, kind, name, d, g, s, b, w, l, nf=1, note=""):
        x, y = self.place()
        ad, as_, pd, ps = mos_geom(w, nf)
        sym = f"sky130_fd_pr/{kind}.sym"
        nr = 0.29 / (w / nf)
        self.lines.append(
            f"C {{{sym}}} {x} {y} 0 0 {{name={name} L={fmt(l)} W={fmt(w)} nf={nf} mult=1 "
            f"ad={fmt(ad)} as={fmt(as_)} pd={fmt(pd)} ps={fmt(ps)} nrd={fmt(nr)} nrs={fmt(nr)} "
            f"sa=0 sb=0 sd=0 model={kind} spiceprefix=X}}")
        p = kind.startswith("p")
        self.lab(x + 20, y + (30 if p else -30), d, True)
        self.lab(x - 20, y, g, False)
        self.lab(x + 20, y + (-30 if p else 30), s, True)
        self.lab(x + 20, y, b, True)
        self.note(x, y, note)

    def res(self, name, p, m, b, w, l, note=""):
        x, y = self.place()
        self.lines.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name} W={fmt(w)} L={fmt(l)} model=res_high_po spiceprefix=X mult=1}}")
        self.lab(x, y - 30, p, True)
        self.lab(x, y + 30, m, True)
        self.lab(x - 20, y, b, False)
        self.note(x, y, note)

    def cap(self, name, top, bot, w, l, mf=1, note=""):
        x, y = self.place()
        self.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={fmt(w)} L={fmt(l)} MF={mf} spiceprefix=X}}")
        self.lab(x, y - 30, top, True)
        self.lab(x, y + 30, bot, True)
        self.note(x, y, note)

    def inst(self, cell, name, conns, pins, note=""):
        """A subcircuit symbol; pins: list of (pin, x, y) relative to its origin."""
        x, y = self.place()
        x += 200
        self.lines.append(f"C {{{cell}.sym}} {x} {y} 0 0 {{name={name}}}")
        for pin, px, py in pins:
            self.lab(x + px, y + py, conns[pin], px > 0)
        self.note(x + 160, y - 60, note)

    # gates, flattened into transistors
    def inv(self, a, y, wn, wp, vdd="VDDA", vss="VSSA", note_n="", note_p="", nlvt=False):
        self.mos("nfet_01v8", self.uid("MN"), y, a, vss, vss, wn, 0.15, note=note_n)
        self.mos("pfet_01v8", self.uid("MP"), y, a, vdd, vdd, wp, 0.15, note=note_p)

    def nand2(self, a, b, y, wn, wp, note=""):
        mid = y + "_STACK"
        self.mos("nfet_01v8", self.uid("MN"), y, a, mid, "VSSA", wn, 0.15, note=note)
        self.mos("nfet_01v8", self.uid("MN"), mid, b, "VSSA", "VSSA", wn, 0.15, note=note)
        self.mos("pfet_01v8", self.uid("MP"), y, a, "VDDA", "VDDA", wp, 0.15, note=note)
        self.mos("pfet_01v8", self.uid("MP"), y, b, "VDDA", "VDDA", wp, 0.15, note=note)

    def tgate(self, a, b, on, onb, wn, wp, note=""):
        """LVT transmission gate between a and b, on while on = 1 (onb its complement)."""
        self.mos("nfet_01v8_lvt", self.uid("MTN"), a, on, b, "VSSA", wn, 0.15, note=note)
        self.mos("pfet_01v8_lvt", self.uid("MTP"), a, onb, b, "VDDA", wp, 0.35, note=note)

    def write(self):
        body = []
        y = -400
        for i, (pname, d) in enumerate(self.ports):
            sym = {"in": "ipin", "out": "opin", "inout": "iopin"}[d]
            body.append(f"C {{{sym}.sym}} -400 {y + 30 * i} 0 0 {{name=p{i + 1} lab={pname}}}")
        text = HEAD + "\n".join(body + self.lines) + "\n"
        with open(os.path.join(OUT, self.name + ".sch"), "w") as f:
            f.write(text)
        write_sym(self.name, self.ports)

def sym_pins(ports):
    """Pin positions of a cell's symbol: inputs and supplies left, outputs right, in port order."""
    left = [p for p in ports if p[1] != "out"]
    right = [p for p in ports if p[1] == "out"]
    pos = {}
    for i, (n, d) in enumerate(left):
        pos[n] = (-150, -10 * (len(left) - 1) + 20 * i)
    for i, (n, d) in enumerate(right):
        pos[n] = (150, -10 * (len(right) - 1) + 20 * i)
    return pos

def write_sym(name, ports):
    pos = sym_pins(ports)
    h = max(abs(y) for _, y in pos.values()) + 20
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
           "V {}", "S {}", "E {}",
           f"L 4 -130 {-h} 130 {-h} {{}}", f"L 4 -130 {h} 130 {h} {{}}",
           f"L 4 -130 {-h} -130 {h} {{}}", f"L 4 130 {-h} 130 {h} {{}}",
           f"T {{@symname}} -40 {-h - 30} 0 0 0.3 0.3 {{}}",
           f"T {{@name}} 135 {-h - 20} 0 0 0.2 0.2 {{}}"]
    for n, d in ports:
        x, y = pos[n]
        out.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={n} dir={d}}}")
        if x < 0:
            out.append(f"L 4 -150 {y} -130 {y} {{}}")
            out.append(f"T {{{n}}} -125 {y - 4} 0 0 0.2 0.2 {{}}")
        else:
            out.append(f"L 4 130 {y} 150 {y} {{}}")
            out.append(f"T {{{n}}} 125 {y - 4} 0 1 0.2 0.2 {{}}")
    with open(os.path.join(OUT, name + ".sym"), "w") as f:
        f.write("\n".join(out) + "\n")

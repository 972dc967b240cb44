"""Sheet writer for the switch and DAC schematics: xschem text with a label on every device pin."""
import math

HEAD = ("v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
        "T {Written by xschem/draw/dac_cells.py (make schematics); change the sizes there} -400 -520 0 0 0.3 0.3 {}\n")
MOS_PINS = {"nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
            "pfet": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}}
CAP_PINS = {"c0": (0, -30), "c1": (0, 30)}

def num(x):
    s = f"{x:.4f}".rstrip("0").rstrip(".")
    return s if s else "0"

def mos_props(W, L, nf):
    wf = W / nf
    ad = int((nf + 1) / 2) * wf * 0.29
    As = int((nf + 2) / 2) * wf * 0.29
    pd = 2 * int((nf + 1) / 2) * (wf + 0.29)
    ps = 2 * int((nf + 2) / 2) * (wf + 0.29)
    nr = 0.29 / W
    return (f"L={num(L)} W={num(W)} nf={nf} mult=1 ad={num(ad)} as={num(As)} pd={num(pd)} ps={num(ps)} "
            f"nrd={num(nr)} nrs={num(nr)} sa=0 sb=0 sd=0")

class Cell:
    def __init__(self, name, ports, cols=6, dx=420, dy=220):
        self.name, self.ports = name, ports      # ports: [(name, dir)]  dir in ipin/opin/iopin
        self.items, self.cols, self.dx, self.dy = [], cols, dx, dy
        self.labels = 0
        self.groups = []

    def group(self, title, note=""):
        self.items.append(("group", title, note))

    def mos(self, name, model, d, g, s, b, W, L=0.15, nf=1, note=""):
        self.items.append(("mos", name, model, dict(D=d, G=g, S=s, B=b), (W, L, nf), note))

    def cap(self, name, top, bot, W=1.5, L=1.5, mf=1, note=""):
        self.items.append(("cap", name, dict(c0=top, c1=bot), (W, L, mf), note))

    def lab(self, x, y, net, right):
        self.labels += 1
        flip = 1 if right else 0
        return f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} sig_type=std_logic lab={net}}}\n"

    def sch(self):
        out = [HEAD]
        y0 = 0
        for i, (p, d) in enumerate(self.ports):
            out.append(f"C {{devices/{d}.sym}} 40 {-80 - 30*(len(self.ports) - i)} 0 0 {{name=p{i+1} lab={p}}}\n")
        col, row, ybase = 0, 0, 0
        for it in self.items:
            if it[0] == "group":
                if col:
                    row += 1
                col = 0
                y = ybase + row * self.dy
                out.append(f"T {{{it[1]}}} 200 {y - 20} 0 0 0.4 0.4 {{}}\n")
                if it[2]:
                    out.append(f"T {{{it[2]}}} 200 {y + 20} 0 0 0.25 0.25 {{}}\n")
                    ybase += 40
                ybase += 60
                continue
            x = 300 + col * self.dx
            y = ybase + row * self.dy + 60
            if it[0] == "mos":
                _, name, model, nets, (W, L, nf), note = it
                kind = "pfet" if model.startswith("pfet") else "nfet"
                out.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\n{mos_props(W, L, nf)}\nmodel={model}\nspiceprefix=X\n}}\n")
                for pin, (px, py) in MOS_PINS[kind].items():
                    out.append(self.lab(x + px, y + py, nets[pin], right=(pin != "G")))
            else:
                _, name, nets, (W, L, mf), note = it
                out.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={num(W)} L={num(L)} MF={mf} spiceprefix=X}}\n")
                for pin, (px, py) in CAP_PINS.items():
                    out.append(self.lab(x + px, y + py, nets[pin], right=False))
            if note:
                out.append(f"T {{{note}}} {x + 90} {y + 40} 0 0 0.2 0.2 {{}}\n")
            col += 1
            if col == self.cols:
                col, row = 0, row + 1
        return "".join(out)

    def sym(self):
        ins = [p for p in self.ports]
        n = len(ins)
        h = 20 * (n + 1)
        out = ["v {xschem version=3.4.5 file_version=1.2}\nG {}\n",
               'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}\nV {}\nS {}\nE {}\n',
               f"L 4 -80 -20 80 -20 {{}}\nL 4 80 -20 80 {h} {{}}\nL 4 80 {h} -80 {h} {{}}\nL 4 -80 {h} -80 -20 {{}}\n"]
        for i, (p, d) in enumerate(ins):
            y = 20 * i
            dirn = {"ipin": "in", "opin": "out", "iopin": "inout"}[d]
            if d == "opin":
                out.append(f"L 4 80 {y} 100 {y} {{}}\nB 5 97.5 {y-2.5} 102.5 {y+2.5} {{name={p} dir={dirn}}}\n")
                out.append(f"T {{{p}}} 75 {y-4} 0 1 0.2 0.2 {{}}\n")
            else:
                out.append(f"L 4 -100 {y} -80 {y} {{}}\nB 5 -102.5 {y-2.5} -97.5 {y+2.5} {{name={p} dir={dirn}}}\n")
                out.append(f"T {{{p}}} -75 {y-4} 0 0 0.2 0.2 {{}}\n")
        out.append(f"T {{@symname}} -40 {h+5} 0 0 0.3 0.3 {{}}\nT {{@name}} -40 -45 0 0 0.2 0.2 {{}}\n")
        return "".join(out)

    def write(self, folder):
        open(f"{folder}/{self.name}.sch", "w").write(self.sch())
        open(f"{folder}/{self.name}.sym", "w").write(self.sym())

"""Switch and DAC cells: sizes and the reason for each (writes bootsw_s, bootsw_t, cdac_c, cdac_f)."""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from dac_sheet import Cell

def inv(c, name, a, y, vdd, wp, wn, notes, bulk=None):
    c.mos(f"M{name}P", "pfet_01v8", y, a, vdd, bulk or vdd, wp, note=notes[0])
    c.mos(f"M{name}N", "nfet_01v8", y, a, "VSSA", "VSSA", wn, note=notes[1])

def nor(c, name, out, ins, wp, wn, notes):
    """ins ordered from the output up the PMOS stack"""
    nodes = [out] + [f"{name}_S{i}" for i in range(1, len(ins))] + ["VDDA"]
    for i, a in enumerate(ins):
        c.mos(f"M{name}P{i}", "pfet_01v8", nodes[i], a, nodes[i + 1], "VDDA", wp, note=notes[0])
    for i, a in enumerate(ins):
        c.mos(f"M{name}N{i}", "nfet_01v8", out, a, "VSSA", "VSSA", wn, note=notes[1])

def nand(c, name, out, ins, wp, wn, notes):
    """ins ordered from the output down the NMOS stack"""
    for i, a in enumerate(ins):
        c.mos(f"M{name}P{i}", "pfet_01v8", out, a, "VDDA", "VDDA", wp, note=notes[0])
    nodes = [out] + [f"{name}_S{i}" for i in range(1, len(ins))] + ["VSSA"]
    for i, a in enumerate(ins):
        c.mos(f"M{name}N{i}", "nfet_01v8", nodes[i], a, nodes[i + 1], "VSSA", wn, note=notes[1])

MIN = ("logic, minimum", "logic, minimum")

def bootsw(name, vin, vout, ctl, p):
    c = Cell(name, [(vin, "iopin"), (vout, "iopin"), (ctl, "ipin"), ("VDDA", "iopin"), ("VSSA", "iopin")], cols=4)
    c.group("control: ON and OFF never overlap",
            "OFF waits for ON to fall and ON for OFF. MCB holds the bottom plate three gates into ON, while MPT charges the gate;\n"
            "a floating bottom plate would be pulled below ground by the charge that the boot capacitor gives the gate.")
    inv(c, "I1", ctl, "CTLB", "VDDA", 1, 0.5, ("input inverter", "input inverter"))
    inv(c, "I2", "CTLB", "CTLI", "VDDA", 1, 0.5, MIN)
    nor(c, "NON", "ON", ["CTLB", "OFF"], p["non"][0], p["non"][1], ("ON after OFF fell", "ON after OFF fell"))
    nor(c, "NOFF", "OFF", ["CTLI", "ON"], p["noff"][0], p["noff"][1], ("OFF after ON fell", p["noffnote"]))
    inv(c, "I3", "ON", "OND1", "VDDA", 1, 0.5, MIN)
    inv(c, "I4", "OND1", "OND2", "VDDA", 1, 0.5, MIN)
    inv(c, "I5", "OND2", "ONB", "VDDA", 2, 1, ("MCB lets go three gates after ON rises", "MCB lets go three gates after ON rises"))
    c.group("switch")
    c.mos("MSW", "nfet_01v8", vout, "GATE", vin, "VSSA", p["sw"][0], nf=p["sw"][1], note=p["swnote"])
    c.group("boot capacitor")
    c.cap("CB", "TOP", "BOT", W=p["cb"], L=p["cb"], note=p["cbnote"])
    c.mos("MCT", "pfet_01v8", "TOP", "GATE", "VDDA", "TOP", p["ct"], note="recharges CB while off, well on TOP")
    c.mos("MCB", "nfet_01v8", "BOT", "ONB", "VSSA", "VSSA", p["cb_n"], note="bottom plate to VSSA while off")
    c.group("gate drive")
    c.mos("MPT", "pfet_01v8", "GATE", "PG", "TOP", "TOP", p["pt"], note=p["ptnote"])
    c.mos("MBI", "nfet_01v8", "BOT", "GATE", vin, "VSSA", p["bi"], note="bottom plate to the input")
    c.mos("MBS", "nfet_01v8", "BOT", "ON", vin, "VSSA", p["bs"], note="keeps BOT from going below ground while GATE rises")
    c.mos("MK1", "nfet_01v8", "PG", "ON", "BOT", "VSSA", 1, note="starts MPT")
    c.mos("MK2", "nfet_01v8", "PG", "GATE", "BOT", "VSSA", 0.5, note="holds Vsg(MPT) at VDDA")
    c.mos("MPU", "pfet_01v8", "PG", "ON", "VDDA", "VDDA", 2, note="MPT off while off, holds PG against TOP")
    c.group("gate pull-down")
    c.mos("MG1", "nfet_01v8", "GATE", "VDDA", "GMID", "VSSA", p["gd"], note="cascode: MG2 never sees more than VDDA")
    c.mos("MG2", "nfet_01v8", "GMID", "OFF", "VSSA", "VSSA", p["gd"], note=p["gdnote"])
    return c

S = dict(non=(2, 0.5), noff=(4, 1), noffnote="drives the 4 um pull-down",
         sw=(30, 6), swnote="30/0.15 in 6 fingers: Ron 55 ohm at ss_hot (60 max)",
         cb=15, cbnote="460 fF: 10x the 45 fF gate", ct=1, cb_n=4, pt=4, ptnote="charges the 50 fF gate",
         bi=2, bs=1, gd=4, gdnote="sampling edge")
T = dict(non=(2, 0.5), noff=(2, 0.5), noffnote="drives the 1.5 um pull-down",
         sw=(9, 1), swnote="9/0.15, one finger: low Cds, Ron 170 ohm at ss_hot (200 max)",
         cb=12, cbnote="300 fF: gate follows X within 10 percent", ct=0.5, cb_n=1.5, pt=1.5, ptnote="gate load 15 fF",
         bi=1, bs=0.5, gd=1.5, gdnote="off 2.2 ns before the first fine firing")

def cdac(name, top, halves, unit_bit, extra, drv, bufw, drvnote, trimnote):
    """halves: per bit 3..0 the (A, B) unit counts; unit_bit: bit 0 is one monotonic unit a side"""
    P, N = top + "P", top + "N"
    ports = [(P, "iopin"), (N, "iopin"), ("DP", "ipin"), ("DN", "ipin"), ("CLK", "ipin")]
    ports += [(f"SEL{k}", "ipin") for k in (3, 2, 1, 0)] + [("RST", "ipin")]
    ports += [(f"BH{k}", "opin") for k in (3, 2, 1, 0)] + [(f"BL{k}", "opin") for k in (3, 2, 1, 0)]
    ports += [("VREF", "iopin"), ("VDDA", "iopin"), ("VSSA", "iopin")]
    c = Cell(name, ports, cols=4)
    c.group("input inverters")
    inv(c, "ICK", "CLK", "CLKB", "VDDA", 2, 1, ("drives 8 set gates", "drives 8 set gates"))
    inv(c, "IRS", "RST", "RSTB", "VDDA", 3, 1.5, ("drives 8 latch gates", "drives 8 latch gates"))
    inv(c, "IDP", "DP", "DPB", "VDDA", 1.5, 0.75, ("light load on the comparator", "light load on the comparator"))
    inv(c, "IDP2", "DPB", "DPI", "VDDA", 3, 1.5, ("drives 4 set gates", "drives 4 set gates"))
    inv(c, "IDN", "DN", "DNB", "VDDA", 1.5, 0.75, ("light load on the comparator", "light load on the comparator"))
    inv(c, "IDN2", "DNB", "DNI", "VDDA", 3, 1.5, ("drives 4 set gates", "drives 4 set gates"))
    for k in (3, 2, 1, 0):
        c.group(f"bit {k}, weight {1 << k}", "" if k != 3 else
                "CLKB is in every set stack. It falls one gate after CLK rises, before a select can change,\n"
                "so a decision still held at the comparator output never sets the next bit.")
        inv(c, f"IS{k}", f"SEL{k}", f"SELB{k}", "VDDA", 1, 0.5, ("input inverter", "input inverter"))
        inv(c, f"IS{k}B", f"SELB{k}", f"SELI{k}", "VDDA", 1, 0.5, MIN)
        # CLKB sits in the stack: it falls one gate after CLK rises, before any select can change
        nand(c, f"SH{k}", f"SHB{k}", ["DPI", "CLKB", f"SELI{k}"], 1.5, 2.5, ("set high", "set high: DP and SEL and CLK low"))
        nand(c, f"SL{k}", f"SLB{k}", ["DNI", "CLKB", f"SELI{k}"], 1.5, 2.5, ("set low", "set low: DN and SEL and CLK low"))
        nand(c, f"LH{k}", f"QH{k}", [f"SHB{k}", f"QHB{k}"], 2, 2, ("set-only latch", "set-only latch"))
        nand(c, f"LHR{k}", f"QHB{k}", ["RSTB", f"QH{k}"], 2, 2, ("RST clears", "RST clears"))
        nand(c, f"LL{k}", f"QL{k}", [f"SLB{k}", f"QLB{k}"], 2, 2, ("set-only latch", "set-only latch"))
        nand(c, f"LLR{k}", f"QLB{k}", ["RSTB", f"QL{k}"], 2, 2, ("RST clears", "RST clears"))
        bp, bn = bufw[k]
        bnote = (f"drives the weight-{1 << k} drivers", f"drives the weight-{1 << k} drivers")
        inv(c, f"BH{k}", f"QHB{k}", f"BH{k}", "VDDA", bp, bn, bnote)
        inv(c, f"BL{k}", f"QLB{k}", f"BL{k}", "VDDA", bp, bn, bnote)
        wp, wn, nfp = drv[k][:3]
        wu = drv[k][3] if len(drv[k]) > 3 else 0
        a, b = halves[k]
        if unit_bit and k == 0:
            inv(c, f"DP{k}", f"BH{k}", f"P{k}", "VREF", wp, wn, ("P unit on VREF, down on 1", "one unit: small driver"), bulk="VREF")
            inv(c, f"DN{k}", f"BL{k}", f"N{k}", "VREF", wp, wn, ("N unit on VREF, down on 0", "one unit: small driver"), bulk="VREF")
            c.cap(f"CP{k}", P, f"P{k}", mf=a, note="1U: monotonic weight 1")
            c.cap(f"CN{k}", N, f"N{k}", mf=a, note="1U: monotonic weight 1")
            continue
        inv(c, f"BHB{k}", f"QH{k}", f"BHB{k}", "VDDA", bp, bn, bnote)
        inv(c, f"BLB{k}", f"QL{k}", f"BLB{k}", "VDDA", bp, bn, bnote)
        for half, inp, inb, what in (("PA", f"BH{k}", f"BHB{k}", "P half A: VREF, VSSA on 1"),
                                     ("PB", f"BLB{k}", f"BL{k}", "P half B: VSSA, VREF on 0"),
                                     ("NA", f"BL{k}", f"BLB{k}", "N half A: VREF, VSSA on 0"),
                                     ("NB", f"BHB{k}", f"BH{k}", "N half B: VSSA, VREF on 1")):
            c.mos(f"MD{half}{k}P", "pfet_01v8", f"{half}{k}", inp, "VREF", "VREF", wp, nf=nfp, note=f"{what}; {drvnote[k]}")
            c.mos(f"MD{half}{k}N", "nfet_01v8", f"{half}{k}", inp, "VSSA", "VSSA", wn, note="pull-down, Vgs = VDDA")
            if wu:
                c.mos(f"MD{half}{k}U", "nfet_01v8", "VREF", inb, f"{half}{k}", "VSSA", wu,
                      note="pull-up to VDDA-Vt, the PMOS finishes")
        c.cap(f"CPA{k}", P, f"PA{k}", mf=a, note=f"{a}U")
        c.cap(f"CPB{k}", P, f"PB{k}", mf=b, note=f"{b}U")
        c.cap(f"CNA{k}", N, f"NA{k}", mf=a, note=f"{a}U")
        c.cap(f"CNB{k}", N, f"NB{k}", mf=b, note=f"{b}U")
    c.group("top-plate trim to VSSA", trimnote)
    for label, count, note in extra:
        c.cap(f"C{label}P", P, "VSSA", mf=count, note=note)
        c.cap(f"C{label}N", N, "VSSA", mf=count, note=note)
    return c

# Coarse: C_uc = 24U in halves of 12U. The dummy makes C_X,tot = 576U with Cp_X = 9U at tt
# (S1 off 16 fF, S2, cmp_c gate 10 fF, wire 15 fF); the fine hold makes C_Y,tot = 192U with Cp_Y = 4U.
COARSE = dict(halves={3: (96, 96), 2: (48, 48), 1: (24, 24), 0: (12, 12)},
              drv={3: (24, 4, 4, 6), 2: (12, 2, 2, 3), 1: (6, 1, 1, 1.5), 0: (3, 0.5, 1, 0.75)},
              bufw={3: (6, 3), 2: (3, 1.5), 1: (1.5, 0.75), 0: (1, 0.5)},
              note={3: "96U: within 0.1 mV 2.5 ns after the decision at ss_cold", 2: "48U, half the weight-8 driver",
                    1: "24U, scaled", 0: "12U, scaled"},
              dummy=15)
FINE = dict(halves={3: (4, 4), 2: (2, 2), 1: (1, 1), 0: (1, 1)},
            drv={3: (1.5, 0.5, 1), 2: (1, 0.5, 1), 1: (1, 0.5, 1), 0: (1, 0.5, 1)},
            bufw={3: (1, 0.5), 2: (1, 0.5), 1: (1, 0.5), 0: (1, 0.5)},
            note={3: "4U: within 0.02 mV 2.5 ns after the decision", 2: "2U, minimum", 1: "1U, minimum", 0: ""},
            hold=173)

def build_cdacs(out):
    cdac("cdac_c", "X", COARSE["halves"], False,
         [("D", COARSE["dummy"], f"{COARSE['dummy']}U dummy: 24U less Cp_X (9U at tt), ratio and gain centred over corners")],
         COARSE["drv"], COARSE["bufw"], COARSE["note"],
         "C_X,tot = 576U counts the off sampling switch (16 fF), the transfer switch, the comparator gate (10 fF)\n"
         "and 15 fF of wire on each top plate. Each unit of dummy moves the coarse step by 0.17 percent.").write(out)
    cdac("cdac_f", "Y", FINE["halves"], True,
         [("H", FINE["hold"], f"{FINE['hold']}U hold: 192U less 15U of bits less Cp_Y (4U at tt)")],
         FINE["drv"], FINE["bufw"], FINE["note"],
         "C_Y,tot = 192U counts the off transfer switch (7 fF), the fine comparator gate (10 fF) and 8 fF of wire.\n"
         "Each unit of hold moves the fine step by 0.52 percent and the coarse step by 0.17 percent.").write(out)

if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    bootsw("bootsw_s", "VIN", "VOUT", "SAMPLE", S).write(out)
    bootsw("bootsw_t", "X", "Y", "XFER", T).write(out)
    build_cdacs(out)

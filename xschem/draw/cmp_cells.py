#!/usr/bin/env python3
"""Comparator and trim cells: sizes and the reason for each (writes cmp_c, cmp_f, trim_dac, fcmp)."""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cmp_sheet import Sch, sym_pins, OUT

P = dict(
    c_pair=(12, 0.2, 3), c_tail=(12, 3),
    f_pair=(16, 0.4, 4), f_aux=(4, 0.4, 1), f_tail=(16, 4), f_auxtail=4,
    latn=1.5, latp=1.5, pre=1.0,
)

def comparator(s, pair_model, pair, tail, pair_note, aux=None, cal=False):
    s.group("Clock gate: CK = CLKbar AND EN")
    s.inv("CLK", "CLKB", 1, 2, note_n="CLK input", note_p="CLK input")
    s.inv("EN", "ENB", 0.5, 1, note_n="EN input", note_p="EN input")
    s.inv("ENB", "ENBUF", 0.5, 1, note_n="min", note_p="min")
    s.nand2("CLKB", "ENBUF", "CKB", 2, 2, note="fast CK edge")
    s.inv("CKB", "CK", 4, 8, note_n="drives tail + 4 precharge", note_p="drives tail + 4 precharge")
    if cal:
        s.inv("CAL", "CALB", 0.5, 1, note_n="CAL input", note_p="CAL input")
        s.inv("CALB", "CALON", 0.5, 1, note_n="min", note_p="min")

    s.group("StrongARM")
    w, l, nf = pair
    s.mos("nfet_01v8", "MTAIL", "TAIL", "CK", "VSSA", "VSSA", tail[0], 0.15, tail[1], note="tail, 1x pair W")
    s.mos(pair_model, "MINP", "INTP", "INP", "TAIL", "VSSA", w, l, nf, note=pair_note)
    s.mos(pair_model, "MINN", "INTN", "INN", "TAIL", "VSSA", w, l, nf, note=pair_note)
    if aux:
        wa, la, nfa = aux
        s.mos("nfet_01v8", "MTAILA", "TAILA", "CK", "VSSA", "VSSA", P["f_auxtail"], 0.15, note="own aux tail: linear trim")
        s.mos(pair_model, "MAUXP", "INTP", "AUXP", "TAILA", "VSSA", wa, la, nfa, note="aux = pair W/4")
        s.mos(pair_model, "MAUXN", "INTN", "AUXN", "TAILA", "VSSA", wa, la, nfa, note="aux = pair W/4")
    s.mos("nfet_01v8", "MLATN", "LATN", "LATP", "INTP", "VSSA", P["latn"], 0.15, note="latch N, small C")
    s.mos("nfet_01v8", "MLATP", "LATP", "LATN", "INTN", "VSSA", P["latn"], 0.15, note="latch N, small C")
    s.mos("pfet_01v8", "MPLATN", "LATN", "LATP", "VDDA", "VDDA", P["latp"], 0.15, note="latch P")
    s.mos("pfet_01v8", "MPLATP", "LATP", "LATN", "VDDA", "VDDA", P["latp"], 0.15, note="latch P")
    for node in ("INTP", "INTN", "LATN", "LATP"):
        s.mos("pfet_01v8", "MPRE" + node, node, "CK", "VDDA", "VDDA", P["pre"], 0.15, note="precharge")
    if cal:
        s.tgate("INP", "INN", "CALON", "CALB", 2, 8, note="CAL short, LVT, <= 4 kohm")

    s.group("Outputs: both low in reset, skewed for the rising edge")
    s.inv("LATN", "ON1", 0.42, 2, note_n="light load on LATN", note_p="trips early")
    s.inv("LATP", "OP1", 0.42, 2, note_n="light load on LATP", note_p="trips early")
    s.inv("ON1", "ON2", 2, 1, note_n="fast fall", note_p="reset only")
    s.inv("OP1", "OP2", 2, 1, note_n="fast fall", note_p="reset only")
    s.inv("ON2", "OUTP", 2, 8, note_n="reset only", note_p="100 fF latch load")
    s.inv("OP2", "OUTN", 2, 8, note_n="reset only", note_p="100 fF latch load")

    s.group("Decision latch (NAND SR), fed from the buffers so the StrongARM load is state-free")
    s.inv("ON1", "SETN", 0.42, 0.42, note_n="min", note_p="min")
    s.inv("OP1", "RSTN", 0.42, 0.42, note_n="min", note_p="min")
    s.nand2("SETN", "QB", "Q", 0.5, 0.5, note="min")
    s.nand2("RSTN", "Q", "QB", 0.5, 0.5, note="min")
    s.inv("QB", "DEC", 0.5, 1, note_n="DEC driver", note_p="DEC driver")
    s.inv("Q", "QDUMMY", 0.5, 1, note_n="balances QB load", note_p="balances QB load")

CMP_C = [("INP", "in"), ("INN", "in"), ("CLK", "in"), ("EN", "in"), ("OUTP", "out"), ("OUTN", "out"),
         ("DEC", "out"), ("VDDA", "inout"), ("VSSA", "inout")]
CMP_F = [("INP", "in"), ("INN", "in"), ("AUXP", "in"), ("AUXN", "in"), ("CLK", "in"), ("EN", "in"), ("CAL", "in"),
         ("OUTP", "out"), ("OUTN", "out"), ("DEC", "out"), ("VDDA", "inout"), ("VSSA", "inout")]
TRIM = [("VTRIM", "inout"), ("T4", "in"), ("T3", "in"), ("T2", "in"), ("T1", "in"), ("T0", "in"), ("CAL", "in"),
        ("AUXP", "out"), ("AUXN", "out"), ("VDDA", "inout"), ("VSSA", "inout")]
FCMP = [("INP", "in"), ("INN", "in"), ("CLK", "in"), ("EN", "in"), ("CAL", "in"), ("T4", "in"), ("T3", "in"),
        ("T2", "in"), ("T1", "in"), ("T0", "in"), ("OUTP", "out"), ("OUTN", "out"), ("DEC", "out"),
        ("VTRIM", "inout"), ("VDDA", "inout"), ("VSSA", "inout")]

def cmp_c():
    s = Sch("cmp_c", CMP_C)
    comparator(s, "nfet_01v8", P["c_pair"], P["c_tail"], "pair: sigma(Vos) 4 mV, 0.9 ns at ss_cold")
    s.write()

def cmp_f():
    s = Sch("cmp_f", CMP_F)
    comparator(s, "nfet_01v8_lvt", P["f_pair"], P["f_tail"], "pair: offset, noise; LVT for Vov at 1.62 V", aux=P["f_aux"], cal=True)
    s.write()

STR = dict(half=(5.73, 1.07), bot=(0.69, 19.46, 3), top=(0.69, 4.55, 1), tg=(2, 8), cap=7.0)

def trim_dac():
    s = Sch("trim_dac", TRIM)
    s.group("Controls", 4)
    for bit in "43210":
        s.inv("T" + bit, "T%sB" % bit, 2, 4, note_n="input, 16 T-gates", note_p="input, 16 T-gates")
        s.inv("T%sB" % bit, "T%sON" % bit, 2, 4, note_n="16 T-gates", note_p="16 T-gates")
    s.inv("CAL", "CALB", 0.5, 1, note_n="CAL input", note_p="CAL input")
    s.inv("CALB", "CALON", 0.5, 1, note_n="min", note_p="min")

    s.group("String: 30 uA, tap 16 = 1.0 V, pitch 8 mV (two half units per pitch)", 8)
    w, l, n = STR["bot"]
    nodes = ["VSSA"] + ["BOT%d" % i for i in range(1, n)] + ["TAP0"]
    for i in range(n):
        s.res("RBOT%d" % i, nodes[i + 1], nodes[i], "VSSA", w, l, note="sets tap 0 = 0.872 V")
    hw, hl = STR["half"]
    for k in range(31):
        mid = "TAP16H" if k == 16 else "MID%d" % k
        s.res("RU%dA" % k, mid, "TAP%d" % k, "VSSA", hw, hl, note="half pitch, 133 ohm")
        s.res("RU%dB" % k, "TAP%d" % (k + 1), mid, "VSSA", hw, hl, note="half pitch, 133 ohm")
    w, l, n = STR["top"]
    s.res("RTOP", "VTRIM", "TAP31", "VSSA", w, l, note="sets tap 31 = 1.120 V")
    for node in STR.get("decap", []):
        s.cap("CDEC" + node, node, "VSSA", STR["decap_w"], STR["decap_w"], note="string decoupling")

    wn, wp = STR["tg"]
    s.group("Tree to AUXP: bit 0 at the taps, bit 4 at the output; <= 4 kohm each at ss_cold", 8)
    level = ["TAP%d" % k for k in range(32)]
    for bit in range(5):
        nxt = []
        for j in range(len(level) // 2):
            out = "AUXP" if bit == 4 else "L%d_%d" % (bit + 1, j)
            s.tgate(level[2 * j], out, "T%dB" % bit, "T%dON" % bit, wn, wp, note="LVT, <= 3.3 kohm at ss_cold")
            s.tgate(level[2 * j + 1], out, "T%dON" % bit, "T%dB" % bit, wn, wp, note="LVT, <= 3.3 kohm at ss_cold")
            nxt.append(out)
        level = nxt

    s.group("Chain to AUXN, matched to the tree: tap 16, or tap 16 + half pitch while CAL = 1", 8)
    s.tgate("TAP16", "N1", "CALB", "CALON", wn, wp, note="CAL = 0: tap 16")
    s.tgate("TAP16H", "N1", "CALON", "CALB", wn, wp, note="CAL = 1: half up")
    chain = ["N1", "N2", "N3", "N4", "AUXN"]
    for i in range(4):
        s.tgate(chain[i], chain[i + 1], "VDDA", "VSSA", wn, wp, note="always on, matches tree")
        s.tgate("TAP16", chain[i + 1], "VSSA", "VDDA", wn, wp, note="off, matches tree load")

    s.group("Aux gate capacitors", 4)
    c = STR["cap"]
    s.cap("CAUXP", "AUXP", "VSSA", c, c, note="~100 fF, equal")
    s.cap("CAUXN", "AUXN", "VSSA", c, c, note="~100 fF, equal")
    s.write()

def fcmp():
    s = Sch("fcmp", FCMP)
    s.group("Fine comparator and its trim DAC", 2)
    pc = sym_pins(CMP_F)
    pt = sym_pins(TRIM)
    conn = {n: n for n, _ in CMP_F}
    s.inst("cmp_f", "xcmp", conn, [(n, *pc[n]) for n, _ in CMP_F], note="StrongARM, aux pair, CAL short")
    s.col, s.row = 0, 3
    conn = {n: n for n, _ in TRIM}
    s.inst("trim_dac", "xtrim", conn, [(n, *pt[n]) for n, _ in TRIM], note="string, tree, chain, aux caps")
    s.write()

if __name__ == "__main__":
    import json, os
    if os.environ.get("VARIANT"):
        v = json.loads(os.environ["VARIANT"])
        STR.update(v.get("STR", {}))
        P.update(v.get("P", {}))
    cmp_c(); cmp_f(); trim_dac(); fcmp()

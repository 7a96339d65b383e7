"""Places romtau_apcell from its device table.

Run from the project root: python3 xschem/gen/apcell.py
"""
from sheet import write, write_sym

ports = [("in", "in"), ("out", "out"), ("dn0", "in"), ("dn1", "in"), ("dn2", "in"),
         ("g0", "in"), ("g1", "in"), ("g2", "in"), ("gn0", "in"), ("gn1", "in"), ("gn2", "in"),
         ("vbias", "in"), ("vcas", "in"), ("vcancel", "in"), ("vratio", "in"), ("vdd", "io"), ("vss", "io")]

def n(name, d, g, s, w, ng, note, l="0.13u", b="vss"):
    return ("nmos", name, [d, g, s, b], [("w", w), ("l", l), ("ng", ng)], note)

def p(name, d, g, s, w, ng, note, l="0.13u", b="vdd"):
    return ("pmos", name, [s, g, d, b], [("w", w), ("l", l), ("ng", ng)], note)

core = [
    n("M1", "d4", "in", "vss", "32u", 16, "twice M2, so the low-pass gain of 2 sits in the input pair"),
    n("M2", "d2", "in", "vss", "16u", 8, "unity path, 0.45 mA at the input level"),
    n("M2C", "out", "vcas", "d2", "32u", 8, "holds M2's drain at d4, so M1 and M2 see one VDS"),
    p("M4", "dm", "g4", "vdd", "52u", 16, "low-pass diode, 19 uA/um for M1 and M4 margin at the ss corners"),
    p("M4R", "d4", "vratio", "dm", "120u", 24, "ratio device, own well on dm; wide so vratio stays above 0.1 V", b="dm"),
    p("M5", "out", "g4", "vdd", "51.5u", 16, "2I source, 0.99 of M4: M4R keeps a drop at ff_cold, M4 near saturation at ss"),
    ("rppd", "Rlin", ["g4", "d4"], [("w", "1u"), ("l", "1.2u")], "330 ohm: flattest delay without peaking in the R_lin sweep"),
]
loads = [
    n("M3C", "out", "vcas", "dl", "32u", 8, "cascode of every load on out, same drain level as M2"),
    n("M3", "dl", "out", "vss", "13u", 4, "output diode; with the tuner sets the cell gain"),
    n("MSC", "dl", "vcancel", "vss", "3.3u", 2, "supply canceller, sized for the 10 MHz residual over the corners"),
]
tuner = []
for bit, (w, sw, ng) in enumerate((("0.6u", "2.4u", 1), ("1.2u", "4.8u", 2), ("2.4u", "9.6u", 4))):
    unit = 2 ** bit
    tuner += [
        n(f"MTD{bit}", "dl", "out", f"td{bit}", w, ng, f"{unit} tuner unit, diode when g{bit} is high"),
        n(f"MTS{bit}", f"td{bit}", f"g{bit}", "vss", sw, ng, "source switch, 4x for a small drop"),
        n(f"MTB{bit}", "dl", "vbias", f"tb{bit}", w, ng, f"{unit} tuner unit, sink when gn{bit} is high"),
        n(f"MTT{bit}", f"tb{bit}", f"gn{bit}", "vss", sw, ng, "source switch, 4x for a small drop"),
    ]
bank = [("cmim", "C0", ["d4", "b0"], [("w", "2.4u"), ("l", "2.4u")], "bank unit, 8.6 fF")]
for name in ("C1a", "C1b"):
    bank.append(("cmim", name, ["d4", "b1"], [("w", "2.4u"), ("l", "2.4u")], "bank unit of bit 1"))
for name in ("C2a", "C2b", "C2c", "C2d"):
    bank.append(("cmim", name, ["d4", "b2"], [("w", "2.4u"), ("l", "2.4u")], "bank unit of bit 2"))
bank += [
    p("S0", "b0", "dn0", "vdd", "1u", 1, "bank switch, on when dn0 is low"),
    p("S1", "b1", "dn1", "vdd", "2u", 2, "bank switch, scaled with its units"),
    p("S2", "b2", "dn2", "vdd", "4u", 4, "bank switch, scaled with its units"),
]
groups = [("all-pass core", core), ("output loads", loads), ("gain tuner", tuner), ("delay bank", bank)]
write("xschem/romtau_apcell.sch", ports, groups, "xschem/gen/apcell.py")
write_sym("xschem/romtau_apcell.sym", ports)

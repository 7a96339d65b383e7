"""Places romtau_bias, romtau_inbias and romtau_load from their device tables.

Run from the project root: python3 xschem/gen/bias.py xschem
"""
import sys
from pathlib import Path

HEAD = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
SYMHEAD = ('v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {type=subcircuit\n'
           'format="@name @pinlist @symname"\ntemplate="name=x1"\n}\nV {}\nS {}\nE {}\n')
PINSYM = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}


class Sheet:
    def __init__(self):
        self.lines = []
        self.label = 0

    def lab(self, x, y, net, flip):
        self.label += 1
        rot = "2" if flip else "0"
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} {rot} 0 "
                          f"{{name=l{self.label} sig_type=std_logic lab={net}}}")

    def text(self, x, y, note):
        self.lines.append(f"T {{{note}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def mos(self, kind, name, x, y, d, g, s, b, w, l, ng, note):
        model = f"sg13_lv_{kind}"
        self.lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\n"
                          f"l={l}\nw={w}\nng={ng}\nm=1\nmodel={model}\nspiceprefix=X}}")
        top, bottom = (d, s) if kind == "nmos" else (s, d)
        self.lab(x + 20, y - 30, top, True)
        self.lab(x - 20, y, g, False)
        self.lab(x + 20, y + 30, bottom, True)
        self.lab(x + 20, y, b, True)
        self.text(x - 20, y + 50, note)

    def cap(self, name, x, y, top, bottom, side, note):
        self.lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name}\n"
                          f"model=cap_cmim\nw={side}\nl={side}\nm=1\nspiceprefix=X}}")
        self.lab(x, y - 30, top, False)
        self.lab(x, y + 30, bottom, False)
        self.text(x - 20, y + 50, note)

    def res(self, name, x, y, plus, minus, w, l, note):
        self.lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name}\n"
                          f"w={w}\nl={l}\nmodel=rppd\nbody=vss\nspiceprefix=X\nb=0\nm=1}}")
        self.lab(x, y - 30, plus, False)
        self.lab(x, y + 30, minus, False)
        self.text(x - 20, y + 50, note)

    def wire(self, name, x, y, net, value, note):
        self.lines.append(f"C {{devices/capa.sym}} {x} {y} 0 0 {{name={name}\n"
                          f"m=1\nvalue={value}\nlvs_ignore=open}}")
        self.lab(x, y - 30, net, False)
        self.lab(x, y + 30, "vss", False)
        self.text(x - 20, y + 50, note)

    def write(self, path, pins):
        body = [HEAD.rstrip("\n"), "T {placed by xschem/gen/bias.py from its device table} -300 -480 0 0 0.3 0.3 {}"]
        for k, (net, direction) in enumerate(pins):
            body.append(f"C {{{PINSYM[direction]}}} -300 {-400 + 40 * k} 0 0 "
                        f"{{name=p{k + 1} lab={net}}}")
        Path(path).write_text("\n".join(body + self.lines) + "\n")


def symbol(path, pins):
    left = [p for p in pins if p[0] not in ("vdd", "vss")]
    right = [p for p in pins if p[0] in ("vdd", "vss")]
    bottom = 20 * len(left)
    out = [SYMHEAD.rstrip("\n"),
           "L 4 -80 -20 80 -20 {}", f"L 4 -80 {bottom} 80 {bottom} {{}}",
           f"L 4 -80 -20 -80 {bottom} {{}}", f"L 4 80 -20 80 {bottom} {{}}"]
    for k, (net, direction) in enumerate(left):
        y = 20 * k
        out += [f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={net} dir={direction}}}",
                f"L 4 -100 {y} -80 {y} {{}}", f"T {{{net}}} -75 {y - 6} 0 0 0.2 0.2 {{}}"]
    for k, (net, direction) in enumerate(right):
        y = 20 * k
        out += [f"B 5 97.5 {y - 2.5} 102.5 {y + 2.5} {{name={net} dir={direction}}}",
                f"L 4 80 {y} 100 {y} {{}}", f"T {{{net}}} 75 {y - 6} 0 1 0.2 0.2 {{}}"]
    out += ["T {@symname} -80 -45 0 0 0.25 0.25 {}", f"T {{@name}} -80 {bottom + 5} 0 0 0.2 0.2 {{}}"]
    Path(path).write_text("\n".join(out) + "\n")


def bias(folder):
    pins = [("iref", "in"), ("ibias", "out"), ("icas", "out"), ("ipull", "out"),
            ("itail", "out"), ("vdd", "inout"), ("vss", "inout")]
    s = Sheet()
    s.mos("nmos", "MNREFC", 0, -300, "iref", "iref", "nref", "vss", "40u", "2u", 8,
          "stacked diode sets the cascode gate")
    s.mos("nmos", "MNREF", 0, 0, "nref", "nref", "vss", "vss", "40u", "2u", 8,
          "50 ua in 4 units of 10u/2u")
    s.cap("CNGATE", 0, 250, "nref", "vss", "18u", "0.5 pf: small for a fast start")
    s.mos("nmos", "MNCOPYC", 300, -300, "pgate", "iref", "ncopy", "vss", "20u", "2u", 4,
          "cascode: mncopy sees the vds of mnref")
    s.mos("nmos", "MNCOPY", 300, 0, "ncopy", "nref", "vss", "vss", "20u", "2u", 4,
          "2 units: 25 ua into the pmos diode")
    s.mos("nmos", "MNPULL", 600, 0, "ipull", "nref", "vss", "vss", "80u", "2u", 16,
          "8 units: 62.5 ua replica plus icas")
    s.mos("nmos", "MNTAIL", 900, 0, "itail", "nref", "vss", "vss", "24u", "2u", 4,
          "30 ua, long and wide for 0.15 v")
    s.mos("pmos", "MPDIODE", 0, 600, "pgate", "pgate", "vdd", "vdd", "40u", "1u", 8,
          "weak inversion: icas works 0.1 v from vdd")
    s.cap("CPGATE", 0, 850, "pgate", "vdd", "18u", "0.5 pf to vdd: fast start, follows vdd")
    s.mos("pmos", "MPBIAS1", 300, 600, "ibias", "pgate", "vdd", "vdd", "100u", "1u", 20,
          "5 units each: 125 ua in all")
    s.mos("pmos", "MPBIAS2", 600, 600, "ibias", "pgate", "vdd", "vdd", "100u", "1u", 20,
          "5 units each: 125 ua in all")
    s.mos("pmos", "MPCAS", 900, 600, "icas", "pgate", "vdd", "vdd", "60u", "1u", 12,
          "3 units: about 32 ua left at 0.1 v")
    s.wire("CWIBIAS", 1200, 850, "ibias", "5f", "estimated ibias wire")
    s.write(folder / "romtau_bias.sch", pins)
    symbol(folder / "romtau_bias.sym", pins)


def inbias(folder):
    pins = [("rfin", "in"), ("x0", "out"), ("vbias", "out"), ("vcancel", "out"),
            ("vcas", "out"), ("ibias", "in"), ("icas", "in"), ("ipull", "in"),
            ("vdd", "inout"), ("vss", "inout")]
    s = Sheet()
    s.cap("CC1", 0, 0, "x0", "rfin", "57u", "half of 9.8 pf: corner 4.7 mhz")
    s.cap("CC2", 300, 0, "x0", "rfin", "57u", "half of 9.8 pf: corner 4.7 mhz")
    s.res("RB", 600, 0, "x0", "filtered", "1u", "9.4u", "2.5 k: 50 times the source")
    s.mos("nmos", "MREPLICA", 0, 300, "ibias", "ibias", "vss", "vss", "4u", "0.13u", 2,
          "1/4 of m2 at about i/4")
    s.res("RF", 300, 300, "ibias", "filtered", "1u", "1u", "330 ohm: keeps the charging tail short")
    s.cap("CF", 600, 300, "filtered", "vss", "25.8u", "1 pf: rf ground for rb end")
    s.res("RVBIAS", 900, 300, "filtered", "vbias", "1u", "9.4u", "10 ns with cvbias: settles before x0")
    s.cap("CVBIAS", 1200, 300, "vbias", "vss", "51.6u", "4 pf: miller feed under 1%")
    s.res("RCANCEL", 0, 600, "ibias", "vcancel", "0.5u", "330u",
          "175 k: its start-up current goes into the replica, not vbias")
    s.cap("CCANCEL", 300, 600, "vcancel", "vdd", "25.8u", "1 pf: corner 0.9 mhz at tt, 0.75 at wcs")
    s.mos("pmos", "MPREP", 0, 900, "ipull", "ipull", "vdd", "vdd", "2.5u", "0.13u", 1,
          "m4 finger and density at 62.5 ua")
    s.mos("nmos", "MNCAS", 300, 900, "icas", "icas", "ipull", "vss", "2u", "0.13u", 1,
          "m2c density at the 30 ua that icas keeps")
    s.res("RVCAS", 600, 900, "icas", "vcas", "1u", "1u", "330 ohm: rf kept off the diode")
    s.cap("CVCAS", 900, 900, "vcas", "vdd", "36.5u", "2 pf to vdd: holds rf, keeps ripple")
    s.wire("CWX0", 0, 1200, "x0", "10f", "estimated x0 wire")
    s.wire("CWVBIAS", 300, 1200, "vbias", "10f", "estimated vbias wire")
    s.wire("CWVCAS", 600, 1200, "vcas", "20f", "estimated vcas wire")
    s.wire("CWVCANCEL", 900, 1200, "vcancel", "10f", "estimated vcancel wire")
    s.write(folder / "romtau_inbias.sch", pins)
    symbol(folder / "romtau_inbias.sym", pins)


def load(folder):
    pins = [("in", "in"), ("vcas", "in"), ("vdd", "inout"), ("vss", "inout")]
    s = Sheet()
    s.mos("pmos", "MP1", 0, 0, "d1", "d1", "vdd", "vdd", "40u", "0.13u", 16, "like m4: 40u")
    s.mos("nmos", "M1", 0, 300, "d1", "in", "vss", "vss", "32u", "0.13u", 16, "copy of next cell m1")
    s.mos("pmos", "MP2", 300, 0, "d2c", "d2c", "vdd", "vdd", "40u", "0.13u", 16, "like m5: 40u")
    s.mos("nmos", "M2C", 300, 300, "d2c", "vcas", "d2", "vss", "32u", "0.13u", 8,
          "copy of next cell m2c")
    s.mos("nmos", "M2", 300, 600, "d2", "in", "vss", "vss", "16u", "0.13u", 8, "copy of next cell m2")
    s.write(folder / "romtau_load.sch", pins)
    symbol(folder / "romtau_load.sym", pins)


if __name__ == "__main__":
    folder = Path(sys.argv[1])
    bias(folder)
    inbias(folder)
    load(folder)

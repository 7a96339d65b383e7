"""An xschem leaf in the team's label style, written from a device table."""
import sys

PIN = {
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pmos": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "rppd": {"P": (0, -30), "M": (0, 30)},
    "cmim": {"c0": (0, -30), "c1": (0, 30)},
}
SYM = {"nmos": "sg13g2_pr/sg13_lv_nmos.sym", "pmos": "sg13g2_pr/sg13_lv_pmos.sym",
       "rppd": "sg13g2_pr/rppd.sym", "cmim": "sg13g2_pr/cap_cmim.sym"}


def write(path, ports, groups, generator, cols=6, dx=340, dy=260):
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
           f"T {{placed by {generator} from its device table}} -400 -480 0 0 0.3 0.3 {{}}"]
    y = -400
    for k, (name, kind) in enumerate(ports):
        sym = {"in": "ipin.sym", "out": "opin.sym", "io": "iopin.sym"}[kind]
        out.append(f"C {{{sym}}} -400 {y + 40 * k} 0 0 {{name=p{k + 1} lab={name}}}")
    label = 0
    y0 = 0
    for title, devices in groups:
        out.append(f"T {{{title}}} 0 {y0 - 120} 0 0 0.4 0.4 {{}}")
        for i, dev in enumerate(devices):
            x = (i % cols) * dx
            y = y0 + (i // cols) * dy
            kind, name, nets, params, note = dev
            body = "\n".join(f"{k}={v}" for k, v in params)
            if kind in ("nmos", "pmos"):
                attrs = f"name={name}\nl={dict(params)['l']}\nw={dict(params)['w']}\nng={dict(params)['ng']}\nm=1\nmodel=sg13_lv_{kind}\nspiceprefix=X"
            elif kind == "rppd":
                attrs = f"name={name}\nw={dict(params)['w']}\nl={dict(params)['l']}\nmodel=rppd\nbody=vss\nspiceprefix=X\nb=0\nm=1"
            else:
                attrs = f"name={name}\nmodel=cap_cmim\nw={dict(params)['w']}\nl={dict(params)['l']}\nm=1\nspiceprefix=X"
            out.append(f"C {{{SYM[kind]}}} {x} {y} 0 0 {{{attrs}}}")
            for pin, net in zip(PIN[kind], nets):
                px, py = PIN[kind][pin]
                label += 1
                rot, flip = (0, 0) if pin == "G" else (2, 0)
                if kind in ("rppd", "cmim"):
                    rot = 1 if py < 0 else 3
                out.append(f"C {{lab_pin.sym}} {x + px} {y + py} {rot} {flip} {{name=l{label} sig_type=std_logic lab={net}}}")
            out.append(f"T {{{note}}} {x - 20} {y + 50} 0 0 0.2 0.2 {{}}")
        y0 += ((len(devices) - 1) // cols + 1) * dy + 200
    with open(path, "w") as handle:
        handle.write("\n".join(out) + "\n")


def write_sym(path, ports):
    left = [p for p in ports if p[1] == "in" and p[0] not in ("vdd", "vss")]
    right = [p for p in ports if p[1] == "out"]
    h = max(len(left), len(right)) * 20 + 40
    out = ["v {xschem version=3.4.7 file_version=1.2}",
           "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}", "V {}", "S {}", "E {}"]
    out += [f"L 4 -100 {-h // 2} 100 {-h // 2} {{}}", f"L 4 100 {-h // 2} 100 {h // 2} {{}}",
            f"L 4 100 {h // 2} -100 {h // 2} {{}}", f"L 4 -100 {h // 2} -100 {-h // 2} {{}}"]
    texts = []
    for name, kind in ports:
        if name == "vdd":
            x, y = 0, -h // 2 - 20
            out.append(f"L 4 0 {-h // 2 - 20} 0 {-h // 2} {{}}")
            texts.append(f"T {{vdd}} 5 {-h // 2 + 4} 0 0 0.2 0.2 {{}}")
        elif name == "vss":
            x, y = 0, h // 2 + 20
            out.append(f"L 4 0 {h // 2} 0 {h // 2 + 20} {{}}")
            texts.append(f"T {{vss}} 5 {h // 2 - 20} 0 0 0.2 0.2 {{}}")
        elif kind == "out":
            k = right.index((name, kind))
            x, y = 120, -h // 2 + 20 + 20 * k
            out.append(f"L 4 100 {y} 120 {y} {{}}")
            texts.append(f"T {{{name}}} 95 {y - 6} 0 1 0.2 0.2 {{}}")
        else:
            k = left.index((name, kind))
            x, y = -120, -h // 2 + 20 + 20 * k
            out.append(f"L 4 -120 {y} -100 {y} {{}}")
            texts.append(f"T {{{name}}} -95 {y - 6} 0 0 0.2 0.2 {{}}")
        d = {"in": "in", "out": "out", "io": "inout"}[kind]
        out.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={d}}}")
    out += texts
    out += ["T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}", f"T {{@name}} 105 {-h // 2 - 20} 0 0 0.2 0.2 {{}}"]
    with open(path, "w") as handle:
        handle.write("\n".join(out) + "\n")

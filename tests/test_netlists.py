import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["romtau_apcell", "romtau_bias", "romtau_inbias", "romtau_level", "romtau_load", "romtau_reg"]
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
AREAS = ("as", "ad", "ps", "pd")


def netlist(cell):
    path = os.path.join(ROOT, "build", "xschem", f"{cell}.spice")
    if not os.path.exists(path):
        pytest.fail(f"{path} is missing; run make netlists")
    with open(path) as handle:
        return handle.read()


def mosfets(text):
    return [(m.group(1).lower(), m.group(2)) for m in
            re.finditer(r"^(X\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(sg13_lv_[np]mos)\b", text, re.M)]


@pytest.mark.parametrize("cell", CELLS)
def test_no_junction_area_is_forced(cell):
    for line in netlist(cell).splitlines():
        if re.search(r"\bsg13_lv_[np]mos\b", line):
            assert not re.search(r"\b(as|ad|ps|pd)\s*=", line), line


@pytest.mark.parametrize("cell", CELLS)
def test_kit_computes_junction_areas(cell, tmp_path):
    text = netlist(cell)
    ports = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M).group(1).split()
    ports = [p for p in ports if "=" not in p]
    devices = mosfets(text)
    assert devices, f"{cell} has no MOSFET"
    lines = [f"{cell} junction areas",
             f".lib {KIT}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
             f".lib {KIT}/libs.tech/ngspice/models/cornerRES.lib res_typ",
             f".lib {KIT}/libs.tech/ngspice/models/cornerCAP.lib cap_typ",
             text,
             "vdd vdd 0 1.2"]
    nodes = ["0" if p == "vss" else "vdd" if p == "vdd" else p for p in ports]
    lines += [f"rtie{k} {n} 0 1meg" for k, n in enumerate(nodes) if n not in ("0", "vdd")]
    lines.append("x1 " + " ".join(nodes) + f" {cell}")
    lines.append(".control")
    lines.append("op")
    for name, model in devices:
        for area in AREAS:
            lines.append(f"print @n.x1.{name}.n{model}[{area}]")
    lines += [".endc", ".end"]
    (tmp_path / "areas.sp").write_text("\n".join(lines) + "\n")
    (tmp_path / ".spiceinit").write_text(
        "set num_threads=1\n" + "".join(f"osdi {KIT}/libs.tech/ngspice/osdi/{o}.osdi\n"
                                        for o in ("psp103", "r3_cmc")))
    run = subprocess.run(["ngspice", "-b", "areas.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    values = re.findall(r"^@n\.x1\.(\S+)\.n\S+\[(as|ad|ps|pd)\] = (\S+)", run.stdout, re.M)
    assert len(values) == len(devices) * len(AREAS), run.stdout[-2000:] + run.stderr[-2000:]
    for name, area, value in values:
        assert float(value) > 0, f"{cell} {name} {area} = {value}"


def test_loop_bench_copies_the_trim_source():
    """The loop bench's copy of the four MT gates must keep MT's geometry."""
    cell = re.search(r"^XMT \S+ \S+ \S+ \S+ sg13_lv_pmos (w=\S+ l=\S+ ng=\S+)", netlist("romtau_apcell"), re.M)
    assert cell, "no MT in romtau_apcell"
    with open(os.path.join(ROOT, "benches", "loop.sp")) as handle:
        copy = re.search(r"^xmtload \S+ \S+ \S+ \S+ sg13_lv_pmos (w=\S+ l=\S+ ng=\S+) m=4\b", handle.read(), re.M)
    assert copy, "no copy of the four MT gates in the loop bench"
    assert copy.group(1) == cell.group(1)

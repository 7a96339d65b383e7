"""ngspice runs of the command benches, in the run folder that signoff gives them."""

import os
import subprocess

# signoff's own start-up file is not read by a command bench's ngspice
SPICEINIT = """set num_threads=1
set ng_nomodcheck
osdi {kit}/libs.tech/ngspice/osdi/psp103.osdi
osdi {kit}/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi {kit}/libs.tech/ngspice/osdi/r3_cmc.osdi
osdi {kit}/libs.tech/ngspice/osdi/mosvar.osdi
setcs sourcepath = ( $sourcepath '{root}' )
"""


# the line under the static pin drive, with the corner's header and netlist
LINE_DECK = """{title}
.include {header}
.include {netlist}
.include {root}/benches/line_static.spice
.include {root}/spice/romtau_line.spice

.control
set wr_singlescale
set wr_vecnames
{control}.endc
.end
"""


def line_deck(title, control, header, netlist):
    """A deck of the line whose .control block runs control."""
    return LINE_DECK.format(title=title, header=header, netlist=netlist, root=os.getcwd(), control=control)


def environment():
    """The run folder, the signoff header and netlist; each must be set."""
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise ValueError(f"{name} is not set")
    return os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]


def run(folder, name, deck):
    """Writes deck as NAME.sp in folder and runs it; any ngspice error ends the bench."""
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT.format(kit=kit, root=os.getcwd()))
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        raise ValueError(f"ngspice failed, see {folder}/{name}.log")

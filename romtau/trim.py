"""Trim search: one line-wide gain code at maximum delay, inside one mismatch draw.

Run by signoff as a command bench. The deck loops over the eight gain codes in
one ngspice run, so that the sample keeps its draw; the code whose gain at
1.75 GHz is nearest 0 dB is chosen.
"""

import os
import subprocess
import sys

from romtau import cli, table

CODES = 8

DECK = """romtau trim search
.include {header}
.include {netlist}
.include {root}/benches/line_static.spice
.include {root}/spice/romtau_line.spice

.control
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3 4 5 6 7
  alterparam gcode = $code
  reset
  ac lin 1 1.75g 1.75g
  let gain_db = db(v(out)/v(in))
  wrdata trim_g{{$code}}.txt gain_db
  destroy all
end
.endc
.end
"""

SPICEINIT = """set num_threads=1
set ng_nomodcheck
osdi {kit}/libs.tech/ngspice/osdi/psp103.osdi
osdi {kit}/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi {kit}/libs.tech/ngspice/osdi/r3_cmc.osdi
osdi {kit}/libs.tech/ngspice/osdi/mosvar.osdi
setcs sourcepath = ( $sourcepath '{root}' )
"""


def choose(gains):
    """The code whose gain is nearest 0 dB, and that gain's magnitude; ties go to the lower code."""
    if len(gains) != CODES:
        raise ValueError(f"need a gain for each of {CODES} codes, got {len(gains)}")
    code = min(sorted(gains), key=lambda c: abs(gains[c]))
    return code, abs(gains[code])


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise ValueError(f"{name} is not set")
    folder = os.environ["SIGNOFF_DIR"]
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT.format(kit=kit, root=os.getcwd()))
    with open(os.path.join(folder, "trim.sp"), "w") as handle:
        handle.write(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                                 root=os.getcwd()))
    run = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "trim.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0 or "error" in (run.stdout + run.stderr).lower():
        raise ValueError(f"ngspice failed, see {folder}/trim.log")

    gains = {}
    for code in range(CODES):
        column = table.read(os.path.join(folder, f"trim_g{code}.txt"), ["frequency", "gain_db"], min_rows=1)
        gains[code] = float(column["gain_db"][0])
    code, magnitude = choose(gains)
    for c in range(CODES):
        print(f"gain_g{c}_db = {gains[c]:.4g}")
    print(f"trim_code = {code}")
    print(f"gain_db = {magnitude:.4g}")


if __name__ == "__main__":
    sys.exit(cli.run(main))

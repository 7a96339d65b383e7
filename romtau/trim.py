"""Trim search: one line-wide gain code at maximum delay, inside one mismatch draw.

Run by signoff as a command bench. The deck loops over the eight gain codes in
one ngspice run, so that the sample keeps its draw; the code whose gain at
1.75 GHz is nearest 0 dB is chosen.
"""

import os
import sys

from romtau import cli, ngspice, table

CODES = 8

SEARCH = """foreach code 0 1 2 3 4 5 6 7
  alterparam gcode = $code
  reset
  ac lin 1 1.75g 1.75g
  let gain_db = db(v(out)/v(in))
  wrdata trim_g{$code}.txt gain_db
  destroy all
end
"""


def choose(gains):
    """The code whose gain is nearest 0 dB, and that gain's magnitude; ties go to the lower code."""
    if len(gains) != CODES:
        raise ValueError(f"need a gain for each of {CODES} codes, got {len(gains)}")
    code = min(sorted(gains), key=lambda c: abs(gains[c]))
    return code, abs(gains[code])


def main():
    folder, header, netlist = ngspice.environment()
    ngspice.run(folder, "trim", ngspice.line_deck("romtau trim search", SEARCH, header, netlist))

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

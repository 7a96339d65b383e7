"""Trim search: one line-wide gain code at maximum delay, inside one mismatch draw.

Run by signoff as a command bench. The deck loops over the eight gain codes in
one ngspice run, so that the sample keeps its draw; the code whose gain at
1.75 GHz is nearest 0 dB is chosen. The delay and codes benches run the same
search first and read their figures at the code that it chooses.
"""

import os
import sys

from romtau import cli, ngspice, table

CODES = 8

# the same search as the delay and codes benches run before their own analyses
SEARCH = ".include {root}/benches/trim_search.spice\n"


def choose(gains):
    """The code whose gain is nearest 0 dB, and that gain's magnitude; ties go to the lower code."""
    if len(gains) != CODES:
        raise ValueError(f"need a gain for each of {CODES} codes, got {len(gains)}")
    code = min(sorted(gains), key=lambda c: abs(gains[c]))
    return code, abs(gains[code])


def main():
    folder, header, netlist = ngspice.environment()
    deck = ngspice.line_deck("romtau trim search", SEARCH.format(root=os.getcwd()), header, netlist)
    ngspice.run(folder, "trim", deck)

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

"""R_lin sweep: delay error, flatness and peaking for each rppd length.

Run as the post of sweeps/rlin.sp. Prints one line of figures per length and
writes rlin_sweep.csv beside the tables.
"""

import glob
import os
import re
import sys

from romtau import cli, measure, table

NAMES = ["frequency", "line_re", "line_im", "cell_re", "cell_im"]


def nominal_ohms(length_um, width_um=1.0):
    """The kit's typical rppd value for b = 0, as its symbol computes it."""
    return 70e-6 / (width_um * 1e-6) + 260.0 * length_um / (width_um + 0.006)


def figures(folder, label):
    result = {}
    for code in (7, 0):
        columns = table.read(os.path.join(folder, f"rlin_{label}_d{code}.txt"), NAMES)
        f = columns["frequency"]
        line = table.complex_column(columns, "line")
        cell = table.complex_column(columns, "cell")
        result[f"peak_d{code}_db"] = measure.peak_over_center(f, cell)
        if code == 7:
            band = measure.band_figures(f, line)
            result["delay_ps"] = band["delay"] * 1e12
            result["rms_error_ps"] = band["rms_error"] * 1e12
            result["flatness_db"] = band["flatness_db"]
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    labels = sorted({re.match(r"rlin_(.+)_d7\.txt$", os.path.basename(p)).group(1)
                     for p in glob.glob(os.path.join(folder, "rlin_*_d7.txt"))},
                    key=lambda s: float(s.rstrip("u")))
    if not labels:
        raise ValueError("no sweep tables found")
    keys = ["rlin_l_um", "rlin_ohm", "delay_ps", "rms_error_ps", "flatness_db", "peak_d7_db", "peak_d0_db"]
    lines = [",".join(keys + ["failure"])]
    failures = 0
    for label in labels:
        length = float(label.rstrip("u"))
        row = {"rlin_l_um": length, "rlin_ohm": nominal_ohms(length)}
        try:
            row.update(figures(folder, label))
            failure = ""
        except ValueError as error:
            failures += 1
            failure = str(error).replace(",", ";")
        lines.append(",".join([f"{row[k]:.4g}" if k in row else "" for k in keys] + [failure]))
    with open(os.path.join(folder, "rlin_sweep.csv"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}")
    print("\n".join(lines))
    if failures:
        raise ValueError(f"{failures} of {len(labels)} lengths could not be measured")


if __name__ == "__main__":
    sys.exit(cli.run(main))

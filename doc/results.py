"""Writes doc/results.rst, the datasheet's results tables, from signoff's tables of a run.

    python3 doc/results.py EXTRACTED SCHEMATIC_GLOB DATE > doc/results.rst
    python3 doc/results.py EXTRACTED SCHEMATIC_GLOB DATE markdown

The second form prints the main table alone in Markdown, for README.md.

EXTRACTED is the spec folder of `signoff run signoff/romtau.toml` (delay cell
extracted), SCHEMATIC_GLOB the spec folders of `signoff sim ... --schematic`
runs, one a bench and corner, and DATE the day of those runs. Each folder
holds values.csv; the beam bench's own figures come from its command.log.
"""

import csv
import glob
import os
import sys
import tomllib

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")

LABELS = {
    "function_tt": "function, tt alone (ps)",
    "function": "function, delay after the code edge (ps)",
    "delay_max": "delay at 1.75 GHz, D = 7 (ps)",
    "delay_monotonic": "non-monotonic code steps",
    "delay_rms": "RMS delay error, 1 to 2.5 GHz (ps)",
    "gain_flatness": "gain flatness, half peak-to-peak (dB)",
    "gain_peak": "cell gain peak to 10 GHz (dB)",
    "gain_trim": "gain after trim (dB)",
    "gain_trim_mismatch": "gain after trim, worst of 30 samples (dB)",
    "level": "output level from vbias, worst cell (mV)",
    "level_mismatch": "output level, worst of 30 samples (mV)",
    "loop_stability": "level loop phase margin (deg)",
    "reg_stability": "supply regulator phase margin (deg)",
    "delay_supply": "delay change from 1.2 V over 1.08 to 1.32 V (%)",
    "delay_spread": "delay spread over 30 samples, sigma over mean",
    "psrr_10m": "supply rejection at 10 MHz (dB)",
    "psrr_500m": "supply rejection at 500 MHz (dB)",
    "psrr_10m_stretch": "supply rejection at 10 MHz, stretch (dB)",
    "psrr_500m_stretch": "supply rejection at 500 MHz, stretch (dB)",
    "noise": "input noise at 2 GHz (nV/rtHz)",
    "power": "power at G = 7 (mW)",
    "model_delay": "model against transistors at 1.75 GHz (ps)",
    "beam_squint": "beam peak against steer, stretch (deg)",
    "load_match": "output load against a cell's input capacitance (%)",
}

MODEL_ROWS = ("model_delay", "beam_squint")
BEAM_FIGURES = (("range_ps", "line delay range, D = 0 to 7 (ps)"),
                ("widest_deg", "widest steer of the corner (deg)"), ("steer_deg", "steer angle (deg)"),
                ("peak_1g_deg", "beam peak at 1 GHz (deg)"), ("peak_1p75g_deg", "beam peak at 1.75 GHz (deg)"),
                ("peak_2p5g_deg", "beam peak at 2.5 GHz (deg)"), ("peak_error_deg", "largest peak error (deg)"))


def values(folders):
    """{row: {corner: [values]}} from the values.csv of each folder."""
    table = {}
    for folder in folders:
        path = os.path.join(folder, "values.csv")
        with open(path) as handle:
            for line in csv.DictReader(handle):
                corner = line["where"].split()[0].rstrip(",")
                if corner not in CORNERS:
                    raise ValueError(f"{path}: unknown corner in {line['where']}")
                table.setdefault(line["row"], {}).setdefault(corner, []).append(float(line["value"]))
    return table


def bench_figures(folders, bench):
    """{corner: {figure: value}} from a command bench's command.log under each folder."""
    found = {}
    for folder in folders:
        for corner in CORNERS:
            path = os.path.join(folder, bench, corner, "command.log")
            if not os.path.exists(path):
                continue
            figures = {}
            with open(path) as handle:
                for line in handle:
                    name, _, value = line.partition(" = ")
                    if value:
                        figures[name.strip()] = float(value)
            found[corner] = figures
    return found


def worst(spec, numbers):
    if "max" in spec and "min" in spec:
        return max(numbers, key=lambda v: max(v - spec["max"], spec["min"] - v))
    return max(numbers) if "max" in spec else min(numbers)


def limit(spec):
    if "max" in spec and "min" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    if "max" in spec:
        return f"at most {spec['max']:g}"
    return f"at least {spec['min']:g}"


def corners_of(spec):
    # a mismatch row with no corners of its own runs at tt alone
    return spec.get("corners", ("tt",) if "samples" in spec else CORNERS)


def cell(spec, by_corner, corner):
    numbers = by_corner.get(corner) if corner in corners_of(spec) else None
    return f"{worst(spec, numbers):.4g}" if numbers else ""


def held(spec, numbers):
    value = worst(spec, numbers)
    return spec.get("min", value) <= value <= spec.get("max", value)


def status(spec, by_corner):
    if spec.get("stretch"):
        return "stretch"
    corners = corners_of(spec)
    if any(c not in by_corner for c in corners):
        raise ValueError(f"row {spec['name']} lacks a corner in the extracted run")
    return "met" if all(held(spec, by_corner[c]) for c in corners) else "open"


def rows(out, header, lines):
    out.append(".. list-table::")
    out.append("   :header-rows: 1")
    out.append("")
    for line in [header] + lines:
        out.append("   * - " + line[0])
        out.extend(f"     - {item}" for item in line[1:])
    out.append("")


def markdown(header, lines):
    print("| " + " | ".join(header) + " |")
    print("|" + "---|" * len(header))
    for line in lines:
        print("| " + " | ".join(line) + " |")


def main():
    extracted_folder, schematic_glob, date = sys.argv[1:4]
    as_markdown = sys.argv[4:] == ["markdown"]
    schematic_folders = sorted(glob.glob(schematic_glob))
    if not schematic_folders:
        raise ValueError(f"no schematic runs match {schematic_glob}")
    # the specification's rows, then the project's own
    specs = []
    for path in ("signoff/romtau.limits.toml", "signoff/romtau.toml"):
        with open(path, "rb") as handle:
            specs += tomllib.load(handle).get("spec", [])
    extracted = values([extracted_folder])
    schematic = values(schematic_folders)

    beams = {"schematic": bench_figures(schematic_folders, "beam"), "extracted": bench_figures([extracted_folder], "beam")}
    models = {"schematic": bench_figures(schematic_folders, "model"),
              "extracted": bench_figures([extracted_folder], "model")}
    out = [f".. generated by doc/results.py from {extracted_folder} and {schematic_glob} ({date}); do not edit", ""]
    lines = []
    for spec in specs:
        name = spec["name"]
        if name not in extracted:
            raise ValueError(f"row {name} is missing from the extracted run")
        views = ("model, schematic cell", "model, extracted cell") if name in MODEL_ROWS else ("schematic", "extracted")
        lines.append([LABELS[name], limit(spec), views[0]] + [cell(spec, schematic.get(name, {}), c) for c in CORNERS]
                     + [""])
        lines.append(["", "", views[1]] + [cell(spec, extracted[name], c) for c in CORNERS]
                     + [status(spec, extracted[name])])
        if name == "delay_max":
            # four model cells at D = 7
            for view in ("schematic", "extracted"):
                numbers = [models[view].get(c, {}).get("model_delay_d7_ps") for c in CORNERS]
                lines.append(["", "", f"model, {view} cell"]
                             + ["" if v is None else f"{4 * v:.4g}" for v in numbers] + [""])
    if as_markdown:
        markdown(["row", "limit", "view", *CORNERS, "status"], lines)
        return
    rows(out, ["row", "limit", "view", *CORNERS, "status"], lines)

    out.append(".. steer")
    out.append("")
    lines = []
    for figure, label in BEAM_FIGURES:
        for view in ("schematic", "extracted"):
            numbers = [beams[view].get(c, {}).get(figure) for c in CORNERS]
            if view == "extracted" and None in numbers:
                raise ValueError(f"beam figure {figure} is missing from the extracted run")
            lines.append([label if view == "schematic" else "", f"model, {view} cell"]
                         + ["" if v is None else f"{v:.4g}" for v in numbers])
    rows(out, ["figure", "view", *CORNERS], lines)

    out.append(".. model parameters")
    out.append("")
    lines = []
    path = os.path.join(extracted_folder, "model", "tt", "romtau_allpass.params")
    with open(path) as handle:
        for line in handle:
            code, a, wz, wo, wp, q = line.split()
            ghz = [float(w) / (2 * 3.141592653589793e9) for w in (wz, wo, wp)]
            lines.append([code, f"{float(a):.4f}"] + [f"{g:.3f}" for g in ghz] + [f"{float(q):.3f}"])
    if len(lines) != 8:
        raise ValueError(f"{path} does not hold eight codes")
    rows(out, ["D", "a", "wz / 2 pi (GHz)", "wo / 2 pi (GHz)", "wp / 2 pi (GHz)", "q"], lines)
    print("\n".join(out))


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, KeyError) as error:
        sys.exit(f"error: {error}")

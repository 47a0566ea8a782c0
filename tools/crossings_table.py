#!/usr/bin/env python3
"""Writes doc/crossings.rst from the logs of `make crossings` (build/crossings/BENCH.CORNER.log)."""
import os
import re
import sys

FIGURES = {
    "stab_main": ["pm_deg"],
    "stab_cm": ["pm_deg"],
    "stab_boost": ["pm_p_deg", "pm_n_deg"],
    "zout": ["zout_1mhz_kohm", "zout_10mhz_kohm"],
    "gmbw": ["f3db_mhz"],
    "thd1m": ["thd_pct"],
    "startup": ["t_settle_ms"],
    "restart": ["t_settle_ms", "amp_ua"],
}
LIMITS = {
    "pm_deg": "main at least 55, common-mode at least 45",
    "pm_p_deg": "at least 45",
    "pm_n_deg": "at least 45",
    "zout_1mhz_kohm": "at least 50",
    "zout_10mhz_kohm": "at least 20 (stretch)",
    "f3db_mhz": "at least 5",
    "thd_pct": "at most 1",
    "t_settle_ms": "at most 10",
    "amp_ua": "375 to 625",
}


def figures(path, bench, corner):
    """The figures a run printed as 'name = value' (its deck and post logs, kept beside the
    summary as BENCH.CORNER.run), else those of the summary line 'BENCH CORNER: name=value, ...';
    a missing log or line gives none."""
    found = {}
    run = path[:-len(".log")] + ".run"
    if os.path.isfile(run):
        with open(run) as handle:
            for line in handle:
                match = re.match(r"^(\w+) = ([-+0-9.eE]+)\s*$", line)
                if match:
                    found[match.group(1)] = match.group(2)
    if not os.path.isfile(path):
        return found
    with open(path) as handle:
        for line in handle:
            if line.startswith(f"{bench} {corner}: "):
                summary = dict(re.findall(r"(\w+)=([-+0-9.eE]+)(?:\.\.[-+0-9.eE]+)?(?:,|$)", line.strip()))
                return {**summary, **found}
    return found


def main(argv):
    folder, corners = argv[1], argv[2:]
    if not corners:
        sys.exit("usage: crossings_table.py FOLDER CORNER ...")
    rows = []
    for bench, names in FIGURES.items():
        for name in names:
            cells = []
            for corner in corners:
                value = figures(os.path.join(folder, f"{bench}.{corner}.log"), bench, corner).get(name)
                cells.append(value if value is not None else "no figure")
            rows.append([f"{bench}.{name}", LIMITS[name]] + cells)
    header = ["figure", "limit"] + corners
    widths = [max(len(str(row[k])) for row in rows + [header]) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    print("Crossings")
    print("=========")
    print()
    print("Written by ``make crossings`` (tools/crossings_table.py) from ``signoff sim`` runs of")
    print("crossings/kardix_crossings.toml, on the schematic with the drawn cells extracted. Corners:")
    print("tt_cold_low (tt, 3.0 V, 0 C), ss_hot_low (ss, 3.0 V, 85 C), ff_hot_low (ff, 3.0 V, 85 C),")
    print("ff_cold_high (ff, 3.6 V, 0 C),")
    print("ss_passives_low (ss, 3.0 V, 0 C, resistors and capacitors low) and ff_passives_high (ff, 3.6 V,")
    print("85 C, resistors and capacitors high). A cell that reads 'no figure' is a run that gave none,")
    print("and its log is in build/crossings.")
    print()
    print(rule)
    print("  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)))
    print(rule)
    for row in rows:
        print("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)))
    print(rule)


if __name__ == "__main__":
    main(sys.argv)

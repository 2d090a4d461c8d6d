# ==========================================================================
#  crossings_table.py  --  tables of a make crossings run
# ==========================================================================
"""Print the figures of build/crossings as reStructuredText tables.

Each log holds one line 'BENCH POINT: name=value, ...' from signoff sim.
A figure that a log lacks is printed as 'none', and a point whose bench
log is missing or has no such line stops the script.
"""
import re
import sys
from pathlib import Path

POINTS = ["slow_cold", "ss_lv_hot", "ss_hv_cold", "ss_hv_hot", "ff_lv_cold",
          "ff_lv_hot", "ff_hv_cold", "fast_hot", "ss_cold_plow", "ff_hot_phigh"]

TABLES = [
    ("Linearity", [
        ("im3", "im3_dbc", "IM3 (dBc)"),
        ("im3", "im3_x_dbc", "IM3 at X (dBc)"),
        ("im3_plain", "improvement_db", "improvement (dB)"),
        ("im3", "im2_dbc", "f2-f1 (dBc)"),
        ("gm_lin", "gm_lin_im3_dbc", "gm_lin IM3 (dBc)"),
        ("gm_lin", "go_share_pct", "go/Gm (%)"),
        ("im3", "vm_tone_mv", "VM tone (mV)"),
        ("im3", "vm_own_tone_mv", "VM-VMH (mV)"),
        ("im3", "tap_ga_err_pct", "Ga tap (%)"),
        ("im3", "tap_ga_deg", "Ga tap (deg)"),
        ("ratio", "ratio_err_pct", "amp_ratio (%)"),
        ("ratio", "phase_diff_deg", "ratio phase (deg)"),
    ]),
    ("Operating point", [
        ("tune", "vm_v", "VM (V)"),
        ("tune", "vddi_v", "VDDI (V)"),
        ("tune", "x_offset_mv", "X - VM (mV)"),
        ("tune", "iref_low_ua", "IREF 1 MHz (uA)"),
        ("tune", "iref_high_ua", "IREF 4 MHz (uA)"),
    ]),
    ("Response, loops and wake-up", [
        ("tune", "gain_err_low_db", "gain 1 MHz (dB)"),
        ("tune", "peak_err_low_db", "peak 1 MHz (dB)"),
        ("tune", "gain_err_high_db", "gain 4 MHz (dB)"),
        ("tune", "peak_err_high_db", "peak 4 MHz (dB)"),
        ("stability", "pm_min_deg", "least margin (deg)"),
        ("stability", "pm_out_sf_deg", "out_sf (deg)"),
        ("wakeup", "wakeup_us", "wake-up (us)"),
        ("wakeup", "hold_feedthrough_db", "HOLD (dB)"),
    ]),
]


def figures(folder, point, bench):
    path = folder / f"{point}.{bench}.log"
    try:
        text = path.read_text()
    except OSError as error:
        sys.exit(f"crossings_table.py: {path}: {error.strerror}")
    match = re.search(rf"^{bench} {point}: (.*)$", text, re.M)
    if not match:
        sys.exit(f"crossings_table.py: {path}: no line of figures")
    values = {}
    for item in match.group(1).split(", "):
        name, _, value = item.partition("=")
        values[name] = value
    return values


def table(folder, columns):
    header = ["point"] + [title for _, _, title in columns]
    rows = [header]
    for point in POINTS:
        row = [point]
        for bench, name, _ in columns:
            row.append(figures(folder, point, bench).get(name, "none"))
        rows.append(row)
    widths = [max(len(row[i]) for row in rows) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    lines.append(rule)
    return "\n".join(lines)


def main(argv):
    folder = Path(argv[0] if argv else "build/crossings")
    for title, columns in TABLES:
        # two halves keep each table narrow enough to read
        half = (len(columns) + 1) // 2
        print(f"{title}\n")
        print(table(folder, columns[:half]) + "\n")
        print(table(folder, columns[half:]) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])

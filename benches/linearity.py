# ==========================================================================
#  linearity.py  --  IM3 against tone level and placement, on the model
# ==========================================================================
"""Usage: python3 benches/linearity.py

Fits the model at both settings from block runs, sweeps its IM3 against
tone level at 10 and 11 MHz and against tone placement at 100 mV, and
checks two points against the transistor filter at the 4 MHz setting and
one at the 1 MHz setting, the model's worst in-band point there.
Writes linearity.csv in $SIGNOFF_DIR and prints the worst figures.
"""
import csv
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[0] = str(ROOT)

from benches import model  # noqa: E402
from measure import MeasureError  # noqa: E402

SETTINGS = model.SETTINGS
LEVELS   = [0.025, 0.05, 0.1, 0.15, 0.2]
# lower tone of each pair, 1 MHz below the upper, from the band edge up
PLACES   = {"low": [2e6, 3e6, 5e6, 10e6, 15e6, 20e6],
            "high": [6e6, 8e6, 10e6, 12e6, 15e6, 20e6]}
CHECKS   = [(0.2, 10e6, "high"), (0.1, 6e6, "high"), (0.1, 2e6, "low")]
SETTLE   = 6e-6


def main(argv):
    if argv:
        model.fail(__doc__.strip().splitlines()[0])
    folder = Path(os.environ["SIGNOFF_DIR"])
    rows = []

    # transistor checks alongside the fits
    with ThreadPoolExecutor(max_workers=2) as pool:
        checks = [pool.submit(model.transistor_im3, folder, f"check{k}", level, f1, f1 + 1e6, setting)
                  for k, (level, f1, setting) in enumerate(CHECKS, 1)]
        for label, hertz in SETTINGS.items():
            iref = model.search_iref(folder, hertz, label)
            try:
                top, cell_n, cell_p, _ = model.block_runs(folder, iref, label)
            except MeasureError as error:
                model.fail(f"fit at the {label} setting: {error}")
            model.build_model(folder, top, cell_n, cell_p, label)

            points = [(level, 10e6) for level in LEVELS] + [(0.1, f1) for f1 in PLACES[label]]
            for level, f1 in points:
                tag = f"{label}_{level * 1e3:g}mv_{f1 / 1e6:g}mhz"
                _, im3 = model.model_run(folder, tag, level, f1, f1 + 1e6, SETTLE, label)
                rows.append({"setting": label, "level_mv": level * 1e3, "f1_mhz": f1 / 1e6,
                             "model_im3_dbc": im3, "transistor_im3_dbc": ""})
        checked = [run.result() for run in checks]

    # the check points on the model
    for (level, f1, setting), (_, transistor) in zip(CHECKS, checked):
        row = next(r for r in rows if r["setting"] == setting and r["level_mv"] == level * 1e3
                   and r["f1_mhz"] == f1 / 1e6)
        row["transistor_im3_dbc"] = transistor

    with open(folder / "linearity.csv", "w", newline="") as file:
        writer = csv.DictWriter(file, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({k: (f"{v:.3f}" if isinstance(v, float) else v) for k, v in row.items()})

    for k, (level, f1, setting) in enumerate(CHECKS, 1):
        row = next(r for r in rows if r["transistor_im3_dbc"] != "" and r["setting"] == setting
                   and r["level_mv"] == level * 1e3 and r["f1_mhz"] == f1 / 1e6)
        print(f"check{k}_err_db = {row['model_im3_dbc'] - row['transistor_im3_dbc']:.3f}")
    for label in SETTINGS:
        worst = max(r["model_im3_dbc"] for r in rows if r["setting"] == label and r["level_mv"] <= 100)
        print(f"worst_{label}_100mv_dbc = {worst:.3f}")


if __name__ == "__main__":
    main(sys.argv[1:])

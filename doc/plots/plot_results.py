# ==========================================================================
#  plot_results.py  --  response and wake-up plots for the README
# ==========================================================================
"""Usage: python3 doc/plots/plot_results.py RUN_FOLDER LINEARITY_CSV

RUN_FOLDER is build/signoff/hpf/spec of a signoff run, and LINEARITY_CSV
the table of make linearity (build/linearity/linearity.csv). Writes
doc/plots/response_tt.png, function_tt.png, wakeup_tt.png and
im3_model.png.
"""
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from measure import read_record
from measure.response import ideal_gain_db

HERE = Path(__file__).resolve().parent


def response(run):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for label, fc, colour in (("low", 1e6, "tab:blue"), ("high", 4e6, "tab:red")):
        freq, gain = read_record(run / "tune" / "tt" / f"tune_{label}.txt")
        axes.semilogx(freq, gain, color=colour, label=f"{fc / 1e6:g} MHz setting, extracted gm_lin")
        axes.semilogx(freq, ideal_gain_db(freq, fc), color=colour, linestyle=":", label=f"ideal, {fc / 1e6:g} MHz")
    axes.set_xlim(1e5, 1e8)
    axes.set_ylim(-50, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain IN to OUT (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower right")
    axes.set_title("duffel-hpf response at tt", fontsize=9)
    figure.tight_layout()
    figure.savefig(HERE / "response_tt.png")


def function(run):
    time, out = read_record(run / "function" / "tt" / "function_out.txt")
    figure, axes = plt.subplots(figsize=(6, 3), dpi=100)
    axes.plot(time * 1e6, out, linewidth=0.4)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("OUT (V)")
    axes.grid(True, alpha=0.3)
    axes.set_title("wake-up by the sequencer, 0.4 MHz and 10 MHz tones, tt", fontsize=9)
    figure.tight_layout()
    figure.savefig(HERE / "function_tt.png")


def wakeup(run):
    figure, axes = plt.subplots(figsize=(6, 3), dpi=100)
    for label, colour in (("low", "tab:blue"), ("high", "tab:red")):
        time, out = read_record(run / "wakeup" / "tt" / f"wake_out_{label}.txt")
        axes.plot(time * 1e6, out, color=colour, linewidth=0.4,
                  label=f"{'1' if label == 'low' else '4'} MHz setting")
    time, wake = read_record(run / "wakeup" / "tt" / "wake_wake.txt")
    axes.plot(time * 1e6, 0.6 + 0.2 * wake / max(wake), color="black", linewidth=0.8, label="WAKE (scaled)")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("OUT (V)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="lower right")
    axes.set_title("wake-up by the sequencer, 50 mV 10 MHz probe tone, tt", fontsize=9)
    figure.tight_layout()
    figure.savefig(HERE / "wakeup_tt.png")


def im3_model(table):
    with open(table) as file:
        rows = list(csv.DictReader(file))
    figure, (by_level, by_place) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for setting, colour in (("low", "tab:blue"), ("high", "tab:red")):
        name = f"{'1' if setting == 'low' else '4'} MHz setting"
        level = sorted((float(r["level_mv"]), float(r["model_im3_dbc"])) for r in rows
                       if r["setting"] == setting and float(r["f1_mhz"]) == 10)
        place = sorted((float(r["f1_mhz"]), float(r["model_im3_dbc"])) for r in rows
                       if r["setting"] == setting and float(r["level_mv"]) == 100)
        by_level.plot(*zip(*level), marker="o", color=colour, label=f"model, {name}")
        by_place.plot(*zip(*place), marker="o", color=colour, label=f"model, {name}")
    for row in rows:
        if row["transistor_im3_dbc"]:
            axes = by_level if float(row["f1_mhz"]) == 10 else by_place
            x = float(row["level_mv"]) if axes is by_level else float(row["f1_mhz"])
            axes.plot(x, float(row["transistor_im3_dbc"]), marker="x", color="black", linestyle="none",
                      label="transistors, extracted gm_lin")
    for axes in (by_level, by_place):
        axes.axhline(-44, color="grey", linestyle=":", label="-44 dBc limit")
        axes.grid(True, alpha=0.3)
        axes.set_ylabel("IM3 (dBc)")
        handles, labels = axes.get_legend_handles_labels()
        unique = dict(zip(labels, handles))
        axes.legend(unique.values(), unique.keys(), fontsize=6)
    by_level.set_xlabel("level of each tone (mV), tones at 10 and 11 MHz")
    by_place.set_xlabel("lower tone (MHz), upper 1 MHz above, 100 mV each")
    figure.suptitle("IM3 of the filter model, tt", fontsize=9)
    figure.tight_layout()
    figure.savefig(HERE / "im3_model.png")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip().splitlines()[0])
    run = Path(sys.argv[1])
    response(run)
    function(run)
    wakeup(run)
    im3_model(sys.argv[2])

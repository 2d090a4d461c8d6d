# ==========================================================================
#  plot_results.py  --  response and wake-up plots for the README
# ==========================================================================
"""Usage: python3 doc/plots/plot_results.py RUN_FOLDER

RUN_FOLDER is build/signoff/hpf/spec of a signoff run. Writes
doc/plots/response_tt.png and doc/plots/function_tt.png.
"""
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


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__.strip().splitlines()[0])
    run = Path(sys.argv[1])
    response(run)
    function(run)

# ==========================================================================
#  model.py  --  fit the filter model and set it against the transistors
# ==========================================================================
"""Usage: python3 benches/model.py [--alone]

At the 4 MHz setting, benches/search.sp finds the IREF of the transistor
filter, the blocks run at that IREF (benches/model_blocks.sp) while the
transistor filter's IM3 is simulated at 100 and 50 mV per tone
(benches/im3.sp, which must find the same IREF), the fitted parameters go
into the Verilog-A model, and the model's IM3 is simulated at both levels.
The 50 mV level is simulated at tt alone, to keep CI within its time.
With --alone the transistor filter's IM3 is not simulated, and the model's
figures are printed without the comparison.
"""
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# The project root replaces this folder on the path, whose model.py would
# hide the model package.
sys.path[0] = str(ROOT)

from measure import MeasureError, read_record, resolve  # noqa: E402
from measure import response  # noqa: E402
from measure.im3 import im3  # noqa: E402
from model import fit  # noqa: E402
from benches.tuned import deck_text, fail, simulate  # noqa: E402

TONES    = {"100mv": 0.1, "50mv": 0.05}
SETTINGS = {"low": 1e6, "high": 4e6}
F1, F2, WINDOW = 10e6, 11e6, 2e-6


def transistor_im3(folder, label, tone_v, f1=F1, f2=F2, setting="high"):
    """IM3 of the transistor filter at a setting, and its IREF."""
    text = deck_text(ROOT / "benches" / "im3.sp", f"im3 {label}")
    if setting == "low":
        # the 1 MHz search starts where its IREF lies
        for old, new in (("fc / 4e6", "fc / 1e6"), ("set ia = 70e-6", "set ia = 16e-6"),
                         ("set ib = 115e-6", "set ib = 26e-6")):
            if text.count(old) != 1:
                fail(f"benches/im3.sp has no '{old}' in its search")
            text = text.replace(old, new)
    elif setting != "high":
        fail(f"no setting {setting}")
    for old, new in (("10e6", f1), ("11e6", f2)):
        tone = f"sin(0 0.1 {old})"
        if text.count(tone) != 1:
            fail(f"benches/im3.sp has no 100 mV tone at {old} Hz")
        text = text.replace(tone, f"sin(0 {tone_v:g} {new:g})")
    # only OUT is kept, so that runs side by side write no common file
    text = re.sub(r"(?m)^wrdata im3_.*$\n?", "", text)
    text = text.replace("wrdata im3.txt v(out)", f"wrdata im3_{label}.txt v(out)")
    log = simulate(folder, f"im3_{label}", text)
    figures = fit.printed_figures(log)
    if "iref_ua" not in figures:
        fail(f"im3 {label} printed no iref_ua")
    return figures["iref_ua"] * 1e-6, im3_of(folder / f"im3_{label}.txt", f1, f2)


def im3_of(path, f1=F1, f2=F2):
    time, value = read_record(path)
    return im3(time, value, f1, f2, WINDOW)["im3_dbc"]


def search_iref(folder, hertz=4e6, label="high"):
    text = deck_text(ROOT / "benches" / "search.sp", f"search {label}").replace("TARGET_HZ", f"{hertz:g}")
    figures = fit.printed_figures(simulate(folder, f"search_{label}", text))
    if "iref_found" not in figures:
        fail("search printed no iref_found")
    return figures["iref_found"]


def block_runs(folder, iref, label="high"):
    text = deck_text(ROOT / "benches" / "model_blocks.sp", f"model_blocks {label}")
    text = re.sub(r"(?m)^\.end\s*$", f".param iref_high={iref:.6e}\n.end", text)
    text = re.sub(r"wrdata model_dc_(\w+)\.txt", rf"wrdata model_dc_\1_{label}.txt", text)
    ac = fit.printed_figures(simulate(folder, f"model_blocks_{label}", text))
    read = lambda name, columns: fit.ramp_average(fit.read_columns(folder / f"{name}_{label}.txt", columns))
    dc_n = read("model_dc_n", fit.DC_COLUMNS)
    dc_p = read("model_dc_p", fit.DC_COLUMNS)
    dc_out = read("model_dc_out", ["x", "out"])
    return fit.filter_parameters(dc_n, dc_p, dc_out, ac)


def build_model(folder, top, cell_n, cell_p, label="high"):
    """Cards, netlist and compiled blocks of the model in the run folder."""
    (folder / f"model_cards_{label}.spice").write_text(model_cards(top, cell_n, cell_p))
    (folder / "hpf_model.spice").write_text((ROOT / "model" / "hpf_model.spice").read_text())
    built = subprocess.run(["openvaf", str(ROOT / "model" / "hpf_model.va"), "-o",
                            str(folder / "hpf_model.osdi")], capture_output=True, text=True)
    if built.returncode != 0 or not (folder / "hpf_model.osdi").exists():
        fail(f"openvaf failed: {(built.stdout + built.stderr).strip()[-300:]}")


def model_cards(top, cell_n, cell_p):
    line = lambda name, kind, values: (f".model {name} {kind} "
                                       + " ".join(f"{k}={v:.6e}" for k, v in values.items()))
    follower = {k: top[k] for k in ("s1", "s2", "s3", "ts")}
    passives = {k: top[k] for k in ("r1", "c1", "c2", "rlead", "cx", "cy")}
    return "\n".join([
        "* fitted by benches/model.py from the block runs of this folder",
        ".param " + " ".join(f"{k}={v:.6e}" for k, v in passives.items()),
        line("gm_lin_n_model", "gm_lin_model", cell_n),
        line("gm_lin_p_model", "gm_lin_model", cell_p),
        line("out_follower", "follower_model", follower), ""])


def model_run(folder, label, tone_v, f1=F1, f2=F2, settle=2e-6, cards="high"):
    """Response and IM3 of the model, the last WINDOW of the record."""
    deck = (ROOT / "model" / "model_im3.sp").read_text()
    deck = deck.replace(".param tone_v=0.1 f1=10e6 f2=11e6",
                        f".param tone_v={tone_v:g} f1={f1:g} f2={f2:g}")
    deck = deck.replace(".include model_cards.spice", f".include model_cards_{cards}.spice")
    deck = deck.replace("tran 0.5n 4u 0 0.5n", f"tran 0.5n {settle + WINDOW:g} 0 0.5n")
    deck = deck.replace("wrdata model_im3.txt", f"wrdata model_im3_{label}.txt")
    deck = deck.replace("wrdata model_resp.txt", f"wrdata model_resp_{label}.txt")
    simulate(folder, f"model_{label}", deck)
    freq, gain = read_record(folder / f"model_resp_{label}.txt")
    return response.measure(freq, gain, SETTINGS[cards]), im3_of(folder / f"model_im3_{label}.txt", f1, f2)


def main(argv):
    alone = argv == ["--alone"]
    if argv and not alone:
        fail(__doc__.strip().splitlines()[0])
    folder = Path(os.environ["SIGNOFF_DIR"])
    figures = []

    # transistors at both levels and the blocks, side by side
    levels = {} if alone else {level: tone_v for level, tone_v in TONES.items()
                               if level == "100mv" or os.environ.get("SIGNOFF_CORNER") == "tt"}
    iref = search_iref(folder)
    with ThreadPoolExecutor(max_workers=3) as pool:
        blocks = pool.submit(block_runs, folder, iref)
        runs = {level: pool.submit(transistor_im3, folder, level, tone_v)
                for level, tone_v in levels.items()}
        try:
            top, cell_n, cell_p, checks = blocks.result()
        except MeasureError as error:
            fail(f"fit: {error}")
        results = {level: run.result() for level, run in runs.items()}
    for level, (found, _) in results.items():
        if abs(found / iref - 1) > 1e-3:
            fail(f"im3 at {level} found IREF {found * 1e6:.3f} uA, the search {iref * 1e6:.3f} uA")
    figures += [(f"im3{'' if level == '100mv' else '_' + level}_dbc", result[1])
                for level, result in results.items()]
    figures.append(("iref_ua", iref * 1e6))

    build_model(folder, top, cell_n, cell_p)

    model = {}
    for level in levels or ["100mv"]:
        shape, model[level] = model_run(folder, level, TONES[level])
        if level == "100mv":
            figures += [("model_fc_mhz", shape["fc"] / 1e6),
                        ("model_peak_err_db", shape["peak_err_db"]),
                        ("model_gain_err_db", shape["gain_err_db"])]
    figures.append(("model_im3_dbc", model["100mv"]))
    for level, (_, transistor) in results.items():
        tag = "" if level == "100mv" else f"_{level}"
        if tag:
            figures.append((f"model_im3{tag}_dbc", model[level]))
        figures.append((f"im3_err{tag}_db", model[level] - transistor))

    # parameters and checks, for the record
    for prefix, values in (("", top), ("n_", cell_n), ("p_", cell_p), ("check_", checks)):
        figures += [(f"{prefix}{name}", value) for name, value in values.items()]
    for name, value in figures:
        if not math.isfinite(value):
            fail(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])

# ==========================================================================
#  tuned.py  --  search IREF, then run a sequencer bench with it
# ==========================================================================
"""Usage: python3 benches/tuned.py DECK LABEL=HZ [LABEL=HZ ...]

For each LABEL, benches/search.sp finds the IREF that puts the cutoff at
HZ, and DECK then runs with .param iref_LABEL set to it. Both decks take
the corner's models and the cells from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST and run in $SIGNOFF_DIR. The figures of DECK are printed.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)")
ERROR = re.compile(r"^(Error|ERROR|Fatal)\b|fatal error|could not find|no such (vector|device)", re.I)


def fail(message):
    sys.exit(f"tuned.py: {message}")


def deck_text(path, title):
    # The run folder gets its own copy; relative includes point at the project.
    text = Path(path).read_text()
    text = re.sub(r"(?m)^\.include\s+\.\./", f".include {ROOT}/", text)
    body = text.split("\n", 1)[1]
    return (f"* {title}\n.include {os.environ['SIGNOFF_HEADER']}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n{body}")


def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if ERROR.search(line)]
    if done.returncode != 0 or errors:
        fail(f"{name} failed: {errors[0] if errors else f'exit code {done.returncode}'}")
    return log


def main(argv):
    if len(argv) < 2:
        fail(__doc__.strip().splitlines()[0])
    folder = Path(os.environ["SIGNOFF_DIR"])
    deck, settings = argv[0], argv[1:]

    params = []
    for setting in settings:
        label, _, hertz = setting.partition("=")
        if not re.fullmatch(r"\w+", label) or not re.fullmatch(r"[\d.]+e\d+", hertz):
            fail(f"{setting!r} is not LABEL=HZ")
        text = deck_text(ROOT / "benches" / "search.sp", f"search {label}").replace("TARGET_HZ", hertz)
        log = simulate(folder, f"search_{label}", text)
        found = [m[2] for m in map(FIGURE.match, log.splitlines()) if m and m[1] == "iref_found"]
        if not found:
            fail(f"search {label} printed no iref_found")
        params.append(f".param iref_{label}={found[-1]}")
        print(f"iref_{label}_ua = {float(found[-1]) * 1e6:.4f}")

    text = deck_text(ROOT / deck, Path(deck).stem)
    text = re.sub(r"(?m)^\.end\s*$", "\n".join(params) + "\n.end", text)
    log = simulate(folder, Path(deck).stem, text)
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            print(f"{match[1]} = {match[2]}")


if __name__ == "__main__":
    main(sys.argv[1:])

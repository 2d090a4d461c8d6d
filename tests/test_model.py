# ==========================================================================
#  test_model.py  --  Verilog-A blocks against their own equations
# ==========================================================================
import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NUMBER = re.compile(r"^(\w+)\s+=\s+(\S+)", re.M)


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    built = subprocess.run(["openvaf", str(ROOT / "model" / "hpf_model.va"), "-o",
                            str(folder / "hpf_model.osdi")], capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    return folder


def simulate(folder, cards, circuit, control):
    deck = folder / "deck.sp"
    deck.write_text(f"* model test\n{cards}\n{circuit}\n.control\nset numdgt=12\npre_osdi hpf_model.osdi\n"
                    f"{control}\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return {name: float(value) for name, value in NUMBER.findall(done.stdout)}


def gm_lin(folder, control, **values):
    cards = ".model gm gm_lin_model " + " ".join(f"{k}={v}" for k, v in values.items())
    circuit = "vin in 0 dc 0 ac 1\nvout out 0 dc 0\nn1 in out gm"
    return simulate(folder, cards, circuit, control)


# --------------------------------------------------------------------------
#  Transconductor
# --------------------------------------------------------------------------
def test_static_gain_and_cubic(osdi):
    # two main units on -0.5 v, the cancelling unit on -0.63 v
    values = dict(b1=1, a1=-0.5, ac=-0.63, gm1=1e-3, gm3=-0.02, gc1=-1e-3, gc3=0.01)
    found = gm_lin(osdi, "op\nlet i_pos = i(vout)\nprint i_pos\nalter vin dc = 0.1\nop\n"
                         "let i_out = i(vout)\nprint i_out", **values)
    tap1, tapc = -0.05, -0.063
    expected = 2 * (1e-3 * tap1 - 0.02 * tap1 ** 3) + (-1e-3 * tapc + 0.01 * tapc ** 3)
    assert found["i_pos"] == pytest.approx(0, abs=1e-15)
    assert found["i_out"] == pytest.approx(expected, rel=1e-9)


def test_path_delay_lags(osdi):
    # 2 ns on the main path alone, 7.2 degrees at 10 MHz
    values = dict(b1=1, a1=-0.5, t1=2e-9, gm1=1e-3, gc1=0)
    found = gm_lin(osdi, "ac lin 1 10e6 10e6\nlet gain = mag(i(vout))\n"
                         "let lag = 180 / pi * ph(-i(vout))\nprint gain lag", **values)
    assert found["gain"] == pytest.approx(1e-3, rel=1e-9)
    assert found["lag"] == pytest.approx(-360 * 10e6 * 2e-9, abs=0.02)


def test_buffer_cubic(osdi):
    values = dict(b1=0.9, b3=-0.5, a1=-0.5, gm1=1e-3, gc1=0)
    found = gm_lin(osdi, "alter vin dc = 0.2\nop\nlet i_out = i(vout)\nprint i_out", **values)
    assert found["i_out"] == pytest.approx(2 * 1e-3 * -0.5 * (0.9 * 0.2 - 0.5 * 0.008), rel=1e-9)


def test_output_conductance_sign(osdi):
    # a positive go draws current into OUT as a resistor would
    values = dict(gm1=0, gc1=0, go=1e-5)
    found = gm_lin(osdi, "alter vout dc = 0.1\nop\nlet i_out = i(vout)\nprint i_out", **values)
    assert found["i_out"] == pytest.approx(-1e-6, rel=1e-9)


# --------------------------------------------------------------------------
#  Output follower
# --------------------------------------------------------------------------
def test_follower(osdi):
    cards = ".model sf follower_model s1=0.95 s2=0.02 s3=-0.1"
    circuit = "vin in 0 dc 0.2\nn1 in out sf\nrl out 0 1k"
    found = simulate(osdi, cards, circuit, "op\nlet v_out = v(out)\nprint v_out")
    assert found["v_out"] == pytest.approx(0.95 * 0.2 + 0.02 * 0.04 - 0.1 * 0.008, rel=1e-9)

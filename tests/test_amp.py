"""Tests of the amplifier benches' measurements"""

import os
import re
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(HERE, "..", "benches")
sys.path.insert(0, BENCHES)

import amp_headroom  # noqa: E402
from rhota_measure import MeasureError  # noqa: E402

HEADER = "device type vds vdsat\n"

# Fake regulator for the dropout deck: VOUT follows VIN up to 1.2 V plus two bumps, VALID is a known share of VIN
FAKE_REGULATOR = """
.subckt rhota VIN VSS VOUT VREF IBIAS VTARGET CLK TEST TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMP VALID
bout VOUT VSS v = min(v(VIN), 1.2) + {down}*exp(-((time-200e-6)/10e-6)^2) + {up}*exp(-((time-600e-6)/10e-6)^2)
bvalid {valid} VSS v = v(VIN) * (time < 420e-6 ? 0.05 : 0.9)
bgate GATE VSS v = time < 420e-6 ? 0.03 : 0.6
rvout VOUT VSS 1meg
.ends rhota
xrhota VIN 0 VOUT 0 0 0 0 0 0 0 0 0 0 0 VALID rhota
"""


def write_table(folder, rows):
    path = folder / "amp_headroom.txt"
    path.write_text(HEADER + "".join(row + "\n" for row in rows))
    return str(path)


# Headroom margins
def test_margin_known_values(tmp_path):
    rows = amp_headroom.read_operating_points(write_table(tmp_path, ["xms1 pfet 0.25 0.2", "xmw1 nfet 0.3 0.1"]))
    margins = amp_headroom.margins_mv(rows)
    assert margins["XMS1"] == pytest.approx(50.0)
    assert margins["XMW1"] == pytest.approx(200.0)


def test_margin_in_triode_is_negative(tmp_path):
    rows = amp_headroom.read_operating_points(write_table(tmp_path, ["xmq0 nfet 0.15 0.157"]))
    assert amp_headroom.margins_mv(rows)["XMQ0"] == pytest.approx(-7.0)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_in_both_orders(tmp_path, order):
    lines = ["xms1 pfet 0.30 0.20", "xms2 pfet 0.25 0.20"]
    if order:
        lines.reverse()
    margins = amp_headroom.margins_mv(amp_headroom.read_operating_points(write_table(tmp_path, lines)))
    assert amp_headroom.worst(margins) == ("XMS2", pytest.approx(50.0))


@pytest.mark.parametrize(
    "text",
    [
        None,
        "",
        "xms1 pfet 0.25 0.2\n",
        HEADER,
        HEADER + "xms1 pfet 0.25\n",
        HEADER + "xms1 pfet 0.25 nan0\n",
        HEADER + "xms1 pfet nan 0.2\n",
        HEADER + "xms1 diode 0.25 0.2\n",
        HEADER + "xms1 pfet 0.25 0\n",
    ],
)
def test_headroom_refuses_missing_and_garbled(tmp_path, text):
    path = tmp_path / "amp_headroom.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError):
        amp_headroom.read_operating_points(str(path))


def test_headroom_script_reports_the_worst(tmp_path):
    write_table(tmp_path, ["xms1 pfet 0.30 0.20", "xmq0 nfet 0.20 0.12"])
    result = subprocess.run(
        [sys.executable, os.path.join(BENCHES, "amp_headroom.py")],
        env=dict(os.environ, SIGNOFF_DIR=str(tmp_path), PYTHONPATH=BENCHES),
        capture_output=True,
        text=True,
    )
    assert result.returncode == 0
    assert "margin_XMQ0_mv = 80.0" in result.stdout
    assert "margin_min_mv = 80.0" in result.stdout


def test_headroom_script_fails_without_table(tmp_path):
    result = subprocess.run(
        [sys.executable, os.path.join(BENCHES, "amp_headroom.py")],
        env=dict(os.environ, SIGNOFF_DIR=str(tmp_path), PYTHONPATH=BENCHES),
        capture_output=True,
        text=True,
    )
    assert result.returncode != 0


# Dropout ramp measurements on a fake regulator
def run_dropout_deck(tmp_path, down, up, valid="VALID"):
    with open(os.path.join(BENCHES, "dropout_ramp.sp")) as handle:
        deck = handle.read()
    deck = deck.replace(".include benches/rhota_env.spice", FAKE_REGULATOR.format(down=down, up=up, valid=valid))
    deck = deck.replace(".include benches/rhota_normal.spice", "")
    lines = deck.splitlines()
    lines.insert(1, ".param vdd=1.8")
    (tmp_path / "deck.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE):
        figures.setdefault(name, []).append(value)
    return result, figures


@pytest.mark.parametrize("down, up", [(0.03, 0.01), (0.01, 0.03)])
def test_dropout_known_figures(tmp_path, down, up):
    print(f"dropout deck with bumps of {down} and {up} V")
    result, figures = run_dropout_deck(tmp_path, down, up)
    assert result.returncode == 0
    assert [float(value) for value in figures["valid_frac_end"]] == pytest.approx([0.05, 0.05], abs=1e-4)
    assert [float(value) for value in figures["vout_max_v"]] == pytest.approx([1.23, 1.23], abs=1e-3)
    assert [float(value) for value in figures["gate_end_v"]] == pytest.approx([0.03, 0.03], abs=1e-4)
    assert [float(value) for value in figures["vout_end_v"]] == pytest.approx([1.15, 1.15], abs=1e-3)


def test_dropout_fails_without_valid(tmp_path):
    result, figures = run_dropout_deck(tmp_path, 0.03, 0.01, valid="FLAG")
    failed = "error" in (result.stdout + result.stderr).lower()
    printed = [value for value in figures.get("valid_frac_end", []) if re.fullmatch(r"[-+.\deE]+", value)]
    assert failed or not printed

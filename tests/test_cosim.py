# ------------------------------------------------------------------------------
# test_cosim.py -- the tuner's d_cosim subcircuit in ngspice
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import cosim  # noqa: E402
import sim    # noqa: E402

DECK = ROOT / "tests" / "cases" / "tuner_cosim.sp"
SUPPLY = 1.8
STATIC_CODE = 0b10100         # {t, 0} with the deck's t3..t0 = 1010


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return cosim.build(tmp_path_factory.mktemp("tuner_logic"))


def run_deck(folder, image, target):
    (folder / "tuner_cosim.spice").write_text(cosim.subckt(image, "vdd"))
    (folder / "target.spice").write_text(f".param target = {target}\n")
    return sim.run(folder, "tuner_cosim", DECK.read_text())


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# 0 and 31 hold every bit alike; 11 (01011) and 22 (10110) read 26 and 13 with
# either bus reversed, so each catches a swapped bit order at m or at q.
@pytest.mark.parametrize("target", [0, 31, 11, 22])
def test_run_ends_on_target(tmp_path, image, target):
    log = run_deck(tmp_path, image, target)

    assert sim.printed(log, "mrst_reset") == pytest.approx(SUPPLY, abs=0.01)
    assert sim.printed(log, "men_reset") == pytest.approx(0.0, abs=0.01)
    assert cosim.code(cosim.printed_levels(log, "q", "early"), SUPPLY) == STATIC_CODE
    assert cosim.code(cosim.printed_levels(log, "q", "end"), SUPPLY) == target
    assert cosim.code(cosim.printed_levels(log, "m", "end"), SUPPLY) == target
    assert sim.printed(log, "done_end") == pytest.approx(SUPPLY, abs=0.01)
    assert sim.printed(log, "sat_end") == pytest.approx(SUPPLY if target in (0, 31) else 0.0, abs=0.01)

    # 418 clocks of 50 ns after rst_n rises at 0.2 us
    assert sim.printed(log, "done_at") == pytest.approx(0.2e-6 + 418 * 50e-9, abs=60e-9)


def test_run_fails_on_garbled_target(tmp_path, image):
    with pytest.raises(sim.SimError):
        run_deck(tmp_path, image, "eleven")


def test_garbled_image_is_refused(tmp_path):
    garbled = tmp_path / "tuner.vvp"
    garbled.write_text("not a vvp image\n")
    with pytest.raises(cosim.CosimError):
        run_deck(tmp_path, garbled, 11)


# ------------------------------------------------------------------------------
# Subcircuit text
# ------------------------------------------------------------------------------

def test_subckt_pins_and_bit_order(image):
    text = cosim.subckt(image, 1.8)
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert header.split()[2:] == ("clk rst_n auto ready cmp t3 t2 t1 t0 q4 q3 q2 q1 q0 m4 m3 m2 m1 m0 "
                                  "mrst men strobe done sat vdd vss").split()
    logic = next(line for line in text.splitlines() if line.startswith("alog"))
    assert logic.index("t3_d") < logic.index("t0_d") < logic.index("q4_d") < logic.index("q0_d") < logic.index("m4_d")
    assert "in_low=0.9 in_high=0.9" in text
    assert "out_high=1.8" in text and "t_rise=1e-09 t_fall=1e-09" in text
    assert "rise_delay=1e-10" in text and "delay=1e-09" in text
    assert "in_low={vdd/2}" in cosim.subckt(image, "vdd")


def test_subckt_refuses_bad_inputs(tmp_path, image):
    with pytest.raises(cosim.CosimError):
        cosim.subckt(tmp_path / "missing.vvp", 1.8)
    with pytest.raises(cosim.CosimError):
        cosim.subckt(image, -1.8)
    with pytest.raises(cosim.CosimError):
        cosim.subckt(image, "vdd*2")
    with pytest.raises(cosim.CosimError):
        cosim.subckt(image, 1.8, edge=0.0)


def test_build_takes_parameters(tmp_path):
    image = cosim.build(tmp_path, {"WAIT_CYCLES": 10})
    assert image.exists()
    assert "-Ptuner.WAIT_CYCLES=10" in (tmp_path / "tuner_iverilog.log").read_text()


# ------------------------------------------------------------------------------
# Reading codes back
# ------------------------------------------------------------------------------

def test_code_known_answers_both_orders():
    assert cosim.code([0, 0, 0, 0, 0], 1.8) == 0
    assert cosim.code([1.8] * 5, 1.8) == 31
    assert cosim.code([1.8, 0, 0, 0, 0], 1.8) == 16
    assert cosim.code([0, 0, 0, 0, 1.8], 1.8) == 1
    assert cosim.code([0, 1.79, 0, 1.8, 0.01], 1.8) == 10
    assert cosim.code([1.62, 0, 1.62, 0, 0], 1.62) == 20


def test_code_refuses_garbled_levels():
    with pytest.raises(cosim.CosimError):
        cosim.code([0, 0.9, 0, 0, 0], 1.8)
    with pytest.raises(cosim.CosimError):
        cosim.code([0, 0, 0, 0], 1.8)
    with pytest.raises(cosim.CosimError):
        cosim.code([0, 0, math.nan, 0, 0], 1.8)
    with pytest.raises(cosim.CosimError):
        cosim.code([0, 0, -1.8, 0, 0], 1.8)


def test_printed_levels_reads_top_bit_first():
    log = "\n".join(f"q{bit}_end = {1.8 if bit in (4, 1) else 0:.6e}" for bit in range(5)) + "\n"
    assert cosim.printed_levels(log, "q", "end") == [1.8, 0.0, 0.0, 1.8, 0.0]
    assert cosim.code(cosim.printed_levels(log, "q", "end"), 1.8) == 18


def test_printed_levels_refuses_missing_or_garbled():
    whole = "".join(f"q{bit}_end = 0\n" for bit in range(5))
    with pytest.raises(cosim.CosimError):
        cosim.printed_levels(whole.replace("q2_end = 0\n", ""), "q", "end")
    with pytest.raises(cosim.CosimError):
        cosim.printed_levels(whole.replace("q2_end = 0", "q2_end = high"), "q", "end")
    with pytest.raises(cosim.CosimError):
        cosim.printed_levels(whole + "q2_end = 0\n", "q", "end")

# ------------------------------------------------------------------------------
# test_mc.py -- mismatch statistics, netlist guard and sample figures
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import mc            # noqa: E402
import measure       # noqa: E402
import sim           # noqa: E402


def write_ac(path, freq, responses):
    names = list(responses)
    lines = [" frequency " + " ".join(f"{name} {name}" for name in names)]
    for index, f in enumerate(freq):
        fields = [f"{f:.10e}"]
        for name in names:
            value = responses[name][index]
            fields += [f"{value.real:.10e}", f"{value.imag:.10e}"]
        lines.append(" " + " ".join(fields))
    path.write_text("\n".join(lines) + "\n")


def butterworth_files(folder, wide, narrow):
    freq = np.logspace(5, 8, 121)
    for name, corner in (("ac_wide.txt", wide), ("ac_narrow.txt", narrow)):
        s = 1j * freq / corner
        h = 1.0 / (s * s + math.sqrt(2.0) * s + 1.0)
        write_ac(folder / name, freq, {"v(outp)": 0.5 * h, "v(outn)": -0.5 * h})


# ------------------------------------------------------------------------------
# Spread
# ------------------------------------------------------------------------------

def test_spread_known_answer():
    stats = mc.spread([1.0, 2.0, 3.0, 4.0])
    assert stats.mean == pytest.approx(2.5, rel=1e-12)
    # sample standard deviation, not the population's 1.118
    assert stats.sigma == pytest.approx(math.sqrt(5.0 / 3.0), rel=1e-12)
    assert stats.count == 4


def test_spread_extremes_in_both_orders():
    values = [3.0, -1.0, 7.5, 2.0]
    for order in (values, values[::-1]):
        stats = mc.spread(order)
        assert (stats.low, stats.high) == (-1.0, 7.5)


def test_spread_refuses_missing_or_garbled_samples():
    for bad in (None, [], [4.0], "12", [1.0, "x"], [1.0, float("nan")], [[1.0, 2.0], [3.0, 4.0]]):
        with pytest.raises(measure.MeasureError):
            mc.spread(bad)


# ------------------------------------------------------------------------------
# Shared draws
# ------------------------------------------------------------------------------

def test_shared_draws_finds_multipliers():
    text = ("XM1 d g s b sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 mult=1 m=1\n"
            "XC1 a b sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1\n"
            "XM2 d g s b sky130_fd_pr__pfet_01v8 L=1 W=2\n+ mult=1 m=4\n"
            "xbank a b rng vss capbank m=2\n"
            "cwire a 0 5f m=3\n")
    assert mc.shared_draws(text) == ["XM2 (4)", "xbank (2)"]


def test_shared_draws_flags_an_unreadable_multiplier():
    assert mc.shared_draws("XM1 d g s b sky130_fd_pr__nfet_01v8 m={copies}\n") == ["XM1 ({copies})"]


# ------------------------------------------------------------------------------
# Sample figures
# ------------------------------------------------------------------------------

def test_sample_figures_of_either_range(tmp_path):
    butterworth_files(tmp_path, 14e6, 3.5e6)
    log = "vos_mv = -2.75\n"
    wide = mc.sample_figures(tmp_path, log, narrow=False)
    narrow = mc.sample_figures(tmp_path, log, narrow=True)
    assert wide["f3db_mhz"] == pytest.approx(14.0, rel=5e-3)
    assert narrow["f3db_mhz"] == pytest.approx(3.5, rel=5e-3)
    assert wide["range_ratio"] == pytest.approx(0.25, rel=5e-3)
    assert wide["vos_mv"] == -2.75


def test_sample_figures_fail_without_a_range_or_offset(tmp_path):
    butterworth_files(tmp_path, 14e6, 3.5e6)
    with pytest.raises(sim.SimError):
        mc.sample_figures(tmp_path, "vos_mv = garbled\n", narrow=False)
    (tmp_path / "ac_narrow.txt").unlink()
    with pytest.raises(measure.MeasureError):
        mc.sample_figures(tmp_path, "vos_mv = 1.0\n", narrow=False)


def test_the_seeded_deck_uses_the_mismatch_section(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "netlist_files", lambda: [])
    point = mc.mismatch_point(sim.Point.named("tt"))
    assert point.process == "tt_mm"
    text = mc.sample_deck(point, tmp_path, 8, 7)
    assert text.count(".option seed=7") == 1
    assert "MC_MM_SWITCH=1" in (tmp_path / "header.spice").read_text()


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def test_document_keeps_the_other_range():
    samples = [{"f3db_mhz": 14.0 + 0.1 * k, "range_ratio": 0.25, "vos_mv": float(k)} for k in range(3)]
    wide, _ = mc.section("wide", 3, 8, (1, 2, 3), samples)
    first = mc.document({"wide": wide})
    assert "Not run yet." in first
    narrow, _ = mc.section("narrow", 3, 8, (1, 2, 3), samples)
    kept = mc.kept_section(first, "wide")
    assert kept == wide
    both = mc.document({"narrow": narrow, "wide": kept})
    assert "Not run yet." not in both
    assert both.index("Wide range") < both.index("Narrow range")

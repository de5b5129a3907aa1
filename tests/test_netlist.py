# ------------------------------------------------------------------------------
# test_netlist.py -- choice between bq2's schematic and its extraction
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import sim  # noqa: E402

EXTRACTED = """* bq2, extracted by Magic
.subckt bq2 inp inn outp outn rng vcm pbias nbias vdd vss
X0 ap vss sky130_fd_pr__cap_mim_m3_1 l=7 w=7
.ends
"""

LEAVES = """.subckt gm inp inn outp outn pcm pbias nbias vdd vss
.ends
.subckt bq2x a b
.ends
"""


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    def use(text):
        netlist = tmp_path / "netlist.spice"
        netlist.write_text(text)
        monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
        monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return use


def subckts(text):
    return [line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt")]


def test_outside_signoff_takes_extraction(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    extracted = tmp_path / "bq2.spice"
    extracted.write_text(EXTRACTED)
    monkeypatch.setattr(sim, "EXTRACTED_BQ2", extracted)
    assert sim.levels() == ["bq1.spice", "suband.spice"]
    assert "bq2" not in subckts(sim.filter_netlist())
    if all((sim.ROOT / "build" / "xschem" / f"{cell}.spice").exists() for cell in sim.CELLS):
        assert sim.netlist_files()[-1] == extracted


def test_outside_signoff_without_extraction_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(sim, "EXTRACTED_BQ2", tmp_path / "missing.spice")
    monkeypatch.setattr(sim, "CELLS", ())
    with pytest.raises(sim.SimError, match="make pex"):
        sim.netlist_files()


def test_extracted_bq2_replaces_schematic(signoff_env):
    signoff_env(EXTRACTED)
    assert sim.levels() == ["bq1.spice", "suband.spice"]
    names = subckts(sim.filter_netlist())
    assert "bq2" not in names
    assert "bq1" in names and "suband" in names


def test_schematic_kept_without_extraction(signoff_env):
    signoff_env(LEAVES)
    assert sim.levels() == ["bq1.spice", "bq2.spice", "suband.spice"]


def test_upper_case_subckt_counts(signoff_env):
    signoff_env(EXTRACTED.replace(".subckt bq2", ".SUBCKT bq2"))
    assert "bq2.spice" not in sim.levels()


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    with pytest.raises(sim.SimError):
        sim.levels()

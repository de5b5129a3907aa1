# ------------------------------------------------------------------------------
# test_tuner.py -- verdicts and report reading of the tuner benches
# ------------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import tuner_flow  # noqa: E402
import tuner_gate  # noqa: E402
import tuner_tb    # noqa: E402
from tuner_tb import LogicError  # noqa: E402


# ------------------------------------------------------------------------------
# Testbench verdict
# ------------------------------------------------------------------------------

def test_failures_known_answers():
    assert tuner_tb.failures("longest run 20.89 us from rst_n\ntuner_failures = 0\n") == 0
    assert tuner_tb.failures("FAIL at 5.0 ns, reset: q = 3\ntuner_failures = 12\n") == 12


def test_failures_refuses_missing_repeated_or_garbled():
    for text in ("", "tuner_failures = \n", "tuner_failures = 1.5\n", "tuner_failures = -1\n",
                 "tuner_failures = 0\ntuner_failures = 0\n", "tuner_failures: 0\n"):
        with pytest.raises(LogicError):
            tuner_tb.failures(text)


def test_report_prints_the_figure(capsys):
    count = tuner_tb.report("FAIL at 1.0 ns, x: y\nnoise\ntuner_failures = 1\n", "tuner_gate_failures")
    out = capsys.readouterr().out
    assert count == 1
    assert out.splitlines() == ["FAIL at 1.0 ns, x: y", "tuner_gate_failures = 1"]


# ------------------------------------------------------------------------------
# Registers of the routed netlist
# ------------------------------------------------------------------------------

NETLIST = r"""
module tuner (clk, q);
 sky130_fd_sc_hd__dfrtp_1 \code[0]$_DFFE_PN0P_  (.CLK(clknet_1),
    .D(_001_),
    .RESET_B(net3),
    .Q(\code[0] ));
 sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clk),
    .GATE(enable),
    .GCLK(gated));
 sky130_fd_sc_hd__dfstp_1 _246_ (.CLK(clknet_2),
    .D(_002_),
    .SET_B(net3),
    .Q(mrst));
 sky130_fd_sc_hd__dlxtn_1 \gate_open$_DLATCH_N_  (.D(_000_),
    .Q(gate_open),
    .GATE_N(clk));
 sky130_fd_sc_hd__and2_1 _137_ (.A(clk),
    .B(gate_open),
    .X(gated_clock));
endmodule
"""


def test_registers_are_the_flip_flops():
    assert tuner_gate.registers(NETLIST) == ["\\code[0]$_DFFE_PN0P_", "_246_"]


def test_clock_probes_escape_names():
    text = tuner_gate.clock_probes(["\\code[0]$_DFFE_PN0P_", "_246_"])
    assert "always @(posedge dut.\\code[0]$_DFFE_PN0P_ .CLK) register_edges++;" in text
    assert "always @(posedge dut._246_.CLK) register_edges++;" in text
    with pytest.raises(LogicError):
        tuner_gate.clock_probes([])


# ------------------------------------------------------------------------------
# Flow reports
# ------------------------------------------------------------------------------

def test_worst_slack_known_answers():
    text = "report lines\nworst slack max 22.8706\nworst slack min -0.0125\n"
    assert tuner_flow.worst_slack(text, "max") == pytest.approx(22.8706)
    assert tuner_flow.worst_slack(text, "min") == pytest.approx(-0.0125)


def test_worst_slack_refuses_missing_garbled_or_unconstrained():
    for text in ("worst slack max 1.0\n", "worst slack max 1.0\nworst slack min x\n",
                 "worst slack max 1.0\nworst slack min 1e+30\n",
                 "worst slack max 1.0\nworst slack min 0.1\nworst slack min 0.2\n"):
        with pytest.raises(LogicError):
            tuner_flow.worst_slack(text, "min")


def test_metric_reads_counts(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 0,
                                "ratio": 0.5, "flag": True}))
    assert tuner_flow.metric(path, "detailedroute__route__drc_errors") == 3
    assert tuner_flow.metric(path, "detailedroute__antenna__violating__nets") == 0
    for key in ("absent", "ratio", "flag"):
        with pytest.raises(LogicError):
            tuner_flow.metric(path, key)
    path.write_text("{not json")
    with pytest.raises(LogicError):
        tuner_flow.metric(path, "detailedroute__route__drc_errors")
    with pytest.raises(LogicError):
        tuner_flow.metric(tmp_path / "missing.json", "detailedroute__route__drc_errors")


def test_klayout_count(tmp_path):
    path = tmp_path / "6_drc_count.rpt"
    path.write_text("7\n")
    assert tuner_flow.klayout_count(path) == 7
    for text in ("", "DRC not supported on this platform\n", "-1\n"):
        path.write_text(text)
        with pytest.raises(LogicError):
            tuner_flow.klayout_count(path)

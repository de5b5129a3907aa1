# ------------------------------------------------------------------------------
# test_benches.py -- trim choice, loop breaks and settling of the benches
# ------------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import filter_bench  # noqa: E402
import measure       # noqa: E402
import sim           # noqa: E402
import stab_bench    # noqa: E402
import startup_bench  # noqa: E402
import trim          # noqa: E402


def write_ac(path, freq, responses):
    """An ngspice wrdata AC file: frequency, then real and imaginary of each vector."""
    names = list(responses)
    header = " frequency " + " ".join(f"{name} {name}" for name in names)
    rows = []
    for index, f in enumerate(freq):
        fields = [f"{f:.10e}"]
        for name in names:
            value = responses[name][index]
            fields += [f"{value.real:.10e}", f"{value.imag:.10e}"]
        rows.append(" " + " ".join(fields))
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def write_tran(path, time, traces):
    names = list(traces)
    lines = [" time " + " ".join(names)]
    for index, t in enumerate(time):
        lines.append(" " + " ".join([f"{t:.10e}"] + [f"{traces[name][index]:.10e}" for name in names]))
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Trim search
# ------------------------------------------------------------------------------

def first_order_files(folder, corners):
    freq = np.logspace(5, 8, 121)
    for code, corner in corners.items():
        h = 1.0 / (1.0 + 1j * freq / corner)
        write_ac(folder / trim.response_files(code), freq, {"v(outp)": 0.5 * h, "v(outn)": -0.5 * h})


def test_trim_table_and_choice(tmp_path):
    corners = {code: 10e6 * 1.04 ** code for code in sim.CODES}
    first_order_files(tmp_path, corners)
    table = trim.corner_by_code(tmp_path)
    for code in sim.CODES:
        assert table[code] == pytest.approx(corners[code], rel=5e-3)
    assert trim.choose(table) == 9


def test_trim_choice_nearest_both_orders():
    rising = {code: 10e6 + 0.5e6 * code for code in sim.CODES}
    assert trim.choose(rising) == 8
    falling = {code: 20e6 - 0.5e6 * code for code in sim.CODES}
    assert trim.choose(falling) == 12
    assert trim.choose({3: 13.9e6, 4: 14.2e6}) == 3
    assert trim.choose({3: 14.2e6, 4: 13.9e6}) == 4


def counted(table):
    """An evaluate function over a known table that records the codes it was asked for."""
    asked = []

    def evaluate(code):
        asked.append(code)
        return table[code]
    return evaluate, asked


@pytest.mark.parametrize("target", [8.9e6, 10.0e6, 13.9e6, 14.0e6, 14.1e6, 17.3e6, 22.4e6, 30e6])
def test_bisection_picks_the_full_sweeps_code_on_a_rising_table(target):
    rising = {code: 9.0e6 * 1.05 ** code for code in sim.CODES}
    evaluate, asked = counted(rising)
    code, table = trim.bisect(evaluate, sim.CODES, target)
    assert code == trim.choose(rising, target)
    assert len(asked) == len(set(asked)) <= 6
    assert all(table[each] == rising[each] for each in table)
    for neighbour in (code - 1, code + 1):
        assert neighbour not in sim.CODES or neighbour in table


@pytest.mark.parametrize("target", [5e6, 12.2e6, 14.0e6, 19.9e6, 40e6])
def test_bisection_on_a_falling_table(target):
    falling = {code: 20e6 - 0.55e6 * code for code in sim.CODES}
    evaluate, _ = counted(falling)
    code, _ = trim.bisect(evaluate, sim.CODES, target, rising=False)
    assert code == trim.choose(falling, target)


def test_bisection_at_both_ends():
    rising = {code: 10e6 + 1e6 * code for code in sim.CODES}
    assert trim.bisect(counted(rising)[0], sim.CODES, 1e6)[0] == 0
    assert trim.bisect(counted(rising)[0], sim.CODES, 99e6)[0] == 15
    code, table = trim.bisect(counted(rising)[0], sim.CODES, 10.4e6)
    assert code == 0 and 1 in table and -1 not in table
    code, table = trim.bisect(counted(rising)[0], sim.CODES, 24.6e6)
    assert code == 15 and 14 in table and 16 not in table


def test_bisection_takes_the_nearer_code_from_either_side_and_the_lower_on_a_tie():
    assert trim.bisect(counted({3: 13.9e6, 4: 14.2e6})[0], [3, 4])[0] == 3
    assert trim.bisect(counted({3: 13.7e6, 4: 14.2e6})[0], [3, 4])[0] == 4
    assert trim.bisect(counted({3: 13.8e6, 4: 14.2e6})[0], [3, 4])[0] == 3


def test_bisection_refuses_a_table_out_of_order():
    table = {code: 10e6 + 1e6 * code for code in sim.CODES}
    table[3] = 18e6                                    # above code 7's 17 MHz
    with pytest.raises(measure.MeasureError):
        trim.bisect(counted(table)[0], sim.CODES)
    with pytest.raises(measure.MeasureError):
        trim.bisect(counted({code: 14e6 for code in sim.CODES})[0], sim.CODES)
    with pytest.raises(measure.MeasureError):
        trim.bisect(counted({})[0], [])


def test_trim_missing_code_fails(tmp_path):
    first_order_files(tmp_path, {code: 14e6 for code in sim.CODES if code != 5})
    with pytest.raises(measure.MeasureError):
        trim.corner_by_code(tmp_path)


# ------------------------------------------------------------------------------
# Common-mode loop breaks
# ------------------------------------------------------------------------------

def test_broken_netlist_splits_every_pcm():
    text = stab_bench.broken_netlist()
    sections = [name for name in stab_bench.SECTIONS if f".subckt {name} " in text]
    assert sections
    for loop in stab_bench.LOOPS:
        assert text.count(f"vbrk_{loop} pcm_{loop}_g pcm_{loop} dc 0 ac 0") == len(sections)
        assert text.count(f"ibrk_{loop} 0 pcm_{loop}_g dc 0 ac 0") == len(sections)
        assert len([line for line in text.splitlines()
                    if line.startswith(f"xg{loop} ") and f" pcm_{loop}_g " in line]) == len(sections)


EXTRACTED = """* bq2, extracted by Magic
.subckt bq2 inp inn outp outn rng vcm pbias nbias vdd vss
X1 vdd pcm_{loop} outp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2
X2 outn pcm_{loop} vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2
X3 vdd pcm_{loop} pcm_{loop} vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2
X4 xc_cs2 vcm pcm_{loop} vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2
Cw1 ap pcm_{loop} 1e-15
.ends bq2
"""


def extracted(loops=stab_bench.LOOPS):
    lines = EXTRACTED.splitlines()
    body = [line.format(loop=loop) for loop in loops for line in lines[2:-1]]
    return "\n".join(lines[:2] + body + lines[-1:]) + "\n"


def test_broken_extraction_moves_only_the_load_gates():
    text = stab_bench.broken_extraction(extracted())
    for loop in stab_bench.LOOPS:
        assert f"vdd pcm_{loop}_g outp vdd" in text
        assert f"outn pcm_{loop}_g vdd vdd" in text
        assert f"vdd pcm_{loop} pcm_{loop} vdd" in text
        assert f"xc_cs2 vcm pcm_{loop} vss" in text
        assert f"Cw1 ap pcm_{loop} 1e-15" in text
        assert text.count(f"vbrk_{loop} pcm_{loop}_g pcm_{loop} dc 0 ac 0") == 1
    lines = text.splitlines()
    assert lines[-1] == ".ends bq2"
    assert lines[-2] == "ibrk_int 0 pcm_int_g dc 0 ac 0"


def test_broken_extraction_refuses_a_missing_loop():
    with pytest.raises(sim.SimError, match="pcm_int"):
        stab_bench.broken_extraction(extracted(("in", "fb", "damp")))


def test_broken_extraction_refuses_a_netlist_without_the_section():
    with pytest.raises(sim.SimError, match="no .subckt bq2"):
        stab_bench.broken_extraction("* nothing\n.subckt gm a b\n.ends\n")


def test_broken_netlist_refuses_a_netlist_without_the_cells(monkeypatch):
    monkeypatch.setattr(sim, "filter_netlist", lambda text=None: "xgin a b c d pcm_x pbias nbias vdd vss gm\n")
    with pytest.raises(sim.SimError):
        stab_bench.broken_netlist()


def section_text(copies, loops=stab_bench.LOOPS, drivers=None):
    """A bq1 with every gm cell and its cmfb placed copies times."""
    lines = [".subckt bq1 inp inn outp outn rng vcm pbias nbias vdd vss"]
    for loop in loops:
        for index in range(copies):
            suffix = "" if index == 0 else str(index + 1)
            lines.append(f"xg{loop}{suffix} a b c d pcm_{loop} pbias nbias vdd vss gm")
        for index in range(copies if drivers is None else drivers):
            suffix = "" if index == 0 else str(index + 1)
            lines.append(f"xc{loop}{suffix} c d vcm pcm_{loop} nbias vdd vss cmfb")
    return "\n".join(lines + [".ends bq1", ""])


@pytest.mark.parametrize("copies", [1, 2])
def test_broken_netlist_moves_every_parallel_gate_and_probes_once(monkeypatch, copies):
    monkeypatch.setattr(sim, "filter_netlist", lambda text=None: section_text(copies))
    text = stab_bench.broken_netlist()
    for loop in stab_bench.LOOPS:
        assert len(re.findall(rf"(?m)^xg{loop}\d*\s.*\spcm_{loop}_g\s", text)) == copies
        assert len(re.findall(rf"(?m)^xc{loop}\d*\s.*\spcm_{loop}\s", text)) == copies
        assert len(re.findall(rf"(?m)^vbrk_{loop}\s", text)) == 1
        assert len(re.findall(rf"(?m)^ibrk_{loop}\s", text)) == 1
    assert "xgint" in text and "pcm_int_g" in text


def test_broken_netlist_refuses_a_twin_without_its_cmfb(monkeypatch):
    monkeypatch.setattr(sim, "filter_netlist", lambda text=None: section_text(2, drivers=1))
    with pytest.raises(sim.SimError, match="2 gm cells and 1 cmfb"):
        stab_bench.broken_netlist()


def loop_files(folder, tag, loop, freq, loop_gain, source, load):
    """Both injections of a loop T with driver impedance Zs and gate impedance Zl."""
    amplification = loop_gain * (source + load) / load
    base = "xdut.xbq1"
    names = (f"v({base}.pcm_{loop}_g)", f"v({base}.pcm_{loop})", f"i(v.{base}.vbrk_{loop})")
    # Series source of 1 V: v_x = v_y + 1, v_y = -A v_x - Zs v_x / Zl.
    forward = 1.0 / (1.0 + amplification + source / load)
    write_ac(folder / f"{tag}_v.txt", freq,
             {names[0]: forward, names[1]: forward - 1.0, names[2]: -forward / load})
    # Shunt current of 1 A at the gate side: node voltage v, driver current (v + A v) / Zs into it.
    node = 1.0 / (1.0 / load + (1.0 + amplification) / source)
    write_ac(folder / f"{tag}_i.txt", freq,
             {names[0]: node, names[1]: node, names[2]: 1.0 - node / load})


def test_loop_gain_recovers_a_known_margin(tmp_path):
    freq = np.logspace(3, 9, 241)
    s = 1j * freq
    loop_gain = 40.0 / ((1 + s / 50e3) * (1 + s / 8e6))
    source = np.full(freq.shape, 25e3 + 0j)
    load = 1.0 / (s * 2 * math.pi * 0.2e-12)
    loop_files(tmp_path, "case", "in", freq, loop_gain, source, load)
    got_freq, got = stab_bench.loop_gain(tmp_path, "bq1", "in", "case")
    assert np.allclose(got, loop_gain, rtol=1e-6)
    crossing = np.sqrt(0.5 * (math.sqrt((8e6 ** 2 + 50e3 ** 2) ** 2 + 4 * (1600 - 1) * (8e6 * 50e3) ** 2)
                              - 8e6 ** 2 - 50e3 ** 2))
    expected = 180 - math.degrees(math.atan(crossing / 50e3) + math.atan(crossing / 8e6))
    assert measure.phase_margin(got_freq, got) == pytest.approx(expected, abs=0.5)


# ------------------------------------------------------------------------------
# Start-up settling
# ------------------------------------------------------------------------------

def startup_case(folder, tag, ramp, tau, stuck=None):
    time = np.linspace(0.0, ramp + 25e-6, 5001)
    after = np.clip(time - ramp, 0.0, None)
    rise = np.where(time < ramp, 0.0, 1.0 - np.exp(-after / tau))
    reference = {"i(vdd)": -1e-3}
    traces = {"i(vdd)": -1e-3 * rise}
    for node in startup_bench.nodes():
        reference[node] = 1.1
        traces[f"v({node})"] = 1.1 * rise
    if stuck:
        traces[f"v({stuck})"] = np.zeros_like(time)
    write_tran(folder / f"{tag}.txt", time, traces)
    return reference


def test_settling_counts_from_the_end_of_the_ramp(tmp_path):
    reference = startup_case(tmp_path, "slow", 1e-6, 2e-6)
    seconds, _ = startup_bench.settling(tmp_path, "slow", 1e-6, reference)
    # The bias nodes, held to 5 mV of 1.1 V, arrive last, at tau ln(1.1 / 0.005).
    assert seconds == pytest.approx(2e-6 * math.log(1.1 / 0.005), rel=0.01)


def test_settling_fails_on_a_node_that_never_arrives(tmp_path):
    reference = startup_case(tmp_path, "stuck", 1e-6, 1e-6, stuck="xdut.xbq2.ap")
    with pytest.raises(sim.SimError):
        startup_bench.settling(tmp_path, "stuck", 1e-6, reference)


def operating_point_log(current, levels=None):
    levels = levels or {}
    return f"i(vdd) = {current}\n" + "".join(f"v({node}) = {levels.get(node, 1.1)}\n" for node in startup_bench.nodes())


def test_reference_refuses_a_dead_bias():
    with pytest.raises(sim.SimError):
        startup_bench.reference(operating_point_log(-2.0e-7))
    assert startup_bench.reference(operating_point_log(-1.2e-3))["i(vdd)"] == pytest.approx(-1.2e-3)


def test_reference_refuses_a_latched_node():
    latched = {"xdut.xbq2.ap": 1.46, "xdut.xbq2.an": 1.46}
    with pytest.raises(sim.SimError):
        startup_bench.reference(operating_point_log(-1.2e-3, latched))
    low = {"xdut.mid1p": 0.95, "xdut.mid1n": 0.95}
    with pytest.raises(sim.SimError):
        startup_bench.reference(operating_point_log(-1.2e-3, low))
    near = {"xdut.mid1p": 1.15, "xdut.mid1n": 1.15, "outp": 0.45, "outn": 0.45}
    assert startup_bench.reference(operating_point_log(-1.2e-3, near))["outp"] == pytest.approx(0.45)


# ------------------------------------------------------------------------------
# Printed values
# ------------------------------------------------------------------------------

RC_DECK = """* rc low-pass
v1 in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1n
.control
set wr_singlescale
set wr_vecnames
.endc
.end
"""


def test_session_runs_batches_on_one_parse(tmp_path):
    with sim.Session(tmp_path, "rc", RC_DECK, timeout=60) as session:
        session.send(["ac dec 10 1k 10meg", "wrdata first.txt v(out)"], ["first.txt"])
        session.send(["alter r1 2k", "ac dec 10 1k 10meg", "wrdata second.txt v(out)"], ["second.txt"])
    first = measure.read_wrdata(tmp_path / "first.txt", ["v(out)"])
    second = measure.read_wrdata(tmp_path / "second.txt", ["v(out)"])
    # A single pole at 1/(2 pi R C): 159.2 kHz, then half that
    assert measure.f3db(first["frequency"], first["v(out)"]) == pytest.approx(159.15e3, rel=0.02)
    assert measure.f3db(second["frequency"], second["v(out)"]) == pytest.approx(79.58e3, rel=0.02)


def test_session_fails_on_an_error_or_a_missing_output(tmp_path):
    with sim.Session(tmp_path, "rc", RC_DECK, timeout=60) as session:
        with pytest.raises(sim.SimError):
            session.send(["ac dec 10 1k 10meg", "wrdata out.txt v(nosuchnode)"], ["out.txt"])
    with sim.Session(tmp_path, "rc", RC_DECK, timeout=60) as session:
        with pytest.raises(sim.SimError):
            session.send(["echo nothing written"], ["never.txt"])
        session.close()
        with pytest.raises(sim.SimError):
            session.send(["ac dec 10 1k 10meg"])


def test_nodesets_come_from_the_printed_operating_point():
    log = "\n".join(f"v({node}) = {0.5 + 0.01 * index:.6e}" for index, node in enumerate(sim.HINT_NODES))
    lines = sim.nodesets(log).splitlines()
    assert lines[0] == f".nodeset v({sim.HINT_NODES[0]})=0.5"
    assert lines[-1] == f".nodeset v({sim.HINT_NODES[-1]})={0.5 + 0.01 * (len(sim.HINT_NODES) - 1):.6g}"
    assert len(lines) == len(sim.HINT_NODES)
    with pytest.raises(sim.SimError):
        sim.nodesets(log.replace(f"v({sim.HINT_NODES[3]})", "v(elsewhere)"))


def test_windows_hold_whole_periods_after_the_settling():
    (start, stop), tran = filter_bench.window(filter_bench.ACR_SPAN, filter_bench.ACR_STEP)
    assert (start, stop) == pytest.approx((0.5e-6, 1.5e-6))
    assert tran == "tran 5e-10 1.5e-06 0 5e-10"
    for tone in (filter_bench.TONE_LOW, filter_bench.TONE_HIGH):
        assert (stop - start) * tone == pytest.approx(round((stop - start) * tone))
    (start, stop), tran = filter_bench.window(filter_bench.HD3_PERIODS / 3e6, filter_bench.HD3_STEP)
    assert (stop - start) * 3e6 == pytest.approx(2.0) and start == pytest.approx(0.5e-6)
    assert tran.startswith("tran 1e-09 1.16667e-06 ")
    (start, stop), _ = filter_bench.window(2 / 1e6, filter_bench.HD3_STEP, narrow=True)
    assert (start, stop) == pytest.approx((2e-6, 4e-6))


def test_printed_reads_the_last_value():
    log = "onoise_total = 1.0e-04\nonoise_total = 2.85e-04\n"
    assert sim.printed(log, "onoise_total") == pytest.approx(2.85e-4)


def test_printed_fails_on_missing_or_garbled():
    with pytest.raises(sim.SimError):
        sim.printed("nothing here\n", "onoise_total")
    with pytest.raises(sim.SimError):
        sim.printed("onoise_total = nan?x\n", "onoise_total")


def test_code_bits_and_range():
    assert sim.code_bits(9) == [1, 0, 0, 1]
    assert sim.code_bits(6) == [0, 1, 1, 0]
    with pytest.raises(sim.SimError):
        sim.code_bits(16)


def test_exit_code_reports_a_failed_run(capsys):
    def broken():
        raise sim.SimError("ngspice wrote no ac.txt")

    assert sim.exit_code("ac", broken) == 1
    assert "ac: ngspice wrote no ac.txt" in capsys.readouterr().err
    assert sim.exit_code("ac", lambda: None) == 0


def test_ramp_lines_set_every_pin_of_the_session():
    lines = startup_bench.ramp_lines(9, True, 1e-4, 1.62)
    assert lines[0] == "alter @vdd[pwl] = [ 0 0 0.0001 1.62 ]"
    assert "alter @vt0[dc] = 1.62" in lines and "alter @vt3[pwl] = [ 0 0 0.0001 1.62 ]" in lines
    assert "alter @vt1[dc] = 0" in lines and "alter @vt2[pwl] = [ 0 0 0.0001 0 ]" in lines
    assert "alter @vrng[dc] = 1.62" in lines
    assert lines[-1] == f"alter @vsn[pwl] = [ 0 0 0.0001 {sim.INPUT_CM:g} ]"
    assert "alter @vrng[dc] = 0" in startup_bench.ramp_lines(0, False, 1e-6, 1.8)
    ramped = [line.split()[0] for line in sim.fixture(15, True, ramp=1e-6).splitlines() if "pwl(0 0 1e-06" in line]
    assert sorted(ramped) == ["vdd", "vrng", "vsn", "vsp", "vt0", "vt1", "vt2", "vt3"]


def test_ramped_fixture_raises_every_high_source_together():
    text = sim.fixture(9, True, ramp=1e-6)
    ramped = [line.split()[0] for line in text.splitlines() if "pwl(0 0 1e-06" in line]
    assert sorted(ramped) == ["vdd", "vrng", "vsn", "vsp", "vt0", "vt3"]
    assert "vt1 t1 0 {vdd*0}" in text and "vt2 t2 0 {vdd*0}" in text
    assert "pwl" not in sim.fixture(9, True)


# ------------------------------------------------------------------------------
# Linearity figures
# ------------------------------------------------------------------------------

def test_linearity_figures_from_known_laws(tmp_path):
    import linearity
    gain, c, a0 = 0.9, 0.4, 1.2
    im3_window, _ = filter_bench.window(linearity.IM3_SPAN, linearity.STEP)
    p1db_window, _ = filter_bench.window(filter_bench.HD3_PERIODS / linearity.P1DB_TONE, linearity.STEP)
    t = np.linspace(0.0, im3_window[1], 50001)
    for index, level in enumerate(linearity.IM3_LEVELS):
        x = level * (np.sin(2 * np.pi * linearity.TONES[0] * t) + np.sin(2 * np.pi * linearity.TONES[1] * t))
        y = gain * (x - c * x ** 3)
        write_tran(tmp_path / linearity.im3_file(index), t, {"v(outp)": y / 2, "v(outn)": -y / 2})
    t = np.linspace(0.0, p1db_window[1], 20001)
    for index, level in enumerate(linearity.P1DB_LEVELS):
        y = gain * level / (1 + (level / a0) ** 2) * np.sin(2 * np.pi * linearity.P1DB_TONE * t)
        write_tran(tmp_path / linearity.p1db_file(index), t, {"v(outp)": y / 2, "v(outn)": -y / 2})
    result = linearity.figures(tmp_path, 7, gain, im3_window, p1db_window)
    assert result["code"] == 7 and result["gain3_db"] == pytest.approx(20 * math.log10(gain))
    for entry in result["im3"]:
        assert entry["iip3"] == pytest.approx(math.sqrt(4 / (3 * c)), rel=0.02)
    assert result["slope"] == pytest.approx(3.0, abs=0.05)
    assert result["p1db_in"] == pytest.approx(0.3493 * a0, rel=0.02)
    assert result["p1db_out"] == pytest.approx(0.3493 * a0 * gain * 10 ** (-1 / 20), rel=0.02)
    (tmp_path / linearity.p1db_file(3)).write_text("garbled\n")
    with pytest.raises(measure.MeasureError):
        linearity.figures(tmp_path, 7, gain, im3_window, p1db_window)

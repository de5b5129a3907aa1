#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# stab_bench.py -- common-mode loop margins of every transconductor
# ------------------------------------------------------------------------------

import re
import sys

import measure
import sim

LOOPS      = ("in", "fb", "damp", "int")
NODE_A     = ("in", "fb", "damp")          # three loops share node a
SECTIONS   = ("bq1", "bq2")
# The lowest crossover of every loop, code, range and corner is 100 kHz (ff_rc_high,
# code 0, narrow) and no loop gain is below 4.7 at 10 kHz, so the sweep starts two
# decades below it, on the same grid as from 1 Hz.
SWEEP      = "ac dec 20 1k 1g"


def probe_pair(loop):
    return (f"vbrk_{loop} pcm_{loop}_g pcm_{loop} dc 0 ac 0\n"
            f"ibrk_{loop} 0 pcm_{loop}_g dc 0 ac 0\n")


def broken_netlist():
    """Each gm cell's pcm gate is split from its cmfb output by a probe pair.

    Only the sections still drawn as schematics are in this text; a drawn bq2
    is split in its extraction (broken_extraction).
    """
    text = sim.filter_netlist()
    sections = [section for section in SECTIONS if re.search(rf"(?mi)^\.subckt\s+{section}\s", text)]
    if not sections:
        raise sim.SimError("the filter netlist holds no biquad schematic to break")
    for loop in LOOPS:
        # A section may place a cell and its cmfb more than once in parallel
        # (xgin, xgin2, ...); every copy's gate moves to the probe, which sits
        # once in each section, after its first cmfb of the loop.
        gate = re.compile(rf"(?m)^(xg{loop}\d*\s+(?:\S+\s+){{4}})pcm_{loop}(\s)")
        text, count = gate.subn(rf"\1pcm_{loop}_g\2", text)
        drivers = len(re.findall(rf"(?m)^xc{loop}\d*\s+(?:\S+\s+){{3}}pcm_{loop}\s", text))
        if count < len(sections) or count != drivers:
            raise sim.SimError(f"found {count} gm cells and {drivers} cmfb cells on pcm_{loop} "
                               f"in {len(sections)} sections")
        text, probes = re.subn(rf"(?m)^(xc{loop}\s.*\n)", lambda match: match.group(1) + probe_pair(loop), text)
        if probes != len(sections):
            raise sim.SimError(f"found {probes} first cmfb cells of loop {loop}, expected {len(sections)}")
    return text


def broken_extraction(text, section="bq2"):
    """Split the pcm gates of a drawn section's flat extracted netlist.

    In the extraction a pcm net joins the cmfb diode (gate on its own drain or
    source) and the gm cell's pcm-share loads (gate on pcm, channel from vdd to
    a node); only the loads' gates move to the probe.
    """
    start = re.search(rf"(?mi)^\.subckt\s+{section}\s.*$", text)
    end = re.search(rf"(?mi)^\.ends\b.*$", text[start.end():]) if start else None
    if start is None or end is None:
        raise sim.SimError(f"no .subckt {section} in the extracted netlist")
    body = text[start.end():start.end() + end.start()].split("\n")
    for loop in LOOPS:
        net, moved = f"pcm_{loop}", 0
        for index, line in enumerate(body):
            words = line.split()
            if len(words) < 6 or not words[0].lower().startswith("x") or "pfet" not in words[5]:
                continue
            if words[2] == net and net not in (words[1], words[3]):
                words[2] = f"{net}_g"
                body[index] = " ".join(words)
                moved += 1
        if moved < 2:
            raise sim.SimError(f"found {moved} load gates on {net} in the extracted {section}, expected two or more")
        body.append(probe_pair(loop).rstrip("\n"))
    body = [line for line in body if line.strip()]
    return text[:start.end()] + "\n" + "\n".join(body) + "\n" + text[start.end() + end.start():]


def broken_files(folder):
    """The run's netlist files, with a drawn section's copy split and written to the folder."""
    files = []
    for path in sim.netlist_files():
        if sim.defines(path, "bq2"):
            copy = folder / f"broken_{path.name}"
            copy.write_text(broken_extraction(path.read_text()))
            path = copy
        files.append(path)
    return files


def probe(section, loop, kind):
    return f"@{kind}.xdut.x{section}.{kind}brk_{loop}[acmag]"


def vectors(section, loop):
    base = f"xdut.x{section}"
    return f"v({base}.pcm_{loop}_g) v({base}.pcm_{loop}) i(v.{base}.vbrk_{loop})"


def measurement(section, group, tag):
    """Voltage then current injection into every loop of the group at once."""
    lines = []
    for kind, other in (("v", "i"), ("i", "v")):
        for loop in group:
            lines += [f"alter {probe(section, loop, kind)} = 1", f"alter {probe(section, loop, other)} = 0"]
        lines += [SWEEP, f"wrdata {tag}_{kind}.txt " + " ".join(vectors(section, loop) for loop in group)]
    for loop in group:
        lines.append(f"alter {probe(section, loop, 'i')} = 0")
    return lines


def loop_gain(folder, section, loop, tag):
    base = f"xdut.x{section}"
    names = [f"v({base}.pcm_{loop}_g)", f"v({base}.pcm_{loop})", f"i(v.{base}.vbrk_{loop})"]
    voltage = measure.read_wrdata(folder / f"{tag}_v.txt", names)
    current = measure.read_wrdata(folder / f"{tag}_i.txt", names)
    tv = -voltage[names[1]] / voltage[names[0]]
    ti = current[names[2]] / (1.0 - current[names[2]])
    return voltage["frequency"], measure.middlebrook(tv, ti)


def plan():
    """Every single loop with the others closed, and node a's three loops broken together."""
    groups = []
    for section in SECTIONS:
        groups += [(section, (loop,), f"{section}_{loop}") for loop in LOOPS]
        groups.append((section, NODE_A, f"{section}_nodea"))
    return groups


def measure_loops(point, folder):
    # Only the probe vectors are kept: a full save of 80 sweeps of the
    # extracted filter held every node of it and ran out of memory.
    kept = " ".join(vectors(section, loop) for section in SECTIONS for loop in LOOPS)
    lines, expected, reads = [f"save {kept}"], [], []
    for code, narrow in sim.EXTREMES:
        label = sim.condition_label(code, narrow)
        lines += [sim.set_code(code, point.vdd), f"alter vrng dc = {point.vdd * narrow:g}"]
        for section, group, tag in plan():
            lines += measurement(section, group, f"{label}_{tag}")
            expected += [f"{label}_{tag}_v.txt", f"{label}_{tag}_i.txt"]
            reads += [(label, section, loop, f"{label}_{tag}", len(group) > 1) for loop in group]
    netlist, files = broken_netlist(), broken_files(folder)
    # Every sweep solves its operating point again; nodesets from one first
    # operating point (code 0, wide range) start each of the 80 near its answer.
    hint = sim.run(folder, "hint", sim.deck("suband operating point for the nodesets", point, folder,
                                            sim.fixture(0, False), sim.hint_control(), netlist=netlist, files=files))
    text = sim.deck("suband common-mode loops", point, folder, sim.fixture(0, False) + sim.nodesets(hint),
                    "\n".join(lines), netlist=netlist, files=files, solver="klu-nodeset")
    sim.run(folder, "stab", text, expected)
    for label, section, loop, tag, joint in reads:
        freq, gain = loop_gain(folder, section, loop, tag)
        how = "node a broken together" if joint else "alone, others closed"
        if loop in NODE_A and not joint and abs(gain).max() < 1.0:
            # With two loops of the node closed, one loop's return peaks below unity by
            # construction, so only the joint break gives this node's margin.
            print(f"{label} {section} {loop:5s} {how:22s} peak gain {abs(gain).max():.2f}, no crossover")
            continue
        margin = measure.phase_margin(freq, gain)
        print(f"{label} {section} {loop:5s} {how:22s} {margin:6.1f} deg")
        print(f"cm_pm_deg = {margin:.4g}")


def main():
    point = sim.Point.from_signoff()
    return sim.exit_code("stab", measure_loops, point, sim.work_folder("stab"))


if __name__ == "__main__":
    sys.exit(main())

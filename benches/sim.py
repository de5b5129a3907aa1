# ------------------------------------------------------------------------------
# sim.py -- ngspice decks and runs for the Suband benches
# ------------------------------------------------------------------------------

import os
import queue
import re
import subprocess
import sys
import threading
import time
from dataclasses import dataclass
from pathlib import Path

import measure

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("gm", "cmfb", "capbank", "cpad", "bias", "cmref", "nodecm", "buffer", "mctl", "mdiv", "comparator")

INPUT_CM      = 1.1           # V, mixer output common mode
SOURCE_OHM    = 150           # mixer load resistor per side
SOURCE_CAP    = "1.6p"        # mixer output capacitance per side
LOAD_CAP      = "2p"          # next stage per output
TRIM_TEMP     = 27            # C, trim search condition
TRIM_VDD      = 1.8           # V
TARGET_HZ     = 14e6
CODES         = range(16)


class SimError(RuntimeError):
    """An ngspice run that failed or left no usable result."""


# ------------------------------------------------------------------------------
# Operating point of a run
# ------------------------------------------------------------------------------

@dataclass
class Point:
    corner: str
    process: str
    res: str
    cap: str
    temp: float
    vdd: float
    seed: str = ""

    @classmethod
    def from_signoff(cls):
        env = os.environ
        return cls(env["SIGNOFF_CORNER"], env["SIGNOFF_PROCESS"], env.get("SIGNOFF_RES", "typ"),
                   env.get("SIGNOFF_CAP", "typ"), float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_VDD"]),
                   env.get("SIGNOFF_SEED", ""))

    @classmethod
    def named(cls, corner, temp=None, vdd=None):
        table = {"tt": ("tt", "typ", "typ", 27, 1.8),
                 "ss": ("ss", "high", "high", -40, 1.62),
                 "ff": ("ff", "low", "low", 85, 1.98),
                 "ss_rc_low": ("ss", "low", "low", -40, 1.62),
                 "ff_rc_high": ("ff", "high", "high", 85, 1.98)}
        if corner not in table:
            raise SimError(f"unknown corner {corner!r}; use one of {', '.join(table)}")
        process, res, cap, default_temp, default_vdd = table[corner]
        return cls(corner, process, res, cap, default_temp if temp is None else float(temp),
                   default_vdd if vdd is None else float(vdd))


def in_signoff():
    return "SIGNOFF_HEADER" in os.environ


def work_folder(name):
    if in_signoff():
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = ROOT / "build" / "sch" / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


# ------------------------------------------------------------------------------
# Models and cells
# ------------------------------------------------------------------------------

def _kit_header(point, folder):
    """Model cards for a run outside signoff. Passive corners ride on the process section."""
    combined = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    library = (combined / "sky130.lib.spice").read_text()
    section = re.search(rf"(?ms)^\.lib {point.process}\s*$(.*?)^\.endl", library)
    if section is None:
        raise SimError(f"no section {point.process} in {combined / 'sky130.lib.spice'}")
    body = section.group(1)
    if point.res != "typ":
        body = body.replace("parameters_res_nom", f"parameters_res_{point.res}")
        body = body.replace("parameters_cap_nom", f"parameters_cap_{point.cap}")
        body = body.replace("res_typical__cap_typical", f"res_{point.res}__cap_{point.cap}")
    body = re.sub(r"(?m)^\.include (\S+)", lambda match: f".include {combined / match.group(1)}", body)
    header = folder / "header.spice"
    header.write_text(f"{body}\n.temp {point.temp:g}\n.param vdd={point.vdd:g}\n")
    return header


def header_file(point, folder):
    if in_signoff():
        return Path(os.environ["SIGNOFF_HEADER"])
    return _kit_header(point, folder)


# The drawn core as signoff extracts it; outside signoff every run takes bq2
# from here, because its schematic carries none of the layout's capacitance.
EXTRACTED_BQ2 = ROOT / "build" / "extracted" / "bq2.spice"


def netlist_files():
    if in_signoff():
        return [Path(os.environ["SIGNOFF_NETLIST"])]
    files = [ROOT / "build" / "xschem" / f"{cell}.spice" for cell in CELLS]
    missing = [str(path) for path in files if not path.exists()]
    if missing:
        raise SimError(f"netlists missing, run make netlist: {', '.join(missing)}")
    if not EXTRACTED_BQ2.exists():
        raise SimError(f"no extracted bq2 at {EXTRACTED_BQ2}, run make pex")
    return files + [EXTRACTED_BQ2]


def filter_netlist(text=None):
    """The levels above the leaf cells; a bench may hand in a changed copy."""
    if text is not None:
        return text
    parts = [(ROOT / "spice" / name).read_text() for name in levels()]
    return "\n".join(re.sub(r"(?m)^\.include .*$", "", part) for part in parts)


def levels():
    """SPICE levels above the leaf cells that the run still needs.

    Inside signoff, a drawn level comes from the extracted netlist that signoff
    hands over, so its schematic is left out. Outside signoff it always comes
    from the extraction (netlist_files).
    """
    names = ["bq1.spice", "bq2.spice", "suband.spice"]
    if not in_signoff() or defines(Path(os.environ["SIGNOFF_NETLIST"]), "bq2"):
        names.remove("bq2.spice")
    return names


def defines(path, subckt):
    if not path.exists():
        raise SimError(f"no netlist at {path}")
    return re.search(rf"(?im)^\s*\.subckt\s+{re.escape(subckt)}\s", path.read_text()) is not None


# ------------------------------------------------------------------------------
# Testbench around the filter
# ------------------------------------------------------------------------------

def set_code(code, vdd):
    """Control lines that move the trim pins to a code at a given supply."""
    return "\n".join(f"alter vt{bit} dc = {vdd * value:g}" for bit, value in enumerate(code_bits(code)))


def code_bits(code):
    if code not in CODES:
        raise SimError(f"trim code {code} is outside 0..15")
    return [(code >> bit) & 1 for bit in range(4)]


def fixture(code, narrow, source="", ramp=None):
    """Supply, static pins, the mixer's source impedance and the output loads.

    With a ramp (seconds), the supply, every pin held at vdd and the input
    common mode rise together from 0 V; dc keeps the full levels for op.
    """
    bits = code_bits(code)
    rising = f" pwl(0 0 {ramp:g} {{vdd}})" if ramp else ""

    def level(high):
        return f"dc {{vdd}}{rising}" if high and ramp else f"{{vdd*{int(high)}}}"

    pins = "\n".join(f"vt{bit} t{bit} 0 {level(bits[bit])}" for bit in range(4))
    wave_p = f" {source.format(sign='')}" if source else ""
    wave_n = f" {source.format(sign='-')}" if source else ""
    if ramp:
        wave_p = wave_n = f"{wave_p} pwl(0 0 {ramp:g} {INPUT_CM})"
    supply = f"dc {{vdd}}{rising}" if ramp else "{vdd}"
    return f"""
vdd  vdd 0 {supply}
vrng rng 0 {level(narrow)}
{pins}
vsp  sp  0 dc {INPUT_CM} ac 0.5{wave_p}
vsn  sn  0 dc {INPUT_CM} ac -0.5{wave_n}
rsp  sp  inp {SOURCE_OHM}
rsn  sn  inn {SOURCE_OHM}
cinp inp 0 {SOURCE_CAP}
cinn inn 0 {SOURCE_CAP}
xdut inp inn outp outn rng t3 t2 t1 t0 vdd 0 suband
cldp outp 0 {LOAD_CAP}
cldn outn 0 {LOAD_CAP}
"""


# The filter's own nodes between its blocks: nodesets on them start a direct
# Newton iteration close enough to converge in tens of iterations instead of
# the hundreds of gmin stepping.
HINT_NODES = ("outp", "outn", "xdut.mid1p", "xdut.mid1n", "xdut.mid2p", "xdut.mid2n",
              "xdut.nbias", "xdut.pbias", "xdut.vcm", "xdut.vcmi")


def nodesets(log):
    """.nodeset lines from an operating point that printed every hint node."""
    return "\n".join(f".nodeset v({node})={printed(log, f'v({node})'):.6g}" for node in HINT_NODES) + "\n"


def hint_control():
    return "op\nprint " + " ".join(f"v({node})" for node in HINT_NODES)


# Codes 0 and 15 in both ranges bound the current and the node capacitance that a
# common-mode loop or a start-up sees.
EXTREMES = [(0, False), (15, False), (0, True), (15, True)]


def condition_label(code, narrow):
    return f"c{code:02d}_{'narrow' if narrow else 'wide'}"


# Solver options of a deck. KLU factors the filter's matrix several times faster
# than Sparse, but breaks .noise (its runs keep Sparse). The direct Newton
# iteration from zero does not converge on this filter (tried up to 400
# iterations), so every operating point starts at gmin stepping.
# A deck with nodesets near its answer keeps the direct iteration ("klu-nodeset").
SOLVERS = {"klu": ".option klu noopiter", "sparse": ".option noopiter", "klu-nodeset": ".option klu"}


def deck(title, point, folder, body, control, netlist=None, files=None, solver="klu"):
    if solver not in SOLVERS:
        raise SimError(f"unknown solver {solver!r}; use one of {', '.join(SOLVERS)}")
    includes = [header_file(point, folder), *(netlist_files() if files is None else files)]
    lines = [f"* {title}", *(f".include {path}" for path in includes), filter_netlist(netlist), body, SOLVERS[solver],
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", control.strip(), ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Running ngspice
# ------------------------------------------------------------------------------

FAILURE = re.compile(r"(?im)^\s*(error\b.*|.*fatal.*|.*simulation\(s\) aborted.*|.*singular matrix.*|.*timestep too small.*)$")


# The PDK's models expect HSPICE-style nf and W handling; signoff sets the same
# through its own start-up file, so runs outside it get these lines.
SPICE_INIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def _write_deck(folder, name, text):
    """The deck and, outside signoff, the start-up file beside it; returns the deck's and its log's paths."""
    if not in_signoff():
        (folder / ".spiceinit").write_text(SPICE_INIT)
    path = folder / f"{name}.sp"
    path.write_text(text)
    return path, folder / f"{name}.log"


def _clear(folder, outputs):
    for output in outputs:
        (folder / output).unlink(missing_ok=True)


def _check(path, log, printout, outputs, returncode=0):
    """A failure line, a non-zero exit or a missing output fails the run."""
    problems = FAILURE.findall(printout)
    if returncode != 0 or problems:
        detail = "; ".join(line.strip() for line in problems[:3]) or f"exit code {returncode}"
        raise SimError(f"ngspice failed on {path}: {detail}")
    absent = [output for output in outputs if not (path.parent / output).exists()]
    if absent:
        raise SimError(f"ngspice wrote no {', '.join(absent)}; see {log}")


def run(folder, name, text, outputs=()):
    """Run one deck; every file in outputs must exist afterwards."""
    path, log = _write_deck(folder, name, text)
    _clear(folder, outputs)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=3600)
    log.write_text(done.stdout + done.stderr)
    _check(path, log, done.stdout + done.stderr, outputs, done.returncode)
    return log.read_text()


class Session:
    """One ngspice process in pipe mode: the deck is parsed once, then fed
    control lines a batch at a time, each batch ending at an echoed marker.

    A bench that decides its next analysis from the last one's result (a trim
    search) pays the parse of the filter once instead of once a run.
    """

    MARKER = "@@suband batch"

    def __init__(self, folder, name, text, timeout=3600):
        self.folder, self.timeout, self.count = Path(folder), timeout, 0
        self.path, self.log = _write_deck(self.folder, name, text)
        self.lines = queue.Queue()
        self.transcript = []
        self.process = subprocess.Popen(["ngspice", "-p", self.path.name], cwd=self.folder, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        threading.Thread(target=self._read, daemon=True).start()
        self.send([])                      # the deck's own .control lines

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def send(self, commands, outputs=()):
        """Run control lines; every file in outputs must exist afterwards. Returns their printout."""
        self.count += 1
        marker = f"{self.MARKER} {self.count}"
        _clear(self.folder, outputs)
        try:
            self.process.stdin.write("\n".join([*commands, f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except (OSError, ValueError) as error:
            raise SimError(f"ngspice on {self.path} has ended: {error}") from error
        printout, deadline = [], time.monotonic() + self.timeout
        while True:
            try:
                line = self.lines.get(timeout=max(deadline - time.monotonic(), 0.0))
            except queue.Empty:
                self.close()
                raise SimError(f"ngspice on {self.path} gave no result in {self.timeout} s") from None
            if line is None:
                self._keep(printout)
                raise SimError(f"ngspice on {self.path} ended before batch {self.count}; see {self.log}")
            if line.strip() == marker:
                break
            printout.append(line)
        text = self._keep(printout)
        _check(self.path, self.log, text, outputs)
        return text

    def _keep(self, printout):
        text = "".join(printout)
        self.transcript.append(text)
        self.log.write_text("".join(self.transcript))
        return text

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
                self.process.wait(timeout=60)
            except (OSError, ValueError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
        return False


def printed(log, name):
    """A value that the deck printed as 'name = number'."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log)
    if not found:
        raise SimError(f"the run printed no {name}")
    try:
        return float(found[-1].rstrip(","))
    except ValueError as error:
        raise SimError(f"{name} = {found[-1]} is not a number") from error


def exit_code(name, work, *args):
    """Run a bench body; a failed simulation or measurement ends it with exit code 1."""
    try:
        work(*args)
    except (SimError, measure.MeasureError) as error:
        sys.stdout.flush()
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0

# ------------------------------------------------------------------------------
# cosim.py -- the tuner RTL as an ngspice d_cosim subcircuit
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "rtl" / "tuner.sv"

# In the port order of rtl/tuner.sv, vectors top bit first, as d_cosim takes them
INPUTS  = ("clk", "rst_n", "auto", "ready", "cmp", "t3", "t2", "t1", "t0")
OUTPUTS = ("q4", "q3", "q2", "q1", "q0", "m4", "m3", "m2", "m1", "m0", "mrst", "men", "strobe", "done", "sat")
PINS    = INPUTS + OUTPUTS + ("vdd", "vss")

LOGIC_DELAY  = 1e-9           # s, clock to output of the logic
INPUT_DELAY  = 1e-10          # s, through the input bridges
OUTPUT_EDGE  = 1e-9           # s, rise and fall of the output bridges
LOGIC_LEVEL  = 0.1            # of the supply: a bit read back lies this close to a rail
DRIVE_OHM    = 1000           # output resistance of a small standard cell


class CosimError(RuntimeError):
    """A logic image that cannot be built, or a level that is no logic level."""


def build(folder, parameters=None):
    """Compile the tuner for d_cosim into folder; returns the vvp image.

    parameters overrides the tuner's own, for example {"WAIT_CYCLES": 10}.
    """
    if shutil.which("iverilog") is None:
        raise CosimError("iverilog is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "tuner.vvp"
    image.unlink(missing_ok=True)
    overrides = [f"-Ptuner.{name}={int(value)}" for name, value in (parameters or {}).items()]
    command = ["iverilog", "-g2012", "-o", str(image), *overrides, str(SOURCE)]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / "tuner_iverilog.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0 or not image.exists():
        raise CosimError(f"iverilog failed on {SOURCE}: {(done.stdout + done.stderr).strip()[:400]}")
    return image


# A vvp image that Icarus cannot read can leave ngspice blocked for good when
# its output goes to a file, so an image is checked before a deck names it.
def check_image(image):
    try:
        with open(image, "rb") as handle:
            head = handle.read(512)
    except OSError as error:
        raise CosimError(f"no logic image at {image}: {error}") from error
    if not head.startswith(b"#!") or b":ivl_version" not in head:
        raise CosimError(f"{image} is not a vvp image of Icarus")


def _value(supply):
    """A number as it stands, or a parameter expression in braces (supply="vdd")."""
    if isinstance(supply, (int, float)):
        if supply <= 0:
            raise CosimError(f"supply {supply} V is not positive")
        return f"{supply:g}", f"{supply / 2:g}"
    if isinstance(supply, str) and re.fullmatch(r"[A-Za-z_][\w.]*", supply):
        return f"{{{supply}}}", f"{{{supply}/2}}"
    raise CosimError(f"supply {supply!r} is neither a number nor a parameter name")


def subckt(image, supply, logic_delay=LOGIC_DELAY, input_delay=INPUT_DELAY, edge=OUTPUT_EDGE):
    """SPICE text of subcircuit tuner: input bridges at half the supply, the
    logic, and output bridges from vss to the supply."""
    image = Path(image).resolve()
    check_image(image)
    high, threshold = _value(supply)
    for name, value in (("logic_delay", logic_delay), ("input_delay", input_delay), ("edge", edge)):
        if not value >= 1e-12:
            raise CosimError(f"{name} {value} s is below the bridges' least of 1 ps")

    sensed = " ".join(f"%vd({pin} vss)" for pin in INPUTS)
    inputs = " ".join(f"{pin}_d" for pin in INPUTS)
    outputs = " ".join(f"{pin}_d" for pin in OUTPUTS)
    driven = " ".join(f"%vd({pin}_drive vss)" for pin in OUTPUTS)
    drivers = "\n".join(f"r{pin} {pin}_drive {pin} {DRIVE_OHM}" for pin in OUTPUTS)
    return f"""* ------------------------------------------------------------------------------
* tuner: {SOURCE.relative_to(ROOT)} in Icarus through d_cosim, built by benches/cosim.py
* ------------------------------------------------------------------------------
.subckt tuner {' '.join(PINS)}
.model tuner_in adc_bridge in_low={threshold} in_high={threshold} rise_delay={input_delay:g} fall_delay={input_delay:g}
.model tuner_logic d_cosim simulation="ivlng" sim_args=["{image}"] delay={logic_delay:g}
.model tuner_out dac_bridge out_low=0 out_high={high} out_undef={threshold} t_rise={edge:g} t_fall={edge:g}
ain  [{sensed}] [{inputs}] tuner_in
alog [{inputs}] [{outputs}] tuner_logic
aout [{outputs}] [{driven}] tuner_out
{drivers}
.ends tuner
"""


def code(levels, supply):
    """The code that voltages read on a bus spell, top bit first.

    A level nearer mid-supply than LOGIC_LEVEL of the rails is no bit, and
    raises, as does a bus of another width.
    """
    levels = list(levels)
    if len(levels) != 5:
        raise CosimError(f"a code has 5 bits, not {len(levels)}")
    value = 0
    for level in levels:
        if not isinstance(level, (int, float)) or level != level:
            raise CosimError(f"level {level!r} is not a voltage")
        if abs(level) <= LOGIC_LEVEL * supply:
            bit = 0
        elif abs(level - supply) <= LOGIC_LEVEL * supply:
            bit = 1
        else:
            raise CosimError(f"level {level:g} V is no logic level at a {supply:g} V supply")
        value = 2 * value + bit
    return value


def printed_levels(log, bus, suffix):
    """Voltages that a deck printed as 'BUS4_SUFFIX = v' down to 'BUS0_SUFFIX = v'."""
    levels = []
    for bit in range(4, -1, -1):
        name = f"{bus}{bit}_{suffix}"
        found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log)
        if len(found) != 1:
            raise CosimError(f"the run printed {len(found)} values of {name}, not one")
        try:
            levels.append(float(found[0]))
        except ValueError as error:
            raise CosimError(f"{name} = {found[0]} is not a number") from error
    return levels

# ==============================================================================
# spice.py : ngspice runs for the command benches
# ==============================================================================

import os
import pathlib
import re
import shutil
import subprocess

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")
FATAL = re.compile(r"(?i)(^error|simulation interrupted|timestep too small|"
                   r"measure .* failed|no such vector|singular matrix)")
SINGULAR = re.compile(r"(?i)singular matrix")
STEPPING = re.compile(r"(?i)^note: starting .*stepping")
PAUSE = re.compile(r"(?i)^doanalyses: pause requested$")
RESUMED = re.compile(r"(?i)^(tran )?simulation interrupted$")
RECOVERED = re.compile(r"(?i)stepping completed")


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Corner from signoff
# ------------------------------------------------------------------------------

def corner():
    """The corner that signoff set for this command bench, as a dict."""
    names = ["DIR", "HEADER", "NETLIST", "CORNER", "VDD", "TEMP"]
    missing = [n for n in names if not os.environ.get("SIGNOFF_" + n)]
    if missing:
        raise SimulationError("not started by signoff: SIGNOFF_" + ", SIGNOFF_".join(missing) + " unset")
    found = {n.lower(): os.environ["SIGNOFF_" + n] for n in names}
    found["vdd"] = float(found["vdd"])
    found["temp"] = float(found["temp"])
    found["seed"] = os.environ.get("SIGNOFF_SEED", "")
    return found


def spiceinit(folder):
    """Put the kit's start-up file beside a deck, with one solver thread."""
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not kit.is_file():
        raise SimulationError(f"kit start-up file missing: {kit}")
    text = kit.read_text() + "\nset num_threads=1\n"
    (pathlib.Path(folder) / ".spiceinit").write_text(text)


# ------------------------------------------------------------------------------
# One ngspice run
# ------------------------------------------------------------------------------

def parse(text):
    """Every 'name = number' line of a log, in order; later lines win."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def fatal(text):
    """Lines of an ngspice log that end the run's trust.

    A singular matrix met inside gmin or source stepping is where the
    stepping backs off and tries again, and it is forgiven when that stepping
    completes. Anywhere else, or in a stepping that fails or never ends, it
    is fatal. A script's pause of a transient is reported as an interrupted
    simulation, which is forgiven only right after the pause request.
    """
    bad, pending, stepping, paused = [], [], False, False
    for line in (line.strip() for line in text.splitlines()):
        if not line:
            continue
        if PAUSE.search(line):
            paused = True
            continue
        if paused and RESUMED.search(line):
            paused = False
            continue
        paused = False
        if STEPPING.search(line):
            stepping = True
        elif stepping and RECOVERED.search(line):
            stepping, pending = False, []
        elif stepping and SINGULAR.search(line):
            pending.append(line)
        elif FATAL.search(line):
            if stepping:
                stepping = False
                bad += pending
                pending = []
            bad.append(line)
    return bad + pending


def run(deck, name, folder=None, expect=()):
    """Write deck as NAME.sp, run it in batch mode and return its printed figures.

    A run that ngspice ends with an error, or that misses a name in expect, raises.
    """
    folder = pathlib.Path(folder or corner()["dir"])
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    bad = fatal(result.stdout)
    if result.returncode != 0 or bad:
        raise SimulationError(f"{path}: ngspice failed ({result.returncode}): " + "; ".join(bad[:3]))
    values = parse(result.stdout)
    lost = [key for key in expect if key not in values]
    if lost:
        raise SimulationError(f"{path}: no value printed for {', '.join(lost)}")
    return values


def header():
    """Lines that pull in signoff's models and the cells under test."""
    found = corner()
    return f".include {found['header']}\n.include {found['netlist']}\n"

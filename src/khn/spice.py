"""Ngspice runner."""

import logging
import math
import os
import re
import shutil
import signal
import subprocess
import tempfile
from pathlib import Path

CORNERS = ("tt", "ss", "ff", "sf", "fs", "tt_mm")
MODEL_LIBRARY = "libs.tech/combined/sky130.lib.spice"

# The kit's models want the HSPICE compatibility mode, and the model check only slows loading.
SPICE_INIT = ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck")

log = logging.getLogger(__name__)

_FIGURE = re.compile(r"\s*([A-Za-z_][\w.:#()\[\]]*)\s*=(.*)")
_NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
_MEASURE_TRAILER = re.compile(r"(\s+[A-Za-z]+=\s*\S+)*\s*")
_ERROR = re.compile(r"\bError\b|error:")
_MEASURE_FAILED = re.compile(r"Error: measure\s+(\S+)\s")


class SpiceError(RuntimeError):
    """An ngspice run whose figures cannot be used."""


class SpiceTimeout(SpiceError):
    """An ngspice run that was stopped at its time-out."""


class MissingFigure(SpiceError):
    """An ngspice run that did not print a figure the caller asked for."""


def read_figures(text):
    """The name = number lines of an ngspice log, as a dict. A name printed twice keeps its last value."""
    figures = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if not match:
            continue
        name, rest = match.groups()
        value, trailer = (rest.split(None, 1) + ["", ""])[:2]

        # Accept the at=, targ= and trig= fields that .meas appends
        if not _NUMBER.fullmatch(value) or not _MEASURE_TRAILER.fullmatch(" " + trailer):
            raise SpiceError(f"figure {name} has no numeric value: {line.strip()!r}")
        number = float(value)
        if not math.isfinite(number):
            raise SpiceError(f"figure {name} is not finite: {line.strip()!r}")
        figures[name] = number
    return figures


def run(deck, timeout, folder=None, expect=(), ngspice="ngspice", may_fail=(), unbuffered=False, environment=None,
        allow=()):
    """Run a deck's text with ngspice -b in a folder of its own and return the figures it prints.

    The deck is written to deck.sp and the output to ngspice.log in folder, which is made if needed.
    Without a folder, a temporary one is used and removed afterwards. timeout is in seconds, and
    expect lists the figures that must be printed. A failed .meas of a figure named in may_fail is
    not an error, as in the sign-off's bench setting of the same name; that figure is then absent.
    With unbuffered, ngspice runs under stdbuf, so that its echo lines and its notes keep their order in the log.
    environment holds variables added to ngspice's environment, and an error line that one of the regular
    expressions in allow matches is left for the caller to judge, as is an exit status of 1 after such lines alone.
    """
    program = shutil.which(ngspice)
    if program is None:
        raise SpiceError(f"{ngspice} is not on PATH")
    command = [program, "-b", "deck.sp"]
    if unbuffered:
        stdbuf = shutil.which("stdbuf")
        if stdbuf is None:
            raise SpiceError("stdbuf is not on PATH")
        command = [stdbuf, "-o0", "-e0", *command]

    if folder is None:
        with tempfile.TemporaryDirectory(prefix="khn-spice-") as scratch:
            return run(deck, timeout, scratch, expect, ngspice, may_fail, unbuffered, environment, allow)

    # Prepare the run folder
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    variables = dict(os.environ, **(environment or {}), OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))

    # Run ngspice in its own process group, so that a time-out ends all of it
    log.info("ngspice -b %s", folder / "deck.sp")
    with subprocess.Popen(
        command, cwd=folder, env=variables, stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace",
        start_new_session=True,
    ) as process:
        try:
            output, _ = process.communicate(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            output, _ = process.communicate()
            (folder / "ngspice.log").write_text(output)
            raise SpiceTimeout(f"ngspice was stopped after {timeout} s in {folder}") from None
    (folder / "ngspice.log").write_text(output)

    # Judge the output
    errors, allowed = [], []
    for line in output.splitlines():
        if _ERROR.search(line) and not _allowed(line, may_fail):
            (allowed if any(re.search(pattern, line) for pattern in allow) else errors).append(line.strip())
    if process.returncode < 0:
        raise SpiceError(f"ngspice ended on signal {-process.returncode} in {folder}{_excerpt(errors, output)}")
    if process.returncode > 0 and not (process.returncode == 1 and allowed and not errors):
        raise SpiceError(f"ngspice exited with {process.returncode} in {folder}{_excerpt(errors, output)}")
    if errors:
        raise SpiceError(f"ngspice reported errors in {folder}{_excerpt(errors, output)}")
    figures = read_figures(output)
    missing = [name for name in expect if name not in figures]
    if missing:
        raise MissingFigure(f"ngspice printed no {', '.join(missing)} in {folder}")
    return figures


def _allowed(line, may_fail):
    match = _MEASURE_FAILED.search(line)
    return bool(match) and match.group(1) in may_fail


def _excerpt(errors, output, count=5):
    lines = errors[:count] or output.strip().splitlines()[-count:]
    return "".join(f"\n  {line}" for line in lines)


RESCAP = {"nom": ("nom", "typical"), "high": ("high", "high"), "low": ("low", "low")}
CONTINUOUS = ("models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors")


def corner_lines(library, process, res, cap):
    """Model lines of a process with its own resistor and capacitor corners, as the sign-off writes them."""
    for name, value in (("res", res), ("cap", cap)):
        if value not in RESCAP:
            raise ValueError(f"unknown {name} corner {value!r}, use one of {', '.join(RESCAP)}")
    if (res == "nom") != (cap == "nom"):
        raise ValueError("the kit has no file of a nominal resistor corner with another capacitor corner")
    folder = library.parent
    lines = [f".param {name}=0" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{RESCAP[res][0]}.spice",
             f"continuous/parameters_cap_{RESCAP[cap][0]}.spice"]
    files += [f"continuous/{name}.spice" for name in CONTINUOUS]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice"]
    rescap = f"rescap/res_{RESCAP[res][1]}__cap_{RESCAP[cap][1]}"
    files += [f"{rescap}.spice", f"{rescap}__lin.spice"]
    for name in files:
        path = folder / name
        if not path.is_file():
            raise FileNotFoundError(f"model file {path} does not exist")
        lines.append(f".include {path.resolve()}")
    return lines


def build_deck(bench, netlists=(), corner="tt", temp=27, vdd=1.8, pdk_root=None, kit=None, res=None, cap=None):
    """A stand-alone deck made of a bench with the model library, netlists, .temp and .param vdd after its title.

    pdk_root and kit default to the PDK_ROOT and PDK variables (PDK to sky130A). With res and cap
    ("nom", "high" or "low"), the process's model files are included one by one with those resistor
    and capacitor corners, as in the sign-off's decks, instead of the library's section.
    """
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}, the kit has {', '.join(CORNERS)}")
    if (res is None) != (cap is None):
        raise ValueError("give both res and cap, or neither")
    if res is not None and corner not in ("tt", "ss", "ff", "sf", "fs"):
        raise ValueError(f"corner {corner!r} has no resistor and capacitor corners of its own")

    # Find the model library
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ValueError("PDK_ROOT is not set and no pdk_root was given")
    kit_folder = Path(pdk_root) / (kit or os.environ.get("PDK") or "sky130A")
    if not kit_folder.is_dir():
        raise FileNotFoundError(f"kit folder {kit_folder} does not exist")
    library = kit_folder / MODEL_LIBRARY
    if not library.is_file():
        raise FileNotFoundError(f"model library {library} does not exist")

    # Insert the lines after the title
    if res is None:
        lines = [f".lib {library.resolve()} {corner}"]
    else:
        lines = corner_lines(library, corner, res, cap)
    for netlist in map(Path, netlists):
        if not netlist.is_file():
            raise FileNotFoundError(f"netlist {netlist} does not exist")
        lines.append(f".include {netlist.resolve()}")
    lines += [f".temp {float(temp):.12g}", f".param vdd={float(vdd):.12g}"]
    title, _, body = bench.partition("\n")
    return "\n".join([title, *lines, body])

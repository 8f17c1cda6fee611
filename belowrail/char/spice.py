"""One ngspice run: its own folder, one thread, the kit's models, every .meas parsed.

Decks are templates in belowrail/char/decks/ filled by string.Template (${name}). The model lines
are the ones the sign-off tool loads for this kit, so the numbers we write are the numbers it
simulates again.
"""
from pathlib import Path
from string import Template
import math
import os
import re
import subprocess

from .corners import check_kit, KIT

DECKS = Path(__file__).parent / "decks"
MODEL_SECTIONS = (("MOSlv", "mos_{process}"), ("MOShv", "mos_{process}"), ("RES", "res_typ"),
                  ("CAP", "cap_typ"), ("HBT", "hbt_typ"), ("DIO", "dio_{diode}"))
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# how ngspice prints a measure that came out NaN or infinite
NON_FINITE = r"[-+]?(?:nan|inf(?:inity)?)"
_MEAS_CARD = re.compile(r"^\s*\.meas(?:ure)?\s+tran\s+(\w+)", re.I | re.M)
_RESULT = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
_ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|unable to open|"
                    r"no such command|undefined parameter|too (few|many) parameters|is not a valid", re.I)
_MEAS_FAILED = re.compile(r"^\s*(?:error: measure\s+(\w+)|\.meas\w*\s+tran\s+(\w+).*failed!)", re.I)


class SpiceError(RuntimeError):
    pass


def model_lines(corner, mismatch=False):
    folder = check_kit(KIT) / "libs.tech/ngspice/models"
    end = "_mismatch" if mismatch else ""
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    lines = []
    for name, section in MODEL_SECTIONS:
        section = section.format(process=corner.process, diode=diode)
        lines.append(f".lib {folder}/corner{name}.lib {section}{end if name != 'DIO' else ''}")
    lines.append(f".include {folder}/sg13g2_bondpad.lib")
    return lines


def spiceinit():
    osdi = sorted((check_kit(KIT) / "libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise SpiceError(f"no OSDI modules in {check_kit(KIT) / 'libs.tech/ngspice/osdi'}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    return "\n".join(lines + [f"osdi {path}" for path in osdi]) + "\n"


def header(corner, seed=None, mismatch=False):
    lines = model_lines(corner, mismatch)
    lines += [f".option seed={seed or 1}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"


def render(template, **fields):
    """A deck from decks/<template>.sp; a field left unfilled is an error, not an empty string."""
    path = DECKS / f"{template}.sp"
    text = Template(path.read_text())
    try:
        return text.substitute(**fields)
    except KeyError as missing:
        raise SpiceError(f"{path}: field {missing} has no value") from None


def measure_names(deck):
    return [name.lower() for name in _MEAS_CARD.findall(deck)]


def parse(text, names, where):
    """{name: value or None where the measure itself failed}; raises on an ngspice error or a missing value."""
    errors = [line.strip() for line in text.splitlines()
              if _ERROR.search(line) and not _MEAS_FAILED.match(line)]
    if errors:
        raise SpiceError(f"{where}: ngspice error: {errors[0][:200]}")
    failed = set()
    for line in text.splitlines():
        match = _MEAS_FAILED.match(line)
        if match:
            failed.add((match[1] or match[2]).lower())
    found = {}
    wanted = set(names)
    for number, line in enumerate(text.splitlines(), 1):
        match = _RESULT.match(line)
        if not match or match[1].lower() not in wanted:
            continue
        name, value = match[1].lower(), match[2]
        if value.lower() == "failed":
            found[name] = None
        elif re.fullmatch(NUMBER, value) or re.fullmatch(NON_FINITE, value, re.I):
            found[name] = float(value)
            if not math.isfinite(found[name]):
                raise SpiceError(f"{where}: line {number}: {name} is not finite: {line.strip()}")
        else:
            raise SpiceError(f"{where}: line {number}: unparsed value of {name}: {line.strip()}")
    for name in failed & wanted:
        found.setdefault(name, None)
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"{where}: no value printed for {', '.join(missing[:5])}")
    return found


def run(deck, folder, timeout=3600):
    """Write the deck and its .spiceinit into folder, run ngspice in batch mode there, parse every .meas."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "deck.sp"
    path.write_text(deck)
    (folder / ".spiceinit").write_text(spiceinit())
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=timeout)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{path}: ngspice did not finish within {timeout} s") from None
    text = done.stdout + "\n" + done.stderr
    (folder / "deck.log").write_text(text)
    if done.returncode != 0:
        tail = " | ".join(text.strip().splitlines()[-3:])
        raise SpiceError(f"{path}: ngspice exit code {done.returncode}: {tail[:300]}")
    return parse(text, measure_names(deck), path)

# ------------------------------------------------------------------------------
# spicerun.py  run keireg command benches under signoff
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

from measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
ERROR = re.compile(r"(?m)^\s*(Error|ERROR|Fatal|FATAL)\b.*$|Timestep too small|simulation\(s\) aborted|interrupted due to error|failed!")


class Setting:
    """The corner and files that signoff hands a command bench."""

    def __init__(self, environ=os.environ):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD") if not environ.get(name)]
        if missing:
            raise MeasureError(f"not run by signoff: {', '.join(missing)} unset")
        self.header = environ["SIGNOFF_HEADER"]
        self.netlist = environ["SIGNOFF_NETLIST"]
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.corner = environ.get("SIGNOFF_CORNER", "")


def render(template, setting, **fields):
    """Fill a bench template's @NAME@ fields; every field must be used and filled."""
    text = Path(ROOT, template).read_text()
    fields = {"HEADER": setting.header, "NETLIST": setting.netlist, "ROOT": str(ROOT), **fields}
    for name, value in fields.items():
        if f"@{name}@" not in text:
            raise MeasureError(f"{template}: has no field @{name}@")
        text = text.replace(f"@{name}@", str(value))
    left = re.findall(r"@[A-Z0-9_]+@", text)
    if left:
        raise MeasureError(f"{template}: unfilled fields {', '.join(sorted(set(left)))}")
    return text


TIMESTEP = re.compile(r"Timestep too small")


class TimestepError(MeasureError):
    """A transient that ngspice abandoned for want of a smaller step."""


TRAN = re.compile(r"(?m)^(\s*tran\s+\S+\s+\S+)(\s+uic)?\s*$")
RETRY_MAX_STEP = "1u"


def finer(text):
    """The deck with a maximum step on every two-argument tran line."""
    return TRAN.sub(rf"\1 0 {RETRY_MAX_STEP}\2", text)


def simulate(text, folder, name, minutes=20):
    """Run one deck in ngspice and return its output; any error or failed measure raises.

    A transient that stops with "timestep too small" is run once more with a
    1 us maximum step, which only makes it more accurate; a second stop raises.
    """
    try:
        return run_deck(text, folder, name, minutes)
    except TimestepError:
        if finer(text) == text:
            raise
    print(f"{name}: timestep too small, run again with a {RETRY_MAX_STEP} maximum step", file=sys.stderr)
    return run_deck(finer(text), folder, f"{name}_finer", minutes)


def run_deck(text, folder, name, minutes):
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name}: ngspice ran past {minutes} minutes") from None
    output = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(output)
    if TIMESTEP.search(output):
        raise TimestepError(f"{name}: ngspice stopped with timestep too small; see {folder}/{name}.log")
    if done.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited {done.returncode}; see {folder}/{name}.log")
    bad = ERROR.search(output)
    if bad:
        raise MeasureError(f"{name}: ngspice reported '{bad[0].strip()}'; see {folder}/{name}.log")
    return output


def commit_record():
    """HEAD and whether the working tree differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise MeasureError(f"git could not name the commit ({error})") from None
    return head.stdout.strip(), "local changes" if status.stdout.strip() else "clean"


def fail(message):
    print(f"{Path(sys.argv[0]).name}: {message}", file=sys.stderr)
    sys.exit(1)

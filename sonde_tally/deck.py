"""Deck assembly and ngspice runs for command benches."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"unable to open|could not find a valid modelname|failed to load")


def inline(path, root=ROOT):
    """The text of a netlist with its project includes written out and $ROOT replaced."""
    path = Path(path)
    lines = []
    for line in path.read_text().replace("$ROOT", str(root)).splitlines():
        match = re.match(r"""(?i)\s*\.include\s+['"]?([^'"\s]+)""", line)
        if match and not match[1].startswith("/"):
            lines.append(inline(path.parent / match[1], root))
        else:
            lines.append(line)
    return "\n".join(lines)


def environment():
    """The signoff settings a command bench runs under."""
    names = ["HEADER", "NETLIST", "DIR", "VDD", "TEMP", "CORNER"]
    missing = [name for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise SystemExit(f"error: not run by signoff, missing SIGNOFF_{', SIGNOFF_'.join(missing)}")
    return {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}


def run(deck_path, log_path, timeout_minutes=60):
    """Run ngspice in batch mode on one thread; raise on any error in its log."""
    deck_path, log_path = Path(deck_path), Path(log_path)
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, stdout=log,
                              stderr=subprocess.STDOUT, timeout=timeout_minutes * 60)
    text = log_path.read_text(errors="replace")
    found = ERRORS.search(text)
    if done.returncode != 0 or found:
        reason = found[0].strip() if found else f"exit code {done.returncode}"
        raise RuntimeError(f"ngspice failed on {deck_path.name}: {reason}; see {log_path}")
    return text


def measures(log, names):
    """Values of the named .meas results in an ngspice log; raise on a missing or failed one."""
    values = {}
    for name in names:
        found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", log)
        if not found:
            raise RuntimeError(f"ngspice printed no measure {name}")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise RuntimeError(f"measure {name} failed: {found[-1]}") from None
    return values

"""Icarus bench runs and the counts they print."""

import re
import subprocess
from pathlib import Path


def figures(text, prefix, names):
    """Named counts that a bench printed as 'PREFIX NAME: N', after its 'PREFIX done' line."""
    if not re.search(rf"(?m)^{re.escape(prefix)} done$", text):
        raise RuntimeError(f"{prefix}: the bench did not finish")
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(prefix)} {re.escape(name)}: (.*)$", text)
        if len(found) != 1:
            raise RuntimeError(f"{prefix}: {len(found)} lines give {name}, one expected")
        if not re.fullmatch(r"\d+", found[0].strip()):
            raise RuntimeError(f"{prefix}: {name} is not a count: {found[0]!r}")
        values[name] = int(found[0])
    return values


def simulate(folder, top, sources, prefix, names, defines=()):
    """Compile one bench with Icarus, run it in the folder and read its counts."""
    folder = Path(folder)
    binary = folder / f"{top}.vvp"
    log = folder / f"{top}.log"
    print(f"{prefix}: compiling {top}", flush=True)
    subprocess.run(["iverilog", "-g2012", *(f"-D{define}" for define in defines), "-s", top, "-o", str(binary),
                    *(str(source) for source in sources)], check=True)
    print(f"{prefix}: running {top}", flush=True)
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    print(done.stdout, end="", flush=True)
    if done.returncode != 0:
        raise RuntimeError(f"{top}: vvp exit code {done.returncode}; see {log}")
    return figures(done.stdout, prefix, names)

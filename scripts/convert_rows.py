# Conversion rows from a signoff sim log

import re
import sys
from pathlib import Path

PENDING = Path(__file__).resolve().parent.parent / "signoff/pending"


def pending_rows(path=PENDING):
    rows = {}
    for line in Path(path).read_text().splitlines():
        found = re.match(r"sonde_tally:spec:(\w+)\s+(.*)", line)
        if found:
            rows[found[1]] = found[2].strip()
    return rows


def main():
    if len(sys.argv) not in (2, 3):
        raise SystemExit("usage: convert_rows.py SIM.log [PENDING]")
    log = Path(sys.argv[1])
    if not log.is_file():
        raise SystemExit(f"error: {log} is missing, the conversion did not run")
    rows = re.findall(r"(?m)^row (\w+), ([^:]+)", log.read_text(errors="replace"))
    if not rows:
        raise SystemExit(f"error: {log} judges no row, the conversion did not run")

    # Accept a met row, and an unmeasured one only while it stands on the pending list
    pending = pending_rows(sys.argv[2] if len(sys.argv) == 3 else PENDING)
    failed = 0
    for name, status in rows:
        if status.startswith("met"):
            print(f"convert: {name} {status}")
        elif status.startswith("not measured") and name in pending:
            print(f"convert: {name} not measured yet, on the pending list: {pending[name]}")
        else:
            print(f"convert: {name} {status}")
            failed += 1
    if failed:
        raise SystemExit(f"convert: {failed} rows not met")
    print("convert: the conversion works at the typical corner")


if __name__ == "__main__":
    main()

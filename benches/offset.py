# Comparator offset at the sum

import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sonde_tally import deck, model_blocks, search  # noqa: E402

# Search comparator 0, the lowest threshold, whose error without mismatch was the worst of the seven
# over tt, slow and fast in the model bench's search (0.21 step at slow)
COMPARATOR = 0


def main():
    setting = deck.environment()
    folder = Path(setting["dir"])
    vdd = float(setting["vdd"])
    for name in ("VCM", "VREFP", "VREFN"):
        if f"SIGNOFF_{name}" not in os.environ:
            raise SystemExit(f"error: no SIGNOFF_{name}")
    mismatch = model_blocks.mismatch_state(Path(setting["header"]).read_text())
    full_scale = float(os.environ["SIGNOFF_VREFP"]) - float(os.environ["SIGNOFF_VREFN"])
    print(f"offset: corner {setting['corner']}, mismatch {'on' if mismatch else 'off'}, comparator {COMPARATOR}, "
          f"{search.DECISIONS} decisions to {search.RESOLUTION_STEPS:.4f} step", flush=True)

    # Search the threshold on the clock generator
    path = search.write_deck(setting, folder, [COMPARATOR], full_scale, nominal=False, name="offset")
    started = os.times()
    deck.run(path, folder / "offset.log")
    ended = os.times()
    seconds = (ended.children_user + ended.children_system) - (started.children_user + started.children_system)
    print(f"offset: search took {seconds:.1f} s of processor time", flush=True)

    # Report the error against the ideal threshold
    found, misplaced, changes, full_scale_pins = search.read_search(folder / "offset.dat", [COMPARATOR], vdd,
                                                                    full_scale)
    error = float(search.errors_in_steps(found, [COMPARATOR], full_scale_pins)[0])
    print(f"threshold_fs = {found[0] / full_scale_pins:.5f}")
    print(f"error_step = {error:.4f}")
    print(f"abs_error_step = {abs(error):.4f}")
    print(f"misplaced_decisions = {misplaced}")
    print(f"latched_changes = {changes}")
    print(f"full_scale_v = {full_scale_pins:.5f}")
    print(f"search_seconds = {seconds:.1f}")
    if changes:
        print(f"note: {changes} latched outputs changed in hold after the search had taken their decisions")
    if not mismatch:
        print("note: no mismatch in this run, so the error is the comparator's systematic error")


if __name__ == "__main__":
    started = time.monotonic()
    try:
        main()
    except (ValueError, RuntimeError, OSError) as error:
        print(f"error: {error}")
        sys.exit(1)
    print(f"offset: done in {time.monotonic() - started:.1f} s", flush=True)

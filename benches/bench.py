"""Shared start of the post scripts: the run folder, its timing and its waveform."""
import os
import sys

from waveform import MeasureError, read_wrdata


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        raise MeasureError("no run folder: set SIGNOFF_DIR or give it as the argument")
    return folder


def read_timing(folder):
    """Lines 'name value' that the deck wrote to timing.txt."""
    path = os.path.join(folder, "timing.txt")
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no timing file")
    timing = {}
    for line in open(path):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path}: unreadable line {line.strip()!r}")
        try:
            timing[fields[0]] = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}: {fields[0]} is not a number") from None
    return timing


def need(timing, *names):
    missing = [name for name in names if name not in timing]
    if missing:
        raise MeasureError(f"timing.txt lacks {', '.join(missing)}")
    return [timing[name] for name in names]


def load(names):
    folder = run_folder()
    return read_timing(folder), read_wrdata(os.path.join(folder, "wave.txt"), names)


def main(measure):
    try:
        measure()
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        sys.exit(1)

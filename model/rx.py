"""Write-data receiver figures: slicer offset spread from mismatch samples."""

import sys

import numpy as np


def load_trips(path):
    # Each line holds the two slicer inputs at the first decision that flipped to high
    values = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            fields = text.split()
            if len(fields) != 3:
                raise ValueError(f"{path}:{number}: expected 'sample inp_volts inn_volts', got '{text}'")
            values.append(float(fields[1]) - float(fields[2]))
    return offsets_mv(values)


def offsets_mv(trip_volts):
    values = np.asarray(trip_volts, dtype=float) * 1e3
    if values.ndim != 1 or values.size < 3:
        raise ValueError("need at least three mismatch samples")
    if not np.all(np.isfinite(values)):
        raise ValueError("trip point that is not finite")
    return values


def offset_mean(offsets):
    return float(np.mean(offsets_mv(np.asarray(offsets) / 1e3)))


def offset_sigma(offsets):
    # Sample standard deviation, since the samples are few
    values = offsets_mv(np.asarray(offsets) / 1e3)
    return float(np.std(values, ddof=1))


def main(argv):
    if len(argv) != 2 or argv[0] != "offset":
        print("usage: python3 -m model.rx offset TRIPS_FILE", file=sys.stderr)
        return 2
    offsets = load_trips(argv[1])
    print(f"slicer_offset_mean_mv = {offset_mean(offsets):.4f}")
    print(f"slicer_offset_sigma_mv = {offset_sigma(offsets):.4f}")
    print(f"slicer_offset_samples = {offsets.size}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""Write-data receiver figures: slicer offset spread from mismatch samples."""

import sys

import numpy as np

from model.tables import read_rows


def load_trips(path):
    # Each row holds the sample and the two slicer inputs at the first decision that flipped to high
    table = read_rows(path, 3)
    return offsets_mv(table[:, 1] - table[:, 2])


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

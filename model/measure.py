"""Bit patterns, bit comparison and eye measurement on simulated lane waveforms."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

PRBS7_SEED = 0x7F
PRBS7_PERIOD = 127


# Bit patterns

def prbs7(count, seed=PRBS7_SEED):
    """PRBS7 bits (x^7 + x^6 + 1) from a seven-bit Fibonacci register.

    Bit 6 of the register is the oldest. Each step outputs bit 6 and shifts in bit 6 xor
    bit 5, so the first seven bits are the seed, oldest first, and every later bit obeys
    b[n] = b[n-7] xor b[n-6]. The default seed 0x7F starts 1111111 0000001.
    """
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 0:
        raise ValueError(f"bit count must be a whole number, not {count!r}")
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or not 0 < seed < 128:
        raise ValueError(f"PRBS7 seed must be 1 to 127, not {seed!r}")

    state = int(seed)
    bits = np.empty(count, dtype=int)
    for index in range(count):
        bits[index] = (state >> 6) & 1
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
    return bits


def binary(bits, name="bits"):
    """Checks that bits is a non-empty sequence of 0 and 1, and returns it as an int array."""
    if bits is None:
        raise ValueError(f"{name} missing")
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty row of bits")
    if array.dtype.kind not in "biuf" or not np.all(np.isin(array, (0, 1))):
        raise ValueError(f"{name} must hold only 0 and 1")
    return array.astype(int)


def compare(sent, received, offset=0, minimum=8):
    """Counts bit errors, comparing received[k + offset] with sent[k].

    The offset is where sent bit 0 lies in the received stream, and it may be negative
    when the received stream starts late. Every pair of bits that both streams hold is
    compared. Returns (errors, compared), and refuses a comparison of fewer than
    minimum bits.
    """
    sent = binary(sent, "sent bits")
    received = binary(received, "received bits")
    if isinstance(offset, bool) or not isinstance(offset, (int, np.integer)):
        raise ValueError(f"offset must be a whole number, not {offset!r}")

    first = max(0, -offset)
    last = min(len(sent), len(received) - offset)
    compared = max(0, last - first)
    if compared < max(1, minimum):
        raise ValueError(f"only {compared} bits overlap at offset {offset}, {minimum} needed")
    errors = int(np.count_nonzero(sent[first:last] != received[first + offset:last + offset]))
    return errors, compared


# Waveform sampling

def waveform(t, v):
    """Checks a record (t, v) and returns it as float arrays."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("a waveform needs matching rows of at least two times and values")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds a value that is not a finite number")
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise ValueError("waveform times must rise")
    return t, v


def interpolate(t, v, times):
    """Values at the given times by linear interpolation, refusing times outside the record."""
    t, v = waveform(t, v)
    times = np.asarray(times, dtype=float)
    if not np.all(np.isfinite(times)):
        raise ValueError("sampling times must be finite")
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise ValueError(f"sampling times {times.min():.4g} to {times.max():.4g} s fall outside "
                         f"the record {t[0]:.4g} to {t[-1]:.4g} s")
    return np.interp(times, t, v)


def sample(t, v, times, threshold):
    """Bits at the given times, 1 where the waveform is above threshold."""
    if not np.isfinite(threshold):
        raise ValueError("threshold must be a finite number")
    return (interpolate(t, v, times) > threshold).astype(int)


# Eye

@dataclass
class Eye:
    height_mv: float
    width_ui: float
    phase_ui: float


def eye(t, v, ui, t0, bits, vref, sent, step=1 / 256, span=0.75):
    """Eye opening of a bit stream at a pin.

    Bit k is sampled at t0 + (k + p) * ui for sampling phases p from -span to +span UI in
    steps of step UI, where t0 is the centre of bit 0. At each phase, ones and zeros are
    taken from the sent bits.

    Eye height is the largest, over phases, of the lowest one minus the highest zero, in
    mV. It is negative when the eye is closed. The phase returned is where it is found
    (the middle of a flat top).

    Eye width is the length, in UI, of the longest run of phases at which every one lies
    above vref and every zero below it. Its ends are placed by linear interpolation of that
    margin between phase steps. An eye still open at the edge of the scan means that t0
    is wrong, and it is refused.
    """
    if not (np.isfinite(ui) and ui > 0):
        raise ValueError("unit interval must be a positive number")
    if not (np.isfinite(t0) and np.isfinite(vref)):
        raise ValueError("t0 and vref must be finite numbers")
    if isinstance(bits, bool) or not isinstance(bits, (int, np.integer)) or bits < 2:
        raise ValueError(f"bit count must be a whole number of at least 2, not {bits!r}")
    if not (0 < step < span <= 1):
        raise ValueError("phase step and span must satisfy 0 < step < span <= 1")
    sent = binary(sent, "sent bits")
    if len(sent) < bits:
        raise ValueError(f"{bits} bits asked for but only {len(sent)} were sent")
    sent = sent[:bits]
    if sent.min() == sent.max():
        raise ValueError("sent bits need both ones and zeros to open an eye")

    phases, lowest_one, highest_zero = _phase_scan(t, v, t0 + np.arange(bits) * ui, ui, sent, step, span)

    height = lowest_one - highest_zero
    ties = np.flatnonzero(height >= height.max() - 1e-9)
    best = ties[np.argmin(np.abs(ties - ties.mean()))]

    edges = _open_edges(phases, np.minimum(lowest_one - vref, vref - highest_zero), step, "t0 is off")
    width = 0.0 if edges is None else edges[1] - edges[0]
    return Eye(height_mv=height[best] * 1e3, width_ui=width, phase_ui=phases[best])


@dataclass
class ClockedEye:
    height_mv: float
    left_ui: float
    right_ui: float

    @property
    def width_ui(self):
        return self.right_ui - self.left_ui

    @property
    def position_ui(self):
        """Sampling instants less the eye's centre, positive when they sample late."""
        return -(self.left_ui + self.right_ui) / 2


def clocked_eye(t, v, instants, ui, sent, threshold=0.0, step=1 / 256, span=0.75):
    """Eye of a bit stream about the instants at which a slicer sampled each bit.

    Bit k is read at instants[k] + p * ui for phases p from -span to +span UI. The height is
    the lowest one less the highest zero at p = 0, in mV, and so it is negative when a bit was
    decided wrong. The eye's left and right edges are the ends, in UI from the instants, of the
    run of phases that holds p = 0 and in which every one lies above threshold and every zero
    below it, placed by linear interpolation between phase steps. A closed eye, or one still
    open at the edge of the scan, is refused.
    """
    if not (np.isfinite(ui) and ui > 0):
        raise ValueError("unit interval must be a positive number")
    if not np.isfinite(threshold):
        raise ValueError("threshold must be a finite number")
    if not (0 < step < span <= 1):
        raise ValueError("phase step and span must satisfy 0 < step < span <= 1")
    sent = binary(sent, "sent bits")
    instants = np.asarray(instants, dtype=float)
    if instants.shape != sent.shape:
        raise ValueError(f"{instants.size} sampling instants for {sent.size} bits")
    if not np.all(np.isfinite(instants)) or np.any(np.diff(instants) <= 0):
        raise ValueError("sampling instants must be finite and rise")
    if sent.min() == sent.max():
        raise ValueError("sent bits need both ones and zeros to open an eye")

    phases, lowest_one, highest_zero = _phase_scan(t, v, instants, ui, sent, step, span)
    centre = len(phases) // 2
    margin = np.minimum(lowest_one - threshold, threshold - highest_zero)
    if margin[centre] <= 0:
        raise ValueError("the eye is closed at the sampling instants")
    start = centre
    while start > 0 and margin[start - 1] > 0:
        start -= 1
    stop = centre + 1
    while stop < len(phases) and margin[stop] > 0:
        stop += 1
    left, right = _open_edges(phases, margin, step, "the instants are off", (start, stop))
    return ClockedEye(height_mv=(lowest_one[centre] - highest_zero[centre]) * 1e3, left_ui=left, right_ui=right)


def _phase_scan(t, v, instants, ui, sent, step, span):
    """Phases and, at each, the lowest one and the highest zero among the bits read at instants + phase."""
    count = int(round(span / step))
    phases = np.arange(-count, count + 1) * step
    values = interpolate(t, v, instants[None, :] + phases[:, None] * ui)
    return phases, values[:, sent == 1].min(axis=1), values[:, sent == 0].max(axis=1)


def _open_edges(phases, margin, step, cause, run=None):
    """Interpolated ends of a run of positive margin, the longest unless given; None when none is open."""
    start, stop = _longest_run(margin > 0) if run is None else run
    if stop == start:
        return None
    if start == 0 or stop == len(phases):
        raise ValueError(f"eye still open at the edge of the phase scan, so {cause}")
    left = phases[start - 1] + step * margin[start - 1] / (margin[start - 1] - margin[start])
    right = phases[stop - 1] + step * margin[stop - 1] / (margin[stop - 1] - margin[stop])
    return left, right


def _longest_run(flags):
    best_start, best_stop, start = 0, 0, None
    for index, flag in enumerate(list(flags) + [False]):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            if index - start > best_stop - best_start:
                best_start, best_stop = start, index
            start = None
    return best_start, best_stop


# Files

def read_wrdata(path):
    """Rows of an ngspice wrdata file as a float array.

    We read plain wrdata output: one time point a row, no header, and a pair of columns
    (time, value) for every vector, so `wrdata FILE v(a) v(b)` gives t v(a) t v(b). A
    header (wr_vecnames), a single time column (wr_singlescale) or any field that is not
    a number is refused.
    """
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}") from None
            if len(rows[-1]) != len(rows[0]):
                raise ValueError(f"{path}:{number}: {len(rows[-1])} columns where the first row has {len(rows[0])}")
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows of data")
    data = np.array(rows)
    if data.shape[1] % 2:
        raise ValueError(f"{path}: {data.shape[1]} columns, but wrdata writes (time, value) pairs")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: holds a value that is not a finite number")
    if np.any(data[:, 2::2] != data[:, :1]):
        raise ValueError(f"{path}: time columns differ, so this is not plain wrdata output")
    return data


def read_vector(path, vector=1):
    """Time and value of the given vector (1 for the first) of a wrdata file."""
    return _vector(read_wrdata(path), vector, path)


def _vector(data, vector, path):
    vectors = data.shape[1] // 2
    if not 1 <= vector <= vectors:
        raise ValueError(f"{path}: vector {vector} asked for, file holds {vectors}")
    return waveform(data[:, 2 * vector - 2], data[:, 2 * vector - 1])


def read_bits(path):
    """Bits of a bit file, which holds the characters 0 and 1 with any whitespace between."""
    with open(path) as handle:
        text = "".join(handle.read().split())
    if not text:
        raise ValueError(f"{path}: no bits")
    if set(text) - {"0", "1"}:
        raise ValueError(f"{path}: characters other than 0 and 1")
    return np.array([int(character) for character in text])


def write_bits(path, bits):
    with open(path, "w") as handle:
        handle.write("".join(str(bit) for bit in binary(bits)) + "\n")


# Command line

def _whole(text):
    return int(text, 0)


def _parser():
    parser = argparse.ArgumentParser(prog="python3 -m model.measure",
                                     description="PRBS7 patterns, bit comparison and eye measurement.")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("eye", help="eye height and width of a waveform")
    command.add_argument("--wave", required=True, help="ngspice wrdata file")
    command.add_argument("--vector", type=int, default=1, help="vector in the file, 1 for the first")
    command.add_argument("--ui", type=float, required=True, help="unit interval in s")
    command.add_argument("--t0", type=float, required=True, help="centre of bit 0 in s")
    command.add_argument("--bits", type=int, required=True, help="bits to measure")
    command.add_argument("--vref", type=float, required=True, help="receiver threshold in V")
    command.add_argument("--sent", required=True, help="bit file of the bits sent")
    command.add_argument("--step", type=float, default=1 / 256, help="phase step in UI")
    command.add_argument("--span", type=float, default=0.75, help="phase scan each side of t0 in UI")

    command = commands.add_parser("compare", help="bit errors between two bit files")
    command.add_argument("--sent", required=True)
    command.add_argument("--received", required=True)
    command.add_argument("--offset", type=int, default=0, help="place of sent bit 0 in the received bits")
    command.add_argument("--minimum", type=int, default=8, help="fewest bits to compare")

    command = commands.add_parser("prbs", help="write PRBS7 bits to a bit file")
    command.add_argument("--bits", type=int, required=True)
    command.add_argument("--seed", type=_whole, default=PRBS7_SEED)
    command.add_argument("--out", required=True)

    command = commands.add_parser("sample", help="sample waveforms at regular times into a bit file")
    command.add_argument("--wave", required=True, help="ngspice wrdata file")
    command.add_argument("--vector", type=int, nargs="+", default=[1],
                         help="vectors to sample, interleaved in this order at each time")
    command.add_argument("--t0", type=float, required=True, help="first sampling time in s")
    command.add_argument("--period", type=float, required=True, help="sampling period in s")
    command.add_argument("--count", type=int, required=True, help="sampling times")
    command.add_argument("--vref", type=float, required=True, help="threshold in V")
    command.add_argument("--out", required=True)
    return parser


def main(argv=None):
    arguments = _parser().parse_args(argv)
    try:
        figures = _run(arguments)
    except (OSError, ValueError) as error:
        print(f"measure {arguments.command}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


def _run(arguments):
    if arguments.command == "eye":
        t, v = read_vector(arguments.wave, arguments.vector)
        result = eye(t, v, arguments.ui, arguments.t0, arguments.bits, arguments.vref,
                     read_bits(arguments.sent), arguments.step, arguments.span)
        return {"eye_height_mv": float(result.height_mv), "eye_width_ui": float(result.width_ui),
                "eye_phase_ui": float(result.phase_ui), "bits": arguments.bits}

    if arguments.command == "compare":
        errors, compared = compare(read_bits(arguments.sent), read_bits(arguments.received),
                                   arguments.offset, arguments.minimum)
        return {"errors": errors, "bits": compared}

    if arguments.command == "prbs":
        write_bits(arguments.out, prbs7(arguments.bits, arguments.seed))
        return {"bits": arguments.bits}

    if arguments.count < 1 or not (np.isfinite(arguments.period) and arguments.period > 0):
        raise ValueError("sampling needs a count of at least 1 and a positive period")
    data = read_wrdata(arguments.wave)
    times = arguments.t0 + np.arange(arguments.count) * arguments.period
    columns = [sample(*_vector(data, vector, arguments.wave), times, arguments.vref)
               for vector in arguments.vector]
    bits = np.stack(columns, axis=1).ravel()
    write_bits(arguments.out, bits)
    return {"bits": len(bits)}


if __name__ == "__main__":
    sys.exit(main())

import argparse
import math
import sys

BIT_TIME = 500e-12
EDGE_10_90 = 60e-12
EXTINCTION_DB = 9.0


def prbs7(count, state=0x7F):
    """Return count bits of x^7 + x^6 + 1, so that b[n] = b[n-6] ^ b[n-7]."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ValueError(f"count must be a non-negative integer, got {count!r}")
    if isinstance(state, bool) or not isinstance(state, int) or not 0 < state < 128:
        raise ValueError(f"state must be a non-zero 7-bit integer, got {state!r}")
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def photocurrent_levels(ipp, er_db=EXTINCTION_DB):
    """Return (i_zero, i_one, i_mean) for a peak-to-peak current and an extinction ratio."""
    for name, value in (("ipp", ipp), ("er_db", er_db)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} must be a finite number, got {value!r}")
        if value <= 0:
            raise ValueError(f"{name} must be positive, got {value!r}")
    ratio = 10.0 ** (er_db / 10.0)
    i_zero = ipp / (ratio - 1.0)
    i_one = i_zero + ipp
    return i_zero, i_one, 0.5 * (i_zero + i_one)


def write_pwl(path, bits, ui, i_zero, i_one, edge, lead=0.0, lead_level=None):
    """Write the current as ngspice PWL continuation lines and return the end time.

    The file is read by placing `.include` on the line after a source that ends in
    `pwl`, for example `ipd 0 iph pwl` followed by `.include stimulus.pwl`.
    """
    bits = list(bits)
    if not bits:
        raise ValueError("no bits to write")
    if any(b not in (0, 1) or isinstance(b, float) for b in bits):
        raise ValueError("bits must be 0 or 1")
    values = {"ui": ui, "i_zero": i_zero, "i_one": i_one, "edge": edge, "lead": lead}
    if lead_level is not None:
        values["lead_level"] = lead_level
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} must be a finite number, got {value!r}")
    if ui <= 0 or edge <= 0 or lead < 0:
        raise ValueError("ui and edge must be positive and lead not negative")

    # A linear ramp spends 80% of its time between 10% and 90%.
    ramp = edge / 0.8
    if ramp >= ui:
        raise ValueError(f"edge {edge} is too slow for a bit time of {ui}")
    if 0 < lead < ramp / 2:
        raise ValueError(f"lead {lead} is shorter than half an edge")

    level = [i_zero, i_one]
    points = []
    if lead > 0:
        start_level = 0.5 * (i_zero + i_one) if lead_level is None else lead_level
        points.append((0.0, start_level))
        points.append((lead - ramp / 2, start_level))
        points.append((lead + ramp / 2, level[bits[0]]))
    else:
        points.append((0.0, level[bits[0]]))

    # TRANSITIONS
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            boundary = lead + n * ui
            points.append((boundary - ramp / 2, level[bits[n - 1]]))
            points.append((boundary + ramp / 2, level[bits[n]]))
    stop = lead + len(bits) * ui
    if points[-1][0] < stop:
        points.append((stop, level[bits[-1]]))

    with open(path, "w") as handle:
        for time, current in points:
            handle.write(f"+ {time:.6e} {current:.6e}\n")
    return stop


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a PRBS7 photocurrent as ngspice PWL lines.")
    parser.add_argument("output")
    parser.add_argument("--ipp", type=float, default=20e-6, help="peak-to-peak photocurrent (A)")
    parser.add_argument("--bits", type=int, default=254)
    parser.add_argument("--lead", type=float, default=0.0, help="time at the mean current before the first bit (s)")
    parser.add_argument("--state", type=lambda text: int(text, 0), default=0x7F)
    args = parser.parse_args(argv)

    i_zero, i_one, i_mean = photocurrent_levels(args.ipp)
    stop = write_pwl(args.output, prbs7(args.bits, args.state), BIT_TIME, i_zero, i_one,
                     EDGE_10_90, lead=args.lead, lead_level=i_mean)
    print(f"i_mean = {i_mean:.6e}")
    print(f"stop = {stop:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""PRBS7 data for the channel bench, as an ngspice PWL source pair."""
import sys

EDGE = 0.1e-9
# open-circuit levels a side: the 50 ohm source into the 50 ohm termination halves
# them, so the pins see 100 mV pp differential
SWING = 0.1
# long enough for the channel window 2 us later at 1.25 Gb/s
BITS = 40 * 127


def prbs7(count, seed=0x7F):
    """Bits of x^7 + x^6 + 1, one per clock, from a nonzero seed."""
    state = seed & 0x7F
    if state == 0:
        raise ValueError("prbs7: the seed must be nonzero")
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def pwl_points(bits, sign):
    """Time expressions and levels; time in unit intervals after {tdata}."""
    points = [("{tdata}", 0.0)]
    level = 0.0
    for index, bit in enumerate(bits):
        new = sign * (SWING / 2 if bit else -SWING / 2)
        if new != level:
            if index:
                points.append((f"{{tdata+{index}*ui}}", level))
            points.append((f"{{tdata+{index}*ui+{EDGE:g}}}", new))
            level = new
    return points


def source(name, node, points):
    body = " ".join(f"{time} {level:g}" for time, level in points)
    return f"{name} {node} 0 pwl(0 0 {body})\n"


def main(path):
    bits = prbs7(BITS)
    with open(path, "w") as out:
        out.write("* written by benches/prbs7.py: PRBS7 from seed 7f, zero until tdata\n")
        out.write(source("vdatap", "datap", pwl_points(bits, 1)))
        out.write(source("vdatan", "datan", pwl_points(bits, -1)))


if __name__ == "__main__":
    main(sys.argv[1])

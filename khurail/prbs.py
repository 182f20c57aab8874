"""PRBS7 pattern (x^7 + x^6 + 1) from a Fibonacci shift register."""

PERIOD = 127


def prbs7(count, seed=0x7F):
    """The first `count` bits of PRBS7, starting from a non-zero 7-bit seed."""
    if not 0 < seed < 128:
        raise ValueError("the seed must be a non-zero 7-bit value")
    state = seed
    bits = []
    for _ in range(count):
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        bits.append((state >> 6) & 1)
        state = ((state << 1) | feedback) & 0x7F
    return bits

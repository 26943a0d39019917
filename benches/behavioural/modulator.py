"""Bit-exact model of the third-order modulator in rtl/modulator.sv."""

WIDTHS = (16, 18, 19)


def _wrap(value, bits):
    span = 1 << bits
    value %= span
    return value - span if value >= span // 2 else value


def bits(k, m, cycles):
    """The output bit b of each clock after reset, first clock first."""
    if m < 3 or cycles < 0:
        raise ValueError(f"bad modulus {m} or cycle count {cycles}")
    a1 = a2 = a3 = 0
    b = 0
    stream = []
    for _ in range(cycles):
        a1 = _wrap(a1 + (k - m if b else k + m), WIDTHS[0])
        a2 = _wrap(a2 + a1 + (-5 * m if b else 5 * m), WIDTHS[1])
        a3 = _wrap(a3 + a2 + (-13 * m if b else 13 * m), WIDTHS[2])
        b = 0 if a3 < 0 else 1
        stream.append(b)
    return stream


def mean_ratio(n, k, m):
    """Mean divide ratio of a fractional channel: n + 1/2 + K/2M."""
    return n + 0.5 + k / (2 * m)

import numpy as np

LEVELS = np.array([-3, -1, 1, 3])
PRBS7_PERIOD = 127
SLICERS = 3

# Gray code indexed by [msb][lsb]: 00 -3, 01 -1, 11 +1, 10 +3
GRAY_LEVEL = np.array([[-3, -1], [3, 1]])


def prbs7_bits(count, seed=127):
    """PRBS7 (x^7 + x^6 + 1) as 0 and 1, the sequence of measure::prbs7 in the bench library."""
    if seed & 127 == 0:
        raise ValueError(f"PRBS7 seed {seed} has no bit set in its low seven bits")
    state = seed & 127
    bits = np.empty(count, dtype=np.int8)
    for i in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 127
        bits[i] = bit
    return bits


def pam4_levels(bits):
    """Gray-coded levels of bit pairs, MSB first (symbol k carries bits 2k and 2k+1)."""
    bits = np.asarray(bits)
    if bits.size % 2:
        raise ValueError(f"PAM4 needs an even number of bits, got {bits.size}")
    return GRAY_LEVEL[bits[0::2], bits[1::2]]


def prbs7_symbols(seed=127):
    """One period of PRBS7 PAM4 (127 symbols)."""
    return pam4_levels(prbs7_bits(2 * PRBS7_PERIOD, seed))


def thermometer(levels):
    """Bits t0, t1, t2 of the lower, middle and upper slicer for each level: t_s = level > 2s - 2."""
    levels = np.asarray(levels)
    return np.stack([levels > 2 * s - 2 for s in range(SLICERS)]).astype(np.int8)

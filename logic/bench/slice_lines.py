SLICERS = 3
LINES = 19                    # u0..u14, b0..b3 of one slicer


def line_word(u, b):
    return u | (b << 15)


def line_list(word):
    return [(word >> k) & 1 for k in range(LINES)]


def code_of(word):
    return 16 * bin(word & 0x7FFF).count("1") + (word >> 15)


def decoded(code):
    """Lines that thr_decode must drive for a code: u[k] = (code[7:4] > k), b = code[3:0]."""
    return line_word(sum(1 << k for k in range(15) if code >> 4 > k), code & 0xF)


def swap_middle_lines(word):
    """Exchange out[4s+1] and out[4s+2] of every slicer in a deserialiser word."""
    mask = (1 << 32) - 1
    for s in range(SLICERS):
        first, second = 32 * (4 * s + 1), 32 * (4 * s + 2)
        a, b = (word >> first) & mask, (word >> second) & mask
        word &= ~((mask << first) | (mask << second))
        word |= (b << first) | (a << second)
    return word

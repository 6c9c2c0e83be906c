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


def swap_lines(word, pairs):
    """Exchange each pair of lines (out[a], out[b]) in a deserialiser word."""
    mask = (1 << 32) - 1
    for first, second in pairs:
        a, b = (word >> 32 * first) & mask, (word >> 32 * second) & mask
        word &= ~((mask << 32 * first) | (mask << 32 * second))
        word |= (b << 32 * first) | (a << 32 * second)
    return word

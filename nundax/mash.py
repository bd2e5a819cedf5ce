# MASH 1-1-1 modulator model

LFSR_SEED = 0x5A
MODULUS_MIN = 16
MODULUS_MAX = 31


def lfsr_next(state):
    # x^8 + x^6 + x^5 + x^4 + 1, shifted towards the MSB
    feedback = (state >> 7 ^ state >> 5 ^ state >> 4 ^ state >> 3) & 1
    return (state << 1 | feedback) & 0xFF


def bound(modulus):
    bounded = min(max(modulus, MODULUS_MIN), MODULUS_MAX)
    return bounded - MODULUS_MIN, int(bounded != modulus)


def mash(width, n_int, n_frac, dither_en, seed=1, count=4096, lfsr_seed=LFSR_SEED):
    """Return (y, p, bound_hit) for each of count rising edges after reset.

    The split accumulators give each output one cycle later than whole adders would,
    and the first edge gives y = 0 with n_int bounded."""
    modulo = 1 << width
    s1, s2, s3 = seed % modulo, 0, 0
    c1_q1 = c1_q2 = c2_q1 = c2_q2 = c3_q1 = c3_q2 = 0
    lfsr = lfsr_seed
    out = [(0, *bound(n_int))]
    for _ in range(count - 1):
        # dither into the LSB of stages two and three
        d2 = lfsr & 1 if dither_en else 0
        d3 = lfsr >> 7 & 1 if dither_en else 0

        # each stage adds the previous stage's registered error
        v1 = s1 + n_frac
        v2 = s2 + s1 + d2
        v3 = s3 + s2 + d3
        c1, c2, c3 = v1 // modulo, v2 // modulo, v3 // modulo

        # noise cancellation
        y = c1_q2 + (c2_q1 - c2_q2) + (c3 - 2 * c3_q1 + c3_q2)

        # bound to the divider range
        out.append((y, *bound(n_int + y)))

        s1, s2, s3 = v1 % modulo, v2 % modulo, v3 % modulo
        c1_q2, c1_q1 = c1_q1, c1
        c2_q2, c2_q1 = c2_q1, c2
        c3_q2, c3_q1 = c3_q1, c3
        if dither_en:
            lfsr = lfsr_next(lfsr)
    return out

"""PRBS7 streams and their 8-bit words, as the transmitter sends them."""

import numpy as np


def prbs7(count, seed=0x7F):
    """x^7 + x^6 + 1, so b[n] = b[n-6] xor b[n-7]; a zero seed would send only zeros."""
    if not 0 < seed < 128:
        raise ValueError(f"PRBS7 seed must be 1..127, got {seed}")
    state = seed
    bits = np.empty(count, dtype=np.int8)
    for n in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits[n] = new
    return bits


def to_words(bits):
    """Bit d[0] of each word leaves first."""
    bits = np.asarray(bits)
    if len(bits) % 8:
        raise ValueError("bit count must be a whole number of words")
    return bits.reshape(-1, 8)


def from_words(words):
    return np.asarray(words).reshape(-1)

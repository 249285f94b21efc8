"""PRBS7 reference sequence."""

import numpy as np


def prbs7(n_bits: int, state: int = 0x7F) -> np.ndarray:
    """Return n_bits of the x^7 + x^6 + 1 sequence as 0/1 int8.

    Bit 0 of state is the most recent bit. Each output is the new feedback
    bit, the XOR of the bits sent six and seven steps before it.
    """
    if not 1 <= state <= 0x7F:
        raise ValueError(f"PRBS7 state must be 1 to 127, not {state}")
    if n_bits < 0:
        raise ValueError(f"bit count must not be negative, not {n_bits}")

    bits = np.empty(n_bits, dtype=np.int8)
    for index in range(n_bits):
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
        bits[index] = feedback
    return bits

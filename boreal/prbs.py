"""PRBS7 pattern and checker."""

import numbers

PERIOD = 127


def prbs7(count, seed=0x7F):
    """Return `count` bits of PRBS7 (x^7 + x^6 + 1), the seed's bit 6 first."""
    count = _whole(count, "count")
    seed = _whole(seed, "seed")
    if count < 1:
        raise ValueError(f"count must be at least 1, got {count}")
    if not 1 <= seed <= 0x7F:
        raise ValueError(f"seed must be a non-zero 7-bit value, got {seed}")

    # Shift out the oldest bit, feed back taps 7 and 6
    state = seed
    bits = []
    for _ in range(count):
        oldest = (state >> 6) & 1
        bits.append(oldest)
        state = ((state << 1) | (oldest ^ ((state >> 5) & 1))) & 0x7F
    return bits


def prbs7_check(bits):
    """Count the errors of a self-seeding PRBS7 checker over `bits`."""
    if bits is None:
        raise ValueError("bits are missing")
    try:
        received = [_whole(bit, "bit") for bit in bits]
    except TypeError:
        raise ValueError("bits must be a sequence of 0 and 1") from None
    if len(received) < 8:
        raise ValueError(f"need at least 8 bits to check, got {len(received)}")
    if any(bit not in (0, 1) for bit in received):
        raise ValueError("bits must be 0 or 1 only")

    # Predict each bit from the seven received before it
    errors = 0
    for n in range(7, len(received)):
        window = received[n - 7:n]

        # Count a window of seven zeros as an error because the generator never
        # holds that state, and a stuck-at-zero lane would otherwise check clean.
        if not any(window):
            errors += 1
        elif received[n] != window[0] ^ window[1]:
            errors += 1
    return errors


def _whole(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    return int(value)

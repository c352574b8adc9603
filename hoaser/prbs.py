import numpy as np

LANES = 9
DATA_LANES = 8
LOADS = 4
WORD = DATA_LANES * LOADS


def _lfsr(count, seed, order, tap):
    """Bits of b[n] = b[n - tap] xor b[n - order], seeded with the register's last order bits."""
    if int(count) != count or count < 1:
        raise ValueError(f"bit count must be a positive integer, not {count}")
    if int(seed) != seed or not 0 < seed < 2 ** order:
        raise ValueError(f"seed must be a non-zero {order}-bit value, not {seed}")
    count, seed = int(count), int(seed)

    # the seed's msb is the oldest bit, b[-order]
    history = np.array([(seed >> (order - 1 - i)) & 1 for i in range(order)], dtype=np.uint8)
    bits = np.concatenate([history, np.zeros(count, dtype=np.uint8)])

    # every bit in a block of tap bits depends only on bits before the block
    for n in range(order, order + count, tap):
        end = min(n + tap, order + count)
        bits[n:end] = bits[n - tap:end - tap] ^ bits[n - order:end - order]
    return bits[order:]


def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) as a uint8 bit array."""
    return _lfsr(count, seed, order=7, tap=6)


def prbs31(count, seed):
    """PRBS31 (x^31 + x^28 + 1) as a uint8 bit array."""
    return _lfsr(count, seed, order=31, tap=28)


def word_lanes(bits, strobe_en=None):
    """Split a serial stream into ser4 loads, shape (words, 9, 4): [word, lane, d input]."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or bits.size % WORD:
        raise ValueError(f"serial stream must be a non-empty multiple of {WORD} bits")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("serial stream holds values other than 0 and 1")
    words = bits.size // WORD

    # serial bit L + 8 k of a word goes to lane L, input d k
    lanes = np.zeros((words, LANES, LOADS), dtype=np.uint8)
    lanes[:, :DATA_LANES, :] = bits.reshape(words, LOADS, DATA_LANES).transpose(0, 2, 1)

    if strobe_en is not None:
        strobe_en = np.asarray(strobe_en)
        if strobe_en.shape != (words, LOADS) or not np.all((strobe_en == 0) | (strobe_en == 1)):
            raise ValueError(f"strobe_en must be 0 or 1 with shape ({words}, {LOADS})")
        lanes[:, DATA_LANES, :] = strobe_en
    return lanes


def serial_bits(lanes):
    """Serial stream sent by ser4 loads of shape (words, 9, 4); lane 8 is not serial data."""
    lanes = np.asarray(lanes)
    if lanes.ndim != 3 or lanes.shape[0] == 0 or lanes.shape[1:] != (LANES, LOADS):
        raise ValueError(f"ser4 loads must have shape (words, {LANES}, {LOADS})")
    if not np.all((lanes == 0) | (lanes == 1)):
        raise ValueError("ser4 loads hold values other than 0 and 1")
    return lanes[:, :DATA_LANES, :].transpose(0, 2, 1).reshape(-1).astype(np.uint8)

import numpy as np

RATIO = 128
WORD_BITS = 22
LARGEST = 2 ** (WORD_BITS - 1) - 1
SMALLEST = -(2 ** (WORD_BITS - 1))
# the third sum grows as n^3 / 6, which stays inside int64 up to here
LONGEST = 2 ** 21


def decimate(bits):
    """Words of the sinc3 decimator by 128 for a bitstream that starts at the first clock after reset.

    Word m (from 1) is taken at clock 128 m - 1 and covers the bits up to 128 m - 4, as the registered
    integrators and combs of the RTL do.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("the bitstream must be one non-empty row")
    if bits.size > LONGEST:
        raise ValueError(f"{bits.size} bits is more than the {LONGEST} this model sums exactly")
    if bits.dtype.kind not in "biu" or np.any((bits != 0) & (bits != 1)):
        raise ValueError("the bitstream holds values other than 0 and 1")
    sample = 2 * bits.astype(np.int64) - 1

    # integrators, the second and third one clock behind
    first = np.cumsum(sample)
    second = np.concatenate(([0], np.cumsum(first)[:-1]))
    third = np.concatenate(([0], np.cumsum(second)[:-1]))

    # the combs see the third sum as it stood before the clock that ends each word
    words = bits.size // RATIO
    held = third[RATIO - 2::RATIO][:words]

    # combs
    comb = held
    for _ in range(3):
        comb = np.diff(comb, prepend=0)

    return np.clip(comb, SMALLEST, LARGEST)

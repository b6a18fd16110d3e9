"""Frequency trim: the code whose narrow-mode centre frequency lies closest to 401.5 MHz."""

import math
import numbers

TARGET = 401.5e6
CODES = 32
BITS = ("trim4", "trim3", "trim2", "trim1", "trim0")


class TrimError(RuntimeError):
    pass


def bits(code):
    """Trim pins for a code, trim4 being the MSB."""
    if isinstance(code, bool) or not isinstance(code, numbers.Integral):
        raise ValueError(f"trim code must be an integer, got {code!r}")
    code = int(code)
    if not 0 <= code < 2 ** len(BITS):
        raise ValueError(f"trim code {code} is outside 0..{2 ** len(BITS) - 1}")
    width = len(BITS)
    return {name: (code >> (width - 1 - position)) & 1 for position, name in enumerate(BITS)}


def find_code(f0_of_code, target=TARGET, codes=CODES):
    """Trimmed (code, f0): bisection on a centre frequency that rises with the code.

    Both end codes are run first, then every code at most once, which takes at most nine runs
    for 32 codes. On a tie between the two codes around the target we keep the lower one. A
    centre frequency that is seen to fall between two run codes stops the search, and the end
    codes make a lone wrong code in the middle show up that way.
    """
    if isinstance(codes, bool) or not isinstance(codes, numbers.Integral) or codes < 1:
        raise ValueError(f"codes must be a positive integer, got {codes!r}")
    target = float(target)
    if not math.isfinite(target) or target <= 0:
        raise ValueError(f"target must be a positive frequency, got {target}")
    evaluated = {}

    def f0(code):
        if code not in evaluated:
            value = float(f0_of_code(code))
            if not math.isfinite(value) or value <= 0:
                raise TrimError(f"code {code} gave centre frequency {value}")
            evaluated[code] = value
            check_rising()
        return evaluated[code]

    # A trim DAC that runs backwards must stop the flow rather than be guessed around
    def check_rising():
        ordered = sorted(evaluated.items())
        for (low_code, low_f0), (high_code, high_f0) in zip(ordered, ordered[1:]):
            if low_f0 > high_f0:
                raise TrimError(f"f0 does not rise with the code: code {low_code} gives "
                                f"{low_f0 / 1e6:.4f} MHz, code {high_code} gives {high_f0 / 1e6:.4f} MHz")

    f0(0)
    f0(codes - 1)

    # First code at or above the target, by bisection over codes that are run only when needed
    low, high = 0, codes - 1
    while low < high:
        middle = (low + high) // 2
        if f0(middle) >= target:
            high = middle
        else:
            low = middle + 1

    if f0(low) < target or low == 0:
        return low, f0(low)
    below = low - 1
    if target - f0(below) <= f0(low) - target:
        return below, f0(below)
    return low, f0(low)

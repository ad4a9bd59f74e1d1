LOWEST = -16
HIGHEST = 15


def decode(word):
    """Return (Sp, Sn, k) for the 5-bit pin word B, sign in b4."""
    if not 0 <= word <= 31:
        raise ValueError(f"trim word {word} is outside 0..31")
    sign = word >> 4
    magnitude = word & 0b1111
    positive = (1 - sign) * magnitude
    negative = sign * (1 + magnitude)
    return positive, negative, positive - negative


def encode(k):
    """Return the pin word B that gives the signed code k."""
    if not LOWEST <= k <= HIGHEST:
        raise ValueError(f"signed code {k} is outside {LOWEST}..{HIGHEST}")
    if k >= 0:
        return k
    return 0b10000 | (-k - 1)


def signed_order():
    """Pin words from 11111 (k = -16) up to 01111 (k = +15)."""
    return [encode(k) for k in range(LOWEST, HIGHEST + 1)]


def ratio(word):
    """Ideal Iref / Ibase of the pin word B."""
    return 1 + decode(word)[2] / 64


def bits(word):
    """Pin levels (b4, b3, b2, b1, b0) of B as 0 or 1."""
    return tuple((word >> position) & 1 for position in (4, 3, 2, 1, 0))

"""PRBS7 (x^7 + x^6 + 1) and PRBS31 (x^31 + x^28 + 1) bit sequences with a fixed seed, and the de Bruijn sequence.

Each generator is a Fibonacci shift register. Output bit k is

    b[k] = b[k - n] xor b[k - t]      (n, t) = (7, 6) for PRBS7, (31, 28) for PRBS31

and that bit is also shifted into the register. The seed is the register before the first bit, an
n-bit integer whose bit n-1 is b[-n] (the oldest bit) and whose bit 0 is b[-1] (the newest). The default
seed is all ones, so PRBS7 starts 0000001000001100 and PRBS31 starts with 28 zeros and three ones.
The sequence repeats every 2^n - 1 bits (127 and 2147483647). Bits are Python ints 0 or 1.

de_bruijn(order) gives one period of the binary de Bruijn sequence of that order (2^order bits; read as a
cycle, every pattern of `order` bits appears in it once, the all-zero one too), the lexicographically least one
(the concatenation of the Lyndon words of the order's divisors, in order). The front end's fit runs send it: in an
m-sequence (a PRBS) an odd product of some of its bits is another shift of it, so a fit could not tell such a
product from a tap; in a de Bruijn sequence none is.
"""

ORDERS = {7: 6, 31: 28}   # order n -> second tap t of x^n + x^t + 1


def prbs(order, length, seed=None):
    """Return `length` bits (a list of 0/1 ints) of PRBS`order` (7 or 31).

    seed: the n-bit register before the first bit (1 .. 2^n - 1); None means all ones.
    Raises ValueError for an unknown order, a length that is not an int >= 0, or a seed of zero or out of
    range (a zero register would stay zero forever).
    """
    if order not in ORDERS:
        raise ValueError(f"PRBS order {order!r}: only 7 and 31 are provided")
    if isinstance(length, bool) or not isinstance(length, int) or length < 0:
        raise ValueError(f"PRBS length {length!r}: an int >= 0 is needed")
    top = (1 << order) - 1
    if seed is None:
        seed = top
    if isinstance(seed, bool) or not isinstance(seed, int) or not 1 <= seed <= top:
        raise ValueError(f"PRBS{order} seed {seed!r}: an int from 1 to {top} is needed (zero locks up)")
    tap = ORDERS[order]
    state = seed
    bits = []
    for _ in range(length):
        bit = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | bit) & top
        bits.append(bit)
    return bits


def prbs7(length, seed=None):
    """PRBS7 (x^7 + x^6 + 1): `length` bits, seed 1..127 (None: 0x7F)."""
    return prbs(7, length, seed)


def prbs31(length, seed=None):
    """PRBS31 (x^31 + x^28 + 1): `length` bits, seed 1..2^31-1 (None: 0x7FFFFFFF)."""
    return prbs(31, length, seed)


def de_bruijn(order):
    """One period of the binary de Bruijn sequence of `order` (1 .. 16): 2^order bits, starting with `order`
    zeros, every `order`-bit pattern once in the cycle. Raises ValueError for another order."""
    if isinstance(order, bool) or not isinstance(order, int) or not 1 <= order <= 16:
        raise ValueError(f"de Bruijn order {order!r}: an int from 1 to 16 is needed")
    a = [0] * (order + 1)
    out = []

    def extend(t, p):
        if t > order:
            if order % p == 0:
                out.extend(a[1:p + 1])
            return
        a[t] = a[t - p]
        extend(t + 1, p)
        if a[t - p] == 0:
            a[t] = 1
            extend(t + 1, t)

    extend(1, 1)
    return out

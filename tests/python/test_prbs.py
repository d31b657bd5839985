"""Known answers for the PRBS7 and PRBS31 generators and the de Bruijn sequence (python/stabaud/prbs.py), and bad
inputs."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))

from stabaud import prbs  # noqa: E402


def as_str(bits):
    return "".join(str(b) for b in bits)


def test_prbs7_first_bits_for_the_fixed_seed():
    # from the recurrence b[k] = b[k-7] xor b[k-6] with b[-7..-1] all ones, unrolled here rather than taken from prbs.py:
    # b[0..5] = 1 xor 1 = 0, b[6] = b[-1] xor b[0] = 1, b[7..11] = 0, b[12] = b[5] xor b[6] = 1, b[13] = b[6] xor b[7] = 1
    assert as_str(prbs.prbs7(16)) == "0000001000001100"


def test_prbs31_first_bits_for_the_fixed_seed():
    # from the recurrence b[k] = b[k-31] xor b[k-28] with b[-31..-1] all ones, unrolled here rather than taken from prbs.py:
    # 28 zeros, then b[28..30] = 1, b[31..55] = 0, b[56..61] = 1, b[62] = 0
    expect = "0" * 28 + "111" + "0" * 25 + "111111" + "0"
    assert as_str(prbs.prbs31(len(expect))) == expect


def test_prbs7_period_is_127():
    bits = prbs.prbs7(3 * 127)
    assert bits[:127] == bits[127:254] == bits[254:]
    # every non-zero 7-bit window appears once a period: a maximal-length sequence (64 ones, 63 zeros)
    windows = {tuple(bits[k:k + 7]) for k in range(127)}
    assert len(windows) == 127 and (0,) * 7 not in windows
    assert sum(bits[:127]) == 64


def test_prbs7_seed_sets_the_phase():
    # the register after k bits, used as a seed, continues the same sequence
    bits = prbs.prbs7(40)
    state = int(as_str(bits[3:10]), 2)        # b[3..9]: b[3] oldest (bit 6), b[9] newest (bit 0)
    assert prbs.prbs7(30, seed=state) == bits[10:40]


def test_prbs31_recurrence_and_period():
    bits = prbs.prbs31(5000)
    assert all(bits[k] == bits[k - 31] ^ bits[k - 28] for k in range(31, 5000))
    # the period 2^31 - 1: x^(2^31 - 1) = 1 modulo x^31 + x^28 + 1 over GF(2), and x != 1, with
    # 2^31 - 1 prime, so the register's state returns first after exactly 2^31 - 1 steps
    assert _x_power_mod(2**31 - 1, (1 << 31) | (1 << 28) | 1, 31) == 1
    assert _x_power_mod(1, (1 << 31) | (1 << 28) | 1, 31) != 1
    # the same check on PRBS7 agrees with its measured period: x^127 = 1 modulo x^7 + x^6 + 1
    assert _x_power_mod(127, (1 << 7) | (1 << 6) | 1, 7) == 1


def _x_power_mod(e, poly, n):
    """x^e modulo the degree-n polynomial `poly` over GF(2), polynomials as bit masks."""
    def mulmod(a, b):
        r = 0
        while b:
            if b & 1:
                r ^= a
            b >>= 1
            a <<= 1
            if a >> n:
                a ^= poly
        return r
    result, base = 1, 2            # 2 is the polynomial x
    while e:
        if e & 1:
            result = mulmod(result, base)
        base = mulmod(base, base)
        e >>= 1
    return result


def test_lengths():
    assert prbs.prbs7(0) == []
    assert len(prbs.prbs31(1000)) == 1000
    assert set(prbs.prbs7(127)) == {0, 1}


@pytest.mark.parametrize("length", [-1, 2.5, "8", None, True])
def test_a_wrong_length_raises(length):
    with pytest.raises(ValueError):
        prbs.prbs7(length)
    with pytest.raises(ValueError):
        prbs.prbs31(length)


@pytest.mark.parametrize("order, seed", [(7, 0), (31, 0), (7, 128), (31, 2**31), (7, -1), (7, 1.0)])
def test_a_zero_or_out_of_range_seed_raises(order, seed):
    with pytest.raises(ValueError):
        prbs.prbs(order, 10, seed)


def test_an_unknown_order_raises():
    with pytest.raises(ValueError):
        prbs.prbs(15, 10)


@pytest.mark.parametrize("order", [1, 2, 3, 7, 9])
def test_de_bruijn_holds_every_pattern_once(order):
    b = prbs.de_bruijn(order)
    assert len(b) == 2 ** order and set(b) <= {0, 1}
    cyc = b + b[:order - 1]
    seen = {tuple(cyc[k:k + order]) for k in range(len(b))}
    assert len(seen) == 2 ** order                      # every pattern, so none twice
    assert b[:order] == [0] * order                      # the least one starts with the zeros


def test_de_bruijn_known_answer_and_refusals():
    assert prbs.de_bruijn(3) == [0, 0, 0, 1, 0, 1, 1, 1]
    assert prbs.de_bruijn(4) == [0, 0, 0, 0, 1, 0, 0, 1, 1, 0, 1, 0, 1, 1, 1, 1]
    for bad in (0, 17, 2.0, True, None):
        with pytest.raises(ValueError, match="de Bruijn order"):
            prbs.de_bruijn(bad)


def test_de_bruijn_products_are_not_shifts():
    # over one cycle, the product of bits 0, 1 and 3 of the window (as +-1) is another shift of PRBS7, not of the
    # de Bruijn sequence of the same order: the reason the front end's fit runs send the latter
    import numpy as np
    for seq, is_shift in ((prbs.prbs7(127), True), (prbs.de_bruijn(7), False)):
        s = 2 * np.array(seq) - 1
        prod = s * np.roll(s, 1) * np.roll(s, 3)
        shifts = [np.array_equal(prod, np.roll(s, k)) for k in range(len(s))]
        assert any(shifts) == is_shift

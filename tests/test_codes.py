import math

import pytest

from gusedge import codes

GHZ = 1e9
OUTPUTS = [(2.0 * GHZ, 4), (2.5 * GHZ, 5), (3.0 * GHZ, 6), (3.5 * GHZ, 7), (4.0 * GHZ, 8)]


# DOUBLE-EDGE AND FALLBACK
@pytest.mark.parametrize("output, n", OUTPUTS)
def test_double_edge_ratio_is_output_over_500_mhz(output, n):
    assert codes.ratio(output) == n
    assert n * 2 * codes.REFERENCE_HZ == output


@pytest.mark.parametrize("output, n", OUTPUTS)
def test_fallback_ratio_with_toggle(output, n):
    # the toggle adds /2, so the detector sees 2N at 250 MHz
    assert codes.ratio(output, double_edge=False) == n
    assert 2 * n * codes.REFERENCE_HZ == output


@pytest.mark.parametrize("double_edge", [True, False])
@pytest.mark.parametrize("output, n", OUTPUTS)
def test_codes_count_n(output, n, double_edge):
    entry = codes.codes(output, double_edge)
    assert entry["n"] == n
    assert entry["mode_de"] == (1 if double_edge else 0)
    # N = 2M + S with M = DIVM + 2; DIVM = 3 is never set
    assert 2 * (entry["divm"] + 2) + entry["divs"] == n
    assert entry["divm"] in (0, 1, 2)
    assert entry["divs"] in (0, 1)


def test_codes_returns_a_copy():
    codes.codes(4.0 * GHZ)["divm"] = 3
    assert codes.codes(4.0 * GHZ)["divm"] == 2


# REFUSALS
@pytest.mark.parametrize("double_edge", [True, False])
@pytest.mark.parametrize("output", [4.5 * GHZ, 1.75 * GHZ, 1.5 * GHZ, 5.0 * GHZ])
def test_refuses_ratio_outside_4_to_8(output, double_edge):
    with pytest.raises(ValueError):
        codes.ratio(output, double_edge)
    with pytest.raises(ValueError):
        codes.codes(output, double_edge)


@pytest.mark.parametrize("double_edge", [True, False])
@pytest.mark.parametrize("output", [3.1 * GHZ, 2.25 * GHZ, 3.75 * GHZ, 4.0 * GHZ + 10, 2.0 * GHZ - 2])
def test_refuses_non_multiples(output, double_edge):
    # 2.25 and 3.75 GHz are multiples of 250 MHz, but fallback needs an even total ratio
    with pytest.raises(ValueError):
        codes.ratio(output, double_edge)


@pytest.mark.parametrize("output", [None, "4e9", math.nan, math.inf, 0.0, -4.0 * GHZ])
def test_refuses_garbled_output(output):
    with pytest.raises((ValueError, TypeError, OverflowError)):
        codes.codes(output)


# DIVM BITS
@pytest.mark.parametrize("divm, bits", [(0, [0, 0]), (1, [1, 0]), (2, [0, 1])])
def test_divm_bits_lsb_first(divm, bits):
    assert codes.divm_bits(divm) == bits


@pytest.mark.parametrize("output, n", OUTPUTS)
def test_divm_bits_rebuild_code(output, n):
    divm = codes.codes(output)["divm"]
    assert sum(bit << index for index, bit in enumerate(codes.divm_bits(divm))) == divm

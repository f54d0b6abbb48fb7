import re

import pytest

from palisade import drift


def test_largest_change_in_both_orders():
    assert drift.largest_change(0.5e-3, [0.7e-3, -0.1e-3]) == pytest.approx(0.6e-3)
    assert drift.largest_change(0.5e-3, [-0.1e-3, 0.7e-3]) == pytest.approx(0.6e-3)
    assert drift.largest_change(-0.2e-3, [0.3e-3, -0.4e-3]) == pytest.approx(0.5e-3)
    assert drift.largest_change(-0.2e-3, [-0.4e-3, 0.3e-3]) == pytest.approx(0.5e-3)


def test_no_residuals():
    with pytest.raises(ValueError):
        drift.largest_change(0.0, [])


@pytest.mark.parametrize("code", [0, 1, 31, 32, 37, 63])
def test_frozen_code_reaches_each_line(code):
    harness = drift.frozen_harness(code)
    assert not re.search(r"(?m)^\.model .* d_cosim|^actrl ", harness)
    levels = dict(re.findall(r"(?m)^afrozen_(\S+) \S+ (logic_one|logic_zero)$", harness))
    for bit in range(6):
        assert levels[f"code{bit}_d"] == ("logic_one" if code >> bit & 1 else "logic_zero")
    assert levels["done_d"] == "logic_one"
    assert levels["cal_d"] == "logic_zero"
    assert levels["round_d"] == "logic_zero"

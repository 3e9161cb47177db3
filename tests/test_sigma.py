# ===========================================================================
# test_sigma.py     CACE offset sigma script
# ===========================================================================

import importlib.util
import math
import os

import pytest

PATH = os.path.join(os.path.dirname(__file__), os.pardir, "cace", "scripts", "sigma.py")


def load():
    spec = importlib.util.spec_from_file_location("sigma", PATH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


sigma = load()

# The set 1, 2, 3, 4 has squared deviations summing to 5: over N - 1 the
# sigma is the root of 5/3, over N it would be the root of 5/4.
KNOWN = [1.0, 2.0, 3.0, 4.0]


def results(**changes):
    found = {figure: list(KNOWN) for figure in sigma.FIGURES.values()}
    found.update(changes)
    return found


def test_sample_sigma_divides_by_count_less_one():
    found = sigma.postprocess(results(), {})
    assert set(found) == set(sigma.FIGURES)
    for values in found.values():
        assert values == [pytest.approx(math.sqrt(5 / 3), rel=1e-12)]
        assert values[0] != pytest.approx(math.sqrt(5 / 4))


def test_each_sigma_takes_its_own_figure():
    found = sigma.postprocess(results(vos_080=[0.0, 2.0], vos_spread=[5.0, 5.0]), {})
    assert found["sigma_080"] == [pytest.approx(math.sqrt(2))]
    assert found["sigma_spread"] == [0.0]
    assert found["sigma_030"] == [pytest.approx(math.sqrt(5 / 3))]


def test_missing_figure_fails():
    found = results()
    del found["vos_055"]
    with pytest.raises(ValueError, match="no vos_055"):
        sigma.postprocess(found, {})


@pytest.mark.parametrize("garbled", [math.nan, math.inf, None, "1.2", True])
def test_garbled_sample_fails(garbled):
    with pytest.raises(ValueError, match="vos_030: sample"):
        sigma.postprocess(results(vos_030=[1.0, garbled, 3.0]), {})


@pytest.mark.parametrize("values", [[], [1.0]])
def test_fewer_than_two_samples_fail(values):
    with pytest.raises(ValueError, match="needs two or more"):
        sigma.postprocess(results(vos_spread=values), {})


def test_figure_cace_did_not_get_fails_the_limit():
    # a figure the bench does not print reaches CACE as 1e99
    found = sigma.postprocess(results(vos_030=KNOWN + [1e99]), {})
    assert found["sigma_030"][0] > 3

# ===========================================================================
# sigma.py          Offset sigma over the Monte Carlo samples
# ===========================================================================

import math
import numbers
import statistics

FIGURES = {"sigma_030":    "vos_030",
           "sigma_055":    "vos_055",
           "sigma_080":    "vos_080",
           "sigma_spread": "vos_spread"}


def sigma(results, figure):
    """Sample standard deviation of one figure, dividing by the count less one."""
    if figure not in results:
        raise ValueError(f"no {figure} in the collated results")
    values = list(results[figure])
    for value in values:
        if isinstance(value, bool) or not isinstance(value, numbers.Real) \
                or not math.isfinite(value):
            raise ValueError(f"{figure}: sample {value!r} is not a finite number")
    if len(values) < 2:
        raise ValueError(f"{figure}: {len(values)} samples, a sigma needs two or more")
    return statistics.stdev(values)


# CACE calls this once per corner with the figures of every seed.
def postprocess(results, conditions):
    return {name: [sigma(results, figure)] for name, figure in FIGURES.items()}

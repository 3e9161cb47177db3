# ===========================================================================
# sigma.py          Offset sigma over the Monte Carlo samples
# ===========================================================================

import statistics

FIGURES = {"sigma_030":    "vos_030",
           "sigma_055":    "vos_055",
           "sigma_080":    "vos_080",
           "sigma_spread": "vos_spread"}


# CACE calls this once per corner with the figures of every seed. The
# sample standard deviation divides by the number of samples less one.
def postprocess(results, conditions):
    return {name: [statistics.stdev(results[figure])] for name, figure in FIGURES.items()}

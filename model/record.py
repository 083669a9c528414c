# ------------------------------------------------------------------------
# record.py    trim record: the FSM's search over many offsets
# ------------------------------------------------------------------------

import numpy as np

BITS = 5


class RecordError(Exception):
    pass


def search(decide):
    """Sign and magnitude found by the calibration FSM.

    decide(sign, magnitude) is the comparator's decision (0 or 1) with
    that trial code applied and the half unit dumped. The sign is
    decided with every half dumped, then each magnitude bit from the
    MSB down is kept while the decision still equals the sign.
    """
    sign = decide(0, 0)
    magnitude = 0
    for bit in reversed(range(BITS)):
        trial = magnitude | (1 << bit)
        if decide(sign, trial) == sign:
            magnitude = trial
    return sign, magnitude


def thresholds_decide(thresholds, offset, noise=None):
    """A decide function from the comparator thresholds of each trial code.

    The comparator decides 1 when the input offset, plus the noise drawn
    for that decision, lies above the threshold of the code.
    """
    draws = iter(noise) if noise is not None else None

    def decide(sign, magnitude):
        key = (sign, magnitude)
        if key not in thresholds:
            raise RecordError(f"no threshold for code {key}")
        value = offset + (next(draws) if draws is not None else 0.0)
        return int(value > thresholds[key])

    return decide


def offsets(full_scale, count, seed):
    """count offsets drawn uniformly within plus and minus full_scale."""
    if not full_scale > 0 or count < 1:
        raise RecordError("the record needs a positive full scale and at least one offset")
    return np.random.default_rng(seed).uniform(-full_scale, full_scale, count)


def run(thresholds, residual, draws, noise_sigma=0.0, seed=1):
    """Residual offset after the search for every drawn offset.

    residual(sign, magnitude, offset) is the regulated input offset with
    the final code and the half unit steered. With a noise sigma, each
    decision draws its own noise from a generator seeded with seed.
    """
    generator = np.random.default_rng(seed)
    out = np.empty(len(draws))
    for k, offset in enumerate(draws):
        noise = generator.normal(0.0, noise_sigma, BITS + 1) if noise_sigma > 0 else None
        sign, magnitude = search(thresholds_decide(thresholds, offset, noise))
        out[k] = residual(sign, magnitude, offset)
    return out


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise RecordError("no finite residuals")
    return float(values[np.argmax(np.abs(values))])

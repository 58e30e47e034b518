"""Band search and pump trim as the logic makes them"""

import math

TARGET_COUNT = 768
SPAN = 0.1
KVCO_GATES = 2
NOMINAL_ICP = (150e-6, 200e-6, 250e-6, 300e-6)
TARGET_PRODUCT = 85e-6 * 1e9


def count_of(frequency, ndiv, fref):
    """Exact count of a gate at an oscillator frequency, TARGET_COUNT at N * fref."""
    return frequency * TARGET_COUNT / (ndiv * fref)


def counts(exact):
    """The integers that a gated count of an unsynchronised clock can give."""
    if not math.isfinite(exact) or exact < 0:
        raise ValueError(f"unusable count {exact}")
    return sorted({math.floor(exact), math.ceil(exact)})


def distance(count):
    return abs(count - TARGET_COUNT)


def kept_bands(frequency, ndiv, fref):
    """Every band that the search can keep, where frequency(band) is the band's
    frequency at vmid and each count may land on either integer around its value."""
    kept = set()

    def search(bit, code, below, above):
        if bit < 0:
            finish(code, below, above)
            return
        trial = code | (1 << bit)
        for count in counts(count_of(frequency(trial), ndiv, fref)):
            if count <= TARGET_COUNT:
                search(bit - 1, trial, count, above)
            else:
                search(bit - 1, code, below, count)

    def finish(code, below, above):
        # Band 0 is counted only once every trial was too fast.
        if code == 0 and below is None:
            for count in counts(count_of(frequency(0), ndiv, fref)):
                choose(0, count, above)
        else:
            choose(code, below, above)

    def choose(code, below, above):
        if code == 15:
            kept.add(15)
        elif distance(above) < distance(below):
            kept.add(code + 1)
        else:
            kept.add(code)

    search(3, 0, None, None)
    return kept


def trim_thresholds(currents=NOMINAL_ICP, target=TARGET_PRODUCT, fref=200e6):
    """Least d * N for each code but the last, where d is the count difference
    between the taps vmid - SPAN and vmid + SPAN over gates KVCO_GATES times
    the search's. At each threshold two neighbouring codes miss the target
    product by the same amount."""
    volts_per_count = fref / TARGET_COUNT / (2 * SPAN) / KVCO_GATES
    return [math.ceil(2 * target / (low + high) / volts_per_count)
            for low, high in zip(currents, currents[1:])]


def trim_code(product, thresholds=None):
    thresholds = trim_thresholds() if thresholds is None else thresholds
    for code, threshold in enumerate(thresholds):
        if product >= threshold:
            return code
    return len(thresholds)


def reachable_codes(fast, slow, ndiv, fref, thresholds=None):
    """Every trim code that the logic can set from counts at the two taps, fast
    (vmid - SPAN) and slow (vmid + SPAN) being the band's frequencies there.

    Each count lies within one of its exact value, and the two counts start at
    unrelated phases, so d can be any integer within two of the exact difference.
    """
    difference = KVCO_GATES * (count_of(fast, ndiv, fref) - count_of(slow, ndiv, fref))
    if not difference > 0:
        raise ValueError(f"the slow tap is not slower ({fast / 1e9:.4f} and {slow / 1e9:.4f} GHz)")
    lowest = max(1, math.floor(difference - 2) + 1)
    return {trim_code(d * ndiv, thresholds) for d in range(lowest, math.ceil(difference + 2))}

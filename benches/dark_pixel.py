"""A dark pixel (reset and signal both near 0.85 V) against 0 V about the usual 0.55 V.

int1 joins its two sampling capacitors' bottom plates in phi2, so a common-mode input injects no
charge, and the two codes must agree. Each is the first row after power-down release, and each is
compared with the ideal code of the input that its own row sampled. The conversion bench runs
these decks beside its own at the typical corner.
"""

import conversion
from measure import loop

DARK = 0.85
LEVELS = {"zero": conversion.VCM, "dark": DARK}


def row(point, name, pair, cap):
    return conversion.convert(point, point["dir"] / name, 0.0, [(pair, False)], landing=None, cap=cap)


def jobs(point):
    first = conversion.drains_for(point, [0.0] * len(LEVELS), cm=list(LEVELS.values()))
    return [(conversion.stepped, lambda cap, name=name, pair=pair: row(point, name, pair, cap))
            for name, (pair, _) in zip(LEVELS, first)]


def report(results):
    zero, dark = results
    if not (zero["converted"] and dark["converted"]):
        raise SystemExit("dark_pixel: a first row was not converted, so its code is stale")

    errors = {}
    for name, result in (("zero", zero), ("dark", dark)):
        ideal = loop.ideal_code(result["u"])
        errors[name] = result["code"] - ideal
        print(f"input_{name}_v = {result['u']:.6f}")
        print(f"cm_{name}_v = {result['cm']:.6f}")
        print(f"code_{name} = {result['code']}")
        print(f"ideal_{name} = {ideal}")
    print(f"shift_codes = {errors['dark'] - errors['zero']}")

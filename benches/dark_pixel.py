"""A dark pixel (reset and signal both near 0.85 V) against 0 V about the usual 0.55 V.

int1 joins its two sampling capacitors' bottom plates in phi2, so a common-mode input injects no
charge, and the two codes must agree. Each is the first row after power-down release, and each is
compared with the ideal code of the input that its own row sampled.
"""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import conversion  # noqa: E402
from measure import loop, spice  # noqa: E402

DARK = 0.85


def main():
    point = spice.point("dark_pixel", ("vdd", "vpix"))
    conversion.write_column(point)
    levels = {"zero": conversion.VCM, "dark": DARK}
    first = conversion.drains_for(point, [0.0] * len(levels), cm=list(levels.values()))

    def row(name, pair, cap):
        return conversion.convert(point, point["dir"] / name, 0.0, [(pair, False)], landing=None, cap=cap)

    zero, dark = conversion.run_all([(conversion.stepped, lambda cap, name=name, pair=pair: row(name, pair, cap))
                                     for name, (pair, _) in zip(levels, first)])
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


if __name__ == "__main__":
    main()

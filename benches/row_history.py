"""One input converted after an equal forced row and after each opposite full-scale row.

The first run's first row is also the first row after power-up, so the four codes of the input
cover every state that the detector and the holds can leave behind. Each code is compared with
the ideal code of the input that its own row sampled, since the pixel sets an input a little
differently after a converted row than after power-up.
"""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import conversion  # noqa: E402
from measure import loop, spice  # noqa: E402

INPUT = 0.27
FULL_SCALE = 0.6


def main():
    point = spice.point("row_history", ("vdd", "vpix"))
    conversion.write_column(point)
    levels = (INPUT, FULL_SCALE, -FULL_SCALE)
    drains = {u: pair for u, (pair, _) in zip(levels, conversion.drains_for(point, levels))}
    cases = {
        "equal": [(drains[INPUT], False), (drains[INPUT], True)],
        "after_rise": [(drains[-FULL_SCALE], False), (drains[INPUT], False)],
        "after_fall": [(drains[FULL_SCALE], False), (drains[INPUT], False)],
    }
    # one run a deck: the retries with capped steps never got every deck through, and three
    # two-row decks in series set CI's wall time
    def history(name, rows):
        return conversion.convert(point, point["dir"] / name, INPUT, rows, landing=None, cap=None)

    results = conversion.run_all([(history, name, rows) for name, rows in cases.items()])
    if not all(result["converted"] for result in results):
        raise SystemExit("row_history: a second row was not converted, so its code is the first row's")

    first = results[0]["inputs"][0]
    errors = {"first": results[0]["codes"][0] - loop.ideal_code(first)}
    for name, result in zip(cases, results):
        errors[name] = result["code"] - loop.ideal_code(result["u"])
        print(f"input_{name}_v = {result['u']:.6f}")
        print(f"code_{name} = {result['code']}")
    print(f"input_first_v = {first:.6f}")
    print(f"code_first = {results[0]['codes'][0]}")
    for name, error in errors.items():
        print(f"error_{name} = {error}")
    print(f"spread_codes = {max(errors.values()) - min(errors.values())}")


if __name__ == "__main__":
    main()

"""One input converted after an equal forced row and after each opposite full-scale row.

The first deck's first row is also the first row after power-up, so the four codes of the input
cover every state that the detector and the holds can leave behind. Each code is compared with
the ideal code of the input that its own row sampled, since the pixel sets an input a little
differently after a converted row than after power-up. The conversion bench runs these decks
beside its own at the typical corner.
"""

import conversion
from measure import loop

INPUT = 0.27
FULL_SCALE = 0.6
CASES = ("equal", "after_rise", "after_fall")

# each deck stops on a time step early in its second row with one step setting or another; all
# three ran through capped at 8.3 ns, so that setting comes first
CAPS = (8.3e-9, None, 9.7e-9)


def history(point, name, rows, cap):
    return conversion.convert(point, point["dir"] / name, INPUT, rows, landing=None, cap=cap)


def jobs(point):
    """The three two-row decks as run_all jobs, each run again with another step setting while it
    stops on a time step."""
    levels = (INPUT, FULL_SCALE, -FULL_SCALE)
    drains = {u: pair for u, (pair, _) in zip(levels, conversion.drains_for(point, levels))}
    rows = {
        "equal": [(drains[INPUT], False), (drains[INPUT], True)],
        "after_rise": [(drains[-FULL_SCALE], False), (drains[INPUT], False)],
        "after_fall": [(drains[FULL_SCALE], False), (drains[INPUT], False)],
    }
    return [(conversion.stepped, lambda cap, name=name: history(point, name, rows[name], cap), CAPS)
            for name in CASES]


def report(results):
    if not all(result["converted"] for result in results):
        raise SystemExit("row_history: a second row was not converted, so its code is the first row's")

    first = results[0]["inputs"][0]
    errors = {"first": results[0]["codes"][0] - loop.ideal_code(first)}
    for name, result in zip(CASES, results):
        errors[name] = result["code"] - loop.ideal_code(result["u"])
        print(f"input_{name}_v = {result['u']:.6f}")
        print(f"code_{name} = {result['code']}")
    print(f"input_first_v = {first:.6f}")
    print(f"code_first = {results[0]['codes'][0]}")
    for name, error in errors.items():
        print(f"error_{name} = {error}")
    print(f"spread_codes = {max(errors.values()) - min(errors.values())}")

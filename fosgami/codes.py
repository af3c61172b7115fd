import sys
import time

from .instrument import TRIM_TEMP, TRIM_VDD
from .runs import from_arguments, open_instrument, standalone_parser
from .trim import CODES, Station, fit_law, law, read


def steps(gms):
    """Relative fall of gm from each code to the next, in percent, keyed by the lower code."""
    return {code: 100 * (gms[code] / gms[code + 1] - 1) for code in range(len(gms) - 1)}


def largest(steps_by_code):
    """The step of largest magnitude; the lower code wins a tie."""
    return max(sorted(steps_by_code.items()), key=lambda item: abs(item[1]))


def sweep(run):
    station = Station(open_instrument(run))
    try:
        station.set_conditions(TRIM_TEMP, TRIM_VDD)
        return [read(station, code, "sweep").gm for code in range(CODES)]
    finally:
        station.instrument.close()


def main(argv=None):
    arguments = standalone_parser("Read the gm of one fosgami die at all 32 trim codes, at 27 C and 3.3 V.").parse_args(argv)
    try:
        started = time.monotonic()
        gms = sweep(from_arguments(arguments, "codes"))
    except Exception as error:
        print(f"code sweep failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    gain, exponent = fit_law(range(CODES), gms)
    departure = max(abs(gm / law(code, gain, exponent) - 1) for code, gm in enumerate(gms))
    by_code = steps(gms)
    code, step = largest(by_code)
    for index, gm in enumerate(gms):
        print(f"gm_code{index}_us = {gm * 1e6:.6g}")
    print(f"largest_step_pct = {step:.4g}")
    print(f"largest_step_from = {code}")
    print(f"largest_step_to = {code + 1}")
    print(f"step_15_16_pct = {by_code[15]:.4g}")
    print(f"law_exponent = {exponent:.4g}")
    print(f"law_departure_pct = {departure * 100:.4g}")
    print(f"sweep took {time.monotonic() - started:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

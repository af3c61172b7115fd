import sys
import time

from .instrument import ATTEMPTS, SETTLE_STEP, STALLED, TRIM_TEMP, TRIM_VDD, expected_probe_change
from .ngspice import SimulationError
from .runs import bench_run, open_instrument
from .trim import (LOW_POWER_BAND, LOW_POWER_GM, NOMINAL_CODE, TARGET, Station, TrimError, check_low_power, closes_switch,
                   low_power_deviation, read, read_low_power, trim_normal)


def report(result, instrument, figures, band_error, run, seconds, stops=()):
    gm, gm_untrimmed = figures["gm"], figures["gm_untrimmed"]
    low_power = result.low_power
    lines = [
        f"corner {run.corner}, seed {run.seed or 'none'}, trimmed at {TRIM_TEMP:g} C and {TRIM_VDD:g} V, read at {run.temp:g} C and {run.vdd:g} V",
        f"search code {result.search_code}, kept code {result.code}, gm {result.gm * 1e6:.4f} uS at trim",
        f"fitted law G = {result.gain * 1e6:.4f} uS, p = {result.exponent:.4f}",
        f"starts from zero supply: {instrument.starts}, supply changes while running: {instrument.supply_changes}, "
        f"lp edges: {instrument.lp_edges}, pd pulses: {instrument.pulses}, "
        f"settling steps of {SETTLE_STEP * 1e6:g} us: {instrument.settle_steps}, "
        f"transient time {instrument.time * 1e6:.1f} us since the last start",
        f"rppd probe {instrument.probe_at_trim:.3f} ohm at {TRIM_TEMP:g} C, {instrument.probe:.3f} ohm at {run.temp:g} C "
        f"({(instrument.probe / instrument.probe_at_trim - 1) * 100:+.3f}%, {expected_probe_change(run.temp) * 100:+.3f}% from TC1 and TC2)",
        f"wall time {seconds[0]:.2f} s, cpu time {seconds[1]:.2f} s",
        f"step limit {instrument.max_step * 1e9:g} ns, {instrument.tolerances}, searches stopped and run again: {len(stops)}",
        *[f"  stopped {stop}" for stop in stops],
        "",
        "code  phase   vbn (V)    gm (uS)",
    ]
    lines += [f"{reading.code:4d}  {reading.phase:6s}  {reading.vbn:.6f}  {reading.gm * 1e6:.4f}" for reading in result.readings]
    lines += [f"{low_power.code:4d}  lp      {low_power.vbn:.6f}  {low_power.gm * 1e6:.4f}"]
    lines += [
        "",
        f"final gm {gm * 1e6:.4f} uS at code {result.code}, untrimmed gm {gm_untrimmed * 1e6:.4f} uS at code {NOMINAL_CODE}",
        f"lp high at trim: gm {low_power.gm * 1e6:.4f} uS at code {low_power.code}, {low_power_deviation(low_power.gm) * 100:+.3f}% "
        f"from {LOW_POWER_GM * 1e6:g} uS (band {LOW_POWER_BAND * 100:g}%), " + ("outside the band" if band_error else "inside the band"),
        f"lp high at {run.temp:g} C and {run.vdd:g} V: gm {figures['lp_gm'] * 1e6:.4f} uS at code {result.code}, "
        f"untrimmed gm {figures['lp_gm_untrimmed'] * 1e6:.4f} uS at code {NOMINAL_CODE}",
    ]
    if band_error:
        lines.append(f"the tester would refuse this die: {band_error}")
    (run.folder / "trim_report.txt").write_text("\n".join(lines) + "\n")


def run_order(kept):
    """Codes and lp levels of the run readings. The die powers up with lp high, so one lp edge serves all four.
    The code from which the other only sets bits is read first in each range, so the change needs no pd pulse
    where one exists; the lp edge comes with the change back."""
    if kept == NOMINAL_CODE:
        return [(kept, True), (kept, False)]
    first, second = (NOMINAL_CODE, kept) if closes_switch(kept, NOMINAL_CODE) else (kept, NOMINAL_CODE)
    return [(first, True), (second, True), (first, False), (second, False)]


def run_figures(station, result, run):
    """gm in both ranges at the kept code and at code 16, at the run's conditions, in the trim's own session."""
    if (run.temp, run.vdd) != (TRIM_TEMP, TRIM_VDD):
        station.set_conditions(run.temp, run.vdd)
        # the die powers up with lp high, as the trim left it
        station.set_low_power(True)
        station.finish("power-up at the run's conditions")
        gms = {}
        for code, low_power in run_order(result.code):
            if low_power:
                gms[code, low_power] = read_low_power(station, code, "run, low power").gm
            else:
                gms[code, low_power] = read(station, code, "run").gm
        station.finish()
        return {"gm": gms[result.code, False], "gm_untrimmed": gms[NOMINAL_CODE, False],
                "lp_gm": gms[result.code, True], "lp_gm_untrimmed": gms[NOMINAL_CODE, True]}

    # the trim has already read three of them at these conditions, and lp is still driven high
    untrimmed = [reading for reading in result.readings if reading.code == NOMINAL_CODE][-1]
    if result.code == NOMINAL_CODE:
        low_power_untrimmed = result.low_power
    else:
        low_power_untrimmed = read_low_power(station, NOMINAL_CODE, "run, low power")
    station.finish()
    return {"gm": result.gm, "gm_untrimmed": untrimmed.gm, "lp_gm": result.low_power.gm, "lp_gm_untrimmed": low_power_untrimmed.gm}


def supply_readings(kept):
    """Codes and lp levels of the readings at a new supply, lp low first, ending with lp high at the kept code."""
    if kept == NOMINAL_CODE:
        return [(kept, False), (kept, True)]
    return [(kept, False), (NOMINAL_CODE, False), (NOMINAL_CODE, True), (kept, True)]


def search(instrument, run):
    """The trim at the tester's conditions, whatever the corner, then the run's figures.

    A run at another supply and the trim's temperature ramps the supply while the die runs and takes its four
    readings between the search and the trim's own reading with lp high, which then needs no lp edge of its own.
    """
    station = Station(instrument)
    station.set_conditions(TRIM_TEMP, TRIM_VDD)
    result = trim_normal(station)

    figures = None
    if run.temp == TRIM_TEMP and run.vdd != TRIM_VDD:
        station.set_conditions(run.temp, run.vdd)
        gms = {}
        for code, low_power in supply_readings(result.code):
            reading = read_low_power(station, code, "run, low power") if low_power else read(station, code, "run")
            gms[code, low_power] = reading.gm
        figures = {"gm": gms[result.code, False], "gm_untrimmed": gms[NOMINAL_CODE, False],
                   "lp_gm": gms[result.code, True], "lp_gm_untrimmed": gms[NOMINAL_CODE, True]}
        station.set_conditions(TRIM_TEMP, TRIM_VDD)

    # the trim's reading with lp high at the kept code; a die outside its band is read on, so the low-power rows judge it
    result.low_power = read_low_power(station, result.code)
    band_error = None
    try:
        check_low_power(result.low_power)
    except TrimError as error:
        band_error = str(error)
    return result, band_error, figures or run_figures(station, result, run)


def run_trim(run):
    started, cpu = time.monotonic(), time.process_time()
    stops, session = [], None
    try:
        for max_step, tolerances in ATTEMPTS:
            instrument = open_instrument(run, session=session, max_step=max_step, tolerances=tolerances)
            session = instrument.session
            try:
                result, band_error, figures = search(instrument, run)
                break
            except (TrimError, SimulationError) as error:
                if STALLED not in str(error) or (max_step, tolerances) == ATTEMPTS[-1]:
                    raise
                stops.append(f"at a step limit of {max_step * 1e9:g} ns and {tolerances}: {error}")
    finally:
        if session is not None:
            session.close()
    seconds = (time.monotonic() - started, time.process_time() - cpu)
    report(result, instrument, figures, band_error, run, seconds, stops)
    return {
        "gm_us": figures["gm"] * 1e6,
        "gm_untrimmed_us": figures["gm_untrimmed"] * 1e6,
        "gm_dev_pct": 100 * (figures["gm"] - TARGET) / TARGET,
        "lp_gm_us": figures["lp_gm"] * 1e6,
        "lp_gm_dev_pct": 100 * low_power_deviation(figures["lp_gm"]),
        "lp_gm_untrimmed_us": figures["lp_gm_untrimmed"] * 1e6,
        "code": result.code,
    }, seconds


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        run = bench_run(argv, "Trim one fosgami die in ngspice and read its gm.", "trim")
        values, seconds = run_trim(run)
    except Exception as error:
        print(f"trim bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value}" if name == "code" else f"{name} = {value:.6g}")
    sys.stdout.flush()
    if argv:
        print(f"trim took {seconds[0]:.1f} s ({seconds[1]:.1f} s of cpu), see {run.folder / 'trim_report.txt'}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

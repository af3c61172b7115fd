# generates the recorded trim readings (trim_*.json) in this folder: python3 tests/cases/make_trim_cases.py
import json
import math
from pathlib import Path

FOLDER = Path(__file__).resolve().parent

# replica unit as a square-law device
BETA = 500e-6
THRESHOLD = 0.62
STEP = 5e-3
READ_BACK = (0.05e-3, 0.0, -0.05e-3)
OPEN_METER = 2e-15


def resistance(code):
    return 1 + code * (1.25 / 0.75 - 1) / 31


def law(gm_at, code_at, exponent):
    return lambda code: gm_at * (resistance(code_at) / resistance(code)) ** exponent


def td(volts, scale=1.0):
    return scale * 0.5 * BETA * (volts - THRESHOLD) ** 2


def reading(vbn_read, drawn=OPEN_METER, scale=1.0):
    tg = [vbn_read + offset * STEP + back for offset, back in zip((-1, 0, 1), READ_BACK)]
    return {"vbn": vbn_read, "read_current": drawn, "tg": tg, "td": [td(volts, scale) for volts in tg]}


def die(gm):
    """One repeat a code, vbn set by the core so that the replica's gm follows the law."""
    return {str(code): [reading(THRESHOLD + gm(code) / BETA)] for code in range(32)}


def rounded(value):
    if isinstance(value, float) and math.isfinite(value):
        return float(f"{value:.10g}")
    if isinstance(value, list):
        return [rounded(item) for item in value]
    if isinstance(value, dict):
        return {key: rounded(item) for key, item in value.items()}
    return value


def table(readings):
    rows = [f"  {json.dumps(code)}: {json.dumps(repeats)}" for code, repeats in rounded(readings).items()]
    return "{\n" + ",\n".join(rows) + "\n }"


def write(name, about, readings, low_power=None):
    text = "{\n" + f' "about": {json.dumps(about)},\n "readings": ' + table(readings)
    if low_power is not None:
        text += ',\n "low_power": ' + table(low_power)
    (FOLDER / f"trim_{name}.json").write_text(text + "\n}\n")


def main():
    clean = law(100.3e-6, 19, 1.0)
    clean_low_power = law(52.3e-6, 19, 1.2)
    write("clean_die", "gm 100.3 uS at code 19 with p = 1, so code 19 is kept; 52.3 uS there with lp high", die(clean),
          die(clean_low_power))
    write("clean_die_rounds_up", "gm 99.8 uS at code 19 with p = 1.05; the search stops at 18 and 19 is nearer",
          die(law(99.8e-6, 19, 1.05)), die(clean_low_power))

    # low-power readings at the kept code
    write("low_power_high", "the clean die with 55.0 uS at code 19 with lp high, 5.8% above its band's centre", die(clean),
          die(law(55.0e-6, 19, 1.2)))
    write("low_power_half", "the clean die with half its low-power gm, 26.15 uS at code 19 with lp high", die(clean),
          die(law(26.15e-6, 19, 1.2)))

    readings = die(clean_low_power)
    readings["19"][0]["td"][1] = float("nan")
    write("low_power_garbled", "the clean die with a td current at code 19 that is not a number with lp high", die(clean), readings)

    readings = die(clean_low_power)
    del readings["19"]
    write("low_power_missing", "the clean die with no reading at code 19 with lp high", die(clean), readings)

    # vbn read once at code 16 and reused, so the replica is forced at the same gate voltage at every code
    low = law(95e-6, 16, 1.0)
    stale = reading(THRESHOLD + low(16) / BETA)
    write("stale_vbn", "vbn of code 16 reused at every code, so every code reads 95 uS", {str(code): [stale] for code in range(32)})

    # one reading 3.4% high, the first at code 20
    glitch = law(97.7e-6, 20, 1.0)
    readings = die(glitch)
    readings["20"] = [reading(THRESHOLD + glitch(20) / BETA, scale=1.034), readings["20"][0]]
    write("glitch_code20", "97.7 uS at code 20, whose first reading is 3.4% high", readings)

    write("high_die", "104 uS at code 31, above the trim range", die(law(104e-6, 31, 1.0)))
    write("low_die", "96 uS at code 0, below the trim range", die(law(96e-6, 0, 1.0)))
    write("low_gm", "40 uS at code 16, below any plausible unit", die(law(40e-6, 16, 1.0)))

    # a 10 Mohm meter through 100 kohm reads vbn 9 mV low and draws 75 nA
    readings = {str(code): [reading(THRESHOLD + clean(code) / BETA - 9e-3, drawn=75e-9)] for code in range(32)}
    write("finite_meter", "the clean die read by a 10 Mohm meter: vbn 9 mV low, 75 nA drawn", readings)

    # garbled readings of the clean die
    readings = die(clean)
    readings["24"][0]["td"][2] = float("nan")
    write("garbled_nan", "the clean die with a td current at code 24 that is not a number", readings)

    readings = die(clean)
    readings["20"][0]["td"][0] = -readings["20"][0]["td"][0]
    write("garbled_negative", "the clean die with a negative td current at code 20", readings)

    readings = die(clean)
    readings["18"][0]["td"] = readings["18"][0]["td"][:2]
    write("garbled_missing", "the clean die with the last td current at code 18 missing", readings)

    readings = die(clean)
    del readings["20"]
    write("garbled_missing_code", "the clean die with no reading at code 20", readings)

    readings = die(clean)
    readings["18"], readings["19"] = readings["19"], readings["18"]
    write("garbled_order", "the clean die with the readings of codes 18 and 19 swapped, so gm rises from 18 to 19", readings)

    readings = die(clean)
    readings["24"][0]["td"][2] = readings["24"][0]["td"][1] * 0.999
    write("garbled_step", "the clean die with the td current at code 24 falling on the last tg step", readings)

    # final readings that fail the repeatability and law checks
    readings = die(clean)
    base = THRESHOLD + clean(19) / BETA
    readings["19"] = [reading(base), reading(base), reading(base, scale=1.005)]
    write("repeat_spread", "the clean die whose two final readings at code 19 differ by 0.5%", readings)

    readings = die(clean)
    base = THRESHOLD + clean(18) / BETA
    readings["18"] = [reading(base), reading(base, scale=1.01)]
    write("law_departure", "the clean die whose final reading at code 18 is 1% high", readings)


if __name__ == "__main__":
    main()

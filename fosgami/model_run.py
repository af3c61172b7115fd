import json
import sys

from .instrument import TRIM_TEMP, TRIM_VDD, MacroInstrument
from .trim import TrimError, read, read_low_power, trim_normal


def main(argv=None):
    folder, header, card, top, code, temp, vdd = sys.argv[1:] if argv is None else argv
    # the model has no gate rail, so its pd pulses are simulated whole, which costs little on the model
    instrument = MacroInstrument(folder, header, card, top, precharge=False)
    try:
        instrument.set_conditions(TRIM_TEMP, TRIM_VDD)
        try:
            own = trim_normal(instrument).code
        except TrimError as error:
            # the model's own code is for the record, so a model outside the trim range still reads at the given code
            print(f"the model's own trim failed: {error}", file=sys.stderr)
            own = -1
        instrument.set_conditions(float(temp), float(vdd))
        reading = read(instrument, int(code), "run")
        low_power = read_low_power(instrument, int(code), "run, low power")
    finally:
        instrument.close()
    print(json.dumps({"gm_us": reading.gm * 1e6, "code": own, "vbn": reading.vbn, "lp_gm_us": low_power.gm * 1e6, "lp_vbn": low_power.vbn}))
    return 0


if __name__ == "__main__":
    sys.exit(main())

import json
import math
from pathlib import Path

from fosgami.trim import closes_switch

CASES = Path(__file__).resolve().parent / "cases"

# a replayed force must land where the recording was made
FORCE_MATCH = 0.2e-3


class RecordedInstrument:
    """Replays recorded readings by code; the n-th visit to a code gets its n-th repeat, or its last one.

    The first code is taken as set at power-up. The power-up and a later code that closes a switch
    leave the gate rail low, and a read is refused until a pd pulse or an lp edge has followed.
    """

    def __init__(self, name):
        data = json.loads((CASES / f"trim_{name}.json").read_text())
        self.about = data["about"]
        self.readings = data["readings"]
        self.visits = {}
        self.codes = []
        self.events = []
        self.present = None
        self.rail_low = False

    def set_code(self, code):
        if str(code) not in self.readings:
            raise LookupError(f"no recorded reading for code {code}")
        self.visit = self.visits.get(code, 0)
        self.visits[code] = self.visit + 1
        self.codes.append(code)
        self.events.append(("code", code))
        if len(self.codes) == 1 or closes_switch(self.codes[-2], code):
            self.rail_low = True

    def pulse_power_down(self):
        self.events.append(("pulse",))
        self.rail_low = False

    def edge(self):
        self.rail_low = False

    def read_vbn(self):
        if self.rail_low:
            raise RuntimeError(f"code {self.codes[-1]}: vbn read with the gate rail low and no pd pulse or lp edge since")
        # the table is chosen at the read, because an lp level is driven after the code
        repeats = self.readings.get(str(self.codes[-1]))
        if not repeats:
            raise LookupError(f"no recorded reading for code {self.codes[-1]}")
        self.present = repeats[min(self.visit, len(repeats) - 1)]
        return self.present["vbn"], self.present["read_current"]

    def force_tg(self, volts):
        for asked, recorded in zip(volts, self.present["tg"]):
            if isinstance(recorded, float) and math.isfinite(recorded) and abs(asked - recorded) > FORCE_MATCH:
                raise ValueError(f"tg forced to {asked:.5f} V, but the recording was made at {recorded:.5f} V")
        return list(self.present["tg"]), list(self.present["td"])

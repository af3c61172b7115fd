import json
import math
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"

# a replayed force must land where the recording was made
FORCE_MATCH = 0.2e-3


class RecordedInstrument:
    """Replays recorded readings by code; the n-th visit to a code gets its n-th repeat, or its last one."""

    def __init__(self, name):
        data = json.loads((CASES / f"trim_{name}.json").read_text())
        self.about = data["about"]
        self.readings = data["readings"]
        self.visits = {}
        self.codes = []
        self.events = []
        self.present = None
        self.pulse_due = False

    def set_code(self, code):
        repeats = self.readings.get(str(code))
        if not repeats:
            raise LookupError(f"no recorded reading for code {code}")
        visit = self.visits.get(code, 0)
        self.visits[code] = visit + 1
        self.codes.append(code)
        self.events.append(("code", code))
        self.present = repeats[min(visit, len(repeats) - 1)]
        self.pulse_due = True

    def pulse_power_down(self):
        self.events.append(("pulse",))
        self.pulse_due = False

    def read_vbn(self):
        if self.pulse_due:
            raise RuntimeError(f"code {self.codes[-1]}: vbn read without a pd pulse after the code was set")
        return self.present["vbn"], self.present["read_current"]

    def force_tg(self, volts):
        for asked, recorded in zip(volts, self.present["tg"]):
            if isinstance(recorded, float) and math.isfinite(recorded) and abs(asked - recorded) > FORCE_MATCH:
                raise ValueError(f"tg forced to {asked:.5f} V, but the recording was made at {recorded:.5f} V")
        return list(self.present["tg"]), list(self.present["td"])

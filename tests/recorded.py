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
        self.present = None

    def set_code(self, code):
        repeats = self.readings.get(str(code))
        if not repeats:
            raise LookupError(f"no recorded reading for code {code}")
        visit = self.visits.get(code, 0)
        self.visits[code] = visit + 1
        self.codes.append(code)
        self.present = repeats[min(visit, len(repeats) - 1)]

    def read_vbn(self):
        return self.present["vbn"], self.present["read_current"]

    def force_tg(self, volts):
        for asked, recorded in zip(volts, self.present["tg"]):
            if isinstance(recorded, float) and math.isfinite(recorded) and abs(asked - recorded) > FORCE_MATCH:
                raise ValueError(f"tg forced to {asked:.5f} V, but the recording was made at {recorded:.5f} V")
        return list(self.present["tg"]), list(self.present["td"])

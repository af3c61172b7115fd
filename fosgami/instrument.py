import re
from pathlib import Path

from .ngspice import Session, SimulationError

PORTS = "vdd vss pd trim0 trim1 trim2 trim3 trim4 bias_ok isrc0 isrc1 isrc2 isrc3 isnk0 isnk1 tg td"
BLOCKS = ("fosgami_core.spice", "fosgami_out.spice", "fosgami_ready.spice")

TRIM_TEMP = 27.0
TRIM_VDD = 3.3
TD_VOLTS = 1.0
OPEN_OHMS = 1e15
FORCE_OHMS = 1.0

# rppd first-order coefficient and the spread allowed when the probe resistor confirms a temperature change
RPPD_TC1 = 170e-6
RPPD_TC2 = 0.4e-6
PROBE_SPREAD = 0.3

# a running core carries some uA in the replica; a stalled one carries leakage only
REPLICA_RANGE = (3e-6, 50e-6)
SETTLE_TIME = "40u"


def deck_text(header, netlist, top):
    lines = [
        "* fosgami trim instrument",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{top}"',
        "",
        f".param supply={TRIM_VDD} bit0=0 bit1=0 bit2=0 bit3=0 bit4=1",
        ".option method=gear reltol=1e-4",
        "",
        ".subckt bench_inverter in out vdd vss",
        "XMP out in vdd vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u",
        "XMN out in vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u",
        ".ends bench_inverter",
        "",
        "* supplies",
        "Vdd vdd 0 {supply}",
        "Vsink sink_supply 0 {supply}",
        "",
        "* pins from bench sources through inverters",
        "Vpd pd_in 0 {supply}",
        "XIpd pd_in pd vdd 0 bench_inverter",
    ]
    for bit in range(5):
        lines += [f"Vtrim{bit} trim{bit}_in 0 {{supply*(1-bit{bit})}}", f"XItrim{bit} trim{bit}_in trim{bit} vdd 0 bench_inverter"]
    lines += [
        "",
        "* macro",
        f"Xdut {PORTS.replace('vss', '0')} fosgami",
        "",
        "* loads",
    ]
    for index in range(4):
        lines += [f"XLsrc{index} isrc{index} isrc{index} 0 0 sg13_hv_nmos w=13.5u l=2u ng=2 as=4.59p ad=2.565p ps=28.36u pd=14.26u",
                  f"XCsrc{index} isrc{index} 0 cap_cmim w=25.8u l=25.8u"]
    for index in range(2):
        lines += [f"XLsnk{index} isnk{index} isnk{index} sink_supply sink_supply sg13_hv_pmos w=8u l=2u ng=2 as=1.52p ad=0.76p ps=10.1u pd=5.04u",
                  f"XCsnk{index} isnk{index} 0 cap_cmim w=25.8u l=25.8u"]
    lines += [
        "XIok bias_ok bias_ok_load vdd 0 bench_inverter",
        "",
        "* tester: force-measure unit on tg, td held at 1 V",
        "Vtg tg_force 0 0",
        f"Rtg tg_force tg {OPEN_OHMS:g}",
        f"Vtd td 0 {TD_VOLTS}",
        "",
        "* rppd probe that confirms the simulation temperature",
        "Vprobe probe 0 1",
        "XRprobe probe 0 0 rppd w=2u l=40u b=0",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def expected_probe_change(temp):
    delta = temp - TRIM_TEMP
    return RPPD_TC1 * delta + RPPD_TC2 * delta * delta


class MacroInstrument:
    """The trim instrument on one ngspice session of the whole macro."""

    def __init__(self, folder, header, netlist, top):
        self.folder = Path(folder)
        self.deck = self.folder / "trim.sp"
        self.deck.write_text(deck_text(header, netlist, top))
        self.session = Session(self.folder)
        self.session.command(f"source {self.deck}")
        self.temp = TRIM_TEMP
        self.vdd = TRIM_VDD
        self.code = None
        self.settled = None
        self.probe_at_trim = None
        self.probe = None
        self.transient_settles = 0
        self.failed_sweeps = 0

    def close(self):
        self.session.close()

    def set_conditions(self, temp, vdd):
        self.temp = float(temp)
        self.vdd = float(vdd)
        self.code = None

    def set_code(self, code):
        self.code = code
        self.session.command(f"alterparam supply={self.vdd:g}")
        for bit in range(5):
            self.session.command(f"alterparam bit{bit}={(code >> bit) & 1}")

        # reset re-reads the deck, which puts back the header's .temp, so the temperature is set after it
        self.session.command("reset")
        self.session.command(f"option temp={self.temp:g}")
        self.settled = self._settle()

    def _analysis(self, text):
        lines = self.session.command(text)
        temps = [float(match[1]) for line in lines if (match := re.search(r"Doing analysis at TEMP = (\S+)", line))]
        if not temps or any(abs(temp - self.temp) > 1e-6 for temp in temps):
            raise SimulationError(f"'{text}' ran at TEMP = {temps} instead of {self.temp:g} C")
        return lines

    def _running(self, replica):
        return REPLICA_RANGE[0] <= replica <= REPLICA_RANGE[1]

    def _state(self):
        return {
            "tg": self.session.value("tg"),
            "drawn": self.session.value("vtg#branch"),
            "replica": -self.session.value("vtd#branch"),
            "probe": -self.session.value("vprobe#branch"),
        }

    def _settle(self):
        """Operating point with the meter open; if it missed the running state, start the core in a transient instead."""
        self._analysis("op")
        state = self._state()
        if not self._running(state["replica"]):
            self.transient_settles += 1
            self._analysis(f"tran 20n {SETTLE_TIME} uic")
            state = self._state()
            if not self._running(state["replica"]):
                raise SimulationError(f"code {self.code}: the core is not running after a {SETTLE_TIME}s start "
                                      f"(replica current {state['replica']:.3g} A at tg = {state['tg']:.4f} V)")
            state["transient"] = True
        self._check_probe(state["probe"])
        return state

    def _check_probe(self, current):
        resistance = 1 / current
        self.probe = resistance
        if self.temp == TRIM_TEMP:
            if self.probe_at_trim is None:
                self.probe_at_trim = resistance
            elif abs(resistance / self.probe_at_trim - 1) > 1e-6:
                raise SimulationError(f"the rppd probe reads {resistance:.3f} ohm at {TRIM_TEMP:g} C, {self.probe_at_trim:.3f} ohm before")
            return
        if self.probe_at_trim is None:
            raise SimulationError("the rppd probe has no reading at 27 C to compare with")
        change = resistance / self.probe_at_trim - 1
        expected = expected_probe_change(self.temp)
        if not (1 - PROBE_SPREAD) * abs(expected) <= abs(change) <= (1 + PROBE_SPREAD) * abs(expected) or change * expected <= 0:
            raise SimulationError(f"the rppd probe changed {change * 100:+.3f}% from 27 to {self.temp:g} C, "
                                  f"{expected * 100:+.3f}% expected, so the temperature did not take effect")

    def read_vbn(self):
        return self.settled["tg"], self.settled["drawn"]

    def force_tg(self, volts):
        volts = [float(value) for value in volts]
        steps = [after - before for before, after in zip(volts, volts[1:])]
        if len(volts) < 2 or any(abs(step - steps[0]) > 1e-9 or step <= 0 for step in steps):
            raise ValueError(f"force_tg needs rising, evenly spaced voltages, got {volts}")

        self.session.command(f"alter rtg = {FORCE_OHMS:g}")
        try:
            if self.settled.get("transient"):
                tg, td = self._force_in_transients(volts)
            else:
                # the stop sits half a step beyond the last point so that rounding neither drops nor adds a point
                # a sweep whose first point does not converge is done again in transients
                try:
                    self._analysis(f"dc vtg {volts[0]:.9f} {volts[-1] + steps[0] / 2:.9f} {steps[0]:.9f}")
                    tg = self.session.vector("tg")
                    td = [-value for value in self.session.vector("vtd#branch")]
                except SimulationError:
                    self.failed_sweeps += 1
                    tg, td = [], []
                if len(tg) != len(volts) or not all(self._running(value) for value in td):
                    tg, td = self._force_in_transients(volts)
        finally:
            self.session.command(f"alter rtg = {OPEN_OHMS:g}")
        return tg, td

    def _force_in_transients(self, volts):
        self.transient_settles += 1
        tg, td = [], []
        for value in volts:
            self.session.command(f"alter vtg dc = {value:.9f}")
            self._analysis(f"tran 20n {SETTLE_TIME} uic")
            tg.append(self.session.value("tg"))
            td.append(-self.session.value("vtd#branch"))
        self.session.command("alter vtg dc = 0")
        return tg, td

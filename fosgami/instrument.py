import math
import re
from pathlib import Path

from .ngspice import Session, SimulationError
from .trim import closes_switch

PORTS = "vdd vss pd trim0 trim1 trim2 trim3 trim4 lp bias_ok isrc0 isrc1 isrc2 isrc3 isnk0 isnk1 tg td"
BLOCKS = ("fosgami_mode.spice", "fosgami_core.spice", "fosgami_out.spice", "fosgami_ready.spice")
HARNESS = Path(__file__).resolve().parents[1] / "benches" / "harness.spice"

TRIM_TEMP = 27.0
TRIM_VDD = 3.3
TD_VOLTS = 1.0
OPEN_OHMS = 1e15
FORCE_OHMS = 1.0

# rppd first-order coefficient and the spread allowed when the probe resistor confirms a temperature change
RPPD_TC1 = 170e-6
RPPD_TC2 = 0.4e-6
PROBE_SPREAD = 0.3

# a running core carries some uA in the replica (about 10 uA, 3.8 uA with lp high at tt); a stalled
# one carries leakage only, some nA at 105 C
REPLICA_RANGE = (1e-6, 50e-6)

# transient segments, in seconds
POWER_RAMP = 0.5e-6
SUPPLY_RAMP = 2e-6
PD_PULSE = 0.3e-6
SETTLE_STEP = 1e-6
SETTLE_STEPS = 40
SETTLE_DRIFT = 2e-6
FORCE_TIME = 0.5e-6
MAX_STEP = 100e-9
STOP_TIME = 10e-3

# every pin, the supply and the precharge are altered just past a breakpoint, where the step is some
# 0.1 ns. An alter met with the quiet part's step of up to 100 ns ran into ngspice's smallest step at
# an lp edge
LANDING = 1e-9

# a search first runs with ten times the testbenches' abstol and chgtol, which read every figure within
# 0.005 % and take a quarter fewer iterations. About three searches in a hundred then stop with 'timestep
# too small' at an lp edge, a power-up or a supply change, because ngspice's smallest step is 1e-11 of the
# step limit, so such a search is run again from the start with the testbenches' tolerances, and then
# at a 20 ns step limit as well
TOLERANCES = ("abstol=1e-12 chgtol=1e-15", "abstol=1e-13 chgtol=1e-16")
ATTEMPTS = ((MAX_STEP, TOLERANCES[0]), (MAX_STEP, TOLERANCES[1]), (20e-9, TOLERANCES[1]))
STALLED = "Timestep too small"

# the core's gate rail as ngspice names it in the flattened deck (instance xdut, its core xcore), and the
# instrument resistor that puts on it the precharge that a pd pulse gives; 1 kohm charges the rail's
# 6.6 pF in some 7 ns, so the pulse's 0.3 us leave it at vdd
RAIL_NODE = "xdut.xcore.gate_rail"
PRECHARGE_OHMS = 1e3

SAVED = ("tg", "bias_ok", "vtg#branch", "vtd#branch", "vprobe#branch")


def bits(code):
    """Levels of trim0 to trim4 for a code, trim0 the least significant."""
    if not 0 <= code < 32:
        raise ValueError(f"code {code} lies outside 0 to 31")
    return [(code >> bit) & 1 for bit in range(5)]


def settled(values, tolerance=SETTLE_DRIFT):
    """True once the last two samples of a settling series, one step apart, differ by less than the tolerance."""
    values = [float(value) for value in values]
    if not all(math.isfinite(value) for value in values):
        raise SimulationError(f"a settling series holds a value that is not finite: {values}")
    return len(values) >= 2 and abs(values[-1] - values[-2]) < tolerance


def pin_source(name, pin, level, driver=None):
    """A level source altered as v<name>, its 1 ns rc, and the vdd-scaled source that drives pin through 1 ohm."""
    driver = driver or name
    return [f"V{name} {name}_set 0 0",
            f"R{name} {name}_set {level} 10k",
            f"C{name} {level} 0 0.1p",
            f"B{driver} {pin}_in 0 V=v(vdd)*v({level})",
            f"R{pin}out {pin}_in {pin} 1"]


def deck_text(header, netlist, top, harness=HARNESS, precharge=True, tolerances=TOLERANCES[0]):
    lines = [
        "* fosgami trim instrument",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{top}"',
        f'.include "{harness}"',
        "",
        f".param supply={TRIM_VDD}",
        f".option method=gear reltol=1e-4 {tolerances}",
        "",
        "* supplies rise from zero, so the first operating point has every node at zero",
        f"Vdd vdd 0 PWL(0 0 {POWER_RAMP:g} {{supply}})",
        f"Vsink sink_supply 0 PWL(0 0 {POWER_RAMP:g} {{supply}})",
        "",
        "* tester pin drivers, pd and lp low; each level is altered between transient segments and",
        "* reaches its pin through a 1 ns edge. The testbenches' on-die pin drivers are left out, because",
        "* their 28 devices cost a fifth of each step and slower edges of 10 to 50 ns drew the gate rail",
        "* down through the bit inverters enough to move a reading by 10 uV at ff_hot. A source straight",
        "* on a pin stopped one search in ten at the lp buffer with 'timestep too small', so each drives",
        "* its pin through 1 ohm",
        *pin_source("pd", "pd", "pd_level"),
        *pin_source("lp", "lp", "lp_level"),
        "",
        "* code bits",
    ]
    for bit in range(5):
        lines += pin_source(f"bit{bit}", f"trim{bit}", f"bit{bit}", f"trim{bit}")
    lines += [
        "",
        "* macro and its next-stage loads",
        f"Xdut {PORTS.replace('vss', '0')} fosgami",
    ]
    lines += [f"Xld{index} isrc{index} 0 fosgami_source_load" for index in range(4)]
    lines += [f"Xlk{index} isnk{index} sink_supply 0 fosgami_sink_load" for index in range(2)]
    lines += [
        "Xflag bias_ok vdd 0 fosgami_flag_load",
        "",
        "* tester: force-measure unit on tg, td held at 1 V",
        "Vtg tg_force 0 0",
        f"Rtg tg_force tg {OPEN_OHMS:g}",
        f"Vtd td 0 {TD_VOLTS}",
        "",
    ]
    if precharge:
        lines += [
            "* a pd pulse precharges the gate rail, and the macro then wakes to the running state it",
            "* left. The instrument gives the pulse's lasting effect alone, the rail at vdd, through",
            "* this resistor on the core's rail node, and leaves the wake-up to the testbenches",
            f"Rprecharge vdd {RAIL_NODE} {OPEN_OHMS:g}",
            "",
        ]
    lines += [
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


def netlist_lines(path):
    """The lines of a netlist with its .include lines expanded, paths taken from the including file's folder."""
    path = Path(path)
    lines = []
    for line in path.read_text().splitlines():
        words = line.split(maxsplit=1)
        if words and words[0].lower() == ".include" and len(words) == 2:
            lines += netlist_lines(path.parent / words[1].strip().strip('"'))
        else:
            lines.append(line)
    return lines


def check_rail_node(netlist, top):
    """The precharge resistor reaches the core's rail only if the core holds a net of that name and the top cell calls it xcore."""
    name = RAIL_NODE.split(".")[-1]
    body, inside = [], False
    for line in netlist_lines(netlist):
        words = line.lower().split()
        if words[:2] == [".subckt", "fosgami_core"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside:
            body += words
    if not body or name not in " ".join(body).replace("=", " ").split():
        raise SimulationError(f"{netlist} holds no fosgami_core with a net {name}, so the instrument can't precharge the gate rail")
    calls = [line.split() for line in Path(top).read_text().lower().splitlines()]
    if not any(words[:1] == ["xcore"] and words[-1] == "fosgami_core" for words in calls):
        raise SimulationError(f"{top} does not call fosgami_core as xcore, so {RAIL_NODE} is not the core's rail")


class MacroInstrument:
    """The trim instrument on one ngspice session of the whole macro, in one running transient.

    The die is powered from zero once for each set of conditions. Each new code is then
    altered into the running transient and the macro settles as on a tester, because a fresh
    operating point at a new code can fail to converge. The power-up and every code that
    closes a ladder switch leave the gate rail low, and a reading is refused until a pd pulse
    or an lp edge has been simulated since.

    A pd pulse is given by its lasting effect: the rail precharged to vdd while the core
    runs on, with no power-down and wake-up, which cost some 1,000 time points a pulse.
    After a real pulse the macro wakes to the same running state, which the glitch, wake and
    pd_toggle testbenches hold at every corner. lp edges and the power-ups are simulated whole.
    The behavioural model has no gate rail, and its pulses are simulated whole (precharge=False).
    """

    def __init__(self, folder, header, netlist, top, precharge=True, session=None, max_step=MAX_STEP, tolerances=TOLERANCES[0]):
        self.folder = Path(folder)
        self.deck = self.folder / "trim.sp"
        self.precharge = precharge
        self.max_step = max_step
        if precharge:
            check_rail_node(netlist, top)
        self.tolerances = tolerances
        self.deck.write_text(deck_text(header, netlist, top, precharge=precharge, tolerances=tolerances))
        # libngspice holds one session a process, so a search run again sources its deck into the same one
        self.session = session or Session(self.folder)
        self.session.command(f"source {self.deck}")
        self.temp = TRIM_TEMP
        self.vdd = TRIM_VDD
        self.code = None
        self.low_power = False
        self.simulated_low_power = False
        self.running = None
        self.time = 0.0
        self.settled = None
        self.rail_low = False
        self.landed = False
        self.probe_at_trim = None
        self.probe = None
        self.starts = 0
        self.supply_changes = 0
        self.lp_edges = 0
        self.supply = None
        self.pulses = 0
        self.settle_steps = 0

    def close(self):
        self.session.close()

    def set_conditions(self, temp, vdd):
        self.temp = float(temp)
        self.vdd = float(vdd)

    def set_low_power(self, level):
        """Drive lp; the macro's mode block turns the edge into a power-down pulse, and the next reading settles."""
        # the landing runs before the new level is noted, so its nanosecond is not taken for an lp edge
        if self.running is not None:
            self._land()
        self.low_power = bool(level)
        self.settled = None
        if self.running is not None:
            self.session.command(f"alter vlp dc = {int(self.low_power)}")

    def set_code(self, code):
        levels = bits(code)
        if self.running is None or self.running[0] != self.temp:
            self._power_up(levels)
        else:
            if self.running[1] != self.vdd:
                self._change_supply()
            self._land()
            for bit, level in enumerate(levels):
                self.session.command(f"alter vbit{bit} dc = {level}")
            if closes_switch(self.code, code):
                self.rail_low = True
        self.code = code
        self.settled = None

    def pulse_power_down(self):
        """A pd pulse: the gate rail precharged to vdd for the pulse's time, or, on a macro without the rail, pd held
        high through its driver and released; the next reading settles."""
        if self.running != (self.temp, self.vdd):
            raise SimulationError("pd was pulsed before a code was set at the present conditions")
        on, off = (f"alter rprecharge = {PRECHARGE_OHMS:g}", f"alter rprecharge = {OPEN_OHMS:g}") if self.precharge else \
            ("alter vpd dc = 1", "alter vpd dc = 0")
        self._land()
        self.session.command(on)
        try:
            self._advance(PD_PULSE, land=True)
        finally:
            self.session.command(off)
        self.pulses += 1
        self.settled = None
        self.rail_low = False

    def _change_supply(self):
        """Ramp vdd to the new supply in 2 us while the die runs, as a tester moves it, which saves a second start.

        The rail lags the ramp, so the next reading needs a pd pulse. A change of temperature powers up again.
        """
        self._land()
        start, end = self.time, self.time + SUPPLY_RAMP
        for source in ("vdd", "vsink"):
            self.session.command(f"alter @{source}[pwl] = [ 0 0 {POWER_RAMP:g} {self.supply:.9g} {start:.12g} {self.supply:.9g} "
                                 f"{end:.12g} {self.vdd:.9g} ]")
        self._advance(SUPPLY_RAMP)
        self.supply = self.vdd
        self.running = (self.temp, self.vdd)
        self.rail_low = True
        self.supply_changes += 1

    def _power_up(self, levels):
        # reset re-reads the deck, which puts back the header's .temp, so the temperature is set after it
        self.supply = self.vdd
        self.session.command(f"alterparam supply={self.vdd:g}")
        self.session.command("reset")
        self.session.command(f"option temp={self.temp:g}")
        for bit, level in enumerate(levels):
            self.session.command(f"alter vbit{bit} dc = {level}")
        self.session.command(f"alter vlp dc = {int(self.low_power)}")
        self.running = None
        self.time = 0.0
        # sense rises before vdd has finished its ramp, which ends the precharge with the rail below vdd
        self.rail_low = True
        self.simulated_low_power = self.low_power
        self.starts += 1
        self._advance(POWER_RAMP, start=True)
        self.running = (self.temp, self.vdd)

    def _land(self):
        """End on a breakpoint unless the last segment did, so the next alter meets a short step."""
        if not self.landed:
            self._advance(LANDING, land=True)

    def _advance(self, duration, start=False, land=False):
        """Run the transient on by the duration from where it stopped, or from zero supply if told to start.

        A landed segment puts breakpoints at its end and a nanosecond later, and stops at the first
        point past the first, which lies within a tenth of a nanosecond of it.
        """
        target = self.time + duration

        # delete all clears the save list as well as the stop, so the saves are given again at each start
        self.session.command("delete all")
        if start:
            self.session.command("save " + " ".join(SAVED))
        elif land:
            self.session.breakpoint(target)
            self.session.breakpoint(target + LANDING)

        # a point that lands on the breakpoint must not end the segment, so the stop lies just past it
        self.session.command(f"stop when time > {target + (LANDING / 100 if land else 0):.12g}")
        self._analysis(f"tran {self.max_step:g} {STOP_TIME:g} 0 {self.max_step:g}" if start else "resume")

        reached = self.session.value("time")
        if reached < target:
            raise SimulationError(f"the transient stopped at {reached:.4g} s, short of {target:.4g} s")
        if land and reached > target + LANDING:
            raise SimulationError(f"the transient stopped at {reached:.9g} s, past its breakpoints at {target:.9g} s")
        self.time = reached
        self.landed = land

        # an lp edge restarts the macro through the mode block's power-down, which precharges the rail
        if self.low_power != self.simulated_low_power:
            self.simulated_low_power = self.low_power
            self.rail_low = False
            self.lp_edges += 1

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
            "ready": self.session.value("bias_ok") > 0.5 * self.vdd,
        }

    def _settle(self):
        """Run on in steps until vbn holds still with the core running and bias_ok high."""
        series = []
        for _ in range(SETTLE_STEPS):
            self._advance(SETTLE_STEP)
            self.settle_steps += 1
            state = self._state()
            series.append(state["tg"])
            if settled(series) and self._running(state["replica"]) and state["ready"]:
                self._check_probe(state["probe"])
                return state
        raise SimulationError(f"code {self.code}: the core has not settled {SETTLE_STEPS * SETTLE_STEP * 1e6:g} us after the code was set "
                              f"(replica current {state['replica']:.3g} A, tg moved {1e6 * (series[-1] - series[-2]):.3g} uV "
                              f"in the last {SETTLE_STEP * 1e6:g} us, bias_ok {'high' if state['ready'] else 'low'})")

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
        if self.rail_low and self.low_power == self.simulated_low_power:
            raise SimulationError(f"code {self.code}: vbn read with the gate rail low after the power-up or a code that closed a switch, "
                                  "and no pd pulse or lp edge since")
        if self.settled is None:
            self.settled = self._settle()
        return self.settled["tg"], self.settled["drawn"]

    def force_tg(self, volts):
        if self.settled is None:
            raise SimulationError(f"code {self.code}: tg forced before vbn was read")
        volts = [float(value) for value in volts]
        steps = [after - before for before, after in zip(volts, volts[1:])]
        if len(volts) < 2 or any(abs(step - steps[0]) > 1e-9 or step <= 0 for step in steps):
            raise ValueError(f"force_tg needs rising, evenly spaced voltages, got {volts}")

        # a step of 5 mV on tg needs no landing, which would double the points of a forced reading
        tg, td = [], []
        self.session.command(f"alter rtg = {FORCE_OHMS:g}")
        try:
            for value in volts:
                self.session.command(f"alter vtg dc = {value:.9f}")
                self._advance(FORCE_TIME)
                tg.append(self.session.value("tg"))
                td.append(-self.session.value("vtd#branch"))
        finally:
            self.session.command(f"alter rtg = {OPEN_OHMS:g}")
            self.session.command("alter vtg dc = 0")
        return tg, td

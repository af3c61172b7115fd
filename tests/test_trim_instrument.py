import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from fosgami import instrument, ngspice, trim
from fosgami.instrument import MacroInstrument
from fosgami.ngspice import SimulationError
from fosgami.trim import TrimError

BETA = 500e-6
THRESHOLD = 0.62
CORE_TAU = 0.3e-6
FORCE_TAU = 5e-9
READY_DELAY = 1.8e-6


def vbn_of(code, gm_at_19=100.3e-6):
    gm = gm_at_19 * trim.resistance(19) / trim.resistance(code)
    return THRESHOLD + gm / BETA


def low_power_vbn_of(code, gm_at_19=52.3e-6):
    return vbn_of(code, gm_at_19)


class FakeSession:
    """Stands in for ngspice: tg relaxes towards vbn of the present code and lp, to the forced voltage, or to zero in power-down."""

    def __init__(self, folder, vbn=vbn_of, replica_scale=1.0, low_power_vbn=low_power_vbn_of, low_power_replica_scale=1.0,
                 ready_delay=READY_DELAY, stall_steps=()):
        self.stall_steps = stall_steps
        self.stalling = False
        self.vbn = vbn
        self.replica_scale = replica_scale
        self.low_power_vbn = low_power_vbn
        self.low_power_replica_scale = low_power_replica_scale
        self.low_power = 0
        self.commands = []
        self.levels = [0] * 5
        self.temp = 27.0
        self.time = 0.0
        self.tg = 0.0
        self.stop = None
        self.forced = False
        self.force_volts = 0.0
        self.power_down = 0
        self.released = 0.0
        self.ready_delay = ready_delay
        self.breakpoints = []
        self.landed = False
        self.alters = []

    def command(self, text):
        self.commands.append(text)
        if text.startswith("alter ") and self.time > 0:
            self.alters.append((text, self.landed))
        if match := re.fullmatch(r"alter vbit(\d) dc = (\d)", text):
            self.levels[int(match[1])] = int(match[2])
        elif match := re.fullmatch(r"alter vlp dc = (\d)", text):
            self.low_power = int(match[1])
            self.released = self.time
        elif match := re.fullmatch(r"alter vpd dc = (\d)", text):
            if self.power_down and not int(match[1]):
                self.released = self.time
            self.power_down = int(match[1])
        elif match := re.fullmatch(r"alter rtg = (\S+)", text):
            self.forced = float(match[1]) < 1e3
        elif match := re.fullmatch(r"alter vtg dc = (\S+)", text):
            self.force_volts = float(match[1])
        elif match := re.fullmatch(r"option temp=(\S+)", text):
            self.temp = float(match[1])
        elif match := re.fullmatch(r"stop when time > (\S+)", text):
            self.stop = float(match[1])
        elif text == "reset":
            self.time = 0.0
        elif text.startswith("tran "):
            self.time, self.tg, self.released = 0.0, 0.0, 0.0
            self.stalling = float(text.split()[1]) in self.stall_steps
            return self._run()
        elif text == "resume":
            # a transient at a stalling step limit stops at its first lp edge, as ngspice does
            if self.stalling and self.low_power:
                raise SimulationError(f"ngspice command 'resume' failed: doAnalyses: TRAN:  Timestep too small; time = {self.time:g}, "
                                      "timestep = 1.25e-19: trouble with node \"lp\"")
            return self._run()
        return []

    def breakpoint(self, time):
        self.breakpoints.append(time)

    def _run(self):
        # a breakpoint just short of the stop is landed on, and the step after it is a tenth of a nanosecond
        landing = [point for point in self.breakpoints if self.stop - 1e-10 < point <= self.stop + 1e-9]
        end = min(landing) + 1e-10 if landing else self.stop + 1e-9
        self.breakpoints = [point for point in self.breakpoints if point > end]
        self.landed = bool(landing)
        step = end - self.time
        code = sum(level << bit for bit, level in enumerate(self.levels))
        vbn = self.low_power_vbn(code) if self.low_power else self.vbn(code)
        if self.forced:
            target, tau = self.force_volts, FORCE_TAU
        elif self.power_down:
            target, tau = 0.0, FORCE_TAU
        else:
            target, tau = vbn, CORE_TAU
        self.tg = target + (self.tg - target) * math.exp(-step / tau)
        self.time += step
        return [f"Doing analysis at TEMP = {self.temp:f} and TNOM = 27.000000"]

    def value(self, name):
        if name == "time":
            return self.time
        if name == "tg":
            return self.tg
        if name == "vtg#branch":
            return (self.force_volts - self.tg) / 1.0 if self.forced else (0 - self.tg) / instrument.OPEN_OHMS
        if name == "bias_ok":
            return 3.3 if not self.power_down and self.time - self.released > self.ready_delay else 0.0
        if name == "vtd#branch":
            scale = self.low_power_replica_scale if self.low_power else self.replica_scale
            return -scale * 0.5 * BETA * max(self.tg - THRESHOLD, 0) ** 2
        if name == "vprobe#branch":
            return -1 / (10000 * (1 + instrument.expected_probe_change(self.temp)))
        raise SimulationError(f"no vector {name}")

    def close(self):
        pass


ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "cells" / "fosgami.spice"


def project_netlist(folder):
    """A netlist of the project's four blocks, through .include lines as a standalone run writes it."""
    path = Path(folder, "cells.spice")
    path.write_text("".join(f'.include "{ROOT / "cells" / block}"\n' for block in instrument.BLOCKS))
    return path


@pytest.fixture
def fake(monkeypatch, tmp_path):
    def make(**options):
        monkeypatch.setattr(instrument, "Session", lambda folder: FakeSession(folder, **options))
        return MacroInstrument(tmp_path, "/run/header.spice", project_netlist(tmp_path), TOP)
    return make


# deck

def test_deck_powers_up_from_zero_with_pd_low():
    lines = instrument.deck_text("/run/header.spice", "/run/cells.spice", "/project/cells/fosgami.spice").splitlines()
    assert "Vdd vdd 0 PWL(0 0 5e-07 {supply})" in lines
    assert ".option method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-15" in lines
    tight = instrument.deck_text("/run/header.spice", "/run/cells.spice", "/project/cells/fosgami.spice", tolerances=instrument.TOLERANCES[1])
    assert ".option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16" in tight.splitlines()
    assert "Vsink sink_supply 0 PWL(0 0 5e-07 {supply})" in lines
    assert "Vpd pd_set 0 0" in lines
    assert "Bpd pd_in 0 V=v(vdd)*v(pd_level)" in lines
    assert "Rpdout pd_in pd 1" in lines
    assert "Btrim3 trim3_in 0 V=v(vdd)*v(bit3)" in lines
    assert "Rtrim3out trim3_in trim3 1" in lines
    assert "Vbit3 bit3_set 0 0" in lines
    assert "Xlk1 isnk1 sink_supply 0 fosgami_sink_load" in lines
    assert "Vlp lp_set 0 0" in lines
    assert "Blp lp_in 0 V=v(vdd)*v(lp_level)" in lines
    assert "Rlpout lp_in lp 1" in lines
    assert "Rprecharge vdd xdut.xcore.gate_rail 1e+15" in lines
    assert not any("fosgami_pin_driver" in line for line in lines)


def test_pin_edges_last_a_nanosecond():
    lines = instrument.deck_text("/run/header.spice", "/run/cells.spice", "/project/cells/fosgami.spice").splitlines()
    for name in ("pd", "lp", "bit0", "bit4"):
        resistor = next(line for line in lines if line.startswith("R") and line.split()[1] == f"{name}_set")
        capacitor = next(line for line in lines if line.startswith("C") and line.split()[1] == f"{name}_level" or
                         line.startswith("C") and line.split()[1] == name)
        assert resistor.split()[3] == "10k" and capacitor.split()[3] == "0.1p"


START = f"tran {instrument.MAX_STEP:g} {instrument.STOP_TIME:g} 0 {instrument.MAX_STEP:g}"


def read_at(bench, code):
    bench.set_code(code)
    bench.pulse_power_down()
    return bench.read_vbn()


# code bits and settling

@pytest.mark.parametrize("code, levels", [(1, [1, 0, 0, 0, 0]), (16, [0, 0, 0, 0, 1]), (19, [1, 1, 0, 0, 1]), (6, [0, 1, 1, 0, 0])])
def test_bits_are_least_significant_first(code, levels):
    assert instrument.bits(code) == levels


@pytest.mark.parametrize("code", [-1, 32])
def test_bits_outside_the_range_raise(code):
    with pytest.raises(ValueError, match="outside 0 to 31"):
        instrument.bits(code)


def test_settled_on_a_known_exponential():
    # 3 mV step with a 0.3 us time constant, sampled every 1 us: successive drifts are 103, 3.7 and 0.13 uV
    series = [0.8 + 3e-3 * (1 - math.exp(-step / 0.3)) for step in range(1, 6)]
    falling = [1.6 - value for value in series]
    for values in (series, falling):
        assert not instrument.settled(values[:2], 20e-6)
        assert instrument.settled(values[:3], 20e-6)
        assert not instrument.settled(values[:3], 2e-6)
        assert instrument.settled(values[:4], 2e-6)
    assert instrument.settled(series[:4]) and not instrument.settled(series[:3])


def test_settled_needs_two_samples_and_finite_values():
    assert not instrument.settled([0.8])
    assert not instrument.settled([])
    with pytest.raises(SimulationError, match="not finite"):
        instrument.settled([0.8, float("nan")])


# sequence on a stand-in simulator

def test_trim_powers_up_once_and_settles_each_code_from_the_running_state(fake):
    bench = fake()
    result = trim.trim(bench)
    commands = bench.session.commands
    assert result.code == 19
    assert result.gm == pytest.approx(100.3e-6, rel=2e-3)
    assert sum(command.startswith("tran ") for command in commands) == 1
    assert commands.count("reset") == 1
    assert not any(command == "op" or "uic" in command or command.startswith("dc ") for command in commands)
    assert bench.starts == 1
    assert commands.count("resume") >= 2 * len(result.readings)


def test_each_code_is_altered_into_the_running_transient(fake):
    bench = fake()
    read_at(bench, 16)
    read_at(bench, 19)
    commands = bench.session.commands
    after = commands[commands.index(START):]
    assert [command for command in after if command.startswith("alter vbit")] == [
        "alter vbit0 dc = 1", "alter vbit1 dc = 1", "alter vbit2 dc = 0", "alter vbit3 dc = 0", "alter vbit4 dc = 1"]
    assert bench.read_vbn()[0] == pytest.approx(vbn_of(19), abs=20e-6)


def test_new_conditions_power_up_again_and_only_then(fake):
    bench = fake()
    read_at(bench, 16)
    read_at(bench, 17)
    bench.set_conditions(105.0, 3.6)
    read_at(bench, 17)
    read_at(bench, 16)
    commands = bench.session.commands
    assert bench.starts == 2
    assert commands.count("reset") == 2
    assert commands.count("alterparam supply=3.6") == 1
    assert sum(command.startswith("tran ") for command in commands) == 2


def test_new_supply_at_the_same_temperature_is_ramped_while_running(fake):
    bench = fake()
    read_at(bench, 16)
    bench.set_conditions(27.0, 2.7)
    bench.set_code(16)
    with pytest.raises(SimulationError, match="gate rail low"):
        bench.read_vbn()
    bench.pulse_power_down()
    assert bench.read_vbn()[0] == pytest.approx(vbn_of(16), abs=20e-6)
    bench.set_conditions(27.0, 3.6)
    read_at(bench, 17)
    commands = bench.session.commands
    assert bench.starts == 1 and bench.supply_changes == 2
    assert commands.count("reset") == 1
    ramps = [command.split("= [")[1].split() for command in commands if command.startswith("alter @vdd[pwl]")]
    sinks = [command.split("= [")[1] for command in commands if command.startswith("alter @vsink[pwl]")]
    assert len(ramps) == 2 and sinks == [command.split("= [")[1] for command in commands if command.startswith("alter @vdd[pwl]")]
    for ramp, (before, after) in zip(ramps, [(3.3, 2.7), (2.7, 3.6)]):
        values = [float(value) for value in ramp[:-1]]
        assert values[:4] == [0, 0, instrument.POWER_RAMP, before]
        assert values[5] == before and values[7] == after
        assert values[6] - values[4] == pytest.approx(instrument.SUPPLY_RAMP)
    bench.set_conditions(105.0, 3.6)
    read_at(bench, 17)
    assert bench.starts == 2 and commands.count("reset") == 2


def test_forced_readings_follow_the_force_and_reopen_the_meter(fake):
    bench = fake()
    vbn = read_at(bench, 19)[0]
    tg, td = bench.force_tg([vbn - 5e-3, vbn, vbn + 5e-3])
    assert tg == pytest.approx([vbn - 5e-3, vbn, vbn + 5e-3], abs=1e-9)
    assert (td[2] - td[0]) / (tg[2] - tg[0]) == pytest.approx(BETA * (vbn - THRESHOLD), rel=1e-6)
    assert bench.session.commands[-2:] == ["alter rtg = 1e+15", "alter vtg dc = 0"]


def test_core_that_never_settles_raises(fake):
    bench = fake(vbn=lambda code: 0.8 + 50.0 * bench.session.time)
    with pytest.raises(SimulationError, match=r"code 16: the core has not settled 40 us after the code was set"):
        read_at(bench, 16)


def test_stalled_core_raises(fake):
    bench = fake(replica_scale=1e-4)
    with pytest.raises(SimulationError, match=r"code 16: the core has not settled.*replica current 1\.\d+e-09 A"):
        read_at(bench, 16)


# pd pulse

def test_pd_pulse_precharges_the_rail_between_two_alters_and_leaves_pd_low(fake):
    bench = fake()
    read_at(bench, 16)
    commands = bench.session.commands
    on, off = commands.index("alter rprecharge = 1000"), commands.index("alter rprecharge = 1e+15")
    assert on < off
    assert commands[on:off].count("resume") == 1
    stop = next(command for command in commands[on:off] if command.startswith("stop when"))
    assert float(stop.split()[-1]) == pytest.approx(instrument.POWER_RAMP + instrument.PD_PULSE, abs=3 * instrument.LANDING)
    assert 0.2e-6 <= instrument.PD_PULSE <= 0.5e-6
    # 40 time constants of the rail's 6.6 pF and more
    assert instrument.PD_PULSE > 40 * instrument.PRECHARGE_OHMS * 6.6e-12
    assert not any(command.startswith("alter vpd") for command in commands)
    assert bench.pulses == 1


def test_macro_settles_after_the_pulse(fake):
    bench = fake()
    vbn = read_at(bench, 19)[0]
    assert vbn == pytest.approx(vbn_of(19), abs=20e-6)
    assert bench.session.time > instrument.POWER_RAMP + instrument.PD_PULSE + instrument.SETTLE_STEP


def test_power_up_and_a_code_that_closes_a_switch_need_a_pulse_or_an_lp_edge(fake):
    bench = fake()
    bench.set_code(16)
    with pytest.raises(SimulationError, match="code 16: vbn read with the gate rail low after the power-up or a code that closed a switch"):
        bench.read_vbn()
    bench.pulse_power_down()
    assert bench.read_vbn()[0] == pytest.approx(vbn_of(16), abs=20e-6)
    bench.set_code(17)
    assert bench.read_vbn()[0] == pytest.approx(vbn_of(17), abs=20e-6)
    bench.set_code(16)
    with pytest.raises(SimulationError, match="code 16: vbn read with the gate rail low"):
        bench.read_vbn()
    bench.pulse_power_down()
    assert bench.read_vbn()[0] == pytest.approx(vbn_of(16), abs=20e-6)
    bench.set_code(8)
    bench.set_low_power(True)
    assert bench.read_vbn()[0] == pytest.approx(low_power_vbn_of(8), abs=20e-6)
    assert bench.pulses == 2


def test_lp_edges_with_no_time_between_precharge_nothing(fake):
    bench = fake()
    read_at(bench, 19)
    bench.set_low_power(True)
    bench.set_low_power(False)
    bench.set_code(16)
    with pytest.raises(SimulationError, match="code 16: vbn read with the gate rail low"):
        bench.read_vbn()


def test_every_pin_supply_and_precharge_alter_meets_a_landed_stop(fake):
    bench = fake()
    station = trim.Station(bench)
    trim.trim(station)
    station.set_conditions(27.0, 2.7)
    trim.read(station, 16)
    station.set_conditions(105.0, 3.6)
    trim.read(station, 16)
    alters = [(text.split()[1], landed) for text, landed in bench.session.alters]
    assert {name for name, _ in alters} >= {"vbit0", "vbit4", "vlp", "rprecharge", "@vdd[pwl]", "@vsink[pwl]", "rtg", "vtg"}
    assert [name for name, landed in alters if not landed and name not in ("rtg", "vtg")] == []


def test_stop_past_the_breakpoints_raises(fake):
    bench = fake()
    read_at(bench, 16)
    bench.session.breakpoint = lambda time: None
    with pytest.raises(SimulationError, match="past its breakpoints"):
        bench.set_code(19)


def test_pulse_before_power_up_raises(fake):
    with pytest.raises(SimulationError, match="pd was pulsed before a code was set"):
        fake().pulse_power_down()


def test_bias_ok_that_never_rises_raises(fake):
    bench = fake(ready_delay=1.0)
    with pytest.raises(SimulationError, match=r"code 16: the core has not settled.*bias_ok low"):
        read_at(bench, 16)


# low-power range

def test_low_power_reading_follows_the_lp_edge_in_the_running_transient(fake):
    bench = fake()
    result = trim.trim(bench)
    commands = bench.session.commands
    assert result.low_power.gm == pytest.approx(52.3e-6, rel=2e-3)
    assert result.gm == pytest.approx(100.3e-6, rel=2e-3)
    assert bench.starts == 1
    # the code goes ahead of the lp edge, and lp is driven low again at the end
    edges = [command for command in commands if command.startswith("alter vlp")]
    assert edges == ["alter vlp dc = 0", "alter vlp dc = 1", "alter vlp dc = 0"]
    high, low = commands.index("alter vlp dc = 1"), len(commands) - 1 - commands[::-1].index("alter vlp dc = 0")
    assert "resume" in commands[high:low]
    assert commands.index("alter vbit0 dc = 1", commands.index("alter vbit2 dc = 1") + 1) < high
    assert bench.session.low_power == 0


def test_lp_set_before_power_up_reaches_the_deck_at_the_start(fake):
    bench = fake()
    bench.set_low_power(True)
    assert bench.session.commands[-1] == "source " + str(bench.deck)
    vbn = read_at(bench, 16)[0]
    commands = bench.session.commands
    assert commands.index("alter vlp dc = 1") < commands.index(START)
    assert vbn == pytest.approx(low_power_vbn_of(16), abs=20e-6)


@pytest.mark.parametrize("current, running", [
    (10e-6, True), (3.7e-6, True), (1.8e-6, True), (1.5e-6, True),
    (0.5e-6, False), (5e-9, False), (0.0, False), (-2e-6, False), (60e-6, False), (float("nan"), False),
])
def test_replica_range_takes_a_low_power_core_and_refuses_a_stalled_one(current, running):
    assert MacroInstrument._running(None, current) is running


def test_stalled_core_with_lp_high_raises(fake):
    bench = fake(low_power_replica_scale=1e-4)
    station = trim.Station(bench)
    with pytest.raises(TrimError, match=r"code 19 \(low power\): reading vbn failed: code 19: the core has not settled"):
        trim.trim(station)
    assert not station.low_power
    station.finish()
    assert bench.session.commands[-1] == "alter vlp dc = 0"


# the rail node

def test_rail_node_found_in_the_project_cells_through_includes(tmp_path):
    instrument.check_rail_node(project_netlist(tmp_path), TOP)


def test_rail_node_found_in_an_extracted_core(tmp_path):
    netlist = tmp_path / "extracted.spice"
    netlist.write_text("* extracted\n.subckt fosgami_core vdd vss pd sense\nX1 gate_rail vss cap_cmim l=40u w=36u\n.ends\n")
    instrument.check_rail_node(netlist, TOP)


@pytest.mark.parametrize("body", [
    ".subckt fosgami_core vdd vss pd sense\nX1 rail vss cap_cmim l=40u w=36u\n.ends\n",
    ".subckt fosgami_ready vdd vss gate_rail\n.ends\n.subckt fosgami_core vdd vss pd sense\nX1 a vss cap_cmim l=40u w=36u\n.ends\n",
    "",
])
def test_netlist_without_the_rail_in_its_core_is_refused(tmp_path, body):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(body)
    with pytest.raises(SimulationError, match="holds no fosgami_core with a net gate_rail"):
        instrument.check_rail_node(netlist, TOP)


def test_top_that_names_the_core_otherwise_is_refused(tmp_path):
    top = tmp_path / "fosgami.spice"
    top.write_text(TOP.read_text().replace("Xcore ", "Xbias "))
    with pytest.raises(SimulationError, match="does not call fosgami_core as xcore"):
        instrument.check_rail_node(project_netlist(tmp_path), top)


def test_model_without_a_rail_pulses_pd_at_its_pin(monkeypatch, tmp_path):
    card = tmp_path / "card.spice"
    card.write_text(".model fosgami_va fosgami\n")
    monkeypatch.setattr(instrument, "Session", lambda folder: FakeSession(folder))
    bench = MacroInstrument(tmp_path, "/run/header.spice", card, TOP, precharge=False)
    assert not any(line.startswith("Rprecharge") for line in bench.deck.read_text().splitlines())
    read_at(bench, 16)
    commands = bench.session.commands
    assert commands.index("alter vpd dc = 1") < commands.index("alter vpd dc = 0")
    assert not any("rprecharge" in command for command in commands)
    assert bench.pulses == 1


def test_missing_include_is_an_error(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text('.include "nowhere.spice"\n')
    with pytest.raises(FileNotFoundError):
        instrument.check_rail_node(netlist, TOP)


# ngspice itself

def test_a_top_level_element_reaches_a_subcircuit_node_by_its_flattened_name(tmp_path):
    # the inner node of xa.xb has 1 kohm to its own 2 V source and 1 kohm to ground, so 1 V alone; a top-level
    # 1 kohm from 3 V to xa.xb.inner makes it 5/3 V, where an unmerged new node would leave it at 1 V
    deck = tmp_path / "merge.sp"
    deck.write_text("* merge\n.subckt inner_cell out\nV1 drive 0 2\nR1 drive inner 1k\nR2 inner 0 1k\nR3 inner out 1\n.ends\n"
                    ".subckt outer_cell out\nXb out inner_cell\n.ends\n"
                    "Xa probe outer_cell\nVtop top 0 3\nRtop top xa.xb.inner 1k\n"
                    ".control\nop\nprint v(probe) v(xa.xb.inner)\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", "-n", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    values = {match[1]: float(match[2]) for match in re.finditer(r"^v\((\S+)\) = (\S+)$", result.stdout, re.M)}
    assert values.keys() == {"probe", "xa.xb.inner"}, result.stdout + result.stderr
    assert values["probe"] == pytest.approx(5 / 3, abs=1e-6)
    assert values["xa.xb.inner"] == pytest.approx(5 / 3, abs=1e-6)


def test_resume_after_alter_continues_from_the_state(tmp_path):
    # an RC of 1 us charged to 1 V, then driven to 2 V for one time constant: 2 - e^-1 from the state, 2*(1 - e^-1) from zero
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    ngspice.write_spiceinit(tmp_path, root)
    deck = tmp_path / "rc.sp"
    deck.write_text("* rc\nVtg drive 0 1\nR1 drive tg 1meg\nC1 tg 0 1p\n.ic v(tg)=0\n.end\n")
    bench = MacroInstrument.__new__(MacroInstrument)
    bench.session = ngspice.Session(tmp_path)
    bench.temp, bench.time, bench.max_step = 27.0, 0.0, instrument.MAX_STEP
    bench.low_power = bench.simulated_low_power = False
    try:
        bench.session.command(f"source {deck}")
        bench._advance(20e-6, start=True)
        assert bench.session.value("tg") == pytest.approx(1.0, abs=1e-4)
        bench.landed = False
        bench._land()
        landed = bench.time
        assert landed - 20e-6 <= instrument.MAX_STEP + 2 * instrument.LANDING
        bench.session.command("alter vtg dc = 2")
        bench._advance(1e-6, land=True)
        assert landed + 1e-6 <= bench.time <= landed + 1e-6 + 0.2 * instrument.LANDING
        assert bench.session.value("tg") == pytest.approx(2 - math.exp(-(bench.time - landed) / 1e-6), abs=1e-3)
        start = bench.time
        bench._advance(1e-6)
        assert bench.time == pytest.approx(start + 1e-6, abs=2 * instrument.MAX_STEP)
        assert bench.session.value("tg") == pytest.approx(2 - math.exp(-(bench.time - landed) / 1e-6), abs=2e-3)
    finally:
        bench.session.close()

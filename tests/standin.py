import os
import re
import subprocess
from pathlib import Path

from fosgami import runs
from fosgami.ngspice import start_file

ROOT = Path(__file__).resolve().parents[1]

# a macro stand-in whose flag and outputs follow fixed waveforms, so every figure is known;
# isrc3 takes a waveform of its own
STANDIN = """\
.subckt fosgami vdd vss pd trim0 trim1 trim2 trim3 trim4 lp bias_ok isrc0 isrc1 isrc2 isrc3 isnk0 isnk1 tg td
Vshape shape 0 PWL({flag})
Bok bias_ok 0 v=v(vdd)*v(shape)
Rok bias_ok 0 1meg
I0 vdd isrc0 PWL({out})
I1 vdd isrc1 PWL({out})
I2 vdd isrc2 PWL({out})
I3 vdd isrc3 PWL({odd})
I4 isnk0 0 PWL({out})
I5 isnk1 0 PWL({out})
Rtg tg 0 1meg
Rtd td 0 1meg
.ends fosgami
"""


def run_on_standin(deck, tmp_path, flag, out, odd, lp=0):
    """The testbench deck with the stand-in in place of the macro, at tt; its printed figures and its output."""
    lines = Path(deck).read_text().splitlines()
    body = []
    for line in lines[1:]:
        if line.startswith(".include cells/fosgami.spice"):
            body.append(STANDIN.format(flag=flag, out=out, odd=odd))
        elif line.startswith(".include"):
            body.append(f".include {ROOT / line.split()[1]}")
        else:
            body.append(line)
    header = runs.header_text("tt", 27.0, 3.3, "", os.environ.get("PDK_ROOT", "/opt/pdk"))
    text = "\n".join([lines[0], header, *body])
    (tmp_path / "run.sp").write_text(text.replace(".param lp=0", f".param lp={lp}"))
    start_file(tmp_path, os.environ.get("PDK_ROOT", "/opt/pdk"))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output[-2000:]
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.M)}, output

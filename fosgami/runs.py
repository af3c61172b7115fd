import argparse
import os
from dataclasses import dataclass
from pathlib import Path

from .instrument import BLOCKS, MacroInstrument
from .ngspice import start_file

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "cells" / "fosgami.spice"

# name: mos, res and cap sections, supply, temperature
CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", 3.3, 27.0),
    "ss_cold": ("mos_ss", "res_wcs", "cap_wcs", 2.7, -40.0),
    "ff_hot": ("mos_ff", "res_bcs", "cap_bcs", 3.6, 105.0),
}


@dataclass
class Run:
    folder: Path
    header: Path
    netlist: Path
    top: Path
    corner: str
    temp: float
    vdd: float
    seed: str


def header_text(corner, temp, vdd, seed, pdk_root):
    mos, res, cap = CORNERS[corner][:3]
    models = Path(pdk_root, "ihp-sg13g2/libs.tech/ngspice/models")
    suffix = "_mismatch" if seed else ""
    return "".join([
        f".lib {models}/cornerMOShv.lib {mos}{suffix}\n",
        f".lib {models}/cornerRES.lib {res}{suffix}\n",
        f".lib {models}/cornerCAP.lib {cap}{suffix}\n",
        f".option seed={seed or 1}\n",
        f".temp {temp:g}\n",
        f".param vdd={vdd:g}\n",
    ])


def from_environment():
    """The run that signoff describes in its SIGNOFF_* variables."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD")
               if not os.environ.get(name)]
    if missing:
        raise KeyError(f"signoff did not set {', '.join(missing)}")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    start_file(folder)
    return Run(folder, Path(os.environ["SIGNOFF_HEADER"]).resolve(), Path(os.environ["SIGNOFF_NETLIST"]).resolve(), TOP,
               os.environ.get("SIGNOFF_CORNER", ""), float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]),
               os.environ.get("SIGNOFF_SEED", ""))


def standalone_parser(description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", required=True, choices=sorted(CORNERS))
    parser.add_argument("--temp", type=float, help="temperature of the final reading in C (the corner's by default)")
    parser.add_argument("--vdd", type=float, help="supply of the final reading in V (the corner's by default)")
    parser.add_argument("--seed", default="", help="mismatch seed; none draws no mismatch")
    parser.add_argument("--folder", type=Path, help="run folder (build/trim/CORNER by default)")
    parser.add_argument("--netlist", type=Path, help="file holding the block subcircuits (the blocks in cells/ by default)")
    parser.add_argument("--top", type=Path, default=TOP, help="file holding the fosgami subcircuit")
    return parser


def from_arguments(arguments, kind="trim"):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KeyError("PDK_ROOT is not set")
    mos, res, cap, vdd, temp = CORNERS[arguments.corner]
    temp = temp if arguments.temp is None else arguments.temp
    vdd = vdd if arguments.vdd is None else arguments.vdd
    name = arguments.corner + (f"_seed{arguments.seed}" if arguments.seed else "")
    folder = (arguments.folder or ROOT / "build" / kind / name).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # klu, as the sign-off configuration sets, without which a search on the extracted core takes several times longer
    header = folder / "header.spice"
    header.write_text(header_text(arguments.corner, temp, vdd, arguments.seed, pdk_root) + ".option klu\n")
    netlist = arguments.netlist
    if netlist is None:
        for block in BLOCKS:
            if not (ROOT / "cells" / block).exists():
                raise FileNotFoundError(f"{ROOT / 'cells' / block} does not exist")
        netlist = folder / "cells.spice"
        netlist.write_text("".join(f'.include "{ROOT / "cells" / block}"\n' for block in BLOCKS))
    start_file(folder, pdk_root)
    return Run(folder, header, Path(netlist).resolve(), Path(arguments.top).resolve(), arguments.corner, temp, vdd, arguments.seed)


def open_instrument(run, **options):
    for path in (run.header, run.netlist, run.top):
        if not path.exists():
            raise FileNotFoundError(f"{path} does not exist")
    return MacroInstrument(run.folder, run.header, run.netlist, run.top, **options)


def bench_run(argv, description, kind):
    """The run that signoff describes, or one from the command line when it has arguments or no run folder."""
    if argv or "SIGNOFF_DIR" not in os.environ:
        return from_arguments(standalone_parser(description).parse_args(argv), kind)
    return from_environment()

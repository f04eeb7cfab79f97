#!/usr/bin/env python3
"""Control block bench: tb_touwave_ctrl on the RTL and on the flow's synthesised netlist."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELLS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
NETLIST = ROOT / "build/flow/results/ihp-sg13g2/touwave_ctrl/base/1_2_yosys.v"
PARAMS = "model/params/ss_hot.txt"
FIGURES = ("failures", "unknown_outputs")


class BenchError(Exception):
    pass


def cell_models(folder):
    """The kit's cell models, with `ifnone` dropped for Icarus.

    Icarus 13 refuses `ifnone` before an edge-sensitive path. It does not
    simulate specify blocks unless asked to, and every delay in them is zero,
    so the copy changes nothing that the run sees.
    """
    source = CELLS / "sg13g2_stdcell.v"
    primitives = CELLS / "sg13g2_udp.v"
    for path in (source, primitives):
        if not path.is_file():
            raise BenchError(f"cell models missing: {path}")
    copy = Path(folder) / "sg13g2_stdcell.v"
    text = re.sub(r"^(\s*)ifnone\s*$", r"\1", source.read_text(), flags=re.M)
    copy.write_text(text)
    return [primitives, copy]


def compile_run(name, sources, folder):
    image = Path(folder) / f"{name}.vvp"
    command = ["iverilog", "-g2012", f"-Ptb_touwave_ctrl.PARAMS=\"{PARAMS}\"", "-s", "tb_touwave_ctrl",
               "-o", str(image)] + [str(path) for path in sources]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"{name}: compile failed\n{result.stdout}{result.stderr}")
    return image


def read_figures(name, text):
    """The testbench's figures; a run that never printed `done` ended early."""
    if not re.search(r"^done$", text, re.M):
        raise BenchError(f"{name}: the testbench ended early")
    figures = {}
    for figure in FIGURES:
        found = re.findall(rf"^{figure} = (\d+)$", text, re.M)
        if len(found) != 1:
            raise BenchError(f"{name}: no single line `{figure} = N`")
        figures[figure] = int(found[0])
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--edges", type=int, default=300)
    args = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR")
    scratch = tempfile.TemporaryDirectory()
    folder = Path(folder) if folder else Path(scratch.name)
    folder.mkdir(parents=True, exist_ok=True)

    try:
        if not args.netlist.is_file():
            raise BenchError(f"synthesised netlist missing: {args.netlist} (make synth)")
        bench = [ROOT / "logic/tb_clocks.sv", ROOT / "model/touwave.sv", ROOT / "logic/tb_touwave_ctrl.sv"]
        runs = {
            "rtl": compile_run("rtl", bench + [ROOT / "logic/touwave_ctrl.sv"], folder),
            "netlist": compile_run("netlist", bench + [args.netlist] + cell_models(scratch.name), folder),
        }

        # both runs side by side, each bounded by its count of request edges
        processes = {}
        for name, image in runs.items():
            log = open(folder / f"{name}.log", "w")
            processes[name] = (subprocess.Popen(
                ["vvp", "-n", str(image), f"+seed={args.seed}", f"+edges={args.edges}"],
                cwd=ROOT, stdout=log, stderr=subprocess.STDOUT), log)
        totals = dict.fromkeys(FIGURES, 0)
        for name, (process, log) in processes.items():
            status = process.wait()
            log.close()
            text = (folder / f"{name}.log").read_text()
            for line in text.splitlines():
                if line.startswith(("reference peaks", "request edges", "FAIL", "UNKNOWN")):
                    print(f"{name}: {line}")
            if status != 0:
                raise BenchError(f"{name}: vvp exited with {status}")
            for figure, value in read_figures(name, text).items():
                print(f"{name}_{figure} = {value}")
                totals[figure] += value
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for figure, value in totals.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

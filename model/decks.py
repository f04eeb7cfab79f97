"""ngspice decks of the model bench, around the core that signoff hands over."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import emf_peak_from_dbm  # noqa: E402

# compression sweep: a tone away from the 4 GHz comparison point, its
# amplitude stepped every 2 ns (seven whole periods, so every step starts in
# phase), the last four periods of each step measured
COMPRESSION_HZ = 3.5e9
COMPRESSION_DBM = [-30, -20, -17, -14, -11, -8, -5]
STEP_S = 2e-9
SETTLE_S = 3 / COMPRESSION_HZ

TOP = """\
vdd vdd 0 {vdd_source}
vlo vlo 0 {{vdd}}
{source}
xsrc emf pkgp pkgn 0 tw_source
xin pkgp pkgn inp inn vdd 0 tw_input
xcore inp inn outp outn d1p d1n d2p d2n enable low_gain fast_settle vdd 0 touwave_core
xpins enable low_gain fast_settle vdd 0 tw_pins
xtanks vdd d1p d1n d2p d2n 0 touwave_tanks
xload outp outn vlo 0 tw_mixer_load
"""

SMALL_SIGNAL = """\
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set sqrnoise
op
ac lin 181 1g 10g
let emf = v(emf)
let outd = v(outp) - v(outn)
wrdata model_ac.txt emf outd
noise v(outp,outn) vsrc lin 35 3.1g 4.8g
setplot noise1
wrdata model_noise.txt inoise_spectrum onoise_spectrum
.endc
"""

# reltol=1e-3 halves the run against 1e-4 and moves no gain of the sweep by
# more than 0.05 dB at tt
COMPRESSION = """\
.save v(emf) v(outp) v(outn)
.option method=gear reltol=1e-3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p {stop} 0 10p
let emf = v(emf)
let outd = v(outp) - v(outn)
wrdata model_compression.txt emf outd
.endc
"""


def extracted(netlist):
    """True when the core in `netlist` is one flat subcircuit (extracted), so
    inner nets are named xhp_g1 rather than xhp.g1."""
    subcircuits = re.findall(r"^\s*\.subckt\s", Path(netlist).read_text(), re.IGNORECASE | re.MULTILINE)
    return len(subcircuits) == 1


def nodeset(netlist):
    """The started state of the bias reference, named as the netlist names it."""
    text = (ROOT / "benches" / "bias_nodeset.spice").read_text()
    if extracted(netlist):
        text = re.sub(r"xcore\.(\w+)\.(\w+)", r"xcore.\1_\2", text)
    return text


def head(title, header, netlist):
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / path}" for path in
              ("cells/touwave.spice", "cells/ind_q10.spice", "benches/fixtures.spice")]
    return "\n".join(lines) + "\n"


def small_signal(header, netlist):
    return (head("Touwave model bench: ac sweep and noise from the operating point", header, netlist)
            + nodeset(netlist)
            + TOP.format(vdd_source="{vdd}", source="vsrc emf 0 dc 0 ac 1")
            + SMALL_SIGNAL + ".end\n")


def compression(header, netlist):
    """Stepped tone from the operating point: series SIN sources, each adding
    the next step's amplitude at its start time."""
    amplitudes = [float(emf_peak_from_dbm(power)) for power in COMPRESSION_DBM]
    sources, node, last = [], "emf", 0.0
    for index, amplitude in enumerate(amplitudes):
        lower = "0" if index == len(amplitudes) - 1 else f"step{index}"
        name = "vsrc" if index == 0 else f"vstep{index}"
        sources.append(f"{name} {node} {lower} dc 0 sin(0 {amplitude - last:.6e} "
                       f"{COMPRESSION_HZ:g} {index * STEP_S:g})")
        node, last = lower, amplitude
    stop = len(amplitudes) * STEP_S
    return (head("Touwave model bench: stepped compression sweep", header, netlist)
            + nodeset(netlist)
            + TOP.format(vdd_source="{vdd}", source="\n".join(sources))
            + COMPRESSION.format(stop=f"{stop:g}") + ".end\n")


def function(header, netlist):
    """The function bench's own deck, its includes pointed at this run."""
    text = (ROOT / "benches" / "function.sp").read_text()
    lines = text.splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    return head(lines[0], header, netlist) + "\n".join(body) + "\n"

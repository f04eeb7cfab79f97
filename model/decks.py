"""ngspice decks of the model bench, around the core that signoff hands over."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import emf_peak_from_dbm  # noqa: E402

# compression sweeps: a tone stepped in amplitude every five periods, so every
# step starts in phase, and measured over the last three (within 0.01 dB of
# two-nanosecond steps at tt). The fit sweeps at 3.5 GHz to -8 dBm, 6 dB past
# the compression point. The 4 GHz comparison brackets the compression point
# of every corner with as few steps as it can.
COMPRESSION_HZ = 3.5e9
COMPARE_HZ = 4e9
COMPRESSION_DBM = [-30, -20, -17, -14, -11, -8]
# Low gain compresses near -2 dBm at 4 GHz after a gain expansion of up to
# 0.7 dB, so its fit takes a coarse sweep from the small-signal step past it.
LOW_GAIN_COMPRESSION_DBM = [-30, -4, 0, 4]
COMPARE_DBM = [-30, -16, -13, -11]
# The low-gain comparison is one step of a -20 dBm tone at 4 GHz, a level and
# a frequency that no fitted run has, 18 dB below low gain's compression.
LOW_GAIN_COMPARE_DBM = -20
STEP_PERIODS = 5
SETTLE_PERIODS = 2


def step_s(freq):
    return STEP_PERIODS / freq


def settle_s(freq):
    return SETTLE_PERIODS / freq


# two tones 200 MHz apart, -30 dBm each. The fit takes one pair either side of
# 4 GHz, 3.4 and 3.6 GHz (products at 3.2 and 3.8 GHz) and 4.4 and 4.6 GHz
# (4.2 and 4.8 GHz), whole periods in 5 ns. The comparison takes 3.9 and
# 4.1 GHz (3.7 and 4.3 GHz), whole periods in 10 ns. The same spacing keeps the
# difference tone's share of the products alike in all three. Each window
# follows 1 ns for the tanks (0.03 dB from a window 6 ns later).
FIT_TONE_PAIRS_HZ = [(3.4e9, 3.6e9), (4.4e9, 4.6e9)]
FIT_WINDOW_S = 5e-9
COMPARE_TONES_HZ = (3.9e9, 4.1e9)
COMPARE_WINDOW_S = 10e-9
TWO_TONE_DBM = -30
TWO_TONE_SETTLE_S = 1e-9

# low = 1 puts the core in low gain
TOP = """\
.param low={low_gain}
vdd vdd 0 {vdd_source}
vlo vlo 0 {{vdd}}
{source}
xsrc emf pkgp pkgn 0 tw_source
xin pkgp pkgn inp inn vdd 0 tw_input
xcore inp inn outp outn d1p d1n d2p d2n enable low_gain fast_settle vdd 0 touwave_core
xpins enable low_gain fast_settle vdd 0 tw_pins low={{low}}
xtanks vdd d1p d1n d2p d2n 0 touwave_tanks
xload outp outn vlo 0 tw_mixer_load
"""

CONTROL = """\
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set sqrnoise
"""

AC_NOISE = """\
op
ac lin 181 1g 10g
let emf = v(emf)
let outd = v(outp) - v(outn)
wrdata {prefix}_ac.txt emf outd
noise v(outp,outn) vsrc lin 35 3.1g 4.8g
setplot {noise_plot}
wrdata {prefix}_noise.txt inoise_spectrum onoise_spectrum
"""

TO_LOW_GAIN = """\
alterparam low=1
reset
"""

EDGE_NOISE = """\
noise v(outp,outn) vsrc lin 2 3.1g 4.8g
setplot noise1
wrdata model_noise.txt inoise_spectrum onoise_spectrum
"""

# reltol=1e-3 halves a sweep against 1e-4 and moves none of its gains by more
# than 0.05 dB at tt. The two tones take 5 ps steps. At 10 ps the step varies
# and its error lands on the products, -60 dBc: the intercept at tt moved by
# 1.3 dB between reltol=1e-3 and 1e-4, and at 5 ps by 0.002 dB.
TRANSIENT = """\
.save v(emf) v(outp) v(outn)
.option method=gear reltol=1e-3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step} {stop} 0 {step}
let emf = v(emf)
let outd = v(outp) - v(outn)
wrdata {data} emf outd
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
    """ac sweep and .noise in high gain, then in low gain from a new operating point."""
    # each noise run leaves two plots, so the second mode's spectrum is noise3
    body = (AC_NOISE.format(prefix="model", noise_plot="noise1") + TO_LOW_GAIN
            + AC_NOISE.format(prefix="model_lg", noise_plot="noise3"))
    return (head("Touwave model bench: ac sweep and noise in both modes", header, netlist)
            + nodeset(netlist)
            + TOP.format(vdd_source="{vdd}", source="vsrc emf 0 dc 0 ac 1", low_gain=0)
            + CONTROL + body + ".endc\n.end\n")


def edge_noise(header, netlist):
    """.noise at the band edges alone, in high gain."""
    return (head("Touwave model bench: noise at the band edges", header, netlist)
            + nodeset(netlist)
            + TOP.format(vdd_source="{vdd}", source="vsrc emf 0 dc 0 ac 1", low_gain=0)
            + CONTROL + EDGE_NOISE + ".endc\n.end\n")


def compression(header, netlist, freq=COMPRESSION_HZ, powers=COMPRESSION_DBM, data="model_compression.txt",
                low_gain=0, title=None, step="10p"):
    """Stepped tone from the operating point: series SIN sources, each adding
    the next step's amplitude at its start time."""
    amplitudes = [float(emf_peak_from_dbm(power)) for power in powers]
    sources, node, last = [], "emf", 0.0
    for index, amplitude in enumerate(amplitudes):
        lower = "0" if index == len(amplitudes) - 1 else f"step{index}"
        name = "vsrc" if index == 0 else f"vstep{index}"
        sources.append(f"{name} {node} {lower} dc 0 sin(0 {amplitude - last:.6e} "
                       f"{freq:g} {index * step_s(freq):.10g})")
        node, last = lower, amplitude
    stop = len(amplitudes) * step_s(freq)
    mode = "low gain" if low_gain else "high gain"
    title = title or f"Touwave model bench: stepped compression sweep at {freq / 1e9:g} GHz in {mode}"
    return (head(title, header, netlist)
            + nodeset(netlist)
            + TOP.format(vdd_source="{vdd}", source="\n".join(sources), low_gain=int(low_gain))
            + TRANSIENT.format(step=step, stop=f"{stop:.10g}", data=data) + ".end\n")


def two_tone(header, netlist, tones, window, data):
    """Two tones of TWO_TONE_DBM each from the operating point, in series."""
    amplitude = float(emf_peak_from_dbm(TWO_TONE_DBM))
    sources = [f"vsrc emf tone2 dc 0 sin(0 {amplitude:.6e} {tones[0]:g} 0)",
               f"vtone2 tone2 0 dc 0 sin(0 {amplitude:.6e} {tones[1]:g} 0)"]
    stop = TWO_TONE_SETTLE_S + window
    title = f"Touwave model bench: two tones at {tones[0] / 1e9:g} and {tones[1] / 1e9:g} GHz"
    return (head(title, header, netlist)
            + nodeset(netlist)
            + TOP.format(vdd_source="{vdd}", source="\n".join(sources), low_gain=0)
            + TRANSIENT.format(step="5p", stop=f"{stop:g}", data=data) + ".end\n")


def function(header, netlist):
    """The function bench's own deck, its includes pointed at this run."""
    text = (ROOT / "benches" / "function.sp").read_text()
    lines = text.splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    return head(lines[0], header, netlist) + "\n".join(body) + "\n"


def low_gain_tone(header, netlist, data="lg_tone.txt"):
    """One step of the low-gain comparison tone from the operating point."""
    return compression(header, netlist, COMPARE_HZ, [LOW_GAIN_COMPARE_DBM], data, low_gain=1,
                       title=f"Touwave model bench: {LOW_GAIN_COMPARE_DBM} dBm at "
                             f"{COMPARE_HZ / 1e9:g} GHz in low gain")


def crossing_tone(header, netlist, power, data="crossing_tone.txt"):
    """One step of a high-gain tone at 4 GHz from the operating point. It
    takes 5 ps steps, because at 10 ps it read 0.16 dB below the ac gain at tt
    and at 5 ps 0.03 dB."""
    return compression(header, netlist, COMPARE_HZ, [power], data, step="5p",
                       title=f"Touwave model bench: {power} dBm at {COMPARE_HZ / 1e9:g} GHz in high gain")

"""Block runs of the model at one corner"""

import concurrent.futures
import importlib
import json
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy

from rxlane import comparator, spice

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import apd, pulse  # noqa: E402

UI = pulse.UI
EDGE = 15e-12
APD_POLE = 3.5e9
LANE_ZERO_A = 16.7e-6
LANE_SWING_A = 50e-6
SMALL_SWING_A = 5e-6
PULSE_START = 0.1e-9
PULSE_STOP = 0.8e-9
# A step runs on until its last UI has settled
STEP_STOP = 1.2e-9
# A pattern run is led in by the pattern's last bits, which outlast the chain's memory
PATTERN_PREFIX_BITS = 24
MIDBAND_HZ = 500e6
LOOP_HZ = 100e6
NOISE_CURRENTS_UA = (50.0, 125.0, 200.0, 300.0)
TRANSFER_CURRENTS_UA = (-420.0, 0.0, 4.0)
LOOP_GAIN_OHM = 2.8e3
SUPPLY_TAU_S = 2e-6 / math.log(100.0)
FRONT_TRIM_CODES = 128
FRONT_PLACEHOLDER_STEP_UA = 2.5
FRONT_TRIM_BASE_A = 100e-6
# Every eighth code and both ends; the steps change by under 0.1 uA across eight codes
FRONT_TABLE_CODES = list(range(-64, 64, 8)) + [63]
# The slicer's integration ends once dn and dp have fallen by about the lvt pmos threshold,
# where the latch's pmos pair turns on and regeneration takes over.
SLICER_INTEGRATION_DROP_V = 0.2
SLICER_NOISE_BAND_HZ = (300e6, 3e9)
PARALLEL_RUNS = 2
# Pulse runs hold the register default, z1 z0 = 01
CTLE_RUN_CODE = 1
CTLE_CODES = 4
# 0.5 GHz steps to 200 GHz cover the FFT bins of the padded pulses where they carry energy
CTLE_AC_POINTS = 400
CTLE_AC_STOP_HZ = 200e9
# The S2D's own noise, which the boost share compares with, stops at 16 GHz as the front-end row
# does; the LA output's noise runs to 100 GHz and is weighted by the slicer's aperture, so that it
# reaches past where the chain is 20 dB down at every corner and code.
FRONT_NOISE_STOP_HZ = 16e9
NOISE_STOP_HZ = 100e9
# The chain's noise is integrated up to where it is this far below its midband gain
CHAIN_STOP_RATIO = 0.1
# A noise spectrum whose plain integral misses ngspice's own total by more than this is misread
SPECTRUM_TOLERANCE = 0.03
NOISE_GROUPS = ("tia", "replica", "s2d", "ctle", "la", "dcoc", "bias")
FRONT_GROUPS = ("tia", "replica", "s2d", "dcoc", "bias")
NOISE_SUM_TOLERANCE = 0.01
# ngspice lists each device's total and then its generators under the device name with one of
# these suffixes, so a name that is a listed device plus one of them is not a device of its own.
NOISE_GENERATORS = {"thermal", "1overf", "shot", "id", "igs", "igd", "igb", "igbs", "igbd", "rd", "rs",
                    "rg", "corl", "rb", "rc", "re", "ib", "ic"}
DEVICE_NOISE = re.compile(r"^onoise_total_(\S+)\s*=\s*(\S+)$")
TOTAL_NOISE = re.compile(r"^onoise_total\s*=\s*(\S+)$")

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
BLOCKS = ["tia", "s2d", "ctle", "la", "dcoc", "slicer", "bias", "sar_dac", "sarcmp", "clkbuf"]
NETLIST_ORDER = ["tia", "fetrim", "s2d", "ctle", "la", "dcoc", "slicer", "sarcmp", "clkbuf", "bias", "sar_dac"]


class BlockRunError(RuntimeError):
    """A block run that failed, stopped short or printed too little."""


def osdi_line():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise BlockRunError("PDK_ROOT is not set, so the ASAP7 device models cannot be loaded")
    return f"pre_osdi {kit}/asap7/models/osdi/bsimcmg.osdi"


# Deck texts

def front_end(header, netlist, load_f, swing=0.0, base=LANE_ZERO_A, frozen=False, sink=None, step=False,
              photo=None):
    """Photodiode, pad, TIA through LA, and the dcoc sink closed by a bench loop.

    The photocurrent steps by swing for one UI, or for good when step is set, or follows
    the source text photo when it is given.

    The loop's error passes a 160 MHz pole that keeps the sink's own capacitive
    current out of it. A frozen loop has the pole at 160 Hz instead, for the
    transients, because the fast loop stops the transient on the data edges.
    The loop sinks the base photocurrent unless another sink current is given.
    """
    loop_filter_ohm = 1e9 if frozen else 1e3
    sink_value = "{ibase}" if sink is None else f"{sink:.6e}"
    if photo is not None:
        pass
    elif step:
        photo = f"PWL(0 {{ibase}} {PULSE_START:.4e} {{ibase}} {PULSE_START + EDGE:.4e} {{ibase+swing}})"
    else:
        photo = (f"PWL(0 {{ibase}} {PULSE_START:.4e} {{ibase}} {PULSE_START + EDGE:.4e} {{ibase+swing}}\n"
                 f"+ {PULSE_START + UI:.4e} {{ibase+swing}} {PULSE_START + UI + EDGE:.4e} {{ibase}})")
    return f"""\
.include {header}
.include {netlist}
.param ibase={base:.4e} swing={swing:.4e} frontend={LOOP_GAIN_OHM}

* Go straight to gmin stepping in small steps
* The direct Newton attempt never converges on the closed loop, and dynamic gmin stepping
* by 1.5 a step needs about 180 iterations where the default factor of 10 needs 600.
.option noopiter gminfactor=1.5

* Supply and bias
Vdd vdd 0 {{vdd}}
Iref vdd iref 20u
Xbias iref nbias pbias vdd 0 bias

* Photodiode through its pole into junction and pad
Iphoto 0 photo {photo}
Rphoto photo 0 1 noisy=0
Cphoto photo 0 {1.0 / (2.0 * math.pi * APD_POLE):.6e}
Gphoto 0 pad photo 0 1
Cjunction pad 0 80f
Cpad pad 0 {{150f*cscale}}
Itest 0 pad DC 0 AC 1

* Front end and replica as placed in the lane
Xtia pad tia_out vdd 0 tia size=1
Xreplica replica_in replica_out vdd 0 tia size=0.25
Creplica replica_in 0 {{58f*cscale}}
Xs2d tia_out replica_out s2d_p s2d_n nbias vdd 0 s2d

* Equaliser at code 01 and LA
Vz1 z1 0 0
Vz0 z0 0 {{vdd}}
Xctle s2d_p s2d_n z1 z0 ctle_p ctle_n nbias vdd 0 ctle
Xla ctle_p ctle_n 0 la_p la_n nbias vdd 0 la
Cslicer_p la_p 0 {load_f:.4e}
Cslicer_n la_n 0 {load_f:.4e}

* Sink the base photocurrent through the dcoc
* The bench closes the loop on the sink current itself, so the operating point needs no search,
* and the loop is far too slow to answer a single pulse.
Iloop 0 loop DC {sink_value}
Floop loop 0 Vsinkmeter 1
Rloopgain loop 0 {{frontend}} noisy=0
Rloop loop loop_low {loop_filter_ohm:g} noisy=0
Cloop loop_low 0 1p
Vcommon common 0 0.5
Esense_p sense_p common loop_low 0 0.5
Esense_n sense_n common loop_low 0 -0.5
Xdcoc sense_p sense_n 0 0 0 0 0 0 0 sinkd lpf nbias vdd 0 dcoc
Vsinkmeter pad sinkd 0
Ccomparator lpf 0 1f

* Wire load
Cw_tia_out tia_out 0 {{cwire}}
Cw_replica_in replica_in 0 {{cwire}}
Cw_replica_out replica_out 0 {{cwire}}
Cw_s2d_p s2d_p 0 {{cwire}}
Cw_s2d_n s2d_n 0 {{cwire}}
Cw_ctle_p ctle_p 0 {{cwire}}
Cw_ctle_n ctle_n 0 {{cwire}}
Cw_la_p la_p 0 {{cwire}}
Cw_la_n la_n 0 {{cwire}}
Cw_lpf lpf 0 {{cwire}}
Cw_nbias nbias 0 {{cwire}}
Cw_pbias pbias 0 {{cwire}}
"""


def drive_one_bit(waves, stop=PULSE_STOP):
    """Control lines that run the pulse transient and write the CTLE and LA outputs."""
    return ["* Drive one bit",
            f"tran 1p {stop:.4e} 0 1p",
            "let ctle_v = v(ctle_p)-v(ctle_n)",
            "let la_v = v(la_p)-v(la_n)",
            "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
            f"wrdata {waves}.dat ctle_v la_v",
            "quit", ".endc", ".end"]


def pulse_deck(header, netlist, load_f, swing, waves, with_transfer):
    lines = ["* Front-end and chain pulse response",
             front_end(header, netlist, load_f, swing, frozen=True),
             "* The default solver stops the transient within its first femtoseconds, and KLU does not.",
             ".option klu",
             ".control", osdi_line(), "set num_threads=1", "op",
             "let sink_op_ua = i(Vsinkmeter)*1e6",
             "let pad_v = v(pad)",
             "let la_dc_mv = (v(la_p)-v(la_n))*1e3",
             "let lpf_op_v = v(lpf)",
             'echo "sink_op_ua = $&sink_op_ua"',
             'echo "pad_v = $&pad_v"',
             'echo "la_dc_mv = $&la_dc_mv"',
             'echo "lpf_op_v = $&lpf_op_v"']
    if with_transfer:
        # One ac analysis at both frequencies, so that its operating point is solved once.
        # ngspice gives a single point for lin 2, so the sweep holds a third point between them.
        lines += [
            "* Measure the chain gain",
            f"ac lin 3 {LOOP_HZ:.4e} {MIDBAND_HZ:.4e}",
            "let chain_ohm = abs(v(la_p)-v(la_n))",
            "let ctle_ohm = abs(v(ctle_p)-v(ctle_n))",
            "let s2d_ohm = abs(v(s2d_p)-v(s2d_n))",
            "let chain_mid_ohm = chain_ohm[2]",
            "let ctle_mid_ohm = ctle_ohm[2]",
            "let s2d_mid_ohm = s2d_ohm[2]",
            "let chain_low_ohm = chain_ohm[0]",
            "let gain_low_hz = real(frequency[0])",
            "let gain_mid_hz = real(frequency[2])",
            'echo "gain_low_hz = $&gain_low_hz"',
            'echo "gain_mid_hz = $&gain_mid_hz"',
            'echo "chain_mid_ohm = $&chain_mid_ohm"',
            'echo "ctle_mid_ohm = $&ctle_mid_ohm"',
            'echo "s2d_mid_ohm = $&s2d_mid_ohm"',
            'echo "chain_low_ohm = $&chain_low_ohm"',
        ]
    lines += drive_one_bit(waves)
    return "\n".join(lines) + "\n"


def rated_control(ctle_code, vdd):
    """Solver, CTLE code and operating point of a deck run at the levels of an optical power."""
    return ["* The default solver stops the transient within its first femtoseconds, and KLU does not.",
            ".option klu",
            ".control", osdi_line(), "set num_threads=1",
            f"alter Vz1 dc = {vdd if ctle_code & 2 else 0:g}",
            f"alter Vz0 dc = {vdd if ctle_code & 1 else 0:g}",
            "op",
            "let sink_op_ua = i(Vsinkmeter)*1e6"]


def rated_step_deck(header, netlist, load_f, start, end, ctle_code, vdd, waves):
    """Step of the photocurrent from one level of an optical power to the other, with the sink at the average.

    The chain starts where a long run of one level leaves it in a pattern and settles at the
    other, so that the TIA's, CTLE's and LA's compression at that power, on that edge, is in it.
    """
    lines = ["* Chain step between the levels of an optical power",
             front_end(header, netlist, load_f, end - start, start, frozen=True, sink=0.5 * (start + end), step=True),
             *rated_control(ctle_code, vdd),
             "let la_dc_mv = (v(la_p)-v(la_n))*1e3",
             "let ctle_dc_mv = (v(ctle_p)-v(ctle_n))*1e3",
             'echo "sink_op_ua = $&sink_op_ua"',
             'echo "la_dc_mv = $&la_dc_mv"',
             'echo "ctle_dc_mv = $&ctle_dc_mv"'] + drive_one_bit(waves, STEP_STOP)
    return "\n".join(lines) + "\n"


def pattern_source(bits, zero, one, prefix_bits=PATTERN_PREFIX_BITS):
    """PWL text of the repeated pattern between two photocurrents, preceded by its own last bits.

    The prefix starts the run where the pattern's end leaves it, and the pattern's first bit
    starts at PULSE_START plus the prefix.
    """
    bits = [int(bit) for bit in bits]
    if len(bits) < 2 or any(bit not in (0, 1) for bit in bits):
        raise BlockRunError("the pattern needs at least two bits of 0 and 1")
    sequence = bits[len(bits) - prefix_bits:] + bits
    level = [zero, one]
    points = [(0.0, level[sequence[0]])]
    time = PULSE_START
    for previous, bit in zip(sequence, sequence[1:]):
        time += UI
        if bit != previous:
            points += [(time, level[previous]), (time + EDGE, level[bit])]
    text = " ".join(f"{when:.6e} {value:.6e}" for when, value in points)
    return f"PWL({text})", PULSE_START + prefix_bits * UI, time + UI


def rated_pattern_deck(header, netlist, load_f, levels, ctle_code, vdd, bits, waves):
    """The pattern between the levels of an optical power, with the sink at the average."""
    zero, one = levels
    source, _, stop = pattern_source(bits, zero, one)
    lines = ["* Chain pattern at the levels of an optical power",
             front_end(header, netlist, load_f, 0.0, zero, frozen=True, sink=0.5 * (zero + one), photo=source),
             *rated_control(ctle_code, vdd),
             'echo "sink_op_ua = $&sink_op_ua"'] + drive_one_bit(waves, stop)
    return "\n".join(lines) + "\n"


def rated_pattern(header, netlist, folder, name, load_f, levels, ctle_code, vdd, bits):
    """Run the repeated pattern between the zero and one photocurrents of a power.

    The result holds the levels, the CTLE code, the grid step and one period of the CTLE
    output in volts per ampere of swing, on a grid of pulse.SAMPLES_PER_UI a bit from the
    first bit's start.
    """
    zero, one = (float(level) for level in levels)
    if not 0.0 <= zero < one:
        raise BlockRunError(f"the pattern levels {zero:g} and {one:g} A do not rise from zero or above")
    if ctle_code not in range(CTLE_CODES):
        raise BlockRunError(f"CTLE code {ctle_code!r} is not 0 to 3")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    stem = folder / name
    output = run_deck(name, rated_pattern_deck(Path(header).resolve(), Path(netlist).resolve(), load_f,
                                               (zero, one), ctle_code, vdd, bits, stem), folder)
    figures = read_figures(output, ["sink_op_ua"], name)
    average_ua = 0.5e6 * (zero + one)
    if abs(figures["sink_op_ua"] - average_ua) > 0.01 * average_ua:
        raise BlockRunError(f"{name}: the loop sinks {figures['sink_op_ua']:.2f} uA, not the average {average_ua:.2f} uA")
    waves = read_table(Path(f"{stem}.dat"), ["ctle_v", "la_v"])
    _, first, stop = pattern_source(bits, zero, one)
    spice.check_end_time(waves, stop)
    step = UI / pulse.SAMPLES_PER_UI
    grid = first + step * numpy.arange(len(bits) * pulse.SAMPLES_PER_UI)
    period = numpy.interp(grid, waves["time"], waves["ctle_v"]) / (one - zero)
    return {"zero_a": zero, "one_a": one, "ctle_code": ctle_code, "step_s": step,
            "ctle_pattern_v_per_a": list(period), "sink_op_ua": figures["sink_op_ua"]}


def rated_pulse(header, netlist, folder, name, load_f, levels, ctle_code, vdd):
    """Run the rising and falling steps between the zero and one photocurrents of a power.

    netlist is the block netlist file of the run folder. The result holds the levels, the
    CTLE code, the grid step, the CTLE output's rising and falling steps in volts per ampere
    of swing (the falling one negated, so that both rise), and each run's operating point.
    """
    zero, one = (float(level) for level in levels)
    if not 0.0 <= zero < one:
        raise BlockRunError(f"the pulse levels {zero:g} and {one:g} A do not rise from zero or above")
    if ctle_code not in range(CTLE_CODES):
        raise BlockRunError(f"CTLE code {ctle_code!r} is not 0 to 3")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    result = {"zero_a": zero, "one_a": one, "ctle_code": ctle_code}
    average_ua = 0.5e6 * (zero + one)
    for edge, (start, end) in (("rise", (zero, one)), ("fall", (one, zero))):
        stem = folder / f"{name}_{edge}"
        output = run_deck(f"{name}_{edge}", rated_step_deck(Path(header).resolve(), Path(netlist).resolve(),
                                                             load_f, start, end, ctle_code, vdd, stem), folder)
        figures = read_figures(output, ["sink_op_ua", "la_dc_mv", "ctle_dc_mv"], f"{name}_{edge}")

        # Hold the run to the average that it was given
        if abs(figures["sink_op_ua"] - average_ua) > 0.01 * average_ua:
            raise BlockRunError(f"{name}_{edge}: the loop sinks {figures['sink_op_ua']:.2f} uA, not the "
                                f"average {average_ua:.2f} uA")
        waves = read_table(Path(f"{stem}.dat"), ["ctle_v", "la_v"])
        ctle = pulse_from_waves(waves, "ctle_v", end - start, STEP_STOP)
        result.update({"step_s": ctle.step, f"ctle_{edge}_v_per_a": list(ctle.values),
                       f"sink_op_ua_{edge}": figures["sink_op_ua"], f"ctle_dc_mv_{edge}": figures["ctle_dc_mv"],
                       f"la_dc_mv_{edge}": figures["la_dc_mv"]})
    result["sink_op_ua"] = result["sink_op_ua_rise"]
    return result


def load_deck(header, netlist):
    """Input capacitance of both slicers and the dcoc sense pair, as the LA sees them."""
    return f"""\
* LA output load
.include {header}
.include {netlist}

* Supply and bias
Vdd vdd 0 {{vdd}}
Iref vdd iref 20u
Xbias iref nbias pbias vdd 0 bias

* Hold the inputs at the LA's output common mode, 10 mV apart so the latches settle
Vinp inp 0 DC {{vdd*5/7}} AC 1
Vinn inn 0 DC {{vdd*5/7-10m}}
Vclk clk 0 DC 0
Xslice_a inp inn clk 0 0 0 0 0 0 outa_p outa_n vdd 0 slicer
Xslice_b inp inn clk 0 0 0 0 0 0 outb_p outb_n vdd 0 slicer
Xdcoc inp inn 0 0 0 0 0 0 0 sinkd lpf nbias vdd 0 dcoc
Vsink sinkd 0 0.35

.control
{osdi_line()}
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"
ac lin 1 8g 8g
let reset_f = imag(-i(Vinp))/(2*pi*8e9)
set reset_f = "$&reset_f"
alter Vclk dc = $supply
op
ac lin 1 8g 8g
let evaluate_f = imag(-i(Vinp))/(2*pi*8e9)
* One slicer evaluates while the other resets, so the load is the mean of the two states.
let load_f = ($reset_f + evaluate_f)/2
echo "load_f = $&load_f"
quit
.endc
.end
"""


def la_deck(header, netlist, table):
    return f"""\
* LA DC transfer
.include {header}
.include {netlist}

* Supply and bias
Vdd vdd 0 {{vdd}}
Iref vdd iref 20u
Xbias iref nbias pbias vdd 0 bias

* Drive about the equaliser's output common mode
Vcommon common 0 {{vdd*5/7}}
Vdiff diff 0 0
Einp inp common diff 0 0.5
Einn inn common diff 0 -0.5
Xla inp inn 0 outp outn nbias vdd 0 la

.control
{osdi_line()}
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
dc Vdiff -0.3 0.3 2m
let la_in_v = v(inp)-v(inn)
let la_out_v = v(outp)-v(outn)
wrdata {table} la_in_v la_out_v
quit
.endc
.end
"""


def fetrim_deck(header, netlist, load_f):
    """Front end with the trim DAC on the replica input, one operating point a code."""
    text = front_end(header, netlist, load_f, base=FRONT_TRIM_BASE_A)
    levels = "\n".join(f"Vfe_trim{bit} fe_trim{bit} 0 0" for bit in range(6, -1, -1))
    ports = " ".join(f"fe_trim{bit}" for bit in range(6, -1, -1))
    lines = ["* Front-end trim table", text, "* Trim DAC on the replica input", levels,
             f"Xfetrim {ports} replica_in nbias pbias vdd 0 fetrim", "",
             ".control", osdi_line(), "set num_threads=1",
             "* Find the DC transimpedances with 1 uA more at the pad",
             "op",
             "let s2d_zero = v(s2d_p)-v(s2d_n)",
             "let la_zero = v(la_p)-v(la_n)",
             "let null_v = v(loop_low)",
             "let excess_ua = i(Vsinkmeter)*1e6 - {:.6g}".format(FRONT_TRIM_BASE_A * 1e6),
             "let supply = v(vdd)",
             'echo "fe_s2d_zero_v = $&s2d_zero"',
             'echo "fe_la_zero_v = $&la_zero"',
             'echo "fe_null_v = $&null_v"',
             'echo "fe_excess_ua = $&excess_ua"',
             'set s2d_zero = "$&s2d_zero"',
             'set la_zero = "$&la_zero"',
             'set supply = "$&supply"',
             "alter Itest dc = 1u",
             "op",
             "let s2d_dc_ohm = (v(s2d_p)-v(s2d_n) - $s2d_zero)/1u",
             "let la_dc_ohm = (v(la_p)-v(la_n) - $la_zero)/1u",
             'echo "fe_s2d_dc_ohm = $&s2d_dc_ohm"',
             'echo "fe_la_dc_ohm = $&la_dc_ohm"',
             "alter Itest dc = 0"]
    for code in FRONT_TABLE_CODES:
        word = code & 0x7F
        lines.append(f"* Code {code}")
        if code == 0:
            # Take code 0 from the first operating point, which ran at code 0
            lines.append(f'echo "fe_s2d_{code + 64}_v = $s2d_zero"')
            continue
        for bit in range(6, -1, -1):
            level = "$supply" if (word >> bit) & 1 else "0"
            lines.append(f"alter Vfe_trim{bit} dc = {level}")
        lines += ["op", "let s2d_code = v(s2d_p)-v(s2d_n)",
                  f'echo "fe_s2d_{code + 64}_v = $&s2d_code"']
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def front_table(figures):
    """Sink current minus photocurrent at each code, as the closed loop would set it.

    The loop nulls the LA output at the integrator's own null, so the S2D output
    that it would hold is found at code 0 through the DC gains, and every code's
    S2D output is referred to the pad through the S2D's DC transimpedance.
    """
    s2d_ohm = figures["fe_s2d_dc_ohm"]
    la_ohm = figures["fe_la_dc_ohm"]
    if abs(s2d_ohm) < 1.0 or abs(la_ohm) < 1.0:
        raise BlockRunError("the front-end trim run found no DC transimpedance")
    held = figures["fe_s2d_zero_v"] - (figures["fe_la_zero_v"] - figures["fe_null_v"]) * s2d_ohm / la_ohm
    measured = [1e6 * (figures[f"fe_s2d_{code + 64}_v"] - held) / s2d_ohm + figures["fe_excess_ua"]
                for code in FRONT_TABLE_CODES]
    return list(numpy.interp(numpy.arange(-64, 64), FRONT_TABLE_CODES, measured))


def ctle_codes_deck(header, netlist, load_f, table_stem, vdd):
    """Small-signal transfer from the pad to the CTLE and LA outputs at each z1 z0 code.

    Each ac analysis finds its own operating point, so no op runs ahead of it.
    """
    step = CTLE_AC_STOP_HZ / CTLE_AC_POINTS
    lines = ["* Chain transfer at each CTLE code", front_end(header, netlist, load_f, frozen=True),
             ".control", osdi_line(), "set num_threads=1",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    for code in range(CTLE_CODES):
        lines += [f"* Code {code >> 1}{code & 1}",
                  f"alter Vz1 dc = {vdd if code & 2 else 0:g}",
                  f"alter Vz0 dc = {vdd if code & 1 else 0:g}",
                  f"ac lin {CTLE_AC_POINTS} {step:.6e} {CTLE_AC_STOP_HZ:.6e}",
                  "let ctle_re = real(v(ctle_p)-v(ctle_n))",
                  "let ctle_im = imag(v(ctle_p)-v(ctle_n))",
                  "let la_re = real(v(la_p)-v(la_n))",
                  "let la_im = imag(v(la_p)-v(la_n))",
                  f"wrdata {table_stem}_{code}.dat ctle_re ctle_im la_re la_im"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def reshape_pulse(values, step, frequency, ratio):
    """Pulse passed through a transfer ratio given at rising positive frequencies.

    The pulse is padded to twice its length so that the tail does not wrap, and the
    ratio is held at its last value above the highest frequency given.
    """
    values = numpy.asarray(values, dtype=float)
    frequency = numpy.asarray(frequency, dtype=float)
    ratio = numpy.asarray(ratio, dtype=complex)
    if values.ndim != 1 or values.size < 2:
        raise ValueError("the pulse needs at least two samples")
    if frequency.ndim != 1 or frequency.shape != ratio.shape or frequency.size < 2:
        raise ValueError("the transfer ratio needs matching frequency and ratio lists")
    if numpy.any(numpy.diff(frequency) <= 0.0) or frequency[0] < 0.0:
        raise ValueError("the transfer ratio's frequencies must rise from zero or above")
    if not (numpy.all(numpy.isfinite(values)) and numpy.all(numpy.isfinite(ratio))):
        raise ValueError("the pulse or the ratio holds a value that is not finite")
    size = 2 * values.size
    bins = numpy.fft.rfftfreq(size, step)
    shaped = (numpy.interp(bins, frequency, ratio.real) + 1j * numpy.interp(bins, frequency, ratio.imag))
    shaped[0] = shaped[0].real
    return numpy.fft.irfft(numpy.fft.rfft(values, size) * shaped, size)[:values.size]


def ctle_code_pulses(tables, pulses, step):
    """Pulses at every code from the pulses at the run code and the AC ratios to it.

    tables[code] holds frequency, ctle_re, ctle_im, la_re and la_im; pulses holds the
    run code's ctle_large, ctle_small and la_small. The CTLE pulses take the CTLE ratio
    and the LA pulse the LA ratio, both from the pad.
    """
    if len(tables) != CTLE_CODES:
        raise BlockRunError(f"the CTLE code run gave {len(tables)} tables, not {CTLE_CODES}")
    run = tables[CTLE_RUN_CODE]
    frequency = run["frequency"]
    ctle_run = run["ctle_re"] + 1j * run["ctle_im"]
    la_run = run["la_re"] + 1j * run["la_im"]
    if numpy.any(numpy.abs(ctle_run) == 0.0) or numpy.any(numpy.abs(la_run) == 0.0):
        raise BlockRunError("the CTLE code run has no transfer at the run code")
    result = {"ctle_large": [], "ctle_small": [], "la_small": [], "boost_db": []}
    for code, table in enumerate(tables):
        if table["frequency"].shape != frequency.shape or numpy.any(table["frequency"] != frequency):
            raise BlockRunError(f"the CTLE code run at code {code} is on another frequency grid")
        ctle = table["ctle_re"] + 1j * table["ctle_im"]
        la = table["la_re"] + 1j * table["la_im"]
        ctle_ratio = ctle / ctle_run
        la_ratio = la / la_run
        result["ctle_large"].append(list(reshape_pulse(pulses["ctle_large"], step, frequency, ctle_ratio)))
        result["ctle_small"].append(list(reshape_pulse(pulses["ctle_small"], step, frequency, ctle_ratio)))
        result["la_small"].append(list(reshape_pulse(pulses["la_small"], step, frequency, la_ratio)))
        magnitude = numpy.abs(ctle)
        result["boost_db"].append(float(20.0 * numpy.log10(numpy.interp(8e9, frequency, magnitude)
                                                           / magnitude[0])))
    return result


def noise_deck(header, netlist, load_f):
    # Each noise analysis adds a spectrum plot and a total plot, so the totals are noise2, noise4 ...
    lines = ["* Front-end input noise with the dcoc sink in place", front_end(header, netlist, load_f),
             ".control", osdi_line(), "set num_threads=1"]
    for index, current in enumerate(NOISE_CURRENTS_UA):
        lines += [
            f"* Sink {current:g} uA",
            f"alterparam ibase={current:g}u", "reset", "op",
            f"let sink_{index} = i(Vsinkmeter)*1e6",
            f'echo "noise_sink_{index}_ua = $&sink_{index}"',
            f"ac lin 1 {MIDBAND_HZ:.4e} {MIDBAND_HZ:.4e}",
            "let zs2d = abs(v(s2d_p)-v(s2d_n))",
            "let zchain = abs(v(la_p)-v(la_n))",
            f"set zs2d_{index} = $&zs2d",
            f"set zchain_{index} = $&zchain",
            "noise v(s2d_p,s2d_n) Itest dec 40 1meg 16g",
            f"setplot noise{4 * index + 2}",
            f"let front_{index} = onoise_total/$zs2d_{index}*1e6",
            f'echo "noise_front_{index}_ua = $&front_{index}"',
            "noise v(la_p,la_n) Itest dec 40 1meg 16g",
            f"setplot noise{4 * index + 4}",
            f"let chain_{index} = onoise_total/$zchain_{index}*1e6",
            f'echo "noise_chain_{index}_ua = $&chain_{index}"',
        ]
    lines += [
        "* lpf noise at the comparator",
        "noise v(lpf) Itest dec 20 1k 10g",
        f"setplot noise{4 * len(NOISE_CURRENTS_UA) + 2}",
        "let lpf_noise_mv = onoise_total*1e3",
        'echo "lpf_noise_mv = $&lpf_noise_mv"',
        "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_blocks_deck(header, netlist, load_f, sink_ua, vdd, spectrum_stem):
    """Chain gain, front-end noise and the LA output noise by device at each CTLE code,
    at one sink current. Each code's per-device list lies between two echoed markers, and
    its LA output spectrum is written to spectrum_stem_CODE.dat."""
    lines = ["* Noise at the slicer by block", front_end(header, netlist, load_f),
             ".control", osdi_line(), "set num_threads=1",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
             f"alterparam ibase={sink_ua:.6g}u", "reset", "op",
             "let sink_ua = i(Vsinkmeter)*1e6",
             'echo "noise_blocks_sink_ua = $&sink_ua"']
    for code in range(CTLE_CODES):
        lines += [
            f"* Code {code >> 1}{code & 1}",
            f"alter Vz1 dc = {vdd if code & 2 else 0:g}",
            f"alter Vz0 dc = {vdd if code & 1 else 0:g}",
            f"ac lin 1 {MIDBAND_HZ:.4e} {MIDBAND_HZ:.4e}",
            "let zchain = abs(v(la_p)-v(la_n))",
            "let zs2d = abs(v(s2d_p)-v(s2d_n))",
            f'echo "code{code}_chain_mid_ohm = $&zchain"',
            f'echo "code{code}_s2d_mid_ohm = $&zs2d"',
            f"noise v(s2d_p,s2d_n) Itest dec 40 1meg {FRONT_NOISE_STOP_HZ:.4e}",
            f"setplot noise{4 * code + 2}",
            f'echo "code{code}_s2d_noise_v = $&onoise_total"',
            # The trailing 1 asks ngspice for the totals of every device
            f"noise v(la_p,la_n) Itest dec 40 1meg {NOISE_STOP_HZ:.4e} 1",
            f"setplot noise{4 * code + 3}",
            f"wrdata {spectrum_stem}_{code}.dat onoise_spectrum",
            f"setplot noise{4 * code + 4}",
            f'echo "noise_devices_begin = {code}"',
            "print all",
            f'echo "noise_devices_end = {code}"',
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def device_section(output, code):
    """Lines that one code's print all gave between its markers."""
    begin = f"noise_devices_begin = {code}"
    end = f"noise_devices_end = {code}"
    lines = [line.strip() for line in output.splitlines()]
    if lines.count(begin) != 1 or lines.count(end) != 1:
        raise BlockRunError(f"the noise by block run holds no single device list for code {code}")
    first, last = lines.index(begin), lines.index(end)
    if last < first:
        raise BlockRunError(f"the device list of code {code} ends before it begins")
    return lines[first + 1:last]


def device_noise(lines):
    """Printed output noise total and each device's own total, both in V rms.

    Generators are told from devices by their suffix on a listed device name, and only
    the devices are kept. A noise line that does not read, a repeated device or a
    missing total raises.
    """
    total = None
    printed = {}
    for line in lines:
        line = line.strip()
        if not line.startswith("onoise_total"):
            continue
        found = TOTAL_NOISE.match(line)
        name = None
        if not found:
            found = DEVICE_NOISE.match(line)
            if not found:
                raise BlockRunError(f"a noise line does not read: {line}")
            name = found.group(1).lower()
        try:
            value = float(found.groups()[-1])
        except ValueError:
            raise BlockRunError(f"a noise line holds no number: {line}") from None
        if not math.isfinite(value) or value < 0.0:
            raise BlockRunError(f"a noise line holds no rms value: {line}")
        if name is None:
            if total is not None:
                raise BlockRunError("the device list prints onoise_total twice")
            total = value
        else:
            printed.setdefault(name, []).append(value)
    if total is None:
        raise BlockRunError("the device list prints no onoise_total")

    # Keep the devices and drop their generators
    devices = {}
    for name, values in printed.items():
        stem, _, suffix = name.rpartition("_")
        if stem in printed and suffix in NOISE_GENERATORS:
            continue
        if len(values) != 1:
            raise BlockRunError(f"the device list prints device {name} {len(values)} times")
        devices[name] = values[0]
    if not devices:
        raise BlockRunError("the device list prints no device")
    return total, devices


def instance_group(device):
    """Block group of a printed device name such as n.xtia.nup or r.xctle.rload_p."""
    path = device.split(".")
    if len(path) > 1 and len(path[0]) == 1:
        path = path[1:]
    top = path[0] if len(path) > 1 else ""
    if top.startswith("x") and top[1:] in NOISE_GROUPS:
        return top[1:]
    return "bench"


def block_noise(total, devices):
    """Noise at the output summed in power by block, each in V rms.

    Raises when the blocks do not give the printed total within NOISE_SUM_TOLERANCE.
    """
    power = {group: 0.0 for group in NOISE_GROUPS + ("bench",)}
    for device, value in devices.items():
        power[instance_group(device)] += value ** 2
    summed = math.sqrt(sum(power.values()))
    if total <= 0.0 or abs(summed - total) > NOISE_SUM_TOLERANCE * total:
        raise BlockRunError(f"the devices sum to {summed:.4g} V rms against the printed total {total:.4g} V rms")
    return {group: math.sqrt(value) for group, value in power.items()}


def aperture_weight(frequency, aperture_s):
    """Power transfer of the slicer's aperture, a window of its integration time."""
    return numpy.sinc(numpy.asarray(frequency, dtype=float) * aperture_s) ** 2


def chain_stop_hz(frequency, magnitude, midband):
    """First frequency above the response's peak where it falls CHAIN_STOP_RATIO below midband."""
    frequency = numpy.asarray(frequency, dtype=float)
    magnitude = numpy.asarray(magnitude, dtype=float)
    if frequency.ndim != 1 or frequency.shape != magnitude.shape or frequency.size < 2:
        raise BlockRunError("the chain transfer needs matching frequency and magnitude lists")
    if not (numpy.all(numpy.isfinite(frequency)) and numpy.all(numpy.isfinite(magnitude))) or not midband > 0.0:
        raise BlockRunError("the chain transfer holds a value that is not finite or no midband gain")
    if numpy.any(numpy.diff(frequency) <= 0.0):
        raise BlockRunError("the chain transfer's frequencies do not rise")
    level = CHAIN_STOP_RATIO * midband
    peak = int(numpy.argmax(magnitude))
    below = numpy.nonzero(magnitude[peak:] <= level)[0]
    if below.size == 0:
        raise BlockRunError(f"the chain stays above {level:.4g} up to {frequency[-1]:.4g} Hz")
    index = peak + int(below[0])
    if index == 0:
        raise BlockRunError("the chain is below its stop level at its first frequency")
    # Interpolate the crossing on a log scale of the magnitude
    high, low = magnitude[index - 1], magnitude[index]
    fraction = math.log(high / level) / math.log(high / low) if low > 0.0 else 1.0
    return float(frequency[index - 1] + fraction * (frequency[index] - frequency[index - 1]))


def _integral(frequency, power, stop_hz):
    """Trapezoidal integral of a power density from the first frequency up to stop_hz."""
    keep = frequency < stop_hz
    grid = numpy.append(frequency[keep], stop_hz)
    values = numpy.append(power[keep], numpy.interp(stop_hz, frequency, power))
    return float(numpy.trapezoid(values, grid))


def shot_bandwidth_hz(frequency, transfer, midband, aperture_s, stop_hz, apd_pole_hz=APD_POLE):
    """Noise bandwidth of white current at the pad, through the APD pole, the chain and the aperture.

    transfer is the chain's complex transimpedance from the pad at each frequency. The
    integral runs from zero, where the first frequency's value is held, to stop_hz, over the
    midband gain squared.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    magnitude = numpy.abs(numpy.asarray(transfer, dtype=complex))
    if frequency.ndim != 1 or frequency.shape != magnitude.shape or frequency.size < 2:
        raise BlockRunError("the chain transfer needs matching frequency and transfer lists")
    if not (numpy.all(numpy.isfinite(frequency)) and numpy.all(numpy.isfinite(magnitude))):
        raise BlockRunError("the chain transfer holds a value that is not finite")
    if not midband > 0.0 or not aperture_s >= 0.0 or not stop_hz > frequency[0] or not apd_pole_hz > 0.0:
        raise BlockRunError("the shot bandwidth needs a midband gain, an aperture, a stop and an APD pole")
    if stop_hz > frequency[-1]:
        raise BlockRunError(f"the chain transfer ends at {frequency[-1]:.4g} Hz, below the stop at {stop_hz:.4g} Hz")
    grid = numpy.concatenate(([0.0], frequency))
    gain = numpy.concatenate(([magnitude[0]], magnitude)) / midband
    power = gain ** 2 / (1.0 + (grid / apd_pole_hz) ** 2) * aperture_weight(grid, aperture_s)
    return _integral(grid, power, stop_hz)


def weighted_noise_v(frequency, density, aperture_s, stop_hz):
    """Output noise in V rms of a density in V per root hertz, weighted by the aperture up to stop_hz."""
    frequency = numpy.asarray(frequency, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise BlockRunError("the noise spectrum needs matching frequency and density lists")
    if not (numpy.all(numpy.isfinite(frequency)) and numpy.all(numpy.isfinite(density))) or numpy.any(density < 0.0):
        raise BlockRunError("the noise spectrum holds a value that is not a finite density")
    if numpy.any(numpy.diff(frequency) <= 0.0):
        raise BlockRunError("the noise spectrum's frequencies do not rise")
    if not frequency[0] < stop_hz <= frequency[-1]:
        raise BlockRunError(f"the noise spectrum from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz "
                            f"does not hold the stop at {stop_hz:.4g} Hz")
    return math.sqrt(_integral(frequency, density ** 2 * aperture_weight(frequency, aperture_s), stop_hz))


def code_noise(chain_mid_ohm, total_v, blocks_v, front_input_noise_a, weighted_v=None, shot_hz=None,
               stop_hz=None, aperture_s=None):
    """One CTLE code's entry of noise_by_code.

    The noise at the slicer is the aperture-weighted total when it is given, and each block's
    share of it is its share of the plain total. The boost share is the part of the total power
    that the front-end blocks add above their own input noise carried at the chain's midband gain.
    """
    if not chain_mid_ohm > 0.0 or not total_v > 0.0 or not front_input_noise_a > 0.0:
        raise BlockRunError("the noise by block run gave no chain gain, total or front-end noise")
    slicer_v = total_v if weighted_v is None else weighted_v
    if not slicer_v > 0.0:
        raise BlockRunError("the weighted noise at the slicer is not positive")
    scale = slicer_v / total_v
    front_power = sum(blocks_v[group] ** 2 for group in FRONT_GROUPS)
    boost = (front_power - (front_input_noise_a * chain_mid_ohm) ** 2) / total_v ** 2
    entry = {"chain_mid_ohm": chain_mid_ohm, "slicer_noise_v": slicer_v,
             "input_noise_a": slicer_v / chain_mid_ohm,
             "blocks_v": {group: value * scale for group, value in blocks_v.items()},
             "front_input_noise_a": front_input_noise_a, "boost_share": boost,
             "plain_noise_v": total_v}
    if shot_hz is not None:
        entry.update({"shot_bandwidth_hz": shot_hz, "stop_hz": stop_hz, "aperture_s": aperture_s})
    return entry


def noise_by_code(output, spectra=None, transfers=None, aperture_s=None):
    """noise_by_code entries for codes 0 to 3 from the noise by block run's output.

    With the LA output spectra of the run and the chain transfers from the pad at each code
    (frequency, la_re, la_im), each entry holds the aperture-weighted noise at the slicer up
    to where the chain is 20 dB down, and the shot noise bandwidth to the same stop.
    """
    names = []
    for code in range(CTLE_CODES):
        names += [f"code{code}_chain_mid_ohm", f"code{code}_s2d_mid_ohm", f"code{code}_s2d_noise_v"]
    figures = read_figures(output, names, "noise_blocks")
    entries = []
    for code in range(CTLE_CODES):
        total, devices = device_noise(device_section(output, code))
        s2d_ohm = figures[f"code{code}_s2d_mid_ohm"]
        if not s2d_ohm > 0.0:
            raise BlockRunError(f"the noise by block run gave no S2D gain at code {code}")
        weighted = shot = stop = None
        if spectra is not None:
            frequency, density = spectra[code]["frequency"], spectra[code]["onoise_spectrum"]
            plain = weighted_noise_v(frequency, density, 0.0, frequency[-1])
            if abs(plain - total) > SPECTRUM_TOLERANCE * total:
                raise BlockRunError(f"the LA output spectrum of code {code} integrates to {plain:.4g} V rms "
                                    f"against the printed total {total:.4g} V rms")
            table = transfers[code]
            transfer = table["la_re"] + 1j * table["la_im"]
            midband = float(numpy.interp(MIDBAND_HZ, table["frequency"], numpy.abs(transfer)))
            stop = chain_stop_hz(table["frequency"], numpy.abs(transfer), midband)
            shot = shot_bandwidth_hz(table["frequency"], transfer, midband, aperture_s, stop)
            weighted = weighted_noise_v(frequency, density, aperture_s, stop)
        entries.append(code_noise(figures[f"code{code}_chain_mid_ohm"], total, block_noise(total, devices),
                                  figures[f"code{code}_s2d_noise_v"] / s2d_ohm, weighted, shot, stop, aperture_s))
    return entries


def crossover_lines(name):
    """Control lines that print the closed loop's -3 dB point under name, from its own ac analysis."""
    return "\n".join([
        "ac dec 40 1k 1g",
        "let closed_db = db(mag(i(Vsinkmeter)))",
        f"meas ac {name}_dc find closed_db at=1k",
        f"let target = {name}_dc - 3",
        f"meas ac {name}_at when closed_db=target fall=1",
        f"let {name} = {name}_at",
        f'echo "{name} = $&{name}"'])


def dcoc_deck(header, netlist, table):
    start, stop, step = TRANSFER_CURRENTS_UA
    return f"""\
* Offset loop transfer, crossover and SAR string
.include {header}
.include {netlist}
.param frontend={LOOP_GAIN_OHM} ibase=100u

* Go straight to gmin stepping in small steps, as the front end does
.option noopiter gminfactor=1.5

* Supply, bias and string
Vdd vdd 0 {{vdd}}
Iref vdd iref 20u
Xbias iref nbias pbias vdd 0 bias
Xsar 0 0 0 0 0 0 0 0 0 sarout pbias vdd 0 sar_dac
Csarout sarout 0 1f

* Hold the TIA input at its trip point
Vtia tia 0 DC 0.35

* Close the loop on the sink current
Iphoto photo 0 DC {{-ibase}}
Rphoto photo 0 1 noisy=0
Bsense_p sense_p 0 V = 0.5 + 0.5*(frontend*(v(photo) - i(Vsinkmeter)))
Bsense_n sense_n 0 V = 0.5 - 0.5*(frontend*(v(photo) - i(Vsinkmeter)))
Xdcoc sense_p sense_n 0 0 0 0 0 0 0 sinkd lpf nbias vdd 0 dcoc
Vsinkmeter tia sinkd 0
Ccomparator lpf 0 1f

.control
{osdi_line()}
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* Read the string
op
let lsb = (v(xsar.tap128) - v(xsar.tap0))/128
let sar_lsb_v = lsb
echo "sar_lsb_v = $&sar_lsb_v"

* Sweep the photocurrent over the sink range
dc Iphoto {start:g}u {stop:g}u {step:g}u
let sink_ua = i(Vsinkmeter)*1e6
let lpf_v = v(lpf)
wrdata {table} sink_ua lpf_v

* Find the crossover at 100 uA, and at 300 uA, near the photocurrent at the sensitivity, where the loop runs fastest
alter Iphoto ac = 1
{crossover_lines("crossover_hz")}
alter Iphoto dc = -300u
{crossover_lines("crossover_300ua_hz")}
quit
.endc
.end
"""


def slicer_hold_text(netlist_text):
    """Copy of the slicer with its latch nodes dn and dp brought out as ports, for the noise run."""
    found = re.search(r"^\s*\.subckt\s+slicer\s.*?^\s*\.ends\b[^\n]*", netlist_text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not found:
        raise BlockRunError("the netlist holds no slicer subcircuit")
    lines = found.group(0).splitlines()
    ports = lines[0].split()
    if [name.lower() for name in ports[:2]] != [".subckt", "slicer"]:
        raise BlockRunError(f"the slicer's first line is not its .subckt line: {lines[0]}")
    text = "\n".join(lines[1:-1])
    if not (re.search(r"\bdn\b", text) and re.search(r"\bdp\b", text)):
        raise BlockRunError("the slicer has no latch nodes dn and dp")
    return "\n".join([" ".join([".subckt", "slicer_hold"] + ports[2:] + ["dn", "dp"]), text,
                      ".ends slicer_hold"]) + "\n"


def slicer_noise_deck(header, netlist, hold, vdd):
    """Slicer input noise in its integration phase and the length of that phase.

    The clock is held in evaluate with dn and dp held at the supply, where the pair carries
    its integration current, and the differential current into dn and dp is the output.
    A free slicer with balanced inputs gives the time from the clock edge until dn and dp
    have fallen by SLICER_INTEGRATION_DROP_V.
    """
    low, high = SLICER_NOISE_BAND_HZ
    return f"""\
* Slicer decision noise
.include {header}
.include {netlist}
.include {hold}

* Supply and the LA's output common mode
Vdd vdd 0 {{vdd}}
Vcommon common 0 {{vdd*5/7}}
Vinp inp common DC 0 AC 1
Vinn inn common 0

* Evaluate with the latch nodes held at the supply
Vclock clock 0 {{vdd}}
Vhold hold 0 {{vdd}}
Vhold_n hold hold_n 0
Vhold_p hold hold_p 0
Xhold inp inn clock 0 0 0 0 0 0 held_p held_n vdd 0 hold_n hold_p slicer_hold
Hcurrent_n current_mid 0 Vhold_n 1k
Hcurrent_p current current_mid Vhold_p -1k

* Free slicer on one clock edge, balanced
Vedge edge 0 PULSE(0 {{vdd}} 20p 10p 10p 100p 400p)
Xfree common common edge 0 0 0 0 0 0 free_p free_n vdd 0 slicer

.control
{osdi_line()}
set num_threads=1
op
noise v(current) Vinp dec 20 {low:.4e} {high:.4e}
setplot noise1
let density = mean(inoise_spectrum)
echo "slicer_density_v = $&density"
tran 0.5p 150p
let common_v = (v(xfree.dn) + v(xfree.dp))/2
meas tran edge_time when v(edge)={vdd / 2:.6f} rise=1
meas tran end_time when common_v={vdd - SLICER_INTEGRATION_DROP_V:.6f} fall=1
let integration_s = end_time - edge_time
echo "slicer_integration_s = $&integration_s"
quit
.endc
.end
"""


def slicer_noise(density_v, integration_s):
    """Decision noise in volts rms from a white input density and the integration time.

    A window of length T passes white noise with a bandwidth of 1/(2T).
    """
    if not density_v > 0.0 or not math.isfinite(density_v):
        raise BlockRunError(f"the slicer noise density {density_v} is not a positive number")
    if not integration_s > 0.0 or not math.isfinite(integration_s):
        raise BlockRunError(f"the slicer integration time {integration_s} is not a positive number")
    return density_v * math.sqrt(1.0 / (2.0 * integration_s))


# Runs

def read_figures(output, names, deck):
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    missing = [name for name in names if name not in figures]
    if missing:
        raise BlockRunError(f"{deck} printed no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(figures[name])]
    if bad:
        raise BlockRunError(f"{deck} printed a value that is not finite for {', '.join(bad)}")
    return figures


def run_deck(name, text, folder):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    print(f"blocks: running {name}", flush=True)
    started = time.time()
    try:
        output = spice.run(deck, folder, folder / f"{name}.log")
    except spice.SimulationError as error:
        raise BlockRunError(f"{name}: {error}") from error
    print(f"blocks: {name} took {time.time() - started:.0f} s", flush=True)
    return output


def read_table(path, names):
    try:
        return spice.read_wrdata(path, names)
    except spice.SimulationError as error:
        raise BlockRunError(str(error)) from error


def pulse_from_waves(waves, name, swing, stop=PULSE_STOP):
    time = waves["time"]
    spice.check_end_time(waves, stop)
    before = time <= PULSE_START
    if numpy.count_nonzero(before) < 2:
        raise BlockRunError("the pulse run holds no baseline before the pulse")
    baseline = waves[name][before].mean()
    keep = time >= PULSE_START
    return pulse.PulseResponse(time[keep] - PULSE_START, (waves[name][keep] - baseline) / swing)


def offset_nominal():
    """Nominal trim tables of the offset method, or None while rxlane/offset.py offers none."""
    try:
        module = importlib.import_module("rxlane.offset")
    except ImportError:
        return None
    function = getattr(module, "nominal", None)
    return function if callable(function) else None


def operating_noise(sinks_ua, noise_ua, power_dbm=-20.0):
    """Input noise and sink current that agree with each other at M_opt.

    The sink's own noise grows with its current, and the current is M_opt times the
    unmultiplied photocurrent, so the two are found together.
    """
    sinks_ua = numpy.asarray(sinks_ua, dtype=float)
    noise_ua = numpy.asarray(noise_ua, dtype=float)
    if sinks_ua.size < 2 or sinks_ua.shape != noise_ua.shape or numpy.any(numpy.diff(sinks_ua) <= 0.0):
        raise BlockRunError("the noise runs need at least two rising sink currents")
    if numpy.any(noise_ua <= 0.0):
        raise BlockRunError("a noise run gave no noise")
    power = apd.dbm_to_watts(power_dbm)
    noise = float(noise_ua[0]) * 1e-6
    for _ in range(50):
        sink = 1e6 * apd.optimum_gain(power, noise) * apd.RESPONSIVITY * power
        updated = float(numpy.interp(sink, sinks_ua, noise_ua)) * 1e-6
        if abs(updated - noise) < 1e-6 * noise:
            break
        noise = updated
    else:
        raise BlockRunError("the input noise and the sink current at M_opt do not settle")
    return updated, sink


def block_netlist(netlist_text):
    """The subcircuits that the block decks instantiate, in one fixed order, so that the decks of
    every bench at a corner read the same text whatever other cells its netlist holds."""
    bodies, outside = spice.subckt_bodies(netlist_text)
    if any(line.strip() and not line.lstrip().startswith("*") for line in outside.splitlines()):
        raise BlockRunError("the netlist holds lines outside its subcircuits")

    # Follow the instances from the blocks
    kept = []
    pending = list(NETLIST_ORDER)
    while pending:
        name = pending.pop(0)
        if name in kept or name not in bodies:
            continue
        kept.append(name)
        for line in re.sub(r"\n\s*\+", " ", bodies[name]).splitlines():
            fields = line.split()
            if fields and fields[0][0] in "xX":
                pending.append([field for field in fields[1:] if "=" not in field][-1].lower())
    ordered = [name for name in NETLIST_ORDER if name in kept] + sorted(set(kept) - set(NETLIST_ORDER))
    return "* Block cells\n" + "".join(f"* {name}\n{bodies[name]}\n\n" for name in ordered)


def run(header, netlist_text, folder, corner, vdd):
    """Corner parameters from every block deck at the corner, simulated in this run folder."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist_text = block_netlist(netlist_text)
    path = folder / f"corner_parameters_{corner}.json"
    simulate(header, netlist_text, folder, corner, vdd)
    return json.loads(path.read_text()), path


def simulate(header, netlist_text, folder, corner, vdd):
    """Run every block deck at the corner and return the corner parameters."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(header).resolve()
    missing = [block for block in BLOCKS if block not in spice.subckt_names(netlist_text)]
    if missing:
        raise BlockRunError(f"the netlist lacks {', '.join(missing)}")
    netlist = folder / "blocks_netlist.sp"
    netlist.write_text(netlist_text)
    notes = []

    # Find the LA's load
    load = read_figures(run_deck("load", load_deck(header, netlist), folder), ["load_f"], "load")
    load_f = load["load_f"]
    if not 0.0 < load_f < 100e-15:
        raise BlockRunError(f"the LA load of {load_f * 1e15:.3g} fF is not a capacitance")

    # Run the decks two at a time
    decks = {
        "pulse_large": pulse_deck(header, netlist, load_f, LANE_SWING_A, folder / "pulse_large", True),
        "pulse_small": pulse_deck(header, netlist, load_f, SMALL_SWING_A, folder / "pulse_small", False),
        "noise": noise_deck(header, netlist, load_f),
        "la": la_deck(header, netlist, folder / "la_transfer.dat"),
        "dcoc": dcoc_deck(header, netlist, folder / "dcoc_transfer.dat"),
        "ctle_codes": ctle_codes_deck(header, netlist, load_f, folder / "ctle_code", vdd),
    }
    hold = folder / "slicer_hold.sp"
    hold.write_text(slicer_hold_text(netlist_text))
    decks["slicer_noise"] = slicer_noise_deck(header, netlist, hold, vdd)
    has_front_trim = "fetrim" in spice.subckt_names(netlist_text)
    if has_front_trim:
        decks["fetrim"] = fetrim_deck(header, netlist, load_f)
    with concurrent.futures.ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        futures = {name: pool.submit(run_deck, name, text, folder) for name, text in decks.items()}
        outputs = {name: future.result() for name, future in futures.items()}

    # Read the pulses and the LA
    large = read_figures(outputs["pulse_large"], ["sink_op_ua", "pad_v", "la_dc_mv", "lpf_op_v",
                                                  "chain_mid_ohm", "ctle_mid_ohm", "s2d_mid_ohm",
                                                  "chain_low_ohm", "gain_low_hz", "gain_mid_hz"],
                         "pulse_large")
    for name, wanted in (("gain_low_hz", LOOP_HZ), ("gain_mid_hz", MIDBAND_HZ)):
        if abs(large[name] - wanted) > 1e-6 * wanted:
            raise BlockRunError(f"pulse_large read its gain at {large[name]:g} Hz, not {wanted:g} Hz")
    read_figures(outputs["pulse_small"], ["sink_op_ua"], "pulse_small")
    large_waves = read_table(folder / "pulse_large.dat", ["ctle_v", "la_v"])
    small_waves = read_table(folder / "pulse_small.dat", ["ctle_v", "la_v"])
    la_table = read_table(folder / "la_transfer.dat", ["la_in_v", "la_out_v"])
    order = numpy.argsort(la_table["la_in_v"])
    large_ctle = pulse_from_waves(large_waves, "ctle_v", LANE_SWING_A)
    small_ctle = pulse_from_waves(small_waves, "ctle_v", SMALL_SWING_A)
    small_la = pulse_from_waves(small_waves, "la_v", SMALL_SWING_A)

    # Take the pulses at every CTLE code through the AC ratios to the run code
    code_tables = []
    for code in range(CTLE_CODES):
        table = read_table(folder / f"ctle_code_{code}.dat", ["frequency", "ctle_re", "ctle_im", "la_re", "la_im"])
        code_tables.append(table)
    code_pulses = ctle_code_pulses(code_tables, {"ctle_large": large_ctle.values, "ctle_small": small_ctle.values,
                                                 "la_small": small_la.values}, large_ctle.step)

    # Read the noise at each sink current
    names = []
    for index in range(len(NOISE_CURRENTS_UA)):
        names += [f"noise_sink_{index}_ua", f"noise_front_{index}_ua", f"noise_chain_{index}_ua"]
    noise = read_figures(outputs["noise"], names + ["lpf_noise_mv"], "noise")

    # Read the dcoc transfer, loop and string
    dcoc = read_figures(outputs["dcoc"], ["sar_lsb_v", "crossover_hz", "crossover_300ua_hz"], "dcoc")
    transfer = read_table(folder / "dcoc_transfer.dat", ["sink_ua", "lpf_v"])
    sink = transfer["sink_ua"]
    rising = numpy.argsort(sink)
    sink, lpf_v = sink[rising], transfer["lpf_v"][rising]
    keep = numpy.concatenate(([True], numpy.diff(sink) > 1e-3))
    sink, lpf_v = sink[keep], lpf_v[keep]
    if sink.size < 20 or sink[-1] < 300.0:
        raise BlockRunError(f"the dcoc transfer is short: {sink.size} points up to {sink[-1]:.0f} uA")

    # Take the nominal trims and the lpf drift rate from the offset method
    nominal = offset_nominal()
    if nominal is None:
        raise BlockRunError("rxlane/offset.py offers no nominal tables, so the slicer and dcoc trims "
                            "and the lpf drift rate cannot be measured")
    print("blocks: running the offset method's nominal tables", flush=True)
    try:
        trims = nominal(header, netlist_text, vdd, folder / "offset_nominal",
                        progress=lambda text: print(f"blocks: {text}", flush=True))
    except Exception as error:
        raise BlockRunError(f"the offset method's nominal tables failed: {error}") from error
    if trims["dcoc"].get("drift_lsb_per_us_per_mv") is None:
        raise BlockRunError("the offset method's nominal tables hold no lpf drift rate")

    # Take the front-end trim table
    if has_front_trim:
        names = ["fe_s2d_dc_ohm", "fe_la_dc_ohm", "fe_s2d_zero_v", "fe_la_zero_v", "fe_null_v",
                 "fe_excess_ua"] + [f"fe_s2d_{code + 64}_v" for code in FRONT_TABLE_CODES]
        front = front_table(read_figures(outputs["fetrim"], names, "fetrim"))
    else:
        front = list(FRONT_PLACEHOLDER_STEP_UA * numpy.arange(-64, 64))
        notes.append("front: the netlist holds no fetrim, so front.sink_offset_ua is a linear "
                     f"placeholder of {FRONT_PLACEHOLDER_STEP_UA:g} uA a code and no offset")
    if len(front) != FRONT_TRIM_CODES:
        raise BlockRunError(f"the front-end trim table holds {len(front)} codes, not {FRONT_TRIM_CODES}")

    # Read the slicer noise
    slicer = read_figures(outputs["slicer_noise"], ["slicer_density_v", "slicer_integration_s"],
                          "slicer_noise")
    slicer_noise_v = slicer_noise(slicer["slicer_density_v"], slicer["slicer_integration_s"])

    # Solve the input noise at the -20 dBm operating current
    sinks = numpy.array([noise[f"noise_sink_{index}_ua"] for index in range(len(NOISE_CURRENTS_UA))])
    front_noise = numpy.array([noise[f"noise_front_{index}_ua"] for index in range(len(NOISE_CURRENTS_UA))])
    chain_noise = numpy.array([noise[f"noise_chain_{index}_ua"] for index in range(len(NOISE_CURRENTS_UA))])
    input_noise, operating_ua = operating_noise(sinks, front_noise)
    chain_input_noise = float(numpy.interp(operating_ua, sinks, chain_noise)) * 1e-6

    # Split the slicer's noise by block at the operating current
    spectrum_stem = folder / "noise_spectrum"
    blocks_output = run_deck("noise_blocks", noise_blocks_deck(header, netlist, load_f, operating_ua, vdd,
                                                               spectrum_stem), folder)
    spectra = [read_table(Path(f"{spectrum_stem}_{code}.dat"), ["frequency", "onoise_spectrum"])
               for code in range(CTLE_CODES)]
    by_code = noise_by_code(blocks_output, spectra, code_tables, slicer["slicer_integration_s"])

    # Run the SAR comparator alone at the lpf of the operating current
    level_v = float(numpy.interp(operating_ua, sink, lpf_v))
    print(f"blocks: running the SAR comparator at lpf {level_v * 1e3:.1f} mV", flush=True)
    try:
        threshold = comparator.nominal(folder / "comparator", header, netlist, vdd, level_v,
                                       progress=lambda text: print(f"blocks: {text}", flush=True))
    except (comparator.ComparatorError, spice.SimulationError) as error:
        raise BlockRunError(f"the SAR comparator run failed: {error}") from error

    lsb = dcoc["sar_lsb_v"]
    # The loop's crossover scales with the chain's low-frequency gain in front of the dcoc
    loop_crossover = dcoc["crossover_hz"] * large["chain_low_ohm"] / LOOP_GAIN_OHM
    high_pass_hz = dcoc["crossover_300ua_hz"] * large["chain_low_ohm"] / LOOP_GAIN_OHM
    lpf_noise_v = noise["lpf_noise_mv"] * 1e-3
    parameters = {
        "corner": corner,
        "sar": {"lsb_v": lsb, "offset_v": threshold["offset_v"],
                "noise_v": math.sqrt(lpf_noise_v ** 2 + threshold["noise_v"] ** 2)},
        "dcoc_transfer": {"sink_ua": list(sink), "lpf_v": list(lpf_v)},
        "front": {"sink_offset_ua": front},
        "dcoc": {"offset_mv": float(trims["dcoc"]["offset_mv"]),
                 "trim_mv": [float(value) for value in trims["dcoc"]["trim_mv"]],
                 "drift_lsb_per_us_per_mv": float(trims["dcoc"]["drift_lsb_per_us_per_mv"])},
        "slicer": {"offset_mv": [float(value) for value in trims["slicer"]["offset_mv"]],
                   "trim_mv": [float(value) for value in trims["slicer"]["trim_mv"]],
                   "noise_mv": slicer_noise_v * 1e3},
        "loop": {"tau_s": 1.0 / (2.0 * math.pi * loop_crossover)},
        "supply": {"tau_s": SUPPLY_TAU_S},
        "input_noise_a": input_noise,
        "model": {
            "operating_sink_ua": operating_ua,
            "chain_input_noise_a": chain_input_noise,
            "noise_sink_ua": list(sinks),
            "noise_front_ua": list(front_noise),
            "noise_chain_ua": list(chain_noise),
            "noise_by_code": by_code,
            "chain_mid_ohm": large["chain_mid_ohm"],
            "ctle_mid_ohm": large["ctle_mid_ohm"],
            "s2d_mid_ohm": large["s2d_mid_ohm"],
            "chain_low_ohm": large["chain_low_ohm"],
            "high_pass_hz": high_pass_hz,
            "tia_input_v": large["pad_v"],
            "la_load_f": load_f,
            "la_dc_mv": large["la_dc_mv"],
            "lpf_noise_v": lpf_noise_v,
            "slicer_density_v": slicer["slicer_density_v"],
            "slicer_integration_s": slicer["slicer_integration_s"],
            "comparator_level_v": level_v,
            "comparator_bracket_v": threshold["bracket_v"],
            "comparator_preamp_gain": threshold["preamp_gain"],
            "comparator_noise_v": threshold["noise_v"],
            "pulse_step_s": large_ctle.step,
            "large_swing_a": LANE_SWING_A,
            "small_swing_a": SMALL_SWING_A,
            "ctle_pulse_large_v_per_a": list(large_ctle.values),
            "ctle_pulse_small_v_per_a": list(small_ctle.values),
            "la_pulse_small_v_per_a": list(small_la.values),
            "ctle_run_code": CTLE_RUN_CODE,
            "ctle_boost_8g_db": code_pulses["boost_db"],
            "ctle_pulse_large_v_per_a_by_code": code_pulses["ctle_large"],
            "ctle_pulse_small_v_per_a_by_code": code_pulses["ctle_small"],
            "la_pulse_small_v_per_a_by_code": code_pulses["la_small"],
            "la_in_v": list(la_table["la_in_v"][order]),
            "la_out_v": list(la_table["la_out_v"][order]),
            "notes": notes,
        },
    }
    print(f"blocks: slicer noise {slicer_noise_v * 1e3:.2f} mV rms from "
          f"{slicer['slicer_density_v'] * 1e9:.1f} nV/rtHz over {slicer['slicer_integration_s'] * 1e12:.1f} ps "
          f"of integration", flush=True)
    print(f"blocks: SAR comparator threshold {threshold['offset_v'] * 1e3:+.3f} mV "
          f"({threshold['offset_v'] / lsb:+.3f} LSB, bracket {threshold['bracket_v'] * 1e3:.2f} mV), "
          f"noise {threshold['noise_v'] * 1e3:.2f} mV rms", flush=True)
    for code, entry in enumerate(by_code):
        print(f"blocks: code {code >> 1}{code & 1} noise at the slicer {entry['slicer_noise_v'] * 1e3:.1f} mV rms, "
              f"{entry['input_noise_a'] * 1e6:.2f} uA at the input, boost share {entry['boost_share'] * 100:.0f} %, "
              f"shot noise bandwidth {entry['shot_bandwidth_hz'] * 1e-9:.1f} GHz to {entry['stop_hz'] * 1e-9:.1f} GHz",
              flush=True)
    path = folder / f"corner_parameters_{corner}.json"
    path.write_text(json.dumps(parameters, indent=1))
    print(f"blocks: wrote {path}", flush=True)
    for note in notes:
        print(f"blocks: {note}", flush=True)
    return parameters, path

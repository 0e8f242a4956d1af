"""Lane figures from the corner parameters"""

import json
import math
from pathlib import Path

import numpy

from model import apd, ber, chain, pulse
from model.prbs import prbs7
from model.trim import binary_trim

PATTERN_BITS = 127
SEARCH_POWER_DBM = -20.0
MARGIN_POWER_DBM = -17.0
LA_TAUS_S = numpy.arange(0.0, 30.5e-12, 0.5e-12)
LA_DELAYS_S = numpy.arange(0.0, 15.5e-12, 0.5e-12)

REQUIRED = {
    "corner": str,
    "sar": dict, "dcoc_transfer": dict, "front": dict, "dcoc": dict, "slicer": dict,
    "loop": dict, "supply": dict, "input_noise_a": float, "model": dict,
}
MODEL_KEYS = ["pulse_step_s", "chain_mid_ohm", "chain_input_noise_a", "ctle_pulse_large_v_per_a",
              "ctle_pulse_small_v_per_a", "la_pulse_small_v_per_a", "la_in_v", "la_out_v",
              "large_swing_a"]
CODE_KEYS = {"ctle_pulse_large_v_per_a": "ctle_pulse_large_v_per_a_by_code",
             "ctle_pulse_small_v_per_a": "ctle_pulse_small_v_per_a_by_code",
             "la_pulse_small_v_per_a": "la_pulse_small_v_per_a_by_code"}
CTLE_CODES = 4


def load(path):
    """Read a corner parameters file; a missing key or a garbled value fails."""
    try:
        parameters = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not JSON: {error}") from error
    check(parameters, str(path))
    return parameters


def check(parameters, source="corner parameters"):
    if not isinstance(parameters, dict):
        raise ValueError(f"{source} is not a table")
    for key, kind in REQUIRED.items():
        if key not in parameters:
            raise ValueError(f"{source} lacks {key}")
        value = parameters[key]
        if kind is float:
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0.0:
                raise ValueError(f"{source} holds an unusable {key}: {value!r}")
        elif not isinstance(value, kind):
            raise ValueError(f"{source} holds an unusable {key}: {value!r}")
    for key in MODEL_KEYS:
        if key not in parameters["model"]:
            raise ValueError(f"{source} lacks model.{key}")
    for table, size in (("dcoc", 64), ("slicer", 64)):
        if len(parameters[table].get("trim_mv", [])) != size:
            raise ValueError(f"{source} holds no {size}-code {table}.trim_mv")
    if len(parameters["slicer"].get("offset_mv", [])) != 2:
        raise ValueError(f"{source} holds no slicer.offset_mv for both slicers")


def _pulse(values, step):
    values = numpy.asarray(values, dtype=float)
    samples_per_ui = int(round(pulse.UI / step))
    if abs(samples_per_ui * step - pulse.UI) > 1e-3 * step:
        raise ValueError("the pulse step is not a whole fraction of a UI")
    return pulse.PulseResponse(step * numpy.arange(values.size), values,
                               samples_per_ui=samples_per_ui)


def ctle_pulse(parameters, name, ctle_code=None):
    """A pulse of the model at a CTLE code; None takes the code of the pulse runs."""
    model = parameters["model"]
    if ctle_code is None or ctle_code == model.get("ctle_run_code"):
        return model[name]
    if ctle_code not in range(CTLE_CODES):
        raise ValueError(f"CTLE code {ctle_code!r} is not 0 to 3")
    table = model.get(CODE_KEYS[name])
    if not isinstance(table, list) or len(table) != CTLE_CODES:
        raise ValueError(f"the corner parameters hold no model.{CODE_KEYS[name]} for the four CTLE codes")
    return table[ctle_code]


def trimmed_residual_mv(offset_mv, trim_mv):
    """Offset left after the binary trim on a nominal offset, and the code it stops at."""
    table = numpy.asarray(trim_mv, dtype=float)
    code = binary_trim(lambda trial: offset_mv + table[trial + 32] > 0.0, bits=6)
    return offset_mv + table[code + 32], code


def threshold_offset_mv(parameters):
    """Worst slicer residual plus the dcoc residual, both taken at their larger magnitude."""
    slicer = max(abs(trimmed_residual_mv(offset, parameters["slicer"]["trim_mv"])[0])
                 for offset in parameters["slicer"]["offset_mv"])
    dcoc = abs(trimmed_residual_mv(parameters["dcoc"]["offset_mv"], parameters["dcoc"]["trim_mv"])[0])
    return slicer + dcoc


def amplifier(parameters):
    """The LA from its DC transfer, with the pole and delay fitted to the small pulses."""
    model = parameters["model"]
    step = model["pulse_step_s"]
    ctle_small = _pulse(model["ctle_pulse_small_v_per_a"], step).values
    la_small = _pulse(model["la_pulse_small_v_per_a"], step).values
    gain, tau, delay = chain.fit_pole(step, ctle_small, la_small, LA_TAUS_S, LA_DELAYS_S)
    limiter = chain.LimitingAmplifier(model["la_in_v"], model["la_out_v"], tau, delay)
    return limiter, gain


def noiseless_eye(parameters, ctle_code=None, swing_a=None):
    """Eye at the slicer input for the lane drive, or another swing, without noise or offsets."""
    model = parameters["model"]
    limiter, _ = amplifier(parameters)
    large = _pulse(ctle_pulse(parameters, "ctle_pulse_large_v_per_a", ctle_code), model["pulse_step_s"]).scaled(
        model["large_swing_a"] if swing_a is None else swing_a)
    return chain.noiseless_eye(large, prbs7(PATTERN_BITS), limiter)


def slicer_samples(parameters, ctle_code, swing_a, bits, limiter=None):
    """Slicer input of every bit of a repeated pattern at the eye centre, and the LA's gain there.

    Returns the noiseless samples in volts, averaged over the slicer's aperture, and, for each
    bit, the LA's local DC slope at its input, by which input noise at the CTLE output reaches
    the slicer. Pass the LA from amplifier() to save its fit.
    """
    model = parameters["model"]
    bits = numpy.asarray(bits, dtype=int)
    if limiter is None:
        limiter, _ = amplifier(parameters)
    large = _pulse(ctle_pulse(parameters, "ctle_pulse_large_v_per_a", ctle_code),
                   model["pulse_step_s"]).scaled(swing_a)
    wave = pulse.pattern_wave(large.values, bits, large.samples_per_ui)
    shift = chain.balance(wave, limiter)
    output = chain.aperture(limiter.filter(limiter.static(wave - shift), large.step), large.step,
                            aperture(parameters))
    lowest_one, highest_zero = pulse.eye_opening(output, bits, large.samples_per_ui)
    centre = int(numpy.argmax(lowest_one - highest_zero))
    samples = pulse.samples_at(output, bits.size, centre, large.samples_per_ui)
    inputs = pulse.samples_at(wave - shift, bits.size, centre, large.samples_per_ui)
    slope = numpy.gradient(limiter.output_v, limiter.input_v)
    return samples, numpy.interp(inputs, limiter.input_v, slope)


def noise_for_ber(parameters):
    """Larger of the front-end and the whole-chain input noise."""
    return max(parameters["input_noise_a"], parameters["model"]["chain_input_noise_a"])


def link(parameters, code, breakdown=apd.BREAKDOWN_V, ctle_code=None):
    model = parameters["model"]
    gain = model["chain_mid_ohm"]
    input_pulse = _pulse(ctle_pulse(parameters, "la_pulse_small_v_per_a", ctle_code),
                         model["pulse_step_s"]).scaled(1.0 / gain)
    bandwidth = shot_bandwidth(parameters, model.get("ctle_run_code", 1) if ctle_code is None else ctle_code)
    return ber.Link(input_pulse, prbs7(PATTERN_BITS), apd.gain(code, breakdown),
                    noise_for_ber(parameters),
                    slicer_noise_a=parameters["slicer"]["noise_mv"] * 1e-3 / gain,
                    offset_a=threshold_offset_mv(parameters) * 1e-3 / gain,
                    shot_bandwidth_hz=bandwidth)


def optimum_code(parameters, power_dbm=SEARCH_POWER_DBM):
    """Real code of M_opt and the nearest whole code."""
    code = apd.optimum_code(apd.dbm_to_watts(power_dbm), parameters["input_noise_a"])
    return code, int(math.floor(code + 0.5))


def figures(parameters, searched_code, ctle_code=None):
    """Sensitivity, timing margin and eye of the lane at the searched bias code and CTLE code.

    Where the estimated BER stays above the target over the whole power range, the sensitivity is
    the top of that range (sensitivity_or_top), so a lane that cannot be received prints a figure
    that fails its row rather than stopping the bench.
    """
    lane = link(parameters, searched_code, ctle_code=ctle_code)
    margin_power = apd.dbm_to_watts(MARGIN_POWER_DBM)
    eye = noiseless_eye(parameters, ctle_code)
    positions, rates = lane.bathtub(margin_power)
    real_code, nearest = optimum_code(parameters)
    return {
        "sensitivity_dbm": sensitivity_or_top(lane),
        "timing_margin_ui": lane.timing_margin_ui(margin_power),
        "model_eye_height_mv": eye["height"] * 1e3,
        "model_eye_width_ui": eye["width"],
        "bathtub_ui": positions,
        "bathtub_ber": rates,
        "gain": apd.gain(searched_code),
        "optimum_gain": apd.optimum_gain(apd.dbm_to_watts(SEARCH_POWER_DBM),
                                         parameters["input_noise_a"]),
        "optimum_code": real_code,
        "optimum_code_nearest": nearest,
        "threshold_offset_mv": threshold_offset_mv(parameters),
        "ctle_code": parameters["model"].get("ctle_run_code") if ctle_code is None else ctle_code,
        "ber_noise_a": noise_for_ber(parameters),
        "bits": PATTERN_BITS,
    }


def ctle_choice_shortfall(errors, eyes):
    """Code of the fewest errors, code of the highest eye, and how far the first eye falls short.

    The shortfall is a fraction of the highest eye. Of equal counts the lowest code is taken,
    and of equal eyes the lowest code. Lists of four finite numbers are needed.
    """
    for name, values in (("errors", errors), ("eyes", eyes)):
        if not isinstance(values, (list, tuple)) or len(values) != CTLE_CODES:
            raise ValueError(f"{name} must list the four CTLE codes")
        if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
            raise ValueError(f"{name} holds a value that is not a finite number")
    fewest = min(range(CTLE_CODES), key=lambda code: (errors[code], code))
    highest = max(range(CTLE_CODES), key=lambda code: (eyes[code], -code))
    if eyes[highest] <= 0.0:
        raise ValueError("no CTLE code has an open eye")
    return fewest, highest, (eyes[highest] - eyes[fewest]) / eyes[highest]


def levels(power_dbm, code, breakdown=apd.BREAKDOWN_V):
    """Zero and one photocurrents at the pad for an average power and bias code."""
    power_one, power_zero = ber.optical_levels(apd.dbm_to_watts(power_dbm))
    current = apd.RESPONSIVITY * apd.gain(code, breakdown)
    return current * power_zero, current * power_one


def slicer_noise(parameters, ctle_code):
    """Input-referred noise at the slicer and the chain's midband gain at a CTLE code."""
    table = parameters["model"].get("noise_by_code")
    if not isinstance(table, list) or len(table) != CTLE_CODES:
        raise ValueError("the corner parameters hold no model.noise_by_code for the four CTLE codes")
    entry = table[ctle_code]
    noise, gain = entry.get("input_noise_a"), entry.get("chain_mid_ohm")
    for name, value in (("input_noise_a", noise), ("chain_mid_ohm", gain)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0.0:
            raise ValueError(f"model.noise_by_code[{ctle_code}] holds an unusable {name}: {value!r}")
    return noise, gain


def shot_bandwidth(parameters, ctle_code):
    """Noise bandwidth of white current at the pad through the chain at a CTLE code."""
    table = parameters["model"].get("noise_by_code")
    if not isinstance(table, list) or len(table) != CTLE_CODES:
        raise ValueError("the corner parameters hold no model.noise_by_code for the four CTLE codes")
    value = table[ctle_code].get("shot_bandwidth_hz")
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0.0:
        raise ValueError(f"model.noise_by_code[{ctle_code}] holds an unusable shot_bandwidth_hz: {value!r}")
    return float(value)


def aperture(parameters):
    """The slicer's aperture, its integration time."""
    value = parameters["model"].get("slicer_integration_s")
    if not isinstance(value, (int, float)) or not math.isfinite(value) or not 0.0 < value < pulse.UI:
        raise ValueError(f"the corner parameters hold an unusable model.slicer_integration_s: {value!r}")
    return float(value)


def rated_link(parameters, rated, code, breakdown=apd.BREAKDOWN_V, limiter=None, bits=None, high_pass=False):
    """Link at a bias code on a run at a rated power's levels, of the pattern itself
    (rxlane.blocks.rated_pattern) or of the step of each edge (rxlane.blocks.rated_pulse).

    The run per ampere of swing holds the compression of the levels it was run at; another
    code or power scales it by its own swing. A step run builds any pattern bits (PRBS7 unless
    given); a pattern run is its own PRBS7. With high_pass the pattern passes the offset loop's
    high-pass at 300 uA with the chain's gain, model.high_pass_hz.
    """
    ctle_code = rated["ctle_code"]
    if limiter is None:
        limiter, _ = amplifier(parameters)
    noise, chain_gain = slicer_noise(parameters, ctle_code)
    if "ctle_pattern_v_per_a" in rated:
        if bits is not None:
            raise ValueError("a pattern run is its own PRBS7 and cannot give other bits")
        bits = prbs7(PATTERN_BITS)
        values = numpy.asarray(rated["ctle_pattern_v_per_a"], dtype=float)
    else:
        bits = prbs7(PATTERN_BITS) if bits is None else numpy.asarray(bits, dtype=int)
        rise = _pulse(rated["ctle_rise_v_per_a"], rated["step_s"])
        fall = _pulse(rated["ctle_fall_v_per_a"], rated["step_s"])
        values = pulse.edge_wave(rise.values, fall.values, bits, rise.samples_per_ui)
    pattern = pulse.PulseResponse(rated["step_s"] * numpy.arange(values.size), values)
    return ber.RatedLink(pattern, bits, limiter, apd.gain(code, breakdown),
                         chain_gain / limiter.small_signal_gain(), noise, shot_bandwidth(parameters, ctle_code),
                         aperture(parameters), slicer_noise_v=parameters["slicer"]["noise_mv"] * 1e-3,
                         offset_v=threshold_offset_mv(parameters) * 1e-3,
                         high_pass_hz=high_pass_corner(parameters) if high_pass else 0.0)


def high_pass_corner(parameters):
    """The offset loop's closed-loop corner at 300 uA with the chain's own gain, in Hz."""
    value = parameters["model"].get("high_pass_hz")
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0.0:
        raise ValueError(f"the corner parameters hold an unusable model.high_pass_hz: {value!r}")
    return float(value)


def sensitivity_or_top(link):
    """Sensitivity of a link, or the top of the power range where the BER stays above the target there."""
    try:
        return link.sensitivity_dbm()
    except ber.NoSensitivity:
        return ber.POWER_RANGE_DBM[1]


def code_sweep(parameters, rated, codes, breakdown=apd.BREAKDOWN_V):
    """Sensitivity at each bias code on one rated pulse, and the code of the lowest.

    Of equal sensitivities the lower code is taken, because it has the smaller shot noise.
    """
    limiter, _ = amplifier(parameters)
    sensitivities = [sensitivity_or_top(rated_link(parameters, rated, code, breakdown, limiter)) for code in codes]
    best = min(range(len(codes)), key=lambda index: (sensitivities[index], codes[index]))
    return list(codes), sensitivities, codes[best]

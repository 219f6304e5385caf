#!/usr/bin/env python3
"""Runs the real-number model of rhiqcol (model/rhiqcol_model.sv) in Icarus.

Functions for other scripts, each taking a model parameter file as doc/model.rst gives it:

    run_model(parameter_file, stimulus) -> codes
        stimulus is a Stimulus: the column current as (time_ns, current_ua) steps, the
        number of conversions, the trim code, the clock period and, for test mode, one
        DAC code for each conversion (dac_stimulus). Code n is the conversion sampled at
        rising edge n (edges at 10 ns + n x period).
    model_thresholds(parameter_file, trim) -> the 15 thresholds in uA, from a ramp of
        0.1 LSB a conversion, each the midpoint of the ramp's code transition
    model_enob(parameter_file) -> ENOB in bits, from a 1024-conversion coherent sine of
        511 cycles spanning 0 to 32 uA (low_ua, high_ua), by a three-parameter sine fit

Every failure (a tool missing, a bad parameter file, an unknown code, a short run) raises
ModelError.
"""
import argparse
import math
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import rhiqcol_measure as measure  # noqa: E402

SOURCES = ("model/rhiqcol_model.sv", "model/rhiqcol_model_run.sv")
LEVELS = 15
CODES = 16
LSB_UA = measure.LSB_UA

# HARNESS TIMING, as in model/rhiqcol_model_run.sv
FIRST_EDGE_NS = 10.0
PERIOD_NS = 25.0
STEP_NS = 0.1                   # stimulus grid

# RAMP: 0.1 LSB a conversion, -2.9 to 40.1 uA, wide enough for every trim code
RAMP_START_UA = -2.9
RAMP_STEP_UA = 0.1 * LSB_UA
RAMP_CONVERSIONS = 216

# SINE: coherent, near fs/2, full scale
SINE_CONVERSIONS = 1024
SINE_CYCLES = 511
SINE_LOW_UA = 0.0
SINE_HIGH_UA = 32.0
MIN_SINE_CONVERSIONS = 1000


class ModelError(Exception):
    pass


@dataclass
class Stimulus:
    points: list                    # (time_ns, current_ua), each held until the next
    conversions: int
    trim: int = 16
    period_ns: float = PERIOD_NS
    inputs: list = field(default_factory=list)  # column current at each sampling edge
    dac_codes: list = None          # test mode: one DAC code for each conversion


# STIMULI
def edge_ns(n, period_ns=PERIOD_NS):
    return FIRST_EDGE_NS + n * period_ns


def sampled(source, conversions, trim=16, period_ns=PERIOD_NS):
    stop = edge_ns(conversions + 2, period_ns)
    points = [(i * STEP_NS, source(i * STEP_NS)) for i in range(int(round(stop / STEP_NS)) + 1)]
    inputs = [source(edge_ns(n, period_ns)) for n in range(conversions)]
    return Stimulus(points, conversions, trim, period_ns, inputs)


def ramp_stimulus(trim=16, start_ua=RAMP_START_UA, step_ua=RAMP_STEP_UA, conversions=RAMP_CONVERSIONS):
    slope = step_ua / PERIOD_NS
    return sampled(lambda t: start_ua + slope * (t - FIRST_EDGE_NS), conversions, trim)


def sine_stimulus(trim=16, conversions=SINE_CONVERSIONS, cycles=SINE_CYCLES,
                  low_ua=SINE_LOW_UA, high_ua=SINE_HIGH_UA):
    middle, amplitude = 0.5 * (high_ua + low_ua), 0.5 * (high_ua - low_ua)
    omega = 2 * math.pi * cycles / (conversions * PERIOD_NS)
    return sampled(lambda t: middle + amplitude * math.sin(omega * (t - FIRST_EDGE_NS) + 0.3),
                   conversions, trim)


# ICARUS RUN
def compile_model(folder):
    output = Path(folder) / "rhiqcol_model_run.vvp"
    try:
        result = subprocess.run(["iverilog", "-g2012", "-o", str(output)]
                                + [str(ROOT / source) for source in SOURCES],
                                stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    except FileNotFoundError:
        raise ModelError("iverilog is not on PATH")
    if result.returncode != 0:
        raise ModelError("iverilog failed: " + result.stderr.strip())
    return output


def read_codes(path, conversions):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}")
    if len(lines) != conversions:
        raise ModelError(f"{path}: {len(lines)} conversions, expected {conversions}")
    codes = []
    for n, line in enumerate(lines):
        fields = line.split()
        if len(fields) != 2 or fields[0] != str(n):
            raise ModelError(f"{path}: line {n + 1} is not 'conversion code': {line.strip()}")
        if not fields[1].isdigit() or int(fields[1]) >= CODES:
            raise ModelError(f"{path}: conversion {n} has code '{fields[1]}'")
        codes.append(int(fields[1]))
    return codes


def run_model(parameter_file, stimulus, folder=None):
    """Codes of the model for the stimulus, one for each conversion."""
    parameters = Path(parameter_file).resolve()
    if not parameters.is_file():
        raise ModelError(f"no parameter file {parameter_file}")
    if not 0 <= stimulus.trim <= 31:
        raise ModelError(f"trim {stimulus.trim} is outside 0 to 31")
    if stimulus.conversions < 1 or not stimulus.points:
        raise ModelError("empty stimulus")

    with tempfile.TemporaryDirectory(prefix="rhiqcol_model_") as scratch:
        work = Path(folder) if folder else Path(scratch)
        work.mkdir(parents=True, exist_ok=True)
        program = compile_model(work)
        stimulus_file = work / "stimulus.txt"
        codes_file = work / "codes.txt"
        codes_file.unlink(missing_ok=True)
        with open(stimulus_file, "w") as out:
            out.writelines(f"{t:.4f} {current:.6f}\n" for t, current in stimulus.points)
        command = ["vvp", "-n", str(program), f"+rhiqcol_model={parameters}",
                   f"+stimulus={stimulus_file}", f"+codes={codes_file}",
                   f"+conversions={stimulus.conversions}", f"+trim={stimulus.trim}",
                   f"+period_ns={stimulus.period_ns}"]
        if stimulus.dac_codes is not None:
            if len(stimulus.dac_codes) != stimulus.conversions:
                raise ModelError(f"{len(stimulus.dac_codes)} DAC codes for {stimulus.conversions} conversions")
            if any(not 0 <= code <= 127 for code in stimulus.dac_codes):
                raise ModelError("a DAC code is outside 0 to 127")
            dac_file = work / "dac.txt"
            dac_file.write_text("".join(f"{code}\n" for code in stimulus.dac_codes))
            command.append(f"+dac={dac_file}")
        try:
            result = subprocess.run(command, cwd=work, stdin=subprocess.DEVNULL,
                                    capture_output=True, text=True, timeout=600)
        except FileNotFoundError:
            raise ModelError("vvp is not on PATH")
        log = (result.stdout + result.stderr).strip()
        (work / "run.log").write_text(log + "\n")
        if result.returncode != 0 or "FATAL" in log or "ERROR" in log:
            raise ModelError("model run failed: " + (log.splitlines()[0] if log else f"exit {result.returncode}"))
        return read_codes(codes_file, stimulus.conversions)


def dac_stimulus(trim=16, column_ua=32.0, last_code=80):
    """Test mode with the column at column_ua: DAC code n at conversion n, 0 to last_code."""
    stimulus = sampled(lambda t: column_ua, last_code + 1, trim)
    stimulus.dac_codes = list(range(last_code + 1))
    return stimulus


# THRESHOLDS
def ramp_thresholds(inputs, codes):
    levels = measure.thresholds(inputs, codes)
    missing = [k for k, level in enumerate(levels, start=1) if level is None]
    if missing:
        raise ModelError("the ramp crosses no transition for thresholds " + ", ".join(map(str, missing)))
    return levels


def model_thresholds(parameter_file, trim=16, folder=None):
    """The model's 15 thresholds in uA at the trim code."""
    stimulus = ramp_stimulus(trim)
    return ramp_thresholds(stimulus.inputs, run_model(parameter_file, stimulus, folder))


def threshold_error_lsb(model_ua, reference_ua):
    """Largest gap between two lists of 15 thresholds, in LSB."""
    if len(model_ua) != LEVELS or len(reference_ua) != LEVELS:
        raise ModelError(f"{len(model_ua)} and {len(reference_ua)} thresholds, expected {LEVELS} each")
    if any(level is None for level in list(model_ua) + list(reference_ua)):
        raise ModelError("a threshold is missing")
    return max(abs(a - b) for a, b in zip(model_ua, reference_ua)) / LSB_UA


# ENOB
def sine_fit(samples, cycles):
    """Amplitude of the fitted sine and the rms residual, frequency known."""
    count = len(samples)
    omega = 2 * math.pi * cycles / count
    cosines = [math.cos(omega * n) for n in range(count)]
    sines = [math.sin(omega * n) for n in range(count)]
    mean = sum(samples) / count
    centred = [x - mean for x in samples]

    # coherent sampling makes the three columns orthogonal
    a = 2.0 * sum(x * c for x, c in zip(centred, cosines)) / count
    b = 2.0 * sum(x * s for x, s in zip(centred, sines)) / count
    residual = [x - a * c - b * s for x, c, s in zip(centred, cosines, sines)]
    return math.hypot(a, b), math.sqrt(sum(r * r for r in residual) / count)


def sinad_db(samples, cycles):
    count = len(samples)
    if count < MIN_SINE_CONVERSIONS:
        raise ModelError(f"{count} conversions, need at least {MIN_SINE_CONVERSIONS}")
    if not 0 < cycles < count / 2 or math.gcd(cycles, count) != 1:
        raise ModelError(f"{cycles} cycles in {count} conversions is not a coherent sine below fs/2")
    amplitude, noise = sine_fit(samples, cycles)
    if amplitude <= 0.0:
        raise ModelError("no sine in the samples")
    if noise == 0.0:
        raise ModelError("no residual at all: the samples are not codes of a quantizer")
    return 20 * math.log10(amplitude / math.sqrt(2) / noise)


def enob(codes, cycles=SINE_CYCLES):
    """ENOB in bits of a coherent sine's codes."""
    for n, code in enumerate(codes):
        if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code < CODES:
            raise ModelError(f"conversion {n} has code {code!r}")
    return (sinad_db([float(code) for code in codes], cycles) - 1.76) / 6.02


def model_enob(parameter_file, trim=16, folder=None, low_ua=SINE_LOW_UA, high_ua=SINE_HIGH_UA):
    """ENOB of the model at a near-Nyquist sine from low_ua to high_ua."""
    stimulus = sine_stimulus(trim, low_ua=low_ua, high_ua=high_ua)
    return enob(run_model(parameter_file, stimulus, folder), SINE_CYCLES)


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(description="thresholds and ENOB of the rhiqcol model in Icarus")
    parser.add_argument("parameter_file")
    parser.add_argument("--trim", type=int, default=16)
    parser.add_argument("--enob", action="store_true", help="also run the near-Nyquist sine")
    args = parser.parse_args(argv)
    try:
        for k, level in enumerate(model_thresholds(args.parameter_file, args.trim), start=1):
            print(f"threshold_{k:02d}_ua = {level:.4f}")
        if args.enob:
            print(f"enob_bits = {model_enob(args.parameter_file, args.trim):.4f}")
    except ModelError as error:
        print(f"model_sim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

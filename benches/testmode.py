#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import leaf_netlist  # noqa: E402
import rhiqcol_measure as measure  # noqa: E402

# SEQUENCER, in clocks from the edge that sees start
LEVELS = 15
WIDTH = 7
LAST_STEP = 80
NOT_REACHED = 127
DONE_EDGE = 205
DAC_STEP_UA = 0.5

# CONVERTER
LSB_UA = 2.0
RAMP_CONVERSIONS = 170
PIXEL_UA = 32.0
PIXEL_CODE = 15

# BENCH TIMING
CLOCK_PERIOD = 25e-9
CLOCK_DELAY = 10e-9
RESET_RELEASE = 50e-9
START_RISE = 100e-9
HOLD_CLOCKS = 4
EXIT_CLOCKS = 20
TIME_STEP = 0.1e-9              # output grid of wrdata
MAX_STEP = 1e-9                 # internal step cap: ngspice caps it at TIME_STEP without one

# LOGIC LEVELS, as a share of vdd
RAIL_LOW = 0.2
RAIL_HIGH = 0.8

# BRIDGES
# The sequencer sees one threshold at vdd/2: a band between two levels would give clk an
# unknown state, and Verilog takes 0 to x and x to 1 as two rising edges.
INPUT_DELAY = 0.1e-9            # input buffer
CLOCK_TO_OUTPUT = 0.35e-9       # flip-flop clock to q
OUTPUT_EDGE = 0.5e-9            # pin driver, as the bench clock

WAVE_NAMES = ("time", "clk", "test", "done", "tdo", "d3", "d2", "d1", "d0", "col")
LOG_FAULTS = re.compile(
    r"error|fatal|timestep too small|aborted|mismatched|unable to open|cannot open|no such file"
    r"|can't find|could not find|unknown subckt|undefined|not a valid|too few|too many",
    re.IGNORECASE)
TOP_INCLUDE = re.compile(r"^\s*\.include\s+[\"']?\.\./spice/rhiqcol\.sp[\"']?\s*$", re.IGNORECASE)
LEAF_INCLUDE = re.compile(r"^\s*\.inc(lude)?\s", re.IGNORECASE)
TOP_FILE = "rhiqcol_top.spice"
LEAVES_FILE = "other_leaves.spice"  # the leaves that $SIGNOFF_NETLIST (mirror_array) does not hold
VVP_FILE = "rhiqcol_sequencer.vvp"
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
CELL_FILES = ("primitives.v", "sky130_fd_sc_hd.v")    # the clock gate's functional model


class BenchError(Exception):
    pass


# WAVEFORMS
def crossings(times, values, level, rising):
    found = []
    for i in range(1, len(times)):
        a, b = values[i - 1], values[i]
        if (a < level <= b) if rising else (a >= level > b):
            found.append(times[i - 1] + (times[i] - times[i - 1]) * (level - a) / (b - a))
    return found


def value_at(times, values, t):
    if not times[0] <= t <= times[-1]:
        raise BenchError(f"time {t * 1e9:.3f} ns is outside the waveform")
    lo, hi = 0, len(times) - 1
    while hi - lo > 1:
        middle = (lo + hi) // 2
        if times[middle] <= t:
            lo = middle
        else:
            hi = middle
    if times[hi] == times[lo]:
        return values[hi]
    return values[lo] + (values[hi] - values[lo]) * (t - times[lo]) / (times[hi] - times[lo])


def bit_at(wave, name, t, vdd):
    share = value_at(wave["time"], wave[name], t) / vdd
    if RAIL_LOW < share < RAIL_HIGH:
        return None
    return 1 if share >= RAIL_HIGH else 0


def clock_edges(wave, vdd):
    edges = crossings(wave["time"], wave["clk"], 0.5 * vdd, True)
    if len(edges) < 2:
        raise BenchError(f"found {len(edges)} rising clock edges")
    return edges


# TDO STREAM
def decode_tdo(wave, vdd):
    """Codes of thresholds 1..15, read from tdo in the clocks before done rises."""
    edges = clock_edges(wave, vdd)
    done_rise = crossings(wave["time"], wave["done"], 0.5 * vdd, True)
    if not done_rise:
        raise BenchError("done never rises")
    before = [i for i, edge in enumerate(edges) if edge < done_rise[0]]
    if not before or done_rise[0] - edges[before[-1]] > 0.5 * CLOCK_PERIOD:
        raise BenchError(f"done rises at {done_rise[0] * 1e9:.3f} ns, not just after a clock edge")
    done_edge = before[-1]
    bits = LEVELS * WIDTH
    if done_edge < bits:
        raise BenchError(f"done rises {done_edge} clocks in, too early for {bits} bits of tdo")

    stream = []
    for n in range(bits):
        t = edges[done_edge - bits + n] + 0.5 * CLOCK_PERIOD
        bit = bit_at(wave, "tdo", t, vdd)
        if bit is None:
            raise BenchError(f"tdo bit {n} is not near a rail at {t * 1e9:.3f} ns")
        stream.append(bit)

    codes = []
    for k in range(LEVELS):
        code = int("".join(str(bit) for bit in stream[k * WIDTH:(k + 1) * WIDTH]), 2)
        if code > LAST_STEP and code != NOT_REACHED:
            raise BenchError(f"threshold {k + 1} reads code {code}, which the sweep never sets")
        codes.append(code)
    return codes


def code_to_ua(code):
    if code == NOT_REACHED:
        return None
    return (code - 0.5) * DAC_STEP_UA


def threshold_diff_lsb(sequencer_ua, ramp_ua):
    if len(sequencer_ua) != LEVELS or len(ramp_ua) != LEVELS:
        raise BenchError(f"{len(sequencer_ua)} sequencer and {len(ramp_ua)} ramp thresholds")
    missing = [k for k, (a, b) in enumerate(zip(sequencer_ua, ramp_ua), start=1)
               if a is None or b is None]
    if missing:
        raise BenchError("thresholds " + ", ".join(map(str, missing)) + " not found by both")
    return max(abs(a - b) for a, b in zip(sequencer_ua, ramp_ua)) / LSB_UA


# EXIT
def exit_codes(wave, vdd, after):
    """Codes of the conversions sampled after test falls, None for a bit off the rails."""
    edges = clock_edges(wave, vdd)
    test_fall = [t for t in crossings(wave["time"], wave["test"], 0.5 * vdd, False) if t > after]
    if not test_fall:
        raise BenchError("test never falls after start is lowered")
    sampled = [edge for edge in edges if edge > test_fall[0]]
    if len(sampled) < EXIT_CLOCKS + 1:
        raise BenchError(f"only {len(sampled) - 1} conversions after exit, need {EXIT_CLOCKS}")

    codes = []
    for n in range(EXIT_CLOCKS):
        t = sampled[n + 1] + 0.5 * CLOCK_PERIOD
        bits = [bit_at(wave, name, t, vdd) for name in ("d3", "d2", "d1", "d0")]
        codes.append(None if None in bits else int("".join(map(str, bits)), 2))
    return codes


def invalid_after_exit(codes, expected):
    """Conversions up to the last wrong one. The last conversion seen must be right."""
    if not codes:
        raise BenchError("no conversions after exit")
    if codes[-1] != expected:
        raise BenchError(f"code is {codes[-1]} after {len(codes)} conversions, expected {expected}")
    wrong = [n for n, code in enumerate(codes, start=1) if code != expected]
    return wrong[-1] if wrong else 0


# DECKS
def first_edge_after(t):
    return CLOCK_DELAY + math.ceil((t - CLOCK_DELAY) / CLOCK_PERIOD) * CLOCK_PERIOD


def testmode_schedule():
    start_edge = first_edge_after(START_RISE)
    start_fall = start_edge + (DONE_EDGE + HOLD_CLOCKS + 0.5) * CLOCK_PERIOD
    stop = start_fall + (EXIT_CLOCKS + 3) * CLOCK_PERIOD
    return start_fall, stop


def ns(t):
    return f"{t * 1e9:.3f}n"


def top_cell(source):
    """spice/rhiqcol.sp less its .include lines: the leaves come from $SIGNOFF_NETLIST and LEAVES_FILE."""
    lines = [line for line in source.splitlines() if not LEAF_INCLUDE.match(line)]
    starts = [line for line in lines if re.match(r"^\s*\.subckt\s+rhiqcol\s", line, re.IGNORECASE)]
    ends = [line for line in lines if re.match(r"^\s*\.ends\b", line, re.IGNORECASE)]
    if len(starts) != 1 or len(ends) != 1:
        raise BenchError(f"spice/rhiqcol.sp has {len(starts)} .subckt rhiqcol and {len(ends)} .ends, expected 1 each")
    return "\n".join(lines) + "\n"


def includes(env, folder):
    return (f".include {env['SIGNOFF_HEADER']}\n"
            f".include {env['SIGNOFF_NETLIST']}\n"
            f".include {folder / LEAVES_FILE}\n"
            f".include {folder / TOP_FILE}\n")


def testmode_deck(env, folder):
    start_fall, stop = testmode_schedule()
    dac = " ".join(f"dac{bit}" for bit in range(6, -1, -1))
    dac_logic = " ".join(f"dac{bit}_l" for bit in range(6, -1, -1))
    dac_drive = " ".join(f"dac{bit}_o" for bit in range(6, -1, -1))
    trims = "".join(f"Rtrim{bit} trim{bit} {'vddd' if bit == 4 else '0'} 1k\n" for bit in range(4, -1, -1))
    dac_resistors = "".join(f"Rdac{bit} dac{bit}_o dac{bit} 1k\n" for bit in range(6, -1, -1))
    loads = "".join(f"Cd{bit} d{bit} 0 50f\n" for bit in range(3, -1, -1))
    return f"""rhiqcol test mode, sequencer in d_cosim
{includes(env, folder)}
* SUPPLIES AND BIAS
Vdda vdda 0 {{vdd}}
Vddd vddd 0 {{vdd}}
Iref 0 iref DC 16u
{trims}
* COLUMN AT FULL SCALE
Ipix 0 pix DC {PIXEL_UA:g}u
Cpix pix 0 2p
Rcol pix col 250

* CLOCK
Vclk clksrc 0 PULSE(0 {{vdd}} {ns(CLOCK_DELAY)} 0.5n 0.5n {ns(CLOCK_PERIOD / 2 - 0.5e-9)} {ns(CLOCK_PERIOD)})
Rclk clksrc clk 1k

* QUANTIZER
Xquantizer vdda vddd 0 col iref clk trim4 trim3 trim2 trim1 trim0 test {dac} d3 d2 d1 d0 rhiqcol
{loads}
* SEQUENCER
Vreset reset 0 PWL(0 0 {ns(RESET_RELEASE)} 0 {ns(RESET_RELEASE + 0.2e-9)} {{vdd}})
Vstart start 0 PWL(0 0 {ns(START_RISE)} 0 {ns(START_RISE + 0.2e-9)} {{vdd}} {ns(start_fall)} {{vdd}} {ns(start_fall + 0.2e-9)} 0)
Ainputs [clk reset start d3 d2 d1 d0] [clk_l reset_l start_l d3_l d2_l d1_l d0_l] to_logic
Asequencer [clk_l reset_l start_l d3_l d2_l d1_l d0_l] [test_l {dac_logic} tdo_l done_l] sequencer
Aoutputs [test_l {dac_logic} tdo_l done_l] [test_o {dac_drive} tdo done] to_analog
Rtest test_o test 1k
{dac_resistors}
.model to_logic adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay={ns(INPUT_DELAY)} fall_delay={ns(INPUT_DELAY)}
.model to_analog dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise={ns(OUTPUT_EDGE)} t_fall={ns(OUTPUT_EDGE)}
.model sequencer d_cosim simulation="ivlng" sim_args=["{VVP_FILE}"] delay={ns(CLOCK_TO_OUTPUT)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {' '.join(WAVE_NAMES[1:])} start {dac}
tran {ns(TIME_STEP)} {ns(stop)} 0 {ns(MAX_STEP)}
wrdata testmode.txt {' '.join(WAVE_NAMES[1:])}
wrdata testmode_drive.txt start {dac}
.endc
.end
"""


def ramp_deck(source, env, folder):
    lines = source.splitlines()
    tops = [i for i, line in enumerate(lines) if TOP_INCLUDE.match(line)]
    if len(tops) != 1:
        raise BenchError(f"benches/ramp.sp has {len(tops)} includes of ../spice/rhiqcol.sp, expected 1")
    lines[tops[0]] = includes(env, folder).rstrip("\n")
    if not any(re.match(r"^\s*set\s+num_threads\s*=\s*1\s*$", line) for line in lines):
        controls = [i for i, line in enumerate(lines) if re.match(r"^\s*\.control\b", line, re.IGNORECASE)]
        if len(controls) != 1:
            raise BenchError(f"benches/ramp.sp has {len(controls)} .control sections, expected 1")
        lines.insert(controls[0] + 1, "set num_threads=1")
    return "\n".join(lines) + "\n"


# RUNS
def start_ngspice(folder, deck, output):
    log = folder / f"{deck.stem}.log"
    (folder / output).unlink(missing_ok=True)
    with open(log, "w") as handle:
        return subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdin=subprocess.DEVNULL,
                                stdout=handle, stderr=subprocess.STDOUT)


def finish_ngspice(process, folder, deck, output):
    code = process.wait()
    log = folder / f"{deck.stem}.log"
    if code != 0:
        raise BenchError(f"ngspice exited with {code} on {deck.name}, see {log}")
    text = log.read_text(errors="replace")
    faults = [line.strip() for line in text.splitlines() if LOG_FAULTS.search(line)]
    if faults:
        raise BenchError(f"{log}: {faults[0]}")
    if not (folder / output).is_file():
        raise BenchError(f"ngspice wrote no {output}, see {log}")
    if "Transient op finished" in text:
        print(f"testmode: note: {deck.name} reached its operating point only by the transient fallback",
              file=sys.stderr)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
             "SIGNOFF_TEMP", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    env = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        env[name] = str(Path(env[name]).resolve())
    try:
        env["vdd"] = float(env["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is '{env['SIGNOFF_VDD']}', not a number")
    return env


def run():
    env = environment()
    root = Path.cwd().resolve()
    folder = Path(env["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for needed in ("rtl/rhiqcol_sequencer.sv", "spice/rhiqcol.sp", "benches/ramp.sp",
                   "scripts/rhiqcol_measure.py"):
        if not (root / needed).is_file():
            raise BenchError(f"{needed} is missing (run from the project root)")

    # ngspice lowers the case of model strings, so the .vvp is named relative to the run folder
    library = ["-DFUNCTIONAL", "-DUNIT_DELAY="]
    for cell_file in CELL_FILES:
        if not (CELL_MODELS / cell_file).is_file():
            raise BenchError(f"{CELL_MODELS / cell_file} is missing (set PDK_ROOT)")
        library += ["-l", str(CELL_MODELS / cell_file)]
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(folder / VVP_FILE)] + library
        + [str(root / "rtl/rhiqcol_sequencer.sv")],
        stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError("iverilog failed: " + compiled.stderr.strip())

    (folder / TOP_FILE).write_text(top_cell((root / "spice/rhiqcol.sp").read_text()))
    try:
        (folder / LEAVES_FILE).write_text(leaf_netlist.other_leaves(env["SIGNOFF_NETLIST"], root))
    except leaf_netlist.NetlistError as error:
        raise BenchError(str(error))
    test_deck = folder / "testmode.sp"
    test_deck.write_text(testmode_deck(env, folder))
    ramp = folder / "ramp.sp"
    ramp.write_text(ramp_deck((root / "benches/ramp.sp").read_text(), env, folder))

    # Both decks at once: the test-mode deck alone runs for about half an hour, and CI's
    # wall time is bound by this bench's chain
    runs = [(start_ngspice(folder, test_deck, "testmode.txt"), test_deck, "testmode.txt"),
            (start_ngspice(folder, ramp, "ramp.txt"), ramp, "ramp.txt")]
    for process, _, _ in runs:
        process.wait()
    for process, deck, output in runs:
        finish_ngspice(process, folder, deck, output)

    # Sequencer thresholds and exit
    vdd = env["vdd"]
    wave = measure.parse_file(folder / "testmode.txt", WAVE_NAMES, exact=True)
    start_fall, stop = testmode_schedule()
    if wave["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"testmode.txt ends at {wave['time'][-1] * 1e9:.1f} ns, before {stop * 1e9:.1f} ns")
    done_rise = crossings(wave["time"], wave["done"], 0.5 * vdd, True)
    if not done_rise or done_rise[0] > start_fall:
        raise BenchError(f"done had not risen when start fell at {start_fall * 1e9:.1f} ns")
    sequencer_ua = [code_to_ua(code) for code in decode_tdo(wave, vdd)]
    invalid = invalid_after_exit(exit_codes(wave, vdd, start_fall), PIXEL_CODE)

    # Ramp thresholds
    try:
        ramp_wave = measure.parse_file(str(folder / "ramp.txt"))
        inputs, codes = measure.conversions(ramp_wave)
        measure.check_count(len(inputs), RAMP_CONVERSIONS)
        ramp_ua = measure.thresholds(inputs, codes)
    except measure.MeasureError as error:
        raise BenchError(f"ramp: {error}")

    for k, level in enumerate(sequencer_ua, start=1):
        if level is not None:
            measure.emit(f"seq_threshold_{k:02d}_ua", level)
    measure.emit("exit_invalid_conversions", invalid)
    measure.emit("threshold_diff_lsb", threshold_diff_lsb(sequencer_ua, ramp_ua))


# SELF-TEST
def synthetic_wave(codes, vdd=1.8, done_shift=0, tdo_level=None, exit_trace=None):
    """Waveform as the test-mode deck writes it, with the given tdo codes."""
    edges = [CLOCK_DELAY + n * CLOCK_PERIOD for n in range(DONE_EDGE + 40)]
    bits = "".join(format(code, "07b") for code in codes)
    first_bit_edge = 4 + DONE_EDGE - len(bits)
    done_at = edges[4 + DONE_EDGE + done_shift] + 1e-9
    start_fall = edges[4 + DONE_EDGE + HOLD_CLOCKS] + 0.5 * CLOCK_PERIOD
    test_fall = start_fall + 0.5 * CLOCK_PERIOD + 1e-9
    trace = exit_trace if exit_trace is not None else [PIXEL_CODE] * (EXIT_CLOCKS + 2)

    wave = {name: [] for name in WAVE_NAMES}
    step = 0.5e-9
    for i in range(int((edges[-1] + CLOCK_PERIOD) / step)):
        t = i * step
        phase = (t - CLOCK_DELAY) % CLOCK_PERIOD
        index = math.floor((t - CLOCK_DELAY) / CLOCK_PERIOD)
        bit = index - first_bit_edge
        tdo = int(bits[bit]) if 0 <= bit < len(bits) and t >= CLOCK_DELAY else 0
        if tdo_level is not None and bit == tdo_level:
            tdo = 0.5
        after = sum(1 for edge in edges if test_fall < edge <= t) - 2
        code = trace[after] if 0 <= after < len(trace) else 0
        row = {"time": t, "clk": vdd if 0 < phase <= 0.5 * CLOCK_PERIOD and t >= CLOCK_DELAY else 0.0,
               "test": 0.0 if t > test_fall else vdd, "done": vdd if done_at < t < test_fall else 0.0,
               "tdo": tdo * vdd, "col": 0.5}
        for n, name in enumerate(("d3", "d2", "d1", "d0")):
            row[name] = vdd * ((code >> (3 - n)) & 1)
        for name in WAVE_NAMES:
            wave[name].append(row[name])
    return wave, start_fall


def self_test():
    results = []

    def expect(what, action, want):
        try:
            got = action()
        except (BenchError, measure.MeasureError) as error:
            got = ("error", str(error).split(":")[0])
        ok = got == want if want != "error" else isinstance(got, tuple)
        results.append(ok)
        if not ok:
            print(f"FAIL {what}: got {got}, expected {want}", file=sys.stderr)

    codes = [0, 3, 9, 14, 22, 27, 31, 38, 45, 46, 55, 63, 70, 80, NOT_REACHED]
    wave, start_fall = synthetic_wave(codes)
    expect("tdo codes", lambda: decode_tdo(wave, 1.8), codes)
    late, _ = synthetic_wave(codes, done_shift=1)
    expect("done one clock late", lambda: decode_tdo(late, 1.8), "error")
    garbled, _ = synthetic_wave(codes, tdo_level=40)
    expect("tdo between rails", lambda: decode_tdo(garbled, 1.8), "error")
    no_done = dict(wave, done=[0.0] * len(wave["time"]))
    expect("done missing", lambda: decode_tdo(no_done, 1.8), "error")
    high = [81] + codes[1:]
    expect("code past the sweep", lambda: decode_tdo(synthetic_wave(high)[0], 1.8), "error")

    expect("code 59", lambda: code_to_ua(59), 29.25)
    expect("code 0", lambda: code_to_ua(0), -0.25)
    expect("code not reached", lambda: code_to_ua(NOT_REACHED), None)

    base = [2.0 * k - 1.0 for k in range(1, LEVELS + 1)]
    seq = list(base)
    seq[2] += 0.5
    seq[9] -= 1.0
    expect("diff, larger second", lambda: threshold_diff_lsb(seq, base), 0.5)
    expect("diff, lists swapped", lambda: threshold_diff_lsb(base, seq), 0.5)
    seq_first = list(base)
    seq_first[2] -= 1.0
    seq_first[9] += 0.5
    expect("diff, larger first", lambda: threshold_diff_lsb(seq_first, base), 0.5)
    expect("diff, missing level", lambda: threshold_diff_lsb([None] + base[1:], base), "error")
    expect("diff, short list", lambda: threshold_diff_lsb(base[:-1], base), "error")

    expect("exit clean", lambda: invalid_after_exit(exit_codes(wave, 1.8, start_fall), PIXEL_CODE), 0)
    trace = [0, 0, 7, PIXEL_CODE, 3] + [PIXEL_CODE] * (EXIT_CLOCKS - 3)
    slow, slow_fall = synthetic_wave(codes, exit_trace=trace)
    expect("exit with a relapse", lambda: invalid_after_exit(exit_codes(slow, 1.8, slow_fall), PIXEL_CODE), 5)
    expect("exit count order", lambda: invalid_after_exit([3, PIXEL_CODE, PIXEL_CODE], PIXEL_CODE), 1)
    expect("exit never right", lambda: invalid_after_exit([PIXEL_CODE, PIXEL_CODE, 3], PIXEL_CODE), "error")
    expect("exit empty", lambda: invalid_after_exit([], PIXEL_CODE), "error")

    top = ".include ref_bias.sp\n.INC encoder.sp\n.subckt rhiqcol a b\nXbias a b ref_bias\n.ends rhiqcol\n"
    expect("top without includes", lambda: top_cell(top), ".subckt rhiqcol a b\nXbias a b ref_bias\n.ends rhiqcol\n")
    expect("top defined twice", lambda: top_cell(top + top), "error")
    expect("top missing", lambda: top_cell(".include ref_bias.sp\n"), "error")

    scratch = Path(os.environ.get("TMPDIR", "/tmp")) / f"testmode_selftest_{os.getpid()}.txt"
    try:
        scratch.write_text("time clk\n0 0\n1e-9 x\n")
        expect("garbled row", lambda: measure.parse_file(scratch, ("time", "clk"), exact=True), "error")
        scratch.write_text("time clk\n0 0\n1e-9\n")
        expect("short row", lambda: measure.parse_file(scratch, ("time", "clk"), exact=True), "error")
        scratch.write_text("time tdo\n0 0\n1e-9 1\n")
        expect("wrong header", lambda: measure.parse_file(scratch, ("time", "clk"), exact=True), "error")
    finally:
        scratch.unlink(missing_ok=True)
    expect("missing file", lambda: measure.parse_file(scratch, ("time", "clk"), exact=True), "error")

    passed = sum(results)
    print(f"{passed} passed, {len(results) - passed} failed")
    return 0 if passed == len(results) else 1


def main():
    if sys.argv[1:] == ["--self-test"]:
        return self_test()
    if sys.argv[1:]:
        print("usage: testmode.py [--self-test]", file=sys.stderr)
        return 2
    try:
        run()
    except (BenchError, measure.MeasureError) as error:
        print(f"testmode: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

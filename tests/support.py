import subprocess
import sys

# BENCH CLOCK
PERIOD = 25e-9
FIRST_RISE = 10e-9
RISE = 0.5e-9
VDD = 1.8
FIRST_EDGE = FIRST_RISE + RISE / 2


def clock(t):
    """The clock pin as the decks drive it: low until FIRST_RISE, then high for half a
    period, with linear edges of RISE."""
    phase = (t - FIRST_RISE) % PERIOD if t >= FIRST_RISE else PERIOD
    return VDD * max(0.0, min(phase / RISE, 1.0, (PERIOD / 2 + RISE - phase) / RISE))


def run_script(script, *args, env=None):
    """Exit code, the figures printed as name = value, and stderr."""
    result = subprocess.run([sys.executable, script, *args], capture_output=True, text=True,
                            env=env, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr

"""An ideal quantizer on a bench's own ramp schedule, written as the ramp benches write it."""
import bisect

VDD = 1.8
RISE_NS = 0.5
COLUMNS = ("time", "clk", "d3", "d2", "d1", "d0", "mon")


def ideal_wave(bench, levels, centers, glitch=None, step_ns=0.5):
    """bench gives schedule(centers) -> (windows, points, stop), edge_ns, PERIOD_NS and
    FIRST_EDGE_NS. The code shows 1 ns after the next rising edge; glitch = (conversion,
    code) forces one code."""
    _, points, stop = bench.schedule(list(centers))
    times, values = zip(*points)

    def current(t_ns):
        i = bisect.bisect_right(times, t_ns)
        if i >= len(times):
            return values[-1]
        t0, t1 = times[i - 1], times[i]
        return values[i - 1] + (values[i] - values[i - 1]) * (t_ns - t0) / (t1 - t0)

    edge_count = int((stop - bench.FIRST_EDGE_NS) / bench.PERIOD_NS) + 1
    codes = []
    for m in range(edge_count):
        code = sum(1 for level in levels if level < current(bench.edge_ns(m)))
        codes.append(glitch[1] if glitch and m == glitch[0] else code)

    wave = {name: [] for name in COLUMNS}
    for i in range(int(stop / step_ns) + 1):
        t = i * step_ns
        phase = (t - 10.0) % bench.PERIOD_NS if t >= 10.0 else bench.PERIOD_NS
        clk = VDD * max(0.0, min(phase / RISE_NS, 1.0, (12.5 + RISE_NS - phase) / RISE_NS))
        shown = max((m for m in range(edge_count) if bench.edge_ns(m + 1) + 1.0 <= t), default=None)
        code = codes[shown] if shown is not None else 0
        wave["time"].append(t * 1e-9)
        wave["clk"].append(clk)
        for bit, name in zip((3, 2, 1, 0), ("d3", "d2", "d1", "d0")):
            wave[name].append(VDD * (code >> bit & 1))
        wave["mon"].append(current(t))
    return wave


def write_wave(path, wave):
    with open(path, "w") as out:
        out.write(" time v(clk) v(d3) v(d2) v(d1) v(d0) v(mon)\n")
        for row in zip(*wave.values()):
            out.write(" ".join(f"{value:.8e}" for value in row) + "\n")

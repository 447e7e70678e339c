import sys

USAGE = "usage: python3 bench/paper_delay.py DATA START STOP INPUT FOOTER OUTPUT HEADER"


def read(path):
    with open(path) as stream:
        lines = stream.read().split("\n")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise SystemExit(f"{path}: no header of vector names")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise SystemExit(f"{path}:{number}: {len(words)} columns, expected {len(names)}")
        for name, word in zip(names, words):
            columns[name].append(float(word))
    return columns


# Each waveform is taken as the parabola through three neighbouring samples and
# the crossing is found by bisection, so the figure does not rest on the
# bench's straight-line interpolation.
def parabola(times, values, k):
    first = min(max(k - 1, 0), len(times) - 3)
    points = list(zip(times[first:first + 3], values[first:first + 3]))

    def value(t):
        total = 0.0
        for i, (ti, vi) in enumerate(points):
            weight = 1.0
            for j, (tj, _) in enumerate(points):
                if i != j:
                    weight *= (t - tj) / (ti - tj)
            total += weight * vi
        return total

    return value


def crossing(columns, upper, lower, start, stop):
    times = columns["time"]
    a, b = columns[upper], columns[lower]
    for k in range(1, len(times)):
        if times[k - 1] < start or times[k] > stop:
            continue
        if a[k - 1] - b[k - 1] < 0 <= a[k] - b[k]:
            fa, fb = parabola(times, a, k), parabola(times, b, k)
            low, high = times[k - 1], times[k]
            for _ in range(60):
                middle = 0.5 * (low + high)
                if fa(middle) - fb(middle) < 0:
                    low = middle
                else:
                    high = middle
            return 0.5 * (low + high)
    raise SystemExit(f"no crossing of {upper} over {lower} between {start:g} s and {stop:g} s")


def main(argv):
    if len(argv) != 8:
        raise SystemExit(USAGE)
    path, start, stop, signal, footer, output, header = argv[1], float(argv[2]), float(argv[3]), *argv[4:]
    columns = read(path)
    for name in (signal, footer, output, header):
        if name not in columns:
            raise SystemExit(f"{path}: no column {name}")
    begin = crossing(columns, signal, footer, start, stop)
    # the output falls through the header node: the header node rises past it
    end = crossing(columns, header, output, begin, stop)
    print(f"t_f = {end - begin:.9g}")


if __name__ == "__main__":
    main(sys.argv)

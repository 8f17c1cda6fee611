"""Wall time and peak memory of MPR against full-network AWE, each engine in a fresh interpreter, and
the wall time of `python -m belowrail reduce` with and without --awe on a file of many routed-like nets."""
import argparse
import json
from pathlib import Path
import shutil
import subprocess
import sys
import tempfile
import time

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# this checkout, not an installed copy
sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "cases")]

import make_nets  # noqa: E402

import belowrail  # noqa: E402
from belowrail.mpr import transfer  # noqa: E402

# time and memory of MPR against AWE
TIME_RATIO = 2.0
MEMORY_RATIO = 1 / 20
# reduce --awe against the plain command (design review R2-8)
AWE_RATIO = 2.0
# one engine at one size
TIMEOUT = 1200


def peak_rss():
    """VmHWM of this process in bytes."""
    for line in Path("/proc/self/status").read_text().splitlines():
        if line.startswith("VmHWM:"):
            return int(line.split()[1]) * 1024
    raise RuntimeError("no VmHWM in /proc/self/status")


def child(engine, path, nets):
    """Runs one engine in this interpreter; prints its figures as one JSON line."""
    from belowrail.mpr import awe
    from belowrail.mpr.eliminate import reduce
    from belowrail.mpr.spef import Spef
    import scipy.sparse.linalg  # noqa: F401

    result = {"engine": engine, "frontier": None, "moments": None}
    if engine != "baseline":
        start = time.perf_counter()
        spef = Spef(path)
        pins = [pin for net in nets for pin in spef.pins(net)]
        values = transfer.sources(pins, transfer.default_driver(pins, nets[0]))
        if engine == "mpr":
            reduced = reduce(spef, nets)
            moments = transfer.mpr_moments(reduced, values)
            result["frontier"] = list(reduced.frontier)
        else:
            moments = awe.moments(spef, nets, values)
        result["wall"] = time.perf_counter() - start
        result["moments"] = moments.tolist()
    result["peak"] = peak_rss()
    print(json.dumps(result))


def measure(engine, path="", nets=()):
    command = [sys.executable, __file__, "--child", engine, str(path), *nets]
    done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT, check=True)
    return json.loads(done.stdout.strip().splitlines()[-1])


def write_chain(path, sections):
    # the generator's chain: 0.5 ohm, 0.2 fF per section
    make_nets.write_chain(path, sections, resistance=0.5, capacitance=0.2)
    return ("chain",)


def write_lines(path, sections):
    # the paper's lines: 200 ohm, 15 fF, 50 pH, 3 fF coupling per line
    make_nets.write_coupled_lines(path, sections, inductance=True)
    return ("line_a", "line_b")


CASES = {"rc chain": write_chain, "coupled rlc lines": write_lines}


def write_routed(path, count, seed=1):
    """count nets as a router leaves them: a driver pin and 1 to 8 load pins on a random tree of 20 to
    50 ohm resistors through 1 to 3 inner nodes a load, 0.01 to 3 fF on every node, and 0 to 3 coupling
    entries a net to nodes of other nets (six in ten of 0 F, else 0.01 to 0.5 fF), each listed in both
    nets as OpenRCX writes them. Returns the number of pins."""
    random = np.random.default_rng(seed)
    nets, nodes = [], []
    for index in range(count):
        net = make_nets.Net(f"n{index}")
        driver = f"u{index}:Y"
        net.driver(driver, "sg13g2_nand2_1")
        loads = [f"u{index}_{load}:A" for load in range(int(random.integers(1, 9)))]
        for pin in loads:
            net.load(pin, "sg13g2_buf_1")
        inner = [net.node(number) for number in range(1, int(random.integers(len(loads), 3 * len(loads) + 1)) + 1)]
        placed = [driver]
        for node in inner + loads:
            net.res(placed[int(random.integers(len(placed)))], node, float(random.uniform(20.0, 50.0)))
            placed.append(node)
        for node in placed:
            net.cap(node, float(random.uniform(0.01, 3.0)))
        nets.append(net)
        nodes.append(placed)
    for index, net in enumerate(nets):
        for _ in range(int(random.integers(0, 4))):
            other = int(random.integers(count - 1))
            # any net but this one
            other += other >= index
            mine = nodes[index][int(random.integers(len(nodes[index])))]
            theirs = nodes[other][int(random.integers(len(nodes[other])))]
            value = 0.0 if random.random() < 0.6 else float(random.uniform(0.01, 0.5))
            net.cap(mine, value, theirs)
            nets[other].cap(theirs, value, mine)
    make_nets.write_nets(path, f"routed_{count}", nets)
    return sum(len(net.connections) for net in nets)


def command_wall(path, options, repeat):
    """Wall times of `python -m belowrail reduce path *options`, interpreter start included; a run that
    fails raises."""
    command = [sys.executable, "-m", "belowrail", "reduce", str(path), *options]
    times = []
    for _ in range(repeat):
        start = time.perf_counter()
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
        times.append(time.perf_counter() - start)
        if done.returncode:
            tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-5:])
            raise RuntimeError(f"{' '.join(command)} exited with {done.returncode}:\n{tail}")
    return times


def routed_case(folder, count, repeat):
    """Table rows and the verdict of reduce with and without --awe on count routed-like nets."""
    path = folder / f"routed_{count}.spef"
    pins = write_routed(path, count)
    size = f"{count} nets, {pins} pins, {path.stat().st_size / 1e6:.2f} MB SPEF"
    walls = {label: command_wall(path, options, repeat) for label, options in (("plain", []), ("--awe", ["--awe"]))}
    path.unlink()
    medians = {label: float(np.median(times)) for label, times in walls.items()}
    rows = [f"| routed-like nets | {size} | reduce {label} | {medians[label]:.2f} | "
            f"{', '.join(f'{value:.2f}' for value in times)} |" for label, times in walls.items()]
    ratio = medians["--awe"] / medians["plain"]
    verdict = (f"routed-like nets: reduce --awe / plain {ratio:.2f} (target <= {AWE_RATIO:g}, "
               f"{'met' if ratio <= AWE_RATIO else 'missed'})")
    return rows, verdict


def megabytes(count):
    return count / 2**20


def main(argv=None):
    arguments = argparse.ArgumentParser(description=__doc__)
    arguments.add_argument("--chain", type=int, default=10**6, help="RC sections of the chain")
    arguments.add_argument("--lines", type=int, default=10**5, help="RLC sections of each coupled line")
    arguments.add_argument("--routed", type=int, default=500, help="nets of the routed-like file")
    arguments.add_argument("--repeat", type=int, default=3, help="runs of each reduce command; the median is shown")
    arguments.add_argument("--cases", default="chain,lines,routed",
                           help="cases to run, of chain, lines and routed (default all)")
    arguments.add_argument("--child", nargs="+", help=argparse.SUPPRESS)
    options = arguments.parse_args(argv)
    if options.child:
        engine, *rest = options.child
        child(engine, rest[0] if rest else "", tuple(rest[1:]))
        return 0

    chosen = [name for name in options.cases.split(",") if name]
    unknown = sorted(set(chosen) - {"chain", "lines", "routed"})
    if unknown or not chosen:
        arguments.error(f"--cases takes chain, lines and routed, not {', '.join(unknown) or 'nothing'}")
    if options.routed < 2 or options.repeat < 1:
        arguments.error("--routed takes 2 nets or more and --repeat 1 run or more")
    engines = [(name, sections) for key, name, sections in (("chain", "rc chain", options.chain),
                                                             ("lines", "coupled rlc lines", options.lines))
               if key in chosen]
    print(f"belowrail from {Path(belowrail.__file__).parent}")
    verdicts = []
    folder = Path(tempfile.mkdtemp(prefix="bench_mpr_"))
    try:
        if engines:
            baseline = measure("baseline")["peak"]
            print(f"interpreter baseline (numpy, scipy.sparse.linalg, belowrail.mpr imported): "
                  f"{megabytes(baseline):.1f} MB peak RSS")
            print()
            print("| case | size | engine | wall s | peak RSS MB | above baseline MB | frontier peak "
                  "(nodes, branches) | worst Elmore difference |")
            print("|---|---|---|---|---|---|---|---|")
        for name, sections in engines:
            path = folder / f"{name.replace(' ', '_')}_{sections}.spef"
            nets = CASES[name](path, sections)
            size = f"{sections} sections, {path.stat().st_size / 1e6:.1f} MB SPEF"
            figures = {engine: measure(engine, path, nets) for engine in ("mpr", "awe")}
            path.unlink()
            gaps = transfer.differences(np.array(figures["mpr"]["moments"]), np.array(figures["awe"]["moments"]))
            worst = float(np.nanmax(gaps[:, -1]))
            for engine, label in (("mpr", "MPR"), ("awe", "AWE")):
                figure = figures[engine]
                frontier = "-" if figure["frontier"] is None else ", ".join(map(str, figure["frontier"]))
                print(f"| {name} | {size} | {label} | {figure['wall']:.2f} | {megabytes(figure['peak']):.1f} | "
                      f"{megabytes(figure['peak'] - baseline):.1f} | {frontier} | {worst:.2e} |")
            time_ratio = figures["mpr"]["wall"] / figures["awe"]["wall"]
            memory_ratio = (figures["mpr"]["peak"] - baseline) / (figures["awe"]["peak"] - baseline)
            raw_ratio = figures["mpr"]["peak"] / figures["awe"]["peak"]
            verdicts.append(f"{name}: time MPR/AWE {time_ratio:.2f} (target <= {TIME_RATIO:g}, "
                            f"{'met' if time_ratio <= TIME_RATIO else 'missed'}); memory above baseline "
                            f"MPR/AWE {memory_ratio:.3f} (target <= {MEMORY_RATIO:g}, "
                            f"{'met' if memory_ratio <= MEMORY_RATIO else 'missed'}), raw {raw_ratio:.3f}")
        if "routed" in chosen:
            rows, verdict = routed_case(folder, options.routed, options.repeat)
            print()
            print(f"| case | size | command | wall s, median of {options.repeat} | each run s |")
            print("|---|---|---|---|---|")
            print("\n".join(rows))
            verdicts.append(verdict)
    finally:
        shutil.rmtree(folder)
    print()
    for line in verdicts:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())

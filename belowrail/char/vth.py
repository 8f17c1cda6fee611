"""Threshold of the kit's lv devices by the constant-current method, and the low-supply corner list.

`python -m belowrail vth` sweeps V_GS of sg13_lv_nmos and sg13_lv_pmos (W = 1 um, L = 0.13 um, section
mos_tt of cornerMOSlv) at -40, 25 and 125 C, at |V_DS| = 1.2 V and 50 mV, in steps of 1 mV, and takes
V_th where |I_D| = 100 nA x W/L, interpolated in log |I_D| between the two sweep points around it.
Each threshold is checked by an operating-point run at the extracted V_GS, which must give the
criterion current within 1%, with the device's own sign (into the nmos drain, out of the pmos drain).

The thresholds at |V_DS| = 1.2 V set the corners: that is the drain bias of the sweep that the plan
names, and it gives the lower threshold of the two (drain-induced barrier lowering), so the lowest
corner is the first supply at which the devices are at the criterion with a full drain swing. The
50 mV figures are reported beside them. The command writes belowrail/char/corners.toml (the
thresholds and the corner list derived from them, read by corners.py) and reports/vth.md.
"""
from dataclasses import dataclass
from pathlib import Path
import math
import re

from . import spice
from .corners import (Corner, FACTOR_CELLS, SUPPLY_STEP, SUPPLY_TOP, SUPPLY_CI, CORNER_TEMPS, derive,
                      write_corner_file)

DEVICES = {"sg13_lv_nmos": 1, "sg13_lv_pmos": -1}
TEMPS = (-40, 25, 125)
DRAIN_BIASES = (1.2, 0.05)
# which |V_DS| sets the corners: the full drain swing of the plan's sweep
CORNER_VDS = 1.2
WIDTH = 1e-6
LENGTH = 0.13e-6
CURRENT_PER_SQUARE = 100e-9
GATE_STEP = 1e-3
GATE_END = 1.2
# the operating-point current at the extracted V_GS must be the criterion within this share
OP_TOLERANCE = 0.01
PROCESS = "tt"


class ThresholdError(RuntimeError):
    pass


def criterion_current(width=WIDTH, length=LENGTH):
    return CURRENT_PER_SQUARE * width / length


@dataclass(frozen=True)
class Threshold:
    device: str
    temp: float
    vds: float
    vth: float


def read_sweep(path):
    """(V_GS list, I_D list) from an ngspice wrdata file with a header line; a garbled line is an error."""
    path = Path(path)
    if not path.is_file():
        raise ThresholdError(f"{path}: sweep data missing")
    gate, current = [], []
    lines = path.read_text().splitlines()
    if not lines or "id" not in lines[0].split():
        raise ThresholdError(f"{path}:1: no header line naming id")
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != 2:
            raise ThresholdError(f"{path}:{number}: expected two columns: {line.strip()[:80]}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ThresholdError(f"{path}:{number}: unparsed number: {line.strip()[:80]}") from None
        if not all(math.isfinite(value) for value in values):
            raise ThresholdError(f"{path}:{number}: not finite: {line.strip()[:80]}")
        gate.append(values[0])
        current.append(values[1])
    if len(gate) < 2:
        raise ThresholdError(f"{path}: fewer than two sweep points")
    return gate, current


def crossing(gate, current, target, sign, where="sweep"):
    """V_GS where sign x I_D first reaches target, by linear interpolation of log(sign x I_D).

    gate runs away from 0 (up for nmos, down for pmos). Steps wider than GATE_STEP, a current of the
    wrong sign, a sweep that never reaches the target or starts above it are errors.
    """
    if sign not in (1, -1):
        raise ThresholdError(f"{where}: sign must be 1 or -1")
    for k in range(1, len(gate)):
        step = (gate[k] - gate[k - 1]) * sign
        if step <= 0 or step > GATE_STEP * (1 + 1e-6):
            raise ThresholdError(f"{where}: sweep step {gate[k] - gate[k - 1]:.4g} V at point {k + 1} is not a step of "
                                 f"at most {GATE_STEP * 1e3:g} mV away from 0")
    signed = [value * sign for value in current]
    wrong = [k for k, value in enumerate(signed) if gate[k] * sign > 0.5 * GATE_END and value <= 0]
    if wrong:
        raise ThresholdError(f"{where}: the drain current has the wrong sign at V_GS = {gate[wrong[0]]:g} V; "
                             "the device or its terminals are not the ones named")
    if signed[0] >= target:
        # an off device passes far less than the criterion at V_GS = 0; a model with the other device's
        # biasing conducts through its forward-biased drain junction (about 17 mA at 25 C)
        raise ThresholdError(f"{where}: the current at the first point already exceeds {target:.4g} A "
                             f"({current[0]:.4g} A at V_GS = {gate[0]:g} V): the device or its terminals are not the "
                             "ones named")
    for k in range(1, len(gate)):
        if signed[k] >= target:
            low, high = signed[k - 1], signed[k]
            if low <= 0:
                share = (target - low) / (high - low)
            else:
                share = (math.log(target) - math.log(low)) / (math.log(high) - math.log(low))
            return gate[k - 1] + share * (gate[k] - gate[k - 1])
    raise ThresholdError(f"{where}: the current never reaches {target:.4g} A up to V_GS = {gate[-1]:g} V")


def _header(temp):
    return spice.header(Corner(f"vth_{temp:g}", PROCESS, GATE_END, temp))


def sweep(device, temp, vds, folder):
    """Run one V_GS sweep; (V_GS, I_D) lists."""
    sign = DEVICES[device]
    deck = spice.render("vth_sweep", header=_header(temp).rstrip(), device=device, vds=f"{vds:g}", temp=f"{temp:g}",
                        w=f"{WIDTH:g}", l=f"{LENGTH:g}", drain=f"{sign * vds:g}", gate_end=f"{sign * GATE_END:g}",
                        gate_step=f"{sign * GATE_STEP:g}", data="sweep.txt")
    spice.run(deck, folder)
    return read_sweep(Path(folder) / "sweep.txt")


def operating_current(device, temp, vds, vgs, folder):
    """I_D into the drain at one V_GS, from an operating-point run."""
    sign = DEVICES[device]
    deck = spice.render("vth_op", header=_header(temp).rstrip(), device=device, temp=f"{temp:g}", w=f"{WIDTH:g}",
                        l=f"{LENGTH:g}", drain=f"{sign * vds:g}", vgs=f"{vgs:.9g}")
    spice.run(deck, folder)
    log = Path(folder) / "deck.log"
    return spice.parse(log.read_text(), ["id"], log)["id"]


def check_operating_point(device, current, tolerance=OP_TOLERANCE, where="operating point"):
    """The operating-point current must carry the device's sign and be the criterion within tolerance."""
    sign = DEVICES[device]
    target = criterion_current()
    if current * sign <= 0:
        raise ThresholdError(f"{where}: {device} drain current {current:.4g} A has the wrong sign")
    error = abs(abs(current) - target) / target
    if error > tolerance:
        raise ThresholdError(f"{where}: {device} drain current {abs(current):.5g} A differs from "
                             f"{target:.5g} A by {error * 100:.3f}%, over {tolerance * 100:g}%")
    return error


def extract(folder, pool_map):
    """Every device, temperature and drain bias: [(Threshold, op current, op error)]."""
    folder = Path(folder)
    keys = [(device, temp, vds) for device in DEVICES for temp in TEMPS for vds in DRAIN_BIASES]
    sweeps = pool_map(lambda key: sweep(*key, folder / _label(*key) / "sweep"), keys)
    results = []
    thresholds = []
    for key, (gate, current) in zip(keys, sweeps):
        device = key[0]
        vth = crossing(gate, current, criterion_current(), DEVICES[device], where=str(folder / _label(*key)))
        thresholds.append(Threshold(device, key[1], key[2], vth))
    currents = pool_map(lambda item: operating_current(item.device, item.temp, item.vds, item.vth,
                                                       folder / _label(item.device, item.temp, item.vds) / "op"),
                        thresholds)
    for item, current in zip(thresholds, currents):
        error = check_operating_point(item.device, current, where=str(folder / _label(item.device, item.temp, item.vds)))
        results.append((item, current, error))
    return results


def _label(device, temp, vds):
    return f"{device}_{temp:g}C_{vds * 1e3:g}mV"


def write_report(path, results, corners, command, commit, scaling=()):
    by_key = {(item.device, item.temp, item.vds): (item, current, error) for item, current, error in results}
    target = criterion_current()
    lines = ["# Threshold of the lv devices and the low-supply corners", "",
             f"Generated by `{command}` at commit {commit}; do not edit by hand. The same command writes "
             "belowrail/char/corners.toml, which corners.py reads.", "",
             f"Method: constant current. sg13_lv_nmos and sg13_lv_pmos, W = {WIDTH * 1e6:g} um, "
             f"L = {LENGTH * 1e6:g} um, cornerMOSlv section mos_{PROCESS}; source and bulk at 0 V. V_GS is swept "
             f"from 0 to {GATE_END:g} V (negative for pmos) in {GATE_STEP * 1e3:g} mV steps, and V_th is the V_GS at "
             f"which |I_D| = 100 nA x W/L = {target * 1e9:.2f} nA, interpolated in log |I_D| between the two sweep "
             "points around it. Each V_th is checked by an operating-point run at that V_GS, which must give "
             f"|I_D| within {OP_TOLERANCE * 100:g}% of the criterion, into the nmos drain and out of the pmos drain.",
             "", "| device | temperature (C) | V_th at abs(V_DS) = 1.2 V (V) | V_th at 50 mV (V) | "
             "DIBL shift (mV) | operating-point error at 1.2 V (%) | at 50 mV (%) |",
             "|---|---|---|---|---|---|---|"]
    for device in DEVICES:
        for temp in TEMPS:
            high, _, high_error = by_key[(device, temp, 1.2)]
            low, _, low_error = by_key[(device, temp, 0.05)]
            lines.append(f"| {device} | {temp:g} | {abs(high.vth):.4f} | {abs(low.vth):.4f} | "
                         f"{(abs(low.vth) - abs(high.vth)) * 1e3:.1f} | {high_error * 100:.3f} | {low_error * 100:.3f} |")
    lines += ["", f"The corners follow the thresholds at abs(V_DS) = {CORNER_VDS:g} V. The 50 mV threshold is higher by "
              "the drain-induced barrier lowering; it is reported and sets nothing.", "",
              f"Corner list, per temperature: from {SUPPLY_TOP:.2f} V down to the larger of the two devices' "
              f"thresholds, rounded up to 10 mV, in equal steps of at most {SUPPLY_STEP:.2f} V, with "
              f"{SUPPLY_CI:.2f} V on the list; process {PROCESS}.", "",
              "| temperature (C) | threshold supply (V) | corners |", "|---|---|---|"]
    for temp in CORNER_TEMPS:
        names = [corner.name for corner in corners if corner.temp == temp]
        lowest = min(corner.vdd for corner in corners if corner.temp == temp)
        lines.append(f"| {temp:g} | {lowest:.2f} | {', '.join(names)} |")
    # the supply scaling section, as scaling.report_lines writes it
    lines += list(scaling)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def main(arguments):
    """python -m belowrail vth: sweeps, checks, corner file, the supply scaling of sg13g2_dfrbp_1 and the report."""
    from concurrent.futures import ThreadPoolExecutor
    from . import scaling
    from .flow import commit
    folder = Path(arguments.build).resolve() / "vth"
    jobs = arguments.jobs
    # the scaling needs the extracted flip-flop: a missing netlist stops the command before any sweep
    netlist = scaling.netlist()

    def pool_map(function, items):
        with ThreadPoolExecutor(max_workers=jobs) as executor:
            return list(executor.map(function, items))

    results = extract(folder, pool_map)
    thresholds = [item for item, _, _ in results]
    corners = derive(thresholds, CORNER_VDS)
    command = "python -m belowrail vth"
    revision = commit()
    write_corner_file(arguments.corner_file, thresholds, corners, CORNER_VDS, FACTOR_CELLS, command, revision)
    print(f"wrote {arguments.corner_file}")
    rows, pool = scaling.run(corners, netlist, folder / "scaling", jobs)
    plot = scaling.plot(rows, folder / "supply_scaling.png")
    print(f"wrote {plot}")
    shown = plot.relative_to(Path.cwd()) if plot.is_relative_to(Path.cwd()) else plot
    section = scaling.report_lines(rows, command, revision, shown, pool)
    report = write_report(arguments.report, results, corners, command, revision, section)
    print(f"wrote {report}")
    return results, corners

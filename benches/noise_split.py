"""Split of the noise bench's estimate by device group, from one of the bench's run folders."""
import math
import struct
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, run_post  # noqa: E402
from noise_post import BENCH_DC_PF, fold_weights, read_point  # noqa: E402

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
CELL_GROUPS = {
    "cmfb": "common-mode feedback",
    "chopper": "chopper switches",
    "out_buffer": "buffers, back at the hold node",
    "bias": "bias cell and VCMO divider",
    "exc_driver": "drivers, trim bank and latch",
    "trim_bank": "drivers, trim bank and latch",
    "strongarm": "drivers, trim bank and latch",
}
OUTPUT_BUFFERS = "buffers, own noise at 1 kHz"
FLICKER_SUFFIXES = ("_flicker", "_1overf")


def read_raw(path):
    """Names and columns of an ngspice raw file of real vectors, binary or ASCII."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    data = path.read_bytes()
    marks = [(data.find(mark), mark) for mark in (b"Binary:\n", b"Values:\n") if data.find(mark) >= 0]
    if not marks:
        raise MeasureError(f"{path}: no values")
    start, mark = min(marks)
    offset, binary = start + len(mark), mark == b"Binary:\n"
    header = data[:start].decode(errors="replace").splitlines()
    names, count, points = [], 0, 0
    try:
        for index, line in enumerate(header):
            if line.startswith("Flags:") and "real" not in line:
                raise MeasureError(f"{path}: not a real plot")
            if line.startswith("No. Variables:"):
                count = int(line.split(":")[1])
            elif line.startswith("No. Points:"):
                points = int(line.split(":")[1])
            elif line.startswith("Variables:"):
                names = [entry.split()[1] for entry in header[index + 1:index + 1 + count]]
    except (ValueError, IndexError):
        raise MeasureError(f"{path}: garbled header") from None
    if not count or not points or len(names) != count:
        raise MeasureError(f"{path}: garbled header")
    if binary:
        size = 8 * count * points
        if len(data) - offset < size:
            raise MeasureError(f"{path}: {len(data) - offset} bytes of values, expected {size}")
        values = struct.unpack_from(f"<{count * points}d", data, offset)
    else:
        words = data[offset:].split()
        numbers = [word for index, word in enumerate(words) if index % (count + 1) != 0]
        if len(numbers) != count * points:
            raise MeasureError(f"{path}: {len(numbers)} values, expected {count * points}")
        try:
            values = [float(word.split(b",")[0]) for word in numbers]
        except ValueError:
            raise MeasureError(f"{path}: a value is not a number") from None
    if any(math.isnan(value) for value in values):
        raise MeasureError(f"{path}: nan")
    # a device may hold two generators of one name (PSP's two flicker terms), which add
    columns = {}
    for index, name in enumerate(names):
        column = [values[point * count + index] for point in range(points)]
        if name in columns and name != "frequency":
            columns[name] = [old + new for old, new in zip(columns[name], column)]
        else:
            columns[name] = column
    return columns


def device_totals(names):
    """The per-device vectors of a noise plot: onoise_ names that no shorter onoise_ name extends with _generator."""
    known = {name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"}
    devices = []
    for name in sorted(known):
        if not any(name[index] == "_" and name[:index] in known for index in range(len("onoise_") + 1, len(name))):
            devices.append(name)
    return devices


def read_netlist(*paths):
    """Instances of each subcircuit of the files, and of the top level under the key None.

    Each instance is (nets, model) in lower case; for a kit or project subcircuit the model is its name.
    """
    cells = {None: {}}
    current = None
    lines = []
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise MeasureError(f"{path}: missing")
        for line in path.read_text().splitlines():
            line = line.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    for line in lines:
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = words[1]
            cells[current] = {}
        elif words[0] == ".ends":
            current = None
        elif words[0][0] in "xmrc" and not words[0].startswith("."):
            plain = [word for word in words[1:] if "=" not in word]
            if words[0][0] == "x":
                cells[current][words[0]] = (plain[:-1], plain[-1])
            else:
                cells[current][words[0]] = (plain[:2], words[0][0])
    return cells


def stage_one_group(nets, model):
    """Group of one device of charge_amp from its gate and channel nets; a net it does not know fails."""
    if model == "cap_cmim":
        return "capacitors' series resistance"
    drain, gate, source = nets[0], nets[1], nets[2]
    channel = {drain, source}
    if channel == {gate}:
        return "dummies"
    if gate in ("cip", "cim"):
        return "input pair"
    if gate == "vcmfb":
        return "folding sinks"
    if gate in ("rst", "rstb"):
        return "reset switches"
    if gate in ("cn", "cp") and channel & {"vop", "von"}:
        return "cascodes"
    if gate == "bp" and "tail" in channel:
        return "tail source"
    if gate == "bp" and channel & {"t1", "t2"}:
        return "PMOS current sources"
    if gate in ("ib", "bp", "cn", "cp") and channel <= {"ib", "bp", "cn", "cp", "vdd", "vss"}:
        return "stage-one bias"
    raise MeasureError(f"a charge_amp device on {drain} {gate} {source} fits no group")


def group_of(vector, netlist):
    """Device group of one per-device noise vector, named as ngspice does (onoise_n.xamp.x6.nsg13_hv_pmos)."""
    path = vector[len("onoise_"):].split(".")
    if len(path) == 1:
        return "bench sources"
    top = path[1]
    if top not in netlist[None]:
        raise MeasureError(f"{vector}: no instance {top} in the bench")
    cell = netlist[None][top][1]
    if cell == "sample_hold":
        instance = netlist["sample_hold"].get(path[2]) if len(path) > 3 else None
        return "capacitors' series resistance" if instance and instance[1] == "cap_cmim" else "sample-and-hold switches"
    if cell == "charge_amp":
        if len(path) < 4 or path[2] not in netlist.get("charge_amp", {}):
            raise MeasureError(f"{vector}: not a device of charge_amp's netlist")
        nets, model = netlist["charge_amp"][path[2]]
        if model not in MOS_MODELS + ("cap_cmim",):
            raise MeasureError(f"{vector}: unknown device {model} in charge_amp")
        return stage_one_group(nets, model)
    # the quiet buffer that gives the buffers' own noise sits apart from the hold nodes
    if top == "xbufq":
        return "bench sources"
    if cell not in CELL_GROUPS:
        raise MeasureError(f"{vector}: no group for cell {cell}")
    return CELL_GROUPS[cell]


def split(folder):
    """Folded power at the hold node per group and the buffers' own power at 1 kHz, in V^2/Hz, and the total."""
    folder = Path(folder)
    netlist = read_netlist(folder / "run.sp", folder / "cells.spice")
    hold = read_raw(folder / "noise_hold_devices.raw")
    frequency = hold.get("frequency")
    if not frequency or "onoise_spectrum" not in hold:
        raise MeasureError("noise_hold_devices.raw: no frequency or onoise_spectrum")
    weights = fold_weights(frequency)

    def folded(values):
        return sum(weight * value for weight, value in zip(weights, values))

    groups, flicker, negative = {}, {}, []
    for vector in device_totals(hold):
        group = group_of(vector, netlist)
        groups[group] = groups.get(group, 0.0) + folded(hold[vector])
        flicker[group] = flicker.get(group, 0.0) + sum(
            folded(hold[vector + suffix]) for suffix in FLICKER_SUFFIXES if vector + suffix in hold)
        if min(hold[vector]) < 0:
            negative.append(vector)
    total = folded(hold["onoise_spectrum"])
    if abs(sum(groups.values()) / total - 1) > 1e-6:
        raise MeasureError(f"the devices add up to {sum(groups.values()):.6g} V^2/Hz, the total is {total:.6g}")

    buffers = read_raw(folder / "noise_buffer_devices.raw")
    if "onoise_spectrum" not in buffers or len(buffers["onoise_spectrum"]) != 1:
        raise MeasureError("noise_buffer_devices.raw: not one point of onoise_spectrum")
    groups[OUTPUT_BUFFERS] = 2 * buffers["onoise_spectrum"][0]
    flicker[OUTPUT_BUFFERS] = 2 * sum(buffers[vector + suffix][0] for vector in device_totals(buffers)
                                      for suffix in FLICKER_SUFFIXES if vector + suffix in buffers)
    return groups, flicker, total + groups[OUTPUT_BUFFERS], negative


def main(folder):
    groups, flicker, total, negative = split(folder)
    sensitivity = read_point(Path(folder) / "noise_gain.dat") / BENCH_DC_PF
    print(f"{'group':40s} {'nV/rtHz':>9s} {'zF/rtHz':>9s} {'share %':>8s} {'flicker %':>9s}")
    for group, power in sorted(groups.items(), key=lambda item: -item[1]):
        density = math.sqrt(max(power, 0.0))
        own = 100 * flicker[group] / power if power > 0 else 0.0
        print(f"{group:40s} {1e9 * density:9.3f} {1e9 * density / sensitivity:9.3f} {100 * power / total:8.3f} {own:9.1f}")
    print(f"{'total':40s} {1e9 * math.sqrt(total):9.3f} {1e9 * math.sqrt(total) / sensitivity:9.3f} "
          f"{100.0:8.3f} {100 * sum(flicker.values()) / total:9.1f}")
    print(f"devices with a negative density: {', '.join(negative) if negative else 'none'}")


if __name__ == "__main__":
    run_post("noise_split", main)

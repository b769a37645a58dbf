import math
import struct
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import noise_post  # noqa: E402
import noise_split  # noqa: E402
from measure import MeasureError  # noqa: E402

BENCH = """noise: a bench
Vrefp refp 0 dc 2.65 ac 1
Rrefp refp vrefp 20
Xamp vdd 0 ib cip cim vop von vcmfb lo hi vcmo lo hi charge_amp
Xsh vdd 0 chp chn hp hn hi lo sample_hold
XbufQ vdd 0 ib_quiet quiet outq out_buffer
Xodd vdd 0 a b odd_cell
.end
"""

# schematic-style names with a drain and source swapped, as an extraction writes them
CELLS = """.subckt charge_amp VDD VSS IB CIP CIM VOP VON VCMFB RST RSTB VCMO
XMP1 F1 CIP TAIL TAIL sg13_hv_pmos w=1000u l=0.5u ng=100   $ input
X7 tail cim f2 tail sg13_hv_pmos w=10u
+ l=0.5u
XMN1 F1 VCMFB VSS VSS sg13_hv_nmos w=198u l=4u ng=22
XMNC1 VON CN F1 VSS sg13_hv_nmos w=80u l=2u ng=8
XMNB2 CN CN VSS VSS sg13_hv_nmos w=1u l=3u ng=1
XMPT1 T1 BP VDD VDD sg13_hv_pmos w=33u l=1u ng=3
XMPT TAIL BP VDD VDD sg13_hv_pmos w=297u l=1u ng=27
X5 tail tail tail tail sg13_hv_pmos w=10u l=0.5u
XMSN1 CIP RST VON VSS sg13_hv_nmos w=20u l=0.45u ng=5
XCL1 VON VSS cap_cmim w=90u l=90u
.ends charge_amp
.subckt sample_hold VDD VSS INP INN OUTP OUTN SH SHB
XMN1 INP SH OUTP VSS sg13_hv_nmos w=6u l=0.45u ng=3
XCP1 OUTP VSS cap_cmim w=25.77u l=25.77u
.ends sample_hold
"""

GROUPS = {
    "onoise_n.xamp.xmp1.nsg13_hv_pmos": "input pair",
    "onoise_n.xamp.x7.nsg13_hv_pmos": "input pair",
    "onoise_n.xamp.xmn1.nsg13_hv_nmos": "folding sinks",
    "onoise_n.xamp.xmnc1.nsg13_hv_nmos": "cascodes",
    "onoise_n.xamp.xmnb2.nsg13_hv_nmos": "stage-one bias",
    "onoise_n.xamp.xmpt1.nsg13_hv_pmos": "PMOS current sources",
    "onoise_n.xamp.xmpt.nsg13_hv_pmos": "tail source",
    "onoise_n.xamp.x5.nsg13_hv_pmos": "dummies",
    "onoise_n.xamp.xmsn1.nsg13_hv_nmos": "reset switches",
    "onoise_r.xamp.xcl1.r1": "capacitors' series resistance",
    "onoise_n.xsh.xmn1.nsg13_hv_nmos": "sample-and-hold switches",
    "onoise_r.xsh.xcp1.r1": "capacitors' series resistance",
    "onoise_rrefp": "bench sources",
}


def write_raw(path, columns, binary=True):
    names = list(columns)
    points = len(columns[names[0]])
    header = ["Title: noise", "Plotname: Noise Spectral Density Curves", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage^2-density" for index, name in enumerate(names)]
    if binary:
        values = [columns[name][point] for point in range(points) for name in names]
        path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + struct.pack(f"<{len(values)}d", *values))
    else:
        lines = []
        for point in range(points):
            lines.append(f" {point}\t{columns[names[0]][point]:.12e}")
            lines += [f"\t{columns[name][point]:.12e}" for name in names[1:]]
        path.write_text("\n".join(header) + "\nValues:\n" + "\n".join(lines) + "\n")


def bench_folder(folder, devices, extra=()):
    """A run folder in which every device has the density 1e-16 V^2/Hz, a tenth of it flicker."""
    frequency = [1e3 * 10 ** (index / 20) for index in range(141)]
    flat = [1e-16] * len(frequency)
    columns = [("frequency", frequency)]
    for vector in devices:
        columns += [(vector, flat), (vector + "_flicker", [0.0] * len(frequency)), (vector + "_idid", [0.9e-16] * len(frequency))]
    # PSP lists two flicker generators under one name
    columns += [(vector + "_flicker", [0.1e-16] * len(frequency)) for vector in devices]
    columns += [("onoise_spectrum", [1e-16 * len(devices)] * len(frequency))]
    columns += list(extra)
    (folder / "run.sp").write_text(BENCH)
    (folder / "cells.spice").write_text(CELLS)
    (folder / "noise_gain.dat").write_text(" 2.0e+04  3.0e-01 \n")
    write_raw_list(folder / "noise_hold_devices.raw", columns)
    write_raw(folder / "noise_buffer_devices.raw", {"frequency": [1e3], "onoise_spectrum": [3e-15],
                                                    "onoise_n.xbufq.xmn3.nsg13_hv_nmos": [3e-15],
                                                    "onoise_n.xbufq.xmn3.nsg13_hv_nmos_flicker": [2e-15]})
    return frequency


def write_raw_list(path, columns):
    names = [name for name, _ in columns]
    points = len(columns[0][1])
    header = ["Title: noise", "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage^2-density" for index, name in enumerate(names)]
    values = [column[point] for point in range(points) for _, column in columns]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + struct.pack(f"<{len(values)}d", *values))


def test_device_totals_leave_out_generators():
    names = ["frequency", "onoise_spectrum", "onoise_n.xamp.x1.nsg13_hv_pmos", "onoise_n.xamp.x1.nsg13_hv_pmos_idid",
             "onoise_n.xamp.x10.nsg13_hv_pmos", "onoise_rrefp", "onoise_rrefp_thermal", "onoise_rclk_load"]
    assert noise_split.device_totals(names) == ["onoise_n.xamp.x1.nsg13_hv_pmos", "onoise_n.xamp.x10.nsg13_hv_pmos",
                                                "onoise_rclk_load", "onoise_rrefp"]


def test_groups_from_gate_and_channel_nets(tmp_path):
    (tmp_path / "run.sp").write_text(BENCH)
    (tmp_path / "cells.spice").write_text(CELLS)
    netlist = noise_split.read_netlist(tmp_path / "run.sp", tmp_path / "cells.spice")
    assert netlist["charge_amp"]["x7"] == (["tail", "cim", "f2", "tail"], "sg13_hv_pmos")
    for vector, group in GROUPS.items():
        assert noise_split.group_of(vector, netlist) == group, vector
    assert noise_split.group_of("onoise_n.xbufq.xmn3.nsg13_hv_nmos", netlist) == "bench sources"


def test_device_on_an_unknown_net_fails():
    with pytest.raises(MeasureError):
        noise_split.stage_one_group(["von", "bias_renamed", "f1", "vss"], "sg13_hv_nmos")


def test_device_outside_the_netlist_fails(tmp_path):
    (tmp_path / "run.sp").write_text(BENCH)
    (tmp_path / "cells.spice").write_text(CELLS)
    netlist = noise_split.read_netlist(tmp_path / "run.sp", tmp_path / "cells.spice")
    for vector in ("onoise_n.xamp.x99.nsg13_hv_pmos", "onoise_n.xgone.x1.nsg13_hv_pmos", "onoise_n.xodd.x1.nsg13_hv_pmos"):
        with pytest.raises(MeasureError):
            noise_split.group_of(vector, netlist)


@pytest.mark.parametrize("binary", [True, False])
def test_raw_reader_adds_generators_of_one_name(tmp_path, binary):
    path = tmp_path / "plot.raw"
    write_raw_list(path, [("frequency", [1e3, 2e3]), ("onoise_a", [1.0, 2.0]), ("onoise_a_flicker", [0.5, 0.25]),
                          ("onoise_a_flicker", [0.25, 0.5])]) if binary else \
        write_raw(path, {"frequency": [1e3, 2e3], "onoise_a": [1.0, 2.0], "onoise_a_flicker": [0.75, 0.75]}, binary=False)
    columns = noise_split.read_raw(path)
    assert columns["frequency"] == [1e3, 2e3]
    assert columns["onoise_a"] == [1.0, 2.0]
    assert columns["onoise_a_flicker"] == [0.75, 0.75]


def test_truncated_or_missing_raw_fails(tmp_path):
    path = tmp_path / "plot.raw"
    with pytest.raises(MeasureError):
        noise_split.read_raw(path)
    write_raw(path, {"frequency": [1e3, 2e3], "onoise_a": [1.0, 2.0]})
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(MeasureError):
        noise_split.read_raw(path)


def test_split_adds_up_and_refers_the_buffers(tmp_path):
    devices = list(GROUPS)
    frequency = bench_folder(tmp_path, devices)
    groups, flicker, total, negative = noise_split.split(tmp_path)
    folded = sum(noise_post.fold_weights(frequency)) * 1e-16
    assert groups["input pair"] == pytest.approx(2 * folded)
    assert groups["capacitors' series resistance"] == pytest.approx(2 * folded)
    assert flicker["input pair"] == pytest.approx(0.2 * folded)
    # two buffers, each with its own 3e-15 V^2/Hz
    assert groups[noise_split.OUTPUT_BUFFERS] == pytest.approx(6e-15)
    assert flicker[noise_split.OUTPUT_BUFFERS] == pytest.approx(4e-15)
    assert total == pytest.approx(len(devices) * folded + 6e-15)
    assert negative == []


def test_split_fails_when_devices_miss_the_total(tmp_path):
    bench_folder(tmp_path, list(GROUPS), extra=[("onoise_spectrum", [1e-17] * 141)])
    with pytest.raises(MeasureError):
        noise_split.split(tmp_path)

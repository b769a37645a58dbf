import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import bench_cpu  # noqa: E402


def run(folder, *lines):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Doing analysis\nReference value :  1e-06\r\n" + "\n".join(lines) + "\n")


def test_runs_and_logs_add_up(tmp_path, capsys):
    run(tmp_path / "channel" / "tt", "ngspice cpu time 200.50 s")
    run(tmp_path / "channel" / "ss", "ngspice cpu time 100.25 s")
    run(tmp_path / "model" / "tt", "ngspice cpu time 10.00 s", "ngspice cpu time 2.50 s")
    (tmp_path / "model" / "tt" / "command.log").write_text("sensitivity = 3.3\nngspice cpu time 4.00 s\n")
    # a command's own deck logs are in its total already
    (tmp_path / "model" / "tt" / "model_stage1.log").write_text("ngspice cpu time 100.00 s\n")
    found = bench_cpu.bench_cpu(tmp_path)
    assert found == {"channel": (2, pytest.approx(300.75)), "model": (1, pytest.approx(16.5))}
    assert bench_cpu.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("channel") and lines[1].startswith("model")
    assert lines[-1].split() == ["total", "3", "runs", "317.2", "s"]


def test_run_without_cpu_line_fails(tmp_path):
    run(tmp_path / "channel" / "tt", "ngspice cpu time 200.50 s")
    run(tmp_path / "channel" / "ss", "timestep too small")
    with pytest.raises(bench_cpu.LogError):
        bench_cpu.bench_cpu(tmp_path)


def test_garbled_or_missing_folder_fails(tmp_path, capsys):
    run(tmp_path / "noise" / "tt", "ngspice cpu time 1.2.3 s")
    with pytest.raises(bench_cpu.LogError):
        bench_cpu.bench_cpu(tmp_path)
    assert bench_cpu.main([str(tmp_path / "none")]) == 1
    assert "bench_cpu" in capsys.readouterr().err

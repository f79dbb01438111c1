"""ngspice time totals"""

import pytest

from upmixer import cputime

ELAPSED = """No. of Data Rows : 10008
Total elapsed time (seconds) = {seconds} 
Note: Simulation executed from .control section 
"""

BATCH = """Total analysis time (seconds) = 9.5

Total CPU time (seconds) = {seconds}

Total DRAM available = 24103.801 MB.
"""


def write_run(folder, seconds=None, text=None):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n.end\n")
    (folder / "run.log").write_text(text if text is not None else ELAPSED.format(seconds=seconds))


def test_elapsed_total():
    assert cputime.log_seconds(ELAPSED.format(seconds=45.125)) == (45.125, "elapsed")


def test_cpu_total_not_analysis_time():
    assert cputime.log_seconds(BATCH.format(seconds=12.5)) == (12.5, "CPU")


def test_last_total_wins():
    text = ELAPSED.format(seconds=10.0) + ELAPSED.format(seconds=30.0)
    assert cputime.log_seconds(text)[0] == 30.0


@pytest.mark.parametrize("text", ["", "Total analysis time (seconds) = 9.5\n", "Total elapsed time (seconds) = soon\n",
                                  "Total elapsed time (seconds) = nan\n"])
def test_missing_or_garbled_total_fails(text):
    with pytest.raises(cputime.CpuTimeError):
        cputime.log_seconds(text)


def test_sum_per_bench(tmp_path):
    print("building a run folder of five ngspice logs")
    write_run(tmp_path / "spec" / "conversion" / "tt", 60.0)
    write_run(tmp_path / "spec" / "compression" / "tt" / "mode0", 90.0)
    write_run(tmp_path / "spec" / "compression" / "slow" / "mode1", 30.0)
    write_run(tmp_path / "faults" / "filter_cap" / "run" / "spec" / "model_filter" / "fast" / "model_grid", 120.0)
    write_run(tmp_path / "spec" / "isolation" / "tt_1", 6.0)
    (tmp_path / "spec" / "compression" / "tt" / "command.log").write_text("Total elapsed time (seconds) = 999\n")
    (tmp_path / "faults" / "filter_cap" / "run.log").write_text("SIGNOFF PASS\n")

    benches, kinds, missing = cputime.tally(tmp_path)
    assert benches == {"conversion": [1, 60.0], "compression": [2, 120.0], "isolation": [1, 6.0],
                       "model_filter (faults/filter_cap)": [1, 120.0]}
    assert kinds == {"elapsed"} and not missing
    lines = cputime.table(benches, kinds).splitlines()
    assert lines[1].split() == ["compression", "2", "2.0", "-"]
    assert [line for line in lines if line.startswith("total")][0].split() == ["total", "5", "5.1", "0.0"]


DONE = """compression_mode0: running in /x/compression_mode0
compression_mode0: done, 300 s wall, 150 s CPU
compression at 1.4 V: done, 200 s wall, 90 s CPU
"""


def test_kernel_cpu_per_bench(tmp_path):
    write_run(tmp_path / "spec" / "compression" / "tt" / "mode0", 90.0)
    (tmp_path / "spec" / "compression" / "tt" / "command.log").write_text(DONE)
    (tmp_path / "spec" / "compression" / "slow").mkdir(parents=True)
    (tmp_path / "spec" / "compression" / "slow" / "command.log").write_text(DONE.replace("150", "30"))
    kernel = cputime.kernel_tally(tmp_path)
    assert kernel == {"compression": [4, 360.0]}
    benches, kinds, _ = cputime.tally(tmp_path)
    assert cputime.table(benches, kinds, kernel).splitlines()[1].split() == ["compression", "1", "1.5", "6.0"]


@pytest.mark.parametrize("line", ["mode0: done, 300 s wall", "mode0: done, 300 s wall, soon s CPU", "mode0: done, 3e2 s wall, 9 s CPU"])
def test_garbled_kernel_line_fails(line):
    with pytest.raises(cputime.CpuTimeError):
        cputime.kernel_seconds(line + "\n", "command.log")


def test_log_without_total_fails(tmp_path, capsys):
    write_run(tmp_path / "spec" / "conversion" / "tt", 60.0)
    write_run(tmp_path / "spec" / "isolation" / "tt", text="Note: Simulation executed from .control section\n")
    with pytest.raises(SystemExit) as stop:
        cputime.main(["cputime", str(tmp_path)])
    assert stop.value.code == 1
    printed = capsys.readouterr().out
    assert "1 of 2 ngspice logs have no time total" in printed and "isolation" in printed


def test_empty_folder_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        cputime.main(["cputime", str(tmp_path)])
    assert stop.value.code not in (0, None)

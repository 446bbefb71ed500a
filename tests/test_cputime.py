# ============================================================================
# test_cputime.py   Run times read from a sign-off run's folders
# ============================================================================

import json
import os

import pytest

from ocola import cputime


def run_folder(path, stem, start, end):
    path.mkdir(parents=True)
    (path / f"{stem}.cmd").write_text("ngspice -b run.sp\n")
    (path / stem).write_text("done\n")
    os.utime(path / f"{stem}.cmd", (start, start))
    os.utime(path / stem, (end, end))


def test_a_run_lasts_from_its_command_line_to_its_log(tmp_path):
    run_folder(tmp_path / "tt", "run.log", 1000.0, 1012.5)
    assert cputime.run_seconds(tmp_path / "tt") == pytest.approx(12.5)


def test_a_command_bench_is_timed_by_its_command_log(tmp_path):
    run_folder(tmp_path / "tt", "command.log", 1000.0, 1100.0)
    assert cputime.run_seconds(tmp_path / "tt") == pytest.approx(100.0)


def test_a_run_without_its_log_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "run.log.cmd").write_text("ngspice\n")
    with pytest.raises(cputime.TimeError):
        cputime.run_seconds(tmp_path / "tt")


def test_a_folder_without_a_run_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    with pytest.raises(cputime.TimeError):
        cputime.run_seconds(tmp_path / "tt")


def test_bench_times_collect_every_run(tmp_path):
    run_folder(tmp_path / "ocola" / "spec" / "ac" / "tt_code_0", "run.log", 0.0, 5.0)
    run_folder(tmp_path / "ocola" / "spec" / "ac" / "tt_code_1", "run.log", 0.0, 7.0)
    times = cputime.bench_times(tmp_path, "ocola")
    assert sorted(times["ac"]) == [pytest.approx(5.0), pytest.approx(7.0)]


def test_a_missing_spec_folder_fails(tmp_path):
    with pytest.raises(cputime.TimeError):
        cputime.bench_times(tmp_path, "ocola")


def test_check_seconds_read_from_the_report(tmp_path):
    (tmp_path / "ocola").mkdir()
    report = {"checks": {"spec": {"seconds": 120.0}, "drc": {"seconds": 6.0}, "lock": {"seconds": 0.0}}}
    (tmp_path / "ocola" / "report.json").write_text(json.dumps(report))
    assert cputime.check_seconds(tmp_path, "ocola") == {"drc": 6.0, "spec": 120.0}


def test_ci_times_take_the_childrens_line(tmp_path):
    path = tmp_path / "ci.times"
    path.write_text("0m0.512s 0m0.101s\n95m12.250s 4m30.000s\n")
    user, system = cputime.ci_times(path)
    assert user == pytest.approx(95 * 60 + 12.25)
    assert system == pytest.approx(270.0)


@pytest.mark.parametrize("text", ["", "0m0.5s 0m0.1s\n", "0m0.5s 0m0.1s\n95 min 4 min\n"])
def test_unreadable_ci_times_fail(tmp_path, text):
    path = tmp_path / "ci.times"
    path.write_text(text)
    with pytest.raises(cputime.TimeError):
        cputime.ci_times(path)

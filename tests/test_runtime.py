import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "doc" / "runtime.py"
spec = importlib.util.spec_from_file_location("runtime", SCRIPT)
runtime = importlib.util.module_from_spec(spec)
spec.loader.exec_module(runtime)


def write(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def deck_run(folder, seconds):
    write(folder, "run.log", f"No. of Data Rows : 1201\nngspice CPU time (seconds) = {seconds}\n")


@pytest.fixture
def signoff_folder(tmp_path):
    """One sign-off with deck runs, a command bench, a fault's rerun and the logic bench."""
    root = tmp_path / "signoff"
    config = root / "cavpa"
    deck_run(config / "spec/pa_cal/ss_hot", 199.5)
    deck_run(config / "spec/pa_cal/tt", 100.5)

    # the command's line already sums its ngspice log beside it
    write(config / "spec/agree/tt", "command.log", "ngspice CPU time (seconds) = 60\nagree_db = 0.1\n")
    write(config / "spec/agree/tt", "loop.log", "Total analysis time (seconds) = 59.0\n")

    deck_run(config / "faults/bias_replica_resistor/run/spec/settle/tt", 60)
    write(config / "spec/logic/tt", "command.log", "failures = 0\nreset_unknowns = 0\n")

    # an extraction folder holds no bench runs
    write(root / "cavpa_pa_magic.extract.cavpa_pa/netlists", "cavpa_pa.spice", "* netlist\n")
    return root


def row(text, bench):
    return next(line for line in text.splitlines() if f"| {bench} |" in line)


def test_total_is_the_sum_of_every_run(signoff_folder, capsys):
    assert runtime.main([str(signoff_folder)]) == 0
    text = capsys.readouterr().out
    assert "Total: 7.0 CPU minutes of ngspice over 4 runs." in text
    assert row(text, "pa_cal") == "| cavpa | pa_cal | 2 | 5.0 | 100.5 | 199.5 |"
    assert row(text, "agree") == "| cavpa | agree | 1 | 1.0 | 60.0 | 60.0 |"
    assert "| settle, fault bias_replica_resistor | 1 | 1.0 |" in text
    assert "not ngspice (Icarus)" in row(text, "logic")
    assert "incomplete" not in text


@pytest.mark.parametrize("first, second", [(30.0, 90.0), (90.0, 30.0)])
def test_least_and_most_in_either_order(tmp_path, first, second):
    deck_run(tmp_path / "cavpa/spec/startup/ff_cold", first)
    deck_run(tmp_path / "cavpa/spec/startup/tt", second)
    (bench,) = runtime.collect(tmp_path)
    assert (min(bench.seconds), max(bench.seconds)) == (30.0, 90.0)
    assert "| cavpa | startup | 2 | 2.0 | 30.0 | 90.0 |" in runtime.table([bench])


def test_run_without_a_record_is_named_and_the_total_incomplete(signoff_folder, capsys):
    folder = signoff_folder / "cavpa/spec/pa_cal/ss_cold"
    write(folder, "run.log", "No. of Data Rows : 1201\n")
    assert runtime.main([str(signoff_folder)]) == 0
    text = capsys.readouterr().out
    assert "Total: incomplete, at least 7.0 CPU minutes of ngspice over 4 of 5 runs." in text
    assert f"- {folder}: no CPU record" in text
    assert row(text, "pa_cal") == "| cavpa | pa_cal | 3 | 5.0 (1 with no CPU record) | 100.5 | 199.5 |"


def test_command_bench_without_its_line_has_no_record(signoff_folder, capsys):
    write(signoff_folder / "cavpa/spec/agree/tt", "command.log", "agree_db = 0.1\n")
    assert runtime.main([str(signoff_folder)]) == 0
    text = capsys.readouterr().out
    assert "| cavpa | agree | 1 | no CPU record |" in text
    assert "over 3 of 4 runs" in text


@pytest.mark.parametrize("value", ["1.2.3", "", "fast", "nan", "-4"])
def test_garbled_time_fails(signoff_folder, capsys, value):
    write(signoff_folder / "cavpa/spec/pa_cal/tt", "run.log",
          f"ngspice CPU time (seconds) = {value}\n")
    assert runtime.main([str(signoff_folder)]) == 1
    captured = capsys.readouterr()
    assert "pa_cal/tt/run.log:1" in captured.err
    assert captured.out == ""


def test_two_records_in_one_log_fail(signoff_folder, capsys):
    write(signoff_folder / "cavpa/spec/agree/tt", "command.log",
          "ngspice CPU time (seconds) = 60\nngspice CPU time (seconds) = 61\n")
    assert runtime.main([str(signoff_folder)]) == 1
    assert "2 CPU records" in capsys.readouterr().err


def test_no_run_folders_fail(tmp_path, capsys):
    (tmp_path / "cavpa_pa_magic.extract.cavpa_pa").mkdir()
    assert runtime.main([str(tmp_path)]) == 1
    assert runtime.main([str(tmp_path / "missing")]) == 1

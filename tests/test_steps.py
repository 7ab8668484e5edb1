import subprocess
import sys
from pathlib import Path

import pytest

from katrf.measure import steps
from katrf.measure.record import RecordError
from katrf.measure.steps import StepError

ROOT = Path(__file__).resolve().parents[1]


def log(powers):
    lines = [f"pout_code{code}_dbm = {power}" for code, power in enumerate(powers)]
    return "\n".join(["Note: Simulation executed from .control section", *lines]) + "\n"


def run(folder, text):
    (folder / "run.log").write_text(text)
    command = [sys.executable, "-m", "katrf.measure.steps", "--prefix", "pout_code", "--suffix", "_dbm", "--codes", "8"]
    return subprocess.run(command, cwd=ROOT, env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True, timeout=60)


# least step

@pytest.mark.parametrize("powers, code", [
    ([1.0, 2.0, 2.0, 1.7, 3.0], 2),
    ([1.0, 2.0, 1.7, 1.7, 3.0], 1),
])
def test_falling_step_beside_an_equal_one(powers, code):
    # the fall of 0.3 dB is less than the equal step of 0
    step, found = steps.least_step(powers)
    assert step == pytest.approx(-0.3, abs=1e-12)
    assert found == code


@pytest.mark.parametrize("powers, step, code", [
    ([0.0, 0.5, 1.5, 3.0], 0.5, 0),
    ([0.0, 1.5, 2.5, 3.0], 0.5, 2),
    ([0.0, 1.0, 2.0, 3.0], 1.0, 0),
])
def test_monotonic_least_first_and_last(powers, step, code):
    # steps of 0.5, 1.0, 1.5 dB and of 1.5, 1.0, 0.5 dB; equal steps give the first code
    assert steps.least_step(powers) == (pytest.approx(step, abs=1e-12), code)


@pytest.mark.parametrize("powers, step, code", [
    ([3.0, 3.0999, 4.0, 5.0], 0.0999, 0),
    ([3.0, 4.0, 5.0, 5.1001], 0.1001, 2),
])
def test_just_past_the_row(powers, step, code):
    # 3.0999 - 3.0 and 5.1001 - 5.0 dB
    found, at = steps.least_step(powers)
    assert found == pytest.approx(step, abs=1e-9)
    assert at == code


@pytest.mark.parametrize("powers, words", [
    ([5.0], "at least two codes, not 1"),
    ([], "at least two codes, not 0"),
    ([5.0, float("nan"), 6.0], "power at code 1 is nan"),
    ([5.0, 6.0, float("inf")], "power at code 2 is inf"),
])
def test_refused_powers(powers, words):
    with pytest.raises(StepError, match=words):
        steps.least_step(powers)


def test_refusals_are_record_errors():
    with pytest.raises(RecordError):
        steps.powers(log([1.0, 2.0]), "pout_code", "_dbm", 3)


# post script

def test_post_script_reads_the_run_folder(tmp_path):
    # codes 3 to 4 rise 0.12 dB, the least of the seven steps
    result = run(tmp_path, log([2.0, 3.1, 4.0, 4.9, 5.02, 6.0, 7.0, 7.5]))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["min_step_db = 0.12", "min_step_code = 3"]


def test_name_printed_twice_with_one_value(tmp_path):
    # a falling step of 0.5 dB from code 6
    result = run(tmp_path, log([1, 2, 3, 4, 5, 6, 7, 6.5]) + "pout_code7_dbm = 6.5\n")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["min_step_db = -0.5", "min_step_code = 6"]


@pytest.mark.parametrize("text, words", [
    (log([1, 2, 3, 4, 5, 6, 7]), "the run printed no pout_code7_dbm"),
    (log([1, 2, 3, 4, 5, 6, 7, 8]).replace("= 5", "= 5.0dB"), "is not a number"),
    (log([1, 2, 3, 4, 5, 6, 7, 8]) + "pout_code3_dbm = 4.5\n", "pout_code3_dbm printed twice, as 4.0 and 4.5"),
    (log([1, 2, 3, 4, 5, 6, 7, 8]).replace("= 5", "= nan"), "power at code 4 is nan"),
])
def test_refused_log(tmp_path, text, words):
    result = run(tmp_path, text)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1 and "Traceback" not in result.stderr
    assert result.stderr.startswith(f"steps: {tmp_path / 'run.log'}: ")
    assert words in result.stderr


@pytest.mark.parametrize("codes", ["1", "0", "-1"])
def test_too_few_codes_named_as_given(tmp_path, capsys, codes):
    (tmp_path / "run.log").write_text(log([5.0]))
    assert steps.main(["--prefix", "pout_code", "--suffix", "_dbm", "--codes", codes,
                       "--log", str(tmp_path / "run.log")]) == 1
    assert capsys.readouterr().err == f"steps: {tmp_path / 'run.log'}: --codes {codes} must be a whole number of at least 2\n"


def test_single_power_is_refused():
    with pytest.raises(steps.StepError, match="at least two codes, not 1"):
        steps.least_step([5.0])


def test_missing_log(tmp_path, capsys):
    assert steps.main(["--prefix", "pout_code", "--codes", "8", "--log", str(tmp_path / "run.log")]) == 1
    assert capsys.readouterr().err == f"steps: cannot read {tmp_path / 'run.log'} (No such file or directory)\n"

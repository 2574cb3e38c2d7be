# =============================================================================
# test_stage.py          stage timer on real child processes
# =============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LINE = re.compile(
    r"^stage (?P<name>\S+): wall (?P<wall>\d+\.\d) s, "
    r"cpu (?P<cpu>\d+\.\d\d) core-min, exit (?P<code>\d+)$",
    re.MULTILINE,
)


def stage(*command, name="probe"):
    path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    return subprocess.run(
        [sys.executable, "-m", "iterchain.stage", name, "--", *command],
        capture_output=True,
        text=True,
        cwd=ROOT,
        env=dict(os.environ, PYTHONPATH=path),
        timeout=120,
    )


def summary(result):
    match = LINE.search(result.stdout)
    assert match, result.stdout
    return match


def test_passing_command():
    result = stage(sys.executable, "-c", "print('cell drawn')")
    assert result.returncode == 0
    assert "cell drawn" in result.stdout
    assert summary(result)["code"] == "0"


def test_failing_command_keeps_exit_code():
    result = stage(sys.executable, "-c", "import sys; sys.exit(3)")
    assert result.returncode == 3
    assert summary(result)["code"] == "3"


def test_killed_child_reports_signal_exit():
    result = stage(sys.executable, "-c", "import os, signal; os.kill(os.getpid(), signal.SIGKILL)")
    assert result.returncode == 137
    assert summary(result)["code"] == "137"


def test_file_that_is_not_executable(tmp_path):
    script = tmp_path / "extract.sh"
    script.write_text("#!/bin/sh\necho extracted\n")
    script.chmod(0o644)
    result = stage(str(script))
    assert result.returncode == 126
    assert summary(result)["code"] == "126"
    assert f"cannot run {script}" in result.stderr


def test_missing_command_fails():
    result = stage("no-such-extractor")
    assert result.returncode != 0
    assert "no-such-extractor" in result.stderr


def test_line_parses():
    result = stage(sys.executable, "-c", "pass", name="extract")
    match = summary(result)
    assert match["name"] == "extract"
    assert float(match["wall"]) >= 0.0
    assert float(match["cpu"]) >= 0.0


def test_busy_child_matches_its_cpu_time():
    # 2.4 s of CPU is 0.04 core-min, and the line rounds to 0.01 core-min, so
    # a factor of 2 either way falls outside the band
    busy = "import time\nwhile time.process_time() < 2.4:\n    pass\n"
    result = stage(sys.executable, "-c", busy)
    assert result.returncode == 0
    assert 0.03 <= float(summary(result)["cpu"]) <= 0.05


def test_empty_command_is_refused():
    result = stage()
    assert result.returncode == 2
    assert "usage" in result.stderr

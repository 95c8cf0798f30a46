import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "build" / "tb" / "sar_ctrl_tb"

CHECKS = [
    "codes",
    "dr1_injection",
    "case_sign",
    "flip_order",
    "dr7_recal",
    "dr9_tm_after_done",
    "dr5_load",
    "idle_refresh",
    "overrun",
    "mismatch_converges",
]


@pytest.fixture(scope="module")
def bench_output():
    # a missing tool or a build error fails every check below
    build = subprocess.run(
        ["make", "-C", str(ROOT), "build/tb/sar_ctrl_tb"],
        capture_output=True,
        text=True,
        timeout=600,
    )
    assert build.returncode == 0, build.stdout[-2000:] + build.stderr[-2000:]
    run = subprocess.run([str(BENCH)], capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return run.stdout.splitlines()


@pytest.mark.parametrize("name", CHECKS)
def test_check_passes(bench_output, name):
    failures = [line for line in bench_output if line.startswith(f"FAIL {name}:")]
    assert not failures, failures[0]
    assert f"PASS {name}" in bench_output


def test_summary_line(bench_output):
    summary = [line for line in bench_output if line.endswith(" failed")]
    assert summary == [f"{len(CHECKS)} passed, 0 failed"]

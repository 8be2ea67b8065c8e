import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_logic_cases():
    result = subprocess.run(
        ["make", "logic-cases"],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )
    lines = result.stdout.strip().splitlines()
    assert result.returncode == 0, result.stdout[-4000:] + result.stderr[-4000:]
    assert lines and lines[-1].endswith(" 0 failed"), result.stdout[-4000:]

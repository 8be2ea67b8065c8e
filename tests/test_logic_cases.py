import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_logic_cases():
    result = subprocess.run(
        ["make", "--no-print-directory", "logic-cases"],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )
    assert result.returncode == 0, result.stdout[-4000:] + result.stderr[-4000:]
    closing = [line for line in result.stdout.splitlines() if re.fullmatch(r"\d+ passed, \d+ failed", line.strip())]
    assert closing, result.stdout[-4000:]
    passed, failed = map(int, re.findall(r"\d+", closing[-1]))
    assert failed == 0 and passed > 0, closing[-1]

import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def run(*arguments, cwd=ROOT):
    return subprocess.run([sys.executable, *arguments], cwd=cwd, capture_output=True, text=True)


def model_table(folder, corner, rows):
    path = folder / corner / "spec" / "model" / corner
    path.mkdir(parents=True)
    lines = ["# a model table", "corner,range,code,fc_hz"]
    lines += [f"{corner},{bank},{code},{1e5 * (code + 1) * (1 + 9 * bank):g}" for bank, code in rows]
    (path / "model_table.csv").write_text("\n".join(lines) + "\n")


def test_logic_runner_without_its_table_prints_no_figure(tmp_path):
    result = run("benches/logic/run.py", str(tmp_path / "missing.txt"))
    assert result.returncode != 0
    assert "failures =" not in result.stdout and "unknown_outputs =" not in result.stdout


def test_fc_table_takes_every_code_of_both_ranges(tmp_path):
    rows = [(bank, code) for bank in (0, 1) for code in range(64)]
    for corner in ("tt", "slow_cold", "fast_hot"):
        model_table(tmp_path, corner, rows)
    result = run("benches/logic/fc_table.py", str(tmp_path))
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if not line.startswith("#")]
    assert len(lines) == 3 * 128
    assert lines[0] == "tt 0 0 100000"
    assert lines[-1] == "fast_hot 1 63 6.4e+07"


def test_fc_table_refuses_a_short_table(tmp_path):
    for corner in ("tt", "slow_cold", "fast_hot"):
        model_table(tmp_path, corner, [(0, code) for code in range(64)])
    result = run("benches/logic/fc_table.py", str(tmp_path))
    assert result.returncode != 0 and "not 128" in result.stderr

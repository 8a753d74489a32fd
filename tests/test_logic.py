import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BASH = shutil.which("bash")

FIGURES = {
    "logic_bench.sh": ["bench_failures"],
    "logic_reset.sh": ["reset_unknowns"],
    "flow.sh": ["violations", "setup_slack_ns", "hold_slack_ns"],
}


def run(script, path_dirs, cwd=ROOT):
    env = dict(os.environ, PATH=os.pathsep.join(str(d) for d in path_dirs))
    return subprocess.run([BASH, str(script)], cwd=cwd, env=env,
                          capture_output=True, text=True, timeout=300)


@pytest.mark.parametrize("name", sorted(FIGURES))
def test_missing_tool_fails(tmp_path, name):
    # only dirname is on the path, so no simulator or flow tool is found
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    (bin_dir / "dirname").symlink_to(shutil.which("dirname"))
    result = run(ROOT / "scripts" / name, [bin_dir])
    assert result.returncode != 0
    for figure in FIGURES[name]:
        assert figure not in result.stdout


@pytest.mark.parametrize("name, bench", [
    ("logic_bench.sh", "cal_fsm_tb.sv"),
    ("logic_reset.sh", "cal_fsm_reset_tb.sv"),
])
def test_broken_rtl_fails(tmp_path, name, bench):
    for folder in ("scripts", "tb", "rtl"):
        (tmp_path / folder).mkdir()
    shutil.copy(ROOT / "scripts" / name, tmp_path / "scripts")
    shutil.copy(ROOT / "tb" / bench, tmp_path / "tb")
    source = (ROOT / "rtl" / "cal_fsm.sv").read_text()
    (tmp_path / "rtl" / "cal_fsm.sv").write_text(source.replace("endmodule", ""))
    result = run(tmp_path / "scripts" / name, os.environ["PATH"].split(os.pathsep))
    assert result.returncode != 0
    for figure in FIGURES[name]:
        assert figure not in result.stdout

"""RTL lint and read-in"""

import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from logic_env import RTL, TOP  # noqa: E402


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on the PATH")
    return path


def test_every_rtl_file_is_listed():
    on_disk = sorted(f"rtl/{name}" for name in os.listdir(os.path.join(ROOT, "rtl")) if name.endswith(".sv"))
    print("RTL files", on_disk)
    assert sorted(RTL) == on_disk


def test_verilator_lint_is_clean():
    result = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--top-module", TOP, *RTL],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert "%Warning" not in result.stderr and "%Error" not in result.stderr


def test_yosys_reads_the_rtl_with_slang():
    script = f"read_slang {' '.join(RTL)} --top {TOP}; hierarchy -check -top {TOP}"
    result = subprocess.run([tool("yosys"), "-p", script], cwd=ROOT, capture_output=True, text=True)
    log = result.stdout + result.stderr
    print(log[-2000:])
    assert result.returncode == 0
    assert "Build succeeded: 0 errors, 0 warnings" in log
    assert "ERROR" not in log and "Warning" not in log

# ============================================================================
# test_cal_ctrl.py    cal_ctrl self-check, lint and d_cosim demo
# ============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "cal_ctrl.sv"
WRAPPER = ROOT / "rtl" / "cal_ctrl_cosim.sv"
TESTBENCH = ROOT / "rtl" / "tb" / "cal_ctrl_tb.sv"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def test_icarus_self_check(tmp_path):
    image = tmp_path / "cal_ctrl_tb.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-o", str(image), str(TESTBENCH), str(RTL)],
                   check=True, capture_output=True, text=True)
    result = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, timeout=120)
    print(result.stdout)

    assert result.returncode == 0, result.stdout + result.stderr
    assert "ERROR" not in result.stdout
    summary = re.search(r"^cal_ctrl: (\d+) passed, (\d+) failed$", result.stdout, re.MULTILINE)
    assert summary, result.stdout
    assert (int(summary[1]), int(summary[2])) == (15, 0)

    codes = re.findall(r"^pass vin = +(-?[\d.]+) mV .* code = +(\d+)", result.stdout, re.MULTILINE)
    final = {}
    for vin, code in codes:
        final.setdefault(float(vin), set()).add(int(code))
    assert final[350.0] == {14}
    assert final[-350.0] == {1}
    assert final[0.0] <= {7, 8}
    assert final[93.0] == {9}
    assert final[100.0] == {9}


def test_verilator_lint():
    result = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--top-module", "cal_ctrl_cosim",
                             str(WRAPPER), str(RTL)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_cosim_fixed_pattern():
    tool("verilator")
    build = subprocess.run(["make", "-f", str(ROOT / "mk" / "logic.mk"), "cosim"],
                           cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert build.returncode == 0, build.stdout[-2000:] + build.stderr[-2000:]

    result = subprocess.run([tool("ngspice"), "-b", "tests/cases/cal_ctrl_cosim.sp"],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert re.search(r"^final_code = 10$", result.stdout, re.MULTILINE), result.stdout[-2000:]

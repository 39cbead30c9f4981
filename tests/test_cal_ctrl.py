# ============================================================================
# test_cal_ctrl.py    cal_ctrl benches, reset test, lint and d_cosim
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
BENCH = ROOT / "rtl" / "tb" / "cal_ctrl_bench.sv"
RESET_TB = ROOT / "rtl" / "tb" / "cal_ctrl_reset_tb.sv"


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


# ----------------------------------------------------------------------------
# Self-checking bench and reset test
# ----------------------------------------------------------------------------

def simulate(tmp_path, testbench, rtl_text=None):
    """Compile a testbench with cal_ctrl, or with an edited copy of it."""
    rtl = RTL
    if rtl_text is not None:
        rtl = tmp_path / "cal_ctrl.sv"
        rtl.write_text(rtl_text)
    image = tmp_path / "bench.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), str(testbench), str(rtl)],
                   check=True, capture_output=True, text=True)
    result = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def figure(text, name):
    values = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    assert len(values) == 1, text[-2000:]
    return int(values[0])


def edited_rtl(old, new):
    text = RTL.read_text()
    assert text.count(old) == 1, f"{old!r} is no longer in cal_ctrl.sv"
    return text.replace(old, new)


def test_bench_through_make():
    result = subprocess.run(["make", "-s", "logic-bench"], cwd=ROOT, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert figure(result.stdout, "failures") == 0
    assert "cases run: 94, cases missed: 0" in result.stdout
    assert len(re.findall(r"^pass ", result.stdout, re.MULTILINE)) == 94

    codes = dict(re.findall(r"^pass  offset (-?\d+) mV +\S+ mV  code +(\d+)", result.stdout,
                            re.MULTILINE))
    assert codes["-400"] == "0"
    assert codes["0"] in {"7", "8"}
    assert codes["100"] == "9"
    assert codes["400"] == "15"
    assert re.search(r"^pass  beyond range +500.0 mV  code 15 ", result.stdout, re.MULTILINE)
    assert re.search(r"^pass  beyond range +-500.0 mV  code  0 ", result.stdout, re.MULTILINE)


# Edits of a copy of cal_ctrl that the bench must catch
BENCH_FAULTS = {
    "no rounding":        ("ACCUMULATOR_START = 10'sd7", "ACCUMULATOR_START = 10'sd0"),
    "early ofs_en":       ("UNTRIMMED_CYCLES = 32", "UNTRIMMED_CYCLES = 31"),
    "short settling":     ("SETTLE_CYCLES    = 4", "SETTLE_CYCLES    = 3"),
    "inverted decision":  ("(accumulator_next > 10'sd0)", "(accumulator_next < 10'sd0)"),
    "rising edge":        ("negedge clk or", "posedge clk or"),
    "search restarts":    ("state    <= FINISHED;", "state    <= UNTRIMMED;"),
}


@pytest.mark.parametrize("name", sorted(BENCH_FAULTS))
def test_bench_catches_fault(tmp_path, name):
    output = simulate(tmp_path, BENCH, edited_rtl(*BENCH_FAULTS[name]))
    assert figure(output, "failures") > 0
    assert "listed miss: " in output


def test_reset_through_make():
    result = subprocess.run(["make", "-s", "logic-reset"], cwd=ROOT, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, "unknown_outputs") == 0
    assert "before reset: 6 of 6 output bits unknown" in result.stdout


def test_reset_counts_unreset_output(tmp_path):
    output = simulate(tmp_path, RESET_TB, edited_rtl("done        <= 1'b0;", "done        <= done;"))
    assert figure(output, "unknown_outputs") == 1
    assert "unknown: done is x" in output


def test_reset_counts_synchronous_reset(tmp_path):
    output = simulate(tmp_path, RESET_TB, edited_rtl("negedge clk or negedge rst_n", "negedge clk"))
    assert figure(output, "unknown_outputs") == 6


@pytest.mark.parametrize("target, name", [("logic-reset", "unknown_outputs"),
                                          ("logic-bench", "failures")])
def test_target_fails_without_rtl(target, name):
    result = subprocess.run(["make", "-s", target, "LOGIC_RTL=/nonexistent/cal_ctrl.sv"],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert f"{name} = " not in result.stdout

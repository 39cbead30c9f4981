# ============================================================================
# test_records.py    Known answers for the mismatch and crossing records
# ============================================================================

import math
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from bridgeadc.windows import CALIBRATION_CYCLES, CALIBRATION_LEAD_IN, READOUT_START  # noqa: E402
from bridgeadc import MeasurementError  # noqa: E402
from bridgeadc.records import (  # noqa: E402
    calibration_figures,
    comparator_offsets,
    comparator_sample,
    list_table,
    misses,
    offsets,
    peak_figures,
    read_figures,
    read_list_tables,
    read_rows,
    read_seed,
    read_values,
    substitutes,
    sample_figures,
    split_where,
    summary,
    tones,
    transistor_calibration,
    worst_sample,
)

MAX_ROW = {"name": "delay", "max": 20}
MIN_ROW = {"name": "gap", "min": 3}


# ---- parsing -----------------------------------------------------------------

def test_figures_read_from_a_log():
    log = "Circuit: x\noffset_mv = -6.17746\nnot a figure\ndecision_ns = 4.61164\n"
    assert read_figures(log) == {"offset_mv": -6.17746, "decision_ns": 4.61164}


def test_garbled_figure_fails():
    with pytest.raises(MeasurementError):
        read_figures("offset_mv = 1.2.3\n")


def test_seed_read_from_deck():
    assert read_seed("* deck\n.option seed=17 method=gear reltol=1e-4\n") == 17


def test_deck_without_seed_fails():
    with pytest.raises(MeasurementError):
        read_seed(".option method=gear\n")


def test_row_lines_read():
    text = ("comparator tt: decision_ns=4.6\n"
            "row comparator_decision, met on the schematic: 4.65956 ns (at most 20) at tt\n")
    (row,) = read_rows(text)
    assert row["row"] == "comparator_decision"
    assert row["status"] == "met on the schematic"
    assert row["value"] == "4.65956" and row["unit"] == "ns"
    assert row["limit"] == "at most 20" and row["corner"] == "tt"


def test_unparsed_row_line_fails():
    with pytest.raises(MeasurementError):
        read_rows("row comparator_decision garbled\n")


# ---- statistics --------------------------------------------------------------

def test_summary_known_answer():
    stats = summary([1.0, 2.0, 3.0, 4.0])
    assert stats["mean"] == pytest.approx(2.5)
    assert stats["sigma"] == pytest.approx(math.sqrt(5.0 / 3.0))
    assert (stats["least"], stats["greatest"]) == (1.0, 4.0)


def test_summary_of_nothing_fails():
    with pytest.raises(MeasurementError):
        summary([])


@pytest.mark.parametrize("samples", [[(1, 5.0), (2, 9.0)], [(2, 9.0), (1, 5.0)]])
def test_worst_of_a_max_row_is_the_largest(samples):
    assert worst_sample(samples, MAX_ROW) == (2, 9.0)


@pytest.mark.parametrize("samples", [[(1, 5.0), (2, 4.0)], [(2, 4.0), (1, 5.0)]])
def test_worst_of_a_min_row_is_the_smallest(samples):
    assert worst_sample(samples, MIN_ROW) == (2, 4.0)


def test_worst_of_a_window_row_is_the_farthest_out():
    row = {"name": "step", "min": 47.7, "max": 58.3}
    assert worst_sample([(1, 47.0), (2, 59.5)], row) == (2, 59.5)
    assert worst_sample([(2, 59.5), (1, 46.0)], row) == (1, 46.0)


def test_misses_against_each_bound():
    assert misses([(1, 21.0), (2, 19.0)], MAX_ROW) == [(1, 21.0)]
    assert misses([(1, 2.5), (2, 3.5)], MIN_ROW) == [(1, 2.5)]


# ---- sample folders ----------------------------------------------------------

def test_failed_sample_has_no_figures(tmp_path):
    for index, log in ((1, "gap_ns = 4.1\n"), (2, "Error: timestep too small\n")):
        folder = tmp_path / "clockgen" / f"tt_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(f".option seed={index + 10}\n")
        (folder / "run.log").write_text(log)
    found = sample_figures(tmp_path, "clockgen", "tt", 2)
    assert found == [(1, 11, {"gap_ns": 4.1}), (2, 12, {})]


def test_post_step_figures_are_read(tmp_path):
    folder = tmp_path / "int1_step" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(".option seed=3\n")
    (folder / "run.log").write_text("No. of Data Rows : 19022\n")
    (folder / "post.log").write_text("settle_ns = 79.05\n")
    assert sample_figures(tmp_path, "int1_step", "tt", 1) == [(1, 3, {"settle_ns": 79.05})]


def test_missing_sample_folder_fails(tmp_path):
    with pytest.raises(MeasurementError):
        sample_figures(tmp_path, "clockgen", "tt", 1)


# ---- comparator samples of the model's seeds ----------------------------------

@pytest.mark.parametrize("seed, samples, sample", [
    (1, 16, 1), (16, 16, 16), (17, 16, 1), (33, 16, 1), (40, 16, 8), (40, 40, 40), (7, 3, 1),
])
def test_seed_takes_its_comparator_sample(seed, samples, sample):
    assert comparator_sample(seed, samples) == sample


@pytest.mark.parametrize("seed, samples", [(0, 16), (1, 0), (-3, 16)])
def test_seed_without_a_sample_fails(seed, samples):
    with pytest.raises(MeasurementError):
        comparator_sample(seed, samples)


def comparator_runs(root, logs):
    (root / "signoff").mkdir()
    (root / "signoff" / "bridge.toml").write_text('name = "bridge"\n')
    for index, log in enumerate(logs, start=1):
        folder = root / "build" / "signoff" / "bridge.sim.comparator" / "spec" / "comparator" / f"tt_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(f".option seed={index}\n")
        (folder / "run.log").write_text(log)
    return Path("signoff") / "bridge.toml"


def test_comparator_offsets_read_in_volts(tmp_path, monkeypatch):
    config = comparator_runs(tmp_path, ["offset_mv = -6.17118\n", "offset_mv = 3.86936\n",
                                        "Error: timestep too small\n"])
    monkeypatch.chdir(tmp_path)
    with open(tmp_path / "log", "w") as log:
        offsets, seconds = comparator_offsets(config, 3, True, log)
    assert offsets == {1: pytest.approx(-6.17118e-3), 2: pytest.approx(3.86936e-3), 3: None}
    assert seconds is None


def test_comparator_offsets_garbled_fail(tmp_path, monkeypatch):
    config = comparator_runs(tmp_path, ["offset_mv = -6.2mV\n"])
    monkeypatch.chdir(tmp_path)
    with open(tmp_path / "log", "w") as log, pytest.raises(MeasurementError):
        comparator_offsets(config, 1, True, log)


def test_comparator_offsets_missing_sample_fails(tmp_path, monkeypatch):
    config = comparator_runs(tmp_path, ["offset_mv = 1.0\n"])
    monkeypatch.chdir(tmp_path)
    with open(tmp_path / "log", "w") as log, pytest.raises(MeasurementError):
        comparator_offsets(config, 2, True, log)


# ---- records read back -------------------------------------------------------

RECORD = """Title
=====

The table follows.

.. list-table::
   :header-rows: 1

   * - Corner
     - Value
   * - tt
     - 1.5

Text between.

.. list-table::

   * - ss_hot
     - failed: no tone
"""


def test_list_tables_read():
    assert read_list_tables(RECORD) == [[["Corner", "Value"], ["tt", "1.5"]],
                                        [["ss_hot", "failed: no tone"]]]


def test_list_table_cell_without_row_fails():
    with pytest.raises(MeasurementError):
        read_list_tables(".. list-table::\n\n     - 1.5\n")


VALUES = """row,where,value,unit,netlist
calibration,tt offset=0.35,0.0,mV,schematic
calibration,ss_hot offset=0.35,1.89394,mV,schematic
calibration,tt offset=0.35,0.0,mV,schematic
transfer_mismatch,tt vin=0.0 sample 2,0.000961538,,schematic
"""


def test_values_read_once_each(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    rows = read_values(path)
    assert [(row["row"], row["where"], row["value"]) for row in rows] == [
        ("calibration", "tt offset=0.35", 0.0),
        ("calibration", "ss_hot offset=0.35", 1.89394),
        ("transfer_mismatch", "tt vin=0.0 sample 2", 0.000961538)]
    assert rows[1]["unit"] == "mV" and rows[1]["netlist"] == "schematic"


@pytest.mark.parametrize("text", ["", "name,value\ncalibration,1\n",
                                  VALUES + "calibration,tt offset=0.0,1.2.3,mV,schematic\n",
                                  VALUES + "calibration,tt,1.0\n"],
                         ids=["empty", "other_header", "garbled_value", "short_line"])
def test_bad_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(OSError):
        read_values(tmp_path / "values.csv")


def test_places_split():
    assert split_where("tt vin=-0.5") == ("tt", {"vin": -0.5}, None)
    assert split_where("tt vin=0.0 sample 2") == ("tt", {"vin": 0.0}, 2)
    assert split_where("ff_cold") == ("ff_cold", {}, None)
    with pytest.raises(MeasurementError):
        split_where("tt vin=low")
    with pytest.raises(MeasurementError):
        split_where("tt garbled")


def test_quoted_place_read(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES + 'ota1_offset,"tt, sigma of 8 samples",0.4018,mV,schematic\n')
    assert read_values(path)[-1]["where"] == "tt, sigma of 8 samples"


# ---- model sweeps ------------------------------------------------------------

def test_offsets_hold_both_ends_and_zero():
    points = offsets(0.005)
    assert len(points) == 161
    assert points[0] == -0.4 and points[-1] == 0.4 and 0.0 in points
    assert points[1] == pytest.approx(-0.395)
    with pytest.raises(MeasurementError):
        offsets(0.03)


def calibration_bits():
    """Lead-in and search high. The untrimmed window is low but for its
    fifth cycle (weight 5), the read-out low but for its eleventh (weight 11)."""
    bits = np.ones(CALIBRATION_CYCLES, dtype=int)
    bits[CALIBRATION_LEAD_IN:CALIBRATION_LEAD_IN + 32] = 0
    bits[CALIBRATION_LEAD_IN + 4] = 1
    bits[READOUT_START:] = 0
    bits[READOUT_START + 10] = 1
    return bits


UNTRIMMED_MV = (-272 + 2 * 5) / 272 * 1e3
RESIDUAL_MV = (1056 - 2 * 11) / 1056 * 1e3


def test_calibration_windows_known_answer():
    assert calibration_figures(calibration_bits()) == (pytest.approx(UNTRIMMED_MV),
                                                       pytest.approx(RESIDUAL_MV))

    # The untrimmed offset keeps its sign, the residual is a magnitude
    assert calibration_figures(1 - calibration_bits()) == (pytest.approx(-UNTRIMMED_MV),
                                                           pytest.approx(RESIDUAL_MV))


def test_calibration_run_too_short_fails():
    with pytest.raises(MeasurementError):
        calibration_figures(calibration_bits()[:-1])


def test_calibration_windows_do_not_shift():
    shifted = np.concatenate([[0], calibration_bits()])
    untrimmed, residual = calibration_figures(shifted)
    assert untrimmed != pytest.approx(UNTRIMMED_MV)
    assert residual != pytest.approx(RESIDUAL_MV)


SNDR = namedtuple("SNDR", "sndr_db")


class FakeModulator:
    def tone(self, level, code, measure):
        if level > -1:
            raise MeasurementError("overload")
        return SNDR(measure(level)), {"code": code}


def test_tones_keep_failures_apart():
    results, failures = tones(FakeModulator(), [-6.0, -3.0, 0.0], 7, lambda level: 90 + level)
    assert results == {-6.0: (SNDR(84.0), {"code": 7}), -3.0: (SNDR(87.0), {"code": 7})}
    assert failures == {0.0: "overload"}


def test_peak_without_any_level_fails():
    with pytest.raises(MeasurementError):
        peak_figures(None, FakeModulator(), {}, 7, None)


def test_transistor_calibration_points(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "calibration,ss_hot offset=0.35,1.9,mV,schematic\n"
                    "calibration_typical,tt offset=-0.35,5.7,mV,schematic\n"
                    "untrimmed_typical,tt offset=-0.35,-345.6,mV,schematic\n"
                    "calibration,tt offset=0.35 sample 1,3.0,mV,schematic\n"
                    "transfer,tt vin=0.5,0.0014,,schematic\n")
    points = transistor_calibration(path)
    assert points == {("ss_hot", 0.35): {"netlist": "schematic", "residual": 1.9},
                      ("tt", -0.35): {"netlist": "schematic", "residual": 5.7, "untrimmed": -345.6}}


def test_list_table_reads_back():
    lines = list_table("The table follows.", ["Corner", "Value"], [["tt", "1.0"], ["ss_hot", ""]])
    assert read_list_tables("\n".join(lines)) == [[["Corner", "Value"], ["tt", "1.0"], ["ss_hot", ""]]]


# ----------------------------------------------------------------------------
# Substitute benches of the mismatch record
# ----------------------------------------------------------------------------

def test_substitute_names_configuration_and_bench():
    found = substitutes(["ofs_sweep=signoff/ofs_array.toml:ofs_charge"])
    assert found == {"ofs_sweep": (Path("signoff/ofs_array.toml"), "ofs_charge")}
    assert substitutes(None) == {}


@pytest.mark.parametrize("item", ["ofs_sweep", "ofs_sweep=ofs_charge",
                                  "ofs_sweep=signoff/ofs_array:ofs_charge",
                                  "ofs_sweep=signoff/ofs_array.toml:"])
def test_garbled_substitute_fails(item):
    with pytest.raises(MeasurementError, match="not BENCH=CONFIG"):
        substitutes([item])

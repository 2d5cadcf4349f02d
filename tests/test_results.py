import os
import shutil
import struct
import sys

import numpy as np
import pytest

from gunjit import model, results
from gunjit.measure import MeasurementError

CASES = os.path.join(os.path.dirname(__file__), "cases")
RUN = os.path.join(CASES, "signoff_run")
MODEL_RUN = os.path.join(CASES, "model_run")

sys.path.insert(0, os.path.join(results.ROOT, "records"))
import datasheet  # noqa: E402
import model_records  # noqa: E402


def case(*parts):
    return os.path.join(CASES, *parts)


def png_size(path):
    with open(path, "rb") as handle:
        head = handle.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


# TABLES

def test_stages_give_delays_in_seconds():
    slow, fast, offsets = results.read_stages(case("signoff_run", "linearity", "typ_sample_1", "stages.csv"))
    assert slow[0] == pytest.approx(205e-12)
    assert fast[0] == pytest.approx(185e-12)
    assert offsets[2] == pytest.approx(2.1e-12)
    assert model.threshold_ladder(slow, fast, offsets)[0] == pytest.approx(20.6e-12)


def test_stages_with_swapped_columns_fail():
    with pytest.raises(MeasurementError, match="threshold_ps"):
        results.read_stages(case("stages_swapped_columns.csv"))


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("latch_offset_ps,", "offset_ps,"),
    lambda text: text.replace("\n7,", "\n8,", 1),
    lambda text: text.replace("90.800", "nan", 1),
    lambda text: text.replace("90.800", "90.800,1", 1),
    lambda text: "\n".join(text.splitlines()[:-1]) + "\n",
    lambda text: text.splitlines()[0] + "\n",
    lambda text: "",
])
def test_garbled_stages_fail(tmp_path, edit):
    with open(case("signoff_run", "linearity", "typ_sample_1", "stages.csv")) as handle:
        text = handle.read()
    path = tmp_path / "stages.csv"
    path.write_text(edit(text))
    with pytest.raises(MeasurementError):
        results.read_stages(str(path))


def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        results.read_stages(str(tmp_path / "stages.csv"))
    with pytest.raises(MeasurementError, match="no such folder"):
        results.sample_folders(str(tmp_path / "linearity"))
    with pytest.raises(MeasurementError, match="no sample"):
        results.sample_folders(str(tmp_path))


def test_samples_list_the_ones_that_failed():
    samples, failed = results.read_samples(os.path.join(RUN, "linearity"))
    assert [number for number, _ in samples] == [1, 2]
    assert failed == [3]


def test_samples_sort_by_number_not_name(tmp_path):
    for number in (10, 9):
        os.makedirs(tmp_path / f"typ_sample_{number}")
    assert [number for number, _ in results.sample_folders(str(tmp_path))] == [9, 10]


def test_model_settings_need_every_name_once(tmp_path):
    settings = results.read_model_settings(os.path.join(MODEL_RUN, "model.csv"))
    assert settings == {"lsb_ps": 10.0, "slow_stage_noise_ps": 0.2, "fast_stage_noise_ps": 0.2,
                        "latch_noise_ps": 0.0}
    with pytest.raises(MeasurementError, match="unknown"):
        results.read_model_settings(case("model_unknown_setting.csv"))
    path = tmp_path / "model.csv"
    path.write_text("name,value\nlsb_ps,10\nslow_stage_noise_ps,0.2\nfast_stage_noise_ps,0.2\n")
    with pytest.raises(MeasurementError, match="missing"):
        results.read_model_settings(str(path))
    path.write_text("name,value\nlsb_ps,-10\nslow_stage_noise_ps,0.2\nfast_stage_noise_ps,0.2\nlatch_noise_ps,0\n")
    with pytest.raises(MeasurementError, match="positive"):
        results.read_model_settings(str(path))


def test_codes_read_with_undecided_outputs():
    rows = results.read_transfer(os.path.join(RUN, "decode", "typ", "transfer.csv"))
    assert rows[6]["code"] == (6, 7)
    assert rows[7]["code"] == (7, 7)
    assert results.code_ends("16") == (16, 16)
    for text in ("17", "7-6", "-1", "6-7-8", "x", ""):
        with pytest.raises(ValueError):
            results.code_ends(text)
    with pytest.raises(MeasurementError, match="code"):
        results.read_transfer(case("transfer_bad_code.csv"))
    assert [row["order"] for row in rows].count("down") == 2
    with pytest.raises(MeasurementError, match="order"):
        results.read_transfer(case("transfer_bad_order.csv"))


def test_leak_log_gives_every_block():
    currents = results.read_leak_log(os.path.join(RUN, "leak", "fast_hot", "run.log"))
    assert currents == {"ipd_na": 191.0, "reference_na": 3.0, "bias_na": 83.0, "core_na": 84.0, "gates_na": 21.0}
    with pytest.raises(MeasurementError, match="core_na"):
        results.read_leak_log(case("leak_missing_core.log"))
    with pytest.raises(MeasurementError, match="add up"):
        results.read_leak_log(case("leak_wrong_sum.log"))


def test_core_netlist_from_cells(tmp_path):
    assert results.core_netlist(os.path.join(RUN, "decode", "typ")) == "extracted"
    (tmp_path / "cells.spice").write_text("* The cells of bench decode\n* gj_core\n.subckt gj_core a b\n")
    assert results.core_netlist(str(tmp_path)) == "schematic"
    (tmp_path / "cells.spice").write_text("* The cells of bench headroom\n* gj_bias\n")
    with pytest.raises(MeasurementError):
        results.core_netlist(str(tmp_path))


def test_provenance_names_folder_and_commit():
    line = results.provenance(RUN)
    assert line.startswith("# input tests/cases/signoff_run, made on commit ")


# RECORDS

def check_record(folder, name):
    with open(os.path.join(folder, f"{name}.csv")) as handle:
        assert handle.readline().startswith("# input ")
    png = os.path.join(folder, f"{name}.png")
    assert png_size(png) == (640, 400)
    assert os.path.getsize(png) < 60_000


def test_model_records_run_on_small_inputs(tmp_path):
    output = str(tmp_path)
    assert model_records.main(["--output", output, "mismatch", os.path.join(RUN, "linearity"), "--draws", "50"]) == 0
    assert model_records.main(["--output", output, "rms-sweep", MODEL_RUN, "--first", "10", "--last", "20",
                               "--step", "10", "--seeds", "2"]) == 0
    assert model_records.main(["--output", output, "cdf", MODEL_RUN]) == 0
    for name in ("model_mismatch", "model_rms_sweep", "model_cdf"):
        check_record(output, name)
    rows = results.read_table(os.path.join(output, "model_mismatch.csv"), ["draw", "dnl_max_lsb", "inl_max_lsb"])
    assert len(rows) == 50 and np.all(results.column(rows, "dnl_max_lsb") > 0)


def test_model_records_fail_on_missing_input(tmp_path):
    output = str(tmp_path / "out")
    assert model_records.main(["--output", output, "mismatch", str(tmp_path)]) == 1
    shutil.copy(os.path.join(MODEL_RUN, "blocks.csv"), tmp_path)
    assert model_records.main(["--output", output, "rms-sweep", str(tmp_path)]) == 1
    assert model_records.main(["--output", output, "cdf", str(tmp_path)]) == 1
    assert not os.path.exists(output)


def test_datasheet_plots_run_on_small_inputs(tmp_path):
    output = str(tmp_path)
    assert datasheet.main(["--output", output, "all", RUN]) == 0
    for name in ("datasheet_transfer", "datasheet_linearity", "datasheet_wake", "datasheet_leak"):
        check_record(output, name)
    with open(os.path.join(output, "datasheet_wake.csv")) as handle:
        assert "fast_hot 25 ns, typ 45 ns" in handle.read()


def test_datasheet_fails_on_a_corner_without_its_file(tmp_path):
    shutil.copytree(os.path.join(RUN, "decode"), tmp_path / "decode")
    os.remove(tmp_path / "decode" / "slow_cold" / "transfer.csv")
    assert datasheet.main(["--output", str(tmp_path / "out"), "transfer", str(tmp_path / "decode")]) == 1
    assert datasheet.main(["--output", str(tmp_path / "out"), "all", str(tmp_path)]) == 1

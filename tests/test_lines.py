import math
import os
import re

import numpy as np
import pytest

from gunjit import lines
from gunjit.bench import ROOT
from gunjit.measure import MeasurementError

STAGES = np.arange(1, 17) + 1


def netlist(line="slow"):
    with open(os.path.join(ROOT, "circuits", f"gj_{line}_line.spice")) as handle:
        return handle.read()


def device_rows(text, subckt):
    body = re.search(rf"^\.subckt {subckt} .*?^\.ends", text, re.MULTILINE | re.DOTALL).group(0)
    return {row.split()[0]: row for row in body.splitlines() if row.startswith("x")}


# SPREAD

def test_even_steps_have_no_spread():
    assert lines.step_sigma([(90e-12 * STAGES, 80e-12 * STAGES)]) == pytest.approx(0, abs=1e-18)


def test_step_sigma_of_one_slow_stage():
    slow = 90e-12 * STAGES
    slow[7:] += 3e-12                                # stage 8 of the slow line 3 ps longer
    steps = np.full(15, 10e-12)
    steps[6] += 3e-12
    assert lines.step_sigma([(slow, 80e-12 * STAGES)]) == pytest.approx(np.std(steps, ddof=1))
    assert lines.step_sigma([(slow, 80e-12 * STAGES)]) == pytest.approx(0.7746e-12, rel=1e-3)


def test_step_sigma_pools_samples_as_an_rms():
    first = 90e-12 * STAGES
    second = first.copy()
    first[7:] += 3e-12
    second[7:] += 6e-12
    fast = 80e-12 * STAGES
    one, two = (lines.step_sigma([(slow, fast)]) for slow in (first, second))
    pooled = math.sqrt((one ** 2 + two ** 2) / 2)
    assert lines.step_sigma([(first, fast), (second, fast)]) == pytest.approx(pooled)
    assert lines.step_sigma([(second, fast), (first, fast)]) == pytest.approx(pooled)


def test_fast_stage_counts_against_the_slow_one():
    fast = 80e-12 * STAGES
    fast[7:] += 3e-12
    assert lines.stage_steps(90e-12 * STAGES, fast)[6] == pytest.approx(7e-12)


@pytest.mark.parametrize("slow, fast", [
    (90e-12 * STAGES[:15], 80e-12 * STAGES[:15]),
    (90e-12 * STAGES, 80e-12 * STAGES[:15]),
    (np.where(STAGES == 5, np.nan, 90e-12 * STAGES), 80e-12 * STAGES),
    (["a"] * 16, 80e-12 * STAGES),
])
def test_garbled_ladders_fail(slow, fast):
    with pytest.raises(MeasurementError):
        lines.step_sigma([(slow, fast)])


def test_no_samples_fail():
    with pytest.raises(MeasurementError):
        lines.step_sigma([])


def test_shifts_of_a_stage_and_its_neighbours():
    base = 90e-12 * (STAGES - 1)
    moved = base.copy()
    moved[3:] -= 0.3e-12                             # stage 4 faster by 0.3 ps
    moved[4:] += 2e-12                               # stage 5 slower by 2 ps
    moved[5:] -= 0.5e-12                             # and stage 6 faster by 0.5 ps
    assert lines.stage_shifts(base, moved, 5) == pytest.approx((-0.3e-12, 2e-12, -0.5e-12))
    assert lines.stage_shifts(moved, base, 5) == pytest.approx((0.3e-12, -2e-12, 0.5e-12))
    assert lines.stage_shifts(base, moved, 9) == pytest.approx((0, 0, 0), abs=1e-18)


@pytest.mark.parametrize("stage", [1, 16])
def test_shifts_need_stages_on_both_sides(stage):
    with pytest.raises(MeasurementError):
        lines.stage_shifts(90e-12 * STAGES, 90e-12 * STAGES, stage)


def test_shifts_of_short_ladders_fail():
    with pytest.raises(MeasurementError):
        lines.stage_shifts(90e-12 * STAGES[:15], 90e-12 * STAGES[:15], 5)


# DEVICES

def test_sigma_vth_follows_area():
    assert lines.sigma_vth("sg13_lv_nmos", 4e-6, 1e-6) == pytest.approx(1.95e-3)
    assert lines.sigma_vth("sg13_lv_pmos", 1e-6, 1e-6) == pytest.approx(2.2e-3)
    with pytest.raises(MeasurementError):
        lines.sigma_vth("sg13_hv_nmos", 1e-6, 1e-6)
    with pytest.raises(MeasurementError):
        lines.sigma_vth("sg13_lv_nmos", 0, 1e-6)


def test_stage_devices_read_the_netlist():
    devices = lines.stage_devices("\n".join([
        ".subckt gj_fast_stage in out vbn vbp pd vddl vssl vssa",
        *[f"{name} a b c d sg13_lv_nmos w=2u l=130n ng=2   $ note" for name in lines.DEVICES],
        ".ends gj_fast_stage"]), "fast")
    assert devices["xn_switch1"] == ("sg13_lv_nmos", pytest.approx(2e-6), pytest.approx(0.13e-6))


def test_stage_without_a_device_fails():
    text = netlist().replace("xp_switch2 ", "xp_other ")
    with pytest.raises(MeasurementError, match="xp_switch2"):
        lines.stage_devices(text, "slow")


# NETLIST COPIES

@pytest.mark.parametrize("line", lines.LINES)
def test_matched_starvers_touch_only_the_starvers(line):
    text = lines.matched_starvers(netlist(line), line)
    rows = device_rows(text, f"gj_{line}_stage")
    for name in lines.STARVERS:
        assert rows[name].endswith(" mm_ok=0")
    for name in lines.SWITCHES:
        assert "mm_ok" not in rows[name]
    assert text.count("mm_ok=0") == 4


def test_matched_starvers_need_all_four():
    with pytest.raises(MeasurementError, match="to match"):
        lines.matched_starvers(netlist().replace("xn_starve2 ", "xn_other "), "slow")
    with pytest.raises(MeasurementError):
        lines.matched_starvers(netlist(), "fast")


def test_gate_offset_reaches_one_device_of_one_stage():
    text = lines.offset_stages(netlist(), "slow", {3: "xp_switch2"})
    rows = device_rows(text, "gj_slow_stage_xp_switch2")
    assert rows["xp_switch2"].split()[2] == "offset_gate"
    assert re.search(r"^voffset offset_gate mid dc \{gate_offset\}$", text, re.MULTILINE)
    assert device_rows(text, "gj_slow_stage")["xp_switch2"].split()[2] == "mid"
    stages = [row for row in text.splitlines() if row.startswith("xstage")]
    assert [row.split()[-1] for row in stages].count("gj_slow_stage_xp_switch2") == 1
    assert stages[3].endswith("gj_slow_stage_xp_switch2")


def test_length_offset_keeps_the_gate():
    text = lines.offset_stages(netlist("fast"), "fast", {5: "xn_starve1"}, kind="length")
    row = device_rows(text, "gj_fast_stage_xn_starve1")["xn_starve1"]
    assert "l={5.0000e-07+length_offset}" in row
    assert row.split()[2] == "vbn"


@pytest.mark.parametrize("placements, kind", [({3: "xp_missing"}, "gate"), ({40: "xp_switch2"}, "gate"),
                                              ({3: "xp_switch2"}, "width")])
def test_bad_offsets_fail(placements, kind):
    with pytest.raises(MeasurementError):
        lines.offset_stages(netlist(), "slow", placements, kind)


# RUN FOLDERS

def lines_csv(path, edit=lambda text: text):
    rows = "\n".join(f"{tap},{90 * (tap + 1):.3f},{80 * (tap + 1):.3f}" for tap in range(1, 17))
    path.write_text(edit(f"tap,slow_ps,fast_ps\n{rows}\n"))
    return path


def test_lines_csv_gives_seconds(tmp_path):
    slow, fast = lines.read_lines(str(lines_csv(tmp_path / "lines.csv")))
    assert slow[0] == pytest.approx(180e-12)
    assert fast[-1] == pytest.approx(1360e-12)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("slow_ps,fast_ps", "fast_ps,slow_ps"),
    lambda text: text.replace("\n5,", "\n6,", 1),
    lambda text: text.replace("450.000", "nan", 1),
    lambda text: text.replace("450.000", "10.000", 1),
    lambda text: "\n".join(text.splitlines()[:-1]) + "\n",
    lambda text: "",
])
def test_garbled_lines_csv_fails(tmp_path, edit):
    with pytest.raises(MeasurementError):
        lines.read_lines(str(lines_csv(tmp_path / "lines.csv", edit)))


def test_sample_without_lines_csv_fails(tmp_path):
    for number in (1, 2):
        (tmp_path / f"typ_sample_{number}").mkdir()
    lines_csv(tmp_path / "typ_sample_1" / "lines.csv")
    with pytest.raises(MeasurementError):
        lines.read_runs(str(tmp_path))

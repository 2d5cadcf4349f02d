import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))

import merge_fingers  # noqa: E402

CASE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "extracted_fingers.spice")


def devices(lines):
    result = {}
    for line in lines:
        if merge_fingers.is_mos(line):
            drain, gate, source, bulk, model, parameters = merge_fingers.parse_device(line)
            result[(drain, gate, source, parameters["l"])] = {
                name: merge_fingers.value(text) for name, text in parameters.items()
                if name not in ("pre_layout",)} | {"m": int(parameters.get("m", 1))}
    return result


def case_lines():
    with open(CASE) as handle:
        return handle.readlines()


def test_parallel_fingers_become_one_device_with_each_net_keeping_its_junctions():
    merged = devices(merge_fingers.merge(case_lines()))
    pair = merged[("a", "g", "vss", "0.13u")]
    assert pair["m"] == 2
    # net a faces ad of X0 (0.2p) and as of X1 (0.1p); vss faces 0.4p and 0.3p
    assert pair["ad"] == pytest.approx(0.15e-12)
    assert pair["as"] == pytest.approx(0.35e-12)
    assert pair["pd"] == pytest.approx(1.2e-6)
    assert pair["ps"] == pytest.approx(2.4e-6)


def test_other_length_pmos_and_capacitors_stay_apart():
    lines = merge_fingers.merge(case_lines())
    merged = devices(lines)
    assert merged[("a", "g", "vss", "0.2u")]["m"] == 1
    assert merged[("b", "g", "vdd", "0.13u")]["m"] == 1
    assert [line for line in lines if line.startswith("C")] == ["Cw0 a b 1.5f\n", "Cw1 a vss 2f\n"]
    assert sum(1 for line in lines if merge_fingers.is_mos(line)) == 4


def test_shorted_fingers_share_their_junctions_evenly():
    capacitor = devices(merge_fingers.merge(case_lines()))[("vss", "b", "vss", "2u")]
    assert capacitor["m"] == 2
    assert capacitor["ad"] == pytest.approx(capacitor["as"])
    assert capacitor["ad"] == pytest.approx((0.34 + 0.34 + 0.5 + 0.3) * 1e-12 / 4)


def test_finger_order_does_not_matter():
    lines = case_lines()
    swapped = lines[:2] + [lines[3], lines[2]] + lines[4:]
    assert devices(merge_fingers.merge(lines)) == devices(merge_fingers.merge(swapped))


def test_total_width_is_kept():
    before = sum(merge_fingers.value(merge_fingers.parse_device(line)[5]["w"])
                 for line in case_lines() if merge_fingers.is_mos(line))
    after = sum(device["w"] * device["m"] for device in devices(merge_fingers.merge(case_lines())).values())
    assert after == pytest.approx(before)


@pytest.mark.parametrize("line", [
    "X0 a g vss vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.4p ps=2.8u l=0.13u\n",
    "X0 a g vss vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.4p ps= w=1u l=0.13u\n",
    "X0 a g vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.4p ps=2.8u w=1u l=0.13u\n",
    "X0 a g vss vss sg13_lv_nmos ad=0.2q pd=1.4u as=0.4p ps=2.8u w=1u l=0.13u\n",
    "X0 a g vss vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.4p ps=2.8u w=1u l=0.13u m=2\n",
])
def test_garbled_device_lines_are_refused(line):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge([line])


def test_a_netlist_without_devices_or_with_continuations_is_refused(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt cell a\nCw0 a 0 1f\n.ends cell\n")
    with pytest.raises(SystemExit):
        merge_fingers.main(["merge_fingers.py", str(empty), str(tmp_path / "out.spice")])
    continued = tmp_path / "continued.spice"
    continued.write_text(case_lines()[2] + "+ m=1\n")
    with pytest.raises(SystemExit):
        merge_fingers.main(["merge_fingers.py", str(continued), str(tmp_path / "out.spice")])

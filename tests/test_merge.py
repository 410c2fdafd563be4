# ------------------------------------------------------------------------------
# test_merge.py  tests of the finger merge of an extraction
# ------------------------------------------------------------------------------

import pytest

from layout import merge_fingers


def device(text):
    fields = text.split()
    return fields[1:5], dict(field.split("=") for field in fields[6:])


def test_parallel_fingers_become_one_instance():
    netlist = [
        ".subckt cell A B G VSS",
        "X0 A G B VSS sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=2u l=0.13u pre_layout=0",
        "Cw0 A B 1e-15",
        "X1 B G A VSS sg13_lv_nmos ad=5p pd=10u as=2p ps=6u w=2u l=0.13u pre_layout=0",
        "X2 A G B VSS sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=4u l=0.13u pre_layout=0",
        ".ends cell",
    ]
    body, fingers, devices = merge_fingers.merge(netlist)
    assert (fingers, devices) == (3, 2)
    assert "Cw0 A B 1e-15" in body
    merged = [line for line in body if "w=2u" in line]
    assert len(merged) == 1
    nodes, parameters = device(merged[0])

    # X1 runs the other way round, so its junctions swap before they are averaged
    assert nodes == ["A", "G", "B", "VSS"]
    assert parameters["m"] == "2"
    assert float(parameters["ad"]) == pytest.approx(1.5e-12)
    assert float(parameters["as"]) == pytest.approx(4e-12)
    assert float(parameters["pd"]) == pytest.approx(5e-6)
    assert float(parameters["ps"]) == pytest.approx(9e-6)


def test_garbled_device_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(["X0 A G B VSS sg13_lv_nmos ad=1p pd=4u w=2u l=0.13u"])
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(["X0 A G B VSS sg13_lv_nmos ad=1q pd=4u as=1p ps=4u w=2u l=0.13u"])
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(["Cw0 A B 1e-15"])

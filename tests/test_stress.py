import pytest

from escli.spicedata import DataError
from escli.stress import NetlistError, device_stress, devices, logical_lines, parse

NETLIST = """
* two 5 V devices, one level down and one two levels down
.subckt inner a b vss
XM1 a g_int b vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
+ ad=0.3 as=0.3 pd=2 ps=2
R1 g_int vss 1k
.ends
.subckt outer top bot vss
XM2 top top bot top sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 $ diode
Xin top mid vss inner
Xlow mid bot 0 sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
Xdut vres lx 0 outer
"""


def found():
    return devices(*parse(logical_lines(NETLIST)))


def test_flattened_names():
    names = {path: terminals for path, _, terminals in found()}
    assert names == {
        "xdut.xm2": {"d": "vres", "g": "vres", "s": "lx", "b": "vres"},
        "xdut.xin.xm1": {"d": "vres", "g": "xdut.xin.g_int", "s": "xdut.mid", "b": "0"},
    }


def vectors(gate, mid):
    n = len(gate)
    return {"time": list(range(n)), "vres": [10.0] * n, "lx": [-0.7] * n,
            "v(xdut.xin.g_int)": gate, "v(xdut.mid)": mid}


def test_worst_device_in_either_order():
    # the inner device has the larger Vgs in the first case, the outer one in the second
    worst = device_stress(vectors([16.0, 0.0], [5.0, 5.0]), found())
    assert worst["vgs"] == (pytest.approx(11.0), "xdut.xin.xm1")
    worst = device_stress(vectors([5.0, 5.0], [5.0, 5.0]), found())
    assert worst["vgs"] == (pytest.approx(0.0), "xdut.xm2")
    assert worst["vds"] == (pytest.approx(10.7), "xdut.xm2")


def test_drain_and_source_in_either_order():
    # the same two devices with drain and source listed the other way round, as Magic may
    swapped = NETLIST.replace("XM1 a g_int b vss", "XM1 b g_int a vss").replace(
        "XM2 top top bot top", "XM2 bot top top top")
    found_swapped = devices(*parse(logical_lines(swapped)))
    for gate, mid in (([16.0, 0.0], [5.0, 5.0]), ([5.0, -1.0], [5.0, 5.0])):
        assert device_stress(vectors(gate, mid), found_swapped) == device_stress(vectors(gate, mid), found())


def test_source_is_the_lower_channel_terminal_of_an_nfet():
    # the nfet's listed source sits at 5 V and its drain at 10 V; a gate at 12 V sees 7 V
    worst = device_stress(vectors([12.0, 12.0], [5.0, 5.0]), found())
    assert worst["vgs"] == (pytest.approx(7.0), "xdut.xin.xm1")
    # with the listed source above the drain, the drain is the source
    worst = device_stress(vectors([12.0, 12.0], [11.0, 11.0]), found())
    assert worst["vgs"] == (pytest.approx(2.0), "xdut.xin.xm1")


def test_sign_of_vgs_is_ignored():
    worst = device_stress(vectors([5.0, -1.0], [5.0, 5.0]), found())
    assert worst["vgs"][0] == pytest.approx(6.0)


def test_missing_node_fails():
    data = vectors([5.0], [5.0])
    del data["v(xdut.mid)"]
    with pytest.raises(DataError):
        device_stress(data, found())


def test_wrong_port_count_fails():
    with pytest.raises(NetlistError):
        devices(*parse(logical_lines(NETLIST.replace("Xin top mid vss inner", "Xin top mid inner"))))


def test_no_device_fails():
    with pytest.raises(NetlistError):
        device_stress({"time": [0.0]}, [])


def test_include_path_with_root_is_not_a_comment():
    assert logical_lines(".include $ROOT/cells/a.spice ; note") == [".include $root/cells/a.spice"]

import struct

import pytest

from escli.spicedata import DataError, read_print_table, read_raw, read_wrdata


def write(tmp_path, name, content):
    path = tmp_path / name
    path.write_bytes(content if isinstance(content, bytes) else content.encode())
    return str(path)


def test_wrdata(tmp_path):
    path = write(tmp_path, "w.dat", " time vres fire\n 0 9.0 0\n 1e-6 8.5 1.8\n")
    columns = read_wrdata(path)
    assert columns == {"time": [0.0, 1e-6], "vres": [9.0, 8.5], "fire": [0.0, 1.8]}


@pytest.mark.parametrize("content", [
    "",
    " time vres\n",
    " time vres\n 0 1\n 1e-6\n",
    " time vres\n 0 1\n 1e-6 nan\n",
    " time vres\n 0 1\n 1e-6 x\n",
    " time vres\n 1e-6 1\n 0 2\n",
    " time time\n 0 1\n 1 2\n",
])
def test_wrdata_garbled_fails(tmp_path, content):
    with pytest.raises(DataError):
        read_wrdata(write(tmp_path, "w.dat", content))


def test_wrdata_missing_fails(tmp_path):
    with pytest.raises(DataError):
        read_wrdata(str(tmp_path / "absent.dat"))


PRINT_TABLE = """                                Constant values
                                constants  Thu Jan  1 00:00:01 UTC 1970
--------------------------------------------------------------------------------
Index   upper_level     upper_out
--------------------------------------------------------------------------------
0	9.000000e+00	0.000000e+00
1	9.500000e+00	1.800000e+00
"""


def test_print_table(tmp_path):
    columns = read_print_table(write(tmp_path, "p.txt", PRINT_TABLE))
    assert columns == {"upper_level": [9.0, 9.5], "upper_out": [0.0, 1.8]}


@pytest.mark.parametrize("content", [
    "",
    "no table here\n",
    PRINT_TABLE.replace("1\t9.5", "3\t9.5"),
    PRINT_TABLE.replace("1.800000e+00", ""),
])
def test_print_table_garbled_fails(tmp_path, content):
    with pytest.raises(DataError):
        read_print_table(write(tmp_path, "p.txt", content))


def raw_file(names, rows, points=None):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}",
              "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = b"".join(struct.pack(f"<{len(row)}d", *row) for row in rows)
    return ("\n".join(header) + "\nBinary:\n").encode() + body


def test_raw(tmp_path):
    path = write(tmp_path, "r.raw", raw_file(["time", "v(xdut.fire)"], [[0.0, 0.0], [1e-6, 1.8]]))
    assert read_raw(path) == {"time": [0.0, 1e-6], "v(xdut.fire)": [0.0, 1.8]}


def test_raw_short_fails(tmp_path):
    path = write(tmp_path, "r.raw", raw_file(["time", "v(a)"], [[0.0, 0.0]], points=2))
    with pytest.raises(DataError):
        read_raw(path)


def test_raw_ascii_fails(tmp_path):
    with pytest.raises(DataError):
        read_raw(write(tmp_path, "r.raw", "Title: x\nValues:\n 0 0\n"))

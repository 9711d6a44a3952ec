"""fifo4 annotation proof tests"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "fifo4"))
from annotation import AnnotationError, check_instances, read_netlist, read_sdf, rise_path  # noqa: E402

CASES = Path(__file__).parent / "cases" / "fifo4"
ROOT = Path(__file__).parent.parent


def variant(tmp_path, name, old, new):
    """Write a copy of a fixture with one piece of text replaced."""
    text = (CASES / name).read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


# Netlist and SDF reading

def test_chain_reads():
    netlist = read_netlist(CASES / "chain.v")
    assert netlist.module == "chain"
    assert netlist.ports == {"a": "input", "y": "output"}
    assert netlist.wires == {"n1"}
    assert netlist.instances["second"] == ("sky130_fd_sc_hd__buf_1", {"A": "n1", "X": "y"})
    sdf = read_sdf(CASES / "chain.sdf")
    assert sdf.iopaths[("first", "A", "X")] == (0.11, 0.095)
    assert sdf.iopaths[("second", "A", "X")] == (0.22, 0.22)


def test_bus_declaration_expands(tmp_path):
    assert read_netlist(CASES / "chain.v").nets == {"a", "y", "n1"}
    path = variant(tmp_path, "chain.v", " wire n1;", " wire n1;\n wire [2:0] q;")
    assert read_netlist(path).wires == {"n1", "q[0]", "q[1]", "q[2]"}


def test_missing_netlist_fails():
    with pytest.raises(AnnotationError, match="no netlist .*absent.v"):
        read_netlist(CASES / "absent.v")


def test_missing_sdf_fails():
    with pytest.raises(AnnotationError, match="no SDF .*absent.sdf"):
        read_sdf(CASES / "absent.sdf")


def test_unparsed_statement_fails(tmp_path):
    path = variant(tmp_path, "chain.v", " wire n1;", " wire n1;\n assign y = n1;")
    with pytest.raises(AnnotationError, match="unparsed statement 'assign y = n1'"):
        read_netlist(path)


def test_instance_twice_fails(tmp_path):
    path = variant(tmp_path, "chain.v", "sky130_fd_sc_hd__buf_1 second", "sky130_fd_sc_hd__buf_1 first")
    with pytest.raises(AnnotationError, match="instance first is declared twice"):
        read_netlist(path)


def test_garbled_delay_fails(tmp_path):
    path = variant(tmp_path, "chain.sdf", "(0.2000::0.2200)", "(::)")
    with pytest.raises(AnnotationError, match="empty delay triple"):
        read_sdf(path)


def test_sdf_without_cells_fails(tmp_path):
    path = tmp_path / "empty.sdf"
    path.write_text("(DELAYFILE\n)\n")
    with pytest.raises(AnnotationError, match="no CELL entry"):
        read_sdf(path)


# Instances

def test_instances_match():
    assert check_instances(read_netlist(CASES / "chain.v"), read_sdf(CASES / "chain.sdf")) == ["first", "second"]


def test_instance_missing_from_sdf_fails(tmp_path):
    sdf = read_sdf(variant(tmp_path, "chain.sdf", "(INSTANCE second)", "(INSTANCE third)"))
    with pytest.raises(AnnotationError, match="instances that the netlist lacks: third"):
        check_instances(read_netlist(CASES / "chain.v"), sdf)


def test_instance_missing_from_netlist_fails(tmp_path):
    netlist = read_netlist(CASES / "chain.v")
    netlist.instances["third"] = ("sky130_fd_sc_hd__buf_1", {"A": "y"})
    with pytest.raises(AnnotationError, match="no entry for instances: third"):
        check_instances(netlist, read_sdf(CASES / "chain.sdf"))


def test_cell_type_differs_fails(tmp_path):
    sdf = read_sdf(variant(tmp_path, "chain.sdf", '"sky130_fd_sc_hd__buf_1")\n  (INSTANCE second)',
                           '"sky130_fd_sc_hd__buf_2")\n  (INSTANCE second)'))
    with pytest.raises(AnnotationError, match="gives second as sky130_fd_sc_hd__buf_2"):
        check_instances(read_netlist(CASES / "chain.v"), sdf)


# Paths

def test_rise_path_sums_maxima():
    path, total = rise_path(read_netlist(CASES / "chain.v"), read_sdf(CASES / "chain.sdf"), "a", "y")
    assert [label for label, _ in path] == [
        "INTERCONNECT a first.A", "IOPATH first A X", "INTERCONNECT first.X second.A",
        "IOPATH second A X", "INTERCONNECT second.X y"]
    assert total == pytest.approx(0.02 + 0.11 + 0.004 + 0.22 + 0.0006)


def test_pin_pair_twice_fails(tmp_path):
    path = variant(tmp_path, "chain.sdf", "    (IOPATH A X (0.2000::0.2200))\n",
                   "    (IOPATH A X (0.2000::0.2200))\n    (IOPATH A X (0.1000::0.1200))\n")
    with pytest.raises(AnnotationError, match="IOPATH A X of second is given twice"):
        read_sdf(path)


def test_missing_interconnect_fails(tmp_path):
    path = variant(tmp_path, "chain.sdf", "    (INTERCONNECT first.X second.A (0.0030::0.0040) (0.0030::0.0030))\n", "")
    with pytest.raises(AnnotationError, match="no INTERCONNECT first.X second.A"):
        rise_path(read_netlist(CASES / "chain.v"), read_sdf(path), "a", "y")


def test_no_path_fails():
    netlist = read_netlist(CASES / "chain.v")
    netlist.instances["second"][1]["X"] = "n2"
    with pytest.raises(AnnotationError, match="found 0 paths from a to y"):
        rise_path(netlist, read_sdf(CASES / "chain.sdf"), "a", "y")


def test_wrong_port_direction_fails():
    with pytest.raises(AnnotationError, match="y is not an input port"):
        rise_path(read_netlist(CASES / "chain.v"), read_sdf(CASES / "chain.sdf"), "y", "a")


# SDF writer

def run_sdf_writer(corner, pdk_root):
    """Run fifo4/sdf.tcl; sta sends Tcl's standard error to its standard output, so both are kept."""
    env = dict(os.environ, PDK_ROOT=str(pdk_root))
    env.pop("FIFO4_CORNER", None)
    if corner is not None:
        env["FIFO4_CORNER"] = corner
    return subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "fifo4/sdf.tcl")],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=env, cwd=ROOT)


def test_sdf_writer_names_missing_input(tmp_path):
    result = run_sdf_writer("tt_025C_1v80", tmp_path)
    assert result.returncode == 1
    assert f"missing input: {tmp_path}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib" \
        in result.stdout


def test_sdf_writer_refuses_bad_corner(tmp_path):
    result = run_sdf_writer("typical", tmp_path)
    assert result.returncode == 1
    assert "FIFO4_CORNER typical is not a corner name" in result.stdout


def test_sdf_writer_needs_corner(tmp_path):
    result = run_sdf_writer(None, tmp_path)
    assert result.returncode == 1
    assert "name the corner in FIFO4_CORNER" in result.stdout

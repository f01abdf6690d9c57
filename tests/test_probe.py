import subprocess
import sys
from pathlib import Path

import pytest

from hulref import probe
from hulref.probe import ProbeError

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "tests" / "cases" / "probe_cells.spice"


def name_of(*terminals, cell="hulref_buffer", instance="xdut.xbuf", quantity="id"):
    return probe.vector(CELLS.read_text(), cell, instance, *terminals, quantity)


def test_extracted_switch_by_its_terminals():
    assert name_of("out", "enb", "vss") == "@m.xdut.xbuf.x49.msky130_fd_pr__nfet_g5v0d10v5[id]"
    assert name_of("OUT", "enb", "vss", quantity="ibd").endswith(".x49.msky130_fd_pr__nfet_g5v0d10v5[ibd]")


def test_extracted_bias_switches_by_their_terminals():
    assert name_of("gate", "en", "vdd", cell="hulref_bias", instance="xdut.xbias") == "@m.xdut.xbias.x42.msky130_fd_pr__pfet_g5v0d10v5[id]"
    assert name_of("vbn", "enb", "vss", cell="hulref_bias", instance="xdut.xbias", quantity="ibd") == "@m.xdut.xbias.x55.msky130_fd_pr__nfet_g5v0d10v5[ibd]"


def test_a_diode_is_not_its_switch():
    with pytest.raises(ProbeError, match="no transistors"):
        name_of("vbn", "vbn", "vss", cell="hulref_bias", instance="xdut.xbias")


def test_schematic_names_and_comments():
    assert name_of("out", "range_b", "fb", cell="hulref_range") == "@m.xdut.xbuf.xmfn.msky130_fd_pr__nfet_g5v0d10v5[id]"


def test_drain_and_source_are_not_swapped():
    with pytest.raises(ProbeError, match="no transistors"):
        name_of("vss", "enb", "out")


def test_resistors_and_capacitors_are_not_transistors():
    with pytest.raises(ProbeError, match="no transistors"):
        name_of("rz1", "o1", "vss")


def test_two_candidates_fail():
    with pytest.raises(ProbeError, match="2 transistors"):
        name_of("mid", "range_sel", "fb", cell="hulref_range")


def test_missing_cell_fails():
    with pytest.raises(ProbeError, match="no subcircuit hulref_startup"):
        name_of("out", "enb", "vss", cell="hulref_startup")


def test_garbled_netlists_fail():
    with pytest.raises(ProbeError, match="no .ends"):
        probe.vector(".subckt hulref_buffer out enb vss\nX1 out enb vss vss nfet\n", "hulref_buffer", "x", "out", "enb", "vss", "id")
    with pytest.raises(ProbeError, match="continuation"):
        probe.vector("+ w=1\n.subckt hulref_buffer\n.ends\n", "hulref_buffer", "x", "out", "enb", "vss", "id")
    with pytest.raises(ProbeError, match="not a device quantity"):
        name_of("out", "enb", "vss", quantity="id] v(out")


def run_cli(folder, *arguments):
    """As the pd bench calls it: the file itself, from the run folder."""
    return subprocess.run([sys.executable, str(ROOT / "hulref" / "probe.py"), *map(str, arguments)],
                          cwd=folder, capture_output=True, text=True)


def test_cli_prints_the_name(tmp_path):
    done = run_cli(tmp_path, CELLS, "hulref_buffer", "xdut.xbuf", "--drain", "out", "--gate", "enb", "--source", "vss", "--quantity", "ibd")
    assert done.returncode == 0
    assert done.stdout.strip() == "@m.xdut.xbuf.x49.msky130_fd_pr__nfet_g5v0d10v5[ibd]"


def test_cli_failure_prints_nothing_but_an_error(tmp_path):
    done = run_cli(tmp_path, "cells.spice", "hulref_buffer", "xdut.xbuf", "--drain", "out", "--gate", "enb", "--source", "vss", "--quantity", "id")
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.startswith("Error: hulref.probe: netlist")

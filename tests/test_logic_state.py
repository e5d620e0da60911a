import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))
spec = importlib.util.spec_from_file_location("logic_state", ROOT / "flow" / "logic_state.py")
state = importlib.util.module_from_spec(spec)
spec.loader.exec_module(state)

NETLIST = (CASES / "logic_state_netlist.v").read_text()
DUMP = (CASES / "logic_state.vcd").read_text()


def conditions(netlist=NETLIST, dump=DUMP):
    return state.conditions(netlist, dump, "bench/dut", "xlogic")


def test_known_answer():
    assert conditions() == [
        ".ic v(xlogic.xstate_0__dff_pn0.net5)={1*vdd} v(xlogic.xstate_0__dff_pn0.net2)={0*vdd}",
        ".ic v(xlogic.xedge_seen__dff_nn0.net4)={0*vdd} v(xlogic.xedge_seen__dff_nn0.net6)={1*vdd}",
    ]


def test_clock_level_picks_the_latch():
    # CLK of the first flop left high: its master holds, with Q still 1
    lines = conditions(dump=DUMP.replace("#1000000\n0!\n0%\n", "#1000000\n0!\n"))
    assert lines[0] == ".ic v(xlogic.xstate_0__dff_pn0.net4)={1*vdd} v(xlogic.xstate_0__dff_pn0.net6)={0*vdd}"
    # BLANK low at the end: the second flop's slave holds Q = 0
    lines = conditions(dump=DUMP + "0\"\n")
    assert lines[1] == ".ic v(xlogic.xedge_seen__dff_nn0.net5)={0*vdd} v(xlogic.xedge_seen__dff_nn0.net2)={1*vdd}"


def test_state_follows_the_last_change():
    lines = conditions(dump=DUMP + "#1500000\n0$\n")
    assert lines[0] == ".ic v(xlogic.xstate_0__dff_pn0.net5)={0*vdd} v(xlogic.xstate_0__dff_pn0.net2)={1*vdd}"


@pytest.mark.parametrize("dump", [
    "",
    DUMP.replace("$enddefinitions $end", ""),
    DUMP.replace("#500000\n1!\n1%\n1$\n", "#500000\n1!\n1%\nx$\n"),
    DUMP.replace("$var wire 1 $ Q $end\n", ""),
    DUMP + "1?\n",
    DUMP.replace("0!\n0%\n1#", "0%\n1#"),
])
def test_garbled_dump_fails(dump):
    with pytest.raises(state.NetlistError):
        conditions(dump=dump)


def test_clock_gate_left_transparent_only():
    with pytest.raises(state.NetlistError, match="clock gate"):
        conditions(dump=DUMP.replace("#1000000\n0!\n", "#1000000\n"))


def test_unknown_storage_cell_fails():
    with pytest.raises(state.NetlistError, match="storage cell"):
        conditions(netlist=NETLIST.replace("sg13g2_nand2_1 _101_", "sg13g2_dlhq_1 _101_"))


def test_netlist_without_flops_fails():
    netlist = NETLIST.replace("sg13g2_dfrbpq_1", "sg13g2_buf_1")
    with pytest.raises(state.NetlistError, match="no flop"):
        conditions(netlist=netlist)

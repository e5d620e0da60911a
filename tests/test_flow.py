import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

SETUP = (CASES / "flow_setup_slow.rpt").read_text()
HOLD = (CASES / "flow_hold_fast.rpt").read_text()
GATING_SETUP = (CASES / "flow_gating_setup_slow.rpt").read_text()
GATING_HOLD = (CASES / "flow_gating_hold_fast.rpt").read_text()
RULES = (CASES / "flow_rules_violated.rpt").read_text()
ROUTING = (CASES / "flow_route_drc.rpt").read_text()


def table(*rows):
    return "Group                                    Slack\n" + "-" * 46 + "\n" + "".join(f"{name:<38}{slack:>8.4f}\n" for name, slack in rows)


def test_worst_slack_known_answers():
    assert flow.worst_slack(SETUP, "setup") == pytest.approx(19.0142, abs=1e-6)
    assert flow.worst_slack(HOLD, "hold") == pytest.approx(0.1139, abs=1e-6)


def test_worst_slack_keeps_sign():
    assert flow.worst_slack(table(("CLK", 0.25), ("asynchronous", -0.0421)), "hold") == pytest.approx(-0.0421, abs=1e-6)


@pytest.mark.parametrize("text", ["", "No paths found.\n", SETUP.replace("19.0142", "INF"), SETUP.replace("Group", "Grp"),
                                  "\n".join(SETUP.splitlines()[:2])])
def test_worst_slack_refuses_garbled_report(text):
    with pytest.raises(flow.ReportError):
        flow.worst_slack(text, "setup")


def test_group_slack_known_answers():
    assert flow.group_slack(SETUP, "setup", "asynchronous") == pytest.approx(999.2347, abs=1e-6)
    assert flow.group_slack(HOLD, "hold", "asynchronous") == pytest.approx(0.2489, abs=1e-6)
    assert flow.worst_slack(GATING_SETUP, "gating_setup") == pytest.approx(799.0744, abs=1e-6)
    assert flow.worst_slack(GATING_HOLD, "gating_hold") == pytest.approx(0.4447, abs=1e-6)


@pytest.mark.parametrize("text", [HOLD.replace("asynchronous", "CLK_async"), HOLD + "asynchronous 0.5\n", ""])
def test_group_slack_refuses_missing_or_repeated_group(text):
    with pytest.raises(flow.ReportError):
        flow.group_slack(text, "hold", "asynchronous")


def test_rule_violations_counts_every_section():
    assert flow.rule_violations(RULES, "rules") == 7
    assert flow.rule_violations("", "rules") == 0


@pytest.mark.parametrize("text", [RULES.replace("max fanout", "max fan"), RULES.replace(" (VIOLATED)", "", 1), "Error: no design\n"])
def test_rule_violations_refuses_garbled_report(text):
    with pytest.raises(flow.ReportError):
        flow.rule_violations(text, "rules")


def test_routing_violations_known_answer():
    assert flow.routing_violations(ROUTING, "drc") == 3
    assert flow.routing_violations("", "drc") == 0


@pytest.mark.parametrize("text", ["\n".join(ROUTING.splitlines()[:-1]), ROUTING.replace("bbox = (", "box = ("), "Number of violations = 2\n"])
def test_routing_violations_refuses_garbled_report(text):
    with pytest.raises(flow.ReportError):
        flow.routing_violations(text, "drc")


def test_antenna_violations():
    assert flow.antenna_violations((CASES / "flow_antenna.log").read_text(), "log") == 3
    with pytest.raises(flow.ReportError):
        flow.antenna_violations("[INFO ANT-0001] Found 5 pin violations.\n", "log")


def test_unconstrained_endpoints():
    assert flow.unconstrained_endpoints((CASES / "flow_unconstrained.rpt").read_text(), "unconstrained") == 6
    assert flow.unconstrained_endpoints("", "unconstrained") == 0
    with pytest.raises(flow.ReportError):
        flow.unconstrained_endpoints("Warning: There are 6 unconstrained endpoints.\n  cal_done\n", "unconstrained")


def test_unconstrained_paths():
    assert flow.unconstrained_paths((CASES / "flow_unconstrained_paths.rpt").read_text(), "paths") == 2
    assert flow.unconstrained_paths("", "paths") == 0
    with pytest.raises(flow.ReportError):
        flow.unconstrained_paths("Error: no design\n", "paths")


def reports(folder, setup, hold, recovery=None, removal=None, gating_setup=None, gating_hold=None):
    """Reports of both corners; recovery, removal and the gate's checks default to 10 ns."""
    folder.mkdir()
    recovery, removal = recovery or {"slow": 10, "fast": 10}, removal or {"slow": 10, "fast": 10}
    gating_setup, gating_hold = gating_setup or {"slow": 10, "fast": 10}, gating_hold or {"slow": 10, "fast": 10}
    for corner in flow.CORNERS:
        (folder / f"setup_{corner}.rpt").write_text(table(("asynchronous", recovery[corner]), ("CLK", setup[corner])))
        (folder / f"hold_{corner}.rpt").write_text(table(("asynchronous", removal[corner]), ("CLK", hold[corner])))
        (folder / f"gating_setup_{corner}.rpt").write_text(table(("CLK", gating_setup[corner])))
        (folder / f"gating_hold_{corner}.rpt").write_text(table(("CLK", gating_hold[corner])))
        (folder / f"rules_{corner}.rpt").write_text("")
    (folder / "rules_fast.rpt").write_text(RULES)
    (folder / "unconstrained.rpt").write_text("")
    shutil.copy(CASES / "flow_unconstrained_paths.rpt", folder / "unconstrained_paths.rpt")
    (folder / "cells.rpt").write_text("cells 229\n")
    shutil.copy(CASES / "flow_antenna.log", folder / "report.log")
    shutil.copy(CASES / "flow_route_drc.rpt", folder / "drc.rpt")
    return folder


@pytest.mark.parametrize("setup, hold", [({"slow": 1.5, "fast": 3.0}, {"slow": 0.4, "fast": 0.2}),
                                         ({"slow": 3.0, "fast": 1.5}, {"slow": 0.2, "fast": 0.4})])
def test_figures_take_worst_corner_in_either_order(tmp_path, setup, hold):
    folder = reports(tmp_path / "sta", setup, hold)
    found = flow.figures(folder, folder / "drc.rpt", folder / "report.log")
    assert found["setup_slack_ns"] == pytest.approx(1.5)
    assert found["hold_slack_ns"] == pytest.approx(0.2)
    assert found["violations"] == 3 + 3 + 7
    assert found["cells"] == 229
    assert found["unconstrained"] == 2


@pytest.mark.parametrize("slow, fast", [(0.3, 0.6), (0.6, 0.3)])
def test_figures_take_worst_gating_recovery_and_removal_in_either_order(tmp_path, slow, fast):
    pair = {"slow": slow, "fast": fast}
    folder = reports(tmp_path / "sta", {"slow": 5, "fast": 5}, {"slow": 5, "fast": 5},
                     recovery={"slow": slow + 1, "fast": fast + 1}, removal=pair, gating_setup=pair,
                     gating_hold={"slow": slow + 2, "fast": fast + 2})
    found = flow.figures(folder, folder / "drc.rpt", folder / "report.log")
    assert found["recovery_slack_ns"] == pytest.approx(1.3)
    assert found["removal_slack_ns"] == pytest.approx(0.3)
    assert found["gating_setup_slack_ns"] == pytest.approx(0.3)
    assert found["gating_hold_slack_ns"] == pytest.approx(2.3)
    assert found["gating_setup_slack_slow_ns"] == pytest.approx(slow)
    assert found["removal_slack_fast_ns"] == pytest.approx(fast)
    # Setup and hold cover the gate's checks and the clears' checks
    assert found["setup_slack_ns"] == pytest.approx(0.3)
    assert found["hold_slack_ns"] == pytest.approx(0.3)


def test_figures_fail_without_recovery_group(tmp_path):
    folder = reports(tmp_path / "sta", {"slow": 1.0, "fast": 1.0}, {"slow": 1.0, "fast": 1.0})
    (folder / "setup_fast.rpt").write_text(table(("CLK", 1.0)))
    with pytest.raises(flow.ReportError, match="setup_fast.rpt: no group asynchronous"):
        flow.figures(folder, folder / "drc.rpt", folder / "report.log")


@pytest.mark.parametrize("missing", ["gating_setup_slow.rpt", "gating_hold_fast.rpt", "hold_slow.rpt", "rules_fast.rpt", "drc.rpt", "report.log", "cells.rpt", "unconstrained_paths.rpt"])
def test_figures_fail_on_missing_report(tmp_path, missing):
    folder = reports(tmp_path / "sta", {"slow": 1.0, "fast": 1.0}, {"slow": 1.0, "fast": 1.0})
    (folder / missing).unlink()
    with pytest.raises(flow.ReportError, match=missing.split(".")[0]):
        flow.figures(folder, folder / "drc.rpt", folder / "report.log")


spec = importlib.util.spec_from_file_location("logic_netlist", ROOT / "flow" / "logic_netlist.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

NETLIST = (CASES / "flow_netlist.v").read_text()
RTL = (CASES / "flow_rtl.sv").read_text()
KIT = logic.kit_ports((CASES / "flow_kit_cells.spice").read_text())
SPEF = (CASES / "flow_netlist.spef").read_text()
WIRES = logic.wire_capacitance(SPEF)

EXPECTED = """.subckt counter VDD VSS clk rst_n code_1 code_0 done
Xstate_0__DFF_PN0 state_0 clk _000 rst_n VDD VSS sg13g2_dfrbpq_1
X_101 _000 code_1 state_0 VDD VSS sg13g2_nand2_1
Xoutput4 done net4 VDD VSS sg13g2_buf_1
X_102 net4 VDD VSS sg13g2_tiehi
Xclkload0 unconnected_clkload0_Y clk VDD VSS sg13g2_inv_1
Xwire__000 _000 VSS cparasitic c=1.2313f
Xwire_state_0 state_0 VSS cparasitic c=2.5000f
Xwire_net4 net4 VSS cparasitic c=0.4000f
Xwire_clk clk VSS cparasitic c=9.1806f
.ends counter
"""


def test_kit_ports_join_continued_lines():
    assert KIT["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert KIT["sg13g2_buf_1"] == ["X", "A", "VDD", "VSS"]


def test_rtl_ports_in_order_with_widths():
    assert logic.rtl_ports(RTL) == [("clk", None, None), ("rst_n", None, None), ("code", 1, 0), ("done", None, None)]


def test_wire_capacitance_known_answer():
    assert WIRES == pytest.approx({"_000_": 1.23126e-15, "state[0]": 2.5e-15, "net4": 0.4e-15, "clk": 9.1806e-15}, rel=1e-9)
    assert logic.wire_capacitance(SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))["clk"] == pytest.approx(9.1806e-18, rel=1e-9)


@pytest.mark.parametrize("spef", [SPEF.replace("*C_UNIT 1 PF\n", ""), SPEF.replace("0.0025\n*CONN", "2.5f\n*CONN"), SPEF.split("*D_NET")[0]])
def test_wire_capacitance_refuses_garbled_spef(spef):
    with pytest.raises(logic.NetlistError):
        logic.wire_capacitance(spef)


def test_netlist_known_answer_in_kit_pin_order():
    assert logic.spice(NETLIST, RTL, KIT, WIRES) == EXPECTED


def test_netlist_follows_kit_order_not_netlist_order():
    kit = dict(KIT, sg13g2_nand2_1=["Y", "B", "A", "VDD", "VSS"])
    assert "X_101 _000 state_0 code_1 VDD VSS sg13g2_nand2_1" in logic.spice(NETLIST, RTL, kit, WIRES)


@pytest.mark.parametrize("netlist, rtl, kit, wires, message", [
    (NETLIST, RTL, {name: ports for name, ports in KIT.items() if name != "sg13g2_tiehi"}, WIRES, "lacks"),
    (NETLIST.replace(".B(", ".C("), RTL, KIT, WIRES, "pins"),
    (NETLIST, RTL.replace("[1:0]", "[2:0]"), KIT, WIRES, "ports"),
    (NETLIST.replace("endmodule", " assign done = net4;\nendmodule"), RTL, KIT, WIRES, "assign"),
    (NETLIST.replace(".A(net4)", ".A(net4_)"), RTL, KIT, WIRES, "share"),
    (NETLIST, RTL, KIT, dict(WIRES, net9=1e-15), "not in the netlist"),
    ("", RTL, KIT, WIRES, "module"),
])
def test_netlist_refuses_what_it_cannot_map(netlist, rtl, kit, wires, message):
    with pytest.raises(logic.NetlistError, match=message):
        logic.spice(netlist, rtl, kit, wires)

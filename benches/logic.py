#!/usr/bin/env python3
"""Control logic in Icarus: the self-checking testbench, and the reset test on the RTL and on its gate-level netlist."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "logic"
RTL = ROOT / "rtl" / "hemtrip_ctrl.sv"
TESTBENCH = [BENCHES / "hemtrip_ctrl_tb.sv", BENCHES / "hemtrip_analog_model.sv"]
RESET_TESTBENCH = BENCHES / "hemtrip_ctrl_reset_tb.sv"
CELLS = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell"
LIBERTY = CELLS / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_MODELS = [CELLS / "verilog" / "sg13g2_stdcell.v", CELLS / "verilog" / "sg13g2_udp.v"]

SYNTHESIS = """read_liberty -lib {liberty}
read_verilog -sv {rtl}
synth -top hemtrip_ctrl -flatten
dfflibmap -liberty {liberty}
abc -liberty {liberty}
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert
write_verilog -noattr -noexpr -nohex -nodec {netlist}
"""

COUNT = r"(\d+)"


def figure(log, name):
    """The one count printed as 'name = N'; a missing, repeated or garbled line raises."""
    lines = re.findall(rf"(?m)^{name}\s*=\s*(.*?)\s*$", log)
    if len(lines) != 1:
        raise ValueError(f"{len(lines)} lines of {name} instead of one")
    if not re.fullmatch(COUNT, lines[0]):
        raise ValueError(f"{name} is not a count: {lines[0]!r}")
    return int(lines[0])


def run(command, folder, name):
    """Runs one tool in the run folder and keeps its log; a non-zero exit raises."""
    done = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode:
        tail = "\n".join(log.strip().split("\n")[-5:])
        raise RuntimeError(f"{name}: {command[0]} exited {done.returncode}\n{tail}")
    return log


def kit_cells():
    """Liberty and Verilog models of the kit's standard cells."""
    if "PDK_ROOT" not in os.environ:
        raise RuntimeError("PDK_ROOT is not set")
    root = Path(os.environ["PDK_ROOT"])
    files = [root / LIBERTY] + [root / model for model in CELL_MODELS]
    for path in files:
        if not path.is_file():
            raise RuntimeError(f"no {path}")
    return files[0], files[1:]


def libraries(models):
    """The kit's models as Icarus libraries, so that only the cells in use are elaborated."""
    return [part for model in models for part in ("-l", model)]


def testbench(folder, models):
    run(["iverilog", "-g2012", "-o", "bench.vvp", *TESTBENCH, RTL, *libraries(models)], folder, "bench_build")
    log = run(["vvp", "-n", "bench.vvp"], folder, "bench")
    return figure(log, "failures"), figure(log, "checks")


def reset_test(folder, liberty, models):
    run(["iverilog", "-g2012", "-o", "reset_rtl.vvp", RESET_TESTBENCH, RTL, *libraries(models)], folder, "reset_rtl_build")
    rtl = figure(run(["vvp", "-n", "reset_rtl.vvp"], folder, "reset_rtl"), "unknown_outputs")

    script = folder / "synthesis.ys"
    script.write_text(SYNTHESIS.format(rtl=RTL, liberty=liberty, netlist="hemtrip_ctrl_netlist.v"))
    run(["yosys", "-q", script.name], folder, "synthesis")
    netlist = folder / "hemtrip_ctrl_netlist.v"
    if "sg13g2_" not in netlist.read_text():
        raise RuntimeError("the netlist holds no cell of the kit")
    if not re.search(r"(?m)^\s*sg13g2_lgcp_1\s", netlist.read_text()):
        raise RuntimeError("synthesis lost the clock gate")
    run(["iverilog", "-g2012", "-o", "reset_gate.vvp", RESET_TESTBENCH, netlist, *libraries(models)], folder, "reset_gate_build")
    gate = figure(run(["vvp", "-n", "reset_gate.vvp"], folder, "reset_gate"), "unknown_outputs")
    return rtl, gate


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        liberty, models = kit_cells()
        failures, checks = testbench(folder, models)
        rtl, gate = reset_test(folder, liberty, models)
    except (RuntimeError, ValueError) as error:
        raise SystemExit(f"error: {error}") from None
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"unknown_outputs_rtl = {rtl}")
    print(f"unknown_outputs_gate = {gate}")
    print(f"unknown_outputs = {rtl + gate}")


if __name__ == "__main__":
    sys.exit(main())

import importlib.util
import json
import re
import subprocess
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)

TIMING_LOG = """\
Startpoint: over_pos (input port clocked by clk)
check_setup begin
check_setup end
   0.3941   slack (MET)
setup_slack {setup}
hold_slack {hold}
"""


def test_route_violations_add_drc_and_antenna():
    metrics = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2,
               "detailedroute__route__wirelength": 900}
    assert run_flow.route_violations(json.dumps(metrics)) == 5
    metrics.update({"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0})
    assert run_flow.route_violations(json.dumps(metrics)) == 0


@pytest.mark.parametrize("text", ['{"detailedroute__route__drc_errors": 0}', "{not json", ""])
def test_route_violations_refuse_missing_or_garbled(text):
    with pytest.raises((run_flow.FlowError, ValueError)):
        run_flow.route_violations(text)


def test_slacks_read():
    slacks = run_flow.sta_slacks(TIMING_LOG.format(setup="0.3941", hold="-0.0520"))
    assert slacks == {"setup": pytest.approx(0.3941), "hold": pytest.approx(-0.052)}


@pytest.mark.parametrize("setup, hold", [(0.39, 0.17), (0.17, 0.39)])
def test_worst_of_setup_and_hold_in_both_orders(setup, hold):
    figures = run_flow.library_figures("fast", {"setup": setup, "hold": hold})
    assert figures["slack_fast_ns"] == pytest.approx(0.17)
    assert figures["setup_fast_ns"] == pytest.approx(setup)
    assert figures["hold_fast_ns"] == pytest.approx(hold)


@pytest.mark.parametrize("log", [
    TIMING_LOG.format(setup="0.39", hold="").replace("hold_slack \n", ""),
    TIMING_LOG.format(setup="0.39", hold="abc"),
    TIMING_LOG.format(setup="1e+30", hold="0.2"),
    TIMING_LOG.format(setup="0.39", hold="0.2").replace("check_setup end\n", ""),
    TIMING_LOG.format(setup="0.39", hold="0.2").replace("check_setup end", "Warning: There are 10 unconstrained endpoints.\ncheck_setup end"),
    TIMING_LOG.format(setup="0.39", hold="0.2") + "setup_slack 0.5\n",
])
def test_slacks_refuse_missing_garbled_or_unclean(log):
    with pytest.raises(run_flow.FlowError):
        run_flow.sta_slacks(log)


def test_work_folder_follows_signoff(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run_flow.work_folder() == tmp_path / "flow"
    monkeypatch.delenv("SIGNOFF_DIR")
    assert run_flow.work_folder() == ROOT / "build" / "flow"


def constraint_run(tmp_path, sdc):
    netlist = ROOT / "build" / "logic" / "necstep_logic_synth.v"
    assert netlist.is_file(), "make all writes the synthesised netlist"
    script = tmp_path / "constraints.tcl"
    script.write_text(f"""\
read_liberty {run_flow.PLATFORM_DIR / 'lib' / 'sg13g2_stdcell_typ_1p20V_25C.lib'}
read_verilog {netlist}
link_design necstep_logic
read_sdc {sdc}
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_checks -path_delay min -from [get_ports {{therm[5]}}] -format full_clock_expanded -digits 3
report_checks -path_delay max -from [get_ports {{therm[5]}}] -format full_clock_expanded -digits 3
""")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return result.stdout + result.stderr


def test_thermometer_held_against_the_falling_edge(tmp_path):
    sdc = (ROOT / "flow" / "necstep_logic.sdc").read_text()
    setup = float(re.search(r"^set setup_margin (\S+)$", sdc, re.M).group(1))
    hold = float(re.search(r"^set hold_margin (\S+)$", sdc, re.M).group(1))
    log = constraint_run(tmp_path, ROOT / "flow" / "necstep_logic.sdc")
    assert "Warning" not in log and "Error" not in log
    minimum, maximum = log.split("Path Type: max")
    assert re.search(r"clock clk \(fall edge\)", minimum)
    assert float(re.search(r"(\S+)\s+\S+ \S input external delay", minimum).group(1)) == pytest.approx(hold)
    assert re.search(r"0\.000\s+0\.000\s+clock clk \(rise edge\)", maximum)
    assert float(re.search(r"(\S+)\s+\S+ \S input external delay", maximum).group(1)) == pytest.approx(5 - setup)


def test_constraints_with_an_unknown_port_fail(tmp_path):
    sdc = tmp_path / "wrong.sdc"
    sdc.write_text((ROOT / "flow" / "necstep_logic.sdc").read_text().replace("over_neg", "over_none"))
    log = constraint_run(tmp_path, sdc)
    assert "Warning" in log or "Error" in log

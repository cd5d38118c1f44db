import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def case_log(verdicts, failures=None, cases=None):
    lines = [f"case {name} {verdict}" for name, verdict in verdicts.items()]
    if failures is None:
        failures = sum(verdict == "fail" for verdict in verdicts.values())
    lines += [f"failures = {failures}", f"cases = {len(verdicts) if cases is None else cases}"]
    return "\n".join(lines) + "\n"


def test_cases_counted():
    verdicts = {name: "pass" for name in logic.CASES}
    assert logic.case_figures(case_log(verdicts)) == {"failures": 0, "cases": 10}
    verdicts["bubbles"] = "fail"
    verdicts["median"] = "fail"
    assert logic.case_figures(case_log(verdicts)) == {"failures": 2, "cases": 10}


@pytest.mark.parametrize("log", [
    case_log({name: "pass" for name in logic.CASES[1:]}),
    case_log({**{name: "pass" for name in logic.CASES}, "extra": "pass"}),
    case_log({**{name: "pass" for name in logic.CASES}, "ramp": "maybe"}),
    case_log({name: "pass" for name in logic.CASES}, failures=1),
    case_log({name: "pass" for name in logic.CASES}) + "case ramp pass\n",
    "",
])
def test_cases_refuse_missing_unknown_or_garbled(log):
    with pytest.raises(logic.BenchError):
        logic.case_figures(log)


def test_reset_figure():
    assert logic.reset_figures("reset_unknowns = 3\n") == {"reset_unknowns": 3}
    with pytest.raises(logic.BenchError):
        logic.reset_figures("reset_unknowns = x\n")
    with pytest.raises(logic.BenchError):
        logic.reset_figures("reset_unknowns = 0\nreset_unknowns = 0\n")


def reset_run(tmp_path, rtl):
    return logic.reset_figures(logic.simulate([*rtl, ROOT / "benches" / "logic_reset_tb.sv"], tmp_path, "reset"))


def test_reset_clean_on_the_logic(tmp_path):
    assert reset_run(tmp_path, logic.RTL) == {"reset_unknowns": 0}


def test_reset_counts_a_register_left_out(tmp_path):
    # the code register without its reset is unknown in all four bits until the first rising edge
    source = (ROOT / "rtl" / "necstep_logic.sv").read_text()
    assert "code <= 4'd0;" in source
    copy = tmp_path / "necstep_logic.sv"
    copy.write_text(source.replace("code <= 4'd0;", "code <= code;"))
    assert reset_run(tmp_path, [copy, *logic.RTL[1:]]) == {"reset_unknowns": 4}


def test_bench_passes_on_the_logic(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    log = logic.simulate([logic.MODEL, *logic.RTL, ROOT / "benches" / "logic_tb.sv"], tmp_path, "logic",
                         [f"+model_params={logic.PARAMETERS}", "+model_noise_uv=0", "+model_seed=1"])
    assert logic.case_figures(log) == {"failures": 0, "cases": 10}


def test_bench_stops_without_parameters(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.simulate([logic.MODEL, *logic.RTL, ROOT / "benches" / "logic_tb.sv"], tmp_path, "logic",
                       [f"+model_params={tmp_path / 'missing.params'}", "+model_noise_uv=0"])


def test_missing_source_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.simulate([tmp_path / "absent.sv"], tmp_path, "absent")

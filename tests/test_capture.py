import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SIGNALS = [f"q{i}" for i in range(1, 16)] + ["ovp", "ovn"]


def control_section():
    deck = (ROOT / "benches" / "capture.sp").read_text()
    found = re.search(r"^\.control\n.*?^\.endc\n", deck, re.M | re.S)
    assert found, "capture.sp has no control section"
    return found.group(0)


def clock_source():
    # inverted clock edges of the harness: rising at 10 ns + n x 10 ns, falling 5 ns later, 30 ps edges
    points = ["0 0"]
    for n in range(10):
        rise = 10 + 10 * n
        points.append(f"{rise}n 0 {rise + 0.03}n 1.2 {rise + 5}n 1.2 {rise + 5.03}n 0")
    return "vclk clk 0 pwl(" + " ".join(points) + ")"


def pulse(start_ns, end_ns):
    return f"pwl(0 0 {start_ns}n 0 {start_ns + 0.03}n 1.2 {end_ns}n 1.2 {end_ns + 0.03}n 0)"


def simulate(tmp_path, waves):
    lines = ["capture margins on made-up edges", "vvdd vdd 0 1.2", clock_source()]
    for signal in SIGNALS:
        lines.append(f"v{signal} {signal} 0 {waves.get(signal, '0')}")
        lines.append(f"r{signal} {signal} 0 1meg")
    deck = tmp_path / "capture_test.sp"
    deck.write_text("\n".join(lines) + "\n" + control_section() + ".end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120,
                            cwd=tmp_path)
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


def test_known_margins(tmp_path):
    # conversion 4: q3 settles 1 ns before the falling edge at 55 ns and clears 0.6 ns after it
    values = simulate(tmp_path, {"q3": pulse(54.0, 55.6)})
    assert values["setup_margin_ns"] == pytest.approx(1.0, abs=0.01)
    assert values["hold_margin_ns"] == pytest.approx(0.6, abs=0.01)
    assert values["settlings"] == 1
    assert values["clearings"] == 1


@pytest.mark.parametrize("late, early", [("q3", "ovn"), ("ovn", "q3")])
def test_least_margin_in_both_orders(tmp_path, late, early):
    waves = {late: pulse(44.6, 45.3), early: pulse(72.0, 76.2)}
    values = simulate(tmp_path, waves)
    assert values["setup_margin_ns"] == pytest.approx(0.4, abs=0.01)
    assert values["hold_margin_ns"] == pytest.approx(0.3, abs=0.01)


def test_settling_after_the_edge_is_negative(tmp_path):
    # a flop that decides 0.2 ns after the falling edge was taken too late
    values = simulate(tmp_path, {"q9": pulse(65.2, 65.9)})
    assert values["setup_margin_ns"] == pytest.approx(-0.2, abs=0.01)
    assert values["hold_margin_ns"] == pytest.approx(0.9, abs=0.01)


def test_warm_ups_are_left_out(tmp_path):
    values = simulate(tmp_path, {"q1": pulse(14.9, 15.1), "q2": pulse(54.0, 55.6)})
    assert values["setup_margin_ns"] == pytest.approx(1.0, abs=0.01)


def test_no_edge_gives_no_margin(tmp_path):
    values = simulate(tmp_path, {})
    assert "setup_margin_ns" not in values
    assert "hold_margin_ns" not in values

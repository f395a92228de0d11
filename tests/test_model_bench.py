import importlib.util
import os
import pathlib
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "model.py"

spec = importlib.util.spec_from_file_location("model_bench", SCRIPT)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def expect_bench_error(call, *arguments):
    try:
        call(*arguments)
    except bench.BenchError:
        return
    raise AssertionError(f"{call.__name__} accepted {arguments}")


def test_power_plan_steps_and_ramps():
    values = [float(x) for x in bench.power_plan_pwl().split()]
    times, powers = values[0::2], values[1::2]
    step_time = bench.CYCLES / bench.F0
    assert times[0] == 0.0 and powers[0] == bench.POWER_PLAN[0]
    assert len(times) == 2 * len(bench.POWER_PLAN) - 1
    for k in range(1, len(bench.POWER_PLAN)):
        hold, ramp = 2 * k - 1, 2 * k
        assert abs(times[hold] - k * step_time) < 1e-3 / bench.F0 and powers[hold] == bench.POWER_PLAN[k - 1]
        assert abs(times[ramp] - (k * step_time + 1 / bench.F0)) < 1e-3 / bench.F0 and powers[ramp] == bench.POWER_PLAN[k]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert all(later > earlier for earlier, later in zip(bench.POWER_PLAN, bench.POWER_PLAN[1:]))


def test_fill_refuses_a_token_left_over():
    with tempfile.TemporaryDirectory() as name:
        template = pathlib.Path(name) / "deck.sp"
        template.write_text("* t\n.param hirange=$HIRANGE\n.include $SIGNOFF_NETLIST\n.control\nprint $&x\n.endc\n")
        assert ".param hirange=0" in bench.fill(template, {"HIRANGE": 0, "SIGNOFF_NETLIST": "cells.spice"})
        expect_bench_error(bench.fill, template, {"HIRANGE": 0})


def test_ngspice_error_fails_the_run():
    # The deck ends normally, so only the error line in the log can fail it
    deck = "* bad command\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nnotacommand\n.endc\n.end\n"
    with tempfile.TemporaryDirectory() as name:
        folder = pathlib.Path(name)
        expect_bench_error(bench.run_ngspice, deck, "bad", folder, dict(os.environ))
        good = deck.replace("notacommand\n", "print v(a)\n")
        assert "v(a)" in bench.run_ngspice(good, "good", folder, dict(os.environ))


def test_script_fails_without_its_environment():
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=env)
    assert done.returncode != 0
    assert "=" not in done.stdout
    assert "SIGNOFF_DIR" in done.stderr

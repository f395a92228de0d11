#!/usr/bin/env python3
"""Model bench: short branch runs in both ranges, the passives' losses, then the SystemVerilog model."""
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.compression import MeasurementError  # noqa: E402
from meas.model_fit import branch_error, branch_figures, read_figures  # noqa: E402

BRANCH_DECK = ROOT / "benches" / "model_branch.sp"
PASSIVES_DECK = ROOT / "benches" / "model_passives.sp"
MODEL_SOURCES = [ROOT / "rtl" / "model" / "compression_pkg.sv", ROOT / "rtl" / "model" / "amplifier.sv"]

F0 = 83.5e9
RSOURCE = 100.0
CYCLES = 12
WINDOW = 4
# The branch bench's step limit. With 0.5 ps the low-range run at ff_85c stopped on
# "Timestep too small" once the combiner's output resonator was mis-sized.
TIMESTEP = "0.25p"

# Available power of each step in dBm. The first step is the small-signal reference and the
# top matches the branch bench. The 1.5 dB steps span the 1-dB and 3-dB points of both
# ranges at every corner.
POWER_PLAN = (-32, -28, -25.5, -24, -22.5, -21, -19.5, -18, -16.5, -15, -13.5, -12, -10, -7, -3, 1)

RANGES = {"high": 1, "low": 0}
NGSPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|Timestep too small|simulation\(s\) aborted|"
                           r"Unable to open|no such command|^Undefined parameter", re.M)
MODEL_FIGURES = ("smoothness_high", "smoothness_low", "branch_op1db_model_high_dbm", "branch_op1db_model_low_dbm",
                 "gain_high_db", "gain_low_db", "op1db_high_dbm", "op1db_low_dbm", "psat_dbm", "psat_low_dbm")


class BenchError(Exception):
    pass


def environment_files():
    paths = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value:
            raise BenchError(f"{name} is not set")
        paths[name] = pathlib.Path(value)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not paths[name].is_file():
            raise BenchError(f"{name} names no file: {paths[name]}")
    return paths


def spice_environment(folder):
    """ngspice start-up file of the run folder: one thread and the kit's compiled models."""
    osdi = sorted(pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.tech/ngspice/osdi")
                  .glob("*.osdi"))
    if not osdi:
        raise BenchError("no compiled kit models under $PDK_ROOT")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder))


def fill(template, values):
    text = template.read_text()
    for name, value in values.items():
        text = text.replace(f"${name}", str(value))
    left = re.findall(r"\$[A-Z_]{2,}", text)
    if left:
        raise BenchError(f"{template.name}: nothing to put in for {', '.join(sorted(set(left)))}")
    return text


def run_ngspice(deck_text, name, folder, env):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    with log.open("w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, stdout=output,
                              stderr=subprocess.STDOUT)
    text = log.read_text()
    errors = [match.group(0).strip() for match in NGSPICE_ERROR.finditer(text)]
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed in {log}: exit {done.returncode}, {'; '.join(errors[:3])}")
    return text


def power_plan_pwl():
    step_time = CYCLES / F0
    points = [(0.0, POWER_PLAN[0])]
    for k in range(1, len(POWER_PLAN)):
        points += [(k * step_time, POWER_PLAN[k - 1]), (k * step_time + 1 / F0, POWER_PLAN[k])]
    return " ".join(f"{time:.6e} {power:g}" for time, power in points)


def branch_run(range_name, paths, env):
    folder = paths["SIGNOFF_DIR"]
    wave = f"branch_{range_name}_wave.txt"
    plan = folder / f"branch_{range_name}_plan.txt"
    plan.write_text(f"f0 {F0}\nncyc {CYCLES}\nwindow {WINDOW}\nnstep {len(POWER_PLAN)}\nrsource {RSOURCE}\n")
    deck = fill(BRANCH_DECK, {
        "SIGNOFF_HEADER": paths["SIGNOFF_HEADER"], "SIGNOFF_NETLIST": paths["SIGNOFF_NETLIST"], "ROOT": ROOT,
        "HIRANGE": RANGES[range_name], "CYCLES": CYCLES, "STEPS": len(POWER_PLAN), "TIMESTEP": TIMESTEP,
        "POWER_PLAN": power_plan_pwl(), "WAVE_FILE": wave,
    })
    run_ngspice(deck, f"branch_{range_name}", folder, env)
    return branch_figures(folder / wave, plan)


def passives_run(paths, env):
    deck = fill(PASSIVES_DECK, {"SIGNOFF_HEADER": paths["SIGNOFF_HEADER"], "SIGNOFF_NETLIST": paths["SIGNOFF_NETLIST"]})
    text = run_ngspice(deck, "passives", paths["SIGNOFF_DIR"], env)
    return read_figures(text, ("splitter_loss_db", "combiner_loss_db", "combiner_transducer_loss_db"))


def model_run(branches, passives, folder):
    binary = folder / "amplifier.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), *map(str, MODEL_SOURCES)],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stderr.strip():
        raise BenchError(f"iverilog: {compiled.stderr.strip() or compiled.returncode}")
    arguments = [f"+splitter_loss_db={passives['splitter_loss_db']:.6f}",
                 f"+combiner_loss_db={passives['combiner_loss_db']:.6f}", f"+reference_dbm={POWER_PLAN[0]}",
                 "+curve=amplifier_curve.txt"]
    for range_name, figures in branches.items():
        arguments += [f"+gain_{range_name}_db={figures['gain_db']:.6f}",
                      f"+psat_{range_name}_dbm={figures['psat_dbm']:.6f}",
                      f"+p3db_{range_name}_dbm={figures['p3db_dbm']:.6f}"]
    done = subprocess.run(["vvp", "-n", binary.name, *arguments], cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"the model failed (exit {done.returncode}), see {folder / 'model.log'}")
    return read_figures(done.stdout, MODEL_FIGURES)


def main():
    try:
        paths = environment_files()
        env = spice_environment(paths["SIGNOFF_DIR"])
        if "extracted" not in paths["SIGNOFF_NETLIST"].read_text():
            print("note: the PA cell in this run is the schematic")
        passives = passives_run(paths, env)
        branches = {name: branch_run(name, paths, env) for name in RANGES}
        model = model_run(branches, passives, paths["SIGNOFF_DIR"])
        modelled = {name: model[f"branch_op1db_model_{name}_dbm"] for name in RANGES}
        measured = {name: figures["op1db_dbm"] for name, figures in branches.items()}
        error = branch_error(modelled, {"high": measured["high"]})
        error_low = branch_error(modelled, {"low": measured["low"]})
    except (BenchError, MeasurementError, OSError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1

    # transistor branch runs
    for name, figures in branches.items():
        print(f"branch_gain_{name}_db = {figures['gain_db']:.4f}")
        print(f"branch_op1db_{name}_dbm = {figures['op1db_dbm']:.4f}")
        print(f"branch_p3db_{name}_dbm = {figures['p3db_dbm']:.4f}")
        print(f"branch_psat_{name}_dbm = {figures['psat_dbm']:.4f}")
    for key, value in passives.items():
        print(f"{key} = {value:.4f}")

    # model
    for key, value in model.items():
        print(f"{key} = {value:.4f}")
    print(f"branch_error_db = {error:.4f}")
    print(f"branch_error_low_db = {error_low:.4f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

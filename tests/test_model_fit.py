import math
import pathlib
import subprocess
import tempfile

import numpy as np

from meas import model_fit
from meas.compression import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MODEL_SOURCES = [ROOT / "rtl" / "model" / "compression_pkg.sv", ROOT / "rtl" / "model" / "amplifier.sv"]

F0 = 83.5e9
NCYC = 12
WINDOW = 4
RSOURCE = 100.0
ZLOAD = 100.0


def rapp_out_mw(pin_mw, gain, psat_mw, smoothness):
    linear = gain * pin_mw
    return linear / (1 + (linear / psat_mw) ** smoothness) ** (1 / smoothness)


def compressed_fraction(smoothness, drop_db):
    ratio = 10 ** (-drop_db / 10)
    return ratio * (ratio ** -smoothness - 1) ** (1 / smoothness)


def stepped_record(folder, plan_dbm, law, delay_cycles=0, current_sign=1.0):
    """A stepped tone whose output follows law(pin_mw) into 100 ohm, delay_cycles late."""
    points = 64
    step_time = NCYC / F0
    nstep = len(plan_dbm)
    time = np.arange(nstep * NCYC * points + points) / (F0 * points)
    step = np.minimum(np.floor(time / step_time), nstep - 1).astype(int)
    late = np.maximum(np.floor((time - delay_cycles / F0) / step_time), 0).astype(int)
    late = np.minimum(late, nstep - 1)
    pin_dbm = np.array(plan_dbm)[step]
    vsrc = np.sqrt(8 * RSOURCE * 1e-3 * 10 ** (pin_dbm / 10)) * np.sin(2 * np.pi * F0 * time)
    pout_mw = np.array([law(10 ** (p / 10)) for p in plan_dbm])[late]
    vout = np.sqrt(2 * ZLOAD * 1e-3 * pout_mw) * np.sin(2 * np.pi * F0 * time)
    iout = current_sign * vout / ZLOAD
    wave = folder / "wave.txt"
    np.savetxt(wave, np.column_stack([time, vsrc, vout, iout]), header="time vsrc vout iout", comments="")
    plan = folder / "plan.txt"
    plan.write_text(f"f0 {F0}\nncyc {NCYC}\nwindow {WINDOW}\nnstep {nstep}\nrsource {RSOURCE}\n")
    return wave, plan


def expect_failure(call, *arguments):
    try:
        call(*arguments)
    except MeasurementError:
        return
    raise AssertionError(f"{call.__name__} accepted {arguments}")


def test_rapp_branch_figures():
    # Gain 25 dB, psat 12 dBm, smoothness 1.5: the 1-dB and 3-dB points have closed forms.
    # The output comes 5 cycles late, as in the branch, so a window that started early
    # would read the previous step.
    gain, psat, smoothness = 10 ** 2.5, 10 ** 1.2, 1.5
    plan = list(np.arange(-40.0, 0.01, 0.5))
    with tempfile.TemporaryDirectory() as name:
        wave, plan_path = stepped_record(pathlib.Path(name), plan,
                                         lambda pin: rapp_out_mw(pin, gain, psat, smoothness), delay_cycles=5)
        figures = model_fit.branch_figures(wave, plan_path)
    op1db = 12 + 10 * math.log10(compressed_fraction(smoothness, 1.0))
    op3db = 12 + 10 * math.log10(compressed_fraction(smoothness, 3.0))
    assert abs(figures["gain_db"] - 25.0) < 0.05, figures
    assert abs(figures["op1db_dbm"] - op1db) < 0.05, (figures, op1db)
    assert abs(figures["p3db_dbm"] - op3db) < 0.05, (figures, op3db)
    top = 10 * math.log10(rapp_out_mw(1.0, gain, psat, smoothness))
    assert abs(figures["psat_dbm"] - top) < 0.02, (figures, top)


def test_reversed_current_fails():
    with tempfile.TemporaryDirectory() as name:
        wave, plan = stepped_record(pathlib.Path(name), [-30, -20, -10, 0],
                                    lambda pin: rapp_out_mw(pin, 100.0, 10.0, 2.0), current_sign=-1.0)
        expect_failure(model_fit.branch_figures, wave, plan)


def test_linear_branch_fails():
    with tempfile.TemporaryDirectory() as name:
        wave, plan = stepped_record(pathlib.Path(name), [-30, -25, -20, -15], lambda pin: 100.0 * pin)
        expect_failure(model_fit.branch_figures, wave, plan)


def test_missing_and_garbled_plans_fail():
    with tempfile.TemporaryDirectory() as name:
        folder = pathlib.Path(name)
        wave, plan = stepped_record(folder, [-30, -20, -10, 0], lambda pin: rapp_out_mw(pin, 100.0, 10.0, 2.0))
        for case in sorted(CASES.glob("model_plan_*")):
            expect_failure(model_fit.branch_figures, wave, case)
        expect_failure(model_fit.branch_figures, wave, folder / "absent.txt")
        expect_failure(model_fit.branch_figures, folder / "absent.txt", plan)
        expect_failure(model_fit.branch_figures, CASES / "compression_wave_nan.txt", plan)


def test_read_figures():
    text = "note: schematic\nop1db_high_dbm = 10.95\nop1db_low_dbm = 4.5\n"
    assert model_fit.read_figures(text, ("op1db_low_dbm", "op1db_high_dbm")) == {
        "op1db_low_dbm": 4.5, "op1db_high_dbm": 10.95}
    expect_failure(model_fit.read_figures, text, ("psat_dbm",))
    for case in ("model_figures_garbled.txt", "model_figures_nan.txt"):
        expect_failure(model_fit.read_figures, (CASES / case).read_text(), ("op1db_low_dbm",))


def test_branch_error_picks_the_larger_in_both_orders():
    assert abs(model_fit.branch_error({"high": 7.2}, {"high": 7.9}) - 0.7) < 1e-12
    assert abs(model_fit.branch_error({"high": 7.9}, {"high": 7.2}) - 0.7) < 1e-12
    model = {"high": 7.0, "low": 1.0}
    assert abs(model_fit.branch_error(model, {"high": 7.5, "low": 3.0}) - 2.0) < 1e-12
    assert abs(model_fit.branch_error(model, {"high": 9.0, "low": 1.5}) - 2.0) < 1e-12
    expect_failure(model_fit.branch_error, {"high": 7.0}, {"high": 7.5, "low": 3.0})
    expect_failure(model_fit.branch_error, {"high": 7.0}, {})


def run_model(folder, arguments):
    binary = folder / "amplifier.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, MODEL_SOURCES)], check=True)
    return subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True, cwd=folder)


def clip_fraction(smoothness, drop_db):
    """Output over psat where a tone clipped along a Rapp curve has lost drop_db of gain."""
    phase = np.linspace(0, 2 * np.pi, 4096, endpoint=False)

    def fundamental(amplitude):
        x = amplitude * np.sin(phase)
        y = x / (1 + np.abs(x) ** (2 * smoothness)) ** (1 / (2 * smoothness))
        return 2 * np.mean(y * np.sin(phase))

    low, high = 1e-3, 1e4
    for _ in range(200):
        middle = math.sqrt(low * high)
        if fundamental(middle) / middle > 10 ** (-drop_db / 20):
            low = middle
        else:
            high = middle
    return (math.pi / 4 * fundamental(low)) ** 2


def clip_out_mw(linear_mw, psat_mw, smoothness):
    phase = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    x = 4 / math.pi * math.sqrt(linear_mw / psat_mw) * np.sin(phase)
    y = x / (1 + np.abs(x) ** (2 * smoothness)) ** (1 / (2 * smoothness))
    return psat_mw * (math.pi / 4 * 2 * np.mean(y * np.sin(phase))) ** 2


def test_model_reads_its_gain_at_the_reference_input():
    # Gain 30 dB, psat 12 dBm, smoothness 0.7, with the reference input at -25 dBm, where this
    # soft law has already lost gain. The 1-dB point is found here by a plain search on a
    # 0.001 dB grid, and differs from the one referred to the true small-signal gain.
    gain, psat, smoothness, reference = 1000.0, 10 ** 1.2, 0.7, 10 ** -2.5

    def point(drop_db):
        target = clip_out_mw(gain * reference, psat, smoothness) / reference * 10 ** (-drop_db / 10)
        for pin_dbm in np.arange(-25.0, 10.0, 0.001):
            pin = 10 ** (pin_dbm / 10)
            out = clip_out_mw(gain * pin, psat, smoothness)
            if out / pin <= target:
                return 10 * math.log10(out)
        raise AssertionError("no compression point")

    p3db, op1db = point(3.0), point(1.0)
    assert op1db - (12 + 10 * math.log10(clip_fraction(smoothness, 1.0))) > 0.3
    arguments = ["+gain_high_db=30", "+psat_high_dbm=12", f"+p3db_high_dbm={p3db:.6f}", "+gain_low_db=30",
                 "+psat_low_dbm=12", f"+p3db_low_dbm={p3db:.6f}", "+splitter_loss_db=0",
                 "+combiner_loss_db=0", "+reference_dbm=-25"]
    with tempfile.TemporaryDirectory() as name:
        done = run_model(pathlib.Path(name), arguments)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = model_fit.read_figures(done.stdout, ("smoothness_high", "branch_op1db_model_high_dbm",
                                                   "op1db_high_dbm"))
    assert abs(figures["smoothness_high"] - smoothness) < 0.01, figures
    assert abs(figures["branch_op1db_model_high_dbm"] - op1db) < 0.02, (figures, op1db)
    assert abs(figures["op1db_high_dbm"] - (op1db + 10 * math.log10(4))) < 0.02, (figures, op1db)


def test_model_known_answer():
    # High range: smoothness 2 put through its own 3-dB point. Low range: smoothness 1. The
    # splitter and combiner losses differ, so swapping them moves the whole amplifier's
    # 1-dB point and psat, which depend on the combiner loss alone.
    psat_high, psat_low = 12.0, 9.0
    p3db_high = psat_high + 10 * math.log10(clip_fraction(2.0, 3.0))
    p3db_low = psat_low + 10 * math.log10(clip_fraction(1.0, 3.0))
    arguments = ["+gain_high_db=30", f"+psat_high_dbm={psat_high}", f"+p3db_high_dbm={p3db_high:.9f}",
                 "+gain_low_db=24", f"+psat_low_dbm={psat_low}", f"+p3db_low_dbm={p3db_low:.9f}",
                 "+splitter_loss_db=1.0", "+combiner_loss_db=2.5", "+reference_dbm=-60"]
    with tempfile.TemporaryDirectory() as name:
        done = run_model(pathlib.Path(name), arguments)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = model_fit.read_figures(done.stdout, ("smoothness_high", "smoothness_low", "branch_op1db_model_high_dbm",
                                                   "branch_op1db_model_low_dbm", "gain_high_db", "gain_low_db",
                                                   "op1db_high_dbm", "op1db_low_dbm", "psat_dbm"))
    branch_high = psat_high + 10 * math.log10(clip_fraction(2.0, 1.0))
    branch_low = psat_low + 10 * math.log10(clip_fraction(1.0, 1.0))
    combining = 10 * math.log10(4) - 2.5
    assert abs(figures["smoothness_high"] - 2.0) < 2e-3 and abs(figures["smoothness_low"] - 1.0) < 2e-3, figures
    assert abs(figures["branch_op1db_model_high_dbm"] - branch_high) < 0.01, (figures, branch_high)
    assert abs(figures["branch_op1db_model_low_dbm"] - branch_low) < 0.01, (figures, branch_low)
    assert abs(figures["gain_high_db"] - 26.5) < 0.01 and abs(figures["gain_low_db"] - 20.5) < 0.01, figures
    assert abs(figures["op1db_high_dbm"] - (branch_high + combining)) < 0.02, figures
    assert abs(figures["op1db_low_dbm"] - (branch_low + combining)) < 0.02, figures
    assert abs(figures["psat_dbm"] - (psat_high + combining)) < 0.01, figures


def test_model_fails_without_a_parameter_or_with_p3db_above_psat():
    complete = ["+gain_high_db=30", "+psat_high_dbm=12", "+p3db_high_dbm=10", "+gain_low_db=24",
                "+psat_low_dbm=9", "+p3db_low_dbm=7", "+splitter_loss_db=1.0", "+reference_dbm=-32",
                "+combiner_loss_db=2.5"]
    with tempfile.TemporaryDirectory() as name:
        folder = pathlib.Path(name)
        missing = run_model(folder, complete[:-1])
        above = run_model(folder, complete[:2] + ["+p3db_high_dbm=12.5"] + complete[3:])
    for done in (missing, above):
        assert done.returncode != 0, done.stdout
        assert "op1db_high_dbm" not in done.stdout

import math
import pathlib
import shutil
import subprocess
import sys
import tempfile

import numpy as np

from meas import compression

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "meas" / "compression.py"

F0 = 83.5e9
NCYC = 20
RSOURCE = 100.0
ZLOAD = 100.0


def meta_text(nstep, pstart, pstep):
    return f"f0 {F0}\nncyc {NCYC}\nnstep {nstep}\npstart {pstart}\npstep {pstep}\nrsource {RSOURCE}\n"


def stepped_record(folder, amplifier, nstep=30, pstart=-30.0, pstep=1.0, vce=None, vcb=None,
                   load_angle=0.0, load_sign=1.0):
    points = 32
    step_time = NCYC / F0
    time = np.arange(int(nstep * NCYC * points) + points) / (F0 * points)
    step = np.minimum(np.floor(time / step_time), nstep - 1)
    pin_dbm = pstart + pstep * step
    amplitude = np.sqrt(8 * RSOURCE * 1e-3 * 10 ** (pin_dbm / 10))
    vsrc = amplitude * np.sin(2 * np.pi * F0 * time)
    vout = amplifier(vsrc / 2)
    # The load current lags the voltage by load_angle: sin(wt - phi) = sin(wt) cos(phi) - cos(wt) sin(phi),
    # and cos(wt) is the record a quarter period later.
    vlater = np.interp(time + 0.25 / F0, time, vout)
    iout = load_sign * (vout * math.cos(load_angle) - vlater * math.sin(load_angle)) / ZLOAD
    vce = np.full_like(time, 1.0) if vce is None else vce(time)
    vcb = np.full_like(time, 0.5) if vcb is None else vcb(time)
    vcasc = np.full_like(time, 1.97)
    columns = {"time": time, "vsrc": vsrc, "vout": vout, "iout": iout,
               "vcemax": vce, "vcbmax": vcb, "vcasc": vcasc}
    table = np.column_stack([columns[name] for name in compression.WAVE_COLUMNS])
    header = " ".join(compression.WAVE_COLUMNS)
    np.savetxt(folder / compression.WAVE_FILE, table, header=header, comments="")
    (folder / compression.META_FILE).write_text(meta_text(nstep, pstart, pstep))


def tanh_limiter(gain_v, vsat):
    return lambda v: vsat * np.tanh(gain_v * v / vsat)


def tanh_op1db_dbm(gain_v, vsat):
    # The describing function of a tanh limiter has no closed form, so its 1-dB point is
    # solved by bisection on a dense phase grid, apart from the code under test.
    phase = np.linspace(0, 2 * np.pi, 4096, endpoint=False)

    def gain_ratio(a):
        out = vsat * np.tanh(gain_v * a * np.sin(phase) / vsat)
        return 2 * np.mean(out * np.sin(phase)) / (gain_v * a)

    low, high = 1e-6, 10.0
    for _ in range(200):
        mid = math.sqrt(low * high)
        if gain_ratio(mid) > 10 ** (-1 / 20):
            low = mid
        else:
            high = mid
    amplitude_out = gain_v * low * 10 ** (-1 / 20)
    return 10 * math.log10(amplitude_out ** 2 / (2 * ZLOAD) / 1e-3)


def run_script(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def test_tanh_limiter_op1db():
    gain_v, vsat = 20.0, 1.2
    with tempfile.TemporaryDirectory() as name:
        folder = pathlib.Path(name)
        stepped_record(folder, tanh_limiter(gain_v, vsat), nstep=36, pstart=-40.0)
        figures = compression.measure(folder)
    expected = tanh_op1db_dbm(gain_v, vsat)
    # Available power into a matched 100 ohm load halves the source amplitude, so the
    # transducer gain is 20 log(gain_v) exactly.
    assert abs(figures["gain_db"] - 20 * math.log10(gain_v)) < 0.05, figures
    assert abs(figures["op1db_dbm"] - expected) < 0.2, (figures, expected)
    assert figures["p3db_dbm"] > figures["op1db_dbm"] + 1.0
    saturated = 10 * math.log10((4 / math.pi * vsat) ** 2 / (2 * ZLOAD) / 1e-3)
    assert abs(figures["psat_dbm"] - saturated) < 0.3, (figures, saturated)


def test_reactive_load_takes_only_the_real_power():
    # A load of 100 ohm at 60 degrees takes cos(60) = half the power of a 100 ohm resistor,
    # so the gain falls by 3.01 dB and the 1-dB point by the same.
    gain_v, vsat = 20.0, 1.2
    with tempfile.TemporaryDirectory() as name:
        folder = pathlib.Path(name)
        stepped_record(folder, tanh_limiter(gain_v, vsat), nstep=36, pstart=-40.0)
        resistive = compression.measure(folder)
        stepped_record(folder, tanh_limiter(gain_v, vsat), nstep=36, pstart=-40.0, load_angle=math.pi / 3)
        reactive = compression.measure(folder)
    drop = 10 * math.log10(2)
    assert abs(resistive["gain_db"] - reactive["gain_db"] - drop) < 0.05, (resistive, reactive)
    assert abs(resistive["op1db_dbm"] - reactive["op1db_dbm"] - drop) < 0.1, (resistive, reactive)


def test_current_into_the_branch_fails():
    # A current probe turned round makes the load deliver power, which is refused
    with tempfile.TemporaryDirectory() as name:
        folder = pathlib.Path(name)
        stepped_record(folder, tanh_limiter(20.0, 1.2), load_sign=-1.0)
        try:
            compression.measure(folder)
        except compression.MeasurementError as error:
            assert "no power" in str(error)
        else:
            raise AssertionError("a reversed load current was accepted")
        result = run_script(folder)
    assert result.returncode != 0 and "=" not in result.stdout


def test_linear_amplifier_has_no_compression_point():
    with tempfile.TemporaryDirectory() as name:
        folder = pathlib.Path(name)
        stepped_record(folder, lambda v: 10.0 * v)
        try:
            compression.measure(folder)
        except compression.MeasurementError as error:
            assert "never falls" in str(error)
        else:
            raise AssertionError("a linear amplifier reported a 1-dB point")
        result = run_script(folder)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_peak_taken_in_the_one_db_step():
    # The 1-dB step of this limiter is found first, then a spike is placed inside it and a
    # larger one outside it, in both orders.
    gain_v, vsat = 20.0, 1.2
    with tempfile.TemporaryDirectory() as name:
        folder = pathlib.Path(name)
        stepped_record(folder, tanh_limiter(gain_v, vsat), nstep=36, pstart=-40.0)
        meta = compression.read_meta(folder / compression.META_FILE)
        wave = compression.read_wave(folder / compression.WAVE_FILE)
        pin, pout = compression.step_powers(wave, meta)
        _, step = compression.compression_point(pin, pout, 1.0)
        step_time = NCYC / F0
        inside = (step + 0.5) * step_time
        outside = (step + 3.5) * step_time

        def spikes(first, second):
            return lambda t: 1.0 + first * (abs(t - inside) < 0.2e-12) + second * (abs(t - outside) < 0.2e-12)

        stepped_record(folder, tanh_limiter(gain_v, vsat), nstep=36, pstart=-40.0,
                       vce=spikes(0.7, 2.0), vcb=spikes(0.3, 0.1))
        first = compression.measure(folder)
        stepped_record(folder, tanh_limiter(gain_v, vsat), nstep=36, pstart=-40.0,
                       vce=spikes(0.3, 0.1), vcb=spikes(0.7, 2.0))
        second = compression.measure(folder)
    assert abs(first["vce_peak_v"] - 1.7) < 1e-9 and abs(first["vcb_peak_v"] - 1.3) < 1e-9, first
    assert abs(second["vce_peak_v"] - 1.3) < 1e-9 and abs(second["vcb_peak_v"] - 1.7) < 1e-9, second


def test_peak_picking_order():
    time = np.linspace(0, 1e-9, 101)
    rising = np.linspace(0.2, 1.4, 101)
    assert compression.peak_in_step(time, rising, 0, 1e-9) == 1.4
    assert compression.peak_in_step(time, rising[::-1].copy(), 0, 1e-9) == 1.4


def test_missing_files_raise_and_fail_the_script():
    with tempfile.TemporaryDirectory() as name:
        folder = pathlib.Path(name)
        for missing in (compression.WAVE_FILE, compression.META_FILE):
            stepped_record(folder, tanh_limiter(20.0, 1.2))
            (folder / missing).unlink()
            try:
                compression.measure(folder)
            except compression.MeasurementError:
                pass
            else:
                raise AssertionError(f"no error without {missing}")
            result = run_script(folder)
            assert result.returncode != 0 and "=" not in result.stdout


def test_garbled_inputs_raise_and_fail_the_script():
    for case in sorted(CASES.glob("compression_*")):
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            stepped_record(folder, tanh_limiter(20.0, 1.2))
            shutil.copy(case, folder / (compression.META_FILE if "meta" in case.name else compression.WAVE_FILE))
            try:
                compression.measure(folder)
            except compression.MeasurementError:
                pass
            else:
                raise AssertionError(f"{case.name} was accepted")
            result = run_script(folder)
            assert result.returncode != 0 and "=" not in result.stdout, case.name


def test_garbled_cases_exist():
    assert len(list(CASES.glob("compression_*"))) >= 4

import numpy as np
import pytest
from conftest import write_raw

from merrin import converter

PERIOD = 1e-6
VDDD = 1.2


def square(time, period=PERIOD, high=VDDD, delay=0.0):
    return np.where(((time - delay) % period) < period / 2, high, 0.0)


def grid(cycles=60, step=1e-9, period=PERIOD):
    return np.arange(0, cycles * period + step / 2, step)


def converter_waves(cycles=60, out_watt=600e-6, drive_watt=20e-6, vin=1.3, rs=2273.0, reservoir=None, input_ohm=2273.0):
    time = grid(cycles)
    vout = np.full_like(time, 2.5)
    waves = {
        "time": time,
        "v(xdut.clk)": square(time, delay=0.25 * PERIOD),
        "v(vinr)": np.full_like(time, vin) if reservoir is None else reservoir(time),
        "v(vin)": np.full_like(time, vin),
        "i(vmeas_in)": np.full_like(time, vin / input_ohm),
        "v(vout)": vout,
        "i(vcap)": out_watt / vout,
        "v(vdrv)": np.full_like(time, 3.3),
        "i(vdrv)": np.full_like(time, -drive_watt / 3.3),
        "v(vdda)": np.full_like(time, 3.3),
        "i(vdda)": np.full_like(time, -1e-6),
        "v(vddd)": np.full_like(time, VDDD),
        "i(vddd)": np.full_like(time, -0.5e-6),
    }
    return waves


# WAVEFORM HELPERS

def test_crossings_rising_and_falling_differ():
    time = np.linspace(0, 1, 1001)
    ramp = np.where(time < 0.5, time, 1 - time)
    assert converter.crossings(time, ramp, 0.2) == pytest.approx([0.2])
    assert converter.crossings(time, ramp, 0.2, rising=False) == pytest.approx([0.8])


def test_integral_of_a_ramp_is_exact():
    time = np.linspace(0, 2, 201)
    assert converter.integral(time, 3 * time, 0.5, 1.5) == pytest.approx(3.0)


def test_integral_outside_the_run_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(converter.MeasureError, match="not inside the run"):
        converter.integral(time, time, 0.5, 1.5)


def test_vector_that_is_missing_fails():
    with pytest.raises(converter.MeasureError, match="no vector"):
        converter.vector({"time": np.zeros(2)}, "v(x)")


def test_vector_with_nan_fails():
    with pytest.raises(converter.MeasureError, match="not finite"):
        converter.vector({"v(x)": np.array([0.0, np.nan])}, "v(x)")


def test_flat_clock_fails():
    time = grid(3)
    with pytest.raises(converter.MeasureError, match="never clocked"):
        converter.clock_edges({"time": time, "v(xdut.clk)": np.zeros_like(time)}, "v(xdut.clk)")


# EFFICIENCY

def test_efficiency_of_a_known_power_flow():
    available = 1.3 ** 2 / 2273
    figures, _ = converter.efficiency(converter_waves(out_watt=0.8 * available, drive_watt=0.1 * available), 1.3, 2273, 10e-9)
    assert figures["eff_pct"] == pytest.approx(70.0, abs=0.01)


def test_efficiency_subtracts_the_drive_energy():
    available = 1.3 ** 2 / 2273
    more = converter.efficiency(converter_waves(out_watt=0.8 * available, drive_watt=0.0), 1.3, 2273, 10e-9)[0]["eff_pct"]
    less = converter.efficiency(converter_waves(out_watt=0.8 * available, drive_watt=0.2 * available), 1.3, 2273, 10e-9)[0]["eff_pct"]
    assert more == pytest.approx(80.0, abs=0.01)
    assert less == pytest.approx(60.0, abs=0.01)


def test_window_starts_once_the_reservoir_settles():
    def reservoir(time):
        return 1.3 + 0.2 * np.exp(-time / 5e-6)
    figures, (start, _) = converter.efficiency(converter_waves(reservoir=reservoir), 1.3, 2273, 10e-9)
    energy_step = lambda t: 0.5 * 10e-9 * abs(reservoir(t + PERIOD) ** 2 - reservoir(t) ** 2)
    available = 1.3 ** 2 / 2273 * PERIOD
    assert energy_step(start) <= 0.01 * available
    assert energy_step(start - PERIOD) > 0.01 * available
    assert figures["window_cycles"] < 59


def test_reservoir_that_never_settles_fails():
    def reservoir(time):
        return 1.3 + 1e5 * time
    with pytest.raises(converter.MeasureError, match="settled"):
        converter.efficiency(converter_waves(reservoir=reservoir), 1.3, 2273, 10e-9)


def test_short_run_needs_its_own_least_cycles():
    waves = converter_waves(cycles=16)
    with pytest.raises(converter.MeasureError, match="fewer than 20"):
        converter.efficiency(waves, 1.3, 2273, 10e-9)
    figures, _ = converter.efficiency(waves, 1.3, 2273, 10e-9, least_cycles=10)
    assert figures["window_cycles"] == 15


def test_input_resistance_and_control_power():
    waves = converter_waves(input_ohm=2000.0)
    assert converter.input_resistance(waves, 5e-6, 50e-6) == pytest.approx(2000.0)
    assert converter.control_power(waves, 5e-6, 50e-6) == pytest.approx(3.3 + 0.6)


def test_input_resistance_with_no_input_current_fails():
    waves = converter_waves()
    waves["i(vmeas_in)"] = -waves["i(vmeas_in)"]
    with pytest.raises(converter.MeasureError, match="draws nothing"):
        converter.input_resistance(waves, 5e-6, 50e-6)


# CYCLES

def phase_waves(cycles=6, missing_zc=(), late_off=(), swapped=()):
    """Phases at 1 MHz: clk rises at 0.25 us, on phase 0.30 to 0.74 us, off phase 0.74 to 0.97 us, zc at 0.96 us."""
    time = grid(cycles + 1, step=1e-9)
    on, off, zc = (np.zeros_like(time) for _ in range(3))
    for k in range(cycles):
        base = k * PERIOD + 0.25 * PERIOD
        on_span = (base + 0.05e-6, base + 0.49e-6)
        off_span = (base + 0.49e-6, base + (0.9e-6 if k in late_off else 0.72e-6))
        if k in swapped:
            on_span, off_span = (base + 0.3e-6, base + 0.5e-6), (base + 0.05e-6, base + 0.25e-6)
        on[(time >= on_span[0]) & (time < on_span[1])] = VDDD
        off[(time >= off_span[0]) & (time < off_span[1])] = VDDD
        if k not in missing_zc:
            zc[(time >= off_span[1] - 0.01e-6) & (time < off_span[1] + 0.005e-6)] = VDDD
    return {"time": time, "v(xdut.clk)": square(time, delay=0.25 * PERIOD), "v(xdut.ph_on)": on, "v(xdut.ph_off)": off, "v(xdut.zcd)": zc}


def test_every_good_cycle_counts():
    assert converter.charge_cycles(phase_waves(), 100) == (6, 6)


def test_cycle_without_zero_current_trip_is_not_counted():
    assert converter.charge_cycles(phase_waves(missing_zc=(2,)), 100) == (5, 6)


def test_cycle_with_off_phase_before_on_phase_is_not_counted():
    assert converter.charge_cycles(phase_waves(swapped=(1, 4)), 100) == (4, 6)


def test_overshooting_trip_counts_at_half_the_logic_rail():
    """The trip ramps to 1.5 V and ph_off falls as it passes 0.65 V, between half the rail and half its peak."""
    time = np.arange(0, 3 * PERIOD, 0.05e-9)
    phase = time % PERIOD
    clock = square(time, delay=0.02e-6)
    on = np.where((phase > 0.05e-6) & (phase < 0.45e-6), VDDD, 0.0)
    off_end = 0.7e-6
    off = np.where((phase >= 0.45e-6) & (phase < off_end), VDDD, 0.0)
    trip = np.clip((phase - (off_end - 0.65 / 0.25 * 1e-9)) * 0.25e9, 0.0, 1.5)
    trip = np.where(phase < off_end + 10e-9, trip, 0.0)
    waves = {"time": time, "v(xdut.clk)": clock, "v(xdut.ph_on)": on, "v(xdut.ph_off)": off, "v(xdut.zcd)": trip}
    assert converter.charge_cycles(waves, 100) == (0, 2)
    waves["v(vddd)"] = np.full_like(time, VDDD)
    assert converter.charge_cycles(waves, 100) == (2, 2)


def test_only_the_first_periods_are_counted():
    assert converter.charge_cycles(phase_waves(), 3) == (3, 3)


def test_diode_time_per_cycle():
    time = grid(3, step=0.1e-9)
    lx1 = np.where((time % PERIOD > 0.5e-6) & (time % PERIOD < 0.502e-6), -0.7, 0.0)
    lx2 = np.where((time % PERIOD > 0.6e-6) & (time % PERIOD < 0.6035e-6), 3.2, 1.0)
    waves = {"time": time, "v(xdut.clk)": square(time), "v(lx1)": lx1, "v(lx2)": lx2, "v(vout)": np.full_like(time, 2.5)}
    assert converter.diode_times(waves) == pytest.approx([5.5, 5.5], abs=0.15)


# RESIDUAL

def triangle_waves(turn_off, peak=1e-3, rise=440e-9, fall=110e-9, cycles=3, period=11e-6):
    time = np.arange(0, cycles * period, 0.5e-9)
    phase = time % period
    current = np.where(phase < rise, peak * phase / rise, peak * (1 - (phase - rise) / fall))
    current = np.where(phase > rise + fall, 0.0, current)
    gate = np.where((phase > rise + 2e-9) & (phase < rise + turn_off), 3.3, 0.0)
    return {"time": time, "i(vl)": current, "v(xdut.s2g)": gate}


def test_residual_of_an_early_turn_off():
    found = converter.residuals(triangle_waves(turn_off=99e-9))
    assert len(found) == 3
    assert found == pytest.approx([10.0] * 3, abs=0.3)


def test_residual_of_a_late_turn_off_is_negative():
    waves = triangle_waves(turn_off=121e-9)
    waves["i(vl)"] = np.where((waves["time"] % 11e-6 > 550e-9) & (waves["time"] % 11e-6 < 600e-9),
                              -1e-3 * (waves["time"] % 11e-6 - 550e-9) / 110e-9, waves["i(vl)"])
    assert converter.residuals(waves) == pytest.approx([-10.0] * 3, abs=0.3)


def test_residual_without_switching_fails():
    waves = triangle_waves(turn_off=99e-9)
    waves["v(xdut.s2g)"] = np.zeros_like(waves["time"])
    with pytest.raises(converter.MeasureError, match="never rises"):
        converter.residuals(waves)


# COMMAND

def test_command_prints_drift_with_its_sign(tmp_path, monkeypatch, capsys):
    for name, ohm in (("own.raw", 2400.0), ("ref.raw", 2000.0)):
        waves = converter_waves(cycles=12, input_ohm=ohm)
        write_raw(tmp_path / name, {key: np.broadcast_to(value, waves["time"].shape) for key, value in waves.items()})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert converter.main(["drift", "own.raw", "ref.raw", "--vin", "1.3", "--rs", "2273", "--vout", "2.5"]) == 0
    printed = capsys.readouterr().out
    assert "drift_pct = 20" in printed
    assert converter.main(["drift", "ref.raw", "own.raw", "--vin", "1.3", "--rs", "2273", "--vout", "2.5"]) == 0
    assert "drift_pct = -16.6667" in capsys.readouterr().out


def test_command_fails_on_a_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert converter.main(["efficiency", "none.raw", "--vin", "1.3", "--rs", "2273", "--vout", "2.5"]) == 1
    assert "no such raw file" in capsys.readouterr().err


def test_command_fails_on_a_garbled_file(tmp_path, monkeypatch, capsys):
    (tmp_path / "bad.raw").write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 4\nVariables:\n\t0\ttime\ttime\nBinary:\n\x00\x01")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert converter.main(["residual", "bad.raw"]) == 1
    assert "error:" in capsys.readouterr().err


def test_presets_that_held_pass():
    converter.check_presets(converter_waves(cycles=2), 1.3, 2.5)


@pytest.mark.parametrize("name, value", [("v(vout)", 0.0), ("v(vout)", 2.6), ("v(vinr)", 1.2), ("v(vinr)", 0.0)])
def test_a_dropped_preset_fails(name, value):
    waves = converter_waves(cycles=2)
    waves[name] = waves[name].copy()
    waves[name][0] = value
    with pytest.raises(converter.MeasureError, match="not at its preset"):
        converter.check_presets(waves, 1.3, 2.5)


def test_a_preset_that_moves_later_still_passes():
    waves = converter_waves(cycles=2)
    waves["v(vout)"] = waves["v(vout)"] + np.linspace(0, 0.5, len(waves["time"]))
    converter.check_presets(waves, 1.3, 2.5)


def test_command_checks_the_preset_of_each_raw_file(tmp_path, monkeypatch, capsys):
    for name, start in (("own.raw", 2.5), ("ref.raw", 0.0)):
        waves = converter_waves(cycles=12)
        waves["v(vout)"] = waves["v(vout)"].copy()
        waves["v(vout)"][0] = start
        write_raw(tmp_path / name, {key: np.broadcast_to(value, waves["time"].shape) for key, value in waves.items()})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert converter.main(["drift", "own.raw", "ref.raw", "--vin", "1.3", "--rs", "2273", "--vout", "2.5"]) == 1
    assert "not at its preset" in capsys.readouterr().err


def test_command_takes_the_preset_from_the_corner_parameter(tmp_path, monkeypatch, capsys):
    waves = triangle_waves(turn_off=99e-9)
    waves["v(vinr)"] = np.full_like(waves["time"], 0.5)
    waves["v(vout)"] = np.full_like(waves["time"], 3.0)
    write_raw(tmp_path / "zcd.raw", waves)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VOUT", "1.0")
    assert converter.main(["residual", "zcd.raw", "--vin", "0.5"]) == 1
    monkeypatch.setenv("SIGNOFF_VOUT", "3.0")
    assert converter.main(["residual", "zcd.raw", "--vin", "0.5"]) == 0
    assert "residual_pct = 10" in capsys.readouterr().out


def test_residual_command_leaves_out_the_first_turn_offs(tmp_path, monkeypatch, capsys):
    waves = triangle_waves(turn_off=99e-9)
    late = (waves["time"] // 11e-6 >= 1) & (waves["time"] % 11e-6 > 440e-9)
    waves["v(xdut.s2g)"] = np.where(late & (waves["time"] % 11e-6 > 440e-9 + 77e-9), 0.0, waves["v(xdut.s2g)"])
    waves["v(vinr)"] = np.full_like(waves["time"], 0.5)
    waves["v(vout)"] = np.full_like(waves["time"], 3.0)
    write_raw(tmp_path / "zcd.raw", waves)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert converter.main(["residual", "zcd.raw", "--vin", "0.5", "--vout", "3.0", "--skip", "1"]) == 0
    printed = capsys.readouterr().out.split("\n")
    values = [float(line.split("=")[1]) for line in printed if line.startswith("residual_pct")]
    assert values == pytest.approx([30.0, 30.0], abs=0.3)
    assert converter.main(["residual", "zcd.raw", "--vin", "0.5", "--vout", "3.0"]) == 0
    printed = capsys.readouterr().out.split("\n")
    values = [float(line.split("=")[1]) for line in printed if line.startswith("residual_pct")]
    assert values == pytest.approx([10.0, 30.0, 30.0], abs=0.3)


def test_residual_command_fails_when_nothing_is_left(tmp_path, monkeypatch, capsys):
    waves = triangle_waves(turn_off=99e-9, cycles=1)
    waves["v(vinr)"] = np.full_like(waves["time"], 0.5)
    waves["v(vout)"] = np.full_like(waves["time"], 3.0)
    write_raw(tmp_path / "zcd.raw", waves)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert converter.main(["residual", "zcd.raw", "--vin", "0.5", "--vout", "3.0", "--skip", "1"]) == 1
    assert "none left" in capsys.readouterr().err


def test_suffixes_of_resistance():
    assert converter._number("25.25k") == pytest.approx(25250)
    assert converter._number("2273") == 2273


# SETTINGS AGAINST A REFERENCE RUN

def settings_waves(out_watt=600e-6, turn_off=99e-9, last_period_watt=None):
    """Four whole 11 us periods, each with an on phase, an off phase that zc ends, and the triangle current."""
    period, rise = 11e-6, 440e-9
    waves = triangle_waves(turn_off=turn_off, period=period, cycles=5)
    time = waves["time"]
    phase = time % period
    power = np.full_like(time, out_watt)
    if last_period_watt is not None:
        power[time >= 4 * period] = last_period_watt
    waves.update({
        "v(xdut.clk)": square(time, period=period, delay=-1e-9),
        "v(xdut.ph_on)": np.where((phase > 1e-9) & (phase < rise), VDDD, 0.0),
        "v(xdut.ph_off)": np.where((phase >= rise) & (phase < rise + turn_off), VDDD, 0.0),
        "v(xdut.zcd)": np.where((phase > rise + turn_off - 10e-9) & (phase < rise + turn_off + 5e-9), VDDD, 0.0),
        "v(vout)": np.full_like(time, 2.0),
        "i(vcap)": power / 2.0,
    })
    return waves


def test_energy_of_each_period():
    energies = converter.period_energies(settings_waves(out_watt=100e-6))
    assert energies == pytest.approx([1.1e-9] * 4, rel=1e-3)


def test_compare_finds_the_worst_period():
    found = converter.compare_runs(settings_waves(), settings_waves(last_period_watt=603e-6))
    assert found["energy_dev_pct"] == pytest.approx(0.5, abs=0.01)
    assert found["residual_dev_pp"] == pytest.approx(0.0, abs=0.01)
    assert (found["periods_ref"], found["cycles_ref"], found["cycles_new"]) == (4, 4, 4)


def test_compare_is_signed_against_the_reference_in_both_orders():
    low, high = settings_waves(), settings_waves(last_period_watt=660e-6)
    assert converter.compare_runs(low, high)["energy_dev_pct"] == pytest.approx(10.0, abs=0.05)
    assert converter.compare_runs(high, low)["energy_dev_pct"] == pytest.approx(100 * (1 - 600 / 660), abs=0.05)


def test_compare_reads_the_residual_shift_in_points_of_peak():
    found = converter.compare_runs(settings_waves(turn_off=99e-9), settings_waves(turn_off=88e-9))
    assert found["residual_dev_pp"] == pytest.approx(10.0, abs=0.3)


def test_compare_of_a_run_without_switching_fails():
    flat = settings_waves()
    flat["v(xdut.s2g)"] = np.zeros_like(flat["time"])
    with pytest.raises(converter.MeasureError, match="never rises"):
        converter.compare_runs(settings_waves(), flat)

import numpy as np
import pytest

from sorrel import measure
from sorrel import post


def damped(time, amplitude, frequency, decay, final=0.9):
    return final + amplitude * np.exp(-time / decay) * np.cos(2 * np.pi * frequency * time)


# triangular-window density

def test_density_of_constant_pattern():
    bits = [1, 1, 0, 1] * 48
    assert measure.triangular_density(bits) == pytest.approx(0.75, abs=0.01)


def test_density_weights_the_middle_most():
    early = [0] * 32 + [1] * 10 + [0] * 150
    middle = [0] * 32 + [0] * 75 + [1] * 10 + [0] * 75
    assert measure.triangular_density(middle) > 5 * measure.triangular_density(early)


def test_density_ignores_settling_bits():
    bits = [1] * 32 + [0] * 160
    assert measure.triangular_density(bits) == 0.0


def test_density_needs_enough_bits():
    with pytest.raises(measure.MeasureError, match="need 192"):
        measure.triangular_density([1] * 100)


def test_density_rejects_non_bits():
    with pytest.raises(measure.MeasureError):
        measure.triangular_density([0.5] * 192)


def test_dc_error_known_values():
    assert measure.dc_error_pct(0.75, 0.3) == pytest.approx(0.0)
    assert measure.dc_error_pct(0.76, 0.3) == pytest.approx(2.0)
    assert measure.dc_error_pct(0.25, -0.3) == pytest.approx(0.0)
    # a swapped sign of the input is a full 100% error
    assert measure.dc_error_pct(0.25, 0.3) == pytest.approx(100.0)


# ring counting

def test_rings_of_monotonic_settling_is_zero():
    time = np.linspace(0, 1e-6, 5001)
    assert measure.count_rings(time, 0.9 + 0.05 * np.exp(-time / 50e-9), 0) == 0


def test_rings_one_overshoot():
    time = np.linspace(0, 1e-6, 5001)
    values = 0.9 - 0.05 * np.exp(-time / 40e-9) + 0.004 * np.exp(-((time - 150e-9) / 30e-9) ** 2)
    assert measure.count_rings(time, values, 0) == 1


def test_rings_counts_damped_oscillation():
    time = np.linspace(0, 1e-6, 20001)
    values = damped(time, 0.05, 20e6, 100e-9)
    # 0.05 exp(-t/100n) exceeds 1 mV until about 391 ns, about 16 half periods of 25 ns
    count = measure.count_rings(time, values, 0)
    assert 13 <= count <= 17


def test_rings_threshold_matters():
    time = np.linspace(0, 1e-6, 20001)
    values = damped(time, 0.05, 20e6, 100e-9)
    assert measure.count_rings(time, values, 0, threshold=0.02) < measure.count_rings(time, values, 0)


def test_rings_sampled_once_a_period_hides_fast_ringing():
    time = np.linspace(0, 2e-6, 40001)
    values = damped(time, 0.05, 1 / measure.PERIOD, 300e-9)
    assert measure.count_rings(time, values, 0) > 4
    assert measure.count_rings(time, values, 0, every=measure.PERIOD) == 0


def test_rings_start_after_end_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError, match="after the waveform ends"):
        measure.count_rings(time, time, 2e-6)


# settling

def test_settle_of_exponential():
    time = np.linspace(0, 200e-9, 20001)
    seconds, step = measure.settle_time(time, 0.5 * (1 - np.exp(-time / 6e-9)), 0, 200e-9)
    assert seconds == pytest.approx(6e-9 * np.log(1000), rel=0.02)
    assert step == pytest.approx(0.5, rel=1e-3)


def test_settle_scales_with_time_constant():
    time = np.linspace(0, 200e-9, 20001)
    fast, _ = measure.settle_time(time, 1 - np.exp(-time / 5e-9), 0, 200e-9)
    slow, _ = measure.settle_time(time, 1 - np.exp(-time / 10e-9), 0, 200e-9)
    assert slow == pytest.approx(2 * fast, rel=0.02)


def test_settle_down_step_has_negative_step():
    time = np.linspace(0, 200e-9, 20001)
    seconds, step = measure.settle_time(time, np.exp(-time / 6e-9), 0, 200e-9)
    assert step < 0
    assert seconds == pytest.approx(6e-9 * np.log(1000), rel=0.02)


def test_settle_never_settled_is_whole_window():
    time = np.linspace(0, 100e-9, 1001)
    values = time * 1e7 + 0.01 * np.sin(2 * np.pi * 1e8 * time)
    seconds, _ = measure.settle_time(time, values, 0, 95e-9)
    assert seconds > 90e-9


def test_settle_without_step_fails():
    time = np.linspace(0, 1e-7, 11)
    with pytest.raises(measure.MeasureError, match="no step"):
        measure.settle_time(time, np.ones(11), 0, 1e-7)


def write(path, text):
    path.write_text(text)
    return str(path)


def test_read_wrdata(tmp_path):
    waves = measure.read_wrdata(write(tmp_path / "a.txt", "time v(a)\n0 1\n1e-9 2\n"))
    assert list(waves["v(a)"]) == [1, 2]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("v(a) time\n0 1\n1 2\n", "header"),
    ("time v(a)\n0 1\n1e-9\n", "fields"),
    ("time v(a)\n0 1\n1e-9 x\n", "not a number"),
    ("time v(a)\n0 1\n", "fewer than two"),
    ("time v(a)\n1 1\n0 2\n", "monotonic"),
    ("time v(a)\n0 nan\n1 2\n", "non-finite"),
])
def test_read_wrdata_garbled(tmp_path, text, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_wrdata(write(tmp_path / "a.txt", text))


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.read_wrdata(str(tmp_path / "none.txt"))


def test_missing_column_fails(tmp_path):
    waves = measure.read_wrdata(write(tmp_path / "a.txt", "time v(a)\n0 1\n1e-9 2\n"))
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.column(waves, "v(b)")


# post commands end to end

def modulator_file(path, pattern, period=measure.PERIOD):
    count = len(pattern)
    time = np.linspace(0, count * period, count * 40 + 1)
    index = np.minimum((time / period).astype(int), count - 1)
    dout = 1.8 * np.asarray(pattern)[index]
    sp = np.where((time % period) > 0.55 * period, 1.8, 0.0) * (dout > 0.9)
    sn = np.where((time % period) > 0.55 * period, 1.8, 0.0) * (dout < 0.9)
    phase = np.where((time % period) > 0.5 * period, 1.8, 0.0)
    lines = ["time v(dout) v(sp) v(sn) v(p2)"]
    lines += [f"{t:.6e} {a:.4f} {b:.4f} {c:.4f} {d:.1f}" for t, a, b, c, d in zip(time, dout, sp, sn, phase)]
    path.write_text("\n".join(lines) + "\n")


def test_post_density(tmp_path, monkeypatch, capsys):
    modulator_file(tmp_path / "bits.txt", [1, 1, 0, 1] * 50)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = post.main(["density", "--file", "bits.txt", "--clock", "v(p2)", "--vin", "0.3",
                      "--vdd", "1.8", "--selects", "v(sp)", "v(sn)"])
    out = capsys.readouterr().out
    assert code == 0
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert float(figures["density"]) == pytest.approx(0.75, abs=0.01)
    assert float(figures["dc_error_pct"]) < 2
    assert float(figures["select_overlap_ns"]) == 0


def test_post_density_without_input_level_fails(tmp_path, monkeypatch, capsys):
    modulator_file(tmp_path / "bits.txt", [1, 0] * 100)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VIN", raising=False)
    code = post.main(["density", "--file", "bits.txt", "--clock", "v(p2)", "--vdd", "1.8"])
    assert code == 1
    assert "no input level" in capsys.readouterr().err


def test_post_overlap_of_selects():
    time = np.array([0, 1, 2, 3, 4, 5, 6.0])
    first = np.array([0, 1, 1, 1, 0, 0, 0.0])
    second = np.array([0, 0, 1, 1, 1, 0, 0.0])
    assert post.overlap(time, first, second, 0.5) == pytest.approx(2.0)
    assert post.overlap(time, second, first, 0.5) == pytest.approx(2.0)
    assert post.overlap(time, first, 1 - first, 0.5) == 0.0


def test_post_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = post.main(["rings", "--name", "x", "--file", "none.txt", "--column", "v(a)", "--start", "0"])
    assert code == 1
    assert "cannot read" in capsys.readouterr().err


def test_density_too_few_periods_fails(tmp_path, monkeypatch, capsys):
    modulator_file(tmp_path / "bits.txt", [1, 0] * 50)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = post.main(["density", "--file", "bits.txt", "--clock", "v(p2)", "--vin", "0", "--vdd", "1.8"])
    assert code == 1
    assert "need 192" in capsys.readouterr().err


# clock pulses and slewing

def test_high_intervals_interpolates_edges():
    time = np.array([0, 1, 2, 3, 4, 5, 6.0])
    clock = np.array([0, 0, 2, 2, 0, 2, 2.0])
    assert measure.high_intervals(time, clock, 1.0) == [(1.5, 3.5)]


def test_slew_of_ramp_then_exponential():
    time = np.linspace(0, 100e-9, 100001)
    ramp_end = 20e-9
    values = np.where(time < ramp_end, time / ramp_end * 0.45,
                      0.45 + 0.05 * (1 - np.exp(-(time - ramp_end) / 5e-9)))
    assert measure.slew_time(time, values, 0, 100e-9) == pytest.approx(20e-9, rel=0.01)
    falling = 0.5 - values
    assert measure.slew_time(time, falling, 0, 100e-9) == pytest.approx(20e-9, rel=0.01)
    linear = 0.5 * (1 - np.exp(-time / 6e-9))
    assert measure.slew_time(time, linear, 0, 100e-9) == pytest.approx(6e-9 * np.log(10), rel=0.01)


def test_slew_of_a_late_jump_is_nearly_the_whole_window():
    time = np.linspace(0, 100e-9, 1001)
    values = np.where(time < 99e-9, 0.0, 1.0)
    assert measure.slew_time(time, values, 0, 100e-9) == pytest.approx(99e-9, abs=0.2e-9)
    with pytest.raises(measure.MeasureError, match="no step"):
        measure.slew_time(time, np.ones(1001), 0, 100e-9)


def step_file(path, tau_up, tau_down, ring=0.0):
    period = measure.PERIOD
    time = np.linspace(0, 3 * period, 30001)
    phase = np.where((time % period) > 0.5 * period, 1.8, 0.0)
    into = (time % period) - 0.5 * period
    settled = np.where(into > 0, 1 - np.exp(-np.maximum(into, 0) / np.where(
        (time // period) % 2 == 0, tau_up, tau_down)), 0)
    cycle = time // period
    level = np.where(cycle == 0, settled * 0.5, np.where(cycle == 1, 0.5 - settled * 0.5, 0))
    boost = 0.85 + ring * np.exp(-np.maximum(into, 0) / 20e-9) * np.cos(2 * np.pi * 100e6 * into)
    lines = ["time v(y1p) v(y1n) v(p2) v(boost)"]
    lines += [f"{t:.6e} {0.9 + a / 2:.7f} {0.9 - a / 2:.7f} {b:.1f} {c:.6f}"
              for t, a, b, c in zip(time, level, phase, boost)]
    path.write_text("\n".join(lines) + "\n")


def run_step(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = post.main(["step", "--file", "step.txt", "--clock", "v(p2)", "--vdd", "1.8",
                      "--positive", "v(y1p)", "--negative", "v(y1n)", "--boost", "v(boost)"])
    captured = capsys.readouterr()
    return code, dict(line.split(" = ") for line in captured.out.splitlines()), captured.err


def test_step_takes_the_slower_direction_in_both_orders(tmp_path, monkeypatch, capsys):
    step_file(tmp_path / "step.txt", 4e-9, 8e-9)
    code, first, _ = run_step(tmp_path, monkeypatch, capsys)
    step_file(tmp_path / "step.txt", 8e-9, 4e-9)
    code2, second, _ = run_step(tmp_path, monkeypatch, capsys)
    assert code == code2 == 0
    expected = 8e-9 * np.log(1000) * 1e9
    assert float(first["settle_ns"]) == pytest.approx(expected, rel=0.03)
    assert float(second["settle_ns"]) == pytest.approx(expected, rel=0.03)
    assert float(first["step_up_v"]) == pytest.approx(0.5, rel=0.01)
    assert float(first["step_down_v"]) == pytest.approx(-0.5, rel=0.01)
    assert first["boost_rings"] == "0"


def test_step_counts_boost_ringing(tmp_path, monkeypatch, capsys):
    step_file(tmp_path / "step.txt", 4e-9, 4e-9, ring=0.02)
    code, figures, _ = run_step(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert int(figures["boost_rings"]) >= 4


def test_step_in_one_direction_fails(tmp_path, monkeypatch, capsys):
    step_file(tmp_path / "step.txt", 4e-9, 4e-9)
    text = (tmp_path / "step.txt").read_text().splitlines()
    header, rows = text[0], [line.split() for line in text[1:]]
    for row in rows:
        row[1], row[2] = (row[1], row[2]) if float(row[0]) < measure.PERIOD else ("0.9", "0.9")
    (tmp_path / "step.txt").write_text("\n".join([header] + [" ".join(row) for row in rows]) + "\n")
    code, _, error = run_step(tmp_path, monkeypatch, capsys)
    assert code == 1


def test_average_of_known_waveform():
    time = np.linspace(0, 1, 1001)
    assert measure.average(time, time, 0, 1) == pytest.approx(0.5)
    assert measure.average(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)
    with pytest.raises(measure.MeasureError):
        measure.average(time, time, 0.5, 2)


def test_post_power_and_reference_current(tmp_path, monkeypatch, capsys):
    period = measure.PERIOD
    time = np.linspace(0, 200 * period, 8001)
    phase = np.where((time % period) > 0.5 * period, 1.8, 0.0)
    dout = np.where((time // period) % 2 == 0, 1.8, 0.0)
    lines = ["time v(dout) v(p2) i(vdd) i(vrefp)"]
    lines += [f"{t:.6e} {a:.3f} {b:.3f} -5e-4 -3e-6" for t, a, b in zip(time, dout, phase)]
    (tmp_path / "bits.txt").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = post.main(["density", "--file", "bits.txt", "--clock", "v(p2)", "--vin", "0", "--vdd", "1.8",
                      "--supply", "i(vdd)", "--reference", "ref_p", "i(vrefp)", "0.6"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert code == 0
    assert float(figures["power_mw"]) == pytest.approx(0.9 + 0.0018, rel=1e-3)
    assert float(figures["ref_p_ua"]) == pytest.approx(3.0, rel=1e-3)
    assert float(figures["density"]) == pytest.approx(0.5, abs=0.01)


def test_post_rings_takes_the_worst_column_in_both_orders(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 1e-6, 20001)
    quiet = 0.9 + 0.05 * np.exp(-time / 50e-9)
    ringing = damped(time, 0.05, 20e6, 100e-9)
    lines = ["time quiet ringing"] + [f"{t:.6e} {a:.6f} {b:.6f}" for t, a, b in zip(time, quiet, ringing)]
    (tmp_path / "cm.txt").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    results = []
    for order in (["quiet", "ringing"], ["ringing", "quiet"]):
        arguments = ["rings", "--name", "cm", "--file", "cm.txt"]
        for name in order:
            arguments += ["--column", name, "--start", "0"]
        assert post.main(arguments) == 0
        results.append(int(capsys.readouterr().out.split(" = ")[1]))
    assert results[0] == results[1] >= 13


def test_post_rings_needs_a_start_for_each_column(tmp_path, monkeypatch, capsys):
    (tmp_path / "cm.txt").write_text("time a b\n0 1 1\n1e-9 1 1\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = post.main(["rings", "--name", "cm", "--file", "cm.txt", "--column", "a", "--column", "b",
                      "--start", "0"])
    assert code == 1
    assert "one --start" in capsys.readouterr().err


def test_step_boost_count_starts_after_the_edge_kick(tmp_path, monkeypatch, capsys):
    period = measure.PERIOD
    time = np.linspace(0, 2 * period, 40001)
    into = (time % period) - 0.5 * period
    phase = np.where(into > 0, 1.8, 0.0)
    delayed = np.where(into > 5e-9, 1.8, 0.0)
    after = np.maximum(into - 5e-9, 0)
    # the edge first kicks the node through its final value, then the loop's own excursion peaks and decays
    kick = np.where((after > 0) & (after < 1e-9), -0.03 * np.sin(np.pi * after / 1e-9), 0)
    response = 0.06 * (after / 2e-9) * np.exp(1 - after / 2e-9)
    boost = 0.85 + np.where(into > 5e-9, response + kick, 0.015)
    settled = np.where(into > 0, 1 - np.exp(-np.maximum(into, 0) / 5e-9), 0)
    level = np.where(time < period, settled * 0.5, 0.5 - settled * 0.5)
    lines = ["time v(y1p) v(y1n) v(p2) v(p2d) v(boost)"]
    lines += [f"{t:.7e} {0.9 + a / 2:.7f} {0.9 - a / 2:.7f} {b:.1f} {c:.1f} {d:.6f}"
              for t, a, b, c, d in zip(time, level, phase, delayed, boost)]
    (tmp_path / "step.txt").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    base = ["step", "--file", "step.txt", "--clock", "v(p2)", "--vdd", "1.8", "--positive", "v(y1p)",
            "--negative", "v(y1n)", "--boost", "v(boost)"]
    assert post.main(base + ["--last-edge", "v(p2d)"]) == 0
    with_edge = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert with_edge["boost_rings"] == "0"
    edge = period * 1.5 + 4.9e-9
    assert measure.count_rings(time, boost, edge, end=2 * period - 1e-9) == 2
    assert post.main(base + ["--last-edge", "v(missing)"]) == 1
    assert "no column" in capsys.readouterr().err


def cycles_file(path, levels, taus, summing_tau=4e-9, ring_after_chop=0.0, common_ring=0.0, late_kick=0.0):
    """Integrator output stepping from levels[c] to levels[c + 1] in the phase 2 of cycle c (the second half
    of each period), with the short opening 15 ns into phase 2 and the chop phase toggling 2 ns after the
    phase ends."""
    period = measure.PERIOD
    count = len(levels) - 1
    time = np.linspace(0, (count + 0.7) * period, int((count + 0.7) * 4000) + 1)
    cycle = np.minimum((time // period).astype(int), count - 1)
    into = (time % period) - 0.5 * period
    start = np.asarray(levels)[cycle]
    target = np.asarray(levels)[cycle + 1]
    tau = np.asarray(taus)[cycle]
    settled = np.where(into > 0, 1 - np.exp(-np.maximum(into, 0) / tau), 0)
    output = np.where(time < count * period, start + (target - start) * settled, levels[-1])
    phase = np.where(into > 0, 1.8, 0.0)
    delayed = np.where(into > 16e-9, 1.8, 0.0)
    short = np.where((into > 0) & (into < 15e-9), 1.8, 0.0)
    chop = np.where((time // period) % 2 == 0, 1.8, 0.0)
    after_chop = np.where(into < 0, (time % period) - 2e-9, -1)
    summing = np.where(into > 0, 0.1 * np.exp(-np.maximum(into, 0) / summing_tau), 0)
    ringing = np.where(after_chop > 0, np.exp(-np.maximum(after_chop, 0) / 20e-9)
                       * np.cos(2 * np.pi * 100e6 * after_chop), 0)
    # phase 1 falls 3 ns before phase 2 rises, and a late kick lands between the two
    sampling = np.where(((time % period) > 1e-9) & ((time % period) < 0.5 * period - 3e-9), 1.8, 0.0)
    after_fall = (time % period) - (0.5 * period - 2.5e-9)
    kick = np.where((after_fall > 0) & (into < 0),
                    np.exp(-np.maximum(after_fall, 0) / 1e-9) * np.sin(2 * np.pi * 2e9 * after_fall), 0)
    boost = 0.85 + ring_after_chop * ringing + late_kick * kick
    common = 0.9 + common_ring * ringing
    lines = ["time v(y1p) v(y1n) v(p1) v(p2) v(p2d) v(ps) v(pc) v(sump) v(sumn) v(boost)"]
    lines += [f"{t:.7e} {c + o / 2:.7f} {c - o / 2:.7f} {e:.1f} {a:.1f} {b:.1f} {s:.1f} {h:.1f} {0.3 + v / 2:.7f} "
              f"{0.3 - v / 2:.7f} {g:.6f}"
              for t, o, c, e, a, b, s, h, v, g in zip(time, output, common, sampling, phase, delayed, short, chop,
                                                      summing, boost)]
    path.write_text("\n".join(lines) + "\n")


def run_cycles(tmp_path, monkeypatch, capsys, extra=()):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = post.main(["step", "--file", "step.txt", "--clock", "v(p2)", "--vdd", "1.8", "--positive", "v(y1p)",
                      "--negative", "v(y1n)", "--boost", "v(boost)", "--last-edge", "v(p2d)", "--chop", "v(pc)",
                      "--after", "0", "--count", "4", "--short", "v(ps)", "--sum-positive", "v(sump)",
                      "--sum-negative", "v(sumn)", *extra])
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines())
    return code, figures, captured.err


def test_step_residual_when_the_short_opens(tmp_path, monkeypatch, capsys):
    levels = [0, 0.5, 0, -0.5, 0, 0.5]
    cycles_file(tmp_path / "step.txt", levels, [5e-9] * 5, summing_tau=4e-9)
    code, figures, _ = run_cycles(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert float(figures["short_residual_pct"]) == pytest.approx(100 * np.exp(-15 / 4), rel=0.05)
    cycles_file(tmp_path / "step.txt", levels, [5e-9] * 5, summing_tau=2e-9)
    code, figures, _ = run_cycles(tmp_path, monkeypatch, capsys)
    assert float(figures["short_residual_pct"]) == pytest.approx(100 * np.exp(-15 / 2), rel=0.05)


def test_step_settling_to_the_edge_is_its_own_figure(tmp_path, monkeypatch, capsys):
    # four main steps, then 0 -> 0.3 -> 0.8 with a slower last step
    levels = [0, 0.5, 0, -0.5, 0, 0.3, 0.8]
    taus = [4e-9] * 5 + [8e-9]
    cycles_file(tmp_path / "step.txt", levels, taus)
    extra = ["--edge-after", str(4.4 * measure.PERIOD), "--edge-count", "2"]
    code, figures, _ = run_cycles(tmp_path, monkeypatch, capsys, extra)
    assert code == 0
    assert float(figures["settle_ns"]) == pytest.approx(4e-9 * np.log(1000) * 1e9, rel=0.03)
    assert float(figures["settle_edge_ns"]) == pytest.approx(8e-9 * np.log(1000) * 1e9, rel=0.03)
    cycles_file(tmp_path / "step.txt", [0, 0.5, 0, -0.5, 0, 0.3, 0.6], taus)
    code, _, error = run_cycles(tmp_path, monkeypatch, capsys, extra)
    assert code == 1
    assert "ends above 0.7 V" in error


def test_step_counts_rings_after_the_chop_edge(tmp_path, monkeypatch, capsys):
    levels = [0, 0.5, 0, -0.5, 0, 0.5]
    cycles_file(tmp_path / "step.txt", levels, [4e-9] * 5)
    code, quiet, _ = run_cycles(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert quiet["boost_rings"] == "0" and quiet["cm_rings"] == "0"
    cycles_file(tmp_path / "step.txt", levels, [4e-9] * 5, ring_after_chop=0.02)
    code, ringing, _ = run_cycles(tmp_path, monkeypatch, capsys)
    assert int(ringing["boost_rings_chop"]) >= 4 and ringing["boost_rings"] == "0" and ringing["cm_rings"] == "0"
    cycles_file(tmp_path / "step.txt", levels, [4e-9] * 5, common_ring=0.02)
    code, ringing, _ = run_cycles(tmp_path, monkeypatch, capsys)
    assert int(ringing["cm_rings"]) >= 4 and ringing["boost_rings_chop"] == "0"


def test_step_short_needs_the_summing_nodes(tmp_path, monkeypatch, capsys):
    cycles_file(tmp_path / "step.txt", [0, 0.5, 0, -0.5, 0, 0.5], [4e-9] * 5)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = post.main(["step", "--file", "step.txt", "--clock", "v(p2)", "--vdd", "1.8", "--positive", "v(y1p)",
                      "--negative", "v(y1n)", "--after", "0", "--count", "4", "--short", "v(ps)"])
    assert code == 1
    assert "--sum-positive" in capsys.readouterr().err


def test_step_window_after_the_chop_edge_closes_with_phase_one(tmp_path, monkeypatch, capsys):
    cycles_file(tmp_path / "step.txt", [0, 0.5, 0, -0.5, 0, 0.5], [4e-9] * 5, late_kick=0.01)
    code, open_ended, _ = run_cycles(tmp_path, monkeypatch, capsys)
    assert code == 0 and int(open_ended["boost_rings_chop"]) >= 2
    code, closed, _ = run_cycles(tmp_path, monkeypatch, capsys, ["--chop-until", "v(p1)"])
    assert code == 0 and closed["boost_rings_chop"] == "0"
    code, _, error = run_cycles(tmp_path, monkeypatch, capsys, ["--chop-until", "v(missing)"])
    assert code == 1 and "no column" in error


def test_step_count_after_the_chop_edge_can_start_at_a_later_phase(tmp_path, monkeypatch, capsys):
    cycles_file(tmp_path / "step.txt", [0, 0.5, 0, -0.5, 0, 0.5], [4e-9] * 5, ring_after_chop=0.02)
    code, figures, _ = run_cycles(tmp_path, monkeypatch, capsys, ["--chop-from", "v(p1)", "--chop-until", "v(p1)"])
    assert code == 0 and int(figures["boost_rings_chop"]) >= 4
    code, _, error = run_cycles(tmp_path, monkeypatch, capsys, ["--chop-from", "v(p2d)", "--chop-until", "v(p1)"])
    assert code == 1 and "no rising edge of v(p2d)" in error

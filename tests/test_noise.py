import math

import numpy as np
import pytest

from sorrel import noise
from sorrel.measure import MeasureError

FREQUENCY = np.logspace(0, 10, 201)
K_BOLTZMANN = 1.380649e-23
NETLIST = """* cells
.subckt ota1 vdd vss inp inn outp outn ibias
Xpinp sinkn gatep tail tail sky130_fd_pr__pfet_01v8_lvt w=140 l=0.5 nf=14
Xnsfp sinkp vbn vss vss sky130_fd_pr__nfet_01v8 w=55
+ l=0.5 nf=5
Xdsp sinkp pd foldp vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 $ demodulator
Xptp topp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=360 l=1 nf=18
.ends ota1
"""
CHOPPING = ["--netlist", "cells.spice", "--chopped-net", "sinkp", "--chopped-net", "sinkn",
            "--demodulated-net", "foldp", "--demodulated-net", "foldn"]

# synthetic network: two chopped devices and one unchopped device of ota1, one switch outside it
PAIR_WHITE = 2e-17
PAIR_POLE = 20e6
PAIR_FLICKER = 3e-12
SINK_FLICKER = 1e-11
TOP_FLICKER = 5e-15
SWITCH_WHITE = 7e-17


def pair_thermal_v2(white=PAIR_WHITE):
    # one pole: integral of w / (1 + (f/fp)^2) from 1 Hz to 10 GHz
    return white * PAIR_POLE * (math.atan(1e10 / PAIR_POLE) - math.atan(1 / PAIR_POLE)) / 128


def chopped_flicker_v2():
    fc = 3.072e6
    level = PAIR_FLICKER + SINK_FLICKER
    return (level / fc * (fc - 1) + level * math.log(1e10 / fc)) / 128


def top_flicker_v2():
    return TOP_FLICKER * math.log(24e3 / 20)


def mos(name):
    return f"m.{name}.msky130_fd_pr__pfet_01v8_lvt"


def network(pair_white=PAIR_WHITE, frequency=FREQUENCY):
    """{vector name: density} as ngspice writes them after .noise with pts_per_summary."""
    f = frequency
    devices = {
        mos("xdut.xpinp"): {"id": pair_white / (1 + (f / PAIR_POLE) ** 2), "1overf": PAIR_FLICKER / f,
                            "rd": 0 * f},
        mos("xdut.xnsfp"): {"id": 0 * f, "1overf": SINK_FLICKER / f},
        mos("xdut.xptp"): {"id": 0 * f, "1overf": TOP_FLICKER / f},
        "m.xtopsp.xn.msky130_fd_pr__nfet_01v8": {"id": SWITCH_WHITE / (1 + (f / 1e8) ** 2), "1overf": 0 * f},
    }
    vectors = {"frequency": f, "inoise_spectrum": f * 0 + 1.0}
    total = 0 * f
    for device, parts in devices.items():
        vectors[f"onoise.{device}"] = sum(parts.values())
        for part, density in parts.items():
            vectors[f"onoise.{device}.{part}"] = density
        total = total + sum(parts.values())
    vectors["onoise_rrefp"] = 1e-20 + 0 * f
    vectors["onoise_rrefp_1overf"] = 0 * f
    vectors["onoise_rrefp_thermal"] = 1e-20 + 0 * f
    vectors["onoise_spectrum"] = total + 1e-20
    return vectors


def write_raw(path, vectors):
    names = list(vectors)
    names.remove("frequency")
    names = ["frequency"] + names
    points = len(vectors["frequency"])
    lines = ["Title: synthetic", "Date: none", "Plotname: Noise Spectral Density Curves - (V^2 or A^2)/Hz",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage^2-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]:.15e}")
        lines += [f"\t{vectors[name][point]:.15e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n\n")


def write_values(path, cs1=1.75e-12, temp=85):
    path.write_text(f"cs1_f = {cs1:.6e}\ntemp_c = {temp}\n")


def run(tmp_path, capsys, states, values=True, netlist=NETLIST):
    (tmp_path / "cells.spice").write_text(netlist)
    arguments = []
    for name, vectors in states:
        write_raw(tmp_path / f"{name}.raw", vectors)
        arguments += ["--state", name, f"{name}.raw"]
    if values:
        write_values(tmp_path / "values.txt")
    arguments += ["--values", "values.txt"] + CHOPPING
    status = noise.main(arguments)
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, equals, number = line.partition(" = ")
        if equals:
            printed[name] = float(number)
    return status, printed


@pytest.fixture
def in_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


@pytest.fixture
def chopping(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    return noise.subckt_nets(tmp_path / "cells.spice", "ota1"), ["sinkp", "sinkn"], ["foldp", "foldn"]


# integration

def test_integrate_white_and_flicker():
    white = noise.integrate(FREQUENCY, 3e-17 + 0 * FREQUENCY, 20, 24e3)
    flicker = noise.integrate(FREQUENCY, 1e-12 / FREQUENCY, 20, 24e3)
    assert white == pytest.approx(3e-17 * 23980, rel=1e-9, abs=0)
    assert flicker == pytest.approx(1e-12 * math.log(1200), rel=1e-9, abs=0)


def test_value_between_points():
    assert noise.value_at(FREQUENCY, 1e-12 / FREQUENCY, 3.072e6) == pytest.approx(1e-12 / 3.072e6, rel=1e-9, abs=0)


def test_kt_c_known_value():
    expected = 4 * K_BOLTZMANN * 358.15 / (1.75e-12 * 128)
    assert noise.kt_c_v2(85, 1.75e-12) == pytest.approx(expected, rel=1e-9, abs=0)
    assert expected == pytest.approx(8.83e-11, rel=1e-2, abs=0)


# the budget lines of a synthetic network

def test_lines_of_known_network(chopping):
    split = noise.split_devices(network())
    lines, _ = noise.budget(FREQUENCY, split, "xdut", chopping, 85, 1.75e-12)
    assert lines["ota1_thermal_v2"] == pytest.approx(pair_thermal_v2(), rel=0.01, abs=0)
    assert lines["chopped_flicker_v2"] == pytest.approx(chopped_flicker_v2(), rel=0.01, abs=0)
    assert lines["unchopped_flicker_v2"] == pytest.approx(top_flicker_v2(), rel=0.01, abs=0)
    expected = pair_thermal_v2() + chopped_flicker_v2() + top_flicker_v2() + noise.kt_c_v2(85, 1.75e-12)
    assert lines["total_v2"] == pytest.approx(expected, rel=0.01, abs=0)
    assert lines["noise_snr_db"] == pytest.approx(10 * math.log10(0.045 / (expected + 1.03e-10)), abs=0.05)


def test_switch_outside_ota_is_not_counted(chopping):
    # the switch's white level is larger than the pair's, so counting it would show
    split = noise.split_devices(network())
    lines, shares = noise.budget(FREQUENCY, split, "xdut", chopping, 85, 1.75e-12)
    assert all(path.startswith("xdut.") for path in shares["ota1_thermal_v2"])
    assert sum(shares["network_v2"].values()) > lines["ota1_thermal_v2"]


def test_swapped_split_gives_other_answer(chopping):
    split = noise.split_devices(network())
    instances, _, demodulated = chopping
    lines, _ = noise.budget(FREQUENCY, split, "xdut", (instances, ["topp"], demodulated), 85, 1.75e-12)
    assert lines["unchopped_flicker_v2"] > 100 * top_flicker_v2()
    assert lines["chopped_flicker_v2"] < 0.01 * chopped_flicker_v2()


# picking the worse chop state

@pytest.mark.parametrize("noisier", ["straight", "crossed"])
def test_worse_state_in_both_orders(in_folder, capsys, noisier):
    quiet, loud = network(), network(pair_white=40 * PAIR_WHITE)
    states = [("straight", loud if noisier == "straight" else quiet),
              ("crossed", loud if noisier == "crossed" else quiet)]
    status, printed = run(in_folder, capsys, states)
    assert status == 0
    assert printed["ota1_thermal_v2"] == pytest.approx(pair_thermal_v2(40 * PAIR_WHITE), rel=0.01, abs=0)
    assert printed["noise_snr_db"] == pytest.approx(
        min(printed["noise_snr_straight_db"], printed["noise_snr_crossed_db"]), abs=1e-3)
    assert printed[f"noise_snr_{noisier}_db"] < printed[
        "noise_snr_crossed_db" if noisier == "straight" else "noise_snr_straight_db"] - 0.5


# inputs that must fail

def test_missing_spectrum_fails(in_folder, capsys):
    write_values(in_folder / "values.txt")
    status = noise.main(["--state", "straight", "absent.raw", "--state", "crossed", "absent.raw",
                         "--values", "values.txt"] + CHOPPING)
    assert status == 1
    assert "noise_snr_db" not in capsys.readouterr().out


def test_missing_values_fail(in_folder, capsys):
    status, printed = run(in_folder, capsys, [("straight", network()), ("crossed", network())], values=False)
    assert status == 1
    assert "noise_snr_db" not in printed


def test_one_state_is_not_enough(in_folder, capsys):
    status, printed = run(in_folder, capsys, [("straight", network())])
    assert status == 1
    assert not printed


def test_truncated_raw_fails(tmp_path):
    path = tmp_path / "cut.raw"
    write_raw(path, network())
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(MeasureError, match="values"):
        noise.read_raw(path)


def test_garbled_number_fails(tmp_path):
    path = tmp_path / "bad.raw"
    write_raw(path, network())
    path.write_text(path.read_text().replace("e-17", "e-1x", 1))
    with pytest.raises(MeasureError, match="not a number"):
        noise.read_raw(path)


def test_plot_without_spectrum_fails():
    # under KLU ngspice runs no .noise and the file holds the operating point instead
    with pytest.raises(MeasureError, match="onoise_spectrum"):
        noise.split_devices({"frequency": FREQUENCY, "v(sump)": FREQUENCY * 0})


def test_parts_that_do_not_add_up_fail():
    vectors = network()
    vectors["onoise_spectrum"] = 2 * vectors["onoise_spectrum"]
    with pytest.raises(MeasureError, match="add up"):
        noise.split_devices(vectors)


def test_short_frequency_range_fails(tmp_path):
    path = tmp_path / "short.raw"
    frequency = np.logspace(0, 8, 161)
    write_raw(path, network(frequency=frequency))
    with pytest.raises(MeasureError, match="spans"):
        noise.spectra(path)


def test_chopped_net_without_device_fails(chopping):
    split = noise.split_devices(network())
    instances, _, demodulated = chopping
    with pytest.raises(MeasureError, match="no chopped device"):
        noise.budget(FREQUENCY, split, "xdut", (instances, ["sinkp", "modp"], demodulated), 85, 1.75e-12)


def test_demodulator_switch_is_not_chopped(chopping):
    paths = [mos("xdut.xpinp")[2:], mos("xdut.xdsp")[2:], mos("xdut.xnsfp")[2:]]
    chopped, unchopped = noise.classify(paths, "xdut", *chopping)
    assert chopped == [paths[0], paths[2]]
    assert unchopped == [paths[1]]


def test_device_missing_from_netlist_fails(chopping):
    with pytest.raises(MeasureError, match="no instance xmod"):
        noise.classify([mos("xdut.xmod")[2:]], "xdut", *chopping)


def test_netlist_without_the_subcircuit_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST.replace("ota1", "ota2"))
    with pytest.raises(MeasureError, match="no subcircuit ota1"):
        noise.subckt_nets(tmp_path / "cells.spice", "ota1")


def test_capacitor_in_wrong_unit_fails():
    with pytest.raises(MeasureError):
        noise.kt_c_v2(85, 1.75)


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.txt"
    path.write_text("cs1_f = 1.75e-12\ntemp_c 85\n")
    with pytest.raises(MeasureError, match="bad line"):
        noise.read_values(path)

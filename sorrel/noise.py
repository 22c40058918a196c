"""In-band noise of the first integrator from .noise spectra of its phase-2 network, in each chop state."""

import argparse
import math
import os
import sys

import numpy as np

from sorrel.measure import MeasureError, read_text, spice_lines

BOLTZMANN = 1.380649e-23
CHOP_FREQUENCY = 3.072e6
OSR = 128
BAND = (20.0, 24e3)
WHOLE = (1.0, 10e9)
SIGNAL_V2 = 0.045
QUANTIZATION_V2 = 1.03e-10
# ota1's nets between the two choppers, and after the demodulator
CHOPPED_NETS = ("gatep", "gaten", "sinkp", "sinkn")
DEMODULATED_NETS = ("foldp", "foldn")
LINES = ("kt_c_v2", "ota1_thermal_v2", "chopped_flicker_v2", "unchopped_flicker_v2", "total_v2")


# ngspice ASCII raw files

def read_raw(path):
    """Frequency and every real vector of an ASCII raw file written by ngspice after .noise."""
    text = read_text(path)
    head, marker, body = text.partition("\nValues:\n")
    if not marker:
        raise MeasureError(f"{path}: no Values section, not an ASCII raw file")
    fields = {}
    names = []
    in_variables = False
    for line in head.splitlines():
        if in_variables:
            words = line.split()
            if len(words) < 2 or not words[0].isdigit():
                raise MeasureError(f"{path}: bad variable line '{line.strip()}'")
            names.append(words[1])
        elif line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise MeasureError(f"{path}: complex data, expected a noise spectrum")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count in the header") from None
    if count != len(names):
        raise MeasureError(f"{path}: header lists {len(names)} variables, says {count}")
    if not names or names[0] != "frequency":
        raise MeasureError(f"{path}: first variable is not frequency")
    words = body.split()
    if len(words) != points * (count + 1):
        raise MeasureError(f"{path}: {len(words)} values, expected {points} points of {count}")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise MeasureError(f"{path}: point numbers out of order")
    data = table[:, 1:]
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_values(path):
    """name = number lines of a small file that the deck writes."""
    lines = read_text(path).splitlines()
    values = {}
    for line in lines:
        if not line.strip():
            continue
        name, equals, number = line.partition("=")
        try:
            if not equals:
                raise ValueError
            values[name.strip()] = float(number)
        except ValueError:
            raise MeasureError(f"{path}: bad line '{line.strip()}'") from None
    return values


# splitting the spectra by device

def split_devices(vectors):
    """{element path: {'white': density, 'flicker': density}} from .noise's per-device vectors.

    ngspice writes one total per noise generator (onoise.m.xdut.xpinp.msky130_fd_pr__pfet_01v8_lvt, or
    onoise_rcm for a top-level resistor) and, under it, one vector per mechanism, suffixed .1overf, .id,
    .rd and so on, or _1overf and _thermal. The 1overf part is flicker, every other part is white.
    """
    if "onoise_spectrum" not in vectors:
        raise MeasureError("no onoise_spectrum: the file is not the spectrum of a .noise run")
    keys = {}
    for name in vectors:
        if name[:7] in ("onoise.", "onoise_") and name != "onoise_spectrum":
            keys[name[7:]] = vectors[name]
    if not keys:
        raise MeasureError("no per-device noise vectors: run .noise with pts_per_summary")

    devices = {}
    parts = {}
    for key in keys:
        parent = None
        stem, found, suffix = key.rpartition(".")
        if found and stem in keys:
            parent = stem
        stem, found, suffix = key.rpartition("_")
        if found and suffix in ("1overf", "thermal") and stem in keys:
            parent = stem
        if parent is None:
            devices[key] = keys[key]
        else:
            parts.setdefault(parent, []).append(key)

    split = {}
    for key, total in devices.items():
        flicker = np.zeros_like(total)
        white = np.zeros_like(total)
        pieces = parts.get(key, [])
        for piece in pieces:
            if piece.endswith("1overf"):
                flicker = flicker + keys[piece]
            else:
                white = white + keys[piece]
        if not pieces:
            white = total.copy()
        elif not np.allclose(flicker + white, total, rtol=1e-3, atol=1e-30):
            raise MeasureError(f"the parts of {key} do not add up to its total")
        # a leading type letter marks an element inside a subcircuit: m.xdut.xpinp.msky130_...
        path = key[2:] if len(key) > 2 and key[1] == "." else key
        split[path] = {"white": white, "flicker": flicker}

    summed = sum(device["white"] + device["flicker"] for device in split.values())
    spectrum = vectors["onoise_spectrum"]
    if not np.allclose(summed, spectrum, rtol=1e-2, atol=1e-30):
        raise MeasureError("the devices' noise does not add up to onoise_spectrum")
    return split


def instance(path):
    """The instance that owns a kit device: xdut.xpinp for xdut.xpinp.msky130_fd_pr__pfet_01v8_lvt."""
    return path.rsplit(".", 1)[0] if "." in path else path


def subckt_nets(path, name):
    """{instance name in lower case: its nets} for the devices and instances of one subcircuit.

    Works on the schematic and on Magic's extraction alike, since the extraction renumbers devices
    but keeps the net names.
    """
    body = None
    instances = {}
    for line in spice_lines(read_text(path)):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            body = True
            continue
        if body is None:
            continue
        if keyword.startswith(".ends"):
            break
        if keyword[0] in "xm":
            nets = [word for word in words[1:] if "=" not in word][:-1]
            if not nets:
                raise MeasureError(f"{path}: instance {words[0]} has no nets")
            instances[keyword] = {net.lower() for net in nets}
    if body is None:
        raise MeasureError(f"{path}: no subcircuit {name}")
    if not instances:
        raise MeasureError(f"{path}: subcircuit {name} holds no devices")
    return instances


def classify(paths, ota, instances, chopped_nets, demodulated_nets):
    """(chopped, unchopped) element paths of the OTA instance, by the nets of each device.

    A device is chopped when it touches a net between the two choppers and none after the demodulator.
    """
    inside = [path for path in paths if path.startswith(ota + ".")]
    if not inside:
        raise MeasureError(f"no device of {ota} in the spectra")
    chopped_nets = {net.lower() for net in chopped_nets}
    demodulated_nets = {net.lower() for net in demodulated_nets}
    nets = {}
    for path in inside:
        name = path[len(ota) + 1:].split(".", 1)[0]
        if name not in instances:
            raise MeasureError(f"{path}: no instance {name} in the netlist")
        nets[path] = instances[name]
    hits = [path for path in inside if nets[path] & chopped_nets and not nets[path] & demodulated_nets]
    for net in chopped_nets:
        if not any(net in nets[path] for path in hits):
            raise MeasureError(f"no chopped device of {ota} on {net}")
    return hits, [path for path in inside if path not in hits]


# integration

def value_at(frequency, density, point):
    """Density at a frequency inside the grid, interpolated on log scales where it is positive."""
    if not frequency[0] * (1 - 1e-6) <= point <= frequency[-1] * (1 + 1e-6):
        raise MeasureError(f"{point:g} Hz is outside the spectrum ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    point = min(max(point, frequency[0]), frequency[-1])
    index = int(np.clip(np.searchsorted(frequency, point), 1, len(frequency) - 1))
    f0, f1 = frequency[index - 1], frequency[index]
    s0, s1 = density[index - 1], density[index]
    weight = math.log(point / f0) / math.log(f1 / f0)
    if s0 > 0 and s1 > 0:
        return float(math.exp(math.log(s0) + weight * math.log(s1 / s0)))
    return float(s0 + weight * (s1 - s0))


def integrate(frequency, density, low, high):
    """Integral of a density from low to high Hz, each step taken as a power law (as the log-log plot shows it)."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequencies must be positive and rising")
    if not low < high:
        raise MeasureError(f"empty band {low:g} to {high:g} Hz")
    ends = [value_at(frequency, density, low), value_at(frequency, density, high)]
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    levels = np.concatenate(([ends[0]], density[inside], [ends[1]]))
    total = 0.0
    for f0, f1, s0, s1 in zip(grid[:-1], grid[1:], levels[:-1], levels[1:]):
        if s0 <= 0 or s1 <= 0:
            total += (f1 - f0) * (s0 + s1) / 2
            continue
        ratio = math.log(f1 / f0)
        slope = math.log(s1 / s0) / ratio
        if abs(slope + 1) < 1e-9:
            total += s0 * f0 * ratio
        else:
            total += s0 * f0 * ((f1 / f0) ** (slope + 1) - 1) / (slope + 1)
    return total


# the budget lines

def kt_c_v2(temperature_c, cs1, osr=OSR):
    """kT/C of Cs1 in both phases, differential, in band."""
    if not 1e-13 < cs1 < 1e-11:
        raise MeasureError(f"Cs1 of {cs1:g} F is not a sampling capacitor")
    if not -60 <= temperature_c <= 200:
        raise MeasureError(f"temperature {temperature_c:g} C is out of range")
    return 4 * BOLTZMANN * (temperature_c + 273.15) / (cs1 * osr)


def snr_db(total_v2):
    return 10 * math.log10(SIGNAL_V2 / (total_v2 + QUANTIZATION_V2))


def budget(frequency, split, ota, chopping, temperature_c, cs1):
    """The noise lines of one chop state, in V2 in band, and each line's share by element.

    The Cs1 top-plate voltage sampled at the end of phase 2 reaches the input one to one through the shared
    Cs1, and it aliases to white noise up to half the sampling rate, so its in-band share is its variance
    over OSR. Chopped devices keep their flicker level at the chop frequency below it, and unchopped devices
    add their flicker in band as it is. Only elements inside the OTA instance count: the switches and
    resistors of the network around it make the kT/C line, which comes from Cs1 instead.
    """
    chopped_paths, unchopped_paths = classify(split, ota, *chopping)
    low, high = WHOLE
    shares = {}

    def line(name, paths, kind, measure):
        values = {path: measure(split[path][kind]) for path in paths}
        shares[name] = values
        return sum(values.values())

    thermal = line("ota1_thermal_v2", chopped_paths + unchopped_paths, "white",
                   lambda density: integrate(frequency, density, low, high) / OSR)
    chopped_flicker = line(
        "chopped_flicker_v2", chopped_paths, "flicker",
        lambda density: (value_at(frequency, density, CHOP_FREQUENCY) * (CHOP_FREQUENCY - low)
                         + integrate(frequency, density, CHOP_FREQUENCY, high)) / OSR)
    unchopped_flicker = line("unchopped_flicker_v2", unchopped_paths, "flicker",
                             lambda density: integrate(frequency, density, *BAND))
    lines = {
        "kt_c_v2": kt_c_v2(temperature_c, cs1),
        "ota1_thermal_v2": thermal,
        "chopped_flicker_v2": chopped_flicker,
        "unchopped_flicker_v2": unchopped_flicker,
    }
    lines["total_v2"] = sum(lines.values())
    lines["noise_snr_db"] = snr_db(lines["total_v2"])

    # flicker coefficients K of K/f for the model, from each group's flicker over the band
    span = math.log(BAND[1] / BAND[0])
    lines["chopped_flicker_k"] = sum(integrate(frequency, split[path]["flicker"], *BAND)
                                     for path in chopped_paths) / span
    lines["unchopped_flicker_k"] = sum(integrate(frequency, split[path]["flicker"], *BAND)
                                       for path in unchopped_paths) / span

    # the rest of the network, for the record only: its switches' noise is the kT/C line
    others = [path for path in split if not path.startswith(ota + ".")]
    line("network_v2", others, "white", lambda density: integrate(frequency, density, low, high) / OSR)

    # how much of the thermal line lies where the upper limit decides it
    line("thermal_above_100mhz_v2", chopped_paths + unchopped_paths, "white",
         lambda density: integrate(frequency, density, 100e6, high) / OSR)
    return lines, shares


def worse(states):
    """Name of the state with the larger total noise."""
    return max(states, key=lambda name: states[name][0]["total_v2"])


def leaders(values, count=4):
    total = sum(values.values())
    grouped = {}
    for path, value in values.items():
        grouped[instance(path)] = grouped.get(instance(path), 0.0) + value
    ranked = sorted(grouped.items(), key=lambda item: -item[1])[:count]
    if total <= 0:
        return "none"
    return ", ".join(f"{name} {100 * value / total:.1f}%" for name, value in ranked)


def spectra(path):
    vectors = read_raw(path)
    frequency = vectors["frequency"]
    low, high = WHOLE
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise MeasureError(f"{path}: spectrum spans {frequency[0]:g} to {frequency[-1]:g} Hz, "
                           f"needs {low:g} to {high:g} Hz")
    return frequency, split_devices(vectors)


def measure_states(folder, raws, values_file, netlist, ota, subckt, chopped_nets, demodulated_nets):
    """{chop state: (lines, shares)} from each state's .noise spectrum in the run folder."""
    values = read_values(os.path.join(folder, values_file))
    for name in ("cs1_f", "temp_c"):
        if name not in values:
            raise MeasureError(f"{values_file}: no {name}")
    if len(raws) < 2:
        raise MeasureError("give both chop states")
    instances = subckt_nets(os.path.join(folder, netlist), subckt)
    chopping = (instances, chopped_nets, demodulated_nets)
    states = {}
    for name, raw in raws:
        frequency, split = spectra(os.path.join(folder, raw))
        states[name] = budget(frequency, split, ota, chopping, values["temp_c"], values["cs1_f"])
    return states


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sorrel.noise")
    parser.add_argument("--state", nargs=2, action="append", required=True, metavar=("NAME", "RAW"),
                        help="a chop state and its .noise spectrum, an ASCII raw file")
    parser.add_argument("--values", required=True, help="file with cs1_f and temp_c from the deck")
    parser.add_argument("--ota", default="xdut", help="instance of ota1 in the deck")
    parser.add_argument("--netlist", required=True, help="the deck's cells, holding the OTA's subcircuit")
    parser.add_argument("--subckt", default="ota1", help="the OTA's subcircuit")
    parser.add_argument("--chopped-net", action="append",
                        help="a net between the modulator and the demodulator (default: ota1's)")
    parser.add_argument("--demodulated-net", action="append", help="a net after the demodulator (default: ota1's)")
    args = parser.parse_args(argv)
    args.chopped_net = args.chopped_net or list(CHOPPED_NETS)
    args.demodulated_net = args.demodulated_net or list(DEMODULATED_NETS)

    try:
        folder = os.environ.get("SIGNOFF_DIR", ".")
        states = measure_states(folder, args.state, args.values, args.netlist, args.ota, args.subckt,
                                args.chopped_net, args.demodulated_net)
    except MeasureError as error:
        print(f"sorrel.noise: {error}", file=sys.stderr)
        return 1

    for name, (lines, _) in states.items():
        print(f"noise_snr_{name}_db = {lines['noise_snr_db']:.3f}")
    chosen = worse(states)
    lines, shares = states[chosen]
    print(f"worse chop state: {chosen}")
    for name in LINES:
        print(f"{name} = {lines[name]:.4e}")
    print(f"noise_snr_db = {lines['noise_snr_db']:.3f}")
    for name in ("ota1_thermal_v2", "chopped_flicker_v2", "unchopped_flicker_v2", "network_v2"):
        print(f"{name} by instance: {leaders(shares[name])}")
    print(f"network_v2 (not counted) {sum(shares['network_v2'].values()):.4e}")
    above = sum(shares["thermal_above_100mhz_v2"].values())
    print(f"ota1_thermal_v2 share above 100 MHz: {100 * above / lines['ota1_thermal_v2']:.1f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())

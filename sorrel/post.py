"""Bench post-processing: reads what a deck wrote in its run folder and prints figures as name = number."""

import argparse
import os
import sys

import numpy as np

from sorrel import measure


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if not os.path.isdir(folder):
        raise measure.MeasureError(f"run folder {folder} does not exist")
    return folder


def rings(args):
    if len(args.column) != len(args.start):
        raise measure.MeasureError("give one --start for each --column")
    waves = measure.read_wrdata(os.path.join(run_folder(), args.file))
    counts = [measure.count_rings(waves["time"], measure.column(waves, name), start, args.threshold,
                                  args.every, args.offset)
              for name, start in zip(args.column, args.start)]
    print(f"{args.name} = {max(counts)}")


def overlap(time, first, second, level):
    """Longest interval, with crossings interpolated, in which both waveforms are above level."""
    margin = np.minimum(first, second) - level
    longest = 0.0
    begin = time[0] if margin[0] > 0 else None
    for index in range(1, len(margin)):
        before, after = margin[index - 1], margin[index]
        if (before > 0) == (after > 0):
            continue
        crossing = time[index - 1] + (time[index] - time[index - 1]) * before / (before - after)
        if after > 0:
            begin = crossing
        else:
            longest = max(longest, crossing - begin)
            begin = None
    if begin is not None:
        longest = max(longest, time[-1] - begin)
    return longest


def supply_level(args):
    supply = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(supply):
        raise measure.MeasureError("no supply level: give --vdd or set SIGNOFF_VDD")
    return supply


def phases(args, waves, supply):
    """High pulses of the --clock column that start after --after."""
    clock = measure.column(waves, args.clock)
    return [pulse for pulse in measure.high_intervals(waves["time"], clock, supply / 2) if pulse[0] >= args.after]


def density(args):
    waves = measure.read_wrdata(os.path.join(run_folder(), args.file))
    time = waves["time"]
    vin = args.vin
    if vin is None:
        text = os.environ.get("SIGNOFF_VIN")
        if text is None:
            raise measure.MeasureError("no input level: give --vin or set SIGNOFF_VIN")
        vin = float(text)
    supply = supply_level(args)
    pulses = phases(args, waves, supply)
    needed = args.settle + args.count
    if len(pulses) < needed:
        raise measure.MeasureError(f"{len(pulses)} bit periods after {args.after:g} s, need {needed}")
    middles = [(rise + fall) / 2 for rise, fall in pulses[:needed]]
    levels = measure.sample(time, measure.column(waves, args.bit), middles)
    bits = (levels > supply / 2).astype(int)
    share = measure.triangular_density(bits, args.settle, args.count)
    print(f"density = {share:.5f}")
    print(f"dc_error_pct = {measure.dc_error_pct(share, vin):.4f}")
    print(f"window_start_us = {pulses[args.settle][0] * 1e6:.4f}")
    print(f"window_end_us = {pulses[needed - 1][1] * 1e6:.4f}")
    if args.selects:
        positive, negative = (measure.column(waves, name) for name in args.selects)
        print(f"select_overlap_ns = {overlap(time, positive, negative, supply / 2) * 1e9:.3f}")

    # power and reference charge over the same window
    if args.supply:
        begin, end = pulses[args.settle][0], pulses[needed - 1][1]
        power = -supply * measure.average(time, measure.column(waves, args.supply), begin, end)
        for label, name, level in args.reference:
            current = measure.average(time, measure.column(waves, name), begin, end)
            power -= float(level) * current
            print(f"{label}_ua = {-current * 1e6:.4f}")
        print(f"power_mw = {power * 1e3:.4f}")


def rings_after_peak(time, values, start, end, threshold):
    """Crossings of the value at `end`, counted from the largest excursion after `start`, so that a switch
    edge's own feedthrough is not taken for ringing."""
    inside = (time >= start) & (time <= end)
    if not np.any(inside):
        raise measure.MeasureError(f"no samples between {start:.4g} and {end:.4g} s")
    deviation = np.abs(values[inside] - measure.sample(time, values, [end])[0])
    peak = time[inside][np.argmax(deviation)]
    return measure.count_rings(time, values, peak, threshold, end=end)


def first_edge(time, values, level, start, end, rising=None):
    """First crossing of level between start and end (rising, falling or either), or None."""
    above = values > level
    inside = np.nonzero((time[1:] > start) & (time[1:] <= end) & (above[1:] != above[:-1]))[0]
    for index in inside:
        if rising is None or bool(above[index + 1]) == rising:
            before, after = values[index] - level, values[index + 1] - level
            return time[index] + (time[index + 1] - time[index]) * before / (before - after)
    return None


def short_residual(time, summing, rise, opening, end):
    """Share of the summing nodes' jump still left when the short opens."""
    final = measure.sample(time, summing, [end])[0]
    inside = (time >= rise) & (time <= opening)
    jump = np.max(np.abs(summing[inside] - final))
    if jump == 0:
        raise measure.MeasureError(f"no jump on the summing nodes after {rise:.4g} s")
    return abs(measure.sample(time, summing, [opening])[0] - final) / jump


def step(args):
    waves = measure.read_wrdata(os.path.join(run_folder(), args.file))
    time = waves["time"]
    supply = supply_level(args)
    output = measure.column(waves, args.positive) - measure.column(waves, args.negative)
    common = (measure.column(waves, args.positive) + measure.column(waves, args.negative)) / 2
    boosts = [measure.column(waves, name) for name in args.boost]
    clock = measure.column(waves, args.clock)
    pulses = measure.high_intervals(time, clock, supply / 2)
    main = [pulse for pulse in pulses if pulse[0] >= args.after][:args.count]
    if len(main) < args.count:
        raise measure.MeasureError(f"{len(main)} integrating phases after {args.after:g} s, need {args.count}")
    edge = []
    if args.edge_after is not None:
        edge = [pulse for pulse in pulses if pulse[0] >= args.edge_after][:args.edge_count]
        if len(edge) < args.edge_count:
            raise measure.MeasureError(
                f"{len(edge)} integrating phases after {args.edge_after:g} s, need {args.edge_count}")
    if args.short and not (args.sum_positive and args.sum_negative):
        raise measure.MeasureError("--short needs --sum-positive and --sum-negative")
    summing = (measure.column(waves, args.sum_positive) - measure.column(waves, args.sum_negative)
               if args.short else None)

    settles, slews, steps, edge_settles, residuals, rings, chop_rings, cm_rings = [], [], [], [], [], [], [], []
    for rise, fall in main + edge:
        # end before the phase's falling edge, whose switch charge would count as unsettled
        end = fall - args.guard
        seconds, size = measure.settle_time(time, output, rise, end, args.tolerance)
        final = measure.sample(time, output, [end])[0]
        if (rise, fall) in main:
            settles.append(seconds)
            steps.append(size)
            slews.append(measure.slew_time(time, output, rise, end))
        elif final >= args.edge_level:
            edge_settles.append(seconds)

        # disturbances: the delayed phase that connects the references, then the chop edge after the phase
        settled_from = rise
        if args.last_edge:
            settled_from = first_edge(time, measure.column(waves, args.last_edge), supply / 2, rise, fall, True)
            if settled_from is None:
                raise measure.MeasureError(f"no rising edge of {args.last_edge} in the phase at {rise:.4g} s")
        windows = [(settled_from, end)]
        if args.chop:
            following = first_edge(time, clock, supply / 2, fall, time[-1], True)
            if following is None:
                raise measure.MeasureError(f"no integrating phase after the one at {rise:.4g} s")
            toggle = first_edge(time, measure.column(waves, args.chop), supply / 2, fall, following)
            if toggle is None:
                raise measure.MeasureError(f"no edge of {args.chop} between {fall:.4g} and {following:.4g} s")
            # the window closes before the sampling phase ends, whose own edge is the next disturbance
            stop = following
            if args.chop_until:
                closing = first_edge(time, measure.column(waves, args.chop_until), supply / 2, toggle, following,
                                     False)
                if closing is None:
                    raise measure.MeasureError(
                        f"no falling edge of {args.chop_until} between {toggle:.4g} and {following:.4g} s")
                stop = closing
            # phase 1 opens with more edges after the toggle, so the count starts after the last of them
            begin = toggle
            if args.chop_from:
                begin = first_edge(time, measure.column(waves, args.chop_from), supply / 2, toggle, stop, True)
                if begin is None:
                    raise measure.MeasureError(
                        f"no rising edge of {args.chop_from} between {toggle:.4g} and {stop:.4g} s")
            windows.append((begin, stop - args.guard))
        for index, (start, stop) in enumerate(windows):
            counts = [rings_after_peak(time, values, start, stop, args.threshold) for values in boosts]
            (rings if index == 0 else chop_rings).extend(counts)
            cm_rings.append(rings_after_peak(time, common, start, stop, args.threshold))

        # only the main steps move the input by a known amount; a zero input leaves the short no jump to read
        if args.short and (rise, fall) in main:
            opening = first_edge(time, measure.column(waves, args.short), supply / 2, rise, fall, False)
            if opening is None:
                raise measure.MeasureError(f"no falling edge of {args.short} in the phase at {rise:.4g} s")
            residuals.append(short_residual(time, summing, rise, opening, end))

    if min(steps) >= 0 or max(steps) <= 0:
        raise measure.MeasureError(f"steps of {min(steps):.3f} to {max(steps):.3f} V do not go up and down")
    print(f"settle_ns = {max(settles) * 1e9:.3f}")
    print(f"slew_ns = {max(slews) * 1e9:.3f}")
    print(f"step_up_v = {max(steps):.4f}")
    print(f"step_down_v = {min(steps):.4f}")
    if edge:
        if not edge_settles:
            raise measure.MeasureError(f"no step after {args.edge_after:g} s ends above {args.edge_level} V")
        print(f"settle_edge_ns = {max(edge_settles) * 1e9:.3f}")
    if args.short:
        print(f"short_residual_pct = {max(residuals) * 100:.3f}")
    if args.boost:
        print(f"boost_rings = {max(rings)}")
        if args.chop:
            print(f"boost_rings_chop = {max(chop_rings)}")
    print(f"cm_rings = {max(cm_rings)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sorrel.post")
    commands = parser.add_subparsers(dest="command", required=True)

    ring = commands.add_parser("rings", help="crossings of the final value after a disturbance")
    ring.add_argument("--name", required=True)
    ring.add_argument("--file", required=True)
    ring.add_argument("--column", action="append", required=True, help="repeat for the worst of several")
    ring.add_argument("--start", type=float, action="append", required=True, help="one for each --column")
    ring.add_argument("--threshold", type=float, default=1e-3)
    ring.add_argument("--every", type=float)
    ring.add_argument("--offset", type=float, default=0.0)
    ring.set_defaults(action=rings)

    dens = commands.add_parser("density", help="DC input as bit density")
    steps = commands.add_parser("step", help="settling, slew and boost ringing of an integrator step")
    for sub in (dens, steps):
        sub.add_argument("--file", required=True)
        sub.add_argument("--clock", required=True, help="column of the phase that ends each bit or step")
        sub.add_argument("--after", type=float, default=0.0, help="first phase counted starts after this, s")
        sub.add_argument("--vdd", type=float)
    dens.add_argument("--bit", default="v(dout)")
    dens.add_argument("--settle", type=int, default=32)
    dens.add_argument("--count", type=int, default=160)
    dens.add_argument("--vin", type=float)
    dens.add_argument("--selects", nargs=2, metavar=("SP", "SN"))
    dens.add_argument("--supply", help="column of the supply source current")
    dens.add_argument("--reference", nargs=3, action="append", default=[],
                      metavar=("LABEL", "COLUMN", "VOLTS"), help="a reference source: its current and level")
    dens.set_defaults(action=density)
    steps.add_argument("--count", type=int, default=2, help="steps counted after --after")
    steps.add_argument("--edge-after", type=float, help="steps after this, s, that end near the swing's edge")
    steps.add_argument("--edge-count", type=int, default=2)
    steps.add_argument("--edge-level", type=float, default=0.7, help="an edge step ends at or above this, V")
    steps.add_argument("--short", help="column of the bottom-plate short, whose falling edge is read")
    steps.add_argument("--sum-positive")
    steps.add_argument("--sum-negative")
    steps.add_argument("--chop", help="column of a chop phase; rings are also counted after its edge")
    steps.add_argument("--chop-until", help="column of the phase whose falling edge ends the window after the chop edge")
    steps.add_argument("--chop-from", help="column of the phase whose rising edge after the chop edge starts that count")
    steps.add_argument("--positive", required=True)
    steps.add_argument("--negative", required=True)
    steps.add_argument("--boost", nargs="*", default=[])
    steps.add_argument("--last-edge", help="column of the clock whose rising edge ends the disturbance")
    steps.add_argument("--tolerance", type=float, default=1e-3)
    steps.add_argument("--guard", type=float, default=1e-9,
                       help="end the window this long before the phase ends, s")
    steps.add_argument("--threshold", type=float, default=1e-3)
    steps.set_defaults(action=step)

    args = parser.parse_args(argv)
    try:
        args.action(args)
    except measure.MeasureError as error:
        print(f"sorrel.post {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

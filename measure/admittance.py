"""Differential input capacitance from AC phasors, and the netlist edit for the run without neutralizers.

The differential admittance is Y = i_d / v_d with v_d = v_p - v_n and i_d = (i_p - i_n) / 2,
the current that flows in at one pin and out at the other. A capacitor C between the pins
then reads C, and a capacitor C from each pin to ground reads C / 2. The capacitance is
Im(Y) / (2 pi f), so a conductance in parallel does not disturb it.

The currents must flow into the pins. ngspice's i(V) of a source that drives a pin flows
the other way, so we measure through a 0 V source in series (Vmeter src inp dc 0, whose
i(Vmeter) flows into inp) or negate i(V) of the driving source in the deck.
"""

import argparse
import math
import re
import sys

import numpy as np

from measure import MeasureError, cli, wrdata


def _phasors(*values):
    phasors = []
    for value in values:
        value = complex(np.asarray(value).item())
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise MeasureError("a phasor is not finite")
        phasors.append(value)
    return phasors


def differential_admittance(v_p, v_n, i_p, i_n):
    """Return the complex differential admittance in siemens."""
    v_p, v_n, i_p, i_n = _phasors(v_p, v_n, i_p, i_n)
    if v_p == v_n:
        raise MeasureError("the differential input voltage is zero")
    return (i_p - i_n) / 2 / (v_p - v_n)


def differential_capacitance(v_p, v_n, i_p, i_n, freq):
    """Return the differential input capacitance in farads at freq Hz, with its sign."""
    if not (math.isfinite(freq) and freq > 0):
        raise MeasureError(f"frequency must be positive, got {freq}")
    return differential_admittance(v_p, v_n, i_p, i_n).imag / (2 * math.pi * freq)


def phasor_at(freq, values, at):
    """Return the phasor at sweep point `at` Hz; phasors are never interpolated."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if freq.ndim != 1 or values.shape != freq.shape:
        raise MeasureError(f"phasors have shape {values.shape}, the frequency axis {freq.shape}")
    matches = np.nonzero(np.abs(freq - at) <= 1e-6 * abs(at))[0]
    if matches.size != 1:
        raise MeasureError(f"the sweep has {matches.size} points at {at:g} Hz, one is needed")
    return complex(values[matches[0]])


def cin_ratio(c_with, c_without):
    """Return |c_with| / c_without.

    The capacitance without neutralizers must be positive, because a negative one means the
    current sign is reversed. With neutralizers the magnitude is taken, so an over-neutralized
    (negative) input counts against the ratio instead of for it.
    """
    if not (math.isfinite(c_with) and math.isfinite(c_without)):
        raise MeasureError("an input capacitance is not finite")
    if c_without <= 0:
        raise MeasureError(f"input capacitance without neutralizers is {c_without:.4g} F, it must be positive")
    return abs(c_with) / c_without


_INLINE_COMMENT = re.compile(r"(;|\s\$|\s//).*")
_EQUALS = re.compile(r"\s*=\s*")
_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(u|um)?$", re.IGNORECASE)


def _mos(words):
    """Nodes (drain, gate, source, bulk) and parameters of a MOS instance (X or M, model containing 'fet'), else None."""
    positional = []
    for word in words:
        if "=" in word or word.lower() == "params:":
            break
        positional.append(word)
    if words[0][0].lower() == "m":
        if len(positional) < 6:
            return None
        nodes, model = positional[1:5], positional[5]
    else:
        if len(positional) < 5:
            return None
        nodes, model = positional[1:-1], positional[-1]
    if "fet" not in model.lower() or len(nodes) != 4:
        return None
    parameters = {}
    for word in words[len(positional):]:
        name, _, value = word.partition("=")
        parameters[name.lower()] = value
    return [node.lower() for node in nodes], parameters


def _device_is_shorted(words):
    """True for a MOS instance whose drain is its source."""
    mos = _mos(words)
    return mos is not None and mos[0][0] == mos[0][2]


def _instances(netlist_text, subckt):
    """The lines and the words of every instance statement, with the .subckt that holds it.

    Continuation lines join their statement; comment and blank lines belong to none, so they stay
    even inside a removed instance. Raises when the netlist does not nest or lacks the .subckt.
    """
    lines = netlist_text.splitlines(keepends=True)
    statements = []
    for number, line in enumerate(lines):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                raise MeasureError(f"line {number + 1}: continuation line with nothing to continue")
            statements[-1].append(number)
        else:
            statements.append([number])

    target = subckt.lower() if subckt else None
    found = target is None
    stack = []
    instances = []
    for statement in statements:
        parts = [_INLINE_COMMENT.sub("", " " + lines[index].strip().lstrip("+")) for index in statement]
        words = _EQUALS.sub("=", " ".join(parts)).split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise MeasureError(f"line {statement[0] + 1}: .subckt without a name")
            stack.append(words[1].lower())
            found = found or words[1].lower() == target
        elif keyword == ".ends":
            if not stack:
                raise MeasureError(f"line {statement[0] + 1}: .ends without a .subckt")
            stack.pop()
        elif keyword[0] in "xm":
            if target is None or (stack and stack[-1] == target):
                instances.append((statement, words))

    if stack:
        raise MeasureError(f".subckt {stack[-1]} has no .ends")
    if not found:
        raise MeasureError(f"the netlist has no .subckt {subckt}")
    return lines, instances


def _without(lines, removed):
    return "".join(line for number, line in enumerate(lines) if number not in removed)


def strip_shorted_devices(netlist_text, subckt=None):
    """Remove every MOS instance whose drain and source are one node.

    With subckt given, only instances directly inside that .subckt are removed. Returns the new
    text and the number of instances removed.
    """
    lines, instances = _instances(netlist_text, subckt)
    removed = set()
    count = 0
    for statement, words in instances:
        if _device_is_shorted(words):
            removed.update(statement)
            count += 1
    if count == 0:
        where = f" in .subckt {subckt}" if subckt else ""
        raise MeasureError(f"no MOS instance with drain and source on one node{where}")
    return _without(lines, removed), count


def _size(parameters, name, default=None):
    value = parameters.get(name, default)
    if value is None:
        raise MeasureError(f"a neutralizer has no {name}=")
    match = _NUMBER.match(str(value))
    if not match:
        raise MeasureError(f"a neutralizer has {name}={value}, which is not a number in um")
    return float(match.group(1))


def strip_neutralizers(netlist_text, subckt, gates, outputs):
    """Remove the neutralizers: MOS instances in subckt with the gate on one of gates and
    source and drain both on one of outputs.

    Works on schematic devices (w is the total width, nf the fingers) and on extracted fingers
    alike, and leaves dummies on a rail alone. Returns the new text and (instances, fingers,
    total width in um), where each instance counts nf fingers times m.
    """
    gates = {gate.lower() for gate in gates}
    outputs = {output.lower() for output in outputs}
    lines, instances = _instances(netlist_text, subckt)
    removed = set()
    count = fingers = width = 0
    for statement, words in instances:
        mos = _mos(words)
        if mos is None:
            continue
        (drain, gate, source, _), parameters = mos
        if drain == source and drain in outputs and gate in gates:
            copies = _size(parameters, "m", 1)
            removed.update(statement)
            count += 1
            fingers += round(_size(parameters, "nf", 1) * copies)
            width += _size(parameters, "w") * copies
    if count == 0:
        raise MeasureError(f"no neutralizer (gate on {'/'.join(sorted(gates))}, source and drain on "
                           f"one of {'/'.join(sorted(outputs))}) in .subckt {subckt}")
    return _without(lines, removed), (count, fingers, width)


def check_neutralizers(found, reference, tolerance=0.01):
    """Hold the neutralizers removed from a netlist to those of its schematic: equal fingers, width within 1%."""
    _, fingers, width = found
    _, reference_fingers, reference_width = reference
    if fingers != reference_fingers:
        raise MeasureError(f"removed {fingers} neutralizer fingers, the schematic has {reference_fingers}")
    if abs(width - reference_width) > tolerance * reference_width:
        raise MeasureError(f"removed {width:g} um of neutralizer width, the schematic has {reference_width:g} um")


def _capacitance(path, args):
    names = [args.vp, args.vn, args.ip, args.in_]
    record = wrdata.read(path, names, complex_data=True)
    phasors = [phasor_at(record.scale, record[name], args.at) for name in names]
    return differential_capacitance(*phasors, args.at)


def _main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.admittance", description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)

    cin = commands.add_parser("cin", help="differential input capacitance from an AC run")
    cin.add_argument("file", help="wrdata file of the AC run")
    cin.add_argument("--without", help="wrdata file of the run without neutralizers, for the ratio")
    cin.add_argument("--at", type=float, default=100e3, help="frequency in Hz, a point of the sweep")
    cin.add_argument("--vp", required=True, help="positive input pin voltage")
    cin.add_argument("--vn", required=True, help="negative input pin voltage")
    cin.add_argument("--ip", required=True, help="current into the positive pin")
    cin.add_argument("--in", dest="in_", required=True, help="current into the negative pin")

    strip = commands.add_parser("strip", help="remove MOS instances with drain and source on one node")
    strip.add_argument("source", help="netlist to read")
    strip.add_argument("target", help="netlist to write")
    strip.add_argument("--subckt", help="only inside this .subckt")
    args = parser.parse_args(argv)

    if args.command == "strip":
        with open(args.source, encoding="utf-8") as handle:
            text, count = strip_shorted_devices(handle.read(), args.subckt)
        with open(args.target, "w", encoding="utf-8") as handle:
            handle.write(text)
        cli.report({"removed": count})
        return

    figures = {"cin_ff": _capacitance(args.file, args) * 1e15}
    if args.without:
        without = _capacitance(args.without, args)
        figures["cin_without_ff"] = without * 1e15
        figures["cin_ratio"] = cin_ratio(figures["cin_ff"] / 1e15, without)
    cli.report(figures)


def main(argv=None):
    return cli.run(_main, argv)


if __name__ == "__main__":
    sys.exit(main())

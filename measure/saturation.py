"""Saturation margins of the MOS devices at an operating point, from ngspice's own reports.

The deck writes the expanded netlist (`listing e`), each device's vdsat and vth (`show` with
altshow set) and every node voltage (`print all`). Magic extracts each finger with its drain
and source either way round, so we take the source as the lower terminal of an NMOS and the
higher of a PMOS, as the model does. Vgs and Vds are then positive for a device that conducts,
of either polarity, and the margin is Vds - |Vdsat|.

Devices are picked by topology and bias, never by name, because an extracted netlist renames
them one finger at a time. A device whose drain is its source is a neutralizer (gate on
another signal net) or a dummy (gate on that same net or on a rail), and is left out. So is a device whose Vgs sits more than OFF_MARGIN_V
below its threshold, which is off by design: 300 mV is about three decades of subthreshold
current, while the input pair and its replicas run in weak inversion only about 0.1 V below
threshold and must stay in. A closed switch (gate within SWITCH_GATE_V of its rail, vdd for an
NMOS and 0 for a PMOS, and Vds under SWITCH_VDS_V) runs in triode by design and is left out too:
no amplifying device here has its gate on a rail.
"""

import argparse
import re
import sys
from typing import NamedTuple

from measure import MeasureError, cli, finite_number

OFF_MARGIN_V = 0.300
SWITCH_GATE_V = 0.05
SWITCH_VDS_V = 0.1
GROUND = "0"
SUPPLY = "vdd"
RAILS = (GROUND, SUPPLY)


class Device(NamedTuple):
    name: str
    drain: str
    gate: str
    source: str
    bulk: str


class Bias(NamedTuple):
    name: str
    polarity: int
    vgs: float
    vds: float
    vth: float
    vdsat: float

    @property
    def margin(self):
        return self.vds - abs(self.vdsat)

    @property
    def off(self):
        return self.vgs < abs(self.vth) - OFF_MARGIN_V


class Survey(NamedTuple):
    saturated: list
    off: list
    neutralizers: list
    dummies: list
    switches: list


_LINE_NUMBER = re.compile(r"^\s*\d+\s*:\s*")


def parse_listing(text):
    """Return ({device name: Device}, {model name: +1 or -1}) from ngspice's `listing e`."""
    devices = {}
    models = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = _LINE_NUMBER.sub("", line).split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".model":
            if len(words) < 3:
                raise MeasureError(f"listing line {number}: .model without a name and a type")
            kind = words[2].lower()
            if kind in ("nmos", "pmos"):
                models[words[1].lower()] = 1 if kind == "nmos" else -1
        elif keyword.startswith("m"):
            if len(words) < 6:
                raise MeasureError(f"listing line {number}: MOS instance {words[0]} has fewer than four nodes")
            name = keyword
            if name in devices:
                raise MeasureError(f"listing line {number}: {name} appears twice")
            devices[name] = Device(name, *(node.lower() for node in words[1:5]))
    if not devices:
        raise MeasureError("the listing holds no MOS instance")
    return devices, models


_SHOW_DEVICE = re.compile(r"^(\S+):\s*$")
_SHOW_PARAMETER = re.compile(r"^\s+(\w+)\s+(?:=\s+)?(\S+)\s*$")


def parse_show(text):
    """Return {device name: {parameter: text}} from ngspice's `show` with altshow set."""
    table = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        device = _SHOW_DEVICE.match(line)
        if device:
            current = device.group(1).lower()
            if current in table:
                raise MeasureError(f"show line {number}: {current} appears twice")
            table[current] = {}
            continue
        parameter = _SHOW_PARAMETER.match(line)
        if parameter is None or current is None:
            raise MeasureError(f"show line {number}: cannot read {line.strip()!r}")
        table[current][parameter.group(1).lower()] = parameter.group(2)
    if not table:
        raise MeasureError("the show report holds no device")
    return table


def parse_voltages(text):
    """Return {node: volts} from ngspice's `print all` at an operating point."""
    voltages = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        name, separator, value = line.partition(" = ")
        if not separator:
            raise MeasureError(f"voltage line {number}: cannot read {line.strip()!r}")
        voltages[name.strip().lower()] = finite_number(value.strip(), f"voltage line {number}")
    if not voltages:
        raise MeasureError("the voltage report is empty")
    return voltages


def _voltage(voltages, node, device):
    if node in voltages:
        return voltages[node]
    if node == GROUND:
        return 0.0
    raise MeasureError(f"no voltage for node {node} of {device}")


def _parameter(values, name, device):
    if name not in values:
        raise MeasureError(f"show gives no {name} for {device}")
    return finite_number(values[name], f"{name} of {device}")


def survey(devices, models, shown, voltages):
    """Sort every device into saturated, off, neutralizers and dummies, each a list of Bias."""
    missing = sorted(set(devices) - set(shown))
    if missing:
        raise MeasureError(f"show gives nothing for {len(missing)} devices, first {missing[0]}")
    extra = sorted(set(shown) - set(devices))
    if extra:
        raise MeasureError(f"show reports {extra[0]}, which the listing does not hold")

    supply = _voltage(voltages, SUPPLY, "the supply")
    result = Survey([], [], [], [], [])
    for name in sorted(devices):
        device = devices[name]
        values = shown[name]
        model = values.get("model", "").lower()
        if model not in models:
            raise MeasureError(f"{name}: model {model or '(none)'} has no nmos or pmos card in the listing")
        polarity = models[model]

        drain, gate, source = (_voltage(voltages, node, name) for node in device[1:4])
        if polarity * (drain - source) < 0:
            drain, source = source, drain
        bias = Bias(
            name=name,
            polarity=polarity,
            vgs=polarity * (gate - source),
            vds=polarity * (drain - source),
            vth=_parameter(values, "vth", name),
            vdsat=_parameter(values, "vdsat", name),
        )
        if device.drain == device.source:
            dummy = device.gate == device.drain or device.gate in RAILS
            (result.dummies if dummy else result.neutralizers).append(bias)
        elif bias.off:
            result.off.append(bias)
        elif abs(gate - (supply if polarity > 0 else 0.0)) < SWITCH_GATE_V and bias.vds < SWITCH_VDS_V:
            result.switches.append(bias)
        else:
            result.saturated.append(bias)

    if not result.saturated:
        raise MeasureError("no device is left to hold to saturation")
    return result


def least_margin(biases):
    """Return the Bias of least saturation margin; ties go to the first name in sorted order."""
    if not biases:
        raise MeasureError("no devices to pick the least margin from")
    return min(sorted(biases), key=lambda bias: bias.margin)


def largest_vgs(biases):
    if not biases:
        raise MeasureError("the netlist has no device with drain and source on one signal net")
    return max(bias.vgs for bias in biases)


def _read(path):
    with open(path, encoding="utf-8", errors="replace") as handle:
        return handle.read()


def _main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m measure.saturation", description=__doc__.splitlines()[0])
    parser.add_argument("listing", help="output of `listing e` after op")
    parser.add_argument("show", help="output of `show m : vdsat vth` with altshow set")
    parser.add_argument("voltages", help="output of `print all` after op")
    args = parser.parse_args(argv)

    devices, models = parse_listing(_read(args.listing))
    result = survey(devices, models, parse_show(_read(args.show)), parse_voltages(_read(args.voltages)))
    worst = least_margin(result.saturated)
    cli.report({
        "sat_margin_mv": worst.margin * 1e3,
        "neutralizer_vgs_mv": largest_vgs(result.neutralizers) * 1e3,
    })
    print(f"least margin: {worst.name}")
    print(f"held in saturation: {len(result.saturated)}, off by design: {len(result.off)}, "
          f"closed switches: {len(result.switches)}, neutralizers: {len(result.neutralizers)}, "
          f"dummies: {len(result.dummies)}")
    for bias in result.off:
        print(f"off by design: {bias.name} at Vgs - Vth {(bias.vgs - abs(bias.vth)) * 1e3:.0f} mV")


def main(argv=None):
    return cli.run(_main, argv)


if __name__ == "__main__":
    sys.exit(main())

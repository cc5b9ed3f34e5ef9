"""Length-of-diffusion parameters (BSIM4 sa, sb, sd) of schematic devices from drawn diffusion rows."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from measure import MeasureError

RAILS = ("vss", "vdd")
TOLERANCE = 1e-6


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    model: str
    params: dict = field(default_factory=dict)

    @property
    def kind(self):
        return "p" if "pfet" in self.model else "n"

    @property
    def fingers(self):
        return int(round(self.params.get("nf", 1)))

    @property
    def finger_width(self):
        return self.params["w"] / self.fingers


def read_devices(text, cell):
    """MOS devices of one subcircuit, with their numeric parameters."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    devices, inside = [], False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0][0] in "Xx" or len(words) < 6 or "fet" not in words[5]:
            continue
        params = {}
        for word in words[6:]:
            key, _, value = word.partition("=")
            try:
                params[key.lower()] = float(value)
            except ValueError:
                raise MeasureError(f"{words[0]}: {word} is not a number") from None
        if "w" not in params or "l" not in params:
            raise MeasureError(f"{words[0]} has no w or l")
        devices.append(Device(words[0], words[1], words[2], words[3], words[5], params))
    if not devices:
        raise MeasureError(f"no MOS device found in subcircuit {cell}")
    return devices


def inverse_distances(sa, sb, sd, length, fingers):
    """BSIM4's Inv_sa and Inv_sb of a device of nf fingers spaced sd apart (um, 1/um)."""
    inv_sa = sum(1 / (sa + 0.5 * length + i * (sd + length)) for i in range(fingers)) / fingers
    inv_sb = sum(1 / (sb + 0.5 * length + i * (sd + length)) for i in range(fingers)) / fingers
    return inv_sa, inv_sb


def drawn_fingers(rows, devices):
    """Each device's fingers as (left edge, distance to the left diffusion edge, distance to the right one).

    A finger whose gate and both sides sit on one rail is a dummy and belongs to no device. Any
    other finger must match exactly one device by gate, source and drain nets, kind, L and finger W.
    """
    found = {device.name: [] for device in devices}
    for row in rows:
        for left, gate, left_net, right_net in row.gates:
            if gate == left_net == right_net and gate in RAILS:
                continue
            matches = [device for device in devices
                       if device.gate == gate and {device.drain, device.source} == {left_net, right_net}
                       and device.kind == row.kind
                       and abs(device.params["l"] - row.length) < TOLERANCE
                       and abs(device.finger_width - row.width) < TOLERANCE]
            if len(matches) != 1:
                raise MeasureError(f"drawn finger at x = {left:.3f} (gate {gate}, {left_net} and {right_net}) "
                                   f"matches {len(matches)} schematic devices")
            found[matches[0].name].append((left, left - row.x0, row.x1 - left - row.length))
    for device in devices:
        if len(found[device.name]) != device.fingers:
            raise MeasureError(f"{device.name} has nf = {device.fingers} but {len(found[device.name])} drawn fingers")
    return found


LOWEST = 1e-4
HIGHEST = 1e4


def _reachable(target, length, fingers, sd):
    return inverse_distances(HIGHEST, HIGHEST, sd, length, fingers)[0] < target < \
        inverse_distances(LOWEST, LOWEST, sd, length, fingers)[0]


def _solve(target, length, fingers, sd):
    """The sa at which BSIM4's inverse sum equals target, by bisection (it falls as sa grows)."""
    if not _reachable(target, length, fingers, sd):
        raise MeasureError(f"no sa gives an inverse distance of {target:.6g} /um")
    low, high = LOWEST, HIGHEST
    for _ in range(200):
        middle = (low * high) ** 0.5
        if inverse_distances(middle, middle, sd, length, fingers)[0] > target:
            low = middle
        else:
            high = middle
    return (low * high) ** 0.5


def drawn_inverses(fingers, length):
    """Mean inverse distances of the drawn fingers to the two diffusion edges (1/um)."""
    count = len(fingers)
    inv_sa = sum(1 / (sa + 0.5 * length) for _, sa, _ in fingers) / count
    inv_sb = sum(1 / (sb + 0.5 * length) for _, _, sb in fingers) / count
    return inv_sa, inv_sb


def equivalent(fingers, length):
    """sa, sb and sd of BSIM4's evenly spaced multi-finger form with the drawn inverse sums.

    sd starts as the mean gap between the device's own gates, and sa and sb are then solved so
    that Inv_sa and Inv_sb equal the drawn fingers' means. An interdigitated device thus keeps its
    true length-of-diffusion term though its fingers are not evenly spaced. A device spread over
    islands of its own has fingers near the edges but gates far apart, which evenly spaced fingers
    cannot reach, so sd is halved until both sums can be met.
    """
    count = len(fingers)
    lefts = sorted(left for left, _, _ in fingers)
    sd = (lefts[-1] - lefts[0]) / (count - 1) - length if count > 1 else 0.0
    inv_sa, inv_sb = drawn_inverses(fingers, length)
    while count > 1 and not (_reachable(inv_sa, length, count, sd) and _reachable(inv_sb, length, count, sd)):
        sd /= 2
        if sd < 1e-3:
            raise MeasureError(f"no evenly spaced form gives inverse distances of {inv_sa:.6g} and {inv_sb:.6g} /um")
    return _solve(inv_sa, length, count, sd), _solve(inv_sb, length, count, sd), sd


def load_rows(script):
    """The rows that a layout script's rows() draws."""
    import importlib.util

    spec = importlib.util.spec_from_file_location(Path(script).stem, script)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.rows()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("layout", help="layout script with a rows() function")
    parser.add_argument("schematic", help="SPICE file with the subcircuit")
    parser.add_argument("--cell", default="fda_stage1")
    args = parser.parse_args(argv)

    devices = read_devices(Path(args.schematic).read_text(), args.cell)
    fingers = drawn_fingers(load_rows(args.layout), devices)
    for device in devices:
        sa, sb, sd = equivalent(fingers[device.name], device.params["l"])
        print(f"{device.name} sa={sa:.3f} sb={sb:.3f} sd={sd:.3f}")


if __name__ == "__main__":
    from measure import cli

    sys.exit(cli.run(main))

"""Forward bias of junctions over a transient record.

An NMOS diffusion sits in a p-type body, so its junction is forward-biased by the body's
voltage less its own. A PMOS diffusion sits in an n-type body and is forward-biased by
its own voltage less the body's. A diffusion of a device whose body is a rail is forward-biased
once its node goes below vss or above vdd.
"""

import numpy as np

from . import MeasureError


def forward_bias(record, body, diffusions, kind):
    """(diffusion, volts) of the largest forward bias between body and its diffusions."""
    if kind not in ("n", "p"):
        raise MeasureError(f"kind must be 'n' (diffusions in a p-type body) or 'p', got {kind!r}")
    worst = None
    for diffusion in diffusions:
        across = record[body] - record[diffusion] if kind == "n" else record[diffusion] - record[body]
        found = (diffusion, float(np.max(across)))
        if worst is None or found[1] > worst[1]:
            worst = found
    if worst is None:
        raise MeasureError(f"no diffusion given for body {body}")
    return worst


def rail_bias(record, node, supply):
    """Volts by which node goes below 0 or above the supply, the larger of the two."""
    return float(max(np.max(-record[node]), np.max(record[node] - record[supply])))


def worst_junction(record, wells, rail_nodes, supply):
    """(description, volts) of the largest forward bias over the wells and the rail-bodied nodes.

    wells maps a body node to (kind, diffusion nodes); rail_nodes are nodes whose diffusions sit
    in the substrate at vss or in an n-well at vdd.
    """
    found = []
    for body, (kind, diffusions) in wells.items():
        diffusion, volts = forward_bias(record, body, diffusions, kind)
        found.append((f"{diffusion} in {body}", volts))
    for node in rail_nodes:
        found.append((f"{node} against the rails", rail_bias(record, node, supply)))
    if not found:
        raise MeasureError("no junction given")
    return max(found, key=lambda item: item[1])

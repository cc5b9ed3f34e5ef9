#!/usr/bin/env python3
"""Output CM error and offset with fda_stage1's length-of-diffusion stress, from its schematic's sa, sb and sd."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, cli, wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# Magic's extraction carries no sa, sb or sd, so fda_stage1 comes from its schematic here, where
# they are typed from the drawn rows. The other blocks come from signoff's netlist.
SCHEMATIC_CELLS = ["fda_stage1", "fda_core"]

# settled window at the end of an idle run from power-up
STOP = 20e-6
WINDOW = 2e-6

BENCH = f"""
Rsp sp vip 50
Rsn sn vin 50
Rvocm vocmsrc vocm 1k
Xcore inp inn outp outn vocm ibias cc_on vdd 0 fda_core
Xfeedback vip vin inp inn outp outn tap_on2 tap_on1 tap_on0 vdd 0 fda_feedback
Xpins tap_on2 tap_on1 tap_on0 cc_on 0 fda_pins gain=4
CLP outp 0 2p
CLN outn 0 2p

* supply, reference, vocm and source common mode ramp together over 1 us
Vdd vdd 0 pwl(0 0 1u {{vdd}})
Iref vdd ibias pwl(0 0 1u 20u)
Vocm vocmsrc 0 pwl(0 0 1u 0.9)
Vsp sp 0 pwl(0 0 1u 0.9)
Vsn sn 0 pwl(0 0 1u 0.9)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n {STOP:g} 0 20n
let vout = v(outp)-v(outn)
let vcm = (v(outp)+v(outn))/2
let vref = v(vocm)
wrdata stress.dat vout vcm vref
.endc
.end
"""


def simulate(folder):
    deck = folder / "stress.sp"
    lines = ["fda with diffusion stress in fda_stage1", f".include {cli.environment('SIGNOFF_HEADER')}",
             f".include {cli.environment('SIGNOFF_NETLIST')}"]
    lines += [f".include {ROOT / 'circuits' / cell}.spice" for cell in SCHEMATIC_CELLS]
    lines.append(f".include {ROOT / 'benches' / 'pins.spice'}")
    lines.append(BENCH)
    deck.write_text("\n".join(lines))
    data = folder / "stress.dat"
    data.unlink(missing_ok=True)
    cli.run_deck(deck)
    return wrdata.read(data, ["vout", "vcm", "vref"], complex_data=False)


def settled(record):
    """Mean output CM error and differential offset over the last window, in mV."""
    time = record.scale
    if time[-1] < STOP * (1 - 1e-6):
        raise MeasureError(f"the run ends at {time[-1]:g} s, before {STOP:g} s")
    last = time >= STOP - WINDOW
    cm_error = np.mean(record["vcm"][last] - record["vref"][last]) * 1e3
    offset = np.mean(record["vout"][last]) * 1e3
    return cm_error, offset


def main(argv=None):
    folder = cli.run_folder()
    cm_error, offset = settled(simulate(folder))
    cli.report({"cm_error_mv": cm_error, "offset_mv": offset})


if __name__ == "__main__":
    sys.exit(cli.run(main))

#!/usr/bin/env python3
"""The ring at a fixed iring of two values, -40, 27 and 125 C, on the codes in use at one corner: the ring's own
drift at 20 uA and the linear iring temperature coefficient that cancels it best."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from khatune import ringmeasure, spice  # noqa: E402

TEMPERATURES = (-40.0, 27.0, 125.0)
CURRENTS_UA = (16.0, 24.0)
NOMINAL_UA = 20.0

# (mim band, mid code) near the fast and slow ends of 0.9 to 1.2 GHz on each band in use at vmid
CODES = {
    "tt": [(1, 11), (1, 63), (2, 0), (2, 20)],
    "ss": [(0, 20), (0, 63), (1, 0), (1, 15)],
    "ff": [(1, 55), (2, 10), (2, 63), (3, 0), (3, 40)],
}

DECK = """ring at a fixed iring, codes and currents from a table
.option method=trap klu
.include $ROOT/circuits/ring.spice
vdd vdd 0 {{vdd}}
vss vss 0 0
iring iring vss dc 20u
xdiv osc vss vss vdd vdd divin sky130_fd_sc_hd__inv_2
xout osc vss vss vdd vdd outin sky130_fd_sc_hd__inv_1
cwire osc vss 10f
.include $ROOT/benches/include/code_drivers.spice
vvctrl vctrl vss pwl(0 0.9)
xring vdd vss vctrl iring mim1 mim0 mid5 mid4 mid3 mid2 mid1 mid0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dith2 dith1 dith0 osc ring
.control
op
let vdc = v(vdd)
setplot const
let vsup = op1.vdc
let vhalf = vsup/2
compose cm values {bands}
compose cd values {mids}
compose ci values {currents}
let b = 0
while b < {count}
  setplot const
  let w = 0*vector(2)
  let w[1] = vsup
  alter @vfine6[pwl] = w
  alter @vfine5[pwl] = w
  alter @vfine4[pwl] = w
  alter @vfine3[pwl] = w
  alter @vfine2[pwl] = w
  alter @vfine1[pwl] = w
  alter @vfine0[pwl] = w
  alter @vdith0[pwl] = w
  let w[1] = vhalf
  alter @vvctrl[pwl] = w
  let current = ci[b]
  alter iring dc = $&current
  let m = cm[b]
  let d = cd[b]
  let w[1] = vsup*(floor(m/2) - 2*floor(m/4))
  alter @vmim1[pwl] = w
  let w[1] = vsup*(floor(m/1) - 2*floor(m/2))
  alter @vmim0[pwl] = w
  let w[1] = vsup*(floor(d/32) - 2*floor(d/64))
  alter @vmid5[pwl] = w
  let w[1] = vsup*(floor(d/16) - 2*floor(d/32))
  alter @vmid4[pwl] = w
  let w[1] = vsup*(floor(d/8) - 2*floor(d/16))
  alter @vmid3[pwl] = w
  let w[1] = vsup*(floor(d/4) - 2*floor(d/8))
  alter @vmid2[pwl] = w
  let w[1] = vsup*(floor(d/2) - 2*floor(d/4))
  alter @vmid1[pwl] = w
  let w[1] = vsup*(floor(d/1) - 2*floor(d/2))
  alter @vmid0[pwl] = w
  save v(osc)
  tran 10p 50n 0 10p
  meas tran t0 when v(osc)=$&vhalf rise=1 td=15n
  meas tran t1 when v(osc)=$&vhalf rise=21 td=15n
  let ghz = 20/(t1 - t0)/1e9
  echo point $&m $&d $&current $&ghz
  destroy $curplot
  let b = b + 1
end
.endc
.end
"""


def deck_text(codes):
    points = [(band, mid, current) for band, mid in codes for current in CURRENTS_UA]
    return DECK.format(bands=" ".join(str(point[0]) for point in points),
                       mids=" ".join(str(point[1]) for point in points),
                       currents=" ".join(f"{point[2]:g}e-6" for point in points), count=len(points))


def frequency(points, current):
    """Frequency at a current from the two measured currents, as a power law, and its exponent."""
    (low, f_low), (high, f_high) = sorted(points.items())
    exponent = math.log(f_high / f_low) / math.log(high / low)
    return f_low * (current / low) ** exponent, exponent


def drift(points, tc_ppm):
    """Drift in % of the ring at an iring of 20 uA at 27 C with a linear temperature coefficient."""
    currents = [NOMINAL_UA * (1 + tc_ppm * 1e-6 * (temperature - 27)) for temperature in TEMPERATURES]
    values = [frequency(points[temperature], current)[0] for temperature, current in zip(TEMPERATURES, currents)]
    return ringmeasure.drift_pct(list(TEMPERATURES), values)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt", choices=sorted(CODES))
    parser.add_argument("--out", help="run folder (default build/run/ring_current_sweep-CORNER)")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.out or ROOT / "build" / "run" / f"ring_current_sweep-{arguments.corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    codes = CODES[arguments.corner]
    deck = folder / "ring_current_sweep.sp"
    deck.write_text(deck_text(codes))

    measured = {}
    for temperature in TEMPERATURES:
        name = f"t{temperature:+.0f}".replace("+", "p").replace("-", "m")
        try:
            log = spice.run(deck, folder / name, arguments.corner, temperature)
        except spice.SimulationError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        for band, mid, current, ghz in re.findall(r"(?m)^point (\d+) (\d+) (\S+) (\S+)$", log):
            measured.setdefault((int(band), int(mid)), {}).setdefault(temperature, {})[float(current) * 1e6] = float(ghz)
    for code in codes:
        if any(len(measured.get(code, {}).get(temperature, {})) != len(CURRENTS_UA) for temperature in TEMPERATURES):
            print(f"error: band {code[0]} mid {code[1]} lacks a point", file=sys.stderr)
            return 1

    # a coefficient is scanned in 50 ppm/K steps; the worst code sets the common one
    scan = np.arange(-5000, 1001, 50)
    worst = np.zeros(len(scan))
    for band, mid in codes:
        points = measured[(band, mid)]
        label = f"band{band}_mid{mid}"
        for temperature in TEMPERATURES:
            exponent = frequency(points[temperature], NOMINAL_UA)[1]
            print(f"{label}_exponent_{temperature:+.0f}c".replace("+", "p").replace("-", "m") + f" = {exponent:.4f}")
        spreads = np.array([drift(points, tc) for tc in scan])
        worst = np.maximum(worst, spreads)
        print(f"{label}_drift_20ua_pct = {drift(points, 0):.3f}")
        print(f"{label}_best_tc_ppm = {scan[np.argmin(spreads)]:.0f}")
    print(f"best_tc_ppm = {scan[np.argmin(worst)]:.0f}")
    print(f"best_tc_drift_pct = {worst.min():.3f}")
    for tc in (-3000, -2000, -1000, 0):
        print(f"worst_drift_at_m{-tc}_ppm_pct = {worst[list(scan).index(tc)]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Writes the Touchstone cases of the scikit-rf comparison: python3 tests/cases/stability_cases.py [RUN]

RUN is a sparam run folder of the driver (sweep_high.txt); without it only the 2-ports are written.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from athwartcap import post, touchstone  # noqa: E402

HERE = Path(__file__).resolve().parent
FREQUENCY = np.array([0.5e9, 1.0e9, 2.45e9, 5.0e9])
NOTE = "Written by tests/cases/stability_cases.py"


def polar(magnitude, degrees):
    return magnitude * np.exp(1j * np.radians(degrees))


def unilateral():
    # S12 = 0, so K is infinite and mu = 1 / |S22|
    s = np.zeros((len(FREQUENCY), 2, 2), complex)
    s[:, 0, 0] = polar(0.6, -60 - 20 * np.arange(4))
    s[:, 1, 0] = polar(4.0, 120 - 30 * np.arange(4))
    s[:, 1, 1] = polar(0.5, -30 - 15 * np.arange(4))
    return s


def attenuator(z0=50.0):
    # T of 30, 56 and 68 ohm series, shunt and series, with 1 pF across the output
    s = np.zeros((len(FREQUENCY), 2, 2), complex)
    for index, frequency in enumerate(FREQUENCY):
        impedance = np.array([[30.0 + 56.0, 56.0], [56.0, 68.0 + 56.0]], complex)
        admittance = np.linalg.inv(impedance)
        admittance[1, 1] += 2j * np.pi * frequency * 1e-12
        identity = np.eye(2)
        s[index] = (identity - z0 * admittance) @ np.linalg.inv(identity + z0 * admittance)
    return s


def potentially_unstable():
    # A device with K < 1 and mu < 1 at the lower frequencies
    s = np.zeros((len(FREQUENCY), 2, 2), complex)
    s[:, 0, 0] = polar([0.95, 0.9, 0.82, 0.7], [-40, -60, -95, -140])
    s[:, 0, 1] = polar([0.03, 0.05, 0.08, 0.11], [70, 60, 45, 25])
    s[:, 1, 0] = polar([6.0, 4.8, 3.1, 1.8], [140, 120, 95, 65])
    s[:, 1, 1] = polar([0.85, 0.8, 0.72, 0.65], [-20, -32, -50, -75])
    return s


def main(argv):
    for name, s in (("unilateral", unilateral()), ("attenuator", attenuator()),
                    ("unstable", potentially_unstable())):
        touchstone.write(HERE / f"stability_{name}.s2p", FREQUENCY, s, comment=NOTE)
    if argv:
        run = Path(argv[0])
        frequency, s = post.read_wrdata(run / "sweep_high.txt")
        touchstone.write(HERE / "stability_driver_tt_high.s4p", frequency, s,
                         comment=f"{NOTE} from {run / 'sweep_high.txt'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

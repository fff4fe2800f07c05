from pathlib import Path

import numpy as np
import skrf

from athwartcap import stability, touchstone

TOLERANCE = 1e-9
CIRCLE_POINTS = 181


class CheckError(ValueError):
    pass


def relative_error(ours, theirs):
    """Largest |ours - theirs| / |theirs| over the points; equal values, infinities too, agree."""
    ours = np.asarray(ours)
    theirs = np.asarray(theirs)
    if ours.shape != theirs.shape:
        raise CheckError(f"shapes differ: {ours.shape} against {theirs.shape}")
    differ = ours != theirs
    if not differ.any():
        return 0.0
    ours, theirs = ours[differ], theirs[differ]
    if not (np.isfinite(ours).all() and np.isfinite(theirs).all()):
        return np.inf
    if (theirs == 0).any():
        raise CheckError("a reference value is exactly zero, so no relative error is defined")
    return float(np.max(np.abs(ours - theirs) / np.abs(theirs)))


def matrix_error(ours, theirs):
    """Largest entry error of each matrix against the largest entry of scikit-rf's matrix."""
    ours = np.asarray(ours)
    theirs = np.asarray(theirs)
    if ours.shape != theirs.shape:
        raise CheckError(f"shapes differ: {ours.shape} against {theirs.shape}")
    difference = np.abs(ours - theirs).max(axis=(-2, -1))
    scale = np.abs(theirs).max(axis=(-2, -1))
    if (difference[scale == 0] > 0).any():
        return np.inf
    return float(np.max(difference[scale > 0] / scale[scale > 0], initial=0.0))


def circle(loci):
    """Centre and radius of scikit-rf's stability circle from its points (npoints, f)."""
    loci = np.asarray(loci)
    first, second, third = loci[0], loci[CIRCLE_POINTS // 3], loci[2 * CIRCLE_POINTS // 3]
    # circumcentre of three points of the complex plane
    a = second - first
    b = third - first
    denominator = 2 * (a.real * b.imag - a.imag * b.real)
    degenerate = np.abs(denominator) <= 1e-300
    safe = np.where(degenerate, 1.0, denominator)
    centre = first - 1j * (np.abs(a) ** 2 * b - np.abs(b) ** 2 * a) / safe
    centre = np.where(degenerate, first, centre)
    radius = np.where(degenerate, 0.0, np.abs(first - centre))
    return centre, radius


def distance_to_circle(s, loci, far):
    """Distance from the Smith chart centre to the unstable region bounded by the circle.

    The unstable region lies inside the circle where |S_far|^2 > |Delta|^2
    and outside it otherwise; far is the port whose termination the circle holds.
    """
    centre, radius = circle(loci)
    determinant = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    inside = np.abs(s[:, far, far]) ** 2 > np.abs(determinant) ** 2
    return np.where(inside, np.abs(centre) - radius, radius - np.abs(centre))


def two_port_errors(network):
    s = network.s
    return {
        "K": relative_error(stability.rollett_k(s), network.stability),
        "mu": relative_error(stability.mu(s), distance_to_circle(
            s, network.stability_circle(target_port=1, npoints=CIRCLE_POINTS), 1)),
        "mu'": relative_error(stability.mu_prime(s), distance_to_circle(
            s, network.stability_circle(target_port=0, npoints=CIRCLE_POINTS), 0)),
    }


def compare(path):
    """Relative errors of athwartcap.stability against scikit-rf for one Touchstone case."""
    path = Path(path)
    frequency, s, z0 = touchstone.read(path)
    network = skrf.Network(str(path))
    errors = {"reader": matrix_error(s, network.s)}
    ports = s.shape[-1]
    if ports == 2:
        errors.update(two_port_errors(network))
    elif ports == 4:
        mixed = network.copy()
        mixed.se2gmm(p=2)
        if not np.allclose(mixed.z0, [2 * z0, 2 * z0, z0 / 2, z0 / 2]):
            raise CheckError(f"se2gmm gave references {mixed.z0[0]}, expected 2 z0 and z0 / 2")
        sdd, scc, sdc, scd = stability.mixed_mode(s)
        errors["Sdd"] = matrix_error(sdd, mixed.s[:, :2, :2])
        errors["Scc"] = matrix_error(scc, mixed.s[:, 2:, 2:])
        errors["Sdc"] = matrix_error(sdc, mixed.s[:, :2, 2:])
        errors["Scd"] = matrix_error(scd, mixed.s[:, 2:, :2])
        for mode, block in (("dd", slice(0, 2)), ("cc", slice(2, 4))):
            sub = skrf.Network(frequency=mixed.f, s=mixed.s[:, block, block], z0=mixed.z0[:, block], f_unit="Hz")
            for name, value in two_port_errors(sub).items():
                errors[f"{name} {mode}"] = value
    else:
        raise CheckError(f"{path}: only 2-port and 4-port cases are compared, not {ports}-port")
    return errors


def report(paths, out=print):
    """Print each case's errors; returns the count of figures at or above the tolerance."""
    failures = 0
    for path in paths:
        errors = compare(path)
        worst = max(errors.values())
        failures += sum(value >= TOLERANCE for value in errors.values())
        out(f"{Path(path).name}: worst {worst:.2e}")
        for name, value in errors.items():
            out(f"  {name:10s} {value:.2e}" + ("" if value < TOLERANCE else "  ABOVE 1e-9"))
    return failures

import numpy as np

# Ports 1 INP, 2 INN, 3 OUTP, 4 OUTN. Rows are d1, d2, c1, c2, so the
# differential reference is 2 Z0 and the common-mode reference Z0 / 2.
MIXED = np.array([[1, -1, 0, 0],
                  [0, 0, 1, -1],
                  [1, 1, 0, 0],
                  [0, 0, 1, 1]]) / np.sqrt(2)


class StabilityError(ValueError):
    pass


def _first(mask):
    return tuple(int(i) for i in np.argwhere(np.atleast_1d(mask))[0])


def _checked(s, ports):
    s = np.asarray(s)
    if not np.issubdtype(s.dtype, np.number):
        raise StabilityError(f"S-parameters are not numbers (dtype {s.dtype})")
    s = s.astype(complex)
    if s.shape[-2:] != (ports, ports):
        raise StabilityError(f"expected {ports}-port S-parameters of shape (..., {ports}, {ports}), got {s.shape}")
    bad = ~np.isfinite(s).all(axis=(-2, -1))
    if bad.any():
        raise StabilityError(f"S-parameters hold a non-finite value (first at index {_first(bad)})")
    return s


def mixed_mode(s):
    """Return Sdd, Scc, Sdc, Scd, each (..., 2, 2), from single-ended 4-port S."""
    s = _checked(s, 4)
    mixed = MIXED @ s @ MIXED.T
    sdd = mixed[..., :2, :2]
    sdc = mixed[..., :2, 2:]
    scd = mixed[..., 2:, :2]
    scc = mixed[..., 2:, 2:]
    return sdd, scc, sdc, scd


def _parts(s):
    s = _checked(s, 2)
    return s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]


def _loss(reflection):
    magnitude = np.abs(reflection)
    return (1.0 - magnitude) * (1.0 + magnitude)


def _edwards_sinsky(near, far, loop, name, port):
    # S22 - Delta conj(S11) is written as S22 (1 - |S11|^2) + S12 S21 conj(S11).
    # Both terms of the textbook form tend to S22 as |S11| -> 1, so the
    # difference cancels at the bottom of the band; this form keeps full precision.
    loss = _loss(near)
    denominator = np.abs(far * loss + loop * np.conj(near)) + np.abs(loop)
    undefined = (denominator == 0) & (loss == 0)
    if undefined.any():
        raise StabilityError(f"{name} is undefined where {port} = 1 and S12 S21 = 0 "
                             f"(first at index {_first(undefined)})")
    with np.errstate(divide="ignore"):
        return loss / denominator


def mu(s):
    """Load-side stability factor mu (Edwards-Sinsky) of 2-port S, (..., 2, 2)."""
    s11, s12, s21, s22 = _parts(s)
    return _edwards_sinsky(s11, s22, s12 * s21, "mu", "|S11|")


def mu_prime(s):
    """Source-side stability factor mu' of 2-port S."""
    s11, s12, s21, s22 = _parts(s)
    return _edwards_sinsky(s22, s11, s12 * s21, "mu'", "|S22|")


def delta(s):
    s11, s12, s21, s22 = _parts(s)
    return s11 * s22 - s12 * s21


def rollett_k(s):
    """Rollett K. It is infinite where S12 S21 = 0, unless |S11| or |S22| is also one."""
    s11, s12, s21, s22 = _parts(s)
    loop = s12 * s21
    numerator = 1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(s11 * s22 - loop) ** 2

    # Unilateral points take the factored numerator, so K is 0/0 exactly where mu or mu' is undefined
    unilateral = loop == 0
    numerator = np.where(unilateral, _loss(s11) * _loss(s22), numerator)
    undefined = unilateral & (numerator == 0)
    if undefined.any():
        where = _first(undefined)
        port = "|S11|" if np.atleast_1d(_loss(s11))[where] == 0 else "|S22|"
        raise StabilityError(f"K is undefined (0/0) where {port} = 1 and S12 S21 = 0 (first at index {where})")
    with np.errstate(divide="ignore"):
        return numerator / (2 * np.abs(loop))


def b1(s):
    s11, s12, s21, s22 = _parts(s)
    return 1 + np.abs(s11) ** 2 - np.abs(s22) ** 2 - np.abs(s11 * s22 - s12 * s21) ** 2


def swap_ports(s):
    """The same 2-port seen from the other side."""
    s = _checked(s, 2)
    return s[..., ::-1, ::-1]

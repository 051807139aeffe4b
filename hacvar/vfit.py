"""Vector fitting of a two-port's Y matrix, or of any set of transfers: shared stable pole pairs, then each entry's d, e and residues."""

import numpy as np


class FitError(ValueError):
    """The data can't be fitted: garbled, too few points, or the fit misses them."""


def s_to_y(S, z0=50.0):
    """The full Y matrix from the full S matrix, at each frequency: Y = (I + S)^-1 (I - S) / z0."""
    S = np.asarray(S, complex)
    if S.ndim != 3 or S.shape[1:] != (2, 2):
        raise FitError(f"S must be (points, 2, 2), not {S.shape}")
    if not np.all(np.isfinite(S)):
        raise FitError("S holds a value that is not finite")
    eye = np.eye(2)
    return np.array([np.linalg.solve(eye + s, eye - s) / z0 for s in S])


def y_to_s(Y, z0=50.0):
    """S from Y: S = (I / z0 + Y)^-1 (I / z0 - Y)."""
    eye = np.eye(2) / z0
    return np.array([np.linalg.solve(eye + y, eye - y) for y in np.asarray(Y, complex)])


def basis(s, poles):
    """Columns phi_k = 1/(s-p) + 1/(s-p*) and psi_k = j/(s-p) - j/(s-p*) for each pole pair p (imaginary part > 0)."""
    cols = []
    for p in poles:
        cols += [1 / (s - p) + 1 / (s - np.conj(p)), 1j / (s - p) - 1j / (s - np.conj(p))]
    return np.array(cols).T


def state_matrices(poles):
    """tau dx/dt = A x + B w for one driving voltage w: a 2x2 block [[re, im], [-im, re]] and B = [2, 0] per pair."""
    n = 2 * len(poles)
    A, B = np.zeros((n, n)), np.zeros(n)
    for k, p in enumerate(poles):
        A[2 * k:2 * k + 2, 2 * k:2 * k + 2] = [[p.real, p.imag], [-p.imag, p.real]]
        B[2 * k] = 2.0
    return A, B


def _lstsq(A, b):
    """Real least squares of a complex system, with its columns scaled to one."""
    Ar, br = np.vstack([A.real, A.imag]), np.concatenate([b.real, b.imag])
    scale = np.linalg.norm(Ar, axis=0)
    scale[scale == 0] = 1.0
    x, *_ = np.linalg.lstsq(Ar / scale, br, rcond=None)
    return x / scale


def _relocate(s, F, poles, slopes):
    """One pole relocation: the zeros of sigma(s) = 1 + sum c_k basis_k(s), with sigma F fitted by every entry."""
    points, entries = F.shape
    phi = basis(s, poles)
    n = phi.shape[1]
    k = n + 2
    A = np.zeros((points * entries, entries * k + n), complex)
    b = np.zeros(points * entries, complex)
    for j in range(entries):
        rows = slice(j * points, (j + 1) * points)
        A[rows, j * k:(j + 1) * k] = np.column_stack([phi, np.ones(points), s if slopes[j] else np.zeros(points)])
        A[rows, entries * k:] = -F[:, j:j + 1] * phi
        b[rows] = F[:, j]
    c = _lstsq(A, b)[entries * k:]
    Am, Bm = state_matrices(poles)
    zeros = np.linalg.eigvals(Am - np.outer(Bm, c))
    # keep one of each pair; a zero in the right half-plane is mirrored (stable poles only)
    new = [complex(-abs(z.real), z.imag) for z in zeros if z.imag > 1e-9]
    # Real zeros come in twos. The model holds complex pairs only, so each two become one pair with their
    # mean as its real part and half their spread as its imaginary part; the next relocation and the final
    # residues make up the difference, and the caller's tolerance judges the result.
    real = sorted(-abs(z.real) for z in zeros if abs(z.imag) <= 1e-9)
    new += [complex((a + b) / 2, max(abs(a - b) / 2, 1e-3)) for a, b in zip(real[::2], real[1::2])]
    if len(new) != len(poles):
        raise FitError(f"pole relocation gave {len(new)} pairs, not {len(poles)}")
    return sorted(new, key=lambda p: p.imag)


def fit_entries(f, F, f0=24e9, pairs=2, iterations=12, slopes=None):
    """Poles shared by the columns of F (points, entries) and each column's [a1, b1, a2, b2, ..., d, e].

    slopes says for each column whether it may have the term e s; e is 0 where it may not (a proper transfer).
    """
    f = np.asarray(f, float)
    F = np.asarray(F, complex)
    if f.ndim != 1 or F.ndim != 2 or F.shape[0] != len(f):
        raise FitError(f"the data must be (points, entries) at {len(f)} frequencies, not {F.shape}")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(F))):
        raise FitError("a frequency or an entry is not finite")
    if np.any(np.diff(f) <= 0):
        raise FitError("frequencies do not rise strictly")
    entries = F.shape[1]
    slopes = [True] * entries if slopes is None else list(slopes)
    if len(slopes) != entries:
        raise FitError(f"{len(slopes)} slope flags for {entries} entries")
    unknowns = entries * (2 * pairs + 2) + 2 * pairs
    if 2 * entries * len(f) < 2 * unknowns:
        raise FitError(f"{len(f)} frequencies are too few for {pairs} pole pairs")
    s = 1j * f / f0
    lo, hi = f[0] / f0, f[-1] / f0
    poles = [complex(-w / 100, w) for w in np.linspace(lo, hi, pairs)]
    for _ in range(iterations):
        poles = _relocate(s, F, poles, slopes)
    X = np.column_stack([basis(s, poles), np.ones(len(f)), s])
    coef = np.array([_lstsq(X, F[:, j]) if slopes[j] else np.append(_lstsq(X[:, :-1], F[:, j]), 0.0)
                     for j in range(entries)])
    return poles, coef


def fit(f, Y, f0=24e9, pairs=2, iterations=12):
    """Poles (normalised to w0 = 2 pi f0) and each entry's [a1, b1, a2, b2, ..., d, e], entries 11, 12, 21, 22.

    Y is (points, 2, 2) at frequencies f. Raises FitError on garbled data.
    """
    Y = np.asarray(Y, complex)
    if Y.ndim != 3 or Y.shape[1:] != (2, 2) or Y.shape[0] != len(np.atleast_1d(f)):
        raise FitError(f"Y must be (points, 2, 2) at {len(np.atleast_1d(f))} frequencies, not {Y.shape}")
    return fit_entries(f, Y.reshape(len(Y), 4), f0, pairs, iterations)


def evaluate_entries(f, poles, coef, f0=24e9):
    """The fitted columns (points, entries) at frequencies f."""
    s = 1j * np.asarray(f, float) / f0
    X = np.column_stack([basis(s, poles), np.ones(len(s)), s])
    return X @ np.asarray(coef).T


def evaluate(f, poles, coef, f0=24e9):
    """Y (points, 2, 2) of a fitted model at frequencies f."""
    return evaluate_entries(f, poles, coef, f0).reshape(len(np.atleast_1d(f)), 2, 2)


def terminated_poles(poles, coef, g0=0.02):
    """Natural frequencies (normalised) of the small-signal model with both ports on g0: a descriptor system's eigenvalues."""
    import scipy.linalg

    A1, B1 = state_matrices(poles)
    n = len(B1)
    coef = np.asarray(coef)
    C, D, E = coef[:, :n], coef[:, n].reshape(2, 2), coef[:, n + 1].reshape(2, 2)
    # unknowns z = [x of v1, x of v2, v1, v2]; rows: states, then each port's current into g0
    size = 2 * n + 2
    M, N = np.zeros((size, size)), np.zeros((size, size))
    for j in range(2):
        block = slice(j * n, (j + 1) * n)
        M[block, block] = np.eye(n)
        N[block, block] = A1
        N[block, 2 * n + j] = B1
    for i in range(2):
        row = 2 * n + i
        for j in range(2):
            N[row, j * n:(j + 1) * n] = -C[2 * i + j]
            N[row, 2 * n + j] = -D[i, j] - (g0 if i == j else 0.0)
            M[row, 2 * n + j] = E[i, j]
    w = scipy.linalg.eigvals(N, M)
    return w[np.isfinite(w)]

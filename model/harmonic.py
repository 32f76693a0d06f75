# Harmonic balance of C dx/dt + G x = b vs + cubic currents

import numpy as np
from scipy import optimize


def balance(cmat, gmat, bvec, cubic_terms, f0, amplitude, orders=(1, 3, 5, 7), samples=64):
    """Solve for the harmonics of x under vs = amplitude cos(2 pi f0 t).

    cubic_terms lists (row, (j, k, l), coefficient): a current coefficient * x[j] x[k] x[l]
    flows into node row. Returns {order: complex amplitude vector}, with x(t) = sum Re(X_k e^{jk w t}).
    """
    size = len(bvec)
    orders = tuple(orders)
    omega = 2 * np.pi * f0
    phase = 2 * np.pi * np.arange(samples) / samples
    if 2 * max(orders) * 3 >= samples:
        raise ValueError("too few time samples for the harmonics asked for")

    systems = {order: gmat + 1j * order * omega * cmat for order in orders}
    drive = {order: (bvec * amplitude if order == 1 else np.zeros(size)) for order in orders}

    # linear solution as the first guess
    guess = {order: np.linalg.solve(systems[order], drive[order]) for order in orders}

    def unpack(vector):
        parts = vector.reshape(len(orders), 2, size)
        return {order: parts[index, 0] + 1j * parts[index, 1] for index, order in enumerate(orders)}

    def pack(harmonics):
        return np.concatenate([np.concatenate([harmonics[o].real, harmonics[o].imag]) for o in orders])

    def nonlinear(harmonics):
        waves = np.zeros((size, samples))
        for order in orders:
            waves += np.real(np.outer(harmonics[order], np.exp(1j * order * phase)))
        current = np.zeros((size, samples))
        for row, (first, second, third), coefficient in cubic_terms:
            current[row] += coefficient * waves[first] * waves[second] * waves[third]
        spectrum = np.fft.fft(current, axis=1) * 2 / samples
        return {order: spectrum[:, order] for order in orders}

    def residual(vector):
        harmonics = unpack(vector)
        currents = nonlinear(harmonics)
        return pack({o: systems[o] @ harmonics[o] - drive[o] - currents[o] for o in orders})

    solution = optimize.root(residual, pack(guess), method="hybr", tol=1e-12)
    if not solution.success:
        raise RuntimeError(f"harmonic balance did not converge: {solution.message}")
    return unpack(solution.x)


def thd_db(harmonics, node):
    fundamental = abs(harmonics[1][node])
    rest = sum(abs(vector[node]) ** 2 for order, vector in harmonics.items() if order != 1)
    if fundamental == 0:
        raise ValueError("no fundamental at the output node")
    return 20 * np.log10(np.sqrt(rest) / fundamental)


def cubic_hd3(a1, a3, amplitude):
    """HD3 of y = a1 x + a3 x^3 under x = amplitude cos(w t), as a ratio."""
    third = a3 * amplitude**3 / 4
    first = a1 * amplitude + 3 * a3 * amplitude**3 / 4
    return abs(third / first)

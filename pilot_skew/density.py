"""Joint densities of delay and log leakage"""

import math

import numpy as np
from scipy.special import ndtr

# Sixty-four nodes keep the CDF within 1e-13 of an adaptive quadrature out to |rho| = 0.9999
NODES = 64
CLAMP = (0.2, 5.0)
SPAN = 8.0
PANEL_NODES = 8

_NODES, _WEIGHTS = np.polynomial.legendre.leggauss(NODES)
_PANEL_NODES, _PANEL_WEIGHTS = np.polynomial.legendre.leggauss(PANEL_NODES)


class FitError(Exception):
    pass


def bivariate_cdf(h, k, rho):
    """P(X <= h, Y <= k) for standard normals X and Y with correlation rho."""
    rho = float(rho)
    if not -1.0 < rho < 1.0:
        raise FitError(f"correlation {rho} is not inside (-1, 1)")
    h, k = np.broadcast_arrays(np.asarray(h, dtype=float), np.asarray(k, dtype=float))
    result = np.full(h.shape, np.nan)

    # map the nodes onto 0 .. arcsin(rho)
    top = math.asin(rho)
    angles = 0.5 * top * (_NODES + 1.0)
    weights = 0.5 * top * _WEIGHTS
    sines, cosines = np.sin(angles), np.cos(angles) ** 2

    # integrate where both limits are finite
    finite = np.isfinite(h) & np.isfinite(k)
    hf, kf = h[finite][:, None], k[finite][:, None]
    terms = np.exp(-(hf * hf + kf * kf - 2.0 * hf * kf * sines) / (2.0 * cosines))
    result[finite] = ndtr(hf[:, 0]) * ndtr(kf[:, 0]) + terms @ weights / (2.0 * np.pi)

    # fill the infinite limits
    result[(h == np.inf) & ~np.isnan(k)] = ndtr(k[(h == np.inf) & ~np.isnan(k)])
    result[(k == np.inf) & ~np.isnan(h)] = ndtr(h[(k == np.inf) & ~np.isnan(h)])
    result[(h == -np.inf) | (k == -np.inf)] = 0.0
    return result if result.ndim else float(result)


def _check_location(sigma_d, sigma_y, rho):
    if not (sigma_d > 0 and sigma_y > 0):
        raise FitError(f"sigmas must be positive, got {sigma_d} and {sigma_y}")
    if not -1.0 < rho < 1.0:
        raise FitError(f"correlation {rho} is not inside (-1, 1)")


class BivariateNormal:
    """Bivariate normal of normalised delay D and log leakage y = ln P."""

    name = "bivariate normal"
    PARAMETERS = ("mu_d", "sigma_d", "mu_y", "sigma_y", "rho")

    def __init__(self, mu_d, sigma_d, mu_y, sigma_y, rho):
        _check_location(sigma_d, sigma_y, rho)
        self.mu_d, self.sigma_d = float(mu_d), float(sigma_d)
        self.mu_y, self.sigma_y = float(mu_y), float(sigma_y)
        self.rho = float(rho)

    def parameters(self):
        return {name: getattr(self, name) for name in self.PARAMETERS}

    def pdf(self, d, y):
        u = (np.asarray(d, dtype=float) - self.mu_d) / self.sigma_d
        v = (np.asarray(y, dtype=float) - self.mu_y) / self.sigma_y
        spread = 1.0 - self.rho ** 2
        quadratic = (u * u - 2.0 * self.rho * u * v + v * v) / spread
        scale = 2.0 * np.pi * self.sigma_d * self.sigma_y * math.sqrt(spread)
        return np.exp(-0.5 * quadratic) / scale

    def yield_at(self, d0, y0):
        """P(D <= d0, y <= y0)."""
        h = (np.asarray(d0, dtype=float) - self.mu_d) / self.sigma_d
        k = (np.asarray(y0, dtype=float) - self.mu_y) / self.sigma_y
        return bivariate_cdf(h, k, self.rho)


# Skewed kernels

def _clamp(values):
    return np.clip(values, *CLAMP)


def _panels(breaks):
    """Gauss-Legendre nodes and weights over consecutive breaks."""
    breaks = np.unique(np.asarray(breaks, dtype=float))
    left, right = breaks[:-1, None], breaks[1:, None]
    half = 0.5 * (right - left)
    nodes = (left + half * (_PANEL_NODES[None, :] + 1.0)).ravel()
    weights = (half * _PANEL_WEIGHTS[None, :]).ravel()
    return nodes, weights


def _side_breaks(mode, smallest, largest, direction):
    """Breaks from the mode out to SPAN largest sigmas, doubling from the smallest."""
    end = SPAN * largest
    steps = [smallest * 2.0 ** k for k in range(64) if smallest * 2.0 ** k < end]
    return [mode + direction * step for step in steps] + [mode + direction * end]


def _factor_range(slope, offset, source_range):
    """Clamped range of slope x source + offset as the source runs over source_range."""
    if slope == 0:
        value = float(_clamp(offset))
        return value, value
    ends = [slope * end + offset for end in source_range]
    return float(_clamp(min(ends))), float(_clamp(max(ends)))


def _crossings(slope, offset):
    """Source values at which slope x source + offset reaches each limit."""
    if slope == 0:
        return []
    return [(limit - offset) / slope for limit in CLAMP]


class SkewedNormal:
    """Bivariate normal kernel with one sigma below the mode and another above it.

    The factor gamma of D is a_d x s(y) + b_d and the factor of y is a_y x t(D) + b_y,
    both clamped to CLAMP, where a subclass sets the sources s and t. D takes sigma_d / gamma
    below its mode and sigma_d x gamma above it, and y likewise.
    """

    name = None
    PARAMETERS = ("mu_d", "sigma_d", "mu_y", "sigma_y", "rho", "a_d", "b_d", "a_y", "b_y")
    SOURCE_D_RANGE = (-np.inf, np.inf)
    SOURCE_Y_RANGE = (-np.inf, np.inf)

    def __init__(self, mu_d, sigma_d, mu_y, sigma_y, rho, a_d, b_d, a_y, b_y):
        _check_location(sigma_d, sigma_y, rho)
        values = [float(value) for value in (mu_d, sigma_d, mu_y, sigma_y, rho, a_d, b_d, a_y, b_y)]
        if not all(map(math.isfinite, values)):
            raise FitError(f"{self.name} parameters must be finite, got {values}")
        (self.mu_d, self.sigma_d, self.mu_y, self.sigma_y, self.rho,
         self.a_d, self.b_d, self.a_y, self.b_y) = values
        self._normalisation = None

    def parameters(self):
        return {name: getattr(self, name) for name in self.PARAMETERS}

    # sources of the factors, set by each model
    def source_d(self, y):
        raise NotImplementedError

    def source_y(self, d):
        raise NotImplementedError

    def source_points(self, values):
        """Map source values at which a factor meets a limit back to the variable."""
        return values

    def _factor(self, slope, offset, source):
        if slope == 0:
            raw = np.full(np.shape(source), offset)
        else:
            raw = slope * source + offset
        free = (raw > CLAMP[0]) & (raw < CLAMP[1])
        return _clamp(raw), free

    def gamma_d(self, y):
        return self._factor(self.a_d, self.b_d, self.source_d(np.asarray(y, dtype=float)))[0]

    def gamma_y(self, d):
        return self._factor(self.a_y, self.b_y, self.source_y(np.asarray(d, dtype=float)))[0]

    def gamma_d_range(self):
        return _factor_range(self.a_d, self.b_d, self.SOURCE_D_RANGE)

    def gamma_y_range(self):
        return _factor_range(self.a_y, self.b_y, self.SOURCE_Y_RANGE)

    def clamp_points_d(self):
        """Values of D at which the factor of y reaches a limit."""
        return self.y_source_inverse(_crossings(self.a_y, self.b_y))

    def clamp_points_y(self):
        """Values of y at which the factor of D reaches a limit."""
        return self.d_source_inverse(_crossings(self.a_d, self.b_d))

    def d_source_inverse(self, values):
        return list(values)

    def y_source_inverse(self, values):
        return list(values)

    # kernel and its gradient
    def _standardise(self, d, y):
        d, y = np.asarray(d, dtype=float), np.asarray(y, dtype=float)
        source_d, source_y = self.source_d(y), self.source_y(d)
        gamma_d, free_d = self._factor(self.a_d, self.b_d, source_d)
        gamma_y, free_y = self._factor(self.a_y, self.b_y, source_y)
        offset_d, offset_y = d - self.mu_d, y - self.mu_y
        below_d, below_y = offset_d < 0, offset_y < 0
        u = np.where(below_d, offset_d * gamma_d, offset_d / gamma_d) / self.sigma_d
        v = np.where(below_y, offset_y * gamma_y, offset_y / gamma_y) / self.sigma_y
        return {"u": u, "v": v, "gamma_d": gamma_d, "gamma_y": gamma_y, "free_d": free_d,
                "free_y": free_y, "source_d": source_d, "source_y": source_y,
                "below_d": below_d, "below_y": below_y}

    def log_kernel(self, d, y):
        terms = self._standardise(d, y)
        u, v = terms["u"], terms["v"]
        spread = 1.0 - self.rho ** 2
        quadratic = (u * u - 2.0 * self.rho * u * v + v * v) / spread
        return -0.5 * quadratic - math.log(2.0 * np.pi * math.sqrt(spread))

    def kernel(self, d, y):
        return np.exp(self.log_kernel(d, y))

    def log_kernel_gradient(self, d, y):
        """Log kernel and its derivative by each parameter, in PARAMETERS order."""
        terms = self._standardise(d, y)
        u, v, rho = terms["u"], terms["v"], self.rho
        spread = 1.0 - rho ** 2
        quadratic = (u * u - 2.0 * rho * u * v + v * v) / spread
        value = -0.5 * quadratic - math.log(2.0 * np.pi * math.sqrt(spread))
        by_u = -(u - rho * v) / spread
        by_v = -(v - rho * u) / spread

        # a factor stretches the side below the mode and shrinks the one above it
        by_gamma_d = by_u * np.where(terms["below_d"], u, -u) / terms["gamma_d"]
        by_gamma_y = by_v * np.where(terms["below_y"], v, -v) / terms["gamma_y"]
        by_b_d = np.where(terms["free_d"], by_gamma_d, 0.0)
        by_b_y = np.where(terms["free_y"], by_gamma_y, 0.0)
        gradient = {
            "mu_d": -by_u * np.where(terms["below_d"], terms["gamma_d"], 1.0 / terms["gamma_d"]) / self.sigma_d,
            "sigma_d": -by_u * u / self.sigma_d,
            "mu_y": -by_v * np.where(terms["below_y"], terms["gamma_y"], 1.0 / terms["gamma_y"]) / self.sigma_y,
            "sigma_y": -by_v * v / self.sigma_y,
            "rho": (u * v - rho * quadratic + rho) / spread,
            "a_d": by_b_d * np.where(terms["free_d"], terms["source_d"], 0.0),
            "b_d": by_b_d,
            "a_y": by_b_y * np.where(terms["free_y"], terms["source_y"], 0.0),
            "b_y": by_b_y,
        }
        return value, gradient

    # quadrature grid
    def axes(self, d_budgets=(), y_budgets=()):
        """Nodes and weights of D and y, with panels split at the modes, clamp points and budgets."""
        axes = []
        for mode, sigma, (low, high), clamps, budgets in (
                (self.mu_d, self.sigma_d, self.gamma_d_range(), self.clamp_points_d(), d_budgets),
                (self.mu_y, self.sigma_y, self.gamma_y_range(), self.clamp_points_y(), y_budgets)):
            left = _side_breaks(mode, sigma / high, sigma / low, -1.0)
            right = _side_breaks(mode, sigma * low, sigma * high, 1.0)
            first, last = left[-1], right[-1]
            inner = [value for value in list(clamps) + list(np.ravel(budgets)) if first < value < last]
            axes.append(_panels([mode] + left + right + inner))
        return axes

    def normalisation(self):
        if self._normalisation is None:
            (d, wd), (y, wy) = self.axes()
            self._normalisation = float(wd @ self.kernel(d[:, None], y[None, :]) @ wy)
        return self._normalisation

    def log_normalisation_gradient(self):
        """ln Z and its derivative by each parameter.

        The kernel is continuous across every panel edge and negligible at the grid's ends,
        so moving an edge with the parameters leaves the integral unchanged and the
        derivative is the integral of the kernel's derivative. On the grid each factor
        follows one axis only, so every sum but rho's reduces to a product with a vector.
        """
        (d, wd), (y, wy) = self.axes()
        source_d, source_y = self.source_d(y), self.source_y(d)
        gamma_d, free_d = self._factor(self.a_d, self.b_d, source_d)
        gamma_y, free_y = self._factor(self.a_y, self.b_y, source_y)
        offset_d, offset_y = (d - self.mu_d) / self.sigma_d, (y - self.mu_y) / self.sigma_y
        below_d, below_y = offset_d < 0, offset_y < 0

        # standard coordinates and kernel mass of each node
        scale_d = np.where(below_d[:, None], gamma_d[None, :], 1.0 / gamma_d[None, :])
        scale_y = np.where(below_y[None, :], gamma_y[:, None], 1.0 / gamma_y[:, None])
        u, v = offset_d[:, None] * scale_d, offset_y[None, :] * scale_y
        rho, spread = self.rho, 1.0 - self.rho ** 2
        product = u * v
        quadratic = (u * u - 2.0 * rho * product + v * v) / spread
        mass = (wd[:, None] * wy[None, :] / (2.0 * np.pi * math.sqrt(spread))) * np.exp(-0.5 * quadratic)
        total = float(mass.sum())
        pull_u, pull_v = mass * (u - rho * v), mass * (v - rho * u)

        # sums over the other axis, picking each side's scale
        rows = np.where(below_d, pull_u @ gamma_d, pull_u @ (1.0 / gamma_d))
        columns = np.where(below_y, gamma_y @ pull_v, (1.0 / gamma_y) @ pull_v)
        sources_d = np.where(free_d, source_d, 0.0)
        sources_y = np.where(free_y, source_y, 0.0)

        def factor_sums(pull, offset, below, free, sources, gamma, transpose):
            # d ln K / d gamma is -pull x offset below the mode and +pull x offset / gamma^2 above
            weights = []
            for vector in (free * sources, free.astype(float)):
                if transpose:
                    plain, squared = vector @ pull, (vector / gamma ** 2) @ pull
                else:
                    plain, squared = pull @ vector, pull @ (vector / gamma ** 2)
                weights.append(float(np.sum(np.where(below, -offset * plain, offset * squared))))
            return weights

        a_d, b_d = factor_sums(pull_u, offset_d, below_d, free_d, sources_d, gamma_d, False)
        a_y, b_y = factor_sums(pull_v, offset_y, below_y, free_y, sources_y, gamma_y, True)
        sums = {"mu_d": float(rows.sum()) / self.sigma_d,
                "sigma_d": float(offset_d @ rows) / self.sigma_d,
                "mu_y": float(columns.sum()) / self.sigma_y,
                "sigma_y": float(offset_y @ columns) / self.sigma_y,
                "a_d": a_d, "b_d": b_d, "a_y": a_y, "b_y": b_y}
        gradient = {name: value / (spread * total) for name, value in sums.items()}
        gradient["rho"] = (float(np.sum(mass * product)) - rho * float(np.sum(mass * quadratic))
                           + rho * total) / (spread * total)
        return math.log(total), {name: gradient[name] for name in self.PARAMETERS}

    def information(self):
        """Fisher information of one sample, the expected outer product of its score."""
        (d, wd), (y, wy) = self.axes()
        value, gradient = self.log_kernel_gradient(d[:, None], y[None, :])
        _, total = self.log_normalisation_gradient()
        mass = wd[:, None] * np.exp(value) * wy[None, :]
        mass = (mass / mass.sum()).ravel()
        scores = np.stack([(gradient[name] - total[name]).ravel() for name in self.PARAMETERS])
        return (scores * mass[None, :]) @ scores.T

    def pdf(self, d, y):
        return self.kernel(d, y) / self.normalisation()

    def log_pdf(self, d, y):
        return self.log_kernel(d, y) - math.log(self.normalisation())

    def marginal_over_d(self, y):
        """Integral of the kernel over D at each y."""
        (d, wd), _ = self.axes()
        return wd @ self.kernel(d[:, None], np.atleast_1d(np.asarray(y, dtype=float))[None, :])

    def yield_grid(self, d0s, y0s):
        """P(D <= d0, y <= y0) by the grid, rows d0 and columns y0."""
        d0s = np.atleast_1d(np.asarray(d0s, dtype=float))
        y0s = np.atleast_1d(np.asarray(y0s, dtype=float))
        (d, wd), (y, wy) = self.axes(d0s, y0s)
        mass = wd[:, None] * self.kernel(d[:, None], y[None, :]) * wy[None, :]
        cumulative = np.zeros((len(d) + 1, len(y) + 1))
        cumulative[1:, 1:] = mass.cumsum(axis=0).cumsum(axis=1)

        # count the nodes below each budget, which lies on a panel edge
        rows = np.searchsorted(d, d0s, side="right")
        columns = np.searchsorted(y, y0s, side="right")
        return cumulative[rows[:, None], columns[None, :]] / cumulative[-1, -1]

    def yield_at(self, d0, y0):
        d0, y0 = np.broadcast_arrays(np.asarray(d0, dtype=float), np.asarray(y0, dtype=float))
        result = np.array([self.yield_grid(a, b)[0, 0] for a, b in zip(d0.ravel(), y0.ravel())])
        return result.reshape(d0.shape) if d0.ndim else float(result[0])

    def draw(self, count, seed):
        """count samples (D, y) by rejection from a split normal envelope."""
        rng = np.random.default_rng(seed)
        widen = math.sqrt(1.0 + abs(self.rho))
        sides = []
        for sigma, (low, high) in ((self.sigma_d, self.gamma_d_range()),
                                   (self.sigma_y, self.gamma_y_range())):
            sides.append((widen * sigma / low, widen * sigma * high))
        peak = 1.0 / (2.0 * np.pi * math.sqrt(1.0 - self.rho ** 2))
        kept_d, kept_y, total = [], [], 0
        while total < count:
            # draw each variable from its half normals, each side in proportion to its sigma
            batch = 4 * count
            offsets = []
            for left, right in sides:
                upper = rng.random(batch) < right / (left + right)
                offsets.append(np.abs(rng.standard_normal(batch)) * np.where(upper, right, -left))
            d, y = self.mu_d + offsets[0], self.mu_y + offsets[1]
            envelope = peak * np.exp(-0.5 * sum((offset / np.where(offset < 0, left, right)) ** 2
                                                for offset, (left, right) in zip(offsets, sides)))
            keep = rng.random(batch) * envelope < self.kernel(d, y)
            kept_d.append(d[keep])
            kept_y.append(y[keep])
            total += int(keep.sum())
        return np.concatenate(kept_d)[:count], np.concatenate(kept_y)[:count]


class SplitNormal(SkewedNormal):
    """Split normal with a constant factor for each variable."""

    name = "split normal"
    PARAMETERS = ("mu_d", "sigma_d", "gamma_d", "mu_y", "sigma_y", "gamma_y", "rho")

    def __init__(self, mu_d, sigma_d, gamma_d, mu_y, sigma_y, gamma_y, rho):
        for name, value in (("gamma_d", gamma_d), ("gamma_y", gamma_y)):
            if not CLAMP[0] <= value <= CLAMP[1]:
                raise FitError(f"{name} {value} is outside {CLAMP[0]} .. {CLAMP[1]}")
        super().__init__(mu_d, sigma_d, mu_y, sigma_y, rho, 0.0, gamma_d, 0.0, gamma_y)

    def parameters(self):
        return {"mu_d": self.mu_d, "sigma_d": self.sigma_d, "gamma_d": self.b_d,
                "mu_y": self.mu_y, "sigma_y": self.sigma_y, "gamma_y": self.b_y, "rho": self.rho}

    def source_d(self, y):
        return np.zeros(np.shape(y))

    def source_y(self, d):
        return np.zeros(np.shape(d))

    def log_kernel_gradient(self, d, y):
        value, gradient = super().log_kernel_gradient(d, y)
        gradient["gamma_d"] = gradient.pop("b_d")
        gradient["gamma_y"] = gradient.pop("b_y")
        return value, {name: gradient[name] for name in self.PARAMETERS}

    def sigmas(self):
        """(left, right) sigma of D and of y."""
        return ((self.sigma_d / self.b_d, self.sigma_d * self.b_d),
                (self.sigma_y / self.b_y, self.sigma_y * self.b_y))

    def quadrant_masses(self):
        """Kernel integral over each quadrant, keyed (D side, y side) with 0 below the mode."""
        like = 0.25 + math.asin(self.rho) / (2.0 * math.pi)
        unlike = 0.5 - like
        sigma_d, sigma_y = self.sigmas()
        return {(i, j): sigma_d[i] * sigma_y[j] * (like if i == j else unlike)
                for i in (0, 1) for j in (0, 1)}

    def normalisation(self):
        return sum(self.quadrant_masses().values())

    def log_normalisation_gradient(self):
        masses = self.quadrant_masses()
        total = sum(masses.values())

        # each quadrant's mass scales with its two sigmas, and its angle term with rho
        slope = 1.0 / (2.0 * math.pi * math.sqrt(1.0 - self.rho ** 2))
        sign = {(0, 0): 1.0, (1, 1): 1.0, (0, 1): -1.0, (1, 0): -1.0}
        sigma_d, sigma_y = self.sigmas()
        gradient = {"mu_d": 0.0, "mu_y": 0.0, "sigma_d": 1.0 / self.sigma_d,
                    "sigma_y": 1.0 / self.sigma_y,
                    "gamma_d": sum(mass * (1.0 if i else -1.0) for (i, _), mass in masses.items())
                    / (self.b_d * total),
                    "gamma_y": sum(mass * (1.0 if j else -1.0) for (_, j), mass in masses.items())
                    / (self.b_y * total),
                    "rho": sum(sigma_d[i] * sigma_y[j] * sign[(i, j)] * slope
                               for (i, j) in masses) / total}
        return math.log(total), {name: gradient[name] for name in self.PARAMETERS}

    def yield_by_quadrants(self, d0, y0):
        """P(D <= d0, y <= y0) from bivariate normal CDFs over the four quadrants."""
        d0, y0 = np.broadcast_arrays(np.asarray(d0, dtype=float), np.asarray(y0, dtype=float))
        sigma_d, sigma_y = self.sigmas()
        total = np.zeros(d0.shape)
        for (i, j) in self.quadrant_masses():
            # the quadrant's box in its own standard units
            u0 = (d0 - self.mu_d) / sigma_d[i]
            v0 = (y0 - self.mu_y) / sigma_y[j]
            if i == 0:
                u_low, u_high = np.full(d0.shape, -np.inf), np.minimum(u0, 0.0)
            else:
                u_low, u_high = np.zeros(d0.shape), np.maximum(u0, 0.0)
            if j == 0:
                v_low, v_high = np.full(y0.shape, -np.inf), np.minimum(v0, 0.0)
            else:
                v_low, v_high = np.zeros(y0.shape), np.maximum(v0, 0.0)
            box = (bivariate_cdf(u_high, v_high, self.rho) - bivariate_cdf(u_low, v_high, self.rho)
                   - bivariate_cdf(u_high, v_low, self.rho) + bivariate_cdf(u_low, v_low, self.rho))
            total = total + sigma_d[i] * sigma_y[j] * box

        # clip the rounding of the CDF differences, which can leave a few 1e-18 below 0
        result = np.clip(total / self.normalisation(), 0.0, 1.0)
        return result if result.ndim else float(result)

    def yield_at(self, d0, y0):
        return self.yield_by_quadrants(d0, y0)


class LinearSkewness(SkewedNormal):
    """Factor of D linear in P = exp(y), factor of y linear in D."""

    name = "linear skewness"
    SOURCE_D_RANGE = (0.0, np.inf)

    def source_d(self, y):
        # a far node of a wide trial grid can overflow, and its factor is clamped anyway
        with np.errstate(over="ignore"):
            return np.exp(y)

    def source_y(self, d):
        return d

    def d_source_inverse(self, values):
        return [math.log(value) for value in values if value > 0]


class LogarithmicSkewness(SkewedNormal):
    """Factor of D linear in y = ln P, factor of y linear in ln D."""

    name = "logarithmic skewness"

    def source_d(self, y):
        return y

    def source_y(self, d):
        # ln D falls without bound as D nears 0, so D <= 0 takes the factor's limit there
        with np.errstate(divide="ignore"):
            return np.where(d > 0, np.log(np.where(d > 0, d, 1.0)), -np.inf)

    def y_source_inverse(self, values):
        return [math.exp(value) for value in values if value < 700]


MODELS = (BivariateNormal, SplitNormal, LinearSkewness, LogarithmicSkewness)

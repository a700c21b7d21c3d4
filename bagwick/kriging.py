"""Ordinary kriging with a Gaussian correlation.

We follow "Metamodelling Techniques for the Optimal Design of Low-Noise Amplifiers", Section 2: a constant
regression term plus a Gaussian process, with the correlation of equation 5, the predictor of equation 6, the
generalised least-squares mean of equation 7, the mean square error of equation 8 and the process variance of
equation 9. The correlation parameters theta are chosen by maximum likelihood.
"""

import numpy as np
from scipy import linalg, optimize

# A nugget on R's diagonal keeps its Cholesky factor alive when the fitted correlation is long and R is close to
# singular; it is raised tenfold while the factor fails. The nugget belongs to the covariance at zero distance, so
# predict() adds it where a point coincides with a sample, and the model still returns its samples exactly.
NUGGETS = (1e-10, 1e-9, 1e-8, 1e-7, 1e-6)


def correlation(first, second, theta):
    """Equation 5: prod_k exp(-theta_k |x_ik - x_jk|^2), for every pair of rows."""
    difference = first[:, None, :] - second[None, :, :]
    return np.exp(-np.einsum("ijk,k->ij", difference**2, theta))


class Kriging:
    """A fitted surrogate of one figure. Inputs are scaled to the unit cube by the given bounds."""

    def __init__(self, lower, upper, theta_bounds=(1e-3, 1e3), starts=8, seed=1):
        self.lower = np.asarray(lower, float)
        self.upper = np.asarray(upper, float)
        if self.lower.shape != self.upper.shape or np.any(self.upper <= self.lower):
            raise ValueError("each upper bound must lie above its lower bound")
        self.theta_bounds = theta_bounds
        self.starts = starts
        self.seed = seed

    def _scale(self, points):
        points = np.atleast_2d(np.asarray(points, float))
        if points.shape[1] != self.lower.size:
            raise ValueError(f"points have {points.shape[1]} variables, the model {self.lower.size}")
        return (points - self.lower) / (self.upper - self.lower)

    def _solve(self, theta):
        """Cholesky factor of R, beta (eq. 7) and sigma^2 (eq. 9) for one theta."""
        size = len(self.x)
        matrix = correlation(self.x, self.x, theta)
        for nugget in NUGGETS:
            try:
                factor = linalg.cho_factor(matrix + nugget * np.eye(size))
                self.nugget = nugget
                break
            except linalg.LinAlgError:
                continue
        else:
            raise linalg.LinAlgError("the correlation matrix is singular")
        ones = np.ones(size)
        r_ones = linalg.cho_solve(factor, ones)
        beta = r_ones @ self.y / (ones @ r_ones)
        residual = self.y - beta
        weights = linalg.cho_solve(factor, residual)
        sigma2 = residual @ weights / size
        return factor, beta, sigma2, weights, r_ones

    def _negative_likelihood(self, log_theta):
        try:
            factor, _, sigma2, _, _ = self._solve(10.0**log_theta)
        except linalg.LinAlgError:
            return 1e10
        log_det = 2 * np.sum(np.log(np.diag(factor[0])))
        return len(self.x) * np.log(max(sigma2, 1e-300)) + log_det

    def fit(self, points, values):
        values = np.asarray(values, float)
        self.x = self._scale(points)
        if values.ndim != 1 or len(values) != len(self.x):
            raise ValueError("one value is needed for each sample point")
        if len(self.x) < 2:
            raise ValueError("kriging needs at least two samples")
        if not np.all(np.isfinite(self.x)) or not np.all(np.isfinite(values)):
            raise ValueError("samples must be finite numbers")
        self.offset, self.scale = values.mean(), values.std() or 1.0
        self.y = (values - self.offset) / self.scale

        # theta by maximum likelihood, from several seeded starts in log space
        low, high = np.log10(self.theta_bounds)
        bounds = [(low, high)] * self.x.shape[1]
        generator = np.random.default_rng(self.seed)
        best = None
        for start in generator.uniform(low, high, (self.starts, self.x.shape[1])):
            found = optimize.minimize(self._negative_likelihood, start, method="L-BFGS-B", bounds=bounds)
            if best is None or found.fun < best.fun:
                best = found
        self.theta = 10.0**best.x
        self.factor, self.beta, self.sigma2, self.weights, self.r_ones = self._solve(self.theta)
        return self

    def predict(self, points, with_mse=False):
        """Equation 6, and with with_mse the mean square error of equation 8, in the figure's own units."""
        scaled = self._scale(points)
        r = correlation(scaled, self.x, self.theta)
        r += self.nugget * (np.abs(scaled[:, None, :] - self.x[None, :, :]).max(axis=2) < 1e-12)
        mean = self.offset + self.scale * (self.beta + r @ self.weights)
        if not with_mse:
            return mean
        ones = np.ones(len(self.x))
        r_solved = linalg.cho_solve(self.factor, r.T)
        spread = 1 - np.einsum("ij,ji->i", r, r_solved) + (1 - ones @ r_solved) ** 2 / (ones @ self.r_ones)
        return mean, self.scale**2 * self.sigma2 * np.maximum(spread, 0)


def errors(model, points, values):
    """RMSE (eq. 10 of the same paper) and maximum absolute error on samples the model was not fitted to."""
    difference = model.predict(points) - np.asarray(values, float)
    return float(np.sqrt(np.mean(difference**2))), float(np.max(np.abs(difference)))

import numpy as np
import pytest
from scipy.stats import qmc

from bagwick import kriging


def quadratic(points):
    x, y = points[:, 0], points[:, 1]
    return 3 + 2 * x - y + 0.5 * x**2 + 1.5 * x * y - 0.8 * y**2


def fitted(count=40, seed=7):
    points = qmc.scale(qmc.LatinHypercube(d=2, seed=seed).random(count), [-1, -1], [1, 1])
    return points, kriging.Kriging([-1, -1], [1, 1]).fit(points, quadratic(points))


def test_returns_its_own_samples():
    points, model = fitted()
    assert np.max(np.abs(model.predict(points) - quadratic(points))) < 1e-6


def test_predicts_a_known_quadratic_between_samples():
    # 40 samples of a smooth quadratic over [-1, 1]^2: within 1e-3 anywhere inside, far below its range of about 6
    _, model = fitted()
    unseen = qmc.scale(qmc.LatinHypercube(d=2, seed=99).random(200), [-0.9, -0.9], [0.9, 0.9])
    assert np.max(np.abs(model.predict(unseen) - quadratic(unseen))) < 1e-3


def test_mse_vanishes_at_samples_and_grows_away():
    points, model = fitted()
    _, at_samples = model.predict(points[:5], with_mse=True)
    _, far = model.predict(np.array([[3.0, -3.0]]), with_mse=True)
    assert np.all(at_samples < 1e-6) and far[0] > 1e-3


def test_errors_on_held_out_points():
    _, model = fitted()
    points = np.array([[0.1, 0.2], [-0.3, 0.4]])
    values = quadratic(points) + np.array([0.0, 0.3])
    rmse, worst = kriging.errors(model, points, values)
    assert worst == pytest.approx(0.3, abs=1e-3)
    assert rmse == pytest.approx(0.3 / np.sqrt(2), abs=1e-3)


def test_refuses_mismatched_inputs():
    with pytest.raises(ValueError):
        kriging.Kriging([0, 0], [1, 1]).fit(np.zeros((3, 2)), np.zeros(2))
    with pytest.raises(ValueError):
        kriging.Kriging([0, 1], [1, 1])
    with pytest.raises(ValueError):
        kriging.Kriging([0, 0], [1, 1]).fit([[0, 0], [1, np.nan]], [1, 2])

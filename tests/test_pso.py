import numpy as np

from bagwick import pso


def test_finds_the_optimum_of_a_constrained_function():
    # minimise (x-2)^2 + (y-1)^2 with x + y <= 2 and x >= 0.5: the optimum is (1.5, 0.5), value 0.5
    found = pso.minimise(
        lambda p: (p[:, 0] - 2) ** 2 + (p[:, 1] - 1) ** 2,
        [lambda p: p[:, 0] + p[:, 1] - 2, lambda p: 0.5 - p[:, 0]],
        [-5, -5], [5, 5], particles=60, generations=150, seed=3)
    assert found.feasible
    assert np.allclose(found.x, [1.5, 0.5], atol=2e-3)
    assert abs(found.objective - 0.5) < 1e-3


def test_prefers_a_feasible_point_to_a_better_infeasible_one():
    # the unconstrained optimum (0) is excluded; only x >= 3 is allowed
    found = pso.minimise(lambda p: p[:, 0] ** 2, [lambda p: 3 - p[:, 0]], [-5], [5], particles=30, generations=80, seed=4)
    assert found.feasible and abs(found.x[0] - 3) < 1e-3


def test_reports_an_infeasible_problem():
    found = pso.minimise(lambda p: p[:, 0], [lambda p: 10 - p[:, 0]], [0], [1], particles=20, generations=20, seed=5)
    assert not found.feasible and found.violation > 8.9

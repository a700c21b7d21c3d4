"""Particle swarm optimisation under inequality constraints.

The update is that of "Metamodelling Techniques for the Optimal Design of Low-Noise Amplifiers", Section 4,
equations 12 and 13. Constraints are handled by feasibility rules: a feasible point beats an infeasible one, two
feasible points compare by objective, two infeasible ones by their total violation.
"""

import dataclasses

import numpy as np


@dataclasses.dataclass
class Result:
    x: np.ndarray
    objective: float
    violation: float
    generations: int

    @property
    def feasible(self):
        return self.violation <= 0


def _better(objective, violation, best_objective, best_violation):
    """Feasibility rules, for minimisation."""
    return np.where((violation <= 0) & (best_violation <= 0), objective < best_objective,
                    np.where((violation <= 0) | (best_violation <= 0), violation <= 0, violation < best_violation))


def minimise(objective, constraints, lower, upper, particles=200, generations=100, inertia=0.72, cognitive=1.49,
             social=1.49, velocity_limit=0.2, seed=1):
    """Minimise objective(x) with every constraint(x) <= 0, over lower <= x <= upper.

    objective and constraints take an array of points (one a row) and return one value a row. The paper used
    inertia 1 and both constriction parameters 2; those diverge without a velocity limit, so we default to
    Clerc's constriction values and also clamp each velocity to velocity_limit of the range.
    """
    lower, upper = np.asarray(lower, float), np.asarray(upper, float)
    span = upper - lower
    generator = np.random.default_rng(seed)

    def judge(points):
        values = np.asarray(objective(points), float)
        violation = np.zeros(len(points))
        for constraint in constraints:
            violation += np.maximum(np.asarray(constraint(points), float), 0)
        return np.where(np.isfinite(values), values, np.inf), violation

    position = lower + generator.random((particles, lower.size)) * span
    velocity = (generator.random((particles, lower.size)) - 0.5) * span * velocity_limit
    personal, (personal_value, personal_violation) = position.copy(), judge(position)
    for generation in range(generations):
        leader = min(range(particles), key=lambda i: (personal_violation[i] > 0, personal_violation[i], personal_value[i]))

        # equations 12 and 13
        velocity = (inertia * velocity
                    + cognitive * generator.random(position.shape) * (personal - position)
                    + social * generator.random(position.shape) * (personal[leader] - position))
        velocity = np.clip(velocity, -velocity_limit * span, velocity_limit * span)
        position = np.clip(position + velocity, lower, upper)

        value, violation = judge(position)
        improved = _better(value, violation, personal_value, personal_violation)
        personal[improved] = position[improved]
        personal_value[improved], personal_violation[improved] = value[improved], violation[improved]
    leader = min(range(particles), key=lambda i: (personal_violation[i] > 0, personal_violation[i], personal_value[i]))
    return Result(personal[leader].copy(), float(personal_value[leader]), float(personal_violation[leader]), generations)

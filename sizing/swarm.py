import math

import numpy as np

INERTIA = 0.9
COGNITIVE = 2.0
SOCIAL = 2.0
CLAMP = 0.2


class Swarm:
    """Particle swarm over a box, minimising a fitness.

    Inertia 0.9 with cognitive and social weights of 2.0 is outside the stable
    region of the plain update, so each velocity component is clamped to a fifth
    of its range and cleared when the particle meets a wall.
    """

    def __init__(self, lower, upper, particles, seed, snap=None):
        self.lower = np.asarray(lower, dtype=float)
        self.upper = np.asarray(upper, dtype=float)
        if self.lower.shape != self.upper.shape or np.any(self.upper <= self.lower):
            raise ValueError("bounds must be equal in length with upper above lower")
        self.rng = np.random.default_rng(seed)
        self.snap = snap
        self.span = self.upper - self.lower
        self.vmax = CLAMP * self.span
        self.position = np.array([self.random_position() for _ in range(particles)])
        self.velocity = np.zeros_like(self.position)
        self.best_position = self.position.copy()
        self.best_fitness = np.full(particles, math.inf)
        self.global_position = None
        self.global_fitness = math.inf
        self.global_figures = None
        self.evaluations = 0
        self.failures = 0
        self.history = []

    def random_position(self):
        return self.lower + self.rng.random(self.lower.size) * self.span

    def candidates(self):
        if self.snap is None:
            return self.position.copy()
        return np.array([self.snap(x) for x in self.position])

    def record(self, points, outcomes):
        """Take one generation's outcomes: (fitness, figures) or None where it failed."""
        for i, (point, outcome) in enumerate(zip(points, outcomes)):
            self.evaluations += 1
            if outcome is None:
                self.failures += 1
                self.position[i] = self.random_position()
                self.velocity[i] = 0.0
                continue
            fitness, figures = outcome
            if fitness < self.best_fitness[i]:
                self.best_fitness[i] = fitness
                self.best_position[i] = point
            if fitness < self.global_fitness:
                self.global_fitness = fitness
                self.global_position = np.array(point, dtype=float)
                self.global_figures = figures

    def move(self, skip=()):
        count, size = self.position.shape
        for i in range(count):
            if i in skip:
                continue
            r1 = self.rng.random(size)
            r2 = self.rng.random(size)
            own = self.best_position[i] if math.isfinite(self.best_fitness[i]) else self.position[i]
            best = self.global_position if self.global_position is not None else self.position[i]
            velocity = (INERTIA * self.velocity[i]
                        + COGNITIVE * r1 * (own - self.position[i])
                        + SOCIAL * r2 * (best - self.position[i]))
            velocity = np.clip(velocity, -self.vmax, self.vmax)
            position = self.position[i] + velocity
            wall = (position < self.lower) | (position > self.upper)
            velocity[wall] = 0.0
            self.position[i] = np.clip(position, self.lower, self.upper)
            self.velocity[i] = velocity

    def run(self, evaluate, generations, max_evaluations, report=None):
        """evaluate(points) returns one (fitness, figures) or None per point."""
        for generation in range(generations):
            remaining = max_evaluations - self.evaluations
            if remaining <= 0:
                break
            points = self.candidates()[:remaining]
            outcomes = list(evaluate(points))
            if len(outcomes) != len(points):
                raise RuntimeError("evaluator returned the wrong number of outcomes")
            self.record(points, outcomes)
            failed = {i for i, outcome in enumerate(outcomes) if outcome is None}
            self.history.append({
                "generation": generation,
                "evaluations": self.evaluations,
                "failures": self.failures,
                "best_fitness": float(self.global_fitness)
                if math.isfinite(self.global_fitness) else None,
                "best_position": None if self.global_position is None
                else [float(x) for x in self.global_position],
                "best_figures": self.global_figures,
            })
            if report:
                report(self.history[-1])
            self.move(skip=failed)
        return self.global_position, self.global_fitness

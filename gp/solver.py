"""Geometric programming"""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import minimize, nnls

ACTIVE_SLACK = 1e-6


class GPError(Exception):
    """The program is malformed, infeasible, or the solver did not converge."""


class Monomial:
    """c * prod(x_i ** a_i) with c > 0."""

    def __init__(self, coefficient, exponents=None):
        if not coefficient > 0 or not math.isfinite(coefficient):
            raise GPError(f"a monomial needs a positive finite coefficient, not {coefficient}")
        self.coefficient = float(coefficient)
        self.exponents = {name: float(power) for name, power in (exponents or {}).items() if power != 0}
        if not all(math.isfinite(power) for power in self.exponents.values()):
            raise GPError(f"a monomial needs finite exponents, not {self.exponents}")

    def __mul__(self, other):
        if isinstance(other, Posynomial):
            return other * self
        other = as_monomial(other)
        exponents = dict(self.exponents)
        for name, power in other.exponents.items():
            exponents[name] = exponents.get(name, 0.0) + power
        return Monomial(self.coefficient * other.coefficient, exponents)

    __rmul__ = __mul__

    def __truediv__(self, other):
        return self * as_monomial(other) ** -1

    def __rtruediv__(self, other):
        return as_monomial(other) * self ** -1

    def __pow__(self, power):
        return Monomial(self.coefficient ** power, {name: a * power for name, a in self.exponents.items()})

    def __add__(self, other):
        return Posynomial([self]) + other

    __radd__ = __add__

    def value(self, point):
        return self.coefficient * math.prod(point[name] ** power for name, power in self.exponents.items())

    def __repr__(self):
        factors = " ".join(f"{name}^{power:g}" for name, power in sorted(self.exponents.items()))
        return f"{self.coefficient:.4g} {factors}".strip()


class Posynomial:
    """A sum of monomials."""

    def __init__(self, terms):
        self.terms = [as_monomial(term) for term in terms]
        if not self.terms:
            raise GPError("an empty posynomial")

    def __add__(self, other):
        other = other.terms if isinstance(other, Posynomial) else [as_monomial(other)]
        return Posynomial(self.terms + other)

    __radd__ = __add__

    def __mul__(self, other):
        if isinstance(other, Posynomial):
            return Posynomial([a * b for a in self.terms for b in other.terms])
        return Posynomial([term * other for term in self.terms])

    __rmul__ = __mul__

    def __truediv__(self, other):
        if isinstance(other, Posynomial):
            raise GPError("a posynomial can be divided only by a monomial")
        return Posynomial([term / other for term in self.terms])

    def value(self, point):
        return sum(term.value(point) for term in self.terms)

    def __repr__(self):
        return " + ".join(repr(term) for term in self.terms)


def as_monomial(value):
    if isinstance(value, Monomial):
        return value
    if isinstance(value, Posynomial):
        if len(value.terms) != 1:
            raise GPError("a monomial was needed, not a sum")
        return value.terms[0]
    return Monomial(value)


def variable(name):
    return Monomial(1.0, {name: 1.0})


def posynomial(value):
    return value if isinstance(value, Posynomial) else Posynomial([value])


def condense(function, point):
    """The monomial that equals a posynomial at point and lies under it everywhere else (the
    arithmetic-geometric mean bound), so that f <= condense(g, x) implies f <= g: a deadline that
    is a posynomial, solved by a sequence of programs condensed at each one's solution."""
    terms = posynomial(function).terms
    values = [term.value(point) for term in terms]
    total = sum(values)
    if not (math.isfinite(total) and total > 0):
        raise GPError(f"cannot condense at a point where the posynomial is {total}")
    result = Monomial(1.0)
    for term, value in zip(terms, values):
        share = value / total
        if share > 0:
            result = result * (term / share) ** share
    return result


@dataclass
class LogSumExp:
    """log(sum_k exp(A_k . y + b_k)), the convex form of a posynomial in y = log x."""
    matrix: np.ndarray
    offset: np.ndarray

    @classmethod
    def of(cls, function, names):
        index = {name: i for i, name in enumerate(names)}
        matrix = np.zeros((len(function.terms), len(names)))
        for row, term in enumerate(function.terms):
            for name, power in term.exponents.items():
                matrix[row, index[name]] = power
        return cls(matrix, np.log([term.coefficient for term in function.terms]))

    def value(self, y):
        z = self.matrix @ y + self.offset
        top = z.max()
        return float(top + math.log(np.exp(z - top).sum()))

    def gradient(self, y):
        z = self.matrix @ y + self.offset
        weights = np.exp(z - z.max())
        return self.matrix.T @ (weights / weights.sum())


@dataclass
class Solution:
    values: dict
    objective: float
    slack: dict
    multipliers: dict
    active: list = field(default_factory=list)
    iterations: int = 0


class Program:
    """Minimise a posynomial subject to posynomial <= monomial constraints."""

    def __init__(self, objective):
        self.objective = posynomial(objective)
        self.constraints = {}

    def add(self, name, smaller, larger):
        """Require smaller <= larger (smaller a posynomial, larger a monomial)."""
        if name in self.constraints:
            raise GPError(f"constraint {name} given twice")
        self.constraints[name] = posynomial(smaller) / as_monomial(larger)

    def variables(self):
        names = set()
        for function in [self.objective, *self.constraints.values()]:
            for term in function.terms:
                names.update(term.exponents)
        return sorted(names)

    def solve(self, start=None, tolerance=1e-12, iterations=1000, restarts=3):
        """The optimum; SLSQP that stops short at a feasible point (its line search or iteration
        limit) starts again from there, at most restarts times, and a feasible point that a restart
        no longer moves (within 1e-9 in log) is taken as the optimum."""
        names = self.variables()
        if not names:
            raise GPError("the program has no variables")
        objective = LogSumExp.of(self.objective, names)
        constraints = {name: LogSumExp.of(function, names) for name, function in self.constraints.items()}
        y = np.array([math.log((start or {}).get(name, 1.0)) for name in names])

        conditions = [{"type": "ineq", "fun": lambda y, c=c: -c.value(y), "jac": lambda y, c=c: -c.gradient(y)}
                      for c in constraints.values()]
        settled, previous = False, None
        for _attempt in range(restarts + 1):
            result = minimize(objective.value, y, jac=objective.gradient, method="SLSQP", constraints=conditions,
                              options={"ftol": tolerance, "maxiter": iterations})
            slack = {name: -c.value(result.x) for name, c in constraints.items()}
            worst = min(slack.values(), default=0.0)
            if result.success or worst < -1e-6:
                break
            settled = previous is not None and abs(result.fun - previous) < 1e-9
            if settled:
                break
            previous = result.fun
            y = result.x
        y = result.x
        if not (result.success or settled) or worst < -1e-6:
            raise GPError(f"no solution: {result.message} (worst constraint violated by {-worst:.3g} in log)")

        # multipliers of the nearly active constraints, from the stationarity condition
        near = [name for name, value in slack.items() if value < 1e-4]
        multipliers = dict.fromkeys(constraints, 0.0)
        if near:
            columns = np.array([constraints[name].gradient(y) for name in near]).T
            weights, _ = nnls(columns, -objective.gradient(y))
            multipliers.update(zip(near, weights.tolist()))
        active = [name for name in constraints if slack[name] < ACTIVE_SLACK and multipliers[name] > 1e-9]

        values = {name: float(math.exp(v)) for name, v in zip(names, y)}
        return Solution(values, float(math.exp(objective.value(y))), slack, multipliers, active, result.nit)

# ==============================================================================
# polytope.py: design centering by convex polytope approximation
# ==============================================================================
"""Feasible-region approximation with convex polytopes and its log-barrier centre.

The method is that of "Feasible Region Approximation Using Convex Polytopes"
(Sapatnekar, Vaidya and Kang), Section II.B, with the centre of
"Convexity-based Algorithms for Design Centering", Section 3.1. Coordinates are
the normalised design parameters, so delta, the tolerance and the
finite-difference step are distances in them. A margin g(x) >= 0 marks a
feasible point. Planes are stored as a.x <= b with a the unit outward normal.
"""

import json
import math
import time
from dataclasses import asdict, dataclass, field

import numpy as np


class CenteringError(RuntimeError):
    pass


class MissingResult(CenteringError):
    pass


class StaleResult(CenteringError):
    pass


@dataclass
class Result:
    """Margins of one simulation, tagged with the simulator's run counter."""
    margins: dict
    run: int | None = None


@dataclass
class Plane:
    a: list
    b: float
    point: list
    margin: str
    kind: str            # tangent, face or segment
    iteration: int
    added: bool


@dataclass
class Record:
    lower: list
    upper: list
    start: list
    delta: float
    planes: list = field(default_factory=list)
    centre: list | None = None
    iterations: int = 0
    evaluations: int = 0
    seconds: float = 0.0

    def added(self):
        return [plane for plane in self.planes if plane.added]

    def to_json(self, path):
        with open(path, "w") as file:
            json.dump(asdict(self), file, indent=1)
            file.write("\n")

    @classmethod
    def from_json(cls, path):
        try:
            with open(path) as file:
                data = json.load(file)
            data["planes"] = [Plane(**plane) for plane in data["planes"]]
            return cls(**data)
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise CenteringError(f"{path} is not a centering record: {error!r}") from error


# ------------------------------------------------------------------------------
# Log-barrier centre
# ------------------------------------------------------------------------------

def barrier_centre(planes, lower, upper, start, steps=100):
    """Minimum of -sum(log(b - a.x)) over the planes and the box faces, by damped Newton."""
    lower, upper, x = (np.asarray(v, float) for v in (lower, upper, start))
    n = len(x)
    A = np.vstack([np.reshape([plane.a for plane in planes], (-1, n)), np.eye(n), -np.eye(n)])
    b = np.concatenate([[plane.b for plane in planes], upper, -lower])
    if np.any(b - A @ x <= 0):
        raise CenteringError(f"the starting point {x} is not inside the polytope")

    for _ in range(steps):
        s = b - A @ x
        gradient = A.T @ (1 / s)
        hessian = A.T @ (A / s[:, None] ** 2)
        newton = -np.linalg.solve(hessian, gradient)
        decrement = math.sqrt(-gradient @ newton)
        if decrement < 1e-10:
            return x
        # a step of 1 / (1 + decrement) never leaves a self-concordant barrier's domain
        x = x + newton / (1 + decrement)
    raise CenteringError(f"the barrier centre did not converge in {steps} Newton steps")


def rebuild_centre(record):
    """Centre of a recorded polytope, from its planes alone."""
    return barrier_centre(record.added(), record.lower, record.upper, record.start)


# ------------------------------------------------------------------------------
# Evaluation
# ------------------------------------------------------------------------------

class Evaluator:
    """The one route to the margin function, checking every result it returns."""

    def __init__(self, evaluate, lower, upper):
        self.evaluate = evaluate
        self.lower, self.upper = lower, upper
        self.evaluations = 0
        self.run = None

    def __call__(self, x):
        if np.any(x < self.lower) or np.any(x > self.upper):
            raise CenteringError(f"refused an evaluation outside the box at {x}")
        result = self.evaluate(x.copy())
        self.evaluations += 1

        run = None
        if isinstance(result, Result):
            result, run = result.margins, result.run
            if run is None or (self.run is not None and run <= self.run):
                raise StaleResult(f"run counter {run} did not advance past {self.run} at {x}")
            self.run = run
        if result is None:
            raise MissingResult(f"no result at {x}")
        margins = dict(result) if isinstance(result, dict) else {"margin": result}
        if not margins:
            raise MissingResult(f"no margin at {x}")
        for name, value in margins.items():
            try:
                margins[name] = float(value)
            except (TypeError, ValueError):
                raise MissingResult(f"margin {name} is {value!r} at {x}") from None
            if not math.isfinite(margins[name]):
                raise MissingResult(f"margin {name} is {value} at {x}")
        return margins


def active(margins):
    return min(margins, key=margins.get)


def feasible(margins):
    return margins[active(margins)] >= 0


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

class Search:

    def __init__(self, evaluate, lower, upper, delta, step, bisections):
        self.lower, self.upper = np.asarray(lower, float), np.asarray(upper, float)
        self.evaluate = Evaluator(evaluate, self.lower, self.upper)
        self.delta, self.step, self.bisections = delta, step, bisections

    def bisect(self, inside, inside_margins, outside):
        """Last feasible point, and its margins, between a feasible and an infeasible one."""
        for _ in range(self.bisections):
            middle = (inside + outside) / 2
            margins = self.evaluate(middle)
            if feasible(margins):
                inside, inside_margins = middle, margins
            else:
                outside = middle
        return inside, inside_margins

    def gradient(self, point, name):
        """Central differences of one margin, one-sided where the box stops them."""
        gradient = np.zeros(len(point))
        for j in range(len(point)):
            up, down = point.copy(), point.copy()
            up[j] = min(point[j] + self.step, self.upper[j])
            down[j] = max(point[j] - self.step, self.lower[j])
            gradient[j] = (self.evaluate(up)[name] - self.evaluate(down)[name]) / (up[j] - down[j])
        return gradient

    def tangent(self, point, name, kind, iteration):
        gradient = self.gradient(point, name)
        norm = np.linalg.norm(gradient)
        if norm == 0:
            raise CenteringError(f"margin {name} is flat at {point}, so it gives no plane")
        a = -gradient / norm
        b = float(a @ point + self.delta)
        return Plane(a.tolist(), b, point.tolist(), name, kind, iteration, False)

    def axis(self, origin, origin_margins, direction, iteration):
        """Boundary plane along one ray from the origin, or the box face that ends it."""
        with np.errstate(divide="ignore"):
            reach = np.where(direction > 0, (self.upper - origin) / direction,
                             np.where(direction < 0, (self.lower - origin) / direction, np.inf))
        end = np.clip(origin + reach.min() * direction, self.lower, self.upper)
        margins = self.evaluate(end)
        if feasible(margins):
            return Plane(direction.tolist(), float(direction @ end), end.tolist(), active(margins),
                         "face", iteration, False)
        point, margins = self.bisect(origin, origin_margins, end)
        return self.tangent(point, active(margins), "tangent", iteration)


def depth(point, planes, lower, upper):
    """Distance from a point inside the polytope to its nearest face."""
    slacks = [plane.b - np.dot(plane.a, point) for plane in planes]
    return min(slacks + list(upper - point) + list(point - lower))


def search_centre(evaluate, start, lower, upper, delta=0.01, tolerance=0.011, step=1e-3,
                  bisections=20, iterations=20):
    """Approximate the feasible region of evaluate(x) by a polytope and centre it.

    evaluate returns a margin, a dict of named margins (the least is active),
    or a Result that carries a run counter as well. tolerance is how deep inside
    the polytope a boundary point must lie for its plane to be added. A boundary
    point found again lies delta inside the plane through it, give or take the
    bisection's resolution, so tolerance must exceed both together, or the same
    plane is added on every iteration.
    """
    clock = time.perf_counter()
    search = Search(evaluate, lower, upper, delta, step, bisections)
    lower, upper = search.lower, search.upper
    resolution = np.max(upper - lower) / 2 ** bisections
    if tolerance <= delta + resolution:
        raise CenteringError(f"tolerance {tolerance} must exceed delta {delta} "
                             f"and the bisection's resolution {resolution:.2g}")
    x = np.asarray(start, float)
    if not np.all((lower < x) & (x < upper)):
        raise CenteringError(f"start {x} is not strictly inside the box")
    margins = search.evaluate(x)
    if not feasible(margins):
        name = active(margins)
        raise CenteringError(f"start {x} is infeasible: {name} = {margins[name]:.4g}")

    record = Record(lower.tolist(), upper.tolist(), x.tolist(), delta)
    directions = [sign * axis for axis in np.eye(len(x)) for sign in (1, -1)]

    def consider(plane):
        """Keep a plane in the record, and in the polytope if it cuts deep enough."""
        record.planes.append(plane)
        if plane.kind == "face" or depth(plane.point, record.added(), lower, upper) <= tolerance:
            return 0
        for point in (x, np.asarray(record.start)):
            if plane.b - np.dot(plane.a, point) <= 0:
                raise CenteringError(f"the plane through {plane.point} cuts off the feasible point "
                                     f"{point}, so the region is not convex at this delta")
        plane.added = True
        return 1

    for iteration in range(1, iterations + 1):
        record.iterations = iteration
        count = sum(consider(search.axis(x, margins, direction, iteration))
                    for direction in directions)

        centre = barrier_centre(record.added(), lower, upper, x)
        if count == 0 and np.allclose(centre, x, atol=1e-9):
            record.centre = centre.tolist()
            record.evaluations = search.evaluate.evaluations
            record.seconds = time.perf_counter() - clock
            return record

        # A centre outside the region moves the search to where the segment
        # towards it leaves the region, and the plane there cuts it off.
        centre_margins = search.evaluate(centre)
        if feasible(centre_margins):
            x, margins = centre, centre_margins
        else:
            x, margins = search.bisect(x, margins, centre)
            consider(search.tangent(x, active(margins), "segment", iteration))
    record.centre = list(x)
    record.evaluations = search.evaluate.evaluations
    error = CenteringError(f"the search did not converge in {iterations} iterations")
    error.record = record
    raise error

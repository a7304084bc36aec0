# ==============================================================================
# test_polytope.py: polytope approximation and log-barrier centre
# ==============================================================================

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from frafuse.polytope import (CenteringError, MissingResult, Plane, Record, Result, StaleResult,
                              barrier_centre, rebuild_centre, search_centre)

TESTS = Path(__file__).parent
ROOT = TESTS.parent

# ------------------------------------------------------------------------------
# Ellipse of the specification
# ------------------------------------------------------------------------------

A = np.array([[3.0, 1.0], [1.0, 2.0]])
C = np.array([4.0, 5.0])
LOWER, UPPER = [3.0, 4.0], [5.0, 6.0]
STARTS = [(4.2, 4.7), (3.8, 5.3), (4.3, 5.2), (3.7, 5.0)]


def ellipse(x):
    d = x - C
    return 1 - d @ A @ d


def ellipse_boundary(count=4000):
    angles = np.linspace(0, 2 * math.pi, count, endpoint=False)
    root = np.linalg.cholesky(np.linalg.inv(A))
    return C + (root @ np.vstack([np.cos(angles), np.sin(angles)])).T


def check_ellipse(start):
    """The specification's three ellipse checks, from one start."""
    record = search_centre(ellipse, start, LOWER, UPPER)
    planes = record.added()
    assert planes
    boundary = ellipse_boundary()
    inverse = np.linalg.inv(A)
    for plane in planes:
        a = np.array(plane.a)
        assert np.all(boundary @ a <= plane.b), f"plane through {plane.point} cuts the ellipse"
        support = a @ C + math.sqrt(a @ inverse @ a)
        gap = plane.b - support
        assert gap <= 0.05, f"plane through {plane.point} lies {gap:.3f} away"
    assert np.linalg.norm(np.array(record.centre) - C) <= 0.05, f"centre {record.centre}"
    return record


@pytest.mark.parametrize("start", STARTS)
def test_ellipse(start):
    check_ellipse(start)


@pytest.mark.xfail(strict=True, reason="listed miss: in a wide box the centre lands 0.054 away")
def test_ellipse_wide_box_miss():
    record = search_centre(ellipse, (4.4, 4.8), [2.0, 3.0], [6.0, 7.0])
    assert np.linalg.norm(np.array(record.centre) - C) <= 0.05


def test_ellipse_lies_inside_box():
    assert np.all(ellipse_boundary() > LOWER) and np.all(ellipse_boundary() < UPPER)


# ------------------------------------------------------------------------------
# Log-barrier centre
# ------------------------------------------------------------------------------

def test_barrier_centre_of_known_polytope():
    # -log(0.5 - x) - log(1 - x) - log(x) is least where 3x^2 - 3x + 0.5 = 0
    half = Plane([1.0, 0.0], 0.5, [0.5, 0.5], "margin", "tangent", 1, True)
    centre = barrier_centre([half], [0, 0], [1, 1], [0.1, 0.9])
    assert centre == pytest.approx([(3 - math.sqrt(3)) / 6, 0.5], abs=1e-9)


def test_barrier_centre_of_box_alone():
    assert barrier_centre([], [1, -2], [3, 6], [2.9, -1.9]) == pytest.approx([2, 2], abs=1e-9)


def test_barrier_centre_refuses_outside_start():
    half = Plane([1.0, 0.0], 0.5, [0.5, 0.5], "margin", "tangent", 1, True)
    with pytest.raises(CenteringError, match="not inside"):
        barrier_centre([half], [0, 0], [1, 1], [0.7, 0.5])


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def test_rebuilt_centre_matches_record(tmp_path):
    record = search_centre(ellipse, STARTS[0], LOWER, UPPER)
    record.to_json(tmp_path / "record.json")
    again = Record.from_json(tmp_path / "record.json")
    assert again == record
    assert rebuild_centre(again) == pytest.approx(record.centre, abs=1e-7)

    # the centre follows the planes, so a moved plane moves it
    again.added()[0].b += 0.1
    assert np.linalg.norm(rebuild_centre(again) - np.array(record.centre)) > 1e-3


def test_record_carries_margin_names_and_counts():
    def named(x):
        return {"inside": ellipse(x), "left": x[0] - 3.5}
    record = search_centre(named, (4.2, 4.9), LOWER, UPPER)
    names = {plane.margin for plane in record.added()}
    assert names == {"inside", "left"}
    left = [plane for plane in record.added() if plane.margin == "left"]
    assert all(plane.a == pytest.approx([-1, 0], abs=1e-6) for plane in left)
    assert record.iterations >= 2 and record.evaluations > 10 * record.iterations


@pytest.mark.parametrize("text", ["", "{", '{"lower": [0]}', "[]"])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "record.json"
    path.write_text(text)
    with pytest.raises(CenteringError):
        Record.from_json(path)


# ------------------------------------------------------------------------------
# Results that must stop the search
# ------------------------------------------------------------------------------

def failing_after(count, bad):
    calls = []

    def evaluate(x):
        calls.append(x)
        return ellipse(x) if len(calls) <= count else bad
    return evaluate


@pytest.mark.parametrize("bad", [None, math.nan, {"inside": math.nan}, {"inside": None}, {}, "n/a"])
def test_missing_result_fails(bad):
    with pytest.raises(MissingResult):
        search_centre(failing_after(30, bad), STARTS[0], LOWER, UPPER)


def test_missing_result_names_the_margin():
    def evaluate(x):
        return {"differential": ellipse(x), "settling": math.nan}
    with pytest.raises(MissingResult, match="settling"):
        search_centre(evaluate, STARTS[0], LOWER, UPPER)


def test_stale_result_fails():
    # a kept simulator that stops rerunning hands back its last run
    runs = iter([1, 2, 3, 4, 5, 5])

    def evaluate(x):
        return Result({"inside": ellipse(x)}, next(runs))
    with pytest.raises(StaleResult):
        search_centre(evaluate, STARTS[0], LOWER, UPPER)


def test_result_without_run_counter_fails():
    def evaluate(x):
        return Result({"inside": ellipse(x)})
    with pytest.raises(StaleResult):
        search_centre(evaluate, STARTS[0], LOWER, UPPER)


def test_fresh_results_pass():
    runs = iter(range(1, 100000))

    def evaluate(x):
        return Result({"inside": ellipse(x)}, next(runs))
    record = search_centre(evaluate, STARTS[0], LOWER, UPPER)
    assert np.linalg.norm(np.array(record.centre) - C) <= 0.05


def test_infeasible_start_fails():
    with pytest.raises(CenteringError, match="infeasible"):
        search_centre(ellipse, (4.9, 5.9), LOWER, UPPER)


def test_iteration_cap_fails():
    with pytest.raises(CenteringError, match="did not converge"):
        search_centre(ellipse, STARTS[0], LOWER, UPPER, iterations=1)


def test_tolerance_within_delta_fails():
    with pytest.raises(CenteringError, match="tolerance"):
        search_centre(ellipse, STARTS[0], LOWER, UPPER, tolerance=0.01)


# ------------------------------------------------------------------------------
# Region cut by its box
# ------------------------------------------------------------------------------

def test_region_cut_by_box():
    # disk of radius 0.5 about (0.5, 1), cut by the face y = 1; a wide step puts
    # finite differences across the faces x = 0 and x = 1
    evaluated = []

    def disk(x):
        evaluated.append(x.copy())
        return 0.25 - (x[0] - 0.5) ** 2 - (x[1] - 1.0) ** 2

    record = search_centre(disk, (0.5, 0.8), [0, 0], [1, 1], step=0.1)
    points = np.array(evaluated)
    assert np.all(points >= 0) and np.all(points <= 1)
    assert np.any(points[:, 0] == 0) and np.any(points[:, 0] == 1)

    faces = [plane for plane in record.planes if plane.kind == "face"]
    assert faces and all(plane.a == [0, 1] and plane.b == 1 for plane in faces)
    assert not any(plane.added for plane in faces)

    angles = np.linspace(math.pi, 2 * math.pi, 2000)
    arc = np.vstack([0.5 + 0.5 * np.cos(angles), 1 + 0.5 * np.sin(angles)]).T
    for plane in record.added():
        assert np.all(arc @ np.array(plane.a) <= plane.b)
    assert disk(np.array(record.centre)) >= 0


# ------------------------------------------------------------------------------
# Planted fault
# ------------------------------------------------------------------------------

def run_ellipse_checks(package_root):
    """Ellipse checks in a fresh interpreter that imports frafuse from package_root."""
    code = (f"import sys; sys.path[:0] = [{str(package_root)!r}, {str(TESTS)!r}]\n"
            "import frafuse.polytope\n"
            f"assert frafuse.polytope.__file__.startswith({str(package_root)!r})\n"
            "import test_polytope\n"
            "for start in test_polytope.STARTS: test_polytope.check_ellipse(start)\n")
    return subprocess.run([sys.executable, "-I", "-c", code], cwd=package_root,
                          capture_output=True, text=True, timeout=300)


def copy_package(folder):
    shutil.copytree(ROOT / "frafuse", folder / "frafuse",
                    ignore=shutil.ignore_patterns("__pycache__"))


def test_flipped_gradient_is_caught(tmp_path):
    clean, faulty = tmp_path / "clean", tmp_path / "faulty"
    copy_package(clean)
    copy_package(faulty)
    patch = ROOT / "tests" / "faults" / "flipped_gradient.patch"
    applied = subprocess.run(["patch", "-p1", "-d", str(faulty), "-i", str(patch)],
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    assert run_ellipse_checks(clean).returncode == 0
    result = run_ellipse_checks(faulty)
    assert result.returncode != 0
    assert "AssertionError" in result.stderr or "CenteringError" in result.stderr, result.stderr

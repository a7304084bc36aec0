.. ==============================================================================
.. polytope_infeasible_centre.rst: centre outside the feasible region
.. ==============================================================================

Centre outside the feasible region
==================================

Cause
-----

With few planes, the log-barrier centre of the polytope can lie outside the
feasible region, in a corner where two planes meet beyond the boundary. The
first version cut such a centre off with the tangent plane where the segment
from the last centre leaves the region. When the centre lay less than delta
outside, that plane, shifted outward by delta, still held it, and the search
stopped with an error.

Fix
---

An infeasible centre now moves the search origin to the last feasible point
on that segment, found by bisection. The tangent plane there is recorded as a
segment plane and added under the same depth rule as the others, and the next
iteration searches the axes from the new origin.

Run
---

A scratch sweep of 200 starts drawn with a fixed seed inside the ellipse of
tests/test_polytope.py, in the box from (2, 3) to (6, 7), stopped on the
centre (4.554, 4.377). After the fix every start of that sweep converges.

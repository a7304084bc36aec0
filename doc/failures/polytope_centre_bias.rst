.. ==============================================================================
.. polytope_centre_bias.rst: centre pulled by bunched planes
.. ==============================================================================

Centre pulled by bunched planes
===============================

Cause
-----

The log-barrier centre counts every plane once. The axis searches from
successive centres place their tangent points in bunches, and the side that
holds more planes pushes the centre away. When a later centre lands near an
earlier search origin, the rays find the earlier boundary points again, no
plane is added, and the search stops with the offset in place.

Fix
---

The depth tolerance for adding a plane was lowered from 0.02 to 0.011, just
above delta and the bisection's resolution, so that almost every new boundary
point adds its plane. The search rejects a tolerance that is not above both,
because the same plane would then be added on every iteration.

Run
---

The sweep used 200 starts drawn with a fixed seed (numpy default_rng(7))
inside the ellipse of tests/test_polytope.py, at no more than 0.775 of its
size. The table below gives the share of starts whose centre landed within
the specification's 0.05 of the ellipse's centre.

=====================  ================  =================
Box                    tolerance 0.02    tolerance 0.011
=====================  ================  =================
(3, 4) to (5, 6)       163 of 200        200 of 200
(2, 3) to (6, 7)       73 of 200         169 of 200
(3, 3) to (6, 7)       81 of 200         177 of 200
(0, 0) to (8, 10)      104 of 200        167 of 200
=====================  ================  =================

The test runs four fixed starts in the box from (3, 4) to (5, 6). In wider
boxes the offset is still up to 0.28 from some starts, and
test_ellipse_wide_box_miss keeps one such start as a listed miss (0.054).

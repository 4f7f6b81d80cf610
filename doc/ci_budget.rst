CI budget
=========

``.ci/run`` must end within 60 minutes on a 2-core machine. We measured it
twice on 2026-12-23, each time in a clean clone of commit 6733b5c with an
empty HOME and ``CI=true``: once on all 8 cores of the session's machine, and
once under ``taskset -c 0,1``, which holds the whole run to two cores.

Stage times
-----------

===================================  ==========  ==========
stage                                8 cores     2 cores
===================================  ==========  ==========
tool check                           0 s         0 s
install (pip, editable)              7 s         5 s
netlists (xschem, OTA and 3 benches) under 1 s   under 1 s
layout (Magic script to GDS)         1 s         1 s
pytest (38 tests)                    41 s        39 s
``signoff run`` ota_sky130           92 s        259 s
total                                148 s       309 s
===================================  ==========  ==========

In the signoff run, drc took 5 to 6 s (KLayout deck and Magic's full rules),
lvs 1 s and pex 3 to 4 s. Everything else is the spec check.

ngspice runs
------------

================================  =====  ===================================
bench                             runs   time per run, one core
================================  =====  ===================================
``op``                            6      1 to 2 s
``iout`` (1 nA and 100 pA)        12     about 38 s
``ac`` (1 nA and 100 pA sweeps)   12     8 to 13 s
pytest                            7      (the whole stage 38 to 41 s)
================================  =====  ===================================

The ``iout`` bench dominates. On the extracted netlist every point of its DC
sweep converges only after ngspice's dynamic gmin stepping, which costs
about 0.9 s a point. Its first version stepped 1 mV, 402 points in all, and
ran 200 to 440 s; at 10 mV (42 points) it takes about 38 s and gives the
same currents at +-50 mV to four digits. The spec check took about 9 CPU
minutes in all.

Projection
----------

Later the tables, the fit and the mismatch tests grew pytest to 234 tests.
A second run under ``taskset -c 0,1``, in a clean clone of commit 703dae9,
took 299 s in all: pytest 66 s and ``signoff run`` 223 s. The pytest stage
runs on one core, so two cores change little there.

The sky130 OTA configuration needs about 5 minutes on 2 cores today. The
plan adds the ``gm`` and ``mc`` benches, the SG13G2 OTA and two bias
generators. If an ``mc`` sample of the extracted OTA ran the ``iout`` sweep,
40 samples would add about 25 CPU minutes per kit, so that bench must get
its asymmetry from a few operating points rather than a sweep. With that,
the estimate of the plan (about 45 minutes on 2 cores) still holds.

After the repairs of the landed parts
-------------------------------------

The repairs of the lookup, the fit, the mismatch records and the asymmetry
script added direct ngspice checks to pytest (a small Vsb table and
``.op`` runs on both kits, a nominal probe of the SG13G2 mismatch draws,
a re-run of four diode pairs) and grew it to 484 tests and 2 listed
xfails. We ran ``.ci/run`` twice on 2026-12-24 in clean clones with an
empty HOME and ``CI=true``: on all 8 cores at commit bc30002, and under
``taskset -c 0,1`` at commit 541566d, which adds only changes to the
README, the Makefile's comments and the review table.

===================================  ==========  ==========
stage                                8 cores     2 cores
===================================  ==========  ==========
install (pip, editable)              5 s         5 s
netlists and layout                  1 s         1 s
pytest (484 tests, 2 xfails)         87 s        76 s
``signoff run`` ota_sky130           79 s        219 s
total                                177 s       306 s
===================================  ==========  ==========

The 8-core run shared the machine with other work, which is why its pytest
stage took longer than the 2-core one. Both ended ``SIGNOFF OPEN`` with
the same figures as before the repairs (asymmetry 0.0986 % at ff_vmax,
least gain 81.38 dB at ss_vmin, quiescent current 2.726 Ib at ff_vmax).

The sized OTA
-------------

The sizer's OTA has 143 fingers, 160 devices with the dummies after
extraction, against the hand-sized OTA's 49. In the ``signoff run`` on its
extracted layout (one run per process, 8 cores shared with other work), one
``op`` run took 1 s, one ``iout`` run 122 to 128 s and one ``ac`` run 28 s,
against 1 to 2 s, 38 s and 8 to 13 s before. The ``iout`` sweep still
converges point by point through gmin stepping, now about 6 s a point.

An ``mc`` sample that ran the ``iout`` sweep, the ``gm`` and ``ac`` sweeps
and the operating point would take about 185 s of one core, so 40 samples
about 62 minutes on 2 cores, which alone breaks the 60-minute budget. The
``mc`` bench must therefore take the asymmetry from four operating points
(Vd = +-50 mV in each direction, about 1 s each) rather than the sweep. Its
sample is then about 60 s (four operating points, the ``gm`` and ``ac``
sweeps over Ib inside the deck), 40 samples about 20 minutes on 2 cores.
With the spec check of the sized OTA (12 ``iout``, 12 ``ac`` and 6 ``op``
runs, about 30 CPU minutes, 15 on 2 cores) and the rest of CI, that comes to
about 45 minutes on 2 cores, inside the budget with little room for the
SG13G2 OTA. The sizer's finger count is the lever: its cascodes of the
reference and the tail are 27 fingers each, 54 of the 143.

Two clean clones of commit 3fed1b3 (the sized OTA, its two-row layout and
signoff at gmin = 1e-16) ran ``.ci/run`` at the same time on 2026-12-24 with
an empty HOME and ``CI=true``, one under ``taskset -c 0,1`` and one under
``taskset -c 2-7``:

===================================  ==========  ==========
stage                                6 cores     2 cores
===================================  ==========  ==========
install (pip, editable)              5 s         6 s
netlists and layout                  1 s         1 s
pytest (777 tests, 4 xfails)         146 s       141 s
``signoff run`` ota_sky130           446 s       931 s
total                                603 s       1,085 s
===================================  ==========  ==========

On 2 cores CI now takes 18 minutes, against 5 with the hand-sized OTA, and
the spec check's 12 ``iout`` runs are most of it.

With the mc bench and the faults
--------------------------------

The ``mc`` bench runs 40 extracted samples at tt_vmin in ``signoff run``,
about 45 to 60 s of one core each, and the double-W faults rerun the
asymmetry and Gm rows on a patched layout. To stay inside the budget the
``iout`` bench steps 25 mV instead of 10 mV (about 50 s a run on the
extracted netlist instead of 137 s; it still lands on +-50 mV) and the
``mc`` bench reads the asymmetry from three points a direction and the
offset from two chord steps. A clean clone of commit bb28fd2 ran
``.ci/run`` under ``taskset -c 0,1`` with an empty HOME and ``CI=true``:

===================================  ==========
stage                                2 cores
===================================  ==========
install (pip, editable)              6 s
netlists and layout                  1 s
pytest (982 tests, 8 xfails)         247 s
``make check-prediction``            56 s
``signoff run``: spec                1,670 s
``signoff run``: faults              387 s
total                                2,374 s
===================================  ==========

CI now takes 40 minutes on 2 cores. The clone of commit 651f637 (the gm
bench and the prediction check, before the ``mc`` bench) took 1,306 s.

With noopiter and a fourth fault
--------------------------------

Every operating point of the extracted netlist fails Newton's direct
iteration before gmin stepping converges it. Commit 8916dd6 sets
``option noopiter`` in the ``mc`` deck, so each point goes to the stepping at
once: one extracted sample at tt_vmin took 27.9 s instead of 36.7 s on one
core, with the same printed figures (a scratch copy of the sample's deck run
by hand both ways). In the ``signoff sim`` of two samples on the committed
bench, two figures moved in their last digits (gain at 10 nA by 0.0008 dB,
quiescent current by 3e-7 of itself). Commit 19397a4 adds a fourth fault
entry, so the faults check rebuilds and reruns the spec once more.

A clean clone of commit 19397a4 ran ``.ci/run`` under ``taskset -c 0,1``
with an empty HOME and ``CI=true`` on 2026-12-24, while ``make yield`` ran
on the other six cores of the machine:

===================================  ==========
stage                                2 cores
===================================  ==========
install (pip, editable)              6 s
pytest (982 tests, 8 xfails)         195 s
``make check-prediction``            45 s
``signoff run``: spec                1,557 s
``signoff run``: faults (4)          479 s
total                                2,289 s
===================================  ==========

CI takes 38 minutes on 2 cores, 22 minutes inside the budget. The
``noopiter`` option is set only in the ``mc`` deck; the ``iout``, ``gm`` and
``ac`` decks were not changed or timed with it.

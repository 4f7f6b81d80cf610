CI budget
=========

``.ci/run`` must end within 60 minutes on a 2-core machine. We measured it
twice on 2026-12-23, each time in a clean clone of commit 6733b5c with an
empty HOME and ``CI=true``: once on all 8 cores of the session's machine, and
once under ``taskset -c 0,1``, which holds the whole run to two cores.

Stage times
-----------

=======================================  ==========  ==========
stage                                    8 cores     2 cores
=======================================  ==========  ==========
tool check                               0 s         0 s
install (pip, editable)                  7 s         5 s
netlists (xschem, OTA and 3 benches)     under 1 s   under 1 s
layout (Magic script to GDS)             1 s         1 s
pytest (38 tests)                        41 s        39 s
``signoff run`` ota_sky130               92 s        259 s
total                                    148 s       309 s
=======================================  ==========  ==========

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

=======================================  ==========  ==========
stage                                    8 cores     2 cores
=======================================  ==========  ==========
install (pip, editable)                  5 s         5 s
netlists and layout                      1 s         1 s
pytest (484 tests, 2 xfails)             87 s        76 s
``signoff run`` ota_sky130               79 s        219 s
total                                    177 s       306 s
=======================================  ==========  ==========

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

=======================================  ==========  ==========
stage                                    6 cores     2 cores
=======================================  ==========  ==========
install (pip, editable)                  5 s         6 s
netlists and layout                      1 s         1 s
pytest (777 tests, 4 xfails)             146 s       141 s
``signoff run`` ota_sky130               446 s       931 s
total                                    603 s       1,085 s
=======================================  ==========  ==========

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

=======================================  ==========
stage                                    2 cores
=======================================  ==========
install (pip, editable)                  6 s
netlists and layout                      1 s
pytest (982 tests, 8 xfails)             247 s
``make check-prediction``                56 s
``signoff run``: spec                    1,670 s
``signoff run``: faults                  387 s
total                                    2,374 s
=======================================  ==========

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

=======================================  ==========
stage                                    2 cores
=======================================  ==========
install (pip, editable)                  6 s
pytest (982 tests, 8 xfails)             195 s
``make check-prediction``                45 s
``signoff run``: spec                    1,557 s
``signoff run``: faults (4)              479 s
total                                    2,289 s
=======================================  ==========

CI takes 38 minutes on 2 cores, 22 minutes inside the budget. The
``noopiter`` option is set only in the ``mc`` deck; the ``iout``, ``gm`` and
``ac`` decks were not changed or timed with it.

Extracted operating points
--------------------------

Until commit bae3d60 almost every operating point of the RC-extracted
netlist failed Newton's direct iteration and converged only through
ngspice's gmin stepping, at about 30 times the cost of one iteration of the
schematic. The resistor network sets the cost of an iteration (1,771
equations against the schematic's 156); the failures came from the
orientation of the devices. Magic lists the terminal of a finger with the
larger x as its drain, so in a diffusion shared by fingers of one device every other
finger came out with drain and source exchanged, 73 of the 143 fingers.

One ``mc`` deck of the old layout (tt_vmin, seed 1, commit aae1c78), cut to
two operating points at Ib = 1 and 2 nA, run on one core:

==================================================  ==========  =========  =============
netlist                                             iterations  analysis   gmin stepping
==================================================  ==========  =========  =============
as extracted                                        601         6.28 s     both points
the 73 reversed fingers listed the other way round  29          0.56 s     none
all of them put back but NMOS, or but PMOS          590, 593               both
all put back but one device's fingers, each of 21   28 to 651
==================================================  ==========  =========  =============

Left reversed alone, eight devices cost nothing (MN5, MN5C, MB1, MBNB, MP3,
MP4, MT, MTC: 28 to 30 iterations), MP3C, MN4 and MP4C cost 44 to 109, MN4C,
MRC and MP2C 330 to 449, and each of M1, M2, MP1, MP2, MP1C, MR and MBNA
570 to 651, as many as all 73. An 11-point DC sweep of Vd at 10 mV steps,
where each point starts from the last, took 4,071 iterations and 40.6 s (gmin
stepping at every point) as extracted and 165 iterations and 1.8 s with the
fingers put back; the currents agreed within 1e-6 of themselves. On the
mended layout (the deck of ``mc`` sample 1 at tt_vmin from ``signoff sim``
at commit bae3d60), KLU (``.option klu``) failed dynamic gmin, true gmin and
source stepping at the first point, and ``option noopiter`` on it took
3,698 iterations and 40.8 s for one ``mc`` sample against 652 and 8.4 s
without.

The layout script (``layout/sky130/sym_cascode_ota.tcl``) now draws every
finger with its drain on the side Magic lists as drain, so fingers share a
diffusion only along a series stack (the cascode-bias stacks) and next to a
dummy on the rail. The MRC and MTC cascodes get a row of their own. The
area grew from 7,986 to 8,746 um2, the drain junctions at an island end
from 0.29 to 0.58 um2 a finger. At 85 C and Ib = 100 pA the extra
junction leakage at OUT shifts Iout by about -6.4 pA, so the 100 pA
stretch rows lose ground at ss (``README.md``, ``signoff/pending``).
``python3 -m pongm.orientation`` counts the orientation on ``signoff
extract``'s netlist; ``tests/test_orientation.py`` holds the layout to 143 forward fingers and none reversed, and on the old
layout the same check finds 73 reversed.

Cold operating points
---------------------

ngspice starts every ``op`` and ``ac`` analysis, and the first point of
every ``dc`` sweep, from the devices' own initial guess, so only the points
inside one DC sweep carry the last solution. With the orientation mended
(the ``op`` and ``iout`` decks of the CI run of d7cada2, rerun with a cold
operating point at each Ib, and a DC sweep of a pwl bias source added to
the ``mc`` deck of sample 1), a cold operating point of the extracted OTA takes 11 to 21 iterations at
most biases, but some still fail or wander: with the pair fully steered at
Vd = +-100 mV (about 300 iterations, gmin stepping), and at some corners and
currents for no visible reason (tt_vmin at 20 nA: 266 iterations; ss_vmin
at 50 nA: 162; ss_vmax at 50 nA: 167). Continuation does not always help:
a DC sweep of the bias from 10 to 20 nA at tt_vmin needed gmin stepping at
five of its ten steps. So the benches cut the number of analyses:

=========  ==========================================  ==================================
bench      before (aae1c78)                            now
=========  ==========================================  ==================================
``iout``   two sweeps from +-100 mV, 9 points each     two sweeps from +-50 mV, 5 points
``ac``     two analyses at each Ib (Gm, then gout)     one: Vd in phase, OUT in quadrature
``mc``     19 analyses, ``noopiter``                   11 analyses
``gm``     one analysis at each Ib                     unchanged
``op``     one operating point                         unchanged
=========  ==========================================  ==================================

One AC analysis gives both Gm and the output conductance when Vd drives in
phase and OUT in quadrature: the real part of I(Vout) is Gm and the
imaginary part the output conductance. At 1 mHz the phase of Gm through the
internal poles (near 1 kHz at 1 nA) put 1.3 % of the output conductance
into the imaginary part (85.84 dB against 85.97 dB); at 1 uHz it is about
1e-5, and in one sample (``mc`` sample 1 at tt_vmin, the layout of
bae3d60) the gain agreed with the two-analysis figure
within 0.0004 dB.
The ``mc`` bench takes the offset's first chord step from Iout at Vd = 0
of its upward sweep and the Gm at 1 nA of its Gm loop, which saves two
more cold points.

Second simulation of the changed benches
----------------------------------------

``python3 -m pongm.bench_compare BENCH --before aae1c78 --corner tt_vmin
--corner ss_vmin --samples 10`` runs a bench's deck of commit aae1c78 and
the deck as committed through ``signoff sim`` on the same extracted layout
and seeds, and holds each figure to its tolerance: currents, Gm and the
quiescent current within 0.1 %, gains within 0.05 dB, the offset within
1 uV. The ``iout`` runs are at Ib = 1 nA. On commit 46988fc, worst over the
20 samples of each bench:

=========  ==========================  ==============  =============  ============
bench      currents and Gm             gain            offset         verdict
=========  ==========================  ==============  =============  ============
``iout``   6.7e-5 %                                                   within
``ac``     (Ib only) 0 %               0.0008 dB                      within
``mc``     2.7e-4 %                    0.0047 dB       0.18 uV        within
=========  ==========================  ==============  =============  ============

Run times
---------

``python3 -m pongm.deck_time`` reruns a signoff run folder's deck on one
core and reports ngspice's own load time (netlist reading, subcircuit and
parameter expansion, parsing) apart from the analysis. The runs below are
folders of the two CI runs on 2 cores, before (aae1c78) and after
(d695f87), each rerun on one core of its own (``taskset -c 0``):

============================  ========  ========  =========  =========  ==========
run                           load      before    after      before     after
                                        analysis  analysis   iter.      iter.
============================  ========  ========  =========  =========  ==========
``op`` tt_vmin, 10 nA         1.5 s     1.00 s    0.27 s     100        13
``iout`` tt_vmin, 1 nA        1.0 s     58.8 s    2.10 s     5,854      150
``iout`` ss_vmin, 1 nA        1.1 s     47.4 s    1.91 s     4,778      140
``gm`` tt_vmin                1.0 s     10.3 s    4.74 s     1,155      332
``gm`` ss_vmin                1.0 s     14.5 s    5.03 s     1,449      321
``ac`` tt_vmin                1.1 s     20.7 s    5.53 s     2,310      332
``ac`` ss_vmin                1.0 s     32.0 s    5.16 s     2,898      321
``mc`` tt_vmin, sample 1      1.1 s     44.7 s    6.53 s     4,676      377
``mc`` tt_vmin, sample 2      1.0 s     42.1 s    7.52 s     4,408      376
============================  ========  ========  =========  =========  ==========

The load time is the same before and after, 1.0 to 1.6 s a run. One
extracted ``mc`` sample went from 43 to 46 s of a core to 7.6 to 8.7 s,
its load included. A few operating points still need gmin stepping (one in
each ``gm``, ``ac`` and ``mc`` run above, two in the ``iout`` run at ss_vmin
and 100 pA, which takes 10.1 s).

``.ci/run`` on a clean clone with an empty HOME and ``CI=true`` on two
cores, before at commit aae1c78 (``taskset -c 0,1``) and after at commit
d695f87 (``taskset -c 3,4``), on 2026-12-24; other work ran on the
machine's other cores both times:

=======================================  ==========  ==========
stage                                    before      after
=======================================  ==========  ==========
install (pip, editable)                  6 s         7 s
netlists and layout                      1 s         2 s
pytest                                   199 s       258 s
``make check-prediction``                57 s        51 s
``signoff run``: drc, lvs, pex           13 s        13 s
``signoff run``: spec                    1,531 s     375 s
``signoff run``: faults (4)              380 s       90 s
``signoff run`` in all                   1,912 s     466 s
total                                    2,179 s     789 s
=======================================  ==========  ==========

The sky130 ``signoff run`` now takes 7.8 minutes on 2 cores, inside the 10
minutes that the SG13G2 layout waits for. pytest grew by the orientation
test, which runs ``signoff extract``, and by the tests of this change
(1,046 tests and 8 listed xfails). The first clean clone after the
orientation repair alone (d7cada2, ``iout`` from +-100 mV and two AC
analyses a current) took 1,028 s, of which ``signoff run`` 725 s (spec
552 s, faults 172 s).

With the SG13G2 OTA on its schematic
------------------------------------

The SG13G2 OTA adds a second ``signoff run`` (every row on the schematic,
no layout yet) and two checks of our own in pytest: the start-up ramp at
eight conditions, once on the OTA and once on the review's loop, and the
headroom operating points at eight conditions and six currents. Both carry
their operating points from 27 C by a temperature sweep in 1 C steps, which
costs most at the -40 C corners. ``.ci/run`` on a clean clone of 656fac0
with an empty HOME and ``CI=true`` under ``taskset -c 0,1``, on
2026-12-25 with other work on the machine's other cores:

=======================================  ==========
stage                                    time
=======================================  ==========
install (pip, editable)                  6 s
netlists and layout, both kits           1 s
pytest (1,232 tests, 9 listed xfails)    486 s
``make check-prediction``                44 s
``signoff run`` sky130 OTA               367 s
``signoff run`` SG13G2 OTA               94 s
total                                    1,002 s
=======================================  ==========

Of pytest, the headroom check took 116 s and the two start-up tests 105 s
on 2 cores in a separate run (``--durations``). The SG13G2 ``signoff run``
will grow with its layout, its ``gm`` and ``mc`` rows and its faults.

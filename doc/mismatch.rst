Mismatch coefficients
=====================

The sizer turns a yield target into matching area, so it needs the spread
of every matched pair at the size it has in mind. We take that spread from
the kits' own statistical models: the ``tt_mm`` section of
``sky130.lib.spice`` and the ``mos_tt_mismatch`` section of
``cornerMOSlv.lib``. ``make mismatch`` (``python3 -m pongm mismatch``)
simulates 1,000 device pairs by Monte Carlo at every node of a grid of W
and L per kit and writes σ(ΔVT) and σ(Δβ/β) of each node to
``designs/<kit>/mismatch.json``. Every figure here is for the difference
within a pair, which is what an input pair or a mirror sees.

The record holds one sigma per measured geometry and no single A for all
sizes. On the sky130 NMOS the kit scales the VT mismatch by a geometry
factor, so σ·√(WL) runs from 7.0 mV·um at 1/0.5 um to 4.6 mV·um at the largest
sizes, and a Pelgrom line fitted over all of them (5.3 mV·um) would be
about 9 % high for the hand-sized input pair at 4/8 um (4.87 mV·um).

Lookup
------

The sizer asks for the sigma of one device of a given W and L:

.. code-block:: python

   from pongm import mismatch

   found = mismatch.sigma("sky130", "sky130_fd_pr__nfet_01v8", 4, 8)
   found.dvt_mv       # 0.861, sigma of the pair's dVT in mV
   found.dbeta_pct    # 0.0394, sigma of the pair's dbeta/beta in %

   a_vt, a_beta = mismatch.coefficients("sky130", "sky130_fd_pr__nfet_01v8", 4, 8)
   # 4.87 mV um and 0.223 % um, sigma times sqrt(WL) at that size

``sigma_from(record, device, width_um, length_um)`` does the same on a
record already read with ``load(kit)``, which saves reading the file for
every candidate size.

Between nodes we interpolate A = σ·√(WL) bilinearly in log W and log L
and divide by √(WL) of the size asked for. A node gives back its own
recorded sigmas exactly. A W or L outside the grid is refused with an
error that names the grid's range, never answered from the nearest node,
and so is a W or L that is zero, negative, not finite, a boolean or not a
number. On the sky130 NMOS, whose A varies most, the interpolation is at
most 2.3 % off the model's own geometry factor, in the cell of W 1 to 2 um
and L 0.5 to 1 um, and under 1 % wherever W is 2 um or more and L 1 um
or more.

W and L here are those of one device drawn as one finger. A device built
from fingers is looked up as described next.

Fingers and segments
--------------------

The sky130 geometry factor follows the finger, not the device. Each finger
draws its own VT with the factor of its own W and L. By the model text,
pairs of 64 um² have σ·√(WL) of 5.86 mV·um as 16 fingers of 1/4 um, 5.23
as 8 fingers of 2/4 um and 4.72 as one 8/8 um device. The sizer
therefore builds every device from fingers of a table width and length,
and takes the spread of the finger's own node:

.. code-block:: python

   record = mismatch.load("sky130")
   mismatch.device_sigma(record, "sky130_fd_pr__nfet_01v8", 2, 4, fingers=8)
   # Sigma(dvt_mv=0.640, dbeta_pct=0.0269): 1.81 mV over sqrt(8)
   mismatch.pair_sigma(record, "sky130_fd_pr__nfet_01v8", 1, 4, 4, 1)
   # Sigma(dvt_mv=2.27, ...): 2.87 mV times sqrt((1/4 + 1)/2)

``device_sigma(record, device, width_um, length_um, fingers, segments=1)``
gives the spread of a pair of equal devices, each of ``fingers`` fingers
in parallel and each finger of ``segments`` segments in series, every
segment W by L. Both figures are the finger's pair sigma divided by
√(fingers·segments). ``pair_sigma(record, device, width_um, length_um,
fingers_a, fingers_b, segments=1)`` gives the spread of the difference of
two devices of the same finger with different finger counts, as in a
mirror of ratio 1:4. One device alone has the finger's pair sigma over
√(2·fingers·segments), and the two variances add, so the result is the
finger's pair sigma times √((1/fingers_a + 1/fingers_b)/2) over
√segments. Equal counts give ``device_sigma``.

W must be a finger width of the lookup tables (sky130 1 and 2 um, SG13G2
1 and 4 um) and L a table length, both taken from ``pongm.lut``. Every such
finger is a node of both records, so no interpolation takes place. Any
other W or L is refused, and so is a record that lacks the node. Finger
and segment counts must be whole numbers of at least 1. Zero, negative
numbers, floats (2.0 included) and booleans are refused.

Method
------

Each ngspice run holds 200 pairs of one device at one W and L, 400
instances in all. Each instance draws its own mismatch when the netlist is
read, so every member is a real draw of the kit's model. Every run has its
own seed, set by ``.option seed=N``, and the 1,000 pairs of a node take
five runs. All members share one gate, which is swept in 5 mV steps from
−0.3 V to the nominal supply (1.8 V on sky130, 1.2 V on SG13G2) with 0.1 V
on every drain, at 27 °C and ``gmin=1e-15 abstol=1e-15``. The PMOS biases
are the same with their signs turned. Every run has one thread and its own
folder, with the kit's ``.spiceinit`` and ``set num_threads=1``. Runs go to
up to ``--jobs`` workers and their results are put back in a fixed order,
so the record never depends on the scheduling.

The gate is driven through 1 kS, as in the lookup decks. With a voltage
source, the summed tunnelling current of 400 large SG13G2 PMOS did not
settle to abstol near Vgs = 0 and forced minutes of gmin and source
stepping per run. The gate now moves by nanovolts, and the record counts
every stepping note (none in the runs below).

From each pair we take two figures:

* ΔVT is the difference of the gate voltages at which the two members carry
  1 nA per square (1 nA·W/L), interpolated in log current. That point is in
  weak inversion at every node (a slope factor of 1.38 to 1.93 on sky130
  and 1.21 to 1.50 on SG13G2), so the difference is the gate offset a
  subthreshold pair sees.
* Δβ/β is the log ratio of the two currents at the nominal supply, in the
  linear region, plus gm/ID times ΔVT. The second term takes out the part
  of the current ratio that ΔVT explains, with gm/ID from the same sweep.

Each run is checked before its numbers are used. The spread of both
figures must be above zero, two seeds must give different draws, and the
first run of each device is run again with its own seed and must give
exactly the same draws. Each device owns a block of 1,000 seeds, so the
first device of a kit takes seeds from 1 and the second from 1001 (to 140
and 1140 on sky130, to 105 and 1105 on SG13G2), and no seed is used twice.

The grid holds the tables' finger widths (sky130 1 and 2 um, SG13G2 1 and
4 um) and lengths, with widths up to 10 um for one-device geometries:

==============================  ==================  ==================================
kit and device                  W (um)              L (um)
==============================  ==================  ==================================
sky130                          1, 2, 4, 10         0.5, 1, 2, 4, 8, 16, 20
ihp-sg13g2, thin oxide          1, 4, 10            0.13, 0.25, 0.5, 1, 2, 4, 10
ihp-sg13g2, ``sg13_hv_nmos``    1, 4, 10            0.45, 1, 2, 5, 10, 20
==============================  ==================  ==================================

The SG13G2 study of narrow series stacks (section 2.1 of the
architecture) used 0.15 um widths, which are below this grid and are
refused until they are measured.

Record
------

The record's format is 2. ``load(kit)`` checks every field. Each device
entry lists its grid axes, which must rise strictly, and one row per node
in the order W first, so the rows form the full grid. Every sigma, error,
width, length and area must be a finite number above zero, never a
boolean, and the pair count a whole number equal to the method's. A
record of the first format, with one A per device, is refused with a
request to run ``make mismatch``.

Each device also carries the Pelgrom line σ = A/√(WL) fitted through the
origin with weights 1/x² (so A is the mean of σ·√(WL) over the nodes),
with an intercept fit beside it. It is a summary for reading the record
and is not used for sizing.

Results
-------

σ(ΔVT) of a pair in mV, each known to ±2.2 % (1,000 pairs):

``sky130_fd_pr__nfet_01v8``

======  ======  ======  ======  ======  ======  ======  ======
W \\ L  0.5     1       2       4       8       16      20
======  ======  ======  ======  ======  ======  ======  ======
1       9.84    6.44    4.24    2.87    2.10    1.43    1.24
2       5.89    3.95    2.69    1.81    1.30    0.932   0.824
4       3.84    2.59    1.81    1.23    0.861   0.601   0.542
10      2.31    1.54    1.11    0.746   0.526   0.366   0.331
======  ======  ======  ======  ======  ======  ======  ======

``sky130_fd_pr__pfet_01v8``

======  ======  ======  ======  ======  ======  ======  ======
W \\ L  0.5     1       2       4       8       16      20
======  ======  ======  ======  ======  ======  ======  ======
1       11.6    8.37    5.84    4.05    2.96    1.99    1.82
2       7.93    5.88    4.17    2.91    2.10    1.43    1.31
4       5.79    4.38    3.01    2.11    1.41    1.07    0.940
10      3.68    2.57    1.84    1.34    0.942   0.686   0.573
======  ======  ======  ======  ======  ======  ======  ======

``sg13_lv_nmos``

======  ======  ======  ======  ======  ======  ======  ======
W \\ L  0.13    0.25    0.5     1       2       4       10
======  ======  ======  ======  ======  ======  ======  ======
1       15.5    11.4    7.72    5.51    3.88    2.82    1.69
4       7.89    5.90    3.82    2.67    1.90    1.34    0.888
10      5.53    3.66    2.52    1.66    1.22    0.863   0.562
======  ======  ======  ======  ======  ======  ======  ======

``sg13_lv_pmos``

======  ======  ======  ======  ======  ======  ======  ======
W \\ L  0.13    0.25    0.5     1       2       4       10
======  ======  ======  ======  ======  ======  ======  ======
1       8.72    6.21    4.51    3.11    2.26    1.60    1.04
4       4.46    3.01    2.18    1.57    1.06    0.799   0.532
10      2.87    1.97    1.36    0.990   0.697   0.483   0.302
======  ======  ======  ======  ======  ======  ======  ======

σ(Δβ/β) of a pair in %, on SG13G2:

``sg13_lv_nmos``

======  ======  ======  ======  ======  ======  ======  ======
W \\ L  0.13    0.25    0.5     1       2       4       10
======  ======  ======  ======  ======  ======  ======  ======
1       1.91    1.47    1.14    0.906   0.730   0.663   0.576
4       1.44    1.02    0.698   0.442   0.309   0.231   0.182
10      1.40    0.892   0.588   0.325   0.200   0.141   0.0909
======  ======  ======  ======  ======  ======  ======  ======

``sg13_lv_pmos``

======  ======  ======  ======  ======  ======  ======  ======
W \\ L  0.13    0.25    0.5     1       2       4       10
======  ======  ======  ======  ======  ======  ======  ======
1       2.79    1.31    0.912   0.679   0.593   0.547   0.517
4       2.82    1.13    0.617   0.367   0.240   0.179   0.152
10      2.89    1.05    0.552   0.288   0.171   0.108   0.0764
======  ======  ======  ======  ======  ======  ======  ======

The spread of σ·√(WL) over each grid, with the Pelgrom summary:

=============================  ===============  ===============  ==================
device                         σ·√(WL) of ΔVT   summary A_VT     σ·√(WL) of Δβ/β
                               (mV·um)          (mV·um)          (%·um)
=============================  ===============  ===============  ==================
``sky130_fd_pr__nfet_01v8``    4.63 to 6.96     5.32 ± 0.11      0.22 to 0.34
``sky130_fd_pr__pfet_01v8``    7.93 to 8.76     8.29 ± 0.04      0.19 to 0.26
``sg13_lv_nmos``               5.24 to 6.30     5.57 ± 0.05      0.69 to 1.82
``sg13_lv_pmos``               3.00 to 3.36     3.14 ± 0.02      0.64 to 3.29
=============================  ===============  ===============  ==================

``sg13_hv_nmos``

======  ======  ======  ======  ======  ======  ======
W \\ L  0.45    1       2       5       10      20
======  ======  ======  ======  ======  ======  ======
1       14.7    9.54    7.01    4.62    3.14    2.30
4       7.79    4.92    3.52    2.28    1.53    1.11
10      5.46    3.09    2.29    1.40    1.02    0.722
======  ======  ======  ======  ======  ======  ======

The thick-oxide NMOS reads the ``mos_tt_mismatch`` section of
``cornerMOShv.lib``, whose member ``delvto`` has 7 mV·um (3.9 mV·um for the
thin-oxide NMOS), so its σ·√(WL) of ΔVT is 9.53
to 11.58 mV·um with a Pelgrom summary of 10.11 ± 0.10 mV·um, nearly twice
that of ``sg13_lv_nmos``. σ(Δβ/β)·√(WL) runs from 0.84 to 2.51 %·um. At
1 nA per square its slope factor is 1.34 to 1.38, so every node is in weak
inversion. Its entry names its own ``model_line`` and ``section``, and the
record's ``model_hashes`` hold the files of both libraries.

The sky130 NMOS varies most. Its model multiplies the VT mismatch by
(0.064/L + 0.992)(0.245/W + 0.965)(0.056/(WL) + 0.999), with W and L in
um, which is 1.51 at 1/0.5 um and 1.03 at 4/8 um. The other sky130
spreads follow the Pelgrom law within their sampling error.

The sky130 models vary VT alone. Their β spread is a side effect of VT,
and at every node the sky130 Δβ correlates with ΔVT at −1.00, so it must
not be added to ΔVT in quadrature. On SG13G2 the model also draws the
mobility factor ``factuo`` and absolute W and L errors. The 2 nm L error
matters at short L, where VT rolls off: at L = 0.13 um it moves each NMOS
member's VT by about 1.9 mV, independently of W. It also dominates Δβ/β there,
so σ(Δβ/β)·√(WL) is far from constant, and ΔVT and Δβ correlate at up
to +0.46 (NMOS, 10/0.13 um). From L = 0.5 um up the two are
uncorrelated on SG13G2 (within ±0.13).

Second method
-------------

The hand-sized input pair (sky130 NMOS, W = 4 um, L = 8 um) was measured a
second way: 1,000 pairs of diodes, each member fed 0.5 nA by its own
source, the spread taken from the Vgs difference at one operating point,
with seeds 7001 to 7005, which the record does not use. The generator
``tests/cases/mismatch/diode_pairs.py`` wrote
``tests/cases/mismatch/diode_pairs_sky130_nfet_W4_L8.json`` with every
pair's difference (command ``python3 tests/cases/mismatch/diode_pairs.py
--jobs 4`` at commit dd54aef).

==========================  ==================
source                      σ(ΔVT) at 4/8 um
==========================  ==================
record (swept gate)         0.861 ± 0.019 mV
diode pairs                 0.865 ± 0.019 mV
model text                  0.862 mV
==========================  ==================

The test requires the looked-up sigma at 4/8 um within 5 % of the diode
pairs.

Devices of 8 fingers were measured the same way, to check the finger
lookup and the finger factor itself. Each member is 8 instances of the
sky130 NMOS of W = 2 um and L = 4 um in parallel, each with its own
mismatch draw (no ``m=``, which ngspice can drop), fed 4 nA (1 nA per
square) by one source. There are 2,000 pairs, 50 to a run, with seeds
7101 to 7140. The generator ``tests/cases/mismatch/finger_pairs.py``
reuses the diode pair decks and wrote
``tests/cases/mismatch/finger_pairs_sky130_nfet_8x2_L4.json`` (command
``python3 tests/cases/mismatch/finger_pairs.py --jobs 3`` at commit
aa70a51, 171 s of wall time on three cores). The run time of a deck grows
faster than its instance count, so small runs are cheaper.

===================================  ===================  ==============
source                               σ(ΔVT), 8 × 2/4 um   σ·√(64 um²)
===================================  ===================  ==============
finger pairs                         0.667 ± 0.011 mV     5.34 mV·um
``device_sigma`` (node 2/4 over √8)  0.640 mV             5.12 mV·um
model text, by finger                0.654 mV             5.23 mV·um
record as one 8/8 um device          0.593 mV             4.74 mV·um
model text as one 16/4 um device     0.586 mV             4.69 mV·um
===================================  ===================  ==============

The test requires ``device_sigma`` within 8 % of the finger pairs, three
standard errors of the ratio (1.6 % for the pairs, 2.2 % for the node).
The lookup is 4.0 % low. The record read as one 8/8 um device is 12.5 %
off and fails the same check, as does a record with every sigma doubled
or halved. We used 2,000 pairs rather than 400 because the finger factor
at this size is about 11 %, which 400 pairs (3.5 % each) could not tell apart
from a device of the same area.

Hand check
----------

The hand check (``tests/test_mismatch_hand.py``) reads the kits' model
files and works out the expected pair sigma at every node of a record. It
first checks that the mismatch expressions still read as below. A record
passes when every sigma is within 15 % of its expected value. The Monte
Carlo error of a node is 2.2 %, and 15 % still catches a factor of √2
either way (one member taken for the pair), and so also a factor of 2. A
copy of the committed records with every sigma times √2, or over √2,
fails at every node, and records made at 1.149 and 0.851 times the
expected values pass where 1.151 and 0.849 fail.

On sky130, ``tt_mm`` sets ``MC_MM_SWITCH = 1`` and ``mismatch_factor = 1``,
and each member's ``delvto`` carries
``sw_mm_vth0_<device>·mismatch_factor·MC_MM_SWITCH·AGAUSS(0,1,1)/sqrt(l·w·mult)``
with l and w in um (3.356 mV·um for the NMOS, 5.856 mV·um for the PMOS).
The NMOS multiplies this by the geometry factor above, the PMOS does not.
A pair has √2 times the sigma of one member. Every sky130 node lies
within 0.96 to 1.06 of its expected value.

On SG13G2 each member draws
``delvto = agauss(0, <device>_delvto_mm/sqrt(m·l·w·1e12), 1)``, ``factuo``
the same way around 1, and W and L with absolute sigmas of 4 nm and 2 nm.
The effect of W, L and ``factuo`` on the two figures depends on the
device's short-channel behaviour, so the check takes it from a nominal
simulation: a copy of the kit's instance with the four draws as
parameters, stepped up and down one at a time, swept as in the record's
runs. Each draw's sigma times the figure's sensitivity to it, added in
quadrature, gives the expected sigma. Every SG13G2 node lies within 0.95 to
1.07 of it for ΔVT and 0.95 to 1.05 for Δβ/β. With ``delvto`` alone, as
the first format's check had it, the NMOS at 10/0.13 um would be 14 %
over and the short-L β spreads up to 40 % off.

The finger pairs are checked against the model text as well. They must lie
within 5 % of the finger's pair sigma over √8 (three standard errors of
2,000 pairs) and more than 5 % above one 16/4 um device. They are 2.0 %
above the first and 13.8 % above the second.

Run
---

The records were made by ``python3 -m pongm mismatch --jobs 4`` (``make
mismatch JOBS=4``) on 2026-12-24 with ngspice-45, from a clean checkout of
commit 85760a8, which each record names. The run took 646 s of wall time
and 42 min of CPU on four of the machine's 8 cores, shared with other
work: 280 runs for sky130 in 513 s, then 210 for SG13G2. Each record holds
the command, date and commit, the seeds of every node, the sample counts,
the per-node sigmas with their errors, ngspice's version and the hashes of
every model file read. On SG13G2 the OSDI files named in the kit's
``.spiceinit`` are hashed as well.

The ``sg13_hv_nmos`` entry was made later by
``taskset -c 6,7 python3 -m pongm mismatch --kit ihp-sg13g2 --jobs 2 --quiet``
on 2026-12-25 at commit 66f0591, which the SG13G2 record now names. That
run remade the whole SG13G2 record (300 runs, 413 s of wall time on two
cores shared with a fit), and both thin-oxide entries came out identical to
those of commit 85760a8, field for field. The thick-oxide NMOS has seeds
from 2001 to 2090, needed no stepping, and lies within 0.96 to 1.06 of the
hand check for ΔVT and 0.97 to 1.04 for Δβ/β.

CI does not repeat this run. It checks every field of the committed
records, the lookup against a known surface, the grid's edges and sizes
just past them, the hand check above with its √2 copy, the record at
4/8 um against the diode pairs, and the finger lookup against the finger
pairs with its scaled copies. It runs 8 pairs on sky130 twice with one
seed and once with another, re-runs the first four diode pairs of the
fixture and the first three finger pairs, and runs the SG13G2 sensitivity
probe, a few seconds in all.

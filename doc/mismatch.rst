Mismatch coefficients
=====================

The sizer needs A_VT and A_β of every device to turn a yield target into
matching area. We take them from the kits' own statistical models: the
``tt_mm`` section of ``sky130.lib.spice`` and the ``mos_tt_mismatch`` section
of ``cornerMOSlv.lib``. ``make mismatch`` (``python3 -m pongm mismatch``)
simulates device pairs by Monte Carlo at five gate areas, fits the Pelgrom
line σ = A/√(WL) and writes ``designs/<kit>/mismatch.json``. Every
coefficient here is for the difference within a pair, which is what an
input pair or a mirror sees.

Method
------

Each ngspice run holds 200 pairs of one device at one W and L, 400
instances in all. Each instance draws its own mismatch when the netlist is
read, so every member is a real draw of the kit's model. Every run has its
own seed, set by ``.option seed=N``, and 1,000 pairs per area take five
runs. All members share one gate, which is swept in 5 mV steps from −0.3 V
to the nominal supply (1.8 V on sky130, 1.2 V on SG13G2) with 0.1 V on
every drain, at 27 °C and ``gmin=1e-15 abstol=1e-15``. The PMOS biases are
the same with their signs turned. Every run has one thread and its own
folder, with the kit's ``.spiceinit`` and ``set num_threads=1``. Runs go to
up to ``--jobs`` workers and their results are put back in a fixed order,
so the record never depends on the scheduling.

The gate is driven through 1 kS, as in the lookup decks. With a voltage
source, the summed tunnelling current of 400 large SG13G2 PMOS (10/5 um)
did not settle to abstol near Vgs = 0, and each run took about two minutes
of gmin and source stepping instead of two seconds. The gate now moves by
nanovolts, and the record counts every stepping note (none in the runs
below).

From each pair we take two figures:

* ΔVT is the difference of the gate voltages at which the two members carry
  1 nA per square (1 nA·W/L), interpolated in log current. That point is in
  weak inversion on both kits (a slope factor of 1.4 to 1.9 on sky130 and
  1.2 to 1.3 on SG13G2), where the current depends on Vgs − VT alone, so
  the difference is the VT mismatch itself.
* Δβ/β is the log ratio of the two currents at the nominal supply, in the
  linear region, plus gm/ID times ΔVT. The second term takes out the part
  of the current ratio that ΔVT explains, with gm/ID from the same sweep.

Each run is checked before its numbers are used. The spread of both
figures must be above zero, two seeds must give different draws, and the
first run of each device is run again with its own seed and must give
exactly the same draws.

The five areas span 0.5 to 50 um², with W and L both varied:

======  ======  ========
W (um)  L (um)  WL (um²)
======  ======  ========
1       0.5     0.5
2       1       2
2.5     2       5
4       4       16
10      5       50
======  ======  ========

Line fit
--------

The line goes through the origin. Both kits write their mismatch as a sigma
over √(WL), and neither has an area-independent term, so a line with an
intercept would only trade precision for a floor that the models do not
have. Each σ is known to the same relative error (1/√(2(N − 1)), 2.2 % for
1,000 pairs), so the points are weighted by 1/x², with x = 1/√(WL). The
fitted A is then the mean of σ·√(WL) over the five areas.

The record gives three errors for every coefficient. The standard error
comes from the scatter of σ·√(WL) about that mean, so it includes any
departure from the Pelgrom law. The sampling error is what 1,000 pairs
alone would give. The residuals of each area are given in percent. As a
check on the origin, the record also holds the same weighted fit with an
intercept.

Results
-------

The errors are the standard errors of the fit.

=============================  ==========  ===============  ===============  ================
device                         kit         A_VT (mV·um)     A_β (%·um)       intercept (mV)
=============================  ==========  ===============  ===============  ================
``sky130_fd_pr__nfet_01v8``    sky130      5.49 ± 0.40      0.260 ± 0.021    −0.26 ± 0.13
``sky130_fd_pr__pfet_01v8``    sky130      8.30 ± 0.06      0.227 ± 0.010    0.04 ± 0.02
``sg13_lv_nmos``               ihp-sg13g2  5.53 ± 0.04      0.865 ± 0.020    −0.01 ± 0.02
``sg13_lv_pmos``               ihp-sg13g2  3.15 ± 0.02      0.690 ± 0.012    0.01 ± 0.01
=============================  ==========  ===============  ===============  ================

The intercept column is the A_VT fit with an intercept. Three of the four
are within 1.6 standard errors of zero.

The sky130 NMOS is the exception, and its large standard error has the
same cause. Its model multiplies the VT mismatch by a geometry factor,
(0.064/L + 0.992)(0.245/W + 0.965)(0.056/(WL) + 0.999) with W and L in um,
which is 1.51 at 1/0.5 um and 0.99 at 10/5 um. So σ·√(WL) falls from
7.0 mV·um at 0.5 um² to 4.8 mV·um at 50 um², and the fitted 5.49 mV·um
is about 13 % high for the few hundred um² of the OTA's matching devices.
The sizer should use 4.8 mV·um there.

σ of ΔVT at each area (mV, each ± 2.2 %):

=============================  ======  ======  ======  ======  ======
device                         0.5     2       5       16      50
=============================  ======  ======  ======  ======  ======
``sky130_fd_pr__nfet_01v8``    9.84    3.98    2.32    1.21    0.685
``sky130_fd_pr__pfet_01v8``    11.57   5.90    3.71    2.04    1.20
``sg13_lv_nmos``               7.78    4.03    2.44    1.38    0.775
``sg13_lv_pmos``               4.45    2.20    1.43    0.777   0.452
=============================  ======  ======  ======  ======  ======

The sky130 models vary VT alone. Their β spread is a side effect of VT,
most likely because BSIM4's mobility degradation depends on VT as well as
on the gate voltage, and at
every area the sky130 Δβ correlates with ΔVT at −1.00. It is therefore not
independent of ΔVT and must not be added to it in quadrature. On SG13G2 the
two are uncorrelated (correlation within ±0.11).

Hand check
----------

The hand check (``tests/test_mismatch_hand.py``) reads the kits' model
files and the committed records. It first checks that the mismatch
expressions still read as below, then works out the pair sigma at each of
the five areas and fits it the same way.

On sky130, ``tt_mm`` sets ``MC_MM_SWITCH = 1`` and ``mismatch_factor = 1``,
and each member's ``delvto`` carries
``sw_mm_vth0_<device>·mismatch_factor·MC_MM_SWITCH·AGAUSS(0,1,1)/sqrt(l·w·mult)``
with l and w in um. The NMOS multiplies this by the geometry factor above,
the PMOS does not. On SG13G2 each member draws
``delvto = agauss(0, <device>_delvto_mm/sqrt(m·l·w·1e12), 1)`` with l and w
in metres, ``factuo`` the same way around 1, and W and L with absolute
sigmas of 4 nm and 2 nm. A pair difference has √2 times the sigma of one
member.

=============================  ================  ================  ==============  ========
device                         model parameter   expected A_VT     measured A_VT   ratio
=============================  ================  ================  ==============  ========
``sky130_fd_pr__nfet_01v8``    3.356 mV·um       5.52 mV·um        5.49 mV·um      0.994
``sky130_fd_pr__pfet_01v8``    5.856 mV·um       8.28 mV·um        8.30 mV·um      1.002
``sg13_lv_nmos``               3.9 mV·um         5.52 mV·um        5.53 mV·um      1.003
``sg13_lv_pmos``               2.2 mV·um         3.11 mV·um        3.15 mV·um      1.012
=============================  ================  ================  ==============  ========

The expected sky130 NMOS value includes the geometry factor, and without it
would be 4.75 mV·um. Every per-area sigma of the sky130 devices is also
within 3 % of its expected value, which confirms the geometry factor.

On SG13G2 the expected A_β gathers ``factuo`` over the area and the
absolute dW and dL over W and L. For the NMOS it is 0.918 %·um and we
measure 0.865 (ratio 0.94). For the PMOS it is 0.749 %·um against 0.690
(0.92). The measured β spread is 10 to 11 % low at 0.5 um² and about 5 %
low at 50 um². We have not separated the causes, but series
resistance and velocity saturation both make the linear-region current
less than proportional to mobility.

The test passes within 15 %. The Monte Carlo error is about 1 %, and 15 %
still catches a factor of √2 either way, the mix-up of one member with a
pair, and so also a factor of 2.

Run
---

The records were made by ``make mismatch JOBS=4`` (``python3 -m pongm
mismatch --jobs 4``) on 2026-12-24 with ngspice-45 on the session's
machine (8 cores, shared with other work). Other work was committed during
the run, so the sky130 record names commit c144a91 and the SG13G2 record
ac83f43. Both hold the mismatch code of 12a4486 unchanged. It took 154 s of wall time and 8.7 min of CPU. Each record holds the
command, date and commit, the seeds of every area (1 to 25 for the first
device of a kit and 1001 to 1025 for the second), the sample counts,
the per-area sigmas with their errors, ngspice's version and the hashes of
every model file read. On SG13G2 the OSDI files named in the kit's
``.spiceinit`` are hashed as well.

CI does not repeat this run. It checks the committed records against the
installed model files and the hand check above, fits synthetic data with a
known slope, and runs 8 pairs on sky130 twice with one seed and once with
another.

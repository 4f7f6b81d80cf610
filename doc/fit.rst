Subthreshold model and its fit
==============================

The sizer predicts each device with the subthreshold model of *Realization of
Subthreshold CMOS OTA-C Filters as Integrated Circuits* (section 2), fitted to
the lookup tables of ``make lut``. ``pongm/model.py`` holds the model as the
thesis writes it, and ``make fit`` (``python3 -m pongm fit``) fits it per
device, finger width, L, Vsb and corner and writes ``designs/<kit>/model.json``.
That file is committed, so the sizer can run without building tables.

The model
---------

The drain current is the exponential law of equations 2.13 to 2.16 with
channel-length modulation added as the factor of equation 2.1:

    I = I0 · (W/L) · exp(Vgs / (n Vt)) · (1 − exp(−Vds/Vt)) · (1 + Vds/VA)

Here W is the width of one finger and I0 the current per unit W/L at Vgs = 0
for fingers of that width, so VT0 and the factor of equation 2.16 are folded
into it (equation 2.14 writes it the same way), and k' = 1/(n Vt) (equation
2.15). A device of f fingers carries f times this current. Vt = kT/q is taken
at the corner's own temperature. The same file has the pair law I1 − I2 =
Ib·tanh(k'Vd/2) (equation 2.19), Gm = B·Ib/(2 n Vt) (equation 2.20 scaled by
the mirror ratio B), the shortened channel of equation 3.4, the mirror ratio
of equation 3.13 with λ = 1/VA, and the gain.

Note that equation 2.21 as printed, Kv = [(1/VN + 1/VP)·2/k']⁻¹, is half of
Gm·(ro_N ∥ ro_P) when each output device carries Ib/2 and ro = VA/(Ib/2). We
keep the printed form as ``thesis_gain`` and compute the gain as Gm times the
two output resistances in parallel (``ota_gain``). A cascoded side has
ro_m + ro_c·(1 + (gm_c + gmb_c)·ro_m), which is about gm_c·ro_c·ro_m
(``cascode_ota_gain``).

Fitted region
-------------

Along Vgs, the region starts at the gm/id peak of each column and runs upward
while gm/id stays at or above 0.8 of that peak. Starting at the peak keeps out
the bottom of the sweep, where the junction leakage in the table's id bends
gm/id down. With a cut at 0.7 of the peak, one exponential left gm/id errors
up to 45 %, so we use 0.8. On the sky130 nfet the region of the 1 um finger
then reaches 10 nA (L = 20 um) to 330 nA (L = 0.5 um) at tt_27, which covers
the OTA's currents. The sky130 pfet leaves weak inversion early, and the region
of its 1 um finger ends between 0.7 nA (L = 0.5 um) and 9 pA (L = 20 um).

Along Vds the region starts at 0.125 V, which is above 4 Vt at every corner
(0.103 V at 27 °C, 0.123 V at 85 °C), and ends at the table's last point
(1.98 V on sky130, 1.32 V on SG13G2).

n and I0 come from a straight line through log(id) against Vgs over all
tabulated Vds, after the Vds factors are divided out. VA is tabulated at Vds
of 0.125, 0.15, 0.2, 0.3, 0.4, 0.6, 0.8, 1.0, 1.2 V and the table's last Vds,
and is interpolated linearly between these. ``fit.predict`` takes no Vds
outside them. At each point VA = id/gds − Vds, the value a constant VA would
give, averaged in log over the region's Vgs. So the model's gds is I/(VA +
Vds). The diffusion term of equation 2.13 stays inside VA, because near 4 Vt
the ideal term overstates gds (0.31 /V of the 0.34 /V in all for a long sky130
nfet at 0.125 V, and more than all of it at 85 °C).

We tabulate VA rather than fit a line such as VA0 + k·Vds, because no line
follows it. On a sky130 nfet of L = 8 um, VA rises from 3.0 V at 0.125 V to
8.3 V at 0.4 V and then barely moves, while on the SG13G2 PMOS it keeps rising
up to 1 V. The table has no shape error at its points, and the sizer reads VA
at each device's own Vds, as finding R8 of the design review asks.

The residuals are taken at every table Vds from 0.125 V up, so they include
the interpolation of VA. gm/id is compared with 1/(n Vt). gds is compared at
the table's own current, because the sizer sets each current and asks for
its gds.

Each entry must meet these bounds on its RMS residual, which
``fit.check_residuals`` applies:

==========  =========  ==============================================
quantity    RMS bound  reason
==========  =========  ==============================================
id          25 %       0.2 n Vt of Vgs
gm/id       10 %       sets Gm, which is predicted within 15 %
gds         20 %       sets the gain, which is predicted within 15 %
==========  =========  ==============================================

An entry that the thesis's form cannot hold at all is listed under
``skipped`` in ``model.json`` with its reason. ``make fit`` exits with an
error when any entry is past a bound, after writing the model and the figures.

Finger widths
-------------

Neither kit scales its current with W. The sky130 models are binned by
width, and a wide SG13G2 finger carries far more than its share. The table
below gives the current of one wide finger over that of one 1 um finger at
L = 2 um, Vds = 0.6 V and Vsb = 0, at the Vgs where the 1 um finger carries
0.1, 1 and 10 nA. A model fitted at 1 um and scaled by W/L would be wrong by
these factors over W/L, which is 2 on sky130 and 4 on SG13G2.

===========================  ======  ======  =========  =======  ========
device                       W (um)  corner  at 0.1 nA  at 1 nA  at 10 nA
===========================  ======  ======  =========  =======  ========
``sky130_fd_pr__nfet_01v8``  2       tt_27   2.30       2.13     2.03
``sky130_fd_pr__nfet_01v8``  2       ss_85   2.50       2.34     2.19
``sky130_fd_pr__pfet_01v8``  2       tt_27   0.71       0.90     1.03
``sky130_fd_pr__pfet_01v8``  2       ss_85   0.80       0.93     1.11
``sg13_lv_nmos``             4       tt_27   6.05       6.06     6.02
``sg13_lv_nmos``             4       ss_85   6.46       6.50     6.45
``sg13_lv_pmos``             4       tt_27   3.45       3.44     3.44
``sg13_lv_pmos``             4       ss_85   3.72       3.69     3.67
===========================  ======  ======  =========  =======  ========

So the fit is made separately at every finger width the tables hold (1 and
2 um on sky130, 1 and 4 um on SG13G2), and each entry of ``model.json``
(format 2) carries its ``width_um``. Devices grow by fingers, as the layout
draws them, and ``fit.predict`` multiplies one finger's id and gds by the
number of fingers. It refuses, with a ``ModelError`` that names the device
and the limit:

- a width that was not fitted, so a 2 um SG13G2 device must be two 1 um
  fingers or a different design;
- a Vgs outside the entry's fitted ``vgs_range``;
- a Vds below the first ``va_vds`` point (0.125 V) or above the table's last
  Vds;
- a number of fingers that is not a positive whole number.

For example, a 4 um ``sg13_lv_nmos`` finger at ss_85, L = 2 um,
Vgs = 0.1437 V, Vds = 0.65 V and Vsb = 0.4 V comes out 43 % low when the
1 um fit is scaled by W/L. A sky130 pfet of W = 2 um and L = 16 um at
Vsg = 0.98 V, far above its region, comes out at 69 times the table's current
when the Vgs limit is not applied.

sky130
------

``python3 -m pongm fit`` wrote ``designs/sky130/model.json`` and both sky130
figures on 2026-12-24 at commit c929b7f, from the tables of ngspice-45 whose
SHA-256 and model-file hashes are in the file. All 560 entries (5 corners,
2 widths, 7 lengths, 4 Vsb, 2 devices) were fitted, and every one is within
its bounds. The 1 um entries are the same as those of the earlier fit at
that width alone.

The pooled residuals over every corner and Vsb are:

===========================  ======  ======  ======  ========  =========  ===========  =======  =========
device                       W (um)  L (um)  id RMS  id worst  gm/id RMS  gm/id worst  gds RMS  gds worst
===========================  ======  ======  ======  ========  =========  ===========  =======  =========
``sky130_fd_pr__nfet_01v8``  1       0.5     8.9 %   38.7 %    6.5 %      22.4 %       3.9 %    25.7 %
``sky130_fd_pr__nfet_01v8``  1       1       7.8 %   32.0 %    6.6 %      22.3 %       1.7 %    13.3 %
``sky130_fd_pr__nfet_01v8``  1       2       7.7 %   31.4 %    6.5 %      22.1 %       3.8 %    28.6 %
``sky130_fd_pr__nfet_01v8``  1       4       7.9 %   36.0 %    6.5 %      21.4 %       7.1 %    47.0 %
``sky130_fd_pr__nfet_01v8``  1       8       7.3 %   32.9 %    6.5 %      21.3 %       7.4 %    52.4 %
``sky130_fd_pr__nfet_01v8``  1       16      7.0 %   32.1 %    6.5 %      21.1 %       7.8 %    55.5 %
``sky130_fd_pr__nfet_01v8``  1       20      7.1 %   31.5 %    6.5 %      21.1 %       7.8 %    54.7 %
``sky130_fd_pr__nfet_01v8``  1       all     7.7 %   38.7 %    6.5 %      22.4 %       6.0 %    55.5 %
``sky130_fd_pr__nfet_01v8``  2       0.5     9.0 %   37.3 %    6.5 %      22.4 %       3.9 %    26.5 %
``sky130_fd_pr__nfet_01v8``  2       1       8.6 %   34.7 %    6.6 %      22.7 %       2.4 %    20.1 %
``sky130_fd_pr__nfet_01v8``  2       2       8.2 %   36.4 %    6.4 %      21.8 %       5.5 %    41.7 %
``sky130_fd_pr__nfet_01v8``  2       4       8.1 %   35.5 %    6.4 %      21.8 %       6.9 %    45.8 %
``sky130_fd_pr__nfet_01v8``  2       8       7.5 %   36.4 %    6.5 %      21.5 %       7.4 %    51.3 %
``sky130_fd_pr__nfet_01v8``  2       16      7.3 %   32.4 %    6.5 %      21.5 %       7.7 %    55.2 %
``sky130_fd_pr__nfet_01v8``  2       20      7.2 %   32.4 %    6.5 %      21.5 %       7.8 %    55.0 %
``sky130_fd_pr__nfet_01v8``  2       all     8.1 %   37.3 %    6.5 %      22.7 %       6.2 %    55.2 %
``sky130_fd_pr__pfet_01v8``  1       0.5     6.1 %   31.5 %    6.8 %      27.3 %       2.6 %    10.0 %
``sky130_fd_pr__pfet_01v8``  1       1       5.9 %   29.7 %    6.8 %      25.6 %       0.9 %    6.7 %
``sky130_fd_pr__pfet_01v8``  1       2       5.1 %   33.7 %    6.8 %      27.5 %       1.3 %    6.5 %
``sky130_fd_pr__pfet_01v8``  1       4       5.1 %   31.5 %    6.9 %      27.0 %       1.4 %    9.0 %
``sky130_fd_pr__pfet_01v8``  1       8       4.5 %   38.4 %    7.0 %      31.5 %       1.8 %    9.4 %
``sky130_fd_pr__pfet_01v8``  1       16      4.6 %   39.9 %    7.1 %      32.3 %       2.0 %    9.2 %
``sky130_fd_pr__pfet_01v8``  1       20      4.7 %   38.4 %    7.2 %      32.5 %       2.0 %    8.3 %
``sky130_fd_pr__pfet_01v8``  1       all     5.3 %   39.9 %    6.9 %      32.5 %       1.8 %    10.0 %
``sky130_fd_pr__pfet_01v8``  2       0.5     5.7 %   35.4 %    6.8 %      27.9 %       3.0 %    10.8 %
``sky130_fd_pr__pfet_01v8``  2       1       5.5 %   25.9 %    6.8 %      23.3 %       1.1 %    6.5 %
``sky130_fd_pr__pfet_01v8``  2       2       5.2 %   31.6 %    6.8 %      26.6 %       1.2 %    6.7 %
``sky130_fd_pr__pfet_01v8``  2       4       5.0 %   33.1 %    6.9 %      27.6 %       1.4 %    8.2 %
``sky130_fd_pr__pfet_01v8``  2       8       4.4 %   22.1 %    6.9 %      22.8 %       2.2 %    7.6 %
``sky130_fd_pr__pfet_01v8``  2       16      4.2 %   23.2 %    6.9 %      23.1 %       2.4 %    7.9 %
``sky130_fd_pr__pfet_01v8``  2       20      4.2 %   22.2 %    7.0 %      22.6 %       2.4 %    8.0 %
``sky130_fd_pr__pfet_01v8``  2       all     5.0 %   35.4 %    6.9 %      27.9 %       2.1 %    10.8 %
===========================  ======  ======  ======  ========  =========  ===========  =======  =========

The worst points sit at the ends of the Vgs region, where gm/id has moved
20 % from its peak, and the worst gds points of the long nfet are at 85 °C.
At tt_27 and Vsb = 0 the fit gives (Vsg, Vsd for the pfet):

===========================  ======  ======  =====  ============  =============  =====  =====  =====
device                       W (um)  L (um)  n      Vgs (V)       VA at 0.125 V  0.2 V  0.4 V  1 V
===========================  ======  ======  =====  ============  =============  =====  =====  =====
``sky130_fd_pr__nfet_01v8``  1       0.5     1.564  0.12 to 0.61  1.28           2.22   3.32   4.01
``sky130_fd_pr__nfet_01v8``  1       1       1.369  0.14 to 0.50  1.35           2.29   3.17   3.76
``sky130_fd_pr__nfet_01v8``  1       2       1.447  0.13 to 0.53  1.84           3.19   4.17   4.60
``sky130_fd_pr__nfet_01v8``  1       4       1.537  0.13 to 0.56  2.49           5.08   7.03   7.70
``sky130_fd_pr__nfet_01v8``  1       8       1.547  0.13 to 0.55  2.97           6.30   8.30   8.66
``sky130_fd_pr__nfet_01v8``  1       16      1.553  0.14 to 0.54  3.00           6.37   8.39   8.72
``sky130_fd_pr__nfet_01v8``  1       20      1.555  0.15 to 0.54  3.01           6.39   8.40   8.73
``sky130_fd_pr__nfet_01v8``  2       0.5     1.523  0.13 to 0.60  1.42           2.57   4.01   5.04
``sky130_fd_pr__nfet_01v8``  2       1       1.418  0.13 to 0.53  1.43           2.56   3.93   5.13
``sky130_fd_pr__nfet_01v8``  2       2       1.499  0.12 to 0.56  1.97           3.44   4.54   5.02
``sky130_fd_pr__nfet_01v8``  2       4       1.521  0.12 to 0.56  2.51           5.02   6.84   7.50
``sky130_fd_pr__nfet_01v8``  2       8       1.520  0.13 to 0.54  3.18           7.16   9.89   10.30
``sky130_fd_pr__nfet_01v8``  2       16      1.525  0.14 to 0.54  3.22           7.28   10.01  10.37
``sky130_fd_pr__nfet_01v8``  2       20      1.528  0.15 to 0.54  3.23           7.31   10.04  10.38
``sky130_fd_pr__pfet_01v8``  1       0.5     1.369  0.24 to 0.61  2.12           3.82   5.40   6.83
``sky130_fd_pr__pfet_01v8``  1       1       1.361  0.30 to 0.65  2.71           7.83   19.66  41.87
``sky130_fd_pr__pfet_01v8``  1       2       1.347  0.34 to 0.66  3.76           12.63  34.11  63.33
``sky130_fd_pr__pfet_01v8``  1       4       1.402  0.35 to 0.67  3.94           12.16  22.08  24.53
``sky130_fd_pr__pfet_01v8``  1       8       1.352  0.38 to 0.65  4.46           16.50  38.83  45.18
``sky130_fd_pr__pfet_01v8``  1       16      1.366  0.40 to 0.66  4.49           16.57  38.93  45.22
``sky130_fd_pr__pfet_01v8``  1       20      1.369  0.41 to 0.66  4.49           16.58  38.94  45.26
``sky130_fd_pr__pfet_01v8``  2       0.5     1.338  0.35 to 0.61  1.96           3.35   4.44   5.17
``sky130_fd_pr__pfet_01v8``  2       1       1.320  0.41 to 0.65  3.01           7.77   15.65  27.63
``sky130_fd_pr__pfet_01v8``  2       2       1.350  0.44 to 0.69  3.51           11.33  30.43  58.98
``sky130_fd_pr__pfet_01v8``  2       4       1.385  0.45 to 0.69  3.97           13.76  34.79  50.20
``sky130_fd_pr__pfet_01v8``  2       8       1.386  0.47 to 0.68  4.47           18.65  60.41  84.33
``sky130_fd_pr__pfet_01v8``  2       16      1.400  0.48 to 0.68  4.55           19.30  63.57  86.72
``sky130_fd_pr__pfet_01v8``  2       20      1.396  0.43 to 0.69  4.59           19.43  64.26  87.20
===========================  ======  ======  =====  ============  =============  =====  =====  =====

At tt_27 and Vsb = 0 the two widths differ by up to 0.05 in n. The 2 um nfet
has up to 41 % more VA than the 1 um one. The 2 um pfet's region starts 0.02
to 0.11 V higher in Vsg, and its VA is 0.6 to 2.2 times that of the 1 um
finger. Over every corner and Vsb, n spans 1.27 to 1.63 for the nfet and 1.25
to 1.62 for the pfet. Because gm/id falls slowly over several decades, n
depends on the region. The 1 um nfet of L = 2 um has n = 1.38 at its gm/id
peak (1 pA), 1.45 at 1 nA and 1.45 as fitted. The pfet's fitted n applies only
below a nanoamp per um, since at 1 nA the local n of the 1 um finger is 1.8 (L
= 1 um) to 2.2 (L = 20 um). Between 0.125 and 0.4 V, VA grows by 2.3 to 14
times on every device and width, which is the behaviour finding R8 describes.

.. image:: figures/fit_sky130_sky130_fd_pr__nfet_01v8.png

.. image:: figures/fit_sky130_sky130_fd_pr__pfet_01v8.png

ihp-sg13g2
----------

The same run of ``python3 -m pongm fit`` wrote
``designs/ihp-sg13g2/model.json`` and both SG13G2 figures on 2026-12-24 at
commit c929b7f, from the tables of ngspice-45. Of 560 blocks, 511 were fitted
and 49 skipped, and 166 residuals are past a bound, so ``make fit`` ends with
an error on this kit. The 1 um entries are the same as those of the earlier
fit at that width alone.

================  ======  ======  =======  ======================
device            W (um)  fitted  skipped  residuals past a bound
================  ======  ======  =======  ======================
``sg13_lv_nmos``  1       139     1        4 id, 1 gm/id
``sg13_lv_nmos``  4       138     2        8 id, 2 gm/id
``sg13_lv_pmos``  1       118     22       75 gds, 1 id
``sg13_lv_pmos``  4       116     24       75 gds
================  ======  ======  =======  ======================

The skipped blocks are the L = 0.13 um PMOS (every corner and Vsb at 4 um,
all but ff_85 at Vsb = 0 at 1 um), the L = 0.13 um NMOS at Vsb = 0.8 V
(ss_m40 at 1 um, ss_m40 and ff_m40 at 4 um), and the long PMOS at -40 °C and
Vsb = 0.8 V (L = 2, 4 and 10 um at ss_m40, and at 4 um also L = 10 um at
ff_m40). At L = 0.13 um drain-induced barrier lowering makes id/gds smaller
than Vds, so no positive VA exists. The long PMOS at ss_m40 and
Vsb = 0.8 V has fewer than three points in its region at 0.125 V.

================  ======  ======  =======  ========  =========  ===========  =======  =========
device            W (um)  L (um)  id RMS   id worst  gm/id RMS  gm/id worst  gds RMS  gds worst
================  ======  ======  =======  ========  =========  ===========  =======  =========
``sg13_lv_nmos``  1       0.13    21.8 %   164.1 %   6.7 %      30.4 %       3.4 %    15.9 %
``sg13_lv_nmos``  1       0.25    20.7 %   77.1 %    6.2 %      24.7 %       3.1 %    15.1 %
``sg13_lv_nmos``  1       0.5     16.3 %   56.5 %    6.2 %      24.9 %       3.1 %    16.3 %
``sg13_lv_nmos``  1       1       13.9 %   45.1 %    6.4 %      24.7 %       3.2 %    17.2 %
``sg13_lv_nmos``  1       2       12.0 %   36.9 %    6.4 %      24.3 %       3.3 %    20.2 %
``sg13_lv_nmos``  1       4       10.4 %   34.2 %    6.5 %      24.3 %       3.5 %    25.7 %
``sg13_lv_nmos``  1       10      8.8 %    32.7 %    6.7 %      24.5 %       4.0 %    32.1 %
``sg13_lv_nmos``  1       all     15.8 %   164.1 %   6.5 %      30.4 %       3.4 %    32.1 %
``sg13_lv_nmos``  4       0.13    23.9 %   147.1 %   7.6 %      30.3 %       3.4 %    16.1 %
``sg13_lv_nmos``  4       0.25    22.7 %   69.7 %    6.3 %      20.0 %       3.1 %    14.6 %
``sg13_lv_nmos``  4       0.5     17.3 %   44.0 %    6.3 %      20.5 %       3.1 %    15.8 %
``sg13_lv_nmos``  4       1       14.4 %   35.5 %    6.4 %      21.2 %       3.1 %    17.4 %
``sg13_lv_nmos``  4       2       12.4 %   30.5 %    6.5 %      21.6 %       3.2 %    15.9 %
``sg13_lv_nmos``  4       4       10.8 %   26.7 %    6.6 %      21.5 %       3.4 %    16.3 %
``sg13_lv_nmos``  4       10      9.0 %    25.0 %    6.7 %      21.4 %       3.7 %    17.3 %
``sg13_lv_nmos``  4       all     16.8 %   147.1 %   6.6 %      30.3 %       3.3 %    17.4 %
``sg13_lv_pmos``  1       0.13    201.5 %  1317.2 %  9.3 %      24.6 %       3.7 %    11.3 %
``sg13_lv_pmos``  1       0.25    5.0 %    21.5 %    6.7 %      23.0 %       12.2 %   85.3 %
``sg13_lv_pmos``  1       0.5     4.6 %    28.7 %    6.7 %      24.7 %       24.9 %   95.1 %
``sg13_lv_pmos``  1       1       4.2 %    38.9 %    6.7 %      23.2 %       35.8 %   129.2 %
``sg13_lv_pmos``  1       2       3.9 %    17.2 %    6.7 %      21.5 %       33.2 %   112.9 %
``sg13_lv_pmos``  1       4       3.8 %    24.2 %    6.8 %      23.3 %       32.4 %   189.9 %
``sg13_lv_pmos``  1       10      4.2 %    70.6 %    6.7 %      27.6 %       49.0 %   890.3 %
``sg13_lv_pmos``  1       all     21.1 %   1317.2 %  6.7 %      27.6 %       32.2 %   890.3 %
``sg13_lv_pmos``  4       0.25    5.0 %    22.1 %    6.7 %      23.8 %       12.5 %   74.3 %
``sg13_lv_pmos``  4       0.5     4.6 %    22.0 %    6.7 %      24.4 %       25.3 %   92.8 %
``sg13_lv_pmos``  4       1       4.2 %    39.0 %    6.6 %      24.8 %       34.8 %   126.1 %
``sg13_lv_pmos``  4       2       3.9 %    20.2 %    6.7 %      22.5 %       33.5 %   137.9 %
``sg13_lv_pmos``  4       4       3.9 %    33.3 %    6.8 %      24.7 %       34.5 %   252.0 %
``sg13_lv_pmos``  4       10      3.7 %    21.9 %    6.8 %      24.0 %       31.5 %   191.1 %
``sg13_lv_pmos``  4       all     4.3 %    39.0 %    6.7 %      24.8 %       29.3 %   252.0 %
================  ======  ======  =======  ========  =========  ===========  =======  =========

The NMOS residuals past their bounds are all at L of 0.13 or 0.25 um and
Vsb of 0.4 or 0.8 V, and so is the id of the one L = 0.13 um PMOS entry. The
other 150 are PMOS gds residuals, 75 at each width, from L = 0.5 um up at
every corner. The PMOS gds changes with the current as much as with Vds (on
the 1 um finger at tt_27, L = 10 um and 1.32 V the model is 57 % below the
table near the bottom of the region and 31 % above it near the top), so one
VA per Vds cannot hold it. The SG13G2 PMOS gain must come from table gds
until the model carries VA against current as well. At tt_27 and Vsb = 0 the
fit gives:

================  ======  ======  =====  ============  =============  =====  ======  ======
device            W (um)  L (um)  n      Vgs (V)       VA at 0.125 V  0.2 V  0.4 V   1 V
================  ======  ======  =====  ============  =============  =====  ======  ======
``sg13_lv_nmos``  1       0.13    1.491  0.23 to 0.44  0.22           0.22   0.18    0.27
``sg13_lv_nmos``  1       0.25    1.369  0.15 to 0.34  0.29           0.30   0.30    0.54
``sg13_lv_nmos``  1       0.5     1.319  0.10 to 0.28  0.44           0.46   0.47    0.80
``sg13_lv_nmos``  1       1       1.291  0.07 to 0.24  0.61           0.64   0.67    1.12
``sg13_lv_nmos``  1       2       1.277  0.06 to 0.22  0.79           0.85   0.92    1.51
``sg13_lv_nmos``  1       4       1.271  0.04 to 0.20  1.00           1.08   1.21    2.00
``sg13_lv_nmos``  1       10      1.267  0.03 to 0.19  1.32           1.47   1.69    2.81
``sg13_lv_nmos``  4       0.13    1.468  0.22 to 0.43  0.21           0.20   0.17    0.24
``sg13_lv_nmos``  4       0.25    1.379  0.13 to 0.32  0.28           0.29   0.28    0.51
``sg13_lv_nmos``  4       0.5     1.313  0.09 to 0.26  0.42           0.44   0.45    0.77
``sg13_lv_nmos``  4       1       1.291  0.06 to 0.23  0.58           0.61   0.64    1.07
``sg13_lv_nmos``  4       2       1.277  0.04 to 0.21  0.76           0.81   0.87    1.44
``sg13_lv_nmos``  4       4       1.271  0.03 to 0.19  0.96           1.03   1.15    1.90
``sg13_lv_nmos``  4       10      1.268  0.02 to 0.18  1.26           1.39   1.60    2.65
``sg13_lv_pmos``  1       0.25    1.383  0.21 to 0.37  1.17           2.68   4.08    4.57
``sg13_lv_pmos``  1       0.5     1.305  0.19 to 0.35  2.16           6.83   14.00   22.93
``sg13_lv_pmos``  1       1       1.273  0.18 to 0.34  3.20           13.51  29.72   65.24
``sg13_lv_pmos``  1       2       1.263  0.18 to 0.33  4.18           20.81  50.75   117.50
``sg13_lv_pmos``  1       4       1.257  0.17 to 0.33  5.28           31.09  76.66   161.60
``sg13_lv_pmos``  1       10      1.255  0.17 to 0.32  6.19           44.39  110.40  210.90
``sg13_lv_pmos``  4       0.25    1.361  0.21 to 0.37  1.17           2.56   3.83    4.33
``sg13_lv_pmos``  4       0.5     1.296  0.19 to 0.35  2.15           6.48   13.07   21.69
``sg13_lv_pmos``  4       1       1.272  0.18 to 0.34  3.19           11.87  27.72   59.58
``sg13_lv_pmos``  4       2       1.262  0.18 to 0.33  4.16           19.80  47.66   109.90
``sg13_lv_pmos``  4       4       1.264  0.18 to 0.33  5.06           28.36  68.91   151.00
``sg13_lv_pmos``  4       10      1.261  0.17 to 0.33  6.17           42.55  104.80  190.80
================  ======  ======  =====  ============  =============  =====  ======  ======

At tt_27 and Vsb = 0 the 4 um finger's n is within 0.02 of the 1 um finger's,
its NMOS region starts 10 to 20 mV lower in Vgs, and its VA is up to 12 %
lower. The large difference between the widths is in I0, as the table of
finger widths shows. Over every fitted entry, n spans 1.17 to 1.59 for the
NMOS and 1.12 to 1.55 for the PMOS. The NMOS region of the 1 um finger starts
at its gm/id peak, which lies at 0.2 nA (L = 10 um) to 11 nA (L = 0.13 um), so
the NMOS model does not reach below those currents. Its VA stays below 3.5 V
at every length, so a plain SG13G2 NMOS mirror gives little gain.

.. image:: figures/fit_ihp-sg13g2_sg13_lv_nmos.png

.. image:: figures/fit_ihp-sg13g2_sg13_lv_pmos.png

Hand checks
-----------

Three tests check the model against numbers that do not come from the fit.
``tests/test_fit_hand.py`` reads two points of the committed sky130 nfet
slice (tt_27, L = W = 1 um, Vds = 1 V): 1.071 nA at Vgs = 0.36 V and
12.07 nA at 0.45 V. By hand, n = 0.09 V / (25.865 mV × ln 11.27) = 1.437,
against 1.369 fitted (4.7 % apart, 10 % allowed). The same test runs a pair
of sky130 nfets (W = L = 1 um, bulk tied to the common source, 1 nA tail,
drains held at 1.2 V, gates at 0.6 V ± 1 mV) in ngspice at tt and 27 °C.
It gives Gm = 14.25 nA/V against Ib/(2 n Vt) = 14.12 nA/V with the fitted n
(1.0 % apart, 15 % allowed).

``tests/test_fit_predict.py`` runs one 4 um ``sg13_lv_nmos`` finger of
L = 2 um in a direct ``.op`` at ss and 85 °C, with Vgs = 0.1437 V,
Vds = 0.65 V and Vsb = 0.4 V. ngspice gives 43.83 nA and the model 42.65 nA
(2.7 % low, the id bound of 25 % allowed). The table gives 43.80 nA there.
The table's 1 um finger gives 6.314 nA, so scaling it by W/L gives 24.98 nA,
43 % low. By hand from the nearest grid point of the tables (Vgs = 0.14 V,
Vds = 0.6 V), the 4 um finger carries 38.25 nA and the 1 um finger 5.516 nA,
a ratio of 6.94.

The thesis's delta band
-----------------------

Table 4.4 gives Gm = 1.1 nA/V at Ib = 92 pA for the simple symmetric OTA with
the sizes of Table 4.1. Its mirror ratio by equation 3.12 is
B = (W/L)6/(W/L)4 = 11.1/12 = 0.925. The other output path, M3 to M5, is
10/12, and the two were made unequal to balance channel-length modulation.
``make thesis`` (``python3 -m pongm thesis``) recomputes Gm = B·Ib/(2 n Vt)
with n of each kit's input NMOS at W = 1 um, L = 2 um, tt_27 and Vsb = 0.
Both kits list 2 um. When a model lacks the wanted L, the nearest is taken,
and the shorter of two equally near. This is a comparison only and never a
pass mark.

==========  ===========================  ======  ======  =====  =========  =============  =====
kit         device                       W (um)  L (um)  n      Gm (nA/V)  thesis (nA/V)  ratio
==========  ===========================  ======  ======  =====  =========  =============  =====
sky130      ``sky130_fd_pr__nfet_01v8``  1       2       1.447  1.137      1.1            1.033
ihp-sg13g2  ``sg13_lv_nmos``             1       2       1.277  1.288      1.1            1.171
thesis      NMOS of Table 4.3 (L = 3)            3       1.760  0.935      1.1            0.850
==========  ===========================  ======  ======  =====  =========  =============  =====

The last row puts the thesis's own NMOS n of Table 4.3 into the same formula.
It lands 15 % below the thesis's Gm, so the thesis's OTA had either a
smaller n at 92 pA or an effective B above 0.925.

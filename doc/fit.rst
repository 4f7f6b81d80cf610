Subthreshold model and its fit
==============================

The sizer predicts each device with the subthreshold model of *Realization of
Subthreshold CMOS OTA-C Filters as Integrated Circuits* (section 2), fitted to
the lookup tables of ``make lut``. ``pongm/model.py`` holds the model as the
thesis writes it, with the moderate-inversion factor of gm/id added, and
``make fit`` (``python3 -m pongm fit``) fits it per device, finger width, L,
Vsb and corner and writes ``designs/<kit>/model.json``. That file is
committed, so the sizer can run without building tables. The sizer reads it
through ``fit.evaluate`` and ``fit.gate_voltage``.

The model
---------

The drain current is the exponential law of equations 2.13 to 2.16 with
channel-length modulation added as the factor of equation 2.1:

    I = I0 · (W/L) · exp(Vgs / (n Vt)) · (1 − exp(−Vds/Vt)) · (1 + Vds/VA)

Here W is the width of one finger and I0 the current per unit W/L at Vgs = 0
for fingers of that width, so VT0 and the factor of equation 2.16 are folded
into it (equation 2.14 writes it the same way), and k' = 1/(n Vt) (equation
2.15). A device of f fingers carries f times this current. Vt = kT/q is taken
at the corner's own temperature. We call Isat = I0 · (W/L) · exp(Vgs/(n Vt))
the forward current, the current without its Vds factors.

The pure exponential gives gm/id = 1/(n Vt) at every current, but the input
pair leaves weak inversion toward 50 nA. gm/id therefore carries the EKV
factor:

    gm/id = (1/(n_gm Vt)) · (1 − exp(−q))/q,   q = sqrt(Isat/Ispec)

n_gm is the slope factor of gm/id, the value 1/(Vt gm/id) tends to at low
current. It is mostly 2 to 11 % below the n of id, because n is the average
slope of log id over a region whose top has already left weak inversion.

gds is id times a line in the inversion level Isat/Ispec:

    gds = I · (1 + c · Isat/Ispec) / (VA + Vds)

VA and c are tabulated against Vds. In weak inversion gds is I/(VA + Vds).
Toward moderate inversion the drain saturates later, so gds/id grows with
the current at a fixed Vds (three times over the region of a long sky130
nfet at 80 mV and 85 °C). c is fitted per entry and Vds and takes either
sign.

gmb is gmb/gm times gm, with gmb/gm fitted per entry. The thesis's
gmb = (n − 1) gm does not hold on either kit. The sky130 nfet has gmb/gm
near 0.27 against n − 1 near 0.5, so the kits' slope factor holds more than
the depletion capacitance through which the bulk acts.

The same file has the pair law I1 − I2 = Ib·tanh(k'Vd/2) (equation 2.19),
Gm = B·Ib/(2 n Vt) (equation 2.20 scaled by the mirror ratio B), the
shortened channel of equation 3.4, the mirror ratio of equation 3.13 with
λ = 1/VA, and the gain.

Note that equation 2.21 as printed, Kv = [(1/VN + 1/VP)·2/k']⁻¹, is half of
Gm·(ro_N ∥ ro_P) when each output device carries Ib/2 and ro = VA/(Ib/2). We
keep the printed form as ``thesis_gain`` and compute the gain as Gm times the
two output resistances in parallel (``ota_gain``). A cascoded side has
ro_m + ro_c·(1 + (gm_c + gmb_c)·ro_m), which is about gm_c·ro_c·ro_m
(``cascode_ota_gain``).

Fitted region
-------------

Along Vgs, the region starts at the gm/id peak of each Vds column and runs
upward while gm/id stays at or above 0.8 of that peak, in the columns from
0.125 V up. Starting at the peak keeps out the bottom of the sweep, where the
junction leakage in the table's id bends gm/id down. With a cut at 0.7 of the
peak, one exponential left gm/id errors up to 45 %, so we use 0.8. The
entry's ``vgs_range`` spans the regions of all these columns. On the sky130
nfet the region of the 1 um finger then reaches 10 nA (L = 20 um) to 330 nA
(L = 0.5 um) at tt_27, which covers the OTA's currents. The sky130 pfet
leaves weak inversion early, and the region of its 1 um finger ends between
0.7 nA (L = 0.5 um) and 9 pA (L = 20 um).

Along Vds the model is fitted from 0.01 V to the table's last point (1.98 V
on sky130, 1.32 V on SG13G2). Mirror devices sit at 3 to 5 Vt (4 Vt is 80 mV
at −40 °C, 103 mV at 27 °C and 123 mV at 85 °C), and the inner node of a
stack of two devices at under 1 Vt. Two parts of the range are treated
differently:

- From 0.125 V up, which is above 4 Vt at every corner, the region is taken
  column by column as above, and n, I0, Ispec, n_gm and gmb/gm come from these
  columns alone.
- Below 0.125 V the column's own gm/id peak can sit in the leakage at
  femtoamps (on the SG13G2 PMOS at −40 °C it lies more than 0.1 V below the
  region), so these columns take the entry's ``vgs_range`` instead.

The rule below 0.125 V is this. The factor 1 − exp(−Vds/Vt) is exact for
the current in weak inversion, so id keeps it, and its Early factor holds the
VA of 0.125 V. VA is tabulated at every corner alike at 0.01 V and every
10 mV from 0.02 to 0.12 V, then at 0.125, 0.15, 0.2, 0.3, 0.4, 0.6, 0.8, 1.0
and 1.2 V and the table's last Vds, and interpolated linearly between these
points, as is c. Below 4 Vt this VA is no Early voltage. It is the lumped
id/gds − Vds, which holds the drain's diffusion term, so only gds reads it
there, and it falls to 0.008 to 0.01 V at 20 mV. id would count the
diffusion term twice if it used it. The floor of 0.01 V comes from the
data. On sky130 the id residuals below 0.125 V stay within the id bound at
every corner down to the table's first point, 5 mV, but at 5 mV the SG13G2
PMOS at −40 °C has id/gds below Vds, so no positive VA exists, and a trial
fit with that floor skipped 14 more blocks.

gm/id also falls further into moderate inversion at low Vds than in
saturation (on the sky130 nfet of L = 8 um at ss_85 and 10 mV it is 16 %
below its saturated value at Isat/Ispec = 0.07). Below 0.125 V the level
Isat/Ispec of the EKV factor is therefore multiplied by a factor
``gm_inversion`` fitted at each VA point (median 2.5 at 10 mV on the sky130
nfet, near the 2.25 that the EKV form gives with the drain at the source's
potential), and taken as 1 from 0.125 V up.

``fit.evaluate`` and ``fit.predict`` refuse any Vds below 0.01 V.

How each parameter is found
---------------------------

Per entry, that is per device, finger width, L, Vsb and corner:

1. n and I0 come from a straight line through log(id) against Vgs over the
   region at the tabulated Vds from 0.125 V up, after the Vds factors are
   divided out.
2. Ispec. In each column from 0.125 V up, the Vgs where gm/id crosses 0.8
   of its peak is found by linear interpolation between the last point in
   the region and the first point above it. Isat at that Vgs is computed with
   the fitted n and I0, and Ispec is the geometric mean of these currents
   over the columns divided by 0.2155, the level at which (1 − exp(−q))/q is
   0.8. A block whose region reaches the end of the Vgs sweep at every Vds has
   no Ispec and is skipped.
3. VA and c at each tabulated Vds come from a least-squares line of gds/id
   against Isat/Ispec in the relative error, over the column's region. c is
   held at no less than the value that leaves a quarter of gds/id at the top
   of the region. Since the line needs n, I0 and Ispec, and n and I0 need VA,
   steps 1 to 3 run twice, starting from VA = id/gds − Vds.
4. n_gm is the value that makes the corrected gm/id match the table's in
   the mean of its logarithm over the region.
5. ``gm_inversion`` at each VA point below 0.125 V is searched on a grid of
   481 factors from 0.25 to 100.
6. gmb/gm is the geometric mean of the table's gmb/gm over the region.

We tabulate VA rather than fit a line such as VA0 + k·Vds, because no line
follows it. On a sky130 nfet of L = 8 um, VA rises from 3.1 V at 0.125 V to
8.0 V at 0.4 V and then barely moves, while on the SG13G2 PMOS it keeps rising
up to 1 V. The table has no shape error at its points, and the sizer reads VA
at each device's own Vds and current, as finding R8 of the design review
asks.

Residuals and bounds
--------------------

The residuals are taken at every table Vds from 0.01 V up, so they include
the interpolation of VA, c and ``gm_inversion``. gds and gmb are compared at
the table's own current, because the sizer sets each current and asks for
its conductances. Each entry records the residuals from 0.125 V up and those
below it (the ``_low`` ones) apart, and must meet these bounds on their RMS,
which ``fit.check_residuals`` applies:

==================  =========  ==============================================
quantity            RMS bound  reason
==================  =========  ==============================================
id, id_low          25 %       0.2 n Vt of Vgs
gm/id, gm/id_low    10 %       sets Gm, which is predicted within 15 %
gds, gds_low        20 %       sets the gain, which is predicted within 15 %
gmb                 20 %       enters a cascode beside its gm, 3 to 8 times larger
==================  =========  ==============================================

An entry that the model cannot hold at all is listed under ``skipped`` in
``model.json`` with its reason. ``make fit`` exits with an error when any
entry is past a bound, after writing the model and the figures.

Evaluation
----------

``fit.evaluate(fitted, device, corner, length_um, width_um, fingers, vgs,
vds, vsb)`` gives the quantities of a device of ``fingers`` fingers of one
fitted width. Biases are magnitudes in the conducting sense (Vsg, Vsd and
Vbs for a PMOS) and broadcast as arrays. Scalars give floats.

==============  ===================================================================
result          meaning
==============  ===================================================================
``id``          drain current, f times one finger's
``gm``          gm/id times id
``gds``         id (1 + c Isat/Ispec) / (VA + Vds), VA and c at the device's own Vds
``gmb``         gmb/gm times gm
``gm_over_id``  (1/(n_gm Vt)) (1 − exp(−q))/q
``n``           n_gm, the slope factor of gm/id
==============  ===================================================================

At a Vsb between two fitted entries, ``evaluate`` takes both neighbours at
the same Vgs and Vds and interpolates log id, log gds, log(Isat/Ispec) of
gm/id, n_gm and gmb/gm linearly in Vsb, since the weak-inversion current is
exponential in Vsb. At a Vsb on an entry it takes that entry alone. The
entries sit at Vsb = 0, 0.2, 0.4 and 0.8 V. Where a block was skipped, the
neighbours are the nearest fitted entries.

``fit.gate_voltage(fitted, device, corner, length_um, width_um, fingers,
current, vds, vsb)`` is the inverse. log id is linear in Vgs at each entry
and so also between two entries, which gives Vgs in closed form.
``fit.predict`` gives id, gm/id and gds at the Vsb of an entry through
``evaluate``, for the figures, the thesis command and the older tests.

Both refuse, with a ``ModelError`` that names the device and the limit:

- a width that was not fitted, or an L or corner without entries;
- a Vsb outside the entries' span, or any Vsb but its own for a lone entry;
- a Vgs outside the fitted region of either neighbour (``gate_voltage``
  names the current, the Vgs it would need, the region and the currents at
  its ends);
- a Vds below 0.01 V or above the table's last Vds;
- a number of fingers that is not a positive whole number, a bias that is
  not finite and a current that is not positive.

Checks against the tables and ngspice
-------------------------------------

``tests/test_fit_evaluate.py`` runs one finger in direct ``.op`` runs at
biases that the residuals do not cover on their own, and compares
``fit.evaluate``. In the Vsb rows every quantity is taken at the same Vgs.
In the low-Vds rows id and gm are taken at the same Vgs and gds at the
``.op``'s own current, since the sizer sets each current. The figures below
are from that test's output.

====================  =======================  =====  =====  =====  =====  ========================
kit, device           corner, W/L, bias        id     gm     gds    gmb    what it checks
====================  =======================  =====  =====  =====  =====  ========================
sky130 nfet           tt_27, 2/2, Vsb = 0.3 V  −7.8   −8.3   −8.4   −8.5   Vsb between two entries
``sg13_lv_nmos``      tt_27, 1/2, Vsb = 0.3 V  +1.5   +0.9   +0.7   +3.1   Vsb between two entries
sky130 nfet           ss_85, 1/8, 0.1 V        −4.0   −3.3   +0.1          mirror at 3.2 Vt
sky130 nfet           ss_85, 1/8, 15 mV        +3.4   +3.8   −6.0          stack node at 0.5 Vt
sky130 pfet           ff_m40, 2/4, 60 mV       +23.4  +21.8  0.0           mirror at 3.0 Vt
``sg13_lv_nmos``      tt_27, 1/2, 80 mV        +7.0   +6.6   −0.1          mirror at 3.1 Vt
``sg13_lv_nmos``      tt_27, 1/2, 20 mV        +5.2   +3.0   −0.1          stack node at 0.8 Vt
====================  =======================  =====  =====  =====  =====  ========================

All figures are in percent, model over ``.op``. The Vsb = 0.3 V points
sit between the node errors of the entries at 0.2 and 0.4 V (sky130 id −9.7
and −7.4 % against the table), so the interpolation adds no error of its
own. The test allows each quantity its RMS bound.

Moderate inversion was checked on the sky130 nfet of W = 2 um and
L = 2 um, the finger of the hand-sized input pair, and on one SG13G2 NMOS,
at Vds = 0.6 V and Vsb = 0. The table below compares gm/id at the Vgs where
the table carries each current with the pure exponential, 1/(n Vt) with the
n of id, and with the corrected form from ``fit.evaluate`` at the model's
Vgs for that current. The pure exponential misses by up to 18 % at 50 nA and
−40 °C, the effect behind the 11.5 % Gm shortfall of the hand-sized pair at
ff and −40 °C. The corrected form stays within 3 %.

====================  ======  =======  ===========  ========  =========
device W/L (um)       corner  current  table gm/id  1/(n Vt)  corrected
====================  ======  =======  ===========  ========  =========
sky130 nfet 2/2       tt_27   1 nA     26.19 /V     −1.5 %    −0.2 %
sky130 nfet 2/2       tt_27   5 nA     25.32 /V     +1.9 %    +1.6 %
sky130 nfet 2/2       tt_27   10 nA    24.81 /V     +3.9 %    +2.4 %
sky130 nfet 2/2       tt_27   20 nA    24.25 /V     +6.4 %    +2.9 %
sky130 nfet 2/2       tt_27   50 nA    23.47 /V     +9.9 %    +2.7 %
sky130 nfet 2/2       ff_m40  1 nA     33.43 /V     +1.5 %    +0.7 %
sky130 nfet 2/2       ff_m40  5 nA     32.03 /V     +5.9 %    +1.8 %
sky130 nfet 2/2       ff_m40  10 nA    31.18 /V     +8.8 %    +2.1 %
sky130 nfet 2/2       ff_m40  20 nA    30.22 /V     +12.3 %   +1.9 %
sky130 nfet 2/2       ff_m40  50 nA    28.85 /V     +17.6 %   +0.1 %
``sg13_lv_nmos`` 1/2  tt_27   10 nA    31.17 /V     −2.9 %    −1.0 %
``sg13_lv_nmos`` 1/2  tt_27   50 nA    28.72 /V     +5.4 %    +0.4 %
``sg13_lv_nmos`` 1/2  ff_m40  1 nA     40.55 /V     −3.6 %    +1.1 %
``sg13_lv_nmos`` 1/2  ff_m40  10 nA    39.81 /V     −1.8 %    −1.0 %
``sg13_lv_nmos`` 1/2  ff_m40  50 nA    36.59 /V     +6.9 %    +0.5 %
====================  ======  =======  ===========  ========  =========

At 1 nA and tt_27 the SG13G2 NMOS is below its fitted region and is
refused. The test runs ``.op`` at 1, 10 and 50 nA on the sky130 nfet at both
corners and at 50 nA on the SG13G2 NMOS, and allows the corrected gm/id 5 %
of the ``.op``'s. It gives the same picture (sky130 at ff_m40 and 50 nA:
1/(n Vt) 18.6 % high, corrected 0.7 %).

gds below 0.125 V was checked against the tables over the region's Vgs at
every entry. Held at the VA of 0.125 V, as ``I/(VA + Vds)`` with the old
first VA point, gds misses by far more than its bound, because the drain's
diffusion term grows quickly below 4 Vt. With VA tabulated down to 0.01 V
and its slope in the inversion level, it stays within a few percent except
on the SG13G2 PMOS at −40 °C:

================  ======  =========  ======================
device            Vds     VA held    VA and slope tabulated
================  ======  =========  ======================
sky130 nfet       0.06 V  84/91 %    1.0/4.3 %
sky130 nfet       0.08 V  64/77 %    0.8/2.0 %
sky130 nfet       0.1 V   37/52 %    0.5/1.0 %
sky130 nfet       0.12 V  8/21 %     0.4/1.0 %
sky130 pfet       0.06 V  91/93 %    0.9/1.9 %
sky130 pfet       0.08 V  76/81 %    0.9/1.8 %
sky130 pfet       0.1 V   50/56 %    0.9/1.8 %
sky130 pfet       0.12 V  12/14 %    0.9/1.8 %
``sg13_lv_nmos``  0.06 V  66/86 %    0.3/1.8 %
``sg13_lv_nmos``  0.08 V  38/73 %    0.4/3.0 %
``sg13_lv_nmos``  0.1 V   9/49 %     0.6/5.1 %
``sg13_lv_nmos``  0.12 V  3/13 %     0.7/5.9 %
``sg13_lv_pmos``  0.06 V  92/98 %    0.7/35 %
``sg13_lv_pmos``  0.08 V  82/154 %   0.8/43 %
``sg13_lv_pmos``  0.1 V   58/737 %   1.1/53 %
``sg13_lv_pmos``  0.12 V  22/1759 %  1.9/59 %
================  ======  =========  ======================

Each cell gives the RMS error over the region's Vgs, median over the
entries and then the largest entry.

gmb was checked in the same ``.op`` runs (table above, within the gmb bound)
and over every entry's region through its residual. The thesis's
(n − 1) gm would be 57 % high on the sky130 nfet and 35 % high on the SG13G2
NMOS at the Vsb = 0.3 V points with n = n_gm, and 72 and 106 % high with
the n of id. Over the region of every entry the table's gmb/gm is 0.16 to
0.29 on sky130 and 0.09 to 0.21 on SG13G2.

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
(format 3) carries its ``width_um``. Devices grow by fingers, as the layout
draws them, and ``fit.evaluate`` multiplies one finger's id, gm, gds and gmb
by the number of fingers. A width that was not fitted is refused, so a 2 um
SG13G2 device must be two 1 um fingers or a different design.

For example, a 4 um ``sg13_lv_nmos`` finger at ss_85, L = 2 um,
Vgs = 0.1437 V, Vds = 0.65 V and Vsb = 0.4 V comes out 43 % low when the
1 um fit is scaled by W/L. A sky130 pfet of W = 2 um and L = 16 um at
Vsg = 0.98 V, far above its region, comes out at 69 times the table's current
when the Vgs limit is not applied.

sky130
------

``python3 -m pongm fit`` wrote ``designs/sky130/model.json`` and both sky130
figures on 2026-12-24 at commit 122a7d7, from the tables of ngspice-45 whose
SHA-256 and model-file hashes are in the file. The fit itself is that of
commit 1618a35, which gave the same entries. All 560 entries (5 corners, 2
widths, 7 lengths, 4 Vsb, 2 devices) were fitted, and every one is within
every bound, below 0.125 V as well. n, I0 and the regions are those of the
format 2 fit within 0.1 % in n and 2 % in I0. VA from 0.125 V up moved by
3 % in the median and 17 % at most, since it is now the weak-inversion end
of the line of gds/id.

The pooled residuals from 0.125 V up, over every corner and Vsb, are:

===========================  ======  ======  ======  ========  =========  ===========  =======  =========  =======  =========
device                       W (um)  L (um)  id RMS  id worst  gm/id RMS  gm/id worst  gds RMS  gds worst  gmb RMS  gmb worst
===========================  ======  ======  ======  ========  =========  ===========  =======  =========  =======  =========
``sky130_fd_pr__nfet_01v8``  1       0.5     8.8 %   40.4 %    1.4 %      4.5 %        1.7 %    9.2 %      8.1 %    19.2 %
``sky130_fd_pr__nfet_01v8``  1       1       7.7 %   31.8 %    1.1 %      4.7 %        0.9 %    4.6 %      4.5 %    13.3 %
``sky130_fd_pr__nfet_01v8``  1       2       7.6 %   31.6 %    1.3 %      4.7 %        1.3 %    7.0 %      5.5 %    14.8 %
``sky130_fd_pr__nfet_01v8``  1       4       7.8 %   36.1 %    1.4 %      5.4 %        2.1 %    15.1 %     6.7 %    17.2 %
``sky130_fd_pr__nfet_01v8``  1       8       7.2 %   33.2 %    1.4 %      4.9 %        2.3 %    16.7 %     6.7 %    20.5 %
``sky130_fd_pr__nfet_01v8``  1       16      7.0 %   32.5 %    1.3 %      5.0 %        2.4 %    18.9 %     6.4 %    19.7 %
``sky130_fd_pr__nfet_01v8``  1       20      7.0 %   31.8 %    1.3 %      5.1 %        2.4 %    15.2 %     6.3 %    19.5 %
``sky130_fd_pr__nfet_01v8``  1       all     7.7 %   40.4 %    1.3 %      5.4 %        1.9 %    18.9 %     6.5 %    20.5 %
``sky130_fd_pr__nfet_01v8``  2       0.5     8.9 %   38.2 %    1.4 %      5.6 %        1.8 %    9.6 %      7.7 %    18.4 %
``sky130_fd_pr__nfet_01v8``  2       1       8.5 %   34.7 %    1.3 %      4.8 %        0.9 %    4.8 %      5.6 %    15.2 %
``sky130_fd_pr__nfet_01v8``  2       2       8.1 %   36.6 %    1.4 %      5.0 %        1.6 %    13.2 %     6.8 %    17.2 %
``sky130_fd_pr__nfet_01v8``  2       4       8.0 %   35.9 %    1.4 %      5.0 %        2.0 %    15.0 %     6.7 %    17.3 %
``sky130_fd_pr__nfet_01v8``  2       8       7.4 %   36.6 %    1.4 %      5.5 %        2.2 %    17.3 %     6.5 %    18.7 %
``sky130_fd_pr__nfet_01v8``  2       16      7.3 %   32.9 %    1.3 %      5.1 %        2.3 %    17.5 %     6.2 %    18.1 %
``sky130_fd_pr__nfet_01v8``  2       20      7.2 %   32.8 %    1.3 %      5.1 %        2.4 %    18.3 %     6.1 %    17.7 %
``sky130_fd_pr__nfet_01v8``  2       all     8.0 %   38.2 %    1.4 %      5.6 %        1.9 %    18.3 %     6.6 %    18.7 %
``sky130_fd_pr__pfet_01v8``  1       0.5     6.0 %   32.6 %    1.0 %      4.8 %        1.3 %    5.1 %      2.8 %    9.6 %
``sky130_fd_pr__pfet_01v8``  1       1       5.9 %   29.7 %    1.1 %      7.1 %        0.9 %    6.5 %      2.5 %    9.2 %
``sky130_fd_pr__pfet_01v8``  1       2       5.1 %   33.6 %    1.2 %      8.4 %        1.2 %    6.1 %      2.3 %    8.3 %
``sky130_fd_pr__pfet_01v8``  1       4       5.1 %   31.5 %    1.2 %      6.6 %        1.3 %    8.4 %      2.5 %    8.6 %
``sky130_fd_pr__pfet_01v8``  1       8       4.5 %   38.4 %    1.6 %      9.1 %        1.6 %    8.5 %      2.2 %    8.7 %
``sky130_fd_pr__pfet_01v8``  1       16      4.6 %   39.8 %    1.7 %      10.4 %       1.7 %    8.2 %      2.3 %    10.0 %
``sky130_fd_pr__pfet_01v8``  1       20      4.7 %   38.3 %    1.8 %      9.1 %        1.8 %    7.8 %      2.3 %    8.8 %
``sky130_fd_pr__pfet_01v8``  1       all     5.2 %   39.8 %    1.4 %      10.4 %       1.4 %    8.5 %      2.4 %    10.0 %
``sky130_fd_pr__pfet_01v8``  2       0.5     5.7 %   37.4 %    1.0 %      5.2 %        1.4 %    5.5 %      2.3 %    9.1 %
``sky130_fd_pr__pfet_01v8``  2       1       5.4 %   25.8 %    1.1 %      5.5 %        1.0 %    6.4 %      2.1 %    8.5 %
``sky130_fd_pr__pfet_01v8``  2       2       5.2 %   31.6 %    1.2 %      6.6 %        1.1 %    6.5 %      2.1 %    8.5 %
``sky130_fd_pr__pfet_01v8``  2       4       5.0 %   33.1 %    1.3 %      7.2 %        1.3 %    7.7 %      2.2 %    8.4 %
``sky130_fd_pr__pfet_01v8``  2       8       4.4 %   22.1 %    1.4 %      6.1 %        2.1 %    6.9 %      2.1 %    7.7 %
``sky130_fd_pr__pfet_01v8``  2       16      4.2 %   23.2 %    1.6 %      6.0 %        2.2 %    6.9 %      2.1 %    7.6 %
``sky130_fd_pr__pfet_01v8``  2       20      4.2 %   22.1 %    1.6 %      6.1 %        2.2 %    6.6 %      2.1 %    7.5 %
``sky130_fd_pr__pfet_01v8``  2       all     5.0 %   37.4 %    1.3 %      7.2 %        1.6 %    7.7 %      2.1 %    9.1 %
===========================  ======  ======  ======  ========  =========  ===========  =======  =========  =======  =========

Below 0.125 V, down to 0.01 V, they are:

===========================  ======  ======  ==========  ============  =============  ===============  ===========  =============
device                       W (um)  L (um)  id low RMS  id low worst  gm/id low RMS  gm/id low worst  gds low RMS  gds low worst
===========================  ======  ======  ==========  ============  =============  ===============  ===========  =============
``sky130_fd_pr__nfet_01v8``  1       all     9.9 %       60.4 %        1.3 %          7.3 %            2.3 %        13.4 %
``sky130_fd_pr__nfet_01v8``  2       all     10.2 %      58.9 %        1.3 %          7.1 %            2.3 %        13.5 %
``sky130_fd_pr__pfet_01v8``  1       all     8.8 %       44.1 %        1.5 %          12.5 %           2.3 %        12.6 %
``sky130_fd_pr__pfet_01v8``  2       all     7.8 %       38.3 %        1.3 %          11.8 %           2.3 %        11.8 %
===========================  ======  ======  ==========  ============  =============  ===============  ===========  =============

At tt_27 and Vsb = 0 the fit gives (VA in V at the Vds given):

===========================  ======  ======  =====  =====  ==========  ======  ============  =======  =======  ======  ========  ======  ======  ====
device                       W (um)  L (um)  n      n_gm   Ispec (nA)  gmb/gm  Vgs (V)       VA@0.02  VA@0.06  VA@0.1  VA@0.125  VA@0.2  VA@0.4  VA@1
===========================  ======  ======  =====  =====  ==========  ======  ============  =======  =======  ======  ========  ======  ======  ====
``sky130_fd_pr__nfet_01v8``  1       0.5     1.564  1.525  1.75e+03    0.268   0.12 to 0.61  0.00902  0.233    0.88    1.3       2.21    3.27    3.91
``sky130_fd_pr__nfet_01v8``  1       1       1.369  1.327  179         0.257   0.14 to 0.50  0.00783  0.207    0.887   1.36      2.28    3.15    3.73
``sky130_fd_pr__nfet_01v8``  1       2       1.447  1.406  294         0.273   0.13 to 0.53  0.00897  0.257    1.17    1.85      3.15    4.08    4.5
``sky130_fd_pr__nfet_01v8``  1       4       1.537  1.490  326         0.272   0.13 to 0.56  0.00954  0.292    1.5     2.57      4.99    6.76    7.38
``sky130_fd_pr__nfet_01v8``  1       8       1.547  1.497  148         0.267   0.13 to 0.55  0.00998  0.317    1.72    3.05      6.16    7.95    8.25
``sky130_fd_pr__nfet_01v8``  1       16      1.553  1.499  73.6        0.266   0.14 to 0.54  0.0101   0.32     1.74    3.09      6.22    8.01    8.29
``sky130_fd_pr__nfet_01v8``  1       20      1.555  1.499  59          0.266   0.15 to 0.54  0.0101   0.321    1.75    3.1       6.24    8.02    8.29
``sky130_fd_pr__nfet_01v8``  2       0.5     1.523  1.485  3.49e+03    0.268   0.13 to 0.60  0.00908  0.238    0.943   1.44      2.56    3.96    4.92
``sky130_fd_pr__nfet_01v8``  2       1       1.418  1.380  864         0.263   0.13 to 0.53  0.00832  0.221    0.929   1.44      2.55    3.89    5.05
``sky130_fd_pr__nfet_01v8``  2       2       1.499  1.459  1.2e+03     0.279   0.12 to 0.56  0.00993  0.289    1.28    1.99      3.38    4.39    4.84
``sky130_fd_pr__nfet_01v8``  2       4       1.521  1.475  686         0.279   0.12 to 0.56  0.00972  0.298    1.52    2.57      4.93    6.59    7.18
``sky130_fd_pr__nfet_01v8``  2       8       1.520  1.471  316         0.275   0.13 to 0.54  0.0103   0.329    1.82    3.29      7.03    9.46    9.86
``sky130_fd_pr__nfet_01v8``  2       16      1.525  1.472  158         0.275   0.14 to 0.54  0.0103   0.332    1.84    3.34      7.13    9.54    9.9
``sky130_fd_pr__nfet_01v8``  2       20      1.528  1.473  126         0.274   0.15 to 0.54  0.0103   0.332    1.84    3.35      7.15    9.56    9.9
``sky130_fd_pr__pfet_01v8``  1       0.5     1.369  1.322  3.92        0.288   0.24 to 0.61  0.00876  0.26     1.29    2.12      3.79    5.32    6.69
``sky130_fd_pr__pfet_01v8``  1       1       1.361  1.310  2.25        0.282   0.30 to 0.65  0.00781  0.23     1.39    2.71      7.83    19.7    41.9
``sky130_fd_pr__pfet_01v8``  1       2       1.347  1.287  0.811       0.280   0.34 to 0.66  0.00914  0.289    1.82    3.76      12.6    34.1    63.3
``sky130_fd_pr__pfet_01v8``  1       4       1.402  1.340  0.667       0.280   0.35 to 0.67  0.00942  0.301    1.92    3.95      12.2    22.1    24.5
``sky130_fd_pr__pfet_01v8``  1       8       1.352  1.281  0.142       0.284   0.38 to 0.65  0.00983  0.321    2.09    4.47      16.5    38.9    45.2
``sky130_fd_pr__pfet_01v8``  1       16      1.366  1.287  0.0761      0.283   0.40 to 0.66  0.00989  0.322    2.1     4.5       16.6    39.1    45.3
``sky130_fd_pr__pfet_01v8``  1       20      1.369  1.288  0.0604      0.283   0.41 to 0.66  0.00988  0.323    2.1     4.5       16.6    39.1    45.3
``sky130_fd_pr__pfet_01v8``  2       0.5     1.339  1.277  4.31        0.281   0.35 to 0.61  0.00853  0.249    1.21    1.94      3.31    4.37    5.05
``sky130_fd_pr__pfet_01v8``  2       1       1.320  1.254  2.23        0.284   0.41 to 0.65  0.00868  0.266    1.58    3.01      7.77    15.6    27.6
``sky130_fd_pr__pfet_01v8``  2       2       1.350  1.278  1.63        0.289   0.44 to 0.69  0.00901  0.28     1.73    3.51      11.3    30.4    59
``sky130_fd_pr__pfet_01v8``  2       4       1.385  1.306  0.867       0.283   0.45 to 0.69  0.00941  0.299    1.9     3.97      13.8    34.8    50.2
``sky130_fd_pr__pfet_01v8``  2       8       1.386  1.301  0.372       0.281   0.47 to 0.68  0.00957  0.309    2.05    4.48      18.7    60.4    84.3
``sky130_fd_pr__pfet_01v8``  2       16      1.400  1.306  0.196       0.281   0.48 to 0.68  0.00963  0.311    2.07    4.55      19.3    63.6    86.8
``sky130_fd_pr__pfet_01v8``  2       20      1.396  1.309  0.162       0.280   0.43 to 0.69  0.00966  0.314    2.09    4.6       19.5    64.3    87.2
===========================  ======  ======  =====  =====  ==========  ======  ============  =======  =======  ======  ========  ======  ======  ====

At tt_27 and Vsb = 0 the two widths differ by up to 0.05 in n. The 2 um nfet
has up to 41 % more VA than the 1 um one. The 2 um pfet's region starts 0.02
to 0.11 V higher in Vsg. The pfet's Ispec at tt_27 is only 0.06 to 4.3 nA,
so its region ends below a nanoamp per finger (its local n at 1 nA is 1.8 to
2.2), and the sizer must give a pfet mirror enough fingers to stay in it. Because gm/id
falls slowly over several decades, n depends on the region. The 1 um nfet of
L = 2 um has n = 1.38 at its gm/id peak (1 pA), 1.45 at 1 nA and 1.45 as
fitted, and n_gm is 1.41. Between 0.125 and 0.4 V, VA grows by 2.2 to 14
times on every device and width, which is the behaviour finding R8
describes.

.. image:: figures/fit_sky130_sky130_fd_pr__nfet_01v8.png

.. image:: figures/fit_sky130_sky130_fd_pr__pfet_01v8.png

The figures show id at 20 mV and 1 V and gm/id at 1 V against Vgs, and gds
against Vds on a log axis down to 0.01 V.

ihp-sg13g2
----------

The same run of ``python3 -m pongm fit`` wrote
``designs/ihp-sg13g2/model.json`` and both SG13G2 figures. Of 560 blocks, 510
were fitted and 50 skipped, and 87 residuals are past a bound (166 in the
format 2 fit), so ``make fit`` ends with an error on this kit.

================  ======  ======  =======  ==========================================
device            W (um)  fitted  skipped  residuals past a bound
================  ======  ======  =======  ==========================================
``sg13_lv_nmos``  1       139     1        6 id, 6 id_low
``sg13_lv_nmos``  4       138     2        10 id, 7 id_low
``sg13_lv_pmos``  1       117     23       11 gds, 8 gds_low, 6 id_low, 5 gm/id_low
``sg13_lv_pmos``  4       116     24       10 gds, 8 gds_low, 6 id_low, 4 gm/id_low
================  ======  ======  =======  ==========================================

The skipped blocks are every L = 0.13 um PMOS, the L = 0.13 um NMOS at
Vsb = 0.8 V (ss_m40 at 1 um, ss_m40 and ff_m40 at 4 um), and the long PMOS at
−40 °C and Vsb = 0.8 V (L = 2, 4 and 10 um at ss_m40, and at 4 um also
L = 10 um at ff_m40). At L = 0.13 um drain-induced barrier lowering makes
id/gds smaller than Vds, so no positive VA exists. The one L = 0.13 um PMOS
entry of the format 2 fit (ff_85, 1 um, Vsb = 0) now has no positive VA at
1.32 V either. The long PMOS at ss_m40 and Vsb = 0.8 V has too few points in
its region at 0.125 V.

The pooled residuals from 0.125 V up, over every corner and Vsb, are:

================  ======  ======  ======  ========  =========  ===========  =======  =========  =======  =========
device            W (um)  L (um)  id RMS  id worst  gm/id RMS  gm/id worst  gds RMS  gds worst  gmb RMS  gmb worst
================  ======  ======  ======  ========  =========  ===========  =======  =========  =======  =========
``sg13_lv_nmos``  1       0.13    25.8 %  234.2 %   1.9 %      9.5 %        1.8 %    12.3 %     7.3 %    33.9 %
``sg13_lv_nmos``  1       0.25    21.1 %  82.3 %    1.7 %      8.5 %        1.4 %    10.6 %     5.4 %    27.7 %
``sg13_lv_nmos``  1       0.5     16.4 %  58.1 %    1.6 %      8.1 %        1.3 %    11.7 %     4.7 %    23.3 %
``sg13_lv_nmos``  1       1       13.7 %  44.5 %    1.5 %      7.8 %        1.3 %    15.9 %     4.3 %    21.7 %
``sg13_lv_nmos``  1       2       11.7 %  37.1 %    1.4 %      7.6 %        1.4 %    18.5 %     3.9 %    19.7 %
``sg13_lv_nmos``  1       4       10.1 %  33.8 %    1.4 %      7.5 %        1.7 %    24.8 %     3.6 %    17.5 %
``sg13_lv_nmos``  1       10      8.4 %   31.9 %    1.3 %      6.6 %        2.0 %    31.3 %     3.3 %    16.8 %
``sg13_lv_nmos``  1       all     16.8 %  234.2 %   1.6 %      9.5 %        1.6 %    31.3 %     4.9 %    33.9 %
``sg13_lv_nmos``  4       0.13    28.6 %  242.5 %   1.7 %      9.5 %        0.7 %    3.2 %      7.8 %    38.2 %
``sg13_lv_nmos``  4       0.25    23.3 %  75.6 %    1.5 %      8.1 %        0.8 %    3.1 %      5.6 %    29.3 %
``sg13_lv_nmos``  4       0.5     17.4 %  45.2 %    1.4 %      7.7 %        0.9 %    3.7 %      5.0 %    26.2 %
``sg13_lv_nmos``  4       1       14.3 %  35.8 %    1.4 %      8.1 %        1.0 %    4.6 %      4.5 %    22.4 %
``sg13_lv_nmos``  4       2       12.2 %  30.5 %    1.3 %      7.7 %        1.1 %    4.9 %      4.1 %    21.3 %
``sg13_lv_nmos``  4       4       10.5 %  26.6 %    1.3 %      7.7 %        1.3 %    5.7 %      3.8 %    19.4 %
``sg13_lv_nmos``  4       10      8.7 %   24.6 %    1.3 %      6.8 %        1.5 %    7.1 %      3.5 %    16.8 %
``sg13_lv_nmos``  4       all     17.9 %  242.5 %   1.4 %      9.5 %        1.1 %    7.1 %      5.1 %    38.2 %
``sg13_lv_pmos``  1       0.25    5.0 %   21.0 %    1.4 %      5.8 %        4.9 %    86.6 %     2.4 %    19.4 %
``sg13_lv_pmos``  1       0.5     4.5 %   28.3 %    1.4 %      9.2 %        8.0 %    96.6 %     2.3 %    25.2 %
``sg13_lv_pmos``  1       1       4.2 %   38.5 %    1.4 %      16.6 %       11.8 %   98.2 %     2.3 %    31.2 %
``sg13_lv_pmos``  1       2       3.8 %   17.1 %    1.3 %      4.4 %        10.3 %   95.3 %     2.1 %    9.6 %
``sg13_lv_pmos``  1       4       3.8 %   23.8 %    1.3 %      5.3 %        14.1 %   98.1 %     2.2 %    16.3 %
``sg13_lv_pmos``  1       10      3.9 %   55.8 %    1.4 %      18.2 %       22.3 %   229.8 %    2.5 %    36.2 %
``sg13_lv_pmos``  1       all     4.3 %   55.8 %    1.4 %      18.2 %       12.7 %   229.8 %    2.3 %    36.2 %
``sg13_lv_pmos``  4       0.25    5.0 %   21.7 %    1.5 %      5.0 %        4.4 %    77.1 %     2.3 %    13.1 %
``sg13_lv_pmos``  4       0.5     4.6 %   21.7 %    1.4 %      6.5 %        8.5 %    95.2 %     2.2 %    20.8 %
``sg13_lv_pmos``  4       1       4.2 %   38.4 %    1.4 %      13.4 %       12.0 %   98.5 %     2.2 %    31.3 %
``sg13_lv_pmos``  4       2       3.8 %   19.9 %    1.3 %      4.5 %        11.0 %   96.9 %     2.1 %    14.0 %
``sg13_lv_pmos``  4       4       3.9 %   32.9 %    1.3 %      10.1 %       15.0 %   98.8 %     2.2 %    24.3 %
``sg13_lv_pmos``  4       10      3.7 %   21.7 %    1.4 %      5.0 %        18.9 %   98.8 %     2.3 %    18.4 %
``sg13_lv_pmos``  4       all     4.3 %   38.4 %    1.4 %      13.4 %       12.1 %   98.8 %     2.2 %    31.3 %
================  ======  ======  ======  ========  =========  ===========  =======  =========  =======  =========

Below 0.125 V they are:

================  ======  ======  ==========  ============  =============  ===============  ===========  =============
device            W (um)  L (um)  id low RMS  id low worst  gm/id low RMS  gm/id low worst  gds low RMS  gds low worst
================  ======  ======  ==========  ============  =============  ===============  ===========  =============
``sg13_lv_nmos``  1       all     14.3 %      79.6 %        1.6 %          6.6 %            1.7 %        28.8 %
``sg13_lv_nmos``  4       all     16.6 %      79.5 %        1.4 %          4.8 %            1.2 %        5.7 %
``sg13_lv_pmos``  1       all     56.3 %      8456.9 %      4.3 %          98.6 %           11.0 %       99.5 %
``sg13_lv_pmos``  4       all     34.8 %      4312.4 %      3.9 %          97.4 %           10.7 %       98.7 %
================  ======  ======  ==========  ============  =============  ===============  ===========  =============

The NMOS residuals past their bounds are id and id_low at L of 0.13 um
(every one of the 13 id_low) and 0.25 um, at Vsb of 0.2 to 0.8 V. The slope
of gds/id with the inversion level took the PMOS gds misses from 75 per
width to 10 and 11, and every remaining PMOS miss is at −40 °C, mostly at
Vsb = 0.8 V and L of 0.5 um and up. Below 0.125 V there the table's id at the
bottom of the region is a few femtoamps or less and falls far below the
channel law, which the model does not hold. At tt_27 and Vsb = 0 the fit
gives:

================  ======  ======  =====  =====  ==========  ======  ============  =======  =======  ======  ========  ======  ======  =====
device            W (um)  L (um)  n      n_gm   Ispec (nA)  gmb/gm  Vgs (V)       VA@0.02  VA@0.06  VA@0.1  VA@0.125  VA@0.2  VA@0.4  VA@1
================  ======  ======  =====  =====  ==========  ======  ============  =======  =======  ======  ========  ======  ======  =====
``sg13_lv_nmos``  1       0.13    1.489  1.359  2.33e+03    0.132   0.23 to 0.44  0.00792  0.0899   0.188   0.21      0.202   0.171   0.257
``sg13_lv_nmos``  1       0.25    1.369  1.250  2.17e+03    0.143   0.15 to 0.34  0.00887  0.111    0.247   0.282     0.287   0.284   0.525
``sg13_lv_nmos``  1       0.5     1.319  1.208  1.49e+03    0.143   0.10 to 0.28  0.00879  0.121    0.355   0.432     0.447   0.455   0.791
``sg13_lv_nmos``  1       1       1.291  1.191  888         0.144   0.07 to 0.24  0.00901  0.125    0.445   0.596     0.622   0.655   1.11
``sg13_lv_nmos``  1       2       1.277  1.184  491         0.145   0.06 to 0.22  0.00913  0.13     0.522   0.784     0.82    0.892   1.49
``sg13_lv_nmos``  1       4       1.271  1.180  264         0.146   0.04 to 0.20  0.00923  0.135    0.593   0.997     1.05    1.17    1.95
``sg13_lv_nmos``  1       10      1.267  1.181  112         0.148   0.03 to 0.19  0.00926  0.14     0.68    1.32      1.42    1.64    2.72
``sg13_lv_nmos``  4       0.13    1.466  1.347  1.01e+04    0.124   0.22 to 0.43  0.0079   0.0885   0.182   0.202     0.191   0.158   0.23
``sg13_lv_nmos``  4       0.25    1.380  1.247  9.03e+03    0.137   0.13 to 0.32  0.00882  0.109    0.239   0.271     0.274   0.268   0.505
``sg13_lv_nmos``  4       0.5     1.313  1.208  6.24e+03    0.138   0.09 to 0.26  0.00874  0.118    0.342   0.416     0.427   0.433   0.754
``sg13_lv_nmos``  4       1       1.291  1.191  3.64e+03    0.138   0.06 to 0.23  0.00894  0.123    0.428   0.573     0.594   0.621   1.06
``sg13_lv_nmos``  4       2       1.277  1.183  2.01e+03    0.140   0.04 to 0.21  0.00907  0.128    0.503   0.752     0.783   0.846   1.42
``sg13_lv_nmos``  4       4       1.271  1.180  1.07e+03    0.141   0.03 to 0.19  0.00917  0.133    0.571   0.954     1       1.12    1.86
``sg13_lv_nmos``  4       10      1.268  1.180  455         0.143   0.02 to 0.18  0.0092   0.138    0.656   1.26      1.36    1.56    2.59
``sg13_lv_pmos``  1       0.25    1.383  1.288  1.48e+03    0.190   0.21 to 0.37  0.0088   0.152    0.71    1.31      3.13    4.64    4.81
``sg13_lv_pmos``  1       0.5     1.305  1.216  770         0.192   0.19 to 0.35  0.00933  0.17     1.06    2.48      9.26    19.6    28.5
``sg13_lv_pmos``  1       1       1.273  1.184  384         0.192   0.18 to 0.34  0.00964  0.175    1.31    3.76      19.6    48.4    97.4
``sg13_lv_pmos``  1       2       1.263  1.172  187         0.191   0.18 to 0.33  0.00981  0.177    1.47    5.01      31.4    82.7    181
``sg13_lv_pmos``  1       4       1.257  1.167  92.4        0.191   0.17 to 0.33  0.00986  0.177    1.56    6.15      44.3    116     227
``sg13_lv_pmos``  1       10      1.255  1.165  36.5        0.191   0.17 to 0.32  0.00993  0.177    1.62    7.12      57.1    147     246
``sg13_lv_pmos``  4       0.25    1.361  1.267  5.34e+03    0.191   0.21 to 0.37  0.00899  0.156    0.725   1.32      3.02    4.39    4.58
``sg13_lv_pmos``  4       0.5     1.296  1.209  2.81e+03    0.194   0.19 to 0.35  0.00944  0.173    1.08    2.49      8.77    18.2    27
``sg13_lv_pmos``  4       1       1.272  1.184  1.4e+03     0.194   0.18 to 0.34  0.0097   0.177    1.32    3.73      17.8    44.2    89.6
``sg13_lv_pmos``  4       2       1.262  1.174  689         0.194   0.18 to 0.33  0.00984  0.177    1.48    4.97      29.4    75.7    165
``sg13_lv_pmos``  4       4       1.264  1.170  335         0.194   0.18 to 0.33  0.00988  0.177    1.56    6.06      41      105     208
``sg13_lv_pmos``  4       10      1.261  1.168  133         0.194   0.17 to 0.33  0.00989  0.177    1.62    7.05      54.1    137     229
================  ======  ======  =====  =====  ==========  ======  ============  =======  =======  ======  ========  ======  ======  =====

The large difference between the widths is in I0 and Ispec, as the table of
finger widths shows. The NMOS region of the 1 um finger starts at its gm/id
peak, which lies at 0.2 nA (L = 10 um) to 11 nA (L = 0.13 um), so the NMOS
model does not reach below those currents (a 1/2 um finger at 1 nA and tt_27
is refused). Its VA stays below 3.5 V at every length, so a plain SG13G2 NMOS
mirror gives little gain.

.. image:: figures/fit_ihp-sg13g2_sg13_lv_nmos.png

.. image:: figures/fit_ihp-sg13g2_sg13_lv_pmos.png

Hand checks
-----------

Besides the ``.op`` checks above, two tests check the model against numbers
that do not come from the fit.
``tests/test_fit_hand.py`` reads two points of the committed sky130 nfet
slice (tt_27, L = W = 1 um, Vds = 1 V): 1.071 nA at Vgs = 0.36 V and
12.07 nA at 0.45 V. By hand, n = 0.09 V / (25.865 mV × ln 11.27) = 1.437,
against 1.369 fitted (4.7 % apart, 10 % allowed). The same test runs a pair
of sky130 nfets (W = L = 1 um, bulk tied to the common source, 1 nA tail,
drains held at 1.2 V, gates at 0.6 V ± 1 mV) in ngspice at tt and 27 °C.
It gives Gm = 14.25 nA/V against Ib/(2 n Vt) = 14.12 nA/V with the fitted n
(1.0 % apart, 15 % allowed), and against 14.24 nA/V for gm of one device at
Ib/2 from ``fit.evaluate``, the way the sizer predicts Gm (0.1 % apart, 5 %
allowed).

``tests/test_fit_predict.py`` runs one 4 um ``sg13_lv_nmos`` finger of
L = 2 um in a direct ``.op`` at ss and 85 °C, with Vgs = 0.1437 V,
Vds = 0.65 V and Vsb = 0.4 V. ngspice gives 43.83 nA and the model 42.79 nA
(2.4 % low, the id bound of 25 % allowed). The table gives 43.80 nA there.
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

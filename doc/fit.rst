Subthreshold model and its fit
==============================

The sizer predicts each device with the subthreshold model of *Realization of
Subthreshold CMOS OTA-C Filters as Integrated Circuits* (section 2), fitted to
the lookup tables of ``make lut``. ``pongm/model.py`` holds the model as the
thesis writes it, with the EKV forms of the top current band added, and
``make fit`` (``python3 -m pongm fit``) fits it per device, finger width, L,
Vsb, corner and current band and writes ``designs/<kit>/model.json``
(format 4). That file is committed, so the sizer can run without building
tables. The sizer reads it through ``fit.evaluate`` and ``fit.gate_voltage``.

The model
---------

The drain current is the exponential law of equations 2.13 to 2.16 with
channel-length modulation added as the factor of equation 2.1:

    I = I0 · (W/L) · exp(Vgs / (n Vt)) · (1 − exp(−Vds/Vt)) · (1 + Vds/VA)

Here W is the width of one finger and I0 the current per unit W/L at Vgs = 0
for fingers of that width, so VT0 and the factor of equation 2.16 are folded
into it, and k' = 1/(n Vt) (equation 2.15). A device of f fingers carries f
times this current. Vt = kT/q is taken at the corner's own temperature. We
call Isat = I0 · (W/L) · exp(Vgs/(n Vt)) the forward current.

One exponential does not hold a device over the OTA's currents. The sky130
pfet leaves weak inversion below a nanoamp per finger and then follows a
second, flatter exponential (a 2/4 um finger at tt_27 and Vsd = 0.3 V has
gm/id = 28 /V at 10 pA, 19 at 1 nA and 17 at 25 nA). So the law is fitted
piecewise, in bands of the current per finger, and each band has its own n,
I0 and VA(Vds). Inside a band gm/id = 1/(n Vt), and gds is

    gds = I · (1 + c · Isat/Iedge) / (VA + Vds)

with Iedge the band's upper edge. VA and c are tabulated against Vds, c is
held at no less than the value that leaves a quarter of gds/id at the top of
the band, and gmb is gmb/gm times gm with gmb/gm fitted per band. The
thesis's gmb = (n − 1) gm does not hold on either kit (gmb/gm is 0.16 to 0.29
on sky130 against n − 1 near 0.4).

The top band is the exception. On a long sky130 pfet gm/id halves within it
(from 15.5 to 7.6 /V between 10 and 100 nA on a 1/20 um finger at tt_27), so
there gm/id takes the EKV factor with its own slope factor n_gm and specific
current Ispec, and the drain factor 1 − exp(−Vds/Vt) becomes the EKV
(if − ir)/if:

    gm/id = (1/(n_gm Vt)) · (g(if) − g(ir)) / (if − ir),   g(i) = √i (1 − exp(−√i))

    if = Isat/Ispec,   ir = F(F⁻¹(if) − Vds/Vt),   F(v) = ln²(1 + exp(v/2))

In saturation ir vanishes and gm/id is (1/(n_gm Vt))(1 − exp(−q))/q with
q = √if, the form of format 3. In weak inversion (if − ir)/if is
1 − exp(−Vds/Vt). Below the top band neither form is used.

The same file has the pair law I1 − I2 = Ib·tanh(k'Vd/2) (equation 2.19),
Gm = B·Ib/(2 n Vt) (equation 2.20 scaled by the mirror ratio B), the
shortened channel of equation 3.4, the mirror ratio of equation 3.13 with
λ = 1/VA, and the gain. Equation 2.21 as printed, Kv = [(1/VN + 1/VP)·2/k']⁻¹,
is half of Gm·(ro_N ∥ ro_P) when each output device carries Ib/2 and
ro = VA/(Ib/2). We keep the printed form as ``thesis_gain`` and compute the
gain as Gm times the two output resistances in parallel (``ota_gain``). A
cascoded side has ro_m + ro_c·(1 + (gm_c + gmb_c)·ro_m)
(``cascode_ota_gain``).

Current bands
-------------

The bands are the decades of the current per finger from 0.1 pA to 100 nA,
the same for every device of both kits:

====  ======  ======  ===============================================
band  from    to      use in the OTA
====  ======  ======  ===============================================
0     0.1 pA  1 pA    bias stacks at a 100 pA tail over several fingers
1     1 pA    10 pA   bias stacks at 0.1 Ib
2     10 pA   100 pA  pair and mirrors at the lowest tail currents
3     100 pA  1 nA    pair and mirrors
4     1 nA    10 nA   pair and mirrors
5     10 nA   100 nA  pair and mirrors at a 50 nA tail (Ib/2 = 25 nA)
====  ======  ======  ===============================================

The top edge of 100 nA puts 50 nA through one finger of the narrowest and
longest device (1/20 um) inside the top band at every corner, and every table
reaches it (the 1/20 um sky130 pfet carries 285 nA at the end of its Vsg
sweep at tt_27). Above it the sky130 pfet is in strong inversion, where gm/id
falls as 1/√I and a band of a decade cannot meet the gm/id bound, so the
sizer must use more fingers there. The bottom edge lies below the gm/id peak
of every nfet and most pfet entries, so the peak clips the lowest band.

A band is cut on the table's current at Vds = 0.125 V, which is above 4 Vt at
every corner. Its Vgs points are those where that current lies between the
band's edges, and the same points are used at every Vds. We cut on one Vds
because a band stands for a range of the inversion level, which the source
end sets. Below 4 Vt the table's current falls by 1 − exp(−Vds/Vt) (three
times at 10 mV) while the inversion stays the same, so cutting each column
on its own current would put those points in the band below.

The lowest band starts at the highest gm/id peak of the columns from 0.125 V
up, because below the peak the table's id is junction leakage. A band of
fewer than three Vgs points, or one whose fit has no positive VA or an n
outside 1 to 5, is listed under ``skipped`` with its band and reason (a
whole block that cannot be fitted has ``"band": null``). Bands wholly below
the peak or above the end of the sweep are not listed. Each fitted band
records its ``current_range``, the edges clipped at the peak and at the
sweep's end.

Along Vds the model is fitted from 0.01 V to the table's last point (1.98 V
on sky130, 1.32 V on SG13G2), as in format 3. n and I0 come from the columns
at the VA points from 0.125 V up. Below 0.125 V id keeps the drain factor
and the Early factor of 0.125 V, and VA is read by gds alone. VA is
tabulated at every corner alike at 0.01 V, every 10 mV to 0.12 V, then at
0.125, 0.15, 0.2, 0.3, 0.4, 0.6, 0.8, 1.0 and 1.2 V and the table's last
Vds, and interpolated linearly between them, as is c. Below 4 Vt it holds
the drain's diffusion term and falls to about 0.01 V at 20 mV.
``fit.evaluate`` and ``fit.gate_voltage`` refuse any Vds below 0.01 V,
because at 5 mV the SG13G2 PMOS at −40 °C has id/gds below Vds.

How each band is fitted
-----------------------

Per band, that is per device, finger width, L, Vsb, corner and band:

1. n and I0 come from a straight line through log(id) against Vgs over the
   band's points at the tabulated Vds from 0.125 V up, after the drain and
   Early factors are divided out.
2. VA and c at each tabulated Vds come from a least-squares line of gds/id
   against Isat/Iedge in the relative error. Since the line needs n and I0,
   and n and I0 need VA, steps 1 and 2 run twice, starting from
   VA = id/gds − Vds.
3. In the top band, n_gm and Ispec make the EKV gm/id match the table's in
   the mean of its logarithm. Ispec is searched as the upper edge over 561
   levels from 10⁻⁴ to 10³ (or the pure exponential, kept as a level of
   10⁻⁴), and n_gm follows in closed form. Steps 1 to 3 run a third time in
   the top band, with its drain factor.
4. gmb/gm is the geometric mean of the table's gmb/gm over the band.

What was kept from format 3
---------------------------

====================  ==================  ===========================================================
format 3 feature      format 4            reason
====================  ==================  ===========================================================
low-Vds rule          kept                the bands do not change the drain's diffusion term
VA against Vds        kept, per band      no line in Vds follows it, and it differs between bands
gds slope c           kept, per band      gds/id still rises within a decade, most in the top band
gmb/gm                kept, per band      it changes with the inversion level
EKV gm/id roll-off    top band only       lower bands meet the gm/id bound with 1/(n Vt), the top
                                          band of a long pfet does not
gm_inversion          dropped             the top band's reverse level gives the fall of gm/id at
                                          low Vds from Ispec, and lower bands do without it
vgs_range             dropped             each band's Vgs span follows from its fit
====================  ==================  ===========================================================

Without the EKV factor, the top band of the 1/20 um sky130 pfet at tt_27
misses gm/id by about 20 % RMS. With the plain drain factor instead of
(if − ir)/if, the top band of the 1/16 um pfet at tt_27 is 177 % high in id
at 10 mV and 74 % at 50 mV (13 and 10 % with it), and that of the 1/16 um
nfet 74 % at 10 mV (16 % with it).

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
``gds``         id (1 + c Isat/Iedge) / (VA + Vds), VA and c at the device's own Vds
``gmb``         gmb/gm times gm
``gm_over_id``  1/(n Vt) of the band, or the EKV form in the top band
``n``           the slope factor of gm/id (n of the band, n_gm in the top band)
==============  ===================================================================

An entry serves a Vgs from the band whose current at 0.125 V lies between
its edges there. Two neighbouring bands reach their common edge at slightly
different Vgs, because each fit has its own residual, so the switch is put
halfway between the two, and the two bands are blended over a window around
it. Inside the window log id, log gds, log(n Vt gm/id), n and gmb/gm are
(1 − t) times the lower band's plus t times the upper band's, with t rising
linearly from 0 to 1 across the window. So id is continuous at every switch
and no root of the sizer falls into a step.

The blend keeps id rising as long as the window is wide enough. Where the
upper band carries more current than the lower one at the switch, any
window will do, and we use ±2 mV. Where it carries less, the blend's slope
falls short of the bands' own by the lower band's excess over the upper one
divided by the window's width, so the window is widened until log id keeps
at least half of the smaller slope of the two bands. The excess depends on
Vds, because each band has its own VA and the top band has its own drain
factor, so the half width is worked out at every VA point and interpolated
linearly in Vds. A window may take all of the narrower band's span, and
where the two windows of one band would meet, both are narrowed in
proportion. Where a band between two others was skipped, its Vgs span is a
gap and is refused.

==========  ========  =================  ==================
kit         switches  median half width  largest half width
==========  ========  =================  ==================
sky130      1997      2.0 mV             142.7 mV
ihp-sg13g2  483       2.0 mV             436.1 mV
==========  ========  =================  ==================

Below its lowest band an entry follows that band's law down to Vgs = 0,
where the tables start, or down to 0.1 pA per finger if that lies lower.
The lowest band is clipped at the gm/id peak, which on the sky130 nfet at
85 °C lies near 0.2 nA per 2/1 um finger, while the OTA's cascodes run at 16
to 40 pA per finger at Ib = 1 nA (for example MN5C, 8 fingers at B·Ib/2).
The table's gm/id below the peak falls only slowly (23.5 /V at the peak,
22.3 /V at 15 pA for that finger at ff_85), so the band's exponential holds
there. ``evaluate`` also follows the last band up to ten times its upper
current, as far as its id keeps rising at 0.01 V, because the sizer's root
brackets start at biases just past the top (a 2/1 um cascode at 1 to 3 times
100 nA per finger). ``gate_voltage`` does not follow it there and refuses a
current above every band.

At a Vsb between two fitted entries (0, 0.2, 0.4 and 0.8 V), ``evaluate``
takes each neighbour at the same Vgs and Vds and interpolates the blended
log id, log gds, log(n Vt gm/id), n and gmb/gm linearly in Vsb. At a Vsb on
an entry it takes that entry alone.

``fit.gate_voltage(fitted, device, corner, length_um, width_um, fingers,
current, vds, vsb)`` is the inverse. Since log id rises strictly with Vgs,
the current is first placed between two neighbouring cuts (the ends of the
spans and of the windows), and then found between them by false position
with the Illinois step, to 10⁻¹² in log id. Where both bands are below the
top band and outside a window, the first step lands on the root.
``fit.predict`` gives id, gm/id and gds at the Vsb of an entry through
``evaluate``. The bands' spans and windows of each entry are cached. One
call, timed on this machine over 300 calls, takes:

===================================  ===============
call                                 time per call
===================================  ===============
``evaluate``, Vsb on an entry        0.42 ms
``evaluate``, Vsb between entries    0.67 ms
``evaluate``, inside a blend         0.57 ms
``gate_voltage``, Vsb on an entry    0.92 ms
``gate_voltage``, between entries    1.36 ms
``gate_voltage``, in the top band    2.81 ms
===================================  ===============

One operating point of the sized sky130 OTA (tt, Ib = 10 nA) makes 490
``evaluate`` and 403 ``gate_voltage`` calls and takes 1.1 s.

Both refuse, with a ``ModelError`` that names the device and the limit:

- a width that was not fitted, or an L or corner without entries;
- a Vsb outside the entries' span, or any Vsb but its own for a lone entry;
- a Vgs below the lowest band's extension, in a gap or past the last band's
  reach (``evaluate``), or a current below the extension, in a gap or above
  every band (``gate_voltage``, which lists the runs' Vgs spans and the
  currents at their ends);
- a Vds below 0.01 V or above the table's last Vds;
- a number of fingers that is not a positive whole number, a bias that is
  not finite and a current that is not positive.

Steps at the band edges
-----------------------

Before the blend, each switch was a step. Over every switch between two
fitted neighbours, taken at the edge current at 0.125 V for Vgs and at
Vds = 0.6 V for gm/id, the steps were:

==========  ========  ===========  ===========  =============  =============
kit         switches  Vgs median   Vgs largest  gm/id median   gm/id largest
==========  ========  ===========  ===========  =============  =============
sky130      1997      0.7 mV       38.1 mV      5.8 %          23.5 %
ihp-sg13g2  483       0.9 mV       12.3 mV      1.0 %          19.8 %
==========  ========  ===========  ===========  =============  =============

The largest Vgs steps are all at the 10 nA edge of the 1/20 um sky130 pfet at
85 °C (38 mV at ss_85 and Vsb = 0.4 V), where the top band's exponential
Isat meets strong inversion. The largest gm/id steps are on the sky130 pfet
at −40 °C at the 10 pA and 100 pA edges, where its gm/id loses about a fifth
per decade and each band holds its mean, and on the 1/10 um SG13G2 PMOS at
−40 °C at 10 nA. With the blend these become ramps across the window.

``tests/test_fit_bands.py`` checks every entry of both kits on a 0.5 mV grid
of Vgs at 0.125 V, 0.6 V and the last Vds: id rises everywhere and is
continuous across every switch and window end. At the Vds floor of 0.01 V it
does not rise everywhere, and that test is a listed miss. On the 1/20 um
sky130 pfet at ss_85 (Vsb = 0.4 and 0.8 V) and ss_m40 (Vsb = 0.2 and 0.4 V),
the top band's own id falls over about a millivolt near 1.1 to 1.3 V, where
its EKV drain factor at 10 mV falls faster than its forward current rises.
On the 1/10 um SG13G2 PMOS at ff_85 (every Vsb) the blend between its two
bands is 0.41 to 0.44 V wide and folds near its upper end.

The sizer over the model
------------------------

With the blend and the extension below the lowest band, the sizer solves
the committed sky130 design (``designs/sky130/prediction.json``) at every
corner, crossing and bench current (48 conditions) with the model, where
format 4 without them solved 14. ``tests/cases/sizer/make_model_points.py``
solves each condition over the model and over the lookup tables and writes
both in ``tests/cases/sizer/model_points.json``. The largest differences,
model against tables, are:

=======================  ===============  ===================  =====
figure                   largest          where                aim
=======================  ===============  ===================  =====
Iq/Ib                    −0.41 %          ff_vmax, 2 nA        3 %
gm/Ib                    −3.90 %          ff_vmax, 10 nA       3 %
gain                     −0.51 dB         ss_vmin, 10 nA       1 dB
mirror Vds/Vt            −0.37            ff_vmax, 50 nA, MP4  0.3
=======================  ===============  ===================  =====

The gm/Ib misses (−3.0 to −3.9 % at ss_vmin, ff_vmax and ss_m40_vmin, at 5
and 10 nA) are the pair's gm/id at 0.6 to 1.3 nA per 2/8 um finger, near the
1 nA edge, where the constant 1/(n Vt) of each band lies furthest from the
table's gm/id. Format 4 gave the same −4.0 % at ff_vmax and 10 nA,
one of the points it solved, so the blend does not cause it. The Vds misses
(−0.33 to −0.37 at 20 and 50 nA at ff_vmin, ff_vmax and ss_m40_vmin) are
common to all four PMOS mirrors, so
they come from the cascode gate vcp of the 1/20 um pfet stack, whose inner
node sits at tens of mV. There the pfet's band of 1 to 10 nA has its gm/id
low and id low misses, and at Vsd = 20 mV its Vsg is 17 to 26 mV below the
table's between 2 and 8 nA. ``tests/test_sizer_model.py`` solves five
conditions again with the model and holds them to the aims.

Checks against the tables
-------------------------

The table below gives one finger at Vds = 0.3 V and Vsb = 0, at the Vgs
where the table carries each current: the model's id against that current
and its gm/id against the table's, with the band that serves the point.
``tests/test_fit_bands.py`` holds the pfet rows at 1, 5 and 25 nA within the
id bound and the gm/id bound. Its gm/id figures agree with the 19, 17 and
17 /V (tt_27) and 21, 21 and 21 /V (ff_m40) read off the table by hand.

====================  ======  =======  ========  ===========  ====  ======  =======
device W/L (um)       corner  current  Vgs (V)   table gm/id  band  id      gm/id
====================  ======  =======  ========  ===========  ====  ======  =======
sky130 pfet 2/4       tt_27   10 pA    0.5758    28.11 /V     2     +2.4 %  −5.4 %
sky130 pfet 2/4       tt_27   100 pA   0.6624    24.72 /V     3     +5.3 %  −11.4 %
sky130 pfet 2/4       tt_27   1 nA     0.7674    19.33 /V     4     +2.7 %  −8.6 %
sky130 pfet 2/4       tt_27   5 nA     0.8567    17.19 /V     4     −0.5 %  +2.7 %
sky130 pfet 2/4       tt_27   25 nA    0.9511    16.99 /V     5     −0.6 %  −0.8 %
sky130 pfet 2/4       ff_m40  10 pA    0.7237    31.49 /V     2     +5.6 %  −12.0 %
sky130 pfet 2/4       ff_m40  100 pA   0.8067    24.27 /V     3     +3.8 %  −10.5 %
sky130 pfet 2/4       ff_m40  1 nA     0.9120    20.53 /V     4     −0.6 %  +0.3 %
sky130 pfet 2/4       ff_m40  5 nA     0.9905    20.75 /V     4     +0.1 %  −0.8 %
sky130 pfet 2/4       ff_m40  25 nA    1.0664    21.43 /V     5     −0.6 %  −1.1 %
sky130 nfet 2/2       tt_27   10 pA    0.1704    26.97 /V     2     +0.2 %  +0.1 %
sky130 nfet 2/2       tt_27   1 nA     0.3428    26.17 /V     4     +0.6 %  +1.3 %
sky130 nfet 2/2       tt_27   25 nA    0.4704    24.09 /V     5     −0.7 %  0.0 %
sky130 nfet 2/2       ff_m40  10 pA    0.2879    34.68 /V     2     +0.3 %  +0.2 %
sky130 nfet 2/2       ff_m40  1 nA     0.4224    33.39 /V     4     +0.7 %  +1.6 %
sky130 nfet 2/2       ff_m40  25 nA    0.5236    29.92 /V     5     −1.0 %  0.0 %
``sg13_lv_pmos`` 1/2  tt_27   1 nA     0.2120    31.80 /V     4     +1.0 %  −1.8 %
``sg13_lv_pmos`` 1/2  tt_27   25 nA    0.3180    27.12 /V     5     −2.1 %  −0.2 %
====================  ======  =======  ========  ===========  ====  ======  =======

The pfet points at 10 and 100 pA lie near the edges of their bands, where a
constant gm/id is furthest from the table's falling one. The RMS over each
band stays within the bound, but a single point can miss it by up to 13.6 %,
the worst gm/id of the pfet's lower bands. The SG13G2 PMOS at 0.1 nA lies
below its gm/id peak and is refused.

``tests/test_fit_evaluate.py`` runs one finger in direct ``.op`` runs at
biases that the residuals do not cover on their own. These figures are from
its output at commit c2604a2, in percent, model over ``.op``:

====================  =======================  =====  =====  =====  =====  ========================
kit, device           corner, W/L, bias        id     gm     gds    gmb    what it checks
====================  =======================  =====  =====  =====  =====  ========================
sky130 nfet           tt_27, 2/2, Vsb = 0.3 V  +0.2   −1.3   +0.1   −2.3   Vsb between two entries
``sg13_lv_nmos``      tt_27, 1/2, Vsb = 0.3 V  +3.9   +3.9   +3.6   +7.1   Vsb between two entries
sky130 nfet           ss_85, 1/8, 0.1 V        −0.6   +0.3   −0.6          mirror at 3.2 Vt
sky130 nfet           ss_85, 1/8, 15 mV        −3.6   +6.6   −5.5          stack node at 0.5 Vt
sky130 pfet           ff_m40, 2/4, 60 mV       −0.6   −5.7   −0.6          mirror at 3.0 Vt
``sg13_lv_nmos``      tt_27, 1/2, 80 mV        +9.8   +10.5  +9.7          mirror at 3.1 Vt
``sg13_lv_nmos``      tt_27, 1/2, 20 mV        +5.7   +4.5   +5.9          stack node at 0.8 Vt
====================  =======================  =====  =====  =====  =====  ========================

At the stack node of the sky130 nfet (ss_85, 1/8 um, 5 nA, 15 mV) the model's
gm/id at the ``.op``'s current is 17.94 /V against 16.30 /V, 10.1 % high
against the gm/id_low bound of 10 %. The point is in the band of 1 to
10 nA, where the fall of gm/id at low Vds is not modelled, and the test is a
listed miss. In moderate inversion at 50 nA the top band's gm/id stays within
0.5 % of the ``.op`` (sky130 nfet 2/2 at ff_m40: 1/(n_gm Vt) alone is 13.1 %
high, the EKV form +0.4 %).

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
carries its ``width_um``. Devices grow by fingers, as the layout
draws them, and ``fit.evaluate`` multiplies one finger's id, gm, gds and gmb
by the number of fingers. A width that was not fitted is refused, so a 2 um
SG13G2 device must be two 1 um fingers or a different design.

For example, a 4 um ``sg13_lv_nmos`` finger at ss_85, L = 2 um,
Vgs = 0.1437 V, Vds = 0.65 V and Vsb = 0.4 V comes out 43 % low when the
1 um fit is scaled by W/L. A sky130 pfet of W = 2 um and L = 16 um at
Vsg = 0.98 V, which was above the format 3 region and came out at 69 times
the table's current when scaled from the 1 um fit, now lies in its top band.

sky130
------

``python3 -m pongm fit`` wrote ``designs/sky130/model.json`` and both sky130
figures on 2026-12-24 at commit c2604a2, from the tables of ngspice-45 whose
SHA-256 and model-file hashes are in the file. The file is 2.3 MB, above
the 1 MB we aim for and four times the 0.6 MB of format 3, because each
entry now holds five or six bands of 22 VA points and 22 slopes each. All
560 entries have bands, 2557 bands were fitted and 172 skipped, every one a
partial band of one or two Vgs points at the gm/id peak. 234 residuals are
past a bound, so ``make fit`` ends with an error on this kit:

===========================  ======  =====  ================================================================
device                       W (um)  bands  residuals past a bound
===========================  ======  =====  ================================================================
``sky130_fd_pr__nfet_01v8``  1       618    2 gm/id low (top band, L = 16 um at ss_85 and ff_85)
``sky130_fd_pr__nfet_01v8``  2       588    1 gm/id low (top band, L = 20 um at ss_85)
``sky130_fd_pr__pfet_01v8``  1       669    150 (gm/id low, gds and gm/id in the top band, gm/id low in band 4)
``sky130_fd_pr__pfet_01v8``  2       682    81 (gm/id low in the top band and in band 4)
===========================  ======  =====  ================================================================

Of the 231 pfet misses, 130 are gm/id below 0.125 V in the top band (10.6 to
13 % at L = 2 to 8 um, up to 35 % at L = 16 and 20 um), 40 are gm/id below
0.125 V in the band of 1 to 10 nA, 57 are gds in the top band at L = 8 to
20 um (40 to 46 % at tt_27 and L = 16 and 20 um, where the columns from 0.125 to 0.3 V lie below
the drain's saturation voltage at 10 to 100 nA), and 4 are gm/id in the top
band of the 1/20 um finger at 85 °C (10.5 to 12.2 %). Every miss is at 1 nA
per finger or more on an L of 2 um or more. The pooled residuals from
0.125 V up, over every corner, L and Vsb, are:

===========================  ======  ==============  ======  ========  =========  ===========  =======  =========  =======  =========
device                       W (um)  band (A)        id RMS  id worst  gm/id RMS  gm/id worst  gds RMS  gds worst  gmb RMS  gmb worst
===========================  ======  ==============  ======  ========  =========  ===========  =======  =========  =======  =========
``sky130_fd_pr__nfet_01v8``  1       1e-13 to 1e-12  1.0 %   2.2 %     0.1 %      0.3 %        0.8 %    1.7 %      1.7 %    4.8 %
``sky130_fd_pr__nfet_01v8``  1       1e-12 to 1e-11  2.0 %   10.6 %    0.3 %      1.1 %        0.9 %    3.2 %      1.7 %    7.9 %
``sky130_fd_pr__nfet_01v8``  1       1e-11 to 1e-10  1.9 %   10.5 %    0.7 %      3.2 %        0.9 %    4.1 %      2.1 %    9.7 %
``sky130_fd_pr__nfet_01v8``  1       1e-10 to 1e-09  2.2 %   10.4 %    1.7 %      7.9 %        1.0 %    4.5 %      3.2 %    13.9 %
``sky130_fd_pr__nfet_01v8``  1       1e-09 to 1e-08  2.3 %   11.2 %    3.2 %      16.1 %       1.4 %    8.3 %      4.6 %    23.0 %
``sky130_fd_pr__nfet_01v8``  1       1e-08 to 1e-07  3.6 %   20.1 %    1.4 %      8.4 %        6.1 %    50.6 %     2.5 %    14.2 %
``sky130_fd_pr__nfet_01v8``  1       all             2.6 %   20.1 %    1.9 %      16.1 %       3.4 %    50.6 %     3.2 %    23.0 %
``sky130_fd_pr__nfet_01v8``  2       1e-12 to 1e-11  2.1 %   7.5 %     0.2 %      0.7 %        0.9 %    3.6 %      1.5 %    6.6 %
``sky130_fd_pr__nfet_01v8``  2       1e-11 to 1e-10  2.2 %   7.6 %     0.5 %      2.3 %        0.9 %    3.5 %      1.9 %    8.4 %
``sky130_fd_pr__nfet_01v8``  2       1e-10 to 1e-09  2.2 %   7.8 %     1.2 %      5.6 %        1.0 %    4.7 %      2.6 %    11.4 %
``sky130_fd_pr__nfet_01v8``  2       1e-09 to 1e-08  2.3 %   8.7 %     2.4 %      13.1 %       1.1 %    6.4 %      3.8 %    19.5 %
``sky130_fd_pr__nfet_01v8``  2       1e-08 to 1e-07  2.8 %   17.1 %    1.1 %      7.3 %        3.3 %    20.8 %     2.3 %    12.6 %
``sky130_fd_pr__nfet_01v8``  2       all             2.4 %   17.1 %    1.5 %      13.1 %       2.0 %    20.8 %     2.8 %    19.5 %
``sky130_fd_pr__pfet_01v8``  1       1e-13 to 1e-12  1.6 %   5.5 %     3.9 %      10.5 %       1.0 %    4.9 %      4.0 %    10.4 %
``sky130_fd_pr__pfet_01v8``  1       1e-12 to 1e-11  2.1 %   6.8 %     5.5 %      13.6 %       1.0 %    4.9 %      5.4 %    13.2 %
``sky130_fd_pr__pfet_01v8``  1       1e-11 to 1e-10  2.1 %   8.3 %     5.2 %      13.3 %       1.2 %    5.9 %      5.3 %    13.0 %
``sky130_fd_pr__pfet_01v8``  1       1e-10 to 1e-09  2.1 %   9.3 %     4.9 %      13.3 %       1.2 %    5.9 %      5.1 %    12.9 %
``sky130_fd_pr__pfet_01v8``  1       1e-09 to 1e-08  1.9 %   9.4 %     4.0 %      12.6 %       2.2 %    11.6 %     4.3 %    13.8 %
``sky130_fd_pr__pfet_01v8``  1       1e-08 to 1e-07  6.4 %   40.8 %    4.5 %      31.0 %       26.7 %   227.1 %    4.5 %    32.9 %
``sky130_fd_pr__pfet_01v8``  1       all             3.9 %   40.8 %    4.7 %      31.0 %       14.9 %   227.1 %    4.8 %    32.9 %
``sky130_fd_pr__pfet_01v8``  2       1e-13 to 1e-12  1.5 %   4.7 %     2.8 %      8.2 %        1.4 %    3.9 %      3.0 %    8.2 %
``sky130_fd_pr__pfet_01v8``  2       1e-12 to 1e-11  1.9 %   6.2 %     4.9 %      13.1 %       1.3 %    3.9 %      4.8 %    12.5 %
``sky130_fd_pr__pfet_01v8``  2       1e-11 to 1e-10  2.0 %   8.1 %     5.1 %      13.5 %       1.6 %    6.1 %      5.1 %    13.2 %
``sky130_fd_pr__pfet_01v8``  2       1e-10 to 1e-09  2.1 %   8.3 %     5.3 %      13.6 %       1.6 %    5.5 %      5.4 %    13.1 %
``sky130_fd_pr__pfet_01v8``  2       1e-09 to 1e-08  1.9 %   9.4 %     4.0 %      13.3 %       1.8 %    7.4 %      4.2 %    13.6 %
``sky130_fd_pr__pfet_01v8``  2       1e-08 to 1e-07  3.7 %   24.6 %    1.5 %      8.8 %        13.5 %   198.1 %    1.4 %    8.5 %
``sky130_fd_pr__pfet_01v8``  2       all             2.6 %   24.6 %    4.1 %      13.6 %       7.3 %    198.1 %    4.1 %    13.6 %
===========================  ======  ==============  ======  ========  =========  ===========  =======  =========  =======  =========

Below 0.125 V, down to 0.01 V, they are:

===========================  ======  ==============  ==========  ============  =============  ===============  ===========  =============
device                       W (um)  band (A)        id low RMS  id low worst  gm/id low RMS  gm/id low worst  gds low RMS  gds low worst
===========================  ======  ==============  ==========  ============  =============  ===============  ===========  =============
``sky130_fd_pr__nfet_01v8``  1       1e-13 to 1e-12  2.5 %       4.6 %         0.1 %          0.1 %            2.3 %        6.9 %
``sky130_fd_pr__nfet_01v8``  1       1e-12 to 1e-11  3.8 %       11.0 %        0.3 %          1.0 %            2.1 %        7.3 %
``sky130_fd_pr__nfet_01v8``  1       1e-11 to 1e-10  4.6 %       14.0 %        0.8 %          3.6 %            2.0 %        7.3 %
``sky130_fd_pr__nfet_01v8``  1       1e-10 to 1e-09  4.8 %       13.4 %        1.8 %          8.9 %            1.9 %        7.3 %
``sky130_fd_pr__nfet_01v8``  1       1e-09 to 1e-08  4.0 %       27.6 %        4.8 %          32.7 %           1.9 %        7.6 %
``sky130_fd_pr__nfet_01v8``  1       1e-08 to 1e-07  5.5 %       30.7 %        5.7 %          24.3 %           4.0 %        21.1 %
``sky130_fd_pr__nfet_01v8``  1       all             4.8 %       30.7 %        4.0 %          32.7 %           2.7 %        21.1 %
``sky130_fd_pr__nfet_01v8``  2       1e-12 to 1e-11  4.1 %       12.3 %        0.2 %          0.6 %            2.2 %        7.5 %
``sky130_fd_pr__nfet_01v8``  2       1e-11 to 1e-10  4.2 %       12.4 %        0.5 %          2.2 %            2.1 %        7.5 %
``sky130_fd_pr__nfet_01v8``  2       1e-10 to 1e-09  5.3 %       14.4 %        1.3 %          6.0 %            1.9 %        7.5 %
``sky130_fd_pr__nfet_01v8``  2       1e-09 to 1e-08  4.6 %       14.9 %        3.1 %          19.3 %           2.0 %        7.5 %
``sky130_fd_pr__nfet_01v8``  2       1e-08 to 1e-07  4.6 %       29.5 %        4.9 %          24.3 %           2.6 %        12.3 %
``sky130_fd_pr__nfet_01v8``  2       all             4.7 %       29.5 %        3.1 %          24.3 %           2.2 %        12.3 %
``sky130_fd_pr__pfet_01v8``  1       1e-13 to 1e-12  2.5 %       11.4 %        4.0 %          10.1 %           2.5 %        7.2 %
``sky130_fd_pr__pfet_01v8``  1       1e-12 to 1e-11  3.5 %       13.3 %        5.5 %          13.7 %           2.3 %        7.2 %
``sky130_fd_pr__pfet_01v8``  1       1e-11 to 1e-10  4.7 %       16.2 %        5.2 %          14.2 %           2.2 %        7.2 %
``sky130_fd_pr__pfet_01v8``  1       1e-10 to 1e-09  4.1 %       15.4 %        5.3 %          18.7 %           2.1 %        7.1 %
``sky130_fd_pr__pfet_01v8``  1       1e-09 to 1e-08  7.8 %       78.6 %        9.3 %          56.3 %           2.4 %        9.5 %
``sky130_fd_pr__pfet_01v8``  1       1e-08 to 1e-07  11.7 %      66.1 %        9.4 %          34.1 %           8.3 %        69.9 %
``sky130_fd_pr__pfet_01v8``  1       all             8.0 %       78.6 %        7.7 %          56.3 %           5.0 %        69.9 %
``sky130_fd_pr__pfet_01v8``  2       1e-13 to 1e-12  2.7 %       8.6 %         2.8 %          8.1 %            2.4 %        7.0 %
``sky130_fd_pr__pfet_01v8``  2       1e-12 to 1e-11  3.1 %       9.4 %         4.9 %          13.1 %           2.3 %        7.0 %
``sky130_fd_pr__pfet_01v8``  2       1e-11 to 1e-10  4.4 %       17.0 %        5.2 %          13.6 %           2.2 %        7.0 %
``sky130_fd_pr__pfet_01v8``  2       1e-10 to 1e-09  4.1 %       12.4 %        5.5 %          16.6 %           2.1 %        7.0 %
``sky130_fd_pr__pfet_01v8``  2       1e-09 to 1e-08  4.7 %       49.5 %        6.4 %          34.5 %           2.2 %        7.6 %
``sky130_fd_pr__pfet_01v8``  2       1e-08 to 1e-07  12.1 %      63.3 %        9.4 %          34.6 %           5.3 %        28.8 %
``sky130_fd_pr__pfet_01v8``  2       all             7.3 %       63.3 %        6.9 %          34.6 %           3.4 %        28.8 %
===========================  ======  ==============  ==========  ============  =============  ===============  ===========  =============

At tt_27 and Vsb = 0 the slope factor of each band, named by its lower edge
(blank where the band is below the gm/id peak), and the top band's n_gm and
Ispec are:

===========================  ======  ======  =======  =======  =======  =======  =======  =======  ========  ==============
device                       W (um)  L (um)  n 1e-13  n 1e-12  n 1e-11  n 1e-10  n 1e-09  n 1e-08  top n_gm  top Ispec (nA)
===========================  ======  ======  =======  =======  =======  =======  =======  =======  ========  ==============
``sky130_fd_pr__nfet_01v8``  1       0.5              1.497    1.501    1.519    1.568    1.678    1.556     1.37e+03
``sky130_fd_pr__nfet_01v8``  1       1                1.314    1.322    1.352    1.442    1.646    1.418     365
``sky130_fd_pr__nfet_01v8``  1       2                1.383    1.392    1.424    1.514    1.690    1.488     531
``sky130_fd_pr__nfet_01v8``  1       4                1.464    1.476    1.513    1.603    1.756    1.536     434
``sky130_fd_pr__nfet_01v8``  1       8                1.471    1.491    1.546    1.656    1.906    1.482     126
``sky130_fd_pr__nfet_01v8``  1       16               1.475    1.500    1.573    1.702    2.161    1.390     41
``sky130_fd_pr__nfet_01v8``  1       20               1.476    1.505    1.584    1.720    2.243    1.362     29.9
``sky130_fd_pr__nfet_01v8``  2       0.5              1.457    1.460    1.472    1.505    1.597    1.490     1.73e+03
``sky130_fd_pr__nfet_01v8``  2       1                1.359    1.364    1.380    1.431    1.560    1.411     818
``sky130_fd_pr__nfet_01v8``  2       2                1.433    1.438    1.458    1.515    1.631    1.512     1.58e+03
``sky130_fd_pr__nfet_01v8``  2       4                1.449    1.457    1.484    1.553    1.672    1.541     1.15e+03
``sky130_fd_pr__nfet_01v8``  2       8                1.444    1.456    1.497    1.587    1.735    1.519     434
``sky130_fd_pr__nfet_01v8``  2       16               1.447    1.464    1.515    1.621    1.860    1.462     137
``sky130_fd_pr__nfet_01v8``  2       20               1.448    1.467    1.524    1.635    1.909    1.440     97.2
``sky130_fd_pr__pfet_01v8``  1       0.5                       1.389    1.551    1.949    2.265    2.169     5.46e+03
``sky130_fd_pr__pfet_01v8``  1       1                1.337    1.401    1.602    2.021    2.270    2.192     6.88e+03
``sky130_fd_pr__pfet_01v8``  1       2                1.341    1.433    1.744    2.163    2.287    2.105     1.09e+03
``sky130_fd_pr__pfet_01v8``  1       4                1.394    1.520    1.871    2.243    2.467    1.986     163
``sky130_fd_pr__pfet_01v8``  1       8                1.390    1.637    2.101    2.244    2.747    1.689     32.5
``sky130_fd_pr__pfet_01v8``  1       16               1.434    1.783    2.197    2.263    3.461    1.436     8.91
``sky130_fd_pr__pfet_01v8``  1       20               1.458    1.828    2.212    2.287    3.824    1.301     5.46
``sky130_fd_pr__pfet_01v8``  2       0.5                       1.338    1.485    1.848    2.230    2.099     2.82e+03
``sky130_fd_pr__pfet_01v8``  2       1                1.276    1.339    1.544    1.980    2.221    2.199     1.41e+05
``sky130_fd_pr__pfet_01v8``  2       2                1.313    1.376    1.615    2.060    2.237    2.193     1.94e+04
``sky130_fd_pr__pfet_01v8``  2       4                1.354    1.453    1.766    2.189    2.309    2.149     1.41e+03
``sky130_fd_pr__pfet_01v8``  2       8                1.361    1.534    1.932    2.256    2.435    1.943     158
``sky130_fd_pr__pfet_01v8``  2       16      1.330    1.388    1.618    2.069    2.270    2.730    1.744     38.7
``sky130_fd_pr__pfet_01v8``  2       20      1.338    1.404    1.655    2.118    2.272    2.854    1.678     25.9
===========================  ======  ======  =======  =======  =======  =======  =======  =======  ========  ==============

n rises from band to band on every device, and on the pfet it reaches 2 to
2.3 in the band of 1 to 10 nA, where the second exponential begins. The top
band's n_gm is the weak-inversion slope from which its EKV factor rolls off.

.. image:: figures/fit_sky130_sky130_fd_pr__nfet_01v8.png

.. image:: figures/fit_sky130_sky130_fd_pr__pfet_01v8.png

The figures show id at 20 mV and 1 V and gm/id at 1 V against Vgs for L of
1, 4 and 20 um, and gds against Vds near 1 nA per finger on a log axis down
to 0.01 V.

ihp-sg13g2
----------

The same run wrote ``designs/ihp-sg13g2/model.json`` (0.9 MB) and both SG13G2
figures. 515 of 560 blocks have bands, 998 bands were fitted and 208
skipped, and 84 residuals are past a bound (87 in format 3):

================  ======  =====  ===========================================================
device            W (um)  bands  residuals past a bound
================  ======  =====  ===========================================================
``sg13_lv_nmos``  1       302    29 (id and id low at L = 0.13 and 0.25 um, Vsb of 0.2 to 0.8 V)
``sg13_lv_nmos``  4       216    17 (id and id low at L = 0.13 and 0.25 um, Vsb of 0.2 to 0.8 V)
``sg13_lv_pmos``  1       275    38 (gds and gds low in the top band, gm/id and gm/id low in band 4)
``sg13_lv_pmos``  4       205    0
================  ======  =====  ===========================================================

The PMOS misses are all at L = 10 um, the gds ones at every corner and the
rest mostly at −40 °C. The 45 blocks
without a band are every L = 0.13 um PMOS, where drain-induced barrier
lowering leaves id/gds below Vds, so no positive VA exists. The 48 bands
skipped for the same reason are short PMOS and NMOS bands of 1 to 100 nA.
The pooled residuals from 0.125 V up are:

================  ======  ==============  ======  ========  =========  ===========  =======  =========  =======  =========
device            W (um)  band (A)        id RMS  id worst  gm/id RMS  gm/id worst  gds RMS  gds worst  gmb RMS  gmb worst
================  ======  ==============  ======  ========  =========  ===========  =======  =========  =======  =========
``sg13_lv_nmos``  1       1e-10 to 1e-09  10.2 %  37.7 %    0.3 %      1.1 %        0.9 %    4.5 %      2.1 %    7.3 %
``sg13_lv_nmos``  1       1e-09 to 1e-08  15.6 %  133.5 %   1.7 %      11.8 %       0.9 %    5.0 %      3.8 %    18.5 %
``sg13_lv_nmos``  1       1e-08 to 1e-07  16.4 %  212.8 %   1.9 %      11.1 %       2.2 %    20.6 %     4.9 %    20.3 %
``sg13_lv_nmos``  1       all             15.7 %  212.8 %   1.7 %      11.8 %       1.7 %    20.6 %     4.3 %    20.3 %
``sg13_lv_nmos``  4       1e-10 to 1e-09  10.2 %  22.7 %    0.2 %      0.3 %        0.3 %    1.0 %      1.6 %    4.4 %
``sg13_lv_nmos``  4       1e-09 to 1e-08  11.8 %  58.9 %    0.6 %      3.5 %        0.9 %    4.8 %      2.8 %    10.6 %
``sg13_lv_nmos``  4       1e-08 to 1e-07  17.0 %  170.4 %   0.8 %      8.3 %        0.9 %    6.2 %      4.0 %    16.9 %
``sg13_lv_nmos``  4       all             15.7 %  170.4 %   0.7 %      8.3 %        0.9 %    6.2 %      3.7 %    16.9 %
``sg13_lv_pmos``  1       1e-11 to 1e-10  0.2 %   0.3 %     0.1 %      0.2 %        2.6 %    7.8 %      0.4 %    0.5 %
``sg13_lv_pmos``  1       1e-10 to 1e-09  0.5 %   3.1 %     0.9 %      3.9 %        4.6 %    45.8 %     1.3 %    4.4 %
``sg13_lv_pmos``  1       1e-09 to 1e-08  1.9 %   9.7 %     4.5 %      21.0 %       4.6 %    49.2 %     5.0 %    21.0 %
``sg13_lv_pmos``  1       1e-08 to 1e-07  4.9 %   18.5 %    2.2 %      17.5 %       15.0 %   254.0 %    2.4 %    20.1 %
``sg13_lv_pmos``  1       all             3.9 %   18.5 %    3.2 %      21.0 %       11.6 %   254.0 %    3.5 %    21.0 %
``sg13_lv_pmos``  4       1e-10 to 1e-09  0.3 %   1.4 %     0.3 %      0.8 %        3.1 %    24.8 %     0.6 %    1.3 %
``sg13_lv_pmos``  4       1e-09 to 1e-08  1.0 %   4.5 %     1.9 %      9.0 %        4.4 %    37.3 %     2.3 %    9.4 %
``sg13_lv_pmos``  4       1e-08 to 1e-07  2.9 %   10.3 %    0.6 %      3.7 %        4.6 %    26.3 %     0.9 %    4.2 %
``sg13_lv_pmos``  4       all             2.5 %   10.3 %    1.1 %      9.0 %        4.5 %    37.3 %     1.4 %    9.4 %
================  ======  ==============  ======  ========  =========  ===========  =======  =========  =======  =========

Below 0.125 V they are:

================  ======  ==============  ==========  ============  =============  ===============  ===========  =============
device            W (um)  band (A)        id low RMS  id low worst  gm/id low RMS  gm/id low worst  gds low RMS  gds low worst
================  ======  ==============  ==========  ============  =============  ===============  ===========  =============
``sg13_lv_nmos``  1       1e-10 to 1e-09  8.9 %       16.3 %        0.4 %          1.7 %            1.4 %        5.0 %
``sg13_lv_nmos``  1       1e-09 to 1e-08  13.6 %      71.3 %        1.8 %          13.3 %           1.2 %        5.2 %
``sg13_lv_nmos``  1       1e-08 to 1e-07  13.4 %      78.5 %        3.4 %          12.1 %           1.3 %        7.0 %
``sg13_lv_nmos``  1       all             13.2 %      78.5 %        2.7 %          13.3 %           1.3 %        7.0 %
``sg13_lv_nmos``  4       1e-10 to 1e-09  8.5 %       10.9 %        0.3 %          0.5 %            1.7 %        4.9 %
``sg13_lv_nmos``  4       1e-09 to 1e-08  9.7 %       17.7 %        0.7 %          3.8 %            1.3 %        5.0 %
``sg13_lv_nmos``  4       1e-08 to 1e-07  14.5 %      71.4 %        1.3 %          6.3 %            1.1 %        5.5 %
``sg13_lv_nmos``  4       all             13.3 %      71.4 %        1.2 %          6.3 %            1.2 %        5.5 %
``sg13_lv_pmos``  1       1e-11 to 1e-10  1.0 %       1.5 %         0.2 %          0.5 %            3.3 %        7.0 %
``sg13_lv_pmos``  1       1e-10 to 1e-09  0.8 %       4.1 %         1.2 %          8.2 %            2.7 %        7.1 %
``sg13_lv_pmos``  1       1e-09 to 1e-08  3.9 %       38.0 %        6.4 %          49.9 %           2.1 %        7.9 %
``sg13_lv_pmos``  1       1e-08 to 1e-07  6.8 %       18.9 %        3.2 %          17.7 %           7.8 %        83.7 %
``sg13_lv_pmos``  1       all             5.6 %       38.0 %        4.5 %          49.9 %           6.0 %        83.7 %
``sg13_lv_pmos``  4       1e-10 to 1e-09  0.8 %       1.4 %         0.4 %          1.8 %            3.0 %        7.0 %
``sg13_lv_pmos``  4       1e-09 to 1e-08  1.4 %       12.5 %        2.6 %          19.7 %           2.3 %        7.1 %
``sg13_lv_pmos``  4       1e-08 to 1e-07  4.6 %       16.1 %        1.1 %          6.1 %            2.2 %        9.9 %
``sg13_lv_pmos``  4       all             3.9 %       16.1 %        1.7 %          19.7 %           2.3 %        9.9 %
================  ======  ==============  ==========  ============  =============  ===============  ===========  =============

At tt_27 and Vsb = 0:

================  ======  ======  =======  =======  =======  =======  =======  =======  ========  ==============
device            W (um)  L (um)  n 1e-13  n 1e-12  n 1e-11  n 1e-10  n 1e-09  n 1e-08  top n_gm  top Ispec (nA)
================  ======  ======  =======  =======  =======  =======  =======  =======  ========  ==============
``sg13_lv_nmos``  1       0.13                                                 1.421    1.387     7.94e+03
``sg13_lv_nmos``  1       0.25                                                 1.310    1.268     5.46e+03
``sg13_lv_nmos``  1       0.5                                         1.250    1.284    1.207     2e+03
``sg13_lv_nmos``  1       1                                           1.233    1.291    1.169     729
``sg13_lv_nmos``  1       2                                           1.228    1.334    1.130     259
``sg13_lv_nmos``  1       4                                  1.219    1.238    1.460    1.080     91.7
``sg13_lv_nmos``  1       10                                 1.222    1.269    1.664    1.056     34.5
``sg13_lv_nmos``  4       0.13                                                 1.395    1.389     2.05e+05
``sg13_lv_nmos``  4       0.25                                                 1.294    1.285     1.19e+05
``sg13_lv_nmos``  4       0.5                                                  1.252    1.241     5.62e+04
``sg13_lv_nmos``  4       1                                                    1.241    1.212     1.26e+04
``sg13_lv_nmos``  4       2                                           1.222    1.247    1.189     3.35e+03
``sg13_lv_nmos``  4       4                                           1.220    1.272    1.162     944
``sg13_lv_nmos``  4       10                                          1.229    1.372    1.108     200
``sg13_lv_pmos``  1       0.25                                        1.337    1.369    1.283     1.78e+03
``sg13_lv_pmos``  1       0.5                                         1.262    1.325    1.181     531
``sg13_lv_pmos``  1       1                                           1.234    1.376    1.109     163
``sg13_lv_pmos``  1       2                                           1.238    1.499    1.060     61.3
``sg13_lv_pmos``  1       4                                  1.213    1.268    1.751    1.040     27.4
``sg13_lv_pmos``  1       10                                 1.219    1.369    2.356    1.054     11.2
``sg13_lv_pmos``  4       0.25                                                 1.318    1.298     3.25e+04
``sg13_lv_pmos``  4       0.5                                                  1.265    1.223     6.49e+03
``sg13_lv_pmos``  4       1                                           1.226    1.258    1.178     1.63e+03
``sg13_lv_pmos``  4       2                                           1.219    1.297    1.132     422
``sg13_lv_pmos``  4       4                                           1.222    1.373    1.089     137
``sg13_lv_pmos``  4       10                                          1.252    1.626    1.048     41
================  ======  ======  =======  =======  =======  =======  =======  =======  ========  ==============

The NMOS gm/id peak lies at 0.2 nA (L = 10 um) to 11 nA (L = 0.13 um) per
1 um finger, so the NMOS model does not reach below those currents.

.. image:: figures/fit_ihp-sg13g2_sg13_lv_nmos.png

.. image:: figures/fit_ihp-sg13g2_sg13_lv_pmos.png

Thick-oxide NMOS
~~~~~~~~~~~~~~~~

The SG13G2 OTA uses ``sg13_hv_nmos`` for its tail, reference and NMOS
mirror. It was added to the record later by
``python3 -m pongm.fit --kit ihp-sg13g2 --device sg13_hv_nmos`` at commit
66f0591, from the table described in the lookup table benchmark. This
fits the named device alone and leaves every other device of the record
exactly as it was, so the two thin-oxide entries above are unchanged byte
for byte. The added device carries its own command, date and commit under
``source``, and the record must have the same format, region and bounds as
the new fit, or the command refuses and the whole kit must be refitted.
``pongm fit --device`` is the same command; without ``--device``, every
device of a kit is refitted.

225 of 240 blocks have bands, 596 bands were fitted and 91 skipped, and
144 residuals are past a bound (129 at W = 1 um, 15 at W = 4 um). All of
them are in the two top bands (81 in 1 to 10 nA, 63 in 10 to 100 nA):

=================  =====  ==============================================================
quantity           count  where
=================  =====  ==============================================================
gm/id low          54     L = 5 to 20 um (51 at 10 and 20 um), 46 in 1 to 10 nA, every corner
gds                33     L = 10 and 20 um, 10 to 100 nA
gm/id              28     L = 10 and 20 um, 1 to 10 nA, W = 1 um
id                 15     L = 0.45 um, 10 of them in 10 to 100 nA, 7 at tt_27
gds low            8      L = 10 and 20 um, 10 to 100 nA, −40 °C
id low             6      L = 0.45 um
=================  =====  ==============================================================

The long fingers leave weak inversion within these bands (Ispec is 12 nA
at 1/10 um and 7 nA at 1/20 um), so one n per decade does not hold gm/id
there. The 15 blocks without a band are all at L = 0.45 um, at −40 °C and
one at tt_27 with Vsb = 0.8 V. The worst id residual is 1,571 % at
tt_27, 4/0.45 um, Vsb = 0.8 V in the top band. The 91 skipped bands have
one or two Vgs points (63) or no positive VA (28).

The gm/id of this device rises slowly through weak inversion, from about
26 /V near Vgs = 0 to a peak of about 29 /V at 2 to 3 nA on a 1/1 um
finger at tt_27, and the lowest band starts at that peak. So the model
starts at 1 nA per finger at L = 1 um, at 0.1 nA at L = 5 um and at 10 pA
at L = 20 um, and the OTA's low currents must go through long fingers.
At tt_27 and Vsb = 0:

=================  ======  ======  =======  =======  =======  =======  ========  ==============
device             W (um)  L (um)  n 1e-11  n 1e-10  n 1e-09  n 1e-08  top n_gm  top Ispec (nA)
=================  ======  ======  =======  =======  =======  =======  ========  ==============
``sg13_hv_nmos``   1       0.45                                1.406    1.323     1.63e+03
``sg13_hv_nmos``   1       1                          1.339    1.440    1.224     307
``sg13_hv_nmos``   1       2                          1.372    1.671    1.175     66.8
``sg13_hv_nmos``   1       5                 1.365    1.454    2.153    1.189     21.1
``sg13_hv_nmos``   1       10                1.377    1.583    2.725    1.269     12.2
``sg13_hv_nmos``   1       20       1.367    1.408    1.790    3.559    1.368     7.29
``sg13_hv_nmos``   4       0.45                                1.382    1.357     2.59e+04
``sg13_hv_nmos``   4       1                          1.339    1.370    1.289     2.05e+03
``sg13_hv_nmos``   4       2                          1.362    1.439    1.267     473
``sg13_hv_nmos``   4       5                          1.386    1.622    1.215     100
``sg13_hv_nmos``   4       10                1.374    1.416    1.841    1.198     43.4
``sg13_hv_nmos``   4       20                1.379    1.466    2.135    1.214     22.4
=================  ======  ======  =======  =======  =======  =======  ========  ==============

.. image:: figures/fit_ihp-sg13g2_sg13_hv_nmos.png

Hand checks
-----------

Besides the ``.op`` checks above, two tests check the model against numbers
that do not come from the fit.
``tests/test_fit_hand.py`` reads two points of the committed sky130 nfet
slice (tt_27, L = W = 1 um, Vds = 1 V): 1.071 nA at Vgs = 0.36 V and
12.07 nA at 0.45 V. By hand, n = 0.09 V / (25.865 mV × ln 11.27) = 1.437,
against 1.442 for the band of 1 to 10 nA (0.3 % apart, 10 % allowed). The same test runs a pair
of sky130 nfets (W = L = 1 um, bulk tied to the common source, 1 nA tail,
drains held at 1.2 V, gates at 0.6 V ± 1 mV) in ngspice at tt and 27 °C.
It gives Gm = 14.25 nA/V against Ib/(2 n Vt) = 14.30 nA/V with the n of the
band holding Ib/2 = 0.5 nA, 1.352 (0.3 % apart, 15 % allowed), and against
14.30 nA/V for gm of one device at Ib/2 from ``fit.evaluate``, the way the
sizer predicts Gm (0.3 % apart, 5 % allowed).

The same file checks ``sg13_hv_nmos``. Its slice gives 1.054 nA at
Vgs = 0.42 V and 10.67 nA at 0.50 V (tt_27, L = W = 1 um, Vds = 1 V), so
by hand n = 0.08 V / (25.865 mV × ln 10.12) = 1.336. The band of 1 to
10 nA has n = 1.440, 7.8 % above, inside the 10 % allowed, because that
band also holds the gm/id peak. A pair of 1/10 um devices (bulk tied to
the common source, 1 nA tail, drains at 1.2 V, gates at 0.8 V ± 1 mV) in
ngspice at tt and 27 °C, with ``cornerMOShv.lib``, gives Gm = 13.97 nA/V
against 14.04 nA/V from Ib/(2 n Vt) with n = 1.377 and from
``fit.evaluate`` (0.5 % apart in both cases).

``tests/test_fit_predict.py`` runs one 4 um ``sg13_lv_nmos`` finger of
L = 2 um in a direct ``.op`` at ss and 85 °C, with Vgs = 0.1437 V,
Vds = 0.65 V and Vsb = 0.4 V. ngspice gives 43.83 nA and the model 44.23 nA
(0.9 % high, the id bound of 25 % allowed). The table gives 43.80 nA there.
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
with n of each kit's input NMOS at W = 1 um, L = 2 um, tt_27 and Vsb = 0,
from the band that holds Ib/2 = 46 pA per device, or the nearest band when
none does (the SG13G2 NMOS peaks above 1 nA, so its band of 1 to 10 nA is
taken). Both kits list 2 um. When a model lacks the wanted L, the nearest is
taken, and the shorter of two equally near. This is a comparison only and
never a pass mark.

==========  ===========================  ======  ======  ===========  =====  =========  =============  =====
kit         device                       W (um)  L (um)  band         n      Gm (nA/V)  thesis (nA/V)  ratio
==========  ===========================  ======  ======  ===========  =====  =========  =============  =====
sky130      ``sky130_fd_pr__nfet_01v8``  1       2       10-100 pA    1.392  1.182      1.1            1.074
ihp-sg13g2  ``sg13_lv_nmos``             1       2       1-10 nA      1.228  1.340      1.1            1.218
thesis      NMOS of Table 4.3                    3                    1.760  0.935      1.1            0.850
==========  ===========================  ======  ======  ===========  =====  =========  =============  =====

The last row puts the thesis's own NMOS n of Table 4.3 into the same formula.
It lands 15 % below the thesis's Gm, so the thesis's OTA had either a
smaller n at 92 pA or an effective B above 0.925.

The sizer
=========

``pongm size`` sizes the cascoded symmetric OTA of the thesis (section 3.3)
for a Gm target, the design's minimum supply and a yield target. The sky130
OTA in ``xschem/sky130/sym_cascode_ota.sch`` is its design, written by
``make size``, and ``designs/sky130/prediction.json`` holds what it predicts
for every corner, crossing and tail current that a bench judges.

How it sizes
------------

The topology is the one the layout script draws: an NMOS pair with a
cascoded NMOS tail copied 1:1 from ``IBIAS``, cascoded PMOS mirrors of ratio
B, a cascoded NMOS mirror, and two bias branches (MB1 into the PMOS stack
MBPA/MBPB for ``vcp``, and its copy MBQA/MBQB into the NMOS stack MBNA/MBNB
for ``vcn``). Every device is whole fingers of a table finger width and
length, so B is set by finger counts (MP1 has 1/B times the fingers of MP3).

The sizer works in three steps.

1. Bias. Every node is solved device by device, with each device at its own
   Vgs, Vds and Vsb. The reference and the bias branches are a fixed-point
   loop (Ib sets ``IBIAS``, which sets MB1's current, which sets ``vcp``,
   its copy and ``vcn``, which set the reference's drain). Each bias stack
   is solved segment by segment, with its inner node found so that both
   segments carry the same current. The solve runs at all six corners of the
   locked limits and at the two crossings (ss at -40 C and ff at 85 C at the
   minimum supply), at Ib of 1 and 50 nA while sizing and at every bench
   current in the end. Where a mirror device sits below 4 Vt, the cascodes
   of that mirror grow (1.5 times the fingers a round, up to 32), and after
   that the bias branch current.
2. Matching. With a = 2/(gm/id) of the pair, the offset and the signed
   asymmetry are linear in the threshold mismatch of the pair (Vos), of each
   PMOS mirror (MP1/MP3 and MP2/MP4) and of the NMOS mirror (MN4/MN5):

   offset = Vos - (a/2) E and asymmetry = B (E - 2 sech^2(50 mV/a) Vos / a),

   with E = g_P (dP1 - dP2) - g_N dN and each g the gm/id of that mirror at
   its own current. Each sigma comes from ``mismatch.pair_sigma`` for the
   finger size and the two finger counts. The share of samples with
   |offset| at most 15 mV and asymmetry at most 3 % is integrated from the
   joint normal, mean included, at tt, ss and ff at the minimum supply and
   1 nA. Fingers are added where they buy the most yield per area until the
   worst of the three reaches the target. The finger size of each group is
   the one with the least mismatch variance times drawn area, which is also
   the longest finger, as the extracted netlist prefers.
3. Predictions. Gm, gain (from each output device's gds, gm and gmb at its
   own bias), quiescent current, nominal offset and asymmetry (from the Vds
   difference between mirror input and output devices), the mirrors' Vds
   over Vt, and at the yield corners the two sigmas, the yield and the
   offset and asymmetry that 99 % of samples stay below.

All three ratios B = 1/2, 1/3 and 1/4 are sized, and the least area wins.

Device data
-----------

The sizer reads the committed fitted model, ``designs/sky130/model.json``.
In format 4 (``doc/fit.rst``) its current bands are blended across their
switches and extended below the lowest and above the top band, so every
operating point of the sized OTA solves at all 48 bench conditions. With
``--tables build/lut`` the same solver reads the lookup tables of ``make
lut`` instead, which is the sizer's cross-check. Over those 48 conditions,
as ``tests/cases/sizer/make_model_points.py`` recorded them at commit
4a3033a, the model gives Iq/Ib within 0.41 % of the tables and gain within
0.51 dB,
but Gm/Ib up to 3.9 % low (the pair's gm/id near the 1 nA band edge) and
the PMOS mirrors' Vds up to 0.37 Vt low (``vcp`` from the 1/20 um pfet stack
at 20 and 50 nA). ``tests/test_sizer_model.py`` re-solves five conditions
from the model and holds them against figures recorded from the tables
(``tests/cases/sizer/model_points.json``). The aims of 3 % and 0.3 Vt stand
in ``signoff/pending`` as ``pongm:sizer:model``.

The solver asks the model for one bias point at a time, about 600 times for
each operating point, and numpy's cost per call made that about 1 s an
operating point. ``pongm/point.py`` evaluates the same bands and blends in
plain floats, keeps every answer it has given (the solver's loops ask the
same point again about half of the time) and hands anything else (arrays,
biases outside the fit) to ``pongm.fit``. ``tests/test_point.py`` holds it to
``fit.evaluate`` and ``fit.gate_voltage`` at 200 random points of each kit
(figures within 1e-9, gates within 1 nV, the same refusals). The headline
sizing then gives the same table, digit for digit, as before.

The sizing was timed with ``/usr/bin/time python3 -m pongm size --kit sky130
--gm 8.8n --vdd 1.62 --yield 0.99 --jobs N`` at commit 95ebd22, on the 8-core
machine with a helper's ngspice runs beside it (load about 4):

=====  ===========  =====================
jobs   wall (s)     peak resident (MB)
=====  ===========  =====================
1      17.5         176
2      13.6         126
6      13.0         84
=====  ===========  =====================

The same run on one process took 683 s before (commit 983aa13). More
processes help little, because each worker keeps its own answers and the
search waits on the serial Ib solve of each ratio. With ``--tables
build/lut`` the sizer still reads the tables through numpy at each point and
took 389 s on 6 processes at commit 50f920c.

The headline sizing
-------------------

``make size`` runs ``python3 -m pongm size --kit sky130 --gm 8.8n --vdd 1.62
--yield 0.99 --write``: the alpha-band Gm of the thesis (8.8 nA/V, Table 4.4)
at 1.62 V and 99 % yield. The run at commit cf08f8f gave:

===  =======  =======  ==========  =======  ===========
B    Ib (nA)  Iq (nA)  area (um2)  fingers  worst yield
===  =======  =======  ==========  =======  ===========
1/2  1.249    3.341    16,103      165      0.9902
1/3  1.934    4.839    10,148      143      0.9906
1/4  2.587    6.254    8,460       143      0.9964
===  =======  =======  ==========  =======  ===========

B = 1/4 has the least predicted area and was chosen. The same sizing from
the tables (at commit 50f920c) chose the same devices, with Ib = 2.577 nA.

==============  ======  ======  =========  ===================
device          W (um)  L (um)  fingers    least Vds over Vt
==============  ======  ======  =========  ===================
M1, M2          2       8       4 each
MR, MT          2       4       2 each     4.31 (ss_vmin, 1 nA)
MRC, MTC        2       1       27 each
MN4, MN5        2       16      2 each     4.82 (ff_85_vmin)
MN4C, MN5C      2       1       8 each
MP1, MP2        2       16      4 each     5.00 (ss_vmin)
MP3, MP4        2       16      1 each     5.00 (ss_vmin)
MP1C, MP2C      2       1       16 each
MP3C, MP4C      2       1       4 each
MB1             1       16      1
bias stacks     1       20      1 a segment
==============  ======  ======  =========  ===================

The reference and the tail sit closest to 4 Vt, and their cascodes grew
from 8 to 27 fingers to get there: at the starting sizes (those of the
hand-sized OTA) they sat at 3.15 Vt at tt and 1.62 V.

Predicted against measured
--------------------------

``signoff run signoff/ota_sky130.toml`` ran on the sized layout, extracted
with ``parasitics = "rc"``, at commit 176405a (these sizes, the layout
script of 12bbdd4, and signoff at gmin = 1e-16). The predictions are at the
same corner and Ib as the bench, from the model (cf08f8f) and from the
tables (50f920c). Iout at +50 mV is listed beside Gm: the pair law gives Iout = B Ib
tanh(50 mV/a) from the pair's gm/id, so it checks Gm's gm/id and B
together away from Vd = 0.

========  ===================  =====================  =====================  =====================
corner    Iq/Ib at 10 nA       least gain (dB)        Iout(+50 mV) (pA)      asymmetry at 1 nA (%)
========  ===================  =====================  =====================  =====================
tt        2.416, 2.420: 2.420  87.20, 87.27: 87.07    149.9, 150.8: 150.4    0.004, 0.025: 0.027
tt_vmin   2.412, 2.416: 2.416  86.57, 86.69: 86.47    148.6, 150.2: 149.6    0.003, 0.022: 0.024
ss_vmin   2.390, 2.393: 2.392  85.98, 86.42: 85.59    129.9, 130.4: 132.4    0.010, 0.036: 0.203
ff_vmin   2.458, 2.458: 2.461  86.69, 86.86: 86.60    177.5, 176.6: 176.1    0.017, 0.020: 0.024
ss_vmax   2.395, 2.399: 2.397  87.14, 87.62: 86.80    131.1, 131.7: 133.9    0.010, 0.041: 0.198
ff_vmax   2.469, 2.469: 2.472  87.81, 87.95: 87.67    176.8, 177.9: 177.9    0.023, 0.027: 0.031
========  ===================  =====================  =====================  =====================

Each cell is model, tables: measured. From the model, the quiescent current
is within 0.2 %, Iout within 2.1 % and the least gain within 0.4 dB (5 % in
V/V) at every corner. The gain misses most at ss and 85 C, where junction
leakage adds conductance at ``OUT`` that neither the model nor the tables of
single devices see. For the same reason the nominal asymmetry at 85 C is
0.20 % measured against 0.01 to 0.04 % predicted, far inside the 3 % row.
The model's nominal asymmetry is smaller than the tables' because it reads
the mirrors' small Vds differences through gds, which it fits less closely.

After extraction every binding row that passed before passes: asymmetry
0.203 % at ss_vmin (margin 2.80 %), least gain 85.59 dB at ss_vmin (margin
25.6 dB), quiescent 2.472 Ib at ff_vmax (margin 0.528), and drc, lvs and pex.
The stretch rows at 100 pA gave 0.626 % asymmetry (ss_vmax) and 78.88 dB
(ss_vmin), and the bounding box is 7,986 um2 (128.5 by 62.1 um) against the
sizer's 8,460 and the row's 10,000. With the layout script's first row plan
the box was 13,027 um2, because one PMOS mirror row of 13 fingers of
2/16 um set the width; the script now places MP1 with MP3 and MP2 with MP4
in two rows and MB1 beside the reference.

The ``gm`` bench (Gm = dIout/dVd at Vd = 0 from a 1 mHz ``ac`` run with
``OUT`` held at vdd/2) gave these largest errors against the prediction
from 1 to 50 nA, with ``signoff sim signoff/ota_sky130.toml gm --corner
C`` at commit 6831607, on the schematic (``--schematic``) and on the
extracted layout. The worst single current is named.

========  ===================  ===================  ============================
corner    schematic err (%)    extracted err (%)    worst current (schematic)
========  ===================  ===================  ============================
tt        2.49                 2.49                 50 nA
tt_vmin   2.23                 2.23                 10 nA
ss_vmin   2.29                 2.23                 10 nA
ff_vmin   3.45                 3.45                 50 nA
ss_vmax   2.71                 2.72                 50 nA
ff_vmax   3.56                 3.56                 50 nA
========  ===================  ===================  ============================

From 100 pA (the stretch row) the error stays below 0.4 % at 100 pA at tt and
ff; at ss the sizer has no 100 pA solution and the post script gives no
figure.

Mismatch
--------

The sizer predicts, at 1 nA and 1.62 V, from the model:

========  ================  ===================  ======  ============================
corner    sigma(offset)     sigma(asymmetry)     yield   asymmetry 99 % stay below
========  ================  ===================  ======  ============================
tt        1.416 mV          0.909 %              0.9990  2.34 %
ss        1.539 mV          0.848 %              0.9996  2.18 %
ff        1.292 mV          1.031 %              0.9964  2.66 %
========  ================  ===================  ======  ============================

``signoff sim signoff/ota_sky130.toml iout --corner tt_vmin --schematic
--samples 40`` ran the ``iout`` bench on the sized schematic (these sizes,
committed as a82514c, with signoff then at gmin = 1e-15) with the kit's
mismatch models, seeds 1 to 40. The signed asymmetry, (Iout(+50 mV) +
Iout(-50 mV))/Ib of the upward sweep, had a mean of 0.178 % and a sample
sigma of 0.895 %, which is 0.98 times the predicted 0.909 % (0.92 times the
tables' 0.970 %) and inside the band of 0.78 to 1.22 that 40 samples allow.
Every sample was within 3 % (the largest 1.94 %).

The ``offset`` bench finds the Vd at which Iout is zero with ``OUT`` at
vdd/2, from a 50 uV sweep over +-50 mV. ``signoff sim
signoff/ota_sky130.toml offset --corner tt_vmin --schematic --samples 40``
(commit 322f428, seeds 1 to 40, 49 s on 2 cores) gave a value in every
sample, with a mean of -0.276 mV and a sample sigma of 1.402 mV. That is
0.99 times the predicted 1.416 mV, inside the band of 0.78 to 1.22, and the
mean is 1.2 standard errors from the predicted nominal -0.005 mV. The
largest offset was 3.07 mV, so mean +- 3 sigma spans -4.48 to +3.93 mV
against the row's +-15 mV. The nominal offset at each corner (``--samples
0``, same commit) was:

========  ===============  =================
corner    measured (mV)    predicted (mV)
========  ===============  =================
tt        +0.036           -0.005
tt_vmin   +0.032           -0.005
ss_vmin   +0.083           +0.017
ff_vmin   +0.024           +0.019
ss_vmax   +0.090           +0.017
ff_vmax   +0.031           +0.026
========  ===============  =================

The prediction check
--------------------

``make check-prediction`` (run in CI) works the sizer's figures out again
from the committed design with the code as it stands, at tt, 1.62 V and
27 C, and holds them against ngspice on the sized schematic through
``signoff sim``. Gm at each bench current (``gm`` bench), the gain in V/V
(``ac`` bench), and sigma(offset) and sigma(asymmetry) from the stepped
series-gate method (``pongm/stepped.py``) must each lie within 15 %. The
stepped method uses the sizer's own mismatch coefficients, so the two
sigmas are also held against 40 fixed-seed samples of the kit's Monte
Carlo (``offset`` and ``iout`` benches), whose sample sigma must lie
between 0.78 and 1.22 times the prediction. At commit 07a5c44 it gave:

=============================  ==========  ==========  ==============
figure                         predicted   measured    ratio
=============================  ==========  ==========  ==============
Gm, 1 to 50 nA                                         0.978 to 1.007
gain, 1 to 50 nA (V/V)                                 0.989 to 1.038
sigma(offset), stepped         1.416 mV    1.487 mV    1.050
sigma(asymmetry), stepped      0.909 %     0.948 %     1.043
sigma(offset), 40 samples      1.416 mV    1.402 mV    0.990
sigma(asymmetry), 40 samples   0.909 %     0.895 %     0.985
=============================  ==========  ==========  ==============

Every figure is within the 5 % we aim for. The stepped run splits the
sigmas by device: the pair agrees exactly, the NMOS mirror is at 0.98 and
the PMOS mirrors give 1.09 times the sizer's share, because the simulated
gm/id of MP3 is 20.6 /V where the model gives 18.7 /V (the pfet gm/id
residuals of ``pongm:fit:sky130``). The whole check took 27 s on 8 cores.
``make check-prediction-gm`` runs the Gm part alone, which the planted
fault ``slope_factor_one`` (gm/id = 1/Vt) must fail.

Hand checks
-----------

``tests/test_sizer_hand.py`` works each kind of figure of
``prediction.json`` by hand at tt, 1.62 V and 1 nA from the intermediate
figures the record keeps: Gm as B times the pair's gm, the gain as Gm times
the two cascoded sides in parallel (gm ro ro of each cascode with its gmb),
the quiescent current as the sum of its branches and as 2 + B plus the bias
branches, both sigmas from the one-finger sigma of each device's finger
over the square root of its finger count and the weights, and the area
from the fingers. Each must agree within 3 % (the sums within 1e-6), which a
factor of 2 or a swapped sign in the sizer's own sums fails.

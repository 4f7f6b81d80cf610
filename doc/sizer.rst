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
   its own current. The Gm at Vd = 0 moves with the tail mirror (MR/MT) and
   the output mirrors, and its relative error is e_T + (e_1 + e_2 + e_N)/2,
   with each e the mirror's gm/id times its threshold difference. The tail
   mirror sets most of it (3.3 of the 3.8 % at tt), and the pair's own
   offset enters only in second order. Each sigma comes from
   ``mismatch.pair_sigma`` for the finger size and the two finger counts,
   and each gm/id from ``designs/sky130/weights.json``, the single-finger
   gm/id that ``make weights`` measures with ngspice at each corner, at the
   device's own current per finger, Vds and Vsb. The share of samples with
   \|offset\| at most 15 mV, asymmetry at most 3 % and Gm error at most 20 %
   is integrated from the joint normal of the three, mean included
   (``pongm/joint_yield.py``), at tt, ss and ff at the given supply and
   1 nA. Fingers are added to the pair, to either mirror or to the tail
   mirror where they buy the most yield per area until the worst of the
   three corners reaches the target. While it searches, the sizer takes the
   offset and asymmetry share less the Gm row's own failures, which is never
   above the joint share. The finger size of each group is the one with the
   least mismatch variance times drawn area, which is also the longest
   finger, as the extracted netlist prefers.
3. Predictions. Gm, gain (from each output device's gds, gm and gmb at its
   own bias), quiescent current, nominal offset and asymmetry (from the Vds
   difference between mirror input and output devices), the mirrors' Vds
   over Vt, and at the yield corners the three sigmas, the yield, the
   offset and asymmetry that 99 % of samples stay below, and the spread of
   the worst Gm error over the bench currents. At the chosen Ib it also
   gives Gm and the cascode bias voltages at each yield corner.

All three ratios B = 1/2, 1/3 and 1/4 are sized, and the least area wins.

What the Gm target sets
-----------------------

The Gm target sets Ib and nothing else. The binding rows hold from 1 to
50 nA, so the devices are sized for every current in that range whatever
the target is, and in weak inversion Gm is B times the pair's gm/id times
Ib/2, a fixed share of Ib. Once the devices are chosen, the sizer solves
for the Ib at which the design's Gm meets the target at tt and the given
supply. Two targets therefore give the same devices and differ only in Ib:
the thesis's alpha, beta and theta bands (8.8, 14.3 and 4.4 nA/V, Table 4.4)
give the design above at Ib of 2.587, 4.241 and 1.287 nA. The ``gm``
bench's deck (``signoff sim signoff/ota_sky130.toml gm --corner tt_vmin
--schematic`` at commit 9569d9a, its list of currents set to these Ib by
hand) gives 8.749, 14.17 and 4.415 nA/V there, within 1 % of each target.
What the target does not set is the area, the mismatch, the gain or the
quiescent current in units of Ib, which come from the rows and the yield
target.

Ib may lie anywhere from 100 pA (the stretch rows' current) to 50 nA. A
target whose Ib falls below 1 nA is sized, and the output says that the
binding rows hold from 1 nA and the stretch rows judge 100 pA. A target that
no B reaches within that range is refused in one sentence that gives the Gm
range of each B. The thesis's delta band (1.1 nA/V) gives Ib = 0.312 nA at
B = 1/4 and tt, 1.62 V, where the same deck gives 1.092 nA/V. The thesis
reaches 1.1 nA/V at 92 pA with its simple symmetric OTA at B = 0.925
(Table 4.4), which is about the same output current, B Ib, as ours (85
against 78 pA). The comparison is only a sanity
check, since the two OTAs differ in B and in the pair.

At the chosen Ib the sizer also prints Gm and the two cascode bias
voltages at each yield corner. ``tests/test_sizer_bias_second_sim.py``
holds ``vcn`` and VDD - ``vcp`` at tt, 1.62 V and 2.587 nA to the ``op``
bench's operating point on the schematic, which gives 0.4021 and 0.8049 V
against the sizer's 0.4028 and 0.8047 V.

Supplies
--------

``--vdd`` is the design's minimum supply. The yield corners are tt, ss and
ff at that supply, each at the temperatures of the lock's corners of that
process (27, 85 and -40 C). A lock corner at that supply stands as it is, so
1.62 V gives the lock's ``tt_vmin``, ``ss_vmin`` and ``ff_vmin`` and the
committed design. Another supply adds corners named by process and supply
(``ss_1v7``), with the two crossings repeated at it (``ss_m40_1v7``). They
are solved and checked for 4 Vt beside the lock's corners, and the output
and ``prediction.json`` (``signed_off_corners``,
``predicted_only_corners``, and ``signed_off`` on each condition) say
which corners the lock signs off. Only the lock's corners are signed off.

At 1.3 and 1.98 V (commit 4286b70) the sizer gives the same devices as at
1.62 V, and so it did at 1.4, 1.5, 1.7 and 1.8 V in runs made while the
supply code was written, before the weights record came in. As the
supply falls, the first device to lose its 4 Vt is the input pair, not a
mirror, since the cascodes of every mirror grow to keep their mirror at
4 Vt. The pair's drain sits one PMOS Vsg below VDD and its source one NMOS
Vgs below the common mode at VDD/2, and at ff, -40 C and 50 nA the PMOS Vsg
is largest. At 1.3 V only B = 1/4 is sized. At 1.25 V the pair M1 keeps
2.45, 3.12 and 3.75 Vt at ``ff_1v25`` and 50 nA at B = 1/2, 1/3 and 1/4,
and the supply is refused with those figures. A headroom loss under the
pair or under a mirror's cascode is reported the same way, naming the device,
the corner and its Vds over Vt.

The stretch current
-------------------

At 100 pA and 85 C (``ss_vmin``, ``ss_vmax`` and the ``ff_85_vmin``
crossing) MN4C leaves saturation. MN4 carries only 12.5 pA there, so its
gate ``d4`` falls to about 110 mV while ``vcn`` stays near 200 mV, and MN4C
ends with 3 to 8 mV across it. The model holds no figures below 10 mV, so
below that floor the sizer scales a device's current by the weak-inversion
drain factor (1 - exp(-Vds/Vt)), the model's own form in every band below
the top one, down to 0.1 mV. Every corner then solves at 100 pA. MN4 keeps
3.36 Vt at ``ss_vmin`` and 2.51 Vt at ``ff_85_vmin``, which the 4 Vt rule
does not judge below 1 nA.

The schematic's operating point at ``ss_vmin`` and 100 pA (the ``op``
bench's deck from ``signoff sim signoff/ota_sky130.toml op --corner ss_vmin
--schematic`` at commit faa86ad, with Ib set to 100 pA by hand) puts
``d4`` at 50.3 mV and ``n4`` at 48.0 mV, so MN4C has 2.3 mV, against the
sizer's 111.6 and 103.7 mV. At 1 nA the two agree within 4 mV (213.8
against 217.7 mV). At 85 C the drain junctions leak a share of the
12.5 pA branch, which the single-device model does not hold, so the
100 pA figures at 85 C are the sizer's best estimate and not more.

The ``gm`` bench shows the same. The sizer predicts Gm/Ib = 2.965 at
``ss_vmin`` and 100 pA, and the schematic gives 2.165 (26.97 % low, past
the stretch row's 20 %). The same deck (``signoff sim ... gm --corner
ss_vmin --schematic`` at commit 8bc95f1) with the area and perimeter of
every junction set to zero gives 2.988, 0.8 % from the prediction. So the
transistors are predicted well there, and the miss is the leakage.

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

===========  ======  ======  ===========  ====================
device       W (um)  L (um)  fingers      least Vds over Vt
===========  ======  ======  ===========  ====================
M1, M2       2       8       4 each
MR, MT       2       4       2 each       4.31 (ss_vmin, 1 nA)
MRC, MTC     2       1       27 each
MN4, MN5     2       16      2 each       4.82 (ff_85_vmin)
MN4C, MN5C   2       1       8 each
MP1, MP2     2       16      4 each       5.00 (ss_vmin)
MP3, MP4     2       16      1 each       5.00 (ss_vmin)
MP1C, MP2C   2       1       16 each
MP3C, MP4C   2       1       4 each
MB1          1       16      1
bias stacks  1       20      1 a segment
===========  ======  ======  ===========  ====================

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

The sizer predicts, at 1 nA and 1.62 V (``make size`` at commit 03331d4,
``designs/sky130/prediction.json``):

========  ================  ===================  ==============  ======  ============================
corner    sigma(offset)     sigma(asymmetry)     sigma(Gm err.)  yield   asymmetry 99 % stay below
========  ================  ===================  ==============  ======  ============================
tt        1.484 mV          0.970 %              3.80 %          0.9980  2.50 %
ss        1.635 mV          0.922 %              3.29 %          0.9989  2.37 %
ff        1.309 mV          1.042 %              4.69 %          0.9960  2.68 %
========  ================  ===================  ==============  ======  ============================

The yield is that of the three rows together. Until commit 03331d4 the
gm/id weights came from the fitted model and the yield left the Gm row
out, and the table read 1.416, 1.539 and 1.292 mV, 0.909, 0.848 and
1.031 %, and yields of 0.9990, 0.9996 and 0.9964. The design is the same.

Why Monte Carlo spread more than predicted
------------------------------------------

The 500-sample schematic run (``make yield-schematic JOBS=5`` at faa86ad,
seeds 1 to 500) gave sample sigmas 1.02 to 1.06 times the sizer's, and the
extracted run 1.06 to 1.12 times. ``tests/cases/spread/spread_study.py``
(at baf8046, result in ``tests/cases/spread/spread_sky130.json``) split
the excess. It steps a 2 mV source in series with each gate for the
sensitivities, prints the kit's own threshold draw of every instance for
seeds 1 to 500, and rebuilds each sample's offset and asymmetry from the
two (correlation 0.9998 and 0.999 with the runs). So the kit's mismatch is
a threshold shift alone, which the sky130 ``pfet_01v8`` and ``nfet_01v8``
confirm (their mobility and oxide draws are commented out).

* The model's pfet gm/id near 125 pA per 2/16 um finger is 9 to 11 % low
  at 27 and 85 C (18.68 against ngspice's 20.55 /V at tt, 18.12 against
  20.20 at ss, 20.55 against 20.94 at ff, -40 C). The PMOS mirrors carry
  most of the asymmetry, so this alone made the prediction 6 to 8 % low at
  tt and ss.
* The record's threshold sigmas hold at each device's own Vds and at 85
  and -40 C within about 1 %, and lie within the record's 2.2 % sampling
  error of the kit's own figures.
* The extracted layout spreads as the schematic does: every device has its
  ``mult`` fingers of its own W and L, the 18 dummies have all four
  terminals on a rail (a step on their gates moves Iout by nothing), and
  the expected sigmas of the two netlists agree within 0.6 %. Seeds 1 to
  500 happen to draw 1.04 times the expected sigma on the extracted
  netlist, about 1.4 standard errors. The earlier lead on the dummies
  compared samples whose draws were unrelated, since removing the dummies
  reassigns every finger's draw.
* At 85 C the drain junctions take part of the mirror currents (MP3
  120.8 pA, MN4 110 pA and the tail 948 pA against 125, 125 and
  1000 pA), which lowers the asymmetry in units of Ib by about 4 %.

The fix is in the records. ``pongm/weights.py`` measures the gm/id of each
finger size the sizer can choose, at each corner of the limits files, at
1 pA to 100 nA per finger, Vds of 0.125 and 0.5 V and Vsb of 0, 0.3 and
0.6 V, from ngspice's own gm over id (the derivative of ln id agrees within
0.07 %). At the OTA's bias it reads within 0.2 % of the schematic's
operating point for every weighted device. Against the 500-sample
schematic run (``tests/cases/yield/schematic_500.json``):

=======  ==========================  =============================  ===================================
corner   sigma(offset), meas./pred.  sigma(asymmetry), meas./pred.  sigma(Gm err.) at 1 nA, meas./pred.
=======  ==========================  =============================  ===================================
tt_vmin  1.496 / 1.484 mV (1.008)    0.954 / 0.970 % (0.983)        3.86 / 3.80 % (1.017)
ss_vmin  1.582 / 1.635 mV (0.968)    0.875 / 0.922 % (0.950)        3.26 / 3.29 % (0.990)
ff_vmin  1.317 / 1.309 mV (1.006)    1.029 / 1.042 % (0.988)        4.71 / 4.69 % (1.005)
=======  ==========================  =============================  ===================================

Before, with the model's weights, the same run gave 1.056 / 1.049, 1.028 /
1.032 and 1.020 / 0.998. Every sigma is now within 5 % except the
asymmetry at ss, which the sizer puts 5.0 % high because it does not see
the 85 C leakage (``pongm:sizer:spread`` in ``signoff/pending``). That
error is on the safe side for the yield. ``tests/test_sizer_spread.py``
holds the committed prediction to these figures.

The Gm/Ib row is judged at every bench current, so a sample's figure is
its worst error over 1 to 50 nA. The errors at the six currents come from
the same draws and are correlated at 0.999, and the sizer integrates their
largest magnitude on a grid of the three mirrors' draws. It predicts a
sigma of that worst figure of 2.27, 1.96 and 2.80 % at tt, ss and ff,
against 2.34, 1.94 and 2.77 % measured, and the sigma at each current
within 3.5 % of the run's at every current and corner
(``tests/cases/joint_yield/spread.json`` has the study). The sample's
worst error also carries the model's own nominal Gm error at each
current (-3.5 to +2.3 %), which only simulation gives, and which the
sizer takes as zero. The 500 samples came closest to the 20 % limit at
ff_vmin seed 41 (19.58 %), whose Gm is high by 12.5 to 19.6 % at every
current, a tail mirror draw of about 4 sigma.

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
between 0.78 and 1.22 times the prediction. At commit 03331d4 (29 s on
4 cores) it gave:

=============================  ==========  ==========  ==============
figure                         predicted   measured    ratio
=============================  ==========  ==========  ==============
Gm, 1 to 50 nA                                         0.978 to 1.007
gain, 1 to 50 nA (V/V)                                 0.989 to 1.038
sigma(offset), stepped         1.484 mV    1.487 mV    1.002
sigma(asymmetry), stepped      0.970 %     0.948 %     0.978
sigma(offset), 40 samples      1.484 mV    1.402 mV    0.945
sigma(asymmetry), 40 samples   0.970 %     0.895 %     0.923
=============================  ==========  ==========  ==============

At commit 07a5c44, with the model's gm/id weights, the stepped sigmas were
1.050 and 1.043 times the sizer's, the PMOS mirrors' share 1.09 times,
since the model gave MP3 a gm/id of 18.7 /V where the simulation gives
20.6 /V. The 40-sample figures are one high draw's worth below the stepped
ones (seeds 1 to 40). ``make check-prediction-gm`` runs the Gm part alone,
which the planted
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

Hand sizing of the sky130 OTA
=============================

The first sky130 OTA was sized by hand, before the sizer existed, from the
thesis's equations and a few single-device sweeps. Its sizes are in
``xschem/sky130/sym_cascode_ota.sch`` as of commit 5698380; the schematic now
holds the sizer's design (``doc/sizer.rst``). This note records how the hand
sizes were chosen and what margin we expected on each row.

Circuit
-------

The input pair M1/M2 is NMOS with a cascoded NMOS tail (MT, MTC) that copies the
current taken by ``IBIAS`` 1:1 from the reference MR/MRC. Each input drain is
the input of a low-voltage cascode PMOS mirror (MP1/MP1C, MP2/MP2C). MP3/MP3C
copies I1 to ``OUT`` and MP4/MP4C copies I2 into the NMOS mirror MN4/MN4C,
whose output MN5/MN5C sinks it from ``OUT``. So Iout = B (I1 - I2), with
B = 0.5 set by fingers (two unit fingers in MP1, one in MP3).

The cascode gates are made inside the block. MB1 (1/16 um against the
reference's 2/4 um) was meant to copy about Ib/8 into the PMOS stack MBPA/MBPB, whose gate is ``vcp``; MBQA/MBQB copy that current into
the NMOS stack MBNA/MBNB, whose gate is ``vcn``. The stacks are long
(2 x 20 um at W = 1 um), so their current density is a few hundred times
that of the cascodes. With every body on its rail, the cascode sources then
sit at Vt ln(density ratio), about 5Vt, above the mirror sources, which keeps
every mirror device saturated and all mirror input and output devices at the
same Vds.

Device sweeps
-------------

These were run with ngspice 45 on ``libs.tech/combined/sky130.lib.spice``
with ``gmin=1e-15 abstol=1e-15``.

* ``nfet_01v8`` 2/2 um at Vds = 0.2 V, tt, 27 C: 1 nA at Vgs = 0.34 V, and
  a subthreshold slope of about 60 mV per decade, which is n of about 1.4.
  A 2/4 um device carries 0.7 of the 2/2 um current, not 0.5 (halo
  implants), so mirror ratios are set by equal fingers, never by L.
* ``pfet_01v8`` 2/2 um at Vsd = 0.2 V: 1 nA at Vsg = 0.75 V.
* Model bins. A multi-finger device given as ``W`` and ``nf > 1`` selects
  its bin by the total width and evaluates it at the finger width, which
  gave a fatal ``Vsat`` error for a pfet of W = 4 um, nf = 2. Every device is
  therefore ``nf=1`` with ``mult`` fingers. Narrow long devices also have
  broken bins at some corners (``nfet`` 0.42/20 um at ss, ``pfet``
  0.42/20 um at ss, ``pfet`` 0.55/8 to 0.55/15 um at ff), so the bias
  stacks use W = 1 um.

Transconductance
----------------

The pair law (thesis, equation 2.19) gives I1 - I2 = Ib tanh(Vd / 2nVt), and
equation 2.20 gives Gm = Ib / (2nVt) for a single output. Scaled by B,

    Gm / Ib = B / (2 n Vt).

The operating point from ``make hand`` (``doc/hand_sizing.sp``: tt, 27 C,
vdd = 1.62 V, Ib = 1 nA, schematic) gives M1 at id = 0.500 nA and
gm = 14.19 nS, so gm/id = 28.4 /V and n = 1.36. The hand figure is
Gm/Ib = 0.5 / (2 x 1.36 x 25.87 mV) = 7.09 /V, and the AC run of the same
circuit gave 7.04 /V.

Output ratio and asymmetry
--------------------------

In subthreshold the mirror ratio of the plain symmetric OTA is

    B = (W/L)_6 / ((W/L)_4 (1 + lambda_4 V_SD4))

(thesis, equation 3.13), so any difference in V_SD between a mirror's input
and output device skews the transfer curve. Without cascodes the input
device of each PMOS mirror sits at V_SD = Vsg (about 0.75 V) and the output
device at vdd - V(OUT) (0.81 V at the minimum supply). With MP1 at
gds/id = 0.26 /V that is a ratio error of about 1.6 %.

With the cascodes, ``make hand`` gives V_SD = 122.69 mV for MP1 and
122.86 mV for MP3, a difference of 0.17 mV, so the ratio error falls to
about 4e-5. The systematic asymmetry is then set by the NMOS mirror, whose
output sits 3 mV off its input (n4 = 126.0 mV, n5 = 128.9 mV), and by
junction leakage at 85 C. We expected well under 0.5 % against the 3 % row.

DC gain
-------

Each side of ``OUT`` is a cascode, so
Rout = (gm_c / (gds_c gds_m)) for each side, in parallel. From ``make hand``:

* PMOS side: 7.34 nS / (13.79 pS x 64.76 pS) = 8.2 TOhm
* NMOS side: 6.95 nS / (43.19 pS x 87.47 pS) = 1.84 TOhm

Together 1.50 TOhm, so the gain is 7.09 nS x 1.50 TOhm = 10,600, or 80.5 dB.
The AC run gave 82.6 dB (body effect in the cascodes adds gmb, which the
hand figure leaves out). Against the 60 dB row that is a margin of about
20 dB.

Quiescent current
-----------------

The block draws Ib into ``IBIAS``, Ib in the tail, B Ib in the two output
branches and two bias branches. With B = 0.5 and bias branches of Ib/8 the
total would be 2.75 Ib against the 3 Ib row. At the drawn sizes each bias
branch takes less than Ib/8, because a 1/16 um finger carries less than an
eighth of a 2/4 um one (the kit does not scale current with W/L). The
operating point of the schematic gives these shares of Ib for the branch
of MB1 and for the branch of MBNA, which copies it:

===========  ======  ===============  ===============  ==========
corner       Ib      MB1 branch       MBNA branch      total / Ib
===========  ======  ===============  ===============  ==========
tt, 1.8 V    1 nA    0.092            0.093            2.687
tt, 1.8 V    10 nA   0.086            0.086            2.672
ss_vmin      10 nA   0.072            0.073            2.648
ff_vmin      10 nA   0.106            0.106            2.711
ff_vmax      1 nA    0.125            0.126            2.751
===========  ======  ===============  ===============  ==========

So each branch takes about 0.085 Ib at tt and 10 nA, and 0.072 to 0.126 Ib
over the six corners at 1 and 10 nA. These are ``op`` runs on the
schematic netlist (``build/sky130/sym_cascode_ota.subckt.spice``) with the
tail current source on ``IBIAS``, reading the drain currents of MB1 and
MBNA, run on 2026-12-24 at commit 5698380's schematic.

Expected margins
----------------

The benches were then run on the schematic at all six corners of the locked
specification (``signoff sim signoff/ota_sky130.toml BENCH --schematic`` for
``op``, ``iout`` and ``ac``, run on 2026-12-23 with the sizes above).

============  ===========  =================  ==============
row           limit        schematic          least margin
============  ===========  =================  ==============
asymmetry     3 %          0.069 to 0.123 %   2.88 % (ss_vmax)
dc_gain       60 dB        81.6 to 83.5 dB    21.6 dB (ss_vmin)
quiescent     3 Ib         2.645 to 2.726 Ib  0.27 Ib (ff_vmax)
============  ===========  =================  ==============

The stretch rows at Ib = 100 pA gave a least gain of 76.9 dB, but an
asymmetry of 5.0 % at ss_vmin and 5.1 % at ss_vmax. At 85 C the junction
leakage of the schematic's drains, whose areas come from the symbol's default
formula, does not cancel at ``OUT``, and a few picoamps are 5 % of 100 pA
but only 0.5 % of 1 nA. On the extracted layout, with the drawn diffusion
areas, the same row gave 0.86 % (README).

The signed-off figures, after extraction, are in the README.

The matching rows (offset and yield) are not sized here. The input pair and
mirrors are small (16 um2 for each input device), which is enough for the
rows above with no mismatch, and the sizer will size them for 99 % yield.

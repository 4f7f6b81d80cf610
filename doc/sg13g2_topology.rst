SG13G2 OTA: topology and hand sizing
====================================

The SG13G2 OTA is the sky130 circuit drawn with the oxide that works at
nanoamps in each place. The input pair is the thin-oxide ``sg13_lv_nmos``. The
reference, the tail, the NMOS mirror, their cascodes and the NMOS cascode-bias
stack are the thick-oxide ``sg13_hv_nmos``. The PMOS mirrors, their cascodes and
the PMOS cascode-bias stacks are thin-oxide ``sg13_lv_pmos``, the mirror devices
as series stacks. Every mirror is a low-voltage cascode mirror, and B = 1/2.

The devices are data in ``pongm/topology.py`` (``SG13G2_HAND``), and
``make schematic-sg13g2`` writes them into ``xschem/sg13g2/sym_cascode_ota.sch``
with the kit's own symbols. The pins are those of the sky130 OTA (``VDD VSS INP
INN OUT IBIAS``), and the benches in ``benches/`` serve both kits unchanged.
A device of *s* segments is *s* instances in series, each with the kit's
``m`` set to the number of parallel strings.

.. list-table::
   :header-rows: 1
   :widths: 14 26 14 10 14 10

   * - device
     - role
     - oxide
     - W/L (um)
     - segments x parallel
     - current
   * - M1, M2
     - input pair
     - thin
     - 4/2
     - 2 x 4
     - Ib/2
   * - MR, MRC
     - reference and its cascode (``IBIAS`` is MR's gate)
     - thick
     - 1/10, 4/1
     - 1 x 4
     - Ib
   * - MT, MTC
     - tail and its cascode
     - thick
     - 1/10, 4/1
     - 1 x 4
     - Ib
   * - MN4, MN5
     - NMOS mirror
     - thick
     - 1/10
     - 4 x 8
     - Ib/4
   * - MN4C, MN5C
     - NMOS mirror cascodes
     - thick
     - 4/1
     - 1 x 1
     - Ib/4
   * - MB1
     - sinks the vcp branch, a copy of the reference
     - thick
     - 1/10
     - 2 x 1
     - Ib/8
   * - MBN
     - vcn stack
     - thick
     - 1/20
     - 8 x 1
     - Ib/8
   * - MP1, MP2
     - PMOS mirror inputs
     - thin
     - 1/10
     - 8 x 2
     - Ib/2
   * - MP3, MP4
     - PMOS mirror outputs
     - thin
     - 1/10
     - 8 x 1
     - Ib/4
   * - MP1C to MP4C
     - PMOS mirror cascodes
     - thin
     - 0.15/1
     - 1 x 2, 1 x 1
     - Ib/2, Ib/4
   * - MBP
     - vcp stack
     - thin
     - 0.15/20
     - 8 x 1
     - Ib/8
   * - MBQ
     - feeds the vcn stack, a copy of MBP
     - thin
     - 0.15/20
     - 8 x 1
     - Ib/8

The quiescent current is Ib into ``IBIAS``, Ib in the tail, Ib/4 in each
output branch and Ib/8 in each bias branch, 2.75 Ib in all.

Why thick oxide for the NMOS side
---------------------------------

At nanoamps the thin-oxide NMOS conducts with its gate near its source. A
1/10 um diode at 0.5 nA sits at the Vgs below (``python3
doc/sg13g2_study/diodes.py`` at 0bce2b3, which reproduces the plan's
figures):

.. list-table::
   :header-rows: 1

   * - device
     - tt, 27 C
     - ss, 85 C
     - ff, -40 C
     - ss, -40 C
     - ff, 85 C
   * - ``sg13_lv_nmos``
     - 65 mV
     - 39 mV
     - 103 mV
     - 174 mV
     - 9 mV
   * - ``sg13_lv_pmos``
     - 237 mV
     - 224 mV
     - 246 mV
     - 346 mV
     - 122 mV
   * - ``sg13_hv_nmos``
     - 442 mV
     - 395 mV
     - 485 mV
     - 576 mV
     - 306 mV
   * - ``sg13_hv_pmos``
     - 549 mV
     - 496 mV
     - 600 mV
     - 700 mV
     - 401 mV

A low-voltage cascode mirror needs its diode's Vgs to hold the mirror
device's Vds of 4 Vt and a cascode in saturation on top, so 9 mV cannot
work. The thick-oxide NMOS has room at every corner, and its gate leakage
is negligible. The input pair stays thin-oxide: its Vgs sets the tail node
at vdd/2 minus Vgs, and a thick-oxide pair would leave the tail and its
cascode no room at ss and -40 C. The candidates below show the alternatives
failing (A and B).

The PMOS mirror window
----------------------

The PMOS mirror input MP1 is diode-connected through its cascode, so its Vsg
must hold both MP1's Vsd of at least 4 Vt and MP1C's Vsd. The lowest Vsg comes
at ff and 85 C at 1 nA. At ss and 50 nA the same Vsg sets the pair's drain,
``d1`` = VDD - Vsg, which must stay 4 Vt above the tail at 1.08 V. A single
1/10 um segment (candidate E) leaves MP1 at 2.89 Vt at ff and 85 C. Eight
1/10 um segments in series at Ib/4 per string raise Vsg to 0.174 V there
(5.6 Vt), and at ss_vmin and 50 nA it is 0.501 V, which still leaves the pair
5.17 Vt. MP1C then has only 1.4 Vt at ff and 85 C and 1 nA. Nothing is lost
by that: a cascode at 1.4 Vt raises its own Vsg by about 10 mV and moves
MP1's Vds by the same, which by our estimate costs under 0.1 % of mirror
gain, and the crossings are not signed off. The bias nodes at 1 and 50 nA
at every condition are printed by ``python3 doc/sg13g2_study/nodes.py``
(run at d294427).

The cascode biases come from diode-connected stacks that run at a higher
current density than the cascodes, so each mirror device's Vds is about nVt
times the logarithm of the density ratio. ``vcp`` is the gate of MBP, 8
segments of 0.15/20 um at Ib/8, against MP1C at 0.15/1 um and Ib/4 per
string, a ratio of 80. ``vcn`` is the gate of MBN, 8 segments of 1/20 um at
Ib/8, against MN4C at 4/1 um and Ib/4, a ratio of 320. Both stacks take
their current from ``IBIAS``: MB1 copies the reference into MBP, and MBQ, a
copy of MBP, feeds MBN.

Output drains and gain
----------------------

At 85 C the gain at nanoamps is set by the drain junctions on ``OUT`` as
much as by the cascodes. The plan's first study used 3.3/2 um PMOS cascodes,
and the same circuit with them (candidate D) gives 48.1 dB at 1 nA at ff and
85 C and 51.9 dB at ss_vmin. The PMOS cascodes here are 0.15/1 um, the least
width of the kit, and the gain at 1 nA is 75.8 dB or more at every locked
corner. The model computes each source and drain from W as the kit's PCell draws
one finger of 0.3 um or wider: 0.34 um of diffusion beyond the gate (contact
enclosure 0.07, contact 0.16 and gate spacing 0.11 um in the PCell code,
``nmos_code.py`` and ``pmos_code.py``). Below 0.3 um the PCell widens the
diffusion around the contact to 0.3 um, so the 0.15 um PMOS cascodes, MP3C
on ``OUT`` among them, carry that drawn source and drain (0.1005 um\ :sup:`2`
and 1.34 um each) through an instance ``format`` in the schematic. That
doubled their junction area and moved the gain at 100 pA by 0.002 dB, since
the gate-edge part of the junction, which follows W, dominates.

At 100 pA and 85 C the narrow PMOS cascode's junction is still most of the
output conductance, and the stretch row ``dc_gain_100p`` holds with 0.03 dB
to spare at ss_vmin. A throw-away run (not committed) with thick-oxide PMOS
cascodes and stacks on the first sizing gave 77.5 dB there, but that
variant needs the ``sg13_hv_pmos`` records, and its operating points at
-40 C were not resolved, so it was not taken.

Start-up
--------

The cascode biases have no loop of their own: ``IBIAS`` drives MB1, MB1 sets
``vcp``, and ``vcp`` drives MBQ, which sets ``vcn``. With ``vcn`` at zero,
the reference cascode MRC is off, ``IBIAS`` rises, and MB1 turns on, so the
circuit has no zero-current state and needs no start-up device.

An operating point cannot show that, because it finds the working state
whether or not the bias network can reach it. ``pongm/startup.py`` ramps the
supply and the bias current over 1 ms, runs 20 ms, and requires every bias
node within 1 mV of the operating point and the supply current within 1 %.
``tests/test_startup.py`` runs it in CI at the six locked corners and at both
crossings. The reference operating point is carried from 27 C by a
temperature sweep, since a direct one fails at ss and -40 C, and a run that
falls back to ngspice's transient operating point is refused, because that
fallback can settle in another state. The same test runs the check on the
self-biased loop of the plan's review (R19) in
``tests/cases/startup/loop_without_startup.spice``. Its operating point is
the working state at every corner, leakage starts it in the ramp at every
locked corner, and the check catches it at ss and -40 C, where it stays
off.

Matching
--------

The hand-sized OTA is not sized for yield, which is the sizer's job. Its
first sizing had 10 um\ :sup:`2` NMOS mirror devices and an asymmetry sigma
of 4.76 % over 200 samples at tt_vmin (the same ``iout`` run at ac8fff0), almost all of it from the thick-oxide
NMOS mirror, whose A_VT is about three times the thin-oxide PMOS's. Eight
strings of four segments for MN4 and MN5 and a pair of four strings of two
4/2 um segments bring it to the figures below (``signoff sim
signoff/ota_sg13g2.toml iout --schematic --samples 200`` at each corner and
``offset`` at tt_vmin, at db87957):

.. list-table::
   :header-rows: 1

   * - corner
     - sigma(asymmetry)
     - mean asymmetry
     - sigma(offset)
   * - tt_vmin
     - 1.163 %
     - -0.095 %
     - 0.896 mV
   * - ss_vmin
     - 1.014 %
     - -0.113 %
     -
   * - ff_vmin
     - 1.453 %
     - -0.123 %
     -

The nominal asymmetry at 1 nA is at most 0.087 % at the locked corners (the
``iout`` bench, below) and 0.119 % at ff and 85 C (the study), so the yield
integral of review R21 loses almost nothing to it.
The ``offset_3sigma`` and ``yield`` rows need the sizer's prediction file for
their post script, and stand in ``signoff/pending`` until the next issue.

Candidates
----------

``python3 doc/sg13g2_study/study.py`` builds four variants of the chosen
design and measures all five at the six locked corners and both crossings,
at 1.08 V for the crossings. Each operating point is carried from 27 C, and
asymmetry is the worse of an upward and a downward sweep.

- A, thin oxide throughout, the NMOS devices as 0.15 um stacks of 10 um
  segments: MN4 holds only 3.44 to 3.70 Vt at the locked corners and
  0.48 Vt at ff and 85 C, the asymmetry is 1.6 % at tt and 3.7 % at
  ff_vmin, and its asymmetry run at ff and 85 C fails outright.
- B, thick-oxide mirrors with thin-oxide NMOS cascodes: 13 to 14 dB less
  gain than C at 1 nA (69.6 against 83.0 dB at tt_vmin), 56.3 dB at ff and
  85 C, and MT at 3.63 Vt at ss and -40 C.
- C, the chosen design: every mirror device at 4.26 Vt or more, at least
  75.8 dB at 1 nA at the locked corners (73.6 dB at ff and 85 C), and at
  most 0.119 % nominal asymmetry.
- D, C with 3.3/2 um PMOS cascodes: 51.9 dB at 1 nA at ss_vmin and 48.1 dB
  at ff and 85 C, with 1.7 % asymmetry there.
- E, C with single-segment PMOS mirror devices: MP2 at 2.89 Vt at ff and
  85 C.

Gates driven through a level shift were not built. The plan's first study
found the reference settling with ``IBIAS`` at 3 to 30 mV that way, which
was not rerun here.

The tables below are generated by the study (``doc/sg13g2_study/tables.rst``,
from the run at cce5384, whose schematic is that of 51df19b; the figures are
in ``doc/sg13g2_study/results.json``). A run that failed reads "failed".

At ss and -40 C ngspice's operating point is fragile with these models at
gmin = 1e-16: the study's own decks failed to find C's state at 2 and
10 nA there (every stepping failed, and a run that falls back to the
transient operating point is refused), while the headroom and start-up
checks, whose decks drive the inputs directly rather than through the
differential sources, solved every current at that corner. The same
fragility can make a check fail after a change that does not touch the
design; such a failure names the corner and current.

.. include:: sg13g2_study/tables.rst

Measured rows
-------------

``signoff run signoff/ota_sg13g2.toml`` at 51df19b judges every row on the
schematic, since there is no layout yet. Its verdict was ``SIGNOFF OPEN``.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - tt_vmin
     - ss_vmin
     - ff_vmin
     - ss_vmax
     - ff_vmax
     - margin
   * - asymmetry (%)
     - at most 3
     - 0.0370
     - 0.0269
     - 0.0595
     - 0.0177
     - 0.0873
     - 0.0468
     - 2.91
   * - dc_gain (dB)
     - at least 60
     - 83.23
     - 83.03
     - 75.78
     - 83.59
     - 76.11
     - 83.70
     - 15.78
   * - quiescent (Iq/Ib)
     - at most 3
     - 2.7455
     - 2.7452
     - 2.7493
     - 2.7449
     - 2.7499
     - 2.7456
     - 0.250
   * - asymmetry_100p (%, stretch)
     - at most 3
     - 0.103
     - 0.065
     - 0.478
     - 0.065
     - 0.649
     - 0.130
     - 2.35
   * - dc_gain_100p (dB, stretch)
     - at least 60
     - 77.97
     - 78.31
     - 60.03
     - 77.00
     - 60.13
     - 75.67
     - 0.03

The ``gm_over_ib_error``, ``offset_3sigma`` and ``yield`` rows have no
figure until the sizer writes ``designs/ihp-sg13g2/prediction.json``, and
the area row none until the layout.

Every mirror device holds 4 Vt from 1 to 50 nA at every locked corner and
at both crossings (``python3 -m pongm.headroom``, run in CI by
``tests/test_headroom.py``, at 51df19b):

.. list-table::
   :header-rows: 1

   * - device
     - least Vds/Vt
     - where
   * - MR
     - 4.31
     - ff, 85 C, 1 nA
   * - MT
     - 4.36
     - ss_vmin, 1 nA
   * - MN4
     - 4.32
     - ff, 85 C, 1 nA
   * - MN5
     - 4.36
     - ss_vmin, 1 nA
   * - MP1, MP2
     - 4.26
     - ff, 85 C, 1 nA
   * - MP3, MP4
     - 4.35
     - ss, -40 C, 1 nA
   * - M1 (pair)
     - 5.17
     - ss_vmin, 50 nA

The start-up check at 51df19b (``python3 -m pongm.startup``), 20 ms after
a 1 ms ramp at Ib = 1 nA; every node matched its operating point within 1 mV
and the supply current within 1 %:

.. list-table::
   :header-rows: 1

   * - corner
     - vcp (V)
     - vcn (V)
     - IBIAS (V)
     - supply current over Ib
   * - tt
     - 0.8477
     - 0.4889
     - 0.4171
     - 2.741
   * - tt_vmin
     - 0.7277
     - 0.4889
     - 0.4171
     - 2.741
   * - ss_vmin
     - 0.6969
     - 0.4527
     - 0.3647
     - 2.756
   * - ff_vmin
     - 0.7754
     - 0.5225
     - 0.4669
     - 2.734
   * - ss_vmax
     - 0.9368
     - 0.4528
     - 0.3647
     - 2.758
   * - ff_vmax
     - 1.0153
     - 0.5225
     - 0.4669
     - 2.736
   * - ss, -40 C
     - 0.6259
     - 0.6144
     - 0.5577
     - 2.746
   * - ff, 85 C
     - 0.8505
     - 0.3622
     - 0.2767
     - 2.748

The supply current here includes the 1 nA into ``IBIAS``, as the
``quiescent`` row does.

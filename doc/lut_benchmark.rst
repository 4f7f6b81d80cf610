Lookup table build and benchmark
================================

``make lut`` (``python3 -m pongm lut``) builds one table per device and kit in
``build/lut/<kit>/<device>.npz`` by batch ngspice. Each ngspice run covers one
corner, one L and one finger width. It holds one nested DC sweep, Vgs inside
Vds, which is run again at every Vsb by ``alter`` on the bulk source and
written out with ``wrdata``. The biases come from PWL sources driven by two
index sweeps, so every point lies exactly on the grid and Vds can be fine
near zero. Every run has ``gmin=1e-15 abstol=1e-15``, one thread and its
worker's own folder. Runs are handed to the workers in a fixed order and
their results are put in place by index, so the table never depends on
the scheduling. A failed run stops the build and names its log.

The gate is driven through 1 kS instead of a voltage source. With a
voltage source, the branch current of the gate (the tunnelling current) did
not settle to abstol on the large SG13G2 PMOS (L = 10 um, W = 4 um), and
each such point fell back to gmin stepping or a transient operating point.
Those few runs took over 15 minutes each. The gate voltage now moves by
Ig/1 kS, far below a microvolt, and no run of the grids below needs any
stepping. The builder prints every run that does.

Grids
-----

The corners are read from the locked limits files of each kit (tt at
27 °C, ss at 85 °C, ff at −40 °C) and the crossings are added (ss at −40 °C,
ff at 85 °C). For PMOS the axes are Vsg, Vsd and Vbs.

===========================  ============================  ======  ===========  ===============
device                       L (um)                        W (um)  Vgs (V)      shape
===========================  ============================  ======  ===========  ===============
``sky130_fd_pr__nfet_01v8``  0.5, 1, 2, 4, 8, 16, 20       1, 2    0 to 1.2     5×7×2×4×58×121
``sky130_fd_pr__pfet_01v8``  0.5, 1, 2, 4, 8, 16, 20       1, 2    0 to 1.4     5×7×2×4×58×141
``sg13_lv_nmos``             0.13, 0.25, 0.5, 1, 2, 4, 10  1, 4    −0.2 to 1.0  5×7×2×4×55×121
``sg13_lv_pmos``             0.13, 0.25, 0.5, 1, 2, 4, 10  1, 4    0 to 1.2     5×7×2×4×55×121
``sg13_hv_nmos``             0.45, 1, 2, 5, 10, 20         1, 4    −0.1 to 1.2  5×6×2×4×55×131
===========================  ============================  ======  ===========  ===============

The shape is (corner, L, W, Vsb, Vds, Vgs). Vgs steps by 10 mV. Vsb is 0,
0.2, 0.4 and 0.8 V. Vds runs from 0 to 0.2 V in 5 mV steps, to 0.6 V in
50 mV steps, to 1.0 V in 100 mV steps, and then in 200 mV steps up to the
kit's highest supply, which is the last point (1.98 V on sky130, 1.32 V on
SG13G2). The sky130 lengths stop at 20 um, where the continuous models end,
and the SG13G2 lengths span the PCell's 0.13 to 10 um.

The thick-oxide NMOS ``sg13_hv_nmos`` is read from the sections ``mos_tt``,
``mos_ss`` and ``mos_ff`` of ``cornerMOShv.lib`` rather than
``cornerMOSlv.lib``. Its lengths start at its minimum of 0.45 um and reach
20 um for the long mirrors of the OTA. Its threshold is higher than that of
the thin-oxide NMOS, so the Vgs span is moved up: a 1/10 um diode at 0.5 nA
sits at 0.44 V at tt_27 and between 0.31 V (ff_85) and 0.58 V (ss_m40) over
the five corners of the table. It has the same PSP op names as the other
SG13G2 devices and the same Vds axis, up to the thin-oxide supply of
1.32 V.

Each table holds eight float64 quantities, id, ib, gm, gds, gmb, cgg, cgs
and cgd. The capacitances include the overlap, which both models report
apart from the intrinsic part.

========  =============================  =============================
quantity  sky130 (BSIM4 op names)        SG13G2 (PSP through OSDI)
========  =============================  =============================
id        current of the drain source    current of the drain source
ib        current of the bulk source     current of the bulk source
gm        ``gm``                         ``gm``
gds       ``gds``                        ``gds``
gmb       ``gmbs``                       ``gmb``
cgg       ``cgg + cgso + cgdo + cgbo``   ``cgg + cgsol + cgdol``
cgs       ``-cgs + cgso``                ``cgs + cgsol``
cgd       ``-cgd + cgdo``                ``cgd + cgdol``
========  =============================  =============================

On sky130 each finger is given a drain and a source 0.29 um long (``ad``,
``as``, ``pd`` and ``ps``, as the schematic symbol draws one finger), so the
drain current carries the junction leakage. The SG13G2 model computes its
own junction areas when none are given. The sky130 decks gained these areas
after the benchmark below, which changes no grid or run count.

The op names are prefixed by ``@m.x1.m<device>`` on sky130 and by
``@n.x1.n<device>`` on SG13G2. The channel current alone is ``id`` in BSIM4
and ``ids`` in PSP. The sums were checked against an AC analysis of the gate
current at one bias on each kit.

Benchmark
---------

We ran ``make lut`` three times on 2026-12-23 at commit a032035, on the
session's machine (8 cores, ngspice-45): on all cores (``make lut``), on two
(``taskset -c 0,1 make lut JOBS=2``) and on one
(``taskset -c 0 make lut JOBS=1``). Other sessions shared the machine, with
load averages of 1.6 to 4.9 when the runs started. The full four tables were
built every time.

=====  =========  ========  ========
cores  wall time  points/s  CPU time
=====  =========  ========  ========
8      126 s      63,710    800 s
2      430 s      18,565    833 s
1      803 s      9,940     803 s
=====  =========  ========  ========

===========================  =======  =======  ======
table, wall time             8 cores  2 cores  1 core
===========================  =======  =======  ======
``sky130_fd_pr__nfet_01v8``  48 s     178 s    345 s
``sky130_fd_pr__pfet_01v8``  47 s     178 s    327 s
``sg13_lv_nmos``             15 s     36 s     68 s
``sg13_lv_pmos``             15 s     38 s     64 s
===========================  =======  =======  ======

The four tables hold 7,981,680 points, 511 MB in memory (147 MB for the
largest) and 439 MB on disk as compressed npz (107, 123, 106 and 104 MB).
Each sky130 run spends about 4 s reading the model library before it
sweeps, so the sky130 tables cost several times the CPU per point of the
SG13G2 ones. Two cores give 1.9 times the speed of one and eight give 6.4
times, short of 8 because each table waits for its last runs and is then
compressed on one core.

CI slice
--------

CI rebuilds one coarse slice per device (tt at 27 °C, L = 1 um, W = 1 um,
Vsb = 0, Vds of 0, 0.05, 0.2 and 1.0 V, and 31 Vgs points in weak
inversion) and compares it with ``tests/cases/lut``, written by
``python3 -m pongm lut --slice --out tests/cases/lut``. The four slices
take about 8 s.

The ``sg13_hv_nmos`` table was added later with
``taskset -c 6,7 python3 -m pongm lut --kit ihp-sg13g2 --device sg13_hv_nmos --jobs 2``
on 2026-12-25, from the work tree that became commit 49e0a4b. It holds
1,729,200 points (110.7 MB in memory, 91.7 MB on disk) and took 37.5 s of
wall time on two cores, with no stepping. Its slice covers Vgs from 0.2 to
0.5 V and was written by
``python3 -m pongm lut --slice --out tests/cases/lut --kit ihp-sg13g2 --device sg13_hv_nmos``.

Yield over mismatch
===================

The ``mc`` bench (``benches/mc.sch``) runs one mismatch sample of every
binding row in one deck, and the circuit is only altered between analyses,
so the sample holds throughout. At 1 nA it reads Iout at +-50 mV swept up
and then down (three points a direction), finds the offset with ``OUT`` at
vdd/2 by two chord steps from the Gm at Vd = 0 (it prints nothing when the
Iout left after them is worth more than 1 uV), then sweeps Ib from
``ib_min`` for Gm and the gain, and ends with the quiescent current at
10 nA. Its post script ``pongm/measure/mc.py`` reads each limit from
``signoff/ota_sky130.limits.toml`` and the predictions from
``designs/sky130/prediction.json``, and prints ``pass_all = 1`` when every
binding row holds in the sample (asymmetry, Gm/Ib error, least gain,
quiescent current and \|offset\| at most 15 mV), 0 when one fails, and
nothing when a measure fails.

``make yield`` runs ``python3 -m pongm yield``, which runs ``signoff sim
signoff/ota_sky130.toml mc`` with 500 samples at tt, ss and ff at the
minimum supply (sample K runs with ``.option seed=K``), counts a sample that
gives no ``pass_all`` as a failed one, prints each yield with its 95 %
Wilson interval and the sample sigmas against the sizer's, and exits
non-zero when a yield is below 95 %. ``make yield-schematic`` does the same
on the schematic.

Schematic, 500 samples
----------------------

``make yield-schematic JOBS=5`` at commit 6311ad8 (seeds 1 to 500, 212 s on
5 cores) gave:

========  ===========  ==================  ===========================  ===========================
corner    yield        95 % interval       sigma(offset), meas./pred.   sigma(asymmetry), meas./pred.
========  ===========  ==================  ===========================  ===========================
tt_vmin   500 of 500   0.9924 to 1.0000    1.496 / 1.416 mV (1.056)     0.954 / 0.909 % (1.049)
ss_vmin   500 of 500   0.9924 to 1.0000    1.582 / 1.539 mV (1.028)     0.875 / 0.848 % (1.032)
ff_vmin   500 of 500   0.9924 to 1.0000    1.317 / 1.292 mV (1.020)     1.029 / 1.031 % (0.998)
========  ===========  ==================  ===========================  ===========================

The sizer predicted a yield of 0.9990 at tt, 0.9996 at ss and 0.9964 at ff
(``prediction.json``), so about two failing samples were expected over the
1,500; none failed. Every sigma is within 6 % of the prediction, inside the
15 % acceptance figure. The sample closest to a limit over the three
corners was ff_vmin seed 41, with a Gm/Ib error of 19.58 % against 20 %.
Its Gm is high by 12.5 to 19.6 % at every current while its offset is
0.40 mV and its asymmetry 0.20 %, which fits a draw of about 4 sigma in the
tail mirror (MR/MT), not the pair. At tt_vmin the largest asymmetry was
2.61 % and the largest offset -4.13 mV (seed 386).

``make yield-schematic JOBS=5`` at commit faa86ad gave the same figures,
sample for sample. The sizer now takes its mismatch weights from the
measured gm/id record and its yield over the Gm row as well
(``doc/sizer.rst``), and against the same 1,500 samples it stands as
follows (``tests/cases/yield/schematic_500.json``; the Gm figure is the
sigma of Gm at 1 nA over its mean):

=======  ==========================  =============================  ==============================
corner   sigma(offset), meas./pred.  sigma(asymmetry), meas./pred.  sigma(Gm at 1 nA), meas./pred.
=======  ==========================  =============================  ==============================
tt_vmin  1.496 / 1.484 mV (1.008)    0.9536 / 0.9700 % (0.983)      3.86 / 3.80 % (1.017)
ss_vmin  1.582 / 1.635 mV (0.968)    0.8753 / 0.9215 % (0.950)      3.26 / 3.29 % (0.990)
ff_vmin  1.317 / 1.309 mV (1.006)    1.029 / 1.042 % (0.988)        4.71 / 4.69 % (1.005)
=======  ==========================  =============================  ==============================

The sizer's yields of the three rows together are 0.9980, 0.9989 and
0.9960.

``python3 -m pongm yield --kit sky130 --schematic --samples 1000 --jobs 5``
at commit fdaff98 (seeds 1 to 1,000, 378 s on 5 cores;
``tests/cases/yield/schematic_1000.json``) passed 1,000 of 1,000 samples
at tt and ss and 998 at ff (seeds 651 and 921, asymmetry 3.17 and
3.01 %), against the 4 the sizer's 0.9960 expects. Its sigmas against the
sizer's:

========  ===================  ======================  ======================
corner    sigma(offset)        sigma(asymmetry)        sigma(Gm at 1 nA)
========  ===================  ======================  ======================
tt_vmin   1.482 mV (0.999)     0.951 % (0.980)         3.861 % (1.017)
ss_vmin   1.562 mV (0.955)     0.868 % (0.942)         3.218 % (0.978)
ff_vmin   1.310 mV (1.000)     1.033 % (0.991)         4.821 % (1.029)
========  ===================  ======================  ======================

With twice the samples the ss figures move further below the sizer's, so
the gap there is the 85 C leakage and not the draw. The two rows the
yield integral leaves out hold with room over the same 3,000 samples: the
quiescent current is at most 2.655 Ib (ff_vmin, sample sigma 0.057 Ib
against the 3 Ib limit) and the least gain at least 84.68 dB (ss_vmin,
sample sigma 0.25 dB against the 60 dB limit).

Extracted layout
----------------

Until commit bae3d60 Magic listed 73 of the 143 fingers with drain and
source exchanged, and every operating point of the RC-extracted netlist
needed ngspice's gmin stepping, so one ``mc`` sample took 28 to 90 s of a
core. The layout now draws every finger in the schematic's orientation
(``doc/ci_budget.rst``), and one sample takes about 8 s of a core (11 s
with the deck of df63910, which made the run below). CI runs 40
extracted samples at tt_vmin through ``signoff run`` for the
``offset_3sigma`` and ``yield`` rows.

``make yield JOBS=5`` ran at commit df63910 on 2026-12-24 (seeds 1 to 500 a
corner, five cores, 5,163 s for the 1,500 samples), on the layout of
bae3d60:

========  ===========  ==================  ===========================  ===========================
corner    yield        95 % interval       sigma(offset), meas./pred.   sigma(asymmetry), meas./pred.
========  ===========  ==================  ===========================  ===========================
tt_vmin   498 of 500   0.9855 to 0.9989    1.582 / 1.416 mV (1.117)     1.013 / 0.9087 % (1.115)
ss_vmin   500 of 500   0.9924 to 1.0000    1.676 / 1.539 mV (1.089)     0.9299 / 0.8481 % (1.096)
ff_vmin   497 of 500   0.9825 to 0.9980    1.386 / 1.292 mV (1.073)     1.093 / 1.031 % (1.060)
========  ===========  ==================  ===========================  ===========================

Against the sizer's present weights (commit 03331d4) the same samples give
1.066 / 1.044 at tt_vmin, 1.025 / 1.009 at ss_vmin and 1.059 / 1.049 at
ff_vmin. The spread study (``doc/sizer.rst``) found that the extracted
netlist and the schematic have the same expected sigmas within 0.6 %, and
that seeds 1 to 500 draw about 1.04 times the expected sigma on the
extracted netlist, so what is left is the draw and not the layout.

Every failed sample failed on the asymmetry row alone: seeds 52 and 391 at
tt_vmin (3.01 and 3.18 %) and seeds 52, 277 and 391 at ff_vmin (3.39, 3.11
and 3.59 %). Each seed draws the same numbers at every corner, so seeds 52
and 391 are one draw seen twice. All three yields are above 95 %, and each
sigma is within the 15 % acceptance figure. The point estimates at tt and
ff are below the sizer's 0.9990 and 0.9964, and the lower ends of their
intervals are below the 99 % that the headline sizing aims at.

The deck of df63910 took its gain from two AC analyses at each Ib. Commit
46988fc takes Gm and the output conductance from one analysis; over 10
samples at tt_vmin and ss_vmin the two decks agree within the tolerances
of ``pongm.bench_compare`` (see ``doc/ci_budget.rst``), so the run stands
for the bench as committed.

The layout of commit 8916dd6, before the orientation was mended, gave
these figures:

``make yield JOBS=6`` ran at commit 8916dd6 on 2026-12-24 in a worktree of
its own (seeds 1 to 500 a corner, six cores). tt_vmin took 64 minutes:

========  ===========  ==================  ===========================  ===========================
corner    yield        95 % interval       sigma(offset), meas./pred.   sigma(asymmetry), meas./pred.
========  ===========  ==================  ===========================  ===========================
tt_vmin   498 of 500   0.9855 to 0.9989    1.560 / 1.416 mV (1.102)     0.9896 / 0.9087 % (1.089)
========  ===========  ==================  ===========================  ===========================

Samples 113 and 445 failed, each on the asymmetry row alone (3.14 % and
3.34 % against 3 %; their offsets 4.65 and 4.98 mV, Gm/Ib errors 2.40 and
1.70 %, gains 85.82 and 85.48 dB). The sizer predicted 0.9990 at tt; with
the measured sigma(asymmetry) the 3 % limit sits 3.03 sigma out, where about
1.2 failures in 500 are expected, so two is no sign of a second cause. The
yield is above 95 %; its point estimate is also above the 99 % the headline
sizing aims at, but the interval's lower end (0.9855) is not, and
both sigmas are within the 15 % acceptance figure, at 1.10 and 1.09 times
the prediction (200 samples of a scratch bench at 654c73e gave 1.100 and
1.105; the standard error of a 500-sample sigma is about 3 %).

The same run went on to ss_vmin and was stopped after 21 minutes, at the
end of the session's time, with seeds 1 to 178 finished (their figures read
from the run folders by ``pongm.yields.samples_of`` and ``summary``, the
code that ``make yield`` prints with): 178 of 178 passed (95 % interval
0.9789 to 1.0000), sigma(offset) 1.725 mV against 1.539 mV predicted
(1.121), sigma(signed asymmetry) 0.9609 % against 0.8481 % (1.133), both
within 15 % but with a standard error of about 5 % at 178 samples. ff_vmin
was not reached on that layout.

Two shorter runs on the extracted layout were made before, at commit
6311ad8. ``python3 -m pongm yield --samples 40 --corner ss_vmin --corner
ff_vmin --jobs 4`` (seeds 1 to 40, 20 minutes on 4 cores) passed 40 of 40
samples at each corner, with these sigmas:

========  ===========================  ===========================
corner    sigma(offset), meas./pred.   sigma(asymmetry), meas./pred.
========  ===========================  ===========================
ss_vmin   1.920 / 1.539 mV (1.248)     1.054 / 0.848 % (1.243)
ff_vmin   1.496 / 1.292 mV (1.158)     1.166 / 1.031 % (1.131)
========  ===========================  ===========================

Each seed draws the same numbers at every corner, so the two rows are one
draw of 40 samples seen at two corners, not two draws. To tell a high draw
from a real excess, a copy of the ``mc`` bench without the Ib sweep (the
asymmetry and the offset only, in a scratch worktree, not committed) ran
200 extracted samples at tt_vmin (``signoff sim ... --samples 200 -j 5``
at commit 654c73e, 19 minutes): sigma(offset) 1.558 mV (1.100 times the prediction) and
sigma(asymmetry) 1.004 % (1.105 times), within 15 %, while its first 40
samples alone gave 1.732 mV (1.22 times). Seeds 1 to 40 are a high draw,
and the extracted layout spreads about 10 % more than the sizer predicts
against about 5 % on the schematic. The extracted layout gives every
finger its own draw where the schematic gives each device one draw scaled
by its ``mult``, which is the same spread in theory: the kit's pfet_01v8 and
nfet_01v8 draw only a threshold shift, scaled by ``1/sqrt(l*w*mult)``. The
500 samples at tt_vmin (1.102 and 1.089 extracted, 1.056 and 1.049 on the
schematic, seeds 1 to 500 each, which draw differently on the two
netlists) leave an excess of about 4 % after extraction,
near the 3 % standard error of each sigma. The spread study later put
it down to the draw of seeds 1 to 500 on the extracted netlist (about
1.04 times its expected sigma), as above.

Checks of the bench
-------------------

``tests/test_mc_post.py`` holds the post script to each row just past its
limit on each side, two rows failing in both orders, missing, garbled and
empty logs, missing and garbled limits files and a missing prediction.
Its second simulation runs the ``mc`` deck and the separate ``op``,
``iout``, ``offset``, ``gm`` and ``ac`` decks with the same seed, for a
passing sample (tt_vmin seed 386), the sample closest to a limit (ff_vmin
seed 41) and a failing one. No seed among the 1,500 fails, so the failing
case is a copy of the schematic with MP3 at twice its width (asymmetry
6.03 %, ``pass_all = 0``). Over 40 samples at tt_vmin run with ``signoff
sim`` on each bench, the two routes agree within 8e-5 % in Iout, 2e-5 mV
in the offset, 2e-4 % in Gm, 0.001 dB in gain and 4e-6 % in the quiescent
current, and ``pass_all`` agrees in every sample.

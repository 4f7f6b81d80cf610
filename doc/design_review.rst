Design review findings
======================

The plan had one design review before any design work (R1 to R13), a
review of the rewritten sizer plan (R14 to R18) and a second reading later
(S1 onward). The landed tables, fit, mismatch records and asymmetry script
were then tried with bad inputs and against direct ngspice runs (T1 to
T9), the hand-sized OTA was measured for the sizer (H1 to H4), and the
prediction check and its benches were tried with planted faults (P1 to
P5), and so were the ``mc`` bench and the double-W fault (M1 to M4). Of the
third reading of the plan, R22 (the CI budget) was taken up first, and R19 to
R21 came with the SG13G2 OTA. The sizer was then tried as a new user would
(U1 to U4). Each finding is listed with the case that fails, its severity, the fix,
and what in the project covers it now. "Not covered yet" names the part
that will.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - An SG13G2 ``sg13_lv_nmos`` diode at 0.25 nA sits at Vgs of 4 to 21 mV,
       so a low-voltage cascode mirror copies several times its input.
     - severe
     - Series stacks of narrow devices or level-shifted gates; the sizer
       refuses a mirror device below Vds = 4Vt; tables reach negative Vgs.
     - Partly: the ``sg13_lv_nmos`` table starts at Vgs = -0.2 V
       (``pongm/lut.py``). The SG13G2 OTA and the sizer's 4Vt rule come
       later.
   * - R2
     - Default gmin (1 pS) and abstol (1 pA) swamp the output conductance and
       the asymmetry budget at nanoamps.
     - severe
     - ``gmin=1e-15 abstol=1e-15`` in every run and in signoff's
       ``[spice] options``; a test of gain against gmin.
     - ``signoff/ota_sky130.toml`` sets the options; ``tests/test_gmin.py``
       runs the ``ac`` bench at signoff's gmin and at a hundredth of it and
       requires the gain to move by less than 0.5 dB. The sized OTA's gain
       moved 0.66 dB between 1e-15 and 1e-17 (86.54 and 87.19 dB at 1 nA),
       so signoff now runs at gmin = 1e-16 (87.13 dB, 0.06 dB from 1e-18).
   * - R3
     - Offset sigma from 40 samples has an 11 % standard error and cannot be
       judged within 15 %.
     - serious
     - Deterministic sigma in CI from a stepped series gate source per
       device; 500 samples in ``make yield``.
     - Partly: ``pongm/stepped.py`` steps a 0 V series gate source on each
       of M1, M2, MP1 to MP4, MN4 and MN5 by its own sigma(VT) (the pair
       sigma of ``mismatch.device_sigma`` over sqrt(2)) in one ngspice run
       of about 5 s. At tt, 1.62 V and 1 nA it gives 1.487 mV and 0.948 %,
       1.050 and 1.043 times the sizer, and ``make check-prediction`` holds
       both within 15 % in CI. The ``offset`` bench's 40 samples gave
       1.402 mV against 1.416 mV predicted. The ``mc`` bench and ``make
       yield`` come later.
   * - R4
     - Mismatch at ss and ff at the minimum supply was not gated.
     - serious
     - ``make yield`` at tt, ss and ff with a verdict and exit code, and a
       pending row until it passes.
     - Not covered yet: ``make yield``. Listed in ``signoff/pending``.
   * - R5
     - At a true yield of 95 %, 38 of 40 samples pass only two times in
       three.
     - serious
     - The headline sizing targets 99 %.
     - ``pongm size`` sizes for 99 % at the worst of tt, ss and ff at
       1.62 V (``doc/sizer.rst``): predicted yield 0.9964 at ff. The ``mc``
       bench comes later.
   * - R6
     - The asymmetry budget left out B, which halves the offset term.
     - minor
     - Budget corrected to 0.9 % of Ib per mV at B = 0.5.
     - ``doc/hand_sizing.rst`` uses Gm/Ib = B/(2nVt).
   * - R7
     - A signed Gm error of -2 % failed a lone max; predictions keyed by
       corner only; "100p" was no float.
     - serious
     - Largest absolute error over Ib; predictions keyed by process,
       temperature, supply and Ib; SPICE suffixes parsed.
     - ``benches/gm.sch`` and ``pongm/measure/gm_error.py`` take the
       largest absolute error over Ib and read each prediction by process,
       temperature, supply and Ib through ``sizer.prediction_at``.
       ``tests/test_gm_error.py`` covers 19.99 % and 20.01 % above and
       below the prediction, the larger error first and last, a missing or
       unsolved prediction, a garbled or empty log and a signoff log;
       ``tests/test_spice_numbers.py`` covers suffix parsing.
   * - R8
     - One Early voltage per device misses gain by more than 15 % below
       Vds = 0.2 V.
     - serious
     - VA fitted against Vds; gain predicted from table gds at each
       device's own Vds.
     - Partly: ``pongm/fit.py`` tabulates VA against Vds (sky130 nfet at
       L = 8 um: 2.97 V at 0.125 V, 8.30 V at 0.4 V), and ``doc/fit.rst``
       gives the gds residuals. Gain predictions come with the sizer.
   * - R9
     - Crossings were missing, and predictions were keyed by corner name.
     - serious
     - ``make crossings``; tables cover the crossings' temperatures.
     - Partly: the tables carry the crossings (ss at -40 C, ff at 85 C),
       read from the limits files (``tests/test_lut.py``). Predictions and
       ``make crossings`` come later.
   * - R10
     - The start-up row passed a reference that never starts.
     - serious
     - The final value is the DC operating point at the highest code; a
       reference that stays off gives no value.
     - Not covered yet: the bias generator. See also S1.
   * - R11
     - CI ran past 60 minutes.
     - serious
     - Ib sweeps inside the ``gm`` and ``ac`` decks, ``alter`` in ``mc``,
       the slope-factor fault on Gm only.
     - The ``ac`` bench sweeps Ib inside one deck. ``doc/ci_budget.rst``
       gives the measured time.
   * - R12
     - The first issue overran a session.
     - serious
     - The first issue keeps ``op``, ``iout`` and ``ac``; the rest move to
       later issues.
     - Done: this issue built those three benches.
   * - R13
     - ``make yield`` on extracted netlists takes hours.
     - moderate
     - Iterate on the schematic, then one extracted 500-sample run.
     - Not covered yet: ``make yield``.

Review of the rewritten sizer plan
----------------------------------

The sizer plan was rewritten after the hand-sized OTA was measured, and
the rewrite was read again (R14 to R18).

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R14
     - A mirror's weight gm/id grows as 1/T, so a yield sized at 27 C is
       missed at ff and -40 C (sigma of the asymmetry about 1.47 % where
       1.16 % was sized).
     - serious
     - The sizer evaluates sigma at tt, ss and ff at the minimum supply
       and sizes the worst.
     - ``pongm size`` evaluates the weights gm/id of every mirror at its
       own current at tt, ss and ff at 1.62 V and sizes the worst (ff:
       sigma of the asymmetry 1.031 % against 0.909 % at tt).
   * - R15
     - The stepped offset-sigma check uses the sizer's own coefficients,
       so a wrong coefficient, geometry lookup or finger scaling passes.
     - serious
     - The stepped run checks the sensitivities, and the predicted sigma is
       also held against the kit's Monte Carlo (40 samples inside their
       chi-square band, 500 within 15 %).
     - ``make check-prediction`` holds the predicted sigmas against 40
       fixed-seed samples of the kit's Monte Carlo at tt and 1.62 V (0.990
       for the offset and 0.985 for the asymmetry, against the band of 0.78
       to 1.22), beside the stepped run, which checks only the
       sensitivities. ``make yield-schematic`` gave 500-sample sigmas of
       1.020 to 1.056 times the prediction at tt, ss and ff
       (``doc/yield.rst``); the same run on the extracted layout is not
       made (``runs:yield``).
   * - R16
     - The CI budget counted one run per ``mc`` sample on the hand-sized
       OTA; a sample is about four bench runs.
     - serious
     - The sizer prefers long fingers; one extracted ``mc`` sample is timed
       before a sized design is committed.
     - The sized OTA has 143 fingers (160 devices with dummies after
       extraction). One extracted ``mc`` sample takes 45 to 90 s on one
       core, since every operating point of the RC-extracted netlist needs
       gmin stepping, so the ``mc`` bench reads the asymmetry from three
       points a sweep direction and the offset from two chord steps, and the
       ``iout`` bench steps 25 mV (about 50 s a run, from 137 s). The CI
       time on 2 cores is in ``doc/ci_budget.rst``.
   * - R17
     - The sky130 mismatch factor follows the finger, not the device, so
       one A_VT is 16 % low for 1/4 um fingers.
     - moderate
     - sigma measured per geometry and looked up by W and L; fingers and
       segments scale it by 1/sqrt(f s).
     - ``mismatch.device_sigma`` and ``pair_sigma`` take the one-finger
       sigma of each table finger over sqrt(fingers x segments).
       ``tests/test_mismatch_fingers.py`` holds 8 fingers of 2/4 um within
       8 % of 2,000 Monte Carlo pairs (0.640 against 0.667 mV; one 8/8 um
       device read from the record, 0.593 mV, fails the same check).
   * - R18
     - The SG13G2 topology needs series stacks, which a sizer of parallel
       fingers cannot size.
     - moderate
     - The sizer takes series stacks from the start; the SG13G2 topology
       study comes first in its issue.
     - Partly: the sizer solves every stack segment by segment (the bias
       stacks of the sky130 OTA), and ``mismatch.device_sigma`` takes
       segments. The SG13G2 topology study comes with its issue.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - A self-biased reference with a dead start-up device can sit on its
       off solution in the ``start`` transient while ``codes`` finds the
       live one. Ib then stays at the off value, which is within 2 % of an
       operating point that is also off, and ``settle_ms`` reads about 0.
     - serious
     - The ``start`` bench gives no value unless the DC operating point's Ib
       at the highest code is at least 50 nA, the ``ib_high`` limit. The
       bench is tested with a reference that stays off.
     - Not covered yet: the bias generator. The rule stands in the pending
       row for its ``startup`` row.

Review of the landed parts
--------------------------

The tables, the fit, the mismatch records and the asymmetry script were
used as a new user would, fed bad inputs, and compared with direct ``.op``
runs written apart from the project, at commit 5698380. Grid nodes matched
ngspice exactly. The cases below did not hold, and each was repaired at its
cause with a test that fails before the repair.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - A ``run.log`` with all four ``iout_*`` at 0 and ``ib_used = 1e-09``
       gave ``asym_pct = 0`` and exit 0, so a dead output met the asymmetry
       row. A NaN figure went through, and ``max()`` dropped a NaN that came
       second.
     - serious
     - Each sweep must show Iout(+50 mV) above 0.05 Ib and Iout(-50 mV)
       below -0.05 Ib. A healthy OTA gives B Ib tanh(50 mV/2nVt), about
       0.3 Ib (0.305 Ib measured at 1 nA), so the bound is six times below
       it. Non-finite figures and repeated names with differing values are
       refused. Otherwise the script prints no ``asym_pct`` and exits 1.
     - ``tests/test_asymmetry.py``: a dead output, same-sign currents, each
       figure just inside and just past the bound, NaN, inf and -inf in
       each of the five positions, an empty log, a repeated name with
       differing and with equal values.
   * - T2
     - The lookup was linear in Vsb, while weak-inversion current is nearly
       exponential in it. A sky130 nfet 1/2 um at Vgs = 0.4637 V,
       Vds = 0.3 V, Vsb = 0.3 V (tt, 27 C) read id 18.8 % high, and gm,
       gds and gmb 17.7 to 20.5 % high. An ``sg13_lv_pmos`` 1/2 um at
       Vsg = 0.3037 V, Vsd = 0.1 V, Vbs = 0.6 V read 55 to 62 % high.
     - serious
     - id, gm, gds and gmb are interpolated in their logarithm along Vgs
       and Vsb, linear where a neighbour is not positive. Vds, the bulk
       current and the capacitances stay linear. The two points now read
       within 0.4 % and 3.0 %.
     - ``tests/test_lookup_vsb.py`` builds a small table over the Vsb axis
       at both points and holds id, gm, gds and gmb within 4 % of a direct
       ``.op``; the old rule, computed from the nodes, must miss.
       ``tests/test_lookup.py`` checks the rule on a synthetic table.
   * - T3
     - The fitted model scaled id by W/L from a 1 um fit, which neither kit
       follows. A 4 um ``sg13_lv_nmos`` finger carries 6.94 times a 1 um
       one (ss, 85 C, L = 2 um), so Vgs = 0.1437 V, Vds = 0.65 V,
       Vsb = 0.4 V came out 43 % low. ``predict()`` checked no bias, and a
       sky130 pfet 2/16 um at Vsg = 0.98 V gave 69 times the real current.
     - serious
     - The fit is made at every finger width of the tables (model format
       2). ``predict()`` scales only by a whole number of fingers and
       refuses an unfitted width, a Vgs outside the fitted region and a
       Vds outside the fitted range.
     - ``tests/test_fit_predict.py``: the 4 um point against a direct
       ``.op`` (43.83 nA simulated, 42.65 nA predicted, within the 25 % id
       bound), and each refusal just inside and just past its limit.
   * - T4
     - One sky130 nfet A_VT of 5.49 mV um was 13 % high at the OTA's
       4/8 um devices, and ``coefficients()`` returned 0 and ``True`` and
       loaded a NaN sigma.
     - serious
     - The record keeps sigma(dVT) and sigma(dbeta/beta) at every node of
       a W by L grid per kit (1,000 pairs each, format 2).
       ``mismatch.sigma(kit, device, W, L)`` interpolates sigma sqrt(WL) in
       log W and log L and refuses sizes off the grid. Every field is
       checked on load.
     - ``tests/test_mismatch.py``: the 4/8 um nfet gives 0.861 mV against
       0.865 mV from 1,000 diode pairs of other seeds (within 5 %), and a
       zero, boolean, NaN or text value in a sigma, a geometry row or a
       summary is refused, as are sizes just past the grid.
   * - T5
     - ``pongm thesis --kit sky130`` printed an SG13G2 model placed under
       the sky130 folder. ``"devices": null`` and ``"va_vds": 5`` ended in a
       bare TypeError, empty residuals died in ``check_residuals()``, and
       every ``temp_c`` at -300 gave Gm = -12.7 nA/V with exit 0.
     - moderate
     - ``load_model(path, kit)`` checks the kit against the one asked for,
       the type of every field, a temperature above absolute zero that
       matches the corner's name, residuals for every quantity and unique
       entries.
     - ``tests/test_fit_record.py``: the five cases through ``pongm thesis``
       (exit 1, one error line, no traceback) and 34 more garbled copies
       through ``load_model``.
   * - T6
     - With ngspice off PATH, ``pongm lut`` and ``pongm mismatch`` ended in
       a bare ``FileNotFoundError``.
     - moderate
     - ``spice.find_ngspice()`` looks ngspice up on the run's PATH first
       and raises an error that names it; both commands print one line
       and exit 1.
     - ``tests/test_missing_tools.py`` runs both commands with a PATH that
       holds only python3; ``tests/test_spice.py`` covers both runners.
   * - T7
     - Tests that could not fail: the fit's shape test compared a shape
       with the expression that builds it, and an asymmetry test repeated
       the one above it. The slice and second-simulation tolerances had no
       case past them, and the second simulations passed an ngspice error
       line with exit code 0. The hand check of the mismatch records was
       never shown failing, and ``thesis.input_length`` was tested in one
       order.
     - moderate
     - The shape test reads a known value back at its position; the
       repeated asymmetry test is gone. Each tolerance is named, and the
       comparisons are functions tried just inside and just past each.
       The second simulations run through ``spice.run_in_folder``. The
       mismatch hand check is a function on a record.
     - ``tests/test_fit.py``, ``tests/test_lut.py``,
       ``tests/test_lut_second_sim.py`` (an unknown model, an error line,
       a missing value), ``tests/test_mismatch_hand.py`` (copies scaled by
       sqrt(2) and 1/sqrt(2) fail at every node, 1.149 and 1.151 times the
       expected values pass and fail), ``tests/test_thesis.py`` (nearer
       length above, below and a tie).
   * - T8
     - The README did not say that ``make fit`` exits non-zero for SG13G2,
       nor which command rewrites which record. The Makefile's netlist,
       bench and layout rules left an old output in place when a rebuild
       failed. Two pending rows misquoted the slice or used another key
       form, and the hand-sizing note gave the bias branches as Ib/8.
     - minor
     - README table of the record commands; every rule removes its output
       first; pending rows as the slice gives them and one
       ``stretch:NAME:ROW`` form; the note gives the measured 0.085 Ib at
       tt and 10 nA, and 0.072 to 0.126 Ib over the corners.
     - Read in the files. The stale-output case was run once by hand: a
       failed Magic run left no GDS behind.
   * - T9
     - A draw of 60 mutants (seed 20261224, commit 5698380) over the
       project's own check code left 13 of 59 non-equivalent mutants alive:
       two in the asymmetry script's repeated-value check, six in
       ``fit.py`` (``region``'s positive-current test, an ``or`` of
       ``validate``, the bound and the list length of
       ``check_residuals``), one in the lookup's linear fallback and four
       in the mismatch record reader. A ``while`` loop in ``region`` hung
       under ``index += 0``.
     - moderate
     - A killing test for each, adapted to the code as T1 to T5 rewrote
       it, each run against its mutant in a copy of the tree and seen to
       fail. ``region`` loops with a bounded ``for``. The product code was
       otherwise right. Every ``and`` and ``or`` of the model reader (31)
       was swapped in the same way and is killed. Tests comparing small
       currents and conductances set ``abs=0``, since ``pytest.approx``
       otherwise accepts anything within 1e-12.
     - ``tests/test_asymmetry.py::test_repeated_name``,
       ``tests/test_fit_checks.py`` (``region`` and the residual list at
       20, 21 and 41 failures), ``tests/test_fit.py::
       test_a_residual_at_its_bound_passes``,
       ``tests/test_fit_record.py::test_a_garbled_model_is_refused_by_load_model``,
       ``tests/test_lookup.py::test_linear_where_one_neighbour_is_not_positive``,
       ``tests/test_mismatch.py`` (``test_record_of_another_format_fails``,
       ``test_record_without_the_other_device_fails``,
       ``test_geometry_count_off_the_grid_fails``,
       ``test_missing_sigma_fails``). One mutant stays alive and is
       equivalent: ``gm > 0`` made ``gm >= 0`` in ``region`` gives the
       same ratio.

Review of the hand-sized OTA for the sizer
------------------------------------------

The hand-sized OTA was run over mismatch and against the plan's formulas at
commit 5698380, before the sizer was built (H1 to H4).

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - H1
     - 90 of 200 mismatch samples (45 %) passed every row at tt and
       1.62 V: sigma of the asymmetry 4.73 % of Ib against the 1.16 % the
       yield row needs, mirror mismatch weighing more than the pair's.
     - serious
     - ``pongm size`` spreads fingers by yield per area over the pair and
       both mirrors at the worst corner.
     - The sized OTA: ``make yield-schematic`` passed 500 of 500 samples at
       each of tt, ss and ff at 1.62 V, with sigma of the asymmetry 0.954,
       0.875 and 1.029 % (``doc/yield.rst``); the ``yield`` row runs 40
       extracted samples at tt_vmin in ``signoff run``.
   * - H2
     - Gm/Ib fell 6.8 % below B/(2nVt) at 50 nA at tt and 11.5 % at ff and
       -40 C, as the pair left weak inversion.
     - serious
     - The sizer predicts Gm from the pair's own gm/id at its current.
     - The ``gm`` bench is within 3.56 % of the prediction at every corner
       after extraction, from 1 to 50 nA (``doc/sizer.rst``), and the
       prediction check holds Gm within 15 % at tt and 1.62 V in CI.
   * - H3
     - MT and MR sat at 3.2 to 3.5 Vt at tt and ss; at ss, 1.62 V and
       100 pA the NMOS cascode MN4C was in triode.
     - serious
     - The sizer refuses a mirror device below 4 Vt at every corner,
       crossing and bench current, and grows the cascodes until none is.
     - ``tests/test_sizer_hand.py::test_every_judged_condition_is_held``;
       the sized OTA's least is 4.31 Vt (MR at ss_vmin, 1 nA). At 100 pA
       the solve of MN4C has no root at ss and at ff, 85 C, and is recorded
       as unsolved (a stretch current).
   * - H4
     - At 100 pA and 85 C the drains on ``OUT`` at the symbol's default
       areas leaked enough for 5.0 % asymmetry on the schematic.
     - moderate
     - Drains on ``OUT`` drawn alike on both sides.
     - Partly: the sized layout gives 0.64 % at 100 pA and 85 C after
       extraction. The schematic still carries the symbol's default areas,
       and the sizer does not model junction leakage (the nominal
       asymmetry at 85 C and 1 nA is 0.20 % measured, 0.04 % predicted).

Review of the prediction check and its benches
----------------------------------------------

The ``gm`` and ``offset`` benches, the stepped series-gate method and the
prediction check were tried with planted faults and against second
simulations when they were built (P1 to P5).

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - A prediction check that reads ``prediction.json`` compares ngspice
       with figures written once, so a fault in the sizer's model (its
       slope factor replaced by 1) would pass it.
     - serious
     - The check works the predictions out again from the committed design
       with the code as it stands, and a planted fault guards it.
     - The ``slope_factor_one`` fault of ``signoff/ota_sky130.toml``
       (``tests/faults/slope_factor_one.patch``, gm/id = 1/Vt in
       ``pongm/model.py``) makes the predicted Gm 1.41 to 1.52 times too
       high, and ``make check-prediction-gm`` fails in the patched copy
       (``signoff run --only faults``: pass).
       ``tests/test_prediction_check.py::test_the_check_works_out_the_committed_predictions_again``
       holds the recomputed figures to the record within 1e-6.
   * - P2
     - An offset bench can print a number when Iout never crosses zero in
       its sweep, or have its sign or scale wrong.
     - moderate
     - ``meas ... when i(vout)=0`` over +-50 mV with nothing derived when it
       fails.
     - ``tests/test_offset_bench.py``: +2 mV in series with the gate of M1
       moves the offset by -2.0000 mV and on M2 by +2.0000 mV; 49 mV is
       found at both ends, 51 and 100 mV give no value; a missing or
       garbled netlist fails.
   * - P3
     - With ``ib_min = 100p`` the ``ac`` bench ran 100 pA, 2, 5, 10, 20 and
       50 nA, so ``dc_gain_100p`` never judged 1 nA.
     - minor
     - The ``ac`` bench builds its Ib list as the ``gm`` bench does and
       prints each gain with its Ib (``ib_K``, ``gain_db_K``).
     - ``signoff sim signoff/ota_sky130.toml ac --corner tt_vmin
       --schematic`` prints seven gains at ``ib_min=100p``, 1 nA among them.
   * - P4
     - ``mismatch.device_sigma`` gives the spread of the difference of two
       equal devices; stepping each device by it makes both stepped sigmas
       sqrt(2) too high.
     - serious
     - Each device is stepped by the pair sigma over sqrt(2), so the two
       devices of a pair add back to the pair sigma the sizer uses.
     - ``tests/test_stepped.py``: M1 stepped by 2 mV moves the offset by
       -2.000 mV, MP3 stepped by 2 mV moves the asymmetry by -0.987 %
       against B gm/id dVT = -1.028 % from an op point; the stepped sigmas
       are 1.050 and 1.043 times the sizer's at tt and 1.62 V.
   * - P5
     - The ``gm`` post script's test logs were named ``.log``, which the
       repository ignores, so its tests failed on a clean clone.
     - moderate
     - The cases are ``.txt`` files copied in as ``run.log``.
     - ``tests/test_gm_error.py`` on a clean clone in ``.ci/run``.

Review of the mc bench
----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - A sample whose measure fails (no offset, a garbled figure, a missing
       prediction or limit) could be given a ``pass_all`` of 0 or 1 made up.
     - serious
     - ``pongm/measure/mc.py`` prints no ``pass_all`` then and exits 1;
       ``make yield`` counts such a sample as a failed one.
     - ``tests/test_mc_post.py`` (11 bad logs, missing log, 4 bad limits
       files, missing prediction), ``tests/test_yields.py``
       (``test_only_a_clean_pass_all_of_1_passes``).
   * - M2
     - The ``offset`` bench's 2,001-point sweep costs too much on the
       extracted netlist, where every point needs gmin stepping.
     - moderate
     - Two chord steps on Vd from the Gm at Vd = 0, with the Iout left
       after them held below 1 uV worth of Vd.
     - ``tests/test_mc_post.py::test_second_simulation``: the chord offset
       equals the ``offset`` bench's sweep within 0.44 uV on the faulted
       copy and 2e-5 mV over 40 samples.
   * - M3
     - A pass_all that reads each limit from a number in the code would
       not follow the locked limits file.
     - moderate
     - The post script reads every limit by row name from
       ``signoff/ota_sky130.limits.toml``.
     - ``tests/test_mc_post.py``: a limits file without a row, with a
       garbled bound, or missing, gives no ``pass_all``.
   * - M4
     - The double-W fault on MP3 (a 4 um finger in place of 2 um) is not
       caught by ``gm_over_ib_error``: the kit's 4/16 um pfet finger has a
       \|VT\| 25 mV higher than the 2/16 um one, so MP3 carries only about
       1.16 times its current and Gm rises 15 to 18 %, under the 20 %
       limit (``signoff run`` in the CI run of bb28fd2).
     - minor
     - None in the design. The same fault is caught by ``asymmetry``
       (6.49 % at ff_vmin, 4 of 6 corners past 3 %). Drawn as a second
       2/16 um finger (``mult=2``), the doubling gives a Gm error of
       50.6 % and 24.8 % asymmetry on the schematic at tt_vmin (``signoff
       sim`` on a patched copy of bb28fd2), and 50.6 % after extraction
       (``signoff sim`` of the gm bench on a patched copy of 8916dd6).
     - The ``double_w_output_mirror_asymmetry`` fault of
       ``signoff/ota_sky130.toml``; the second-finger form is a fourth
       entry, ``double_w_output_mirror_gm_finger``, beside the 4 um one
       and not in its place; the 4 um Gm entry stands in
       ``signoff/pending`` as not caught.

Third reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R19
     - The start-up proof cannot fail: an SG13G2 self-biased loop without a
       start-up path lands in its working state in an operating point at
       every corner, and leakage starts it in a 1 ms ramp at every locked
       corner; only ss at -40 C stays off.
     - serious
     - The proof is a transient from a 1 ms ramp of the supply and the bias
       current, 20 ms long, against the operating point, at the six locked
       corners and both crossings (``pongm/startup.py``). The hand-sized
       OTA has no zero-current state (its cascode biases are fed from
       ``IBIAS`` through MB1 and MBQ) and so no start-up device.
     - ``tests/test_startup.py``: every corner starts on the OTA, and the
       review's loop (``tests/cases/startup/loop_without_startup.spice``)
       is caught at ss and -40 C alone. No start-up device means no fault
       that removes one (``faults:ota_sg13g2:startup`` in
       ``signoff/pending``).
   * - R20
     - A start-up device still draws current once the loop runs: a
       thin-oxide NMOS at Vgs = 0 leaks 0.3 to 2 nA at 85 C, several times
       a 125 pA bias branch.
     - serious
     - Start-up devices in thick oxide, or thin-oxide PMOS with a stated
       bound, each below 1 % of the branch it feeds at the lowest Ib.
     - Nothing to hold in the hand-sized OTA, which has no start-up
       device (``doc/sg13g2_topology.rst``). A topology that adds one must
       add the check.
   * - R21
     - The 99 % yield target was stated for a zero nominal asymmetry; the
       first SG13G2 study's 1.6 % at 1 nA would give 88.6 %.
     - serious
     - The yield is integrated for \|mu + X\| with mu the nominal
       asymmetry in the worse sweep direction at each yield corner, and the
       topology keeps mu small.
     - The SG13G2 topology study (``doc/sg13g2_study/``) and the
       schematic-level ``signoff run`` at 51df19b: the nominal asymmetry
       at 1 nA is at most 0.087 % at the locked corners and 0.119 % at
       ff and 85 C.
       The sizer's integral takes the means (``pongm/joint_yield.py``);
       its test with a nonzero mean in the worse direction comes with
       the SG13G2 sizing.
   * - R22
     - The two-kit CI budget rests on a speed-up that nothing requires: the
       sky130 ``signoff run`` took 1,912 s on 2 cores (clean clone of
       aae1c78, ``taskset -c 0,1``) against a 10-minute line, and an
       extracted SG13G2 run at the same rate would not fit.
     - moderate
     - Magic listed every other finger of a shared diffusion with drain and
       source exchanged, and every operating point of the RC netlist fell
       back to gmin stepping. The layout draws every finger in the
       schematic's orientation; the benches run fewer analyses (``iout``
       from +-50 mV, one AC analysis for Gm and gain).
     - The CI run of a clean clone of d695f87 on 2 cores (``taskset -c
       3,4``): ``signoff run`` 466 s (spec 375 s, faults 90 s), ``.ci/run``
       789 s. ``tests/test_orientation.py`` holds the
       orientation (143 forward, none reversed); ``doc/ci_budget.rst``
       records the runs before and after.

Tried as a new user
-------------------

The sizer was tried at main aae1c78 with targets and supplies other than
the headline's (U1 to U4).

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - U1
     - ``pongm size --vdd 1.5`` is refused, since only the lock's supplies
       had corners.
     - serious
     - tt, ss and ff at the given supply at the lock's temperatures, with
       the crossings, solved and checked for 4 Vt beside the lock's
       corners; the output and ``prediction.json`` name the corners the
       lock signs off. A supply where a device keeps under 4 Vt is refused
       with the device, the corner and its Vds over Vt (the pair M1 at
       1.25 V).
     - ``tests/test_sizer_supply.py`` (1.7 V sized, 1.25 V refused naming
       M1 at ``ff_1v25``, 1.62 V giving the committed design).
   * - U2
     - A Gm target whose Ib is below 1 nA (the delta band's 1.1 nA/V) is
       refused at every B in three copies of one sentence, and MN4C has no
       solution at 100 pA at ss and at ff, 85 C.
     - moderate
     - Ib from 100 pA to 50 nA, a line saying where the binding and the
       stretch rows hold, one refusal sentence with each B's Gm range, and
       a cascode let into the triode region below the model's 10 mV floor
       by the weak-inversion drain factor.
     - ``tests/test_sizer_supply.py`` and ``tests/test_sizer_inputs.py``;
       the 100 pA Gm figure at ss now exists and misses the stretch row
       (``signoff/pending``).
   * - U3
     - Monte Carlo spreads 2 to 14 % more than predicted on the schematic
       and 10 to 21 % more after extraction.
     - moderate
     - The model's pfet gm/id near 125 pA per finger was 9 to 11 % low;
       the weights now come from ``designs/sky130/weights.json``, measured
       with ngspice. The extracted excess is the draw of seeds 1 to 500,
       not the layout or its dummies.
     - ``tests/test_sizer_spread.py`` and ``tests/test_weights.py``; the
       asymmetry at ss stays 5.0 % high (``pongm:sizer:spread``).
   * - U4
     - The sizer's yield leaves out the Gm/Ib row, whose sigma is 3 to 5 %
       at 1 nA, and the printed result lacks ``vcn``, ``vcp``, the Gm at
       the chosen Ib and the sigmas.
     - moderate
     - The Gm error from the tail and output mirrors, the yield integrated
       over the offset, asymmetry and Gm rows together
       (``pongm/joint_yield.py``), and the bias, Gm and sigmas printed at
       each yield corner.
     - ``tests/test_joint_yield.py``, ``tests/test_sizer_spread.py``
       (within 3.5 % of the 500-sample run at every current) and
       ``tests/test_sizer_supply.py`` (read from the printed output).

Design review findings
======================

The plan had one design review before any design work (R1 to R13) and a
second reading later (S1 onward). Each finding is listed with the case that
fails, its severity, the fix in the plan, and what in the project covers it
now. "Not covered yet" names the part that will.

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
       runs the ``ac`` bench at gmin of 1e-15 and 1e-17 and requires the
       gain to move by less than 0.5 dB.
   * - R3
     - Offset sigma from 40 samples has an 11 % standard error and cannot be
       judged within 15 %.
     - serious
     - Deterministic sigma in CI from a stepped series gate source per
       device; 500 samples in ``make yield``.
     - Partly: ``designs/<kit>/mismatch.json`` gives each device's sigma(VT)
       coefficient for the stepped gate sources (``doc/mismatch.rst``). The
       prediction check and the ``mc`` bench come later.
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
     - Not covered yet: the sizer. The hand-sized OTA is not sized for
       mismatch.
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
     - Partly: ``tests/test_spice_numbers.py`` covers suffix parsing. The
       ``gm`` bench and predictions come with the sizer.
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

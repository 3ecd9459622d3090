Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it and were given only the requirements and the plan. Each case below was
worked by hand against the plan, and the plan was changed before sizing. A
second review of the plan added cases S1 and S2. The test or run named in the
last column is the one that now covers the case.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - THD budgeted with loop gain at 100 kHz, while HD3 lies at 300 kHz. With
       A0 of 55 dB and a 40 MHz GBW at ss_hot the closed-loop HD3 reaches
       -60 dBc.
     - serious
     - Loop gain at 300 kHz is printed and budgeted. Open-loop HD3 of the
       second stage is measured on its own bench.
     - ``loop`` bench (``t300k_db``) and ``thd`` row at every corner;
       ``make stage2-hd3``
   * - R2
     - Error-amplifier PMOS pair in triode at ss_cold, with its loads at low
       gm/ID.
     - serious
     - Sensing at 0.7 of the output CM, vref at 0.35 VDD. Error-amplifier
       diodes, stage-1 loads and stage-2 NMOS share one L and density.
     - ``make headroom`` at tt, ss_cold and ff_hot; ``pm_cm`` and
       ``output_cm`` rows at every corner
   * - R3
     - Stage-1 NMOS loads in triode at ff_hot, where o1 falls to about 0.3 V.
     - serious
     - Loads at the shared density (gm/ID about 12), so they keep Vds equal
       to their own Vgs.
     - ``make headroom``; ``dc_gain`` and ``lut_gain`` stretch rows
   * - R4
     - Output CM error of 12 to 30 mV with a fixed stage-1 load, so start-up
       could never settle within 10 mV of VDD/2.
     - serious
     - The whole stage-1 load is under CM control and the error-amplifier
       tail is a replica of the stage-1 tail. Start-up settles to its own rest
       value, which must lie within 25 mV of VDD/2.
     - ``output_cm`` and ``startup`` rows at every corner; fault F1 (not
       built yet)
   * - R5
     - Noise at ss_hot of 261 uVrms with a 14 nV/rtHz amplifier.
     - serious
     - gm1 of 1 mS or more at ss_hot, pair area 20 um2 or more, loads 30 um2
       or more.
     - ``noise`` row at every corner
   * - R6
     - Bandwidth at ss_hot near the 8 MHz limit with a 40 MHz GBW.
     - serious
     - GBW of 100 MHz or more at ss_hot.
     - ``bandwidth`` row at every corner
   * - R7
     - Offset sigma near 3 mV at L = 0.13 um, under-predicted by pure area
       scaling.
     - moderate
     - Pair and loads at L of 0.5 um or more, four pair instances a side. The
       tables fit the spread as an area term plus fixed per-instance terms.
     - ``offset`` row (30 samples at every corner); ``make lut-spread-check``
   * - R8
     - Table Vds grid missing the pair's point, so gds read 1.5 to 2 times
       high and the predicted gain 2 to 3 dB low.
     - moderate
     - Vds points at the design's own levels, gds/ID interpolated in log.
     - ``lut_gain`` stretch row; interpolation test in ``tests/``
   * - S1
     - The model's cubic term sits after the dominant pole, so loop gain at
       300 kHz divides its HD3, while in the transistors Cc encloses the
       second stage. The model then reads about 8 dB better at 100 kHz than
       the transistors, past the 3 dB agreement row.
     - serious
     - The model must place its static cubic stage inside a Miller loop (Cc
       from its output to its input, driven by gm1 and the first stage's
       output conductance). The fit from the slow DC sweep stays.
     - ``model_hd3`` row (model not built yet, listed as pending)
   * - S2
     - The plan relies on the kit's DRC deck alone for LU.b and the
       wide-metal spacing rules, where the specification asks for a second
       measurement of both in a script of our own.
     - moderate
     - To be settled with the layout. A short KLayout script must measure
       both rules on the drawn core, with one passing and one failing shape
       per rule.
     - listed as pending until the core is drawn

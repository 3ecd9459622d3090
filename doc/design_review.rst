Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it and were given only the requirements and the plan. Each case below was
worked by hand against the plan, and the plan was changed before sizing. A
second review of the plan added cases S1 and S2, and a review of the first
circuit, read as netlists and run at all five corners, added R9 to R16. The
test or run named in the last column is the one that now covers the case.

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
     - ``output_cm`` and ``startup`` rows at every corner; fault F1 in
       ``signoff/adc_driver.toml`` (must fail ``output_cm``)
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
     - The model places its static stage (soft limit, then a cubic) inside a
       Miller loop: Cc and Rz from its output back to its input, driven by
       gm1 and the first stage's output conductance. gm1, g1 and c1 are
       fitted to the loaded core's open loop, and the cubic and limit to the
       closed loop's slow DC sweep.
     - ``model_hd3`` row at tt on the extracted core; the model bench prints
       each fitted figure beside the transistors'; fault F2
   * - S2
     - The plan relies on the kit's DRC deck alone for LU.b and the
       wide-metal spacing rules, where the specification asks for a second
       measurement of both in a script of our own.
     - moderate
     - ``layout/kit_rules.py`` measures LU.b by distance and the wide-metal
       spacing rules on the drawn core, with one passing and one failing
       shape per rule in ``tests/cases/``.
     - ``kit_rules.py`` on the core in CI; ``tests/test_layout_kit_rules.py``
   * - R9
     - The loop bench rebuilt the core from its blocks and broke the CM loop
       between stage 2 and its loads, inside the core, so once the core is
       one extracted netlist the loop rows would still be judged on the
       schematic.
     - serious
     - The CMFB sense resistors and bypass capacitors end on the core's own
       ports ``sensep`` and ``sensen``, joined to the outputs in
       ``adc_driver``. The bench instantiates ``ota_core`` and breaks the DM
       loop at gp and gn and the CM loop at the core's edge, with no private
       wire loads.
     - ``pm_dm`` and ``pm_cm`` rows on the extracted core at every corner
       (CI); ``make crossings`` on the schematic
   * - R10
     - A0 is 48 to 52 dB, not the budgeted 60 dB, and the typical gain row
       reads 3.932 against 3.9, a margin that extraction could take away.
     - serious
     - Budget rewritten as 48 dB at every corner and 30 dB of loop gain at
       300 kHz at ss_hot. Three attempts at A0 are recorded; the typical
       gain is watched on the extracted core, never mended by trimming Rf.
     - ``function_tt`` row on the extracted core; ``a0_db`` and ``t300k_db``
       printed by the loop bench at every corner; the gds/ID analysis in the
       design notes
   * - R11
     - The error amplifier's tail had 50 mV above Vdsat at ss_cold, and
       nothing checked the crossings.
     - moderate
     - Sense at half the output CM, vref at 0.25 VDD; the bias cascode and
       resistor resized so that every device keeps 100 mV at the five
       corners and the four crossings.
     - ``make headroom`` (nine runs); ``pm_cm`` and ``output_cm`` at the
       crossings in ``make crossings``
   * - R12
     - The table prediction holds each device's current fixed, so its gain
       sigma reads well under a mismatch run's where a mirror sets the
       current.
     - moderate
     - The table tool draws the stage current once from its mirror chain
       (iref, mb0, mb1, the vbp diode and the tail) and moves every device's
       gm/ID, gds/ID and |Vds| with it.
     - lutgain bench at every corner, with the stretch rows
       ``lut_gain_corners`` (mean) and ``lut_gain_sigma_ratio`` (sigma),
       which misses at tt, ss_hot and ff_hot and is listed as pending
   * - R13
     - signoff replaces only a listed cell that has a layout with its
       extraction; with the leaves listed and the core included by the decks,
       every row would go on simulating the schematic core.
     - serious
     - ``ota_core`` is the listed cell with its layout and
       ``parasitics = "c"``; stage1, stage2 and cmfb are included by its
       schematic; every row bench names ``cell = ["ota_core"]``.
     - each bench's netlist in the run says the core was extracted by Magic
       (README); the rows at every corner in CI
   * - R14
     - A fault's copy keeps the GDS already built, so F1 and F3 would
       simulate or compare the correct layout and escape.
     - serious
     - F1 and F3 rebuild with ``build = "make layout"``; F3 sits in
       ``signoff/ota_core.toml`` with ``fails = "lvs"``. F1 was run once by
       hand: the output CM went to 1.178 V of 1.2 V at tt.
     - faults check of both configurations in CI
   * - R15
     - CI ran only the driver's configuration, while DRC, LVS, the area and
       the core's row live in the core's.
     - serious
     - ``.ci/run`` runs every configuration in ``signoff/``.
     - CI
   * - R16
     - The kit deck tests LU.b by interaction, which passes a whole N+ shape
       if any part of it is near a tie.
     - moderate
     - ``layout/kit_rules.py`` tests by distance (N+ Activ less the ties
       grown by 20 um must be empty), with N+ Activ as the deck defines it.
     - ``kit_rules.py`` on the core in CI; the failing case of a long N+ row
       tied at one end in ``tests/cases/``

Review of the plan beyond the specification
-------------------------------------------

A review of the plan for the drawn driver and its modes found five cases, N1
to N5. N2 and N3 belong to the drawn driver, N1, N4 and N5 to the modes (the
vocm and power-down pins, wake and settle).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - N1
     - A vocm range down to 0.45 V puts each output's negative peak at the
       stage-2 drivers' knee.
     - serious
     - The range is 0.54 V to VDD - 0.54 V, so both swing ends stay where
       the drivers were sized.
     - ``vocm_track`` and ``vocm_thd`` at both ends at every corner, on the
       three extractions, in CI; ``make headroom`` with vocm open and at both
       ends (outside CI)
   * - N2
     - psrr at 50 dB output-referred on every one of 30 samples passes or
       fails by the seed, since the feedback-factor mismatch turns part of the
       output CM ripple differential.
     - serious
     - psrr is referred to the gain of 4, as cmrr is: the ``psrr`` bench
       reads 4 over the gain from the supply to the differential output.
     - ``psrr`` row of ``signoff/adc_driver.toml``, 30 fixed-seed samples at
       tt on the three extractions, in CI (figures in the README)
   * - N3
     - Every rppd unit carries two contact heads of about 17.5 ohm. A
       half-unit Rin beside a 1 kohm Rf unit takes the typical gain to about
       3.87, under the locked 3.9; rcas cut into straight units gains 35 ohm
       a joint and takes headroom from mb1c.
     - serious
     - Rin and Rf are made of one half unit (l 3.6 um): Rin two, Rf sixteen,
       in ``cells/gain_network.spice`` and ``layout/gain_network.py`` alike.
       rcas is eight straight units of 20.14 um in the schematic and the
       layout. Its total is 21.1 kohm, not the plan's 21.6 kohm: the narrower
       PMOS diode that centres bias_tail_current took 4 mV from mb1c, and the
       resistor was shortened by 1.8 % to give it back (design failures,
       "Stage-1 tail 11 % short at ss_cold").
     - ``function_tt`` on the three extractions and ``network_ratio_mismatch``
       in CI; ``make headroom`` (27 runs, schematic, outside CI): worst
       device the reference diode mb0 at 102.1 mV above Vdsat at ff_hot,
       mb1c 102.9 mV at ss_hot, with the power-down switches in place and
       vocm open and at both ends
   * - N4
     - In power-down a reference that keeps flowing through rcas draws
       10 uA from the supply.
     - moderate
     - A transmission gate between the iref pin and the node of rcas and
       mb1c's gate opens in power-down. The power-down benches feed iref from
       a PMOS mirror on vdd and count its output current.
     - ``pd_current_tt`` and ``pd_current`` on the three extractions, in CI
   * - N5
     - A 200 ns settle limit passes a 7 MHz loop, and a 0.8 V final value lay
       outside the 1 Vppd range.
     - moderate
     - The output steps from -0.4 V to +0.4 V and must settle within 122 uV
       in 100 ns.
     - ``settle`` at every corner on the three extractions, in CI

The plan's section on the 3.3 V variant was reviewed the same way, against the
built 1.2 V driver, and added H1 to H5. The hv figures named below come from
the schematic, where they were first met; the hv rows now run on the drawn
bias, core and network.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - H1
     - The 4 Vppd THD budget had no margin, and at 0.4 mA a side the
       stage-2 driver swings 5.7:1 at ff_hot, resting at 124 uA with vocm at
       VDD - 1.0 V.
     - serious
     - Stage 2 carries 560 uA a side (550 uA at tt). Cc of 1.3 pF and Rz of
       2.4 kohm give 36 dB or more of loop gain at 300 kHz at every corner.
     - ``thd_4vppd`` at every corner in CI; ``make stage2-hd3
       CONFIG=signoff/adc_driver_hv.toml`` at +-1 V a side; the loop bench
       with vocm driven at VDD - 1.0 V at the five corners (design notes,
       "The 3.3 V variant"); F6, the stage-2 loads at the lv count, fails
       ``thd_4vppd``
   * - H2
     - CI could not hold 30 minutes with both variants: hv tables over the
       whole Vgs range and the long benches.
     - serious
     - The hv tables sweep Vgs from 0 to 2.0 V. The rest, THD, cmrr, psrr
       and start-up benches were shortened with their figures checked at
       every corner, and CI prints its CPU time.
     - CI time on a clean clone; the per-stage budget and the benches'
       figures before and after in the design notes ("Bench run lengths",
       "CI budget")
   * - H3
     - F7 could not be caught if ThickGateOx were merged by a box over a
       row.
     - serious
     - The hv core and bias scripts draw no ThickGateOx of their own. The
       layout primitives merge the PCells' own shapes by closing (grown and
       shrunk by 0.43 um) before the GDS is written, so a gap between two
       PCells' oxide wider than 0.86 um, and a device placed from an lv
       PCell, stays thin oxide.
     - F7 in ``signoff/ota_core_hv.toml``: one error-amplifier diode unit
       placed from the lv PCell keeps 0 of its 8 um2 of gate under
       ThickGateOx in the GDS (a hand run on a patched copy), DRC stays
       clean, and LVS fails on an sg13_lv_nmos that the schematic lacks
   * - H4
     - The hv corners would close without crossings, and the corner reader
       took only the lv limits and lv supplies.
     - moderate
     - The corner reader and runner take the configuration, and the
       crossings follow its supply range (ff_hot at 2.97 V, ss_cold at
       3.63 V, ss with bcs and ff with wcs passives). The first hv headroom
       run found the input pair and mb1 under 100 mV, and both were mended.
     - ``make headroom``, ``make crossings`` and ``make stage2-hd3`` with
       ``CONFIG=signoff/adc_driver_hv.toml`` (design notes); the corner
       reader's tests
   * - H5
     - lv devices and levels stayed in shared decks, which signoff does not
       check.
     - moderate
     - Levels are parameters or fixture values of the variant, and the
       devices that benches build around the driver sit in each variant's
       fixture. The model's stage-2 values and HD3 fit point are fixture
       values too.
     - ``simulate/device_check.py`` on every hv run in CI and its tests;
       ``model_hd3`` and the mode rows on hv

.. ----------------------------------------------------------------------------
.. design_review.rst   Findings of the plan reviews and their cover
.. ----------------------------------------------------------------------------

Design Review
=============

1. Plan Review
--------------

The plan was reviewed before design work began. Each finding is kept below
with its failing case, its severity, the fix taken and the test or run that
covers it. A bench that belongs to a block not yet built is named as that
block's, and its row stands in ``signoff/pending`` until it runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - DR1
     - A residue of +3.5 LSB with a negative SIGN reads crossed before START, so
       a slow comparator never gives an edge and the full code comes out.
     - serious
     - SHIFT is its own input, START follows it by the overload recovery time,
       and the capture is armed at START on the level of the comparator XOR SIGN.
     - ramp bench wrong-side residues, both signs (code capture step)
   * - DR2
     - After the sixteenth step the overdrive is static, so a residue in the
       last bin decides late or never.
     - serious
     - A last tap L raises DONE and late counts clip to the top code. L comes
       from the largest same-corner ratio of comparator delay to unit delay.
     - convert bench in the top 1/32 LSB and beyond the range (delay line step)
   * - DR3
     - Delay calibration at zero residue lands on a code edge.
     - serious
     - The model takes the comparator delay as a real number of taps for each
       sign, and the code map uses conversions at +0.5 and -0.5 LSB.
     - model unit test with a 0.6 tap shift, ramp bench zero residue with
       10 uV of each polarity (model step)
   * - DR4
     - The ring cannot reach 400 MHz at ss_cold, nor clock the divider at ff_hot.
     - serious, stretch
     - Pass regulator or native follower, level shifter, tuning range proved in
       sizing.
     - PLL sizing test and locks row (PLL step)
   * - DR5
     - Lock from a discharged filter takes longer than the bench.
     - serious, stretch
     - Start-up path, printed slew bound, bench length from both bounds.
     - locks row (PLL step)
   * - DR6
     - A dense ramp cannot finish in CI.
     - serious
     - Code edges bracketed around the model's prediction, transients end at
       DONE, a CPU budget per bench.
     - CI wall time recorded at each landing
   * - DR7
     - A committed datasheet cannot be rebuilt by the run that it reports.
     - serious
     - The datasheet is printed again by CI from its own run and compared.
     - datasheet tests with missing, partial and garbled values (views step)
   * - DR8
     - At ss_cold the top plates sit at 0.80 V, which leaves an ordinary input
       pair no headroom.
     - moderate
     - Wide nfet_01v8_lvt pair in weak inversion, tail margin checked in sizing.
     - ``daeslope size`` tail margin at ss_cold (0.17 V), noise and offset rows
       at ss_cold
   * - DR9
     - The phase detector's sampling delay is left out of the phase margin.
     - moderate, stretch
     - Half a reference period of delay in the linear model.
     - loop-gain rows (PLL step)
   * - DR10
     - The kT/C capacitor and the first-stage bits did not follow from the
       plan's own numbers.
     - moderate
     - Both capacitor values printed, first stage of 7 bits plus the sign.
     - budget tests (sizing step) and the specification reader's stage-bit rule

2. Second Review Cases
----------------------

A second reading of the plan gave five cases. They concern blocks that are not
built yet, so no simulation could show them. Each rule taken is written in
``doc/plan_changes.rst`` and each case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 22 22

   * - Case
     - Failing case
     - Severity
     - Rule taken
     - State
   * - 1
     - RST does not clear a buffer-chain delay line, so the second conversion
       starts with units in their end positions.
     - serious
     - R1: RST clears taps, capture and DONE, with stated widths; two
       conversions 50 ns apart in the convert bench.
     - not built yet
   * - 2
     - DNL depends on where the comparator delay falls within a tap.
     - serious
     - R2: selectable half-tap capture delay, DNL swept over one tap of delay.
     - not built yet
   * - 3
     - A fixed whole-tap correction in the code map loses codes at the sign
       boundary once the delay drifts.
     - serious
     - R3: per-sign correction measured on chip.
     - not built yet
   * - 4
     - EN lead time is undefined, so energy and accuracy pass with different
       timings.
     - serious
     - R4: one timing for every bench, energy counted from EN.
     - still open: comparator wake-up measured (7.1 ns at ss_cold), convert bench not built
   * - 5
     - Crossed corners run only the noise bench, which cannot see a conversion.
     - moderate
     - R5: convert bench and short ramp at every crossing, L from the crossings.
     - not built yet

3. Review of the Plan Changes
-----------------------------

The rules R1 to R5 were read once more against the specification and the plan
before design work on the blocks they govern. The cases found are listed below.
None has been simulated, because none of those blocks exists yet. Each fix was
taken into the rules of ``doc/plan_changes.rst``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 10 36

   * - ID
     - Rule
     - Failing case
     - Severity
     - Fix and cover
   * - PR1
     - R4
     - With a 250 uA comparator, 1.5 pJ for the array and logic and 10 ns of
       wake-up and recovery taken at ss_cold, a 9 ns conversion at 1.8 V draws
       10.05 pJ against the 10 pJ row. Wake-up has no settling criterion.
     - serious
     - Budget the energy with the slowest-corner leads in the sizing step, and
       define wake-up as delay within 0.1 tap and offset within 0.1 LSB of
       settled. Convert bench energy with the R4 timing, wake-up bench at five
       corners.
   * - PR2
     - R2
     - With 2.20 and 2.45 taps of delay for the two signs, one shared half-tap
       choice leaves one sign outside 0.25 to 0.75 of a tap.
     - moderate
     - Select the half tap per sign, measured at 0.5 LSB overdrive. The convert
       bench reports the fraction and its margin for each sign.
   * - PR3
     - R3
     - The 0.5 LSB test points sit 1.7 sigma from a code edge at the 440 uV
       noise limit, so one conversion lands in the next code 8.5 % of the time.
     - moderate
     - Take the majority of 15 conversions and hold the offset residue at
       0.2 LSB or less. Behavioural run of the correction with noise.
   * - PR4
     - R1
     - Two conversions in every ramp transient roughly double the ramp and
       convert CPU time, about 54 minutes on two cores.
     - serious
     - Run the pair in the convert bench only, top code followed by an
       opposite-sign first code. CI time per bench against the budget.
   * - PR5
     - R5
     - A crossing that raises the delay to 4.1 taps makes L = 22, and 23 taps of
       0.667 ns give 15.3 ns at ss_cold.
     - moderate
     - Shorten the unit delay whenever L grows and rerun the five-corner convert
       bench. ss_cold convert bench in CI with the L from the crossings.

4. Decision-Time Findings and the Runs that Cover Them
------------------------------------------------------

The plan's review of the decision-time change found DT1 to DT5 (the plan's
design review, section 4). The table below names the project's runs that now
cover each finding, and what is still open.

.. list-table::
   :header-rows: 1

   * - ID
     - Covered by
     - Open
   * - DT1
     - The staircase bench gives D at every corner in both directions, and L
       comes from it (``daeslope/fine/staircase.py``). Runs of 2026-12-20: short
       form in the sign-off and dense form by ``make characterise``, sources of
       commit 404823a (``doc/ct_comparator.rst``, section 4.3).
     - The convert bench's full form gives the delay at 0.5 LSB of each sign,
       7.2 to 8.9 taps at the five corners (commit d4a4ba4,
       ``doc/fine_quantizer.rst``, section 6.1); the model's use of D is not
       built.
   * - DT2
     - Row ``stair_line`` of ``signoff/fine.toml``, within 0.25 tap of the
       fitted line from -4 to +11 LSB, at five corners in every sign-off.
       ``tests/test_staircase.py`` holds the review's case of 0.7 LSB codes.
     - The row fails at every corner: 0.92 to 3.60 taps on the product design.
   * - DT3
     - ``daeslope size`` prints the energy budget per corner with each corner's
       currents at 1.8 V and the leads of the slowest corner. The comparator
       line was measured from ``signoff sim signoff/fine.toml step --at
       vdd=1.8`` on the product design (``doc/ct_comparator.rst``, section
       6.2).
     - Over 6 pJ at ss_cold (6.1 pJ), ss_hot (7.8 pJ) and ff_hot (7.0 pJ).
       The convert bench measures the whole: 22.0 pJ at tt in the full form
       (``doc/fine_quantizer.rst``, section 6.1), against the hand budget's
       9.2 pJ. The power-down current that would have added 13 pJ at tt is
       mended and guarded by the row ``standby_ua``.
   * - DT4
     - The DONE tap is selected through LAST (``delay_line``, L from 17 to
       32), clean in DRC and LVS; ``tests/test_delay_line.py`` selects L =
       17, 23, 29 and 32 through the gates.
     - The convert bench's full form calibrates L from a conversion of
       11.125 LSB of each sign: 30 at tt, 29 at ss_hot, 31 at ff_cold, 32 at
       ff_hot, and at ss_cold both signs clip at code 32, so the part's L lies
       beyond the range. The majority of 15 conversions of rule R3 is not built.
   * - DT5
     - ``daeslope size`` prints SHIFT to DONE per corner with the SHIFT to
       START lead and each corner's own L; the product design's figures are
       in ``doc/ct_comparator.rst``, section 6.2.
     - The hand budget gives 20.2 ns at ss_cold and 16.3 ns at ss_hot, over
       the 14 ns budget. The convert bench's full form gives 28.6 ns at
       ss_cold, 21.8 ns at ss_hot and 16.6 ns at tt.

5. Code-Map Findings
--------------------

The review of the code-map change found CM1 to CM5 (the plan's design
review, section 5). Each is listed below with its failing case, severity,
fix and cover. CM1 is covered by the shared transient of the convert and
ramp benches and the model-based short form of the ramp bench. CM2 and CM3
are covered by CI's rows on the rebuilt delay line and capture, and CM4 and
CM5 stay open until the code map is built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 28 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - CM1
     - Edge brackets, centres, extra residues and calibration take about 160
       extracted conversions a corner, 70 to 200 CPU minutes, against 120 CPU
       minutes for the whole CI run. The CI run on a clean clone of 3e9ff20
       took 3888 s on two cores.
     - serious
     - In CI the ramp bench takes the codes of the whole range from the model,
       fitted on the convert bench's transient, which the two benches share
       at each corner, and holds it with three transistor conversions of its
       own a corner. The transistor ramp runs outside CI.
     - CI's wall time on a clean clone pinned to two cores, in every closing
       note; the bench CPU times of ``doc/fine_quantizer.rst``, section 8;
       ``tests/test_convert.py`` (shared transient) and
       ``tests/test_ramp.py`` (short form).
   * - CM2
     - Capture taps 15 % faster than slope taps give raw codes of 0.85 LSB,
       and a join-only map then makes codes of 0.85 or 1.70 LSB.
     - serious
     - Dummy loads hold the two kinds of tap within 3 %, the staircase bench
       judges the mapped DNL, and a half-tap capture phase follows past
       0.4 LSB.
     - The row ``tap_agree`` (at most 3 %), judged by the convert bench at
       five corners in CI, met at four and not measured at ss_cold
       (``doc/delay_line.rst``, section 4). Open: the staircase's mapped DNL
       and the half-tap phase, with the code map.
   * - CM3
     - At about 70 fJ a flip-flop, L = 36 costs 2.5 pJ in capture alone, so
       3.5 pJ for all logic cannot hold.
     - serious
     - A logic line of 4 pJ at the largest L, the comparator's of 4.5 pJ, and
       a capture region built as a short ring with a lap counter as a lever.
     - The convert bench's energy split per supply (VDDA, VDD, VREFP) at
       five corners at 1.8 V, sign-off run on f7ee4ef (``doc/fine_quantizer.rst``,
       section 6.4), and the ring weighed against a flip-flop a tap
       (``doc/delay_line.rst``, section 5). The logic line is not met.
   * - CM4
     - A noiseless 15-conversion calibration hides an edge scatter of
       0.09 LSB rms, so a bench DNL of 0.25 LSB reads 0.68 LSB in use after
       0.15 LSB of drift.
     - moderate
     - At least 100 conversions a residue by code density, dnl_lsb taken as
       the worst over the model's calibration draws with noise under fixed
       seeds, and a drift threshold in the datasheet.
     - Open: the calibration is not built.
   * - CM5
     - A model with a comparator delay two taps long recalibrates its own
       table and still maps every centre right, so a check of mapped codes
       stays at zero.
     - moderate
     - model_mismatches compares raw counts, at centres and 1/32 LSB either
       side of an edge, and a planted test bug that adds the two taps must
       fail the row.
     - Raw counts are compared now (``daeslope/fine/ramp.py``), and
       ``tests/test_ramp.py`` shows that two taps of delay move both edge
       checks of each sign on a model. Open: the planted patch, with the
       code map.

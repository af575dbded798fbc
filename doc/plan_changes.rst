.. ----------------------------------------------------------------------------
.. plan_changes.rst   Rules added to the fine quantizer plan
.. ----------------------------------------------------------------------------

Fine Quantizer Plan Changes
===========================

1. Scope
--------

The fine quantizer plan is extended by the rules below, which answer the cases
of the second review of the plan. The delay line, the code capture and the
convert bench are built, and the convert bench's row ``convert_second`` holds
rule R1 (``doc/fine_quantizer.rst``); the ramp bench is not built, so the
cases of rules R2 and R3 stand in ``signoff/pending`` until a bench shows
them.

2. Rules
--------

The rules are listed below with the case that each one answers.

.. list-table::
   :header-rows: 1

   * - Rule
     - Statement
     - Case
   * - R1 reset
     - RST clears every delay-line tap, the capture and DONE asynchronously. The
       minimum RST width and the minimum START-low time before a new SHIFT are
       stated in the datasheet. The convert bench runs two conversions 50 ns
       apart at every corner, a top-code residue followed by a first-code
       residue of the other sign. Ramp conversions stay single (PR4).
     - second conversion
   * - R2 capture phase
     - The capture path holds a selectable half-tap delay. The selection is made
       for each sign from the comparator delay in taps measured at 0.5 LSB of
       overdrive, so that its fractional part lies between 0.25 and 0.75 of a
       tap (PR2). DNL is checked with the comparator delay swept through one
       whole tap, on the behavioural model.
     - decision near a tap boundary
   * - R3 code map
     - The whole-tap correction is a per-sign value measured on chip as
       the majority of 15 conversions at +0.5 and -0.5 LSB after calibration,
       with the offset residue held to 0.2 LSB (PR3). It is repeated after a
       supply or temperature change that moves the comparator delay by more
       than 0.15 tap. The step between the signs is checked with one stored value
       over the permitted drift.
     - fixed correction
   * - R4 enable timing
     - One timing serves every transient bench: EN rises a wake-up time before
       SHIFT, and START follows SHIFT by the overload recovery time, both taken at
       the slowest corner. Energy is counted from the rise of EN and budgeted with these
       leads in the sizing step (PR1). Wake-up ends when the comparator delay is
       within 0.1 tap and its offset within 0.1 LSB of their settled values.
     - enable lead time
   * - R5 crossings
     - At every crossed corner the convert bench and a short ramp (first, middle
       and last two codes, and a wrong-side residue, both signs) are run, and the
       last tap L is sized from the largest comparator delay found there too.
     - crossed corners

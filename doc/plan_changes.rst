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
rule R1 (``doc/fine_quantizer.rst``). Rules R2 and R3 were checked on the
behavioural model (section 3). The half tap of R2 is not built, and the code
map of R3 is carried out by the model only, so both cases stay in
``signoff/pending``.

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
     - The capture clock path holds a selectable half-tap delay for each sign.
       It is selected when the capture clock of a 0.5 LSB conversion falls less
       than 0.25 or more than 0.75 of a tap after the last tap fired, counted
       from the crossing step (PR2). In this design the phase leaves the DNL
       and the noise bands unchanged, and the half tap serves the code map of
       R3 instead. It holds the step between the two signs' maps to 0.45 LSB
       on the model, against 1.24 LSB without it (section 3). The half tap is
       not built. It is a change to the ``code_capture`` cell.
     - decision near a tap boundary
   * - R3 code map
     - The whole-tap correction is a per-sign value measured on chip after
       calibration, with the offset residue held to 0.2 LSB (PR3). It is the
       majority code of 15 conversions at +0.5 LSB less 5, the code of that
       residue with no delay. The majority code of 15 conversions at -0.5 LSB
       must lie below it, or the measurement gives no correction. The two
       codes need not be neighbours, because near zero the codes at tt and ff
       are narrower than 1 LSB and a whole code can lie between the two
       residues. The measurement is repeated after a supply or temperature
       change that moves the comparator delay by more than 0.15 tap. The
       behavioural model carries out the procedure, and the step between the
       signs is checked over one tap of delay and that drift (section 3).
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

3. Capture Phase and Code Map on the Model
------------------------------------------

The capture clock follows the comparator's decision through a fixed logic
delay, and the code is the number of taps that have fired when it rises. A
code edge is therefore the residue at which the decision time plus that delay
equals a tap time. A change of the capture delay slides every edge along the
decision line, but each edge stays a residue where the clock meets a tap,
whatever the phase. Rule R2 was written for a comparator of fixed delay, where
a delay close to a whole number of taps puts the clock on a tap edge for every
residue of a code. The study below checks both rules on the behavioural model
with the capture delay swept through one whole tap and with the comparator's
noise.

3.1 Method
~~~~~~~~~~

The model is built at each corner from the extracted fine quantizer with the
bench's 1048 CDAC units a side, the corner's MIM corner, VDD as the reference,
the dense staircase record and uniform taps of the record's tap delay. L is
16 + ceil(D) + 1 from the larger D of the two signs, at most 32. The capture
delay is swept for both signs together. With R2, each sign adds its half tap by
the rule's test on the delay from the crossing step of +0.5 LSB to the capture
clock. The noise is added to the residue of every conversion and divided by
each sign's LSB from the model, 1.84 mV at tt, 1.61 mV at ss and 2.02 mV at
ff. The settings are listed below.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - capture delay added
     - 0 to 15/16 tap in 16 steps
   * - comparator noise
     - 247 uV rms, the largest of the product's five corners (Continuous-Time
       Comparator, section 6.2), also 440 uV rms, the limit
   * - noise band
     - 100 conversions at every residue, residues 1/16 sigma apart within
       6 sigma of each edge
   * - code map
     - 15 conversions at each of +0.5 and -0.5 LSB, 100 calibrations at every
       step, offsets of -0.2, 0 and +0.2 LSB, drift of 0.15 tap either way
   * - random draws
     - numpy ``default_rng`` with seed 1, one generator per corner

The tables come from ``python3 -m daeslope.fine.capture --corner all`` and,
for the 440 uV line, the same command with ``--noise-uv 440``, both run on
2026-12-21 with the behavioural model and decision record of commit b3123c3
(the record is the dense staircase of commit 8cf0b75). The netlist is the
convert bench's extraction from the sign-off run of 2026-12-21
(``build/signoff/fine/spec/convert/<corner>/cells.spice``, the same file at
every corner, sha256 beginning 6cc26e264b74). No transistor bench was run for
this section.

3.2 DNL over One Tap
~~~~~~~~~~~~~~~~~~~~

DNL is the largest departure from 1 LSB of the width of every code from the
lowest non-zero code to L - 1, with the edges located to 1e-4 LSB. The middle
column takes only the codes whose two edges lie between -2 and +8 LSB. The
delay is that of +0.5 LSB from its crossing step to the capture clock with no
delay added, for signs 0 and 1. The largest and least DNL over the sweep of
both signs are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - L
     - Delay (taps)
     - DNL, largest and least (LSB)
     - DNL with R2 (LSB)
     - Middle, largest (LSB)
     - Middle with R2 (LSB)
   * - tt
     - 28
     - 8.17, 8.31
     - 0.929, 0.730
     - 0.923, 0.774
     - 0.340
     - 0.340
   * - ss_cold
     - 31
     - 6.52, 6.36
     - 0.963, 0.948
     - 0.963, 0.941
     - 0.039
     - 0.039
   * - ss_hot
     - 25
     - 5.88, 5.34
     - 0.929, 0.761
     - 0.929, 0.772
     - 0.175
     - 0.166
   * - ff_cold
     - 32
     - 9.76, 10.50
     - 0.992, 0.828
     - 0.978, 0.855
     - 0.408
     - 0.408
   * - ff_hot
     - 32 (D asks for 33)
     - 9.39, 10.53
     - 0.983, 0.799
     - 0.983, 0.797
     - 0.383
     - 0.383

No code is missing at any step, with or without R2. The DNL is set by the two
ends of the range. The first code above the wrong-side start (code 5, 6 or 7)
is cut by the residue where the comparator stops deciding at START, and its
width follows the phase. The code below L at ss_cold is narrow because the
decision of the last bin comes late. The half tap moves which code sets the
DNL and by how much, but the largest value over the sweep changes by at most
0.014 LSB and the largest in the middle by at most 0.009 LSB. Every corner
stays over the 0.5 LSB DNL row, with or without R2, for the reasons of the
decision time (Continuous-Time Comparator, section 6.3).

3.3 Noise Bands
~~~~~~~~~~~~~~~

The band of an edge is the span of residues at which the 100 conversions give
both a code below the edge and a code at or above it. The code is a rising
step of the residue, so a residue is in the band when the draws straddle the
edge, and the band averages the mean range of 100 normal draws, 5.015 sigma.
The bands at 247 uV are listed below, as the spread of the mean over the edges
at each step and the widest single edge.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sigma (LSB)
     - Expected (LSB)
     - Mean over the sweep (LSB)
     - Mean with R2 (LSB)
     - Widest edge, without and with R2 (LSB)
   * - tt
     - 0.134
     - 0.674
     - 0.666 to 0.687
     - 0.661 to 0.683
     - 0.740, 0.748
   * - ss_cold
     - 0.153
     - 0.769
     - 0.753 to 0.783
     - 0.757 to 0.781
     - 0.853, 0.844
   * - ss_hot
     - 0.153
     - 0.769
     - 0.752 to 0.783
     - 0.757 to 0.785
     - 0.834, 0.844
   * - ff_cold
     - 0.122
     - 0.612
     - 0.602 to 0.623
     - 0.598 to 0.619
     - 0.686, 0.672
   * - ff_hot
     - 0.122
     - 0.612
     - 0.602 to 0.623
     - 0.601 to 0.621
     - 0.687, 0.672

The bands do not depend on the phase and the half tap does not narrow them.
The spread is that of the draws.

3.4 Code Map
~~~~~~~~~~~~

A calibration takes the majority code of 15 conversions at +0.5 LSB and at
-0.5 LSB. The correction is the code at +0.5 LSB less 5. The rule "+0.5 sets"
asks only that the code at -0.5 LSB lies below, and the rule "neighbours", as
R3 was first written, asks for two neighbouring codes. A calibration that
fails its rule gives no correction and counts as failed. The zero edge of a
sign is the residue where its corrected code turns positive. A residue of
sign 1 is counted the other way, so the step between the two maps is the sum
of the two zero edges, and an offset moves the two edges by equal and
opposite amounts and leaves the sum. A step of s LSB widens or narrows the
code at the sign boundary by s LSB. The step is taken over every pair of
corrections that the 100 calibrations gave at a step, and again with the
delay moved 0.15 tap either way and the corrections kept. The worst figures
over the sweep and the three offsets at 247 uV are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rule
     - Failed share
     - Step (LSB)
     - After drift (LSB)
     - Failed share with R2
     - Step with R2 (LSB)
     - After drift with R2 (LSB)
   * - tt
     - +0.5 sets
     - 0.03
     - 1.021
     - 1.291
     - 0.00
     - 0.449
     - 0.716
   * - tt
     - neighbours
     - 0.99
     - 0.797
     - 1.066
     - 0.61
     - 0.449
     - 0.716
   * - ss_cold
     - +0.5 sets
     - 0.23
     - 1.244
     - 1.544
     - 0.00
     - 0.375
     - 0.673
   * - ss_cold
     - neighbours
     - 0.54
     - 0.996
     - 1.294
     - 0.00
     - 0.375
     - 0.673
   * - ss_hot
     - +0.5 sets
     - 0.11
     - 1.156
     - 1.447
     - 0.00
     - 0.435
     - 0.723
   * - ss_hot
     - neighbours
     - 0.67
     - 1.035
     - 1.326
     - 0.01
     - 0.435
     - 0.723
   * - ff_cold
     - +0.5 sets
     - 0.00
     - 0.981
     - 1.235
     - 0.00
     - 0.386
     - 0.631
   * - ff_cold
     - neighbours
     - 1.00
     - 0.667
     - 0.918
     - 1.00
     - 0.386
     - 0.631
   * - ff_hot
     - +0.5 sets
     - 0.01
     - 0.972
     - 1.228
     - 0.00
     - 0.447
     - 0.698
   * - ff_hot
     - neighbours
     - 1.00
     - 0.656
     - 0.909
     - 0.92
     - 0.447
     - 0.698

The rule "neighbours" fails at every corner. Without R2 it fails where a test
residue sits on an edge. With R2 it still fails at tt and ff, where the codes
near zero are 0.61 to 0.93 LSB wide, so a whole code can lie between the two
residues and their codes are two apart. Its smaller steps without R2 come from
the steps at which it gives no correction at all. With "+0.5 sets" and R2 no
calibration fails at 247 uV. At the 440 uV limit the same rule with R2 fails
in at most 3 % of calibrations, but up to 3 % take the neighbouring
correction, which lets the step reach 0.754, 0.906 and 0.918 LSB at ss_cold,
ss_hot and ff_hot.

Without R2 the correction of a sign flips where the capture clock of a
+0.5 LSB conversion passes a tap, for example at tt sign 0 at 0.875 tap added,
a delay of 9.05 taps. There the 15 conversions at +0.5 LSB sit on an edge, the
parts split between two corrections, and the zero edge jumps from -0.20 to
-0.44 LSB up to +0.45 to +0.51 LSB, so every residue between the two reads one
code lower after the flip. With R2 the flip comes where the half tap is
switched, and the zero edge jumps by 0.33 to 0.43 LSB across zero. The flips
at zero offset are listed below, with the zero edge before and after.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sign
     - Flip without R2 (tap added)
     - Zero edge (LSB)
     - Flip with R2 (tap added)
     - Zero edge with R2 (LSB)
   * - tt
     - 0
     - 0.875
     - -0.384 to +0.458
     - 0.625
     - -0.166 to +0.228
   * - tt
     - 1
     - 0.750
     - -0.325 to +0.446
     - 0.500
     - -0.129 to +0.231
   * - ss_cold
     - 0
     - 0.500
     - -0.438 to +0.482
     - 0.250
     - -0.196 to +0.234
   * - ss_cold
     - 1
     - 0.625
     - -0.412 to +0.514
     - 0.4375
     - -0.229 to +0.203
   * - ss_hot
     - 0
     - 0.125
     - -0.403 to +0.494
     - 0.875
     - -0.168 to +0.252
   * - ss_hot
     - 1
     - 0.6875
     - -0.399 to +0.475
     - 0.4375
     - -0.171 to +0.238
   * - ff_cold
     - 0
     - 0.250
     - -0.316 to +0.493
     - none in the sweep
     - -
   * - ff_cold
     - 1
     - 0.500
     - -0.197 to +0.500
     - 0.250
     - -0.022 to +0.305
   * - ff_hot
     - 0
     - 0.625
     - -0.314 to +0.489
     - 0.375
     - -0.108 to +0.268
   * - ff_hot
     - 1
     - 0.500
     - -0.251 to +0.479
     - 0.250
     - -0.064 to +0.278

3.5 Outcome
~~~~~~~~~~~

Rule R2 is not needed for the DNL or the noise bands of this design, because
every code edge is a meeting of the capture clock with a tap at any phase. It
is kept for the code map. Without the half tap a sign's zero edge lies
anywhere within about half an LSB of zero and the step between the signs
reaches 1.24 LSB, a missing or double code at the sign boundary. With it the
step stays within 0.45 LSB at 247 uV. The hardware needs a delay of half a
tap, selectable for each sign, in the capture clock path of ``code_capture``
(from the decision to the clock of the tap flip-flops), which is not built.
The model takes the fraction of the delay from the decision curve. On chip the
codes alone resolve it to half a tap, by comparing the code of +0.5 LSB with
and without the half tap, which this study does not cover.

Rule R3 applies as restated in section 2. The correction is 5 to 11 taps at
the five corners, and over part of the sweep the two signs differ by one at
every corner, so a stored value cannot serve. The half tap holds each zero
edge within 0.31 LSB of zero, and the step to about half an LSB, so the 0.15
tap of drift that the rule allows takes the step to 0.63 to 0.72 LSB before
the next calibration, over the 0.5 LSB of the DNL row. Holding the sign
boundary within that row under drift needs a finer phase step than half a tap
or a tighter repeat threshold, which this study does not settle.

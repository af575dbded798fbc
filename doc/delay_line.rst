.. ----------------------------------------------------------------------------
.. delay_line.rst   Delay line and code capture datasheet
.. ----------------------------------------------------------------------------

Delay Line and Code Capture
===========================

1. Design
---------

``delay_line`` holds the taps of the slope, the SIGN gates of the slope taps,
the logic of the 24 slope units and their capacitor drivers. ``code_capture``
holds one flip-flop for each tap and the DONE flip-flop. Both are built from
``sky130_fd_sc_hd`` cells of the kit, placed in rows by ``daeslope build`` and
routed by OpenROAD, and Magic writes the layout. The line holds 48 taps of one
``buf_1`` each, and the five-bit input LAST selects the tap L, from 17 to 48,
that raises DONE, so that each part sets L from its own calibration (the plan,
section 3.3).

The delay line is cut into slices, one for each tap, 3.68 um wide. A slice
holds, from the top row down:

- the tap, one ``buf_1``, whose output is the port T\ *k*;
- for taps 1 to 16, its two SIGN gates, ``and2b_1`` (tap and not SIGN) and
  ``and2_1`` (tap and SIGN); for taps 17 to 48, dummy loads in their place;
- a ``nand3_1`` of the tap with its LAST select, and for taps 17 to 48 the
  ``and4_1`` that decodes LAST0 to LAST3; LAST4 enters the ``nand3_1``
  directly. Taps 1 to 16 take the ``nand3_1`` with both selects tied low, so
  that every tap sees the same gate;
- for a slope tap, the two units that it moves, one for each sign: an
  ``or2_1`` of the unit's gated taps of both signs, an ``xnor2_1`` with the
  unit's shift enable, and an ``inv_1`` driver on VREFP and VREFN.

A slope tap drives the next tap, its two SIGN gates, its select gate and its
capture flip-flop. A capture tap drives the next tap, an ``and2b_1`` with
A_N tied high and a ``buf_1``, both with open outputs, its select gate and its
flip-flop. The ``buf_1`` dummy switches every conversion as the active sign's
SIGN gate of a slope tap does, and its input is 0.64 fF larger than the
``and2_1`` pin that it stands for, because the routed capture-tap nets come
out about 1 fF shorter than the slope-tap nets (section 4). The two kinds of
tap must agree within 3 %, since a raw code is as wide as the capture tap
over the slope tap. ``daeslope.fine.delay_line.check_loads`` holds the gates
of each kind equal in the tests.

The select gates join through ``and4_1`` levels and a ``nand2_1`` into TL,
which is high once the selected tap is. The last tap drives one more
``buf_1`` as the load of a next tap. The taps beyond L switch in every
conversion: DONE does not stop the line (section 5).

A unit in a level-shift role takes SHIFT through its xnor2: it moves at SHIFT
and returns at its restore tap. Every unit passes the same cells. A unit on
VREFN takes the shift enable and a unit on VREFP its complement, so that both
kinds of slope step pass arcs of the same cell. The tests walk the gates of
the block for both signs, tap by tap, and compare the rails of all 24 units
with the switching order of ``daeslope.fine.schedule``.

The capture takes the level of CMP XOR SIGN. DONE is a ``dfrtp_1`` with its
input tied high, clocked by START AND (decision OR TL), and cleared by RST.
A decision that is already high at START gives count zero. The tap
flip-flops are ``dfxtp_1`` without reset, clocked once by DONE through a
``clkbuf_4``. Each conversion's DONE loads every one of them, so no reset is
needed, and none is held in contention with its clock (the plan, section
3.5). Chatter after DONE cannot clock them again.

2. Ports
--------

The ports of ``delay_line`` are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - START
     - starts the taps; RST low is also required
   * - RST
     - holds the chain input low, which clears the taps
   * - SHIFT
     - applies the 4 LSB level shift
   * - SIGN
     - selects the role table, settled before SHIFT
   * - LAST0 to LAST4
     - L - 17, the tap that raises DONE, static
   * - T1 to T48
     - tap outputs, to the capture flip-flops
   * - TL
     - high once tap L is, through its select gate and the tree
   * - DP1 to DP12, DN1 to DN12
     - bottom-plate drives of the slope units
   * - VDD, VSS
     - logic supply
   * - VREFP, VREFN
     - rails of the capacitor drivers

The ports of ``code_capture`` are CMP, SIGN, SHIFT, START, RST, TL, T1 to
T48, Q1 to Q48 (the captured thermometer code), HOLD, HU, HD, DONE, VDD and
VSS.

3. Layout
---------

The driver row lies at the bottom on its own rails, VREFP and VREFN. Its
nwell is tied to VREFP through the ``tap_1`` cells, joined to the rail by
local interconnect, and its substrate contacts tie to VSS, so that VREFN and
VSS stay apart. An empty row separates it from the logic rows. Every logic
row has a well tap in each slice. Metal 2 straps left of the rows join the
rails of each supply. OpenROAD routes the signals on metal 1 to metal 3, with
every cell placed by ``daeslope build``.

The taps run in the top row, next to the capture. The capture holds its
flip-flops in three rows of columns 11.04 um wide, and column *c* holds the
flip-flops of taps 3\ *c* + 1 to 3\ *c* + 3 over exactly their three slices.
Both blocks start with a head 11.04 um wide, the capture's for its decision,
clock, reset and hold gates, the delay line's for the chain input, the SIGN
buffer, the shift enables and the LAST complements.

The pins lie on metal 2 tracks of the top and bottom edges, placed for the
top level (``doc/fine_quantizer.rst``). Each plate driver's pin lies over the
slope array's lane of its unit, and the controls, LAST and the taps lie on
the top edge. The capture is as wide as the delay line, and each of its
inputs lies over the delay line's pin of the same net; its outputs, DONE,
CMP and the hold lines are on its top edge.

The two cells are clean in DRC, LVS and extraction with 48 taps
(``signoff run signoff/fine.toml --only drc,lvs,pex`` on the sources of this
issue's design, delay_line 5980 um2, code_capture 1697 um2). The planted
fault ``tests/faults/swapped_taps.patch``, which exchanges the slices of
taps 5 and 6 in the layout script, is caught by LVS in CI.

4. Tap Agreement
----------------

A raw code is as wide as the capture tap over the slope tap, so the two kinds
must agree within 3 % (the plan, section 3.3). The convert bench times every
tap of its conversion beyond the range, up to L, and prints the mean slope
tap (taps 2 to 16), the mean capture tap (taps 18 to L - 1) and their
departure, which CI judges as the row ``tap_agree``. Three loads of the
capture taps were tried, listed below with the departure they gave.

.. list-table::
   :header-rows: 1

   * - Capture-tap dummies
     - Departure
     - Run
   * - ``and2b_1`` and ``and2_1`` with their second inputs tied so that the
       outputs rest
     - 4.8 to 5.2 %, capture taps faster
     - taps bench, five corners, on the first 44-tap build
   * - the same, with the ``and2_1`` switching (second input high)
     - 4.6 % at tt, ss_hot and ff_cold, capture taps faster
     - taps bench on the second 44-tap build
   * - ``and2b_1`` resting and ``buf_1`` switching (0.64 fF more)
     - 0.89 % tt, 2.08 % ss_hot, 0.51 % ff_cold, 1.13 % ff_hot, 0.64 to
       1.09 % at the crossings; none at ss_cold, whose conversions decided at
       START (``doc/fine_quantizer.rst``, section 6.4), where the calibrate
       form's probe (taps 18 to 29) gives 0.55 %
     - convert bench's short form on the 48-tap line, sign-off run on
       f7ee4ef and ``doc/crossings.rst``, section 5

A switching dummy did not close the gap, which came from the routing: the
extracted slope-tap nets hold 5.5 to 5.7 fF of wire, the capture-tap nets 4.4
to 5.5 fF, less towards the end of the line. The figures of the built line at
all five corners are those of CI, in ``doc/fine_quantizer.rst``, section 6.3.

The slope taps measured in the same conversions are 0.238 ns at tt, 0.353 ns
at ss_hot and 0.179 and 0.180 ns at ff_cold and ff_hot. The taps bench, with
the comparator's output held low, gave 0.45 ns at ss_cold on the second
build. Each tap's own delay is in the taps bench's log as
``tap_ns_K`` and each step's tap-to-plate time as ``drive_ns_K``; the bench
runs outside CI and costs 6 to 10 CPU minutes a corner.

5. Capture Weighed
------------------

A capture region built as a short ring of taps with a lap counter (the plan,
section 3.6) was weighed against a flip-flop a tap, by ngspice on kit cells
at tt (1.8 V, 27 C) and ff (1.95 V, -40 C), with 4 fF of wire on each tap
and each clock pin or with none. The line ran to 44 taps, one ``buf_1`` a
tap loaded as drawn. The ring carried N taps after tap 16, closed through a
``nor2_1``, so each lap reverses its edge, and two synchronous Johnson lap
counters half a lap apart, each sampled at DONE; ripple counters could not
be read at N = 4, because they settle over most of a ring period. The
figures are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, no wire
     - tt, 4 fF
     - ff, no wire
     - ff, 4 fF
   * - flip-flop a tap: line and capture (pJ)
     - 3.07
     - 4.21
     - 3.64
     - 5.07
   * - of which the capture (pJ)
     - 2.00
     - 2.57
     - 2.40
     - 3.16
   * - ring of 4 against a flip-flop a tap
     - +5 %
     - -2 %
     - +7 %
     - -2 %
   * - ring of 8 against a flip-flop a tap
     - -9 %
     - -4 %
     - -9 %
     - -5 %

The ring saves its flip-flops' clock pins but gives most of it back in the
two counters, their sampling flip-flops and a D edge on every ring flip-flop
at every lap, so at best it saves 0.3 pJ. It also breaks the tap agreement:
a loaded ``buf_1`` is 21 to 29 % faster falling than rising at both corners,
so every other lap gives codes about a quarter narrower than the slope's,
and the closing ``nor2_1`` tap is 45 to 56 % wide on rising laps. The
flip-flop a tap is therefore built. Of its capture energy at tt with wire,
the clock (``clkbuf_4``, 44 clock pins and their wire) takes 1.61 pJ and the
D edges 0.97 pJ. These runs are kept outside the repository; they modelled
neither the extracted layout, nor the ss corners, nor mismatch.

6. Findings
-----------

- The capture counts the taps that rose before DONE clocks it, so a code
  includes the capture's latency. With DONE from tap L, through the select
  gate, the TL tree, the trigger, the DONE flip-flop and the clock buffer,
  a residue beyond the range gives L plus 7 to 9 taps. The calibrate form
  measures that latency with a probe beyond the range at tap 30, and sets L
  so that the top code lies two above the later calibration code, one above
  the top bin's lower edge. Before this was done, L was set two above the
  calibration code itself, and the conversion ran 8 to 9 taps longer than it
  had to (13.14 ns at tt and 18.02 ns at ss_hot, short form, before the
  probe).
- At ss_cold the comparator does not decide a static overdrive of under one
  LSB within the line: the calibration residue of sign 1, 11.49 LSB on the
  top plates, reached tap 48 undecided, and that of sign 0, 11.09 LSB, was
  decided only 26 taps after the sixteenth step. L is clipped at 43 with the
  top code at 48, the line's last tap, and the top codes at that corner
  merge (signoff/pending). The cause is the comparator's low gain at
  ss_cold (its datasheet, daeslope:comparator:ss_cold_gain).
- DONE does not stop the line. Every tap up to 48 switches in every
  conversion. A stop needs a gate in every tap, for example an ``and2_1``
  with a run line to all 48: about 100 fF switched, 0.3 pJ a conversion,
  against about 70 fJ for each tap beyond the top code, and a tap slower
  than one ``buf_1``. It is not built.
- The capture clock is the largest single part of the capture's energy
  (section 5). A smaller clock buffer changes little, because the clock
  pins and their wire dominate.
- The tap-to-plate spread of the slope steps was 0.15 to 0.17 tap on the
  32-tap line and stands in signoff/pending until the code map measures its
  effect. The unit lanes still run from each slope tap's slice to its
  unit's lane in the array, up to 50 um; placing the drivers under their
  lanes was not tried.

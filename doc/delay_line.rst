.. ----------------------------------------------------------------------------
.. delay_line.rst   Delay line and code capture datasheet
.. ----------------------------------------------------------------------------

Delay Line and Code Capture
===========================

1. Design
---------

``delay_line`` holds the taps of the slope, the SIGN gates of every tap, the
logic of the 24 slope units and their capacitor drivers. ``code_capture``
holds one flip-flop for each tap and the DONE flip-flop. Both are built from
``sky130_fd_sc_hd`` cells of the kit, placed in rows by ``daeslope build`` and
routed by OpenROAD, and Magic writes the layout. The line holds 32 taps of
two ``buf_1`` cells each, and the four-bit input LAST selects the tap L, from
17 to 32, that raises DONE, so that each part sets L from its own comparator
delay (the plan, section 3.3).

The delay line is cut into slices, one for each tap, 3.68 um wide. A slice
holds, from the top row down:

- the tap, two ``buf_1`` in series, whose output is the port T\ *k*;
- its two SIGN gates, ``and2b_1`` (tap and not SIGN) and ``and2_1`` (tap
  and SIGN);
- a ``nand2_1`` of the tap with its LAST select, and for taps 17 to 32 the
  ``and4_1`` that decodes LAST; taps 1 to 16 take the nand2 with its select
  tied low, so that every tap sees the same gates;
- for a slope tap, the two units that it moves, one for each sign: an
  ``or2_1`` of the unit's gated taps of both signs, an ``xnor2_1`` with the
  unit's shift enable, and an ``inv_1`` driver on VREFP and VREFN.

Every tap therefore drives the next tap, its two SIGN gates, its select gate
and its capture flip-flop, and nothing else. The last tap drives one more
``buf_1`` as the load of a next tap. Four ``and4_1`` and a ``nand4_1`` join
the select gates into TL, which is high once the selected tap is.
``daeslope.fine.delay_line.check_loads`` holds the equal loads in the tests,
and the tests select L = 17, 23, 29 and 32 through the gates.

A unit in a level-shift role takes SHIFT through its xnor2: it moves at SHIFT
and returns at its restore tap. Every unit passes the same cells. A unit on
VREFN takes the shift enable and a unit on VREFP its complement, so that both
kinds of slope step pass arcs of the same cell. The tests walk the gates of
the block for both signs, tap by tap, and compare the rails of all 24 units
with the switching order of ``daeslope.fine.schedule``.

The capture takes the level of CMP XOR SIGN. DONE is a flip-flop with its
input tied high, clocked by START AND (decision OR TL), and cleared by RST.
A decision that is already high at START gives count zero. The tap
flip-flops are clocked once by DONE through a ``clkbuf_4``, so chatter after
DONE cannot clock them again.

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
   * - LAST0 to LAST3
     - L - 17, the tap that raises DONE, static
   * - T1 to T32
     - tap outputs, to the capture flip-flops
   * - TL
     - high once tap L is, through its select gate and the tree
   * - DP1 to DP12, DN1 to DN12
     - bottom-plate drives of the slope units
   * - VDD, VSS
     - logic supply
   * - VREFP, VREFN
     - rails of the capacitor drivers

The ports of ``code_capture`` are CMP, SIGN, START, RST, TL, T1 to T32, Q1 to
Q32 (the captured thermometer code), DONE, VDD and VSS.

3. Layout
---------

The driver row lies at the bottom on its own rails, VREFP and VREFN. Its
nwell is tied to VREFP through the ``tap_1`` cells, joined to the rail by
local interconnect, and its substrate contacts tie to VSS, so that VREFN and
VSS stay apart. An empty row separates it from the logic rows. Every logic
row has a well tap in each slice. Metal 2 straps left of the rows join the
rails of each supply. OpenROAD routes the signals on metal 1 to metal 3, with
every cell placed by ``daeslope build``.

The pins lie on metal 2 tracks of the top and bottom edges, placed for the
top level (``doc/fine_quantizer.rst``). Each plate driver's pin lies over the
slope array's lane of its unit, and the controls, LAST and the taps lie on
the top edge. The capture is filled out to the delay line's width, and each
of its inputs lies over the delay line's pin of the same net; its outputs,
DONE and CMP are on its top edge. In the sign-off run on the sources of
commit d50d93f (``signoff run signoff/fine.toml --only drc,lvs``) the two
cells are clean in DRC and LVS with these pins (code_capture 1113 um2).

The two cells are clean in DRC, LVS and extraction, and the planted fault
``tests/faults/swapped_taps.patch``, which exchanges the slices of taps 5 and
6 in the layout script, is caught by LVS: sign-off run of 2026-12-20 on the
sources of commit e6c67ad, with the 29-tap line of the first drawing
(delay_line 2965 um2, code_capture 952 um2). The 32-tap line with LAST is
clean in the same checks, and the fault still caught, in the CI run on a
clean clone of commit b61b6fe (delay_line 3945 um2, code_capture 1036 um2).

4. Transistor Run
-----------------

The taps bench drives the extracted delay line with its extracted capture and
slope array, with SIGN low and CMP low, and LAST set to 12, so that tap 29
raises DONE. Its figures for the 32-tap line with LAST are listed below, from
``signoff sim signoff/fine.toml taps`` on 2026-12-20: tt and ss_cold on the
sources of commit 880c201, ss_hot, ff_cold and ff_hot on the sources of
commit 502a672, whose delay line is the same. The first tap includes the
chain's input gate.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - tap 1 from START (ns)
     - 0.396
     - 0.693
     - 0.595
     - 0.303
     - 0.319
   * - taps 2 to 32, mean (ns)
     - 0.322
     - 0.618
     - 0.479
     - 0.240
     - 0.246
   * - taps 2 to 32, least and greatest (ns)
     - 0.309, 0.330
     - 0.593, 0.637
     - 0.462, 0.491
     - 0.229, 0.248
     - 0.236, 0.253
   * - tap 29 from START (ns)
     - 9.42
     - 18.06
     - 14.04
     - 7.04
     - 7.22
   * - DONE from START (ns)
     - 10.57
     - 20.11
     - 15.94
     - 7.85
     - 8.09
   * - tap to plate, slope steps 1 to 12 (ns)
     - 0.511 to 0.530
     - 0.940 to 1.006
     - 0.834 to 0.867
     - 0.365 to 0.381
     - 0.392 to 0.405
   * - tap to plate, restore steps 13 to 16 (ns)
     - 0.541 to 0.561
     - 0.999 to 1.047
     - 0.878 to 0.909
     - 0.390 to 0.404
     - 0.415 to 0.430
   * - spread of tap to plate (ns)
     - 0.050
     - 0.107
     - 0.075
     - 0.039
     - 0.038

The 29-tap line of the first drawing, without the LAST select gate, gave a
mean tap of 0.278, 0.526 and 0.213 ns at tt, ss_cold and ff_hot, tap 29 at
8.14, 15.37 and 6.25 ns, and a tap-to-plate spread of 0.044, 0.119 and
0.034 ns (sources of commit e6c67ad).

Each tap's own delay is in the run's log as ``tap_ns_K``, and each step's
tap-to-plate time as ``drive_ns_K``. The first ss_cold run of the 32-tap
line ended with a time-step error at its last point, 28 ns, after DONE and
after every measure, and again with an end of 26 ns. With the bench's end at
25.37 ns the same run completes with the same figures (``signoff sim``, the
delay line of commit 880c201, which the later commits leave unchanged).

5. Findings
-----------

- The taps are equal within 4 % at each corner, the last ones included. The
  select gate that LAST needs on every tap made the tap 16 to 17 % slower:
  0.618 ns at ss_cold, 34 % above the sizing's hand figure of that run
  (0.461 ns), whose tap load counted a mux2_1 and a flip-flop only. The
  sizing now counts the drawn gates and 4 fF of wire and gives 0.552 ns, 12 %
  below the extracted tap; the staircase bench and the energy budget take
  that figure. Tap 29 comes 18.06 ns after START at ss_cold, so the taps
  alone exceed the 15 ns row; this stands in signoff/pending.
- The tap-to-plate time spreads by 0.15 to 0.17 tap at every corner of the
  32-tap line (0.23 tap at ss_cold in the first drawing). The restore steps come 20 to 60 ps late, because their
  gated taps run from slices 13 to 16 back to the units in slices 9 to 12.
  At ss_cold the plates that rise lag those that fall by about 45 ps. Both
  shift code widths, and they stand in signoff/pending until the ramp bench
  measures DNL.
- A first drawing with xor2 on VREFP units and xnor2 on VREFN units made the
  rising and falling steps differ by 60 ps at tt, because the two cells'
  arcs differ once extracted, though they agree within 5 ps in the kit's
  schematic. One xnor2 for every unit removed that.

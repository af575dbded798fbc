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
routed by OpenROAD, and Magic writes the layout. The sizes follow
``daeslope size``: L = 29 taps of two ``buf_1`` cells each.

The delay line is cut into slices, one for each tap, 3.68 um wide. A slice
holds, from the top row down:

- the tap, two ``buf_1`` in series, whose output is the port T\ *k*;
- its two SIGN gates, ``and2b_1`` (tap and not SIGN) and ``and2_1`` (tap
  and SIGN);
- for a slope tap, the two units that it moves, one for each sign: an
  ``or2_1`` of the unit's gated taps of both signs, an ``xnor2_1`` with the
  unit's shift enable, and an ``inv_1`` driver on VREFP and VREFN.

Every tap therefore drives the next tap, its two SIGN gates and its capture
flip-flop, and nothing else. The last tap drives one more ``buf_1``, whose
output TL raises DONE, so that tap L sees the load of every other tap.
``daeslope.fine.delay_line.check_loads`` holds this in the tests.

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
   * - T1 to T29
     - tap outputs, to the capture flip-flops
   * - TL
     - copy of tap 29, one buffer later, that raises DONE
   * - DP1 to DP12, DN1 to DN12
     - bottom-plate drives of the slope units
   * - VDD, VSS
     - logic supply
   * - VREFP, VREFN
     - rails of the capacitor drivers

The ports of ``code_capture`` are CMP, SIGN, START, RST, TL, T1 to T29, Q1 to
Q29 (the captured thermometer code), DONE, VDD and VSS.

3. Layout
---------

The driver row lies at the bottom on its own rails, VREFP and VREFN. Its
nwell is tied to VREFP through the ``tap_1`` cells, joined to the rail by
local interconnect, and its substrate contacts tie to VSS, so that VREFN and
VSS stay apart. An empty row separates it from the logic rows. Every logic
row has a well tap in each slice. Metal 2 straps left of the rows join the
rails of each supply. OpenROAD routes the signals on metal 1 to metal 3, with
every cell placed by ``daeslope build``.

The two cells are clean in DRC, LVS and extraction in the sign-off run of
2026-12-20 on the sources of commit 7d1b7d2 (delay_line 2965 um2,
code_capture 952 um2). The planted fault ``tests/faults/swapped_taps.patch``
exchanges the slices of taps 5 and 6 in the layout script, and LVS catches it
in the same run.

4. Transistor Run
-----------------

The taps bench drives the extracted delay line with its extracted capture and
slope array, with SIGN low and CMP low, so that TL raises DONE. Its figures
are listed below, from ``signoff sim signoff/fine.toml taps`` at tt, ss_cold
and ff_hot on 2026-12-20, on the sources of commit 7d1b7d2. The first tap
includes the chain's input gate.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - tap 1 from START (ns)
     - 0.361
     - 0.628
     - 0.291
   * - taps 2 to 29, mean (ns)
     - 0.278
     - 0.526
     - 0.213
   * - taps 2 to 29, least and greatest (ns)
     - 0.272, 0.284
     - 0.517, 0.539
     - 0.209, 0.217
   * - tap 29 from START (ns)
     - 8.14
     - 15.37
     - 6.25
   * - DONE from START (ns)
     - 8.87
     - 16.70
     - 6.79
   * - tap to plate, slope steps 1 to 12 (ns)
     - 0.502 to 0.518
     - 0.909 to 0.969
     - 0.387 to 0.400
   * - tap to plate, restore steps 13 to 16 (ns)
     - 0.525 to 0.546
     - 0.957 to 1.028
     - 0.407 to 0.421
   * - spread of tap to plate (ns)
     - 0.044
     - 0.119
     - 0.034

Each tap's own delay is in the run's log as ``tap_ns_K``, and each step's
tap-to-plate time as ``drive_ns_K``.

5. Findings
-----------

- The taps are equal within 4 % at each corner, and tap 29 matches the rest,
  since TL is a copy one buffer later. The mean tap at ss_cold is 0.526 ns,
  14 % above the hand figure of the sizing step (0.461 ns), and tap 29 comes
  15.37 ns after START there, so the taps alone exceed the 15 ns row. The
  tap and L are redesigned under the decision-time work.
- The tap-to-plate time spreads by 0.16 tap at tt, 0.23 tap at ss_cold and
  0.16 tap at ff_hot. The restore steps come 20 to 60 ps late, because their
  gated taps run from slices 13 to 16 back to the units in slices 9 to 12.
  At ss_cold the plates that rise lag those that fall by about 45 ps. Both
  shift code widths, and they stand in signoff/pending until the ramp bench
  measures DNL.
- A first drawing with xor2 on VREFP units and xnor2 on VREFN units made the
  rising and falling steps differ by 60 ps at tt, because the two cells'
  arcs differ once extracted, though they agree within 5 ps in the kit's
  schematic. One xnor2 for every unit removed that.

.. ----------------------------------------------------------------------------
.. fine_quantizer.rst   Fine quantizer top level and convert bench datasheet
.. ----------------------------------------------------------------------------

Fine Quantizer
==============

1. Design
---------

``fine_quantizer`` joins the four cells of the fine stage: the slope array,
the delay line with its capacitor drivers and level-shift logic, the code
capture and the continuous-time comparator. ``daeslope build`` writes its
schematic, four subcircuit calls in ``build/netlist/fine_quantizer.spice``,
and its layout, a Magic script that reads the four cells' GDS as they are,
places them, draws the channels between them and labels the ports
(``daeslope/fine/top.py``).

2. Ports
--------

The ports are those of the plan's section 3.1, listed below with where
they lie.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer and place
   * - VDD, VSS, VREFP, VREFN
     - metal 2, at the foot of the delay line's supply straps, left of the rows
   * - VXP, VXN
     - metal 5, on the top-plate lines below the slope array
   * - RST, SIGN, SHIFT, START, LAST0 to LAST3
     - metal 3, at the left end of their lines in channel B
   * - EN
     - metal 3, on the comparator's EN line at its lower edge
   * - T1 to T32, DONE
     - metal 2, on the capture's output pins at its upper edge

The taps of the delay line are the inner nets ``tap1`` to ``tap32``; the
ports T1 to T32 are the captured code.

3. Layout
---------

The cells are stacked as listed below, from the bottom. The whole is
237.5 um by 114.6 um, 27212 um2 by the sign-off's count, far over the
stretch row of 4000 um2: the comparator alone is one row of devices
231 um long.

.. list-table::
   :header-rows: 1

   * - Cell
     - Origin (um)
     - Turn
     - Joined to the cell above by
   * - slope_array
     - (4.6, 0)
     - none
     - channel C: 24 straight metal 2 lines, plate lane to driver pin
   * - delay_line
     - (0, 3.0)
     - none
     - channel B: 37 straight metal 2 lines (taps, TL, SIGN, START, RST) and
       eight metal 3 input lines to the left edge
   * - code_capture
     - (0, 40.52)
     - none
     - channel A: comparator output, supplies on metal 4, top plates
   * - ct_comparator
     - (231.01, 65.76)
     - 180 degrees
     - none

Three choices make the channels straight. The slope array's bottom plates
leave it on metal 3 lanes whose ends lie on the delay line's metal 2 tracks,
so the delay line's plate-driver pins are placed over them
(``daeslope.fine.top.plate_pins``). The capture is drawn as wide as the
delay line, and each of its inputs is placed over the delay line's pin of
the same net. The comparator's ports leave its channel on metal 3 lines to
its edge (``daeslope.layout.port_drops``), and the cell is turned so that
they face the capture; its output then lies over the capture's CMP pin.

The top plates leave the array's buses at its foot on metal 5, run right
beyond the logic and climb to the comparator's inputs, which the turn
places right of the delay line, so no top-plate line crosses a switching
row. The supply straps of the delay line and capture are in line and joined
across channel B; metal 4 lines in channel A take VDD and VSS to the
comparator's far end, and the VSS strap runs down to the array's dummy ring.

4. Sign-off
-----------

In ``signoff run signoff/fine.toml --only drc,lvs`` on the sources of
commit d50d93f, fine_quantizer is clean in KLayout's and Magic's DRC and
matches its schematic in LVS, flattened, with the four cells' own
schematics as its subcircuits (2618 devices extracted). Its extraction,
``signoff extract signoff/fine.toml fine_quantizer``, took 8 s. The three
planted faults are caught by lvs with the top level in place
(``signoff run signoff/fine.toml --only faults`` on 0361af9):
half_width_pair in ct_comparator, dropped_unit in fine_quantizer and
swapped_taps in delay_line. The first of them had stopped the top level's
build, because the narrower pair brought the comparator's inputs within a
metal 5 pitch; the positive top-plate line now climbs a pitch right of the
negative one where they lie that close.

5. Convert bench
----------------

``python3 -m daeslope.fine.convert`` is a command bench on the extracted
fine_quantizer. Each conversion takes one 50 ns period with the single
timing of the plan's section 3.6, listed below from the period's start.

.. list-table::
   :header-rows: 1

   * - Event
     - Time
   * - residue switch closes, RST high
     - 0.2 ns
   * - EN rises
     - 1.0 ns
   * - RST falls
     - SHIFT - 1.0 ns
   * - residue switch opens
     - SHIFT - 0.5 ns
   * - SHIFT rises
     - EN + 7.1 ns (wake-up, specs/fine_11b.toml)
   * - START rises
     - SHIFT + 4.22 ns (overload recovery lead of the sizing)
   * - EN falls
     - at DONE
   * - code read
     - DONE + 2.5 ns
   * - RST rises, SHIFT and START fall
     - DONE + 3.0 ns

A bench controller latches DONE: it drops EN at once, and raises RST and
drops SHIFT and START 3 ns later, after the capture's outputs have settled
at every corner. The residue reaches the top plates through an ideal
switch from a source at VDD/2; the first-stage CDAC is one kit
``cap_mim_m3_1`` of the array's unit size with m = 1048 on each top plate,
bottom plates held. Before the conversions, a run with the comparator off
applies the level shift of each sign, and a quarter of the step is the LSB
in which the residues are set. Energy is the integral of the power of
VDD, VREFP and VREFN from EN to EN one period later, so the return at RST
and any standing current over the rest of the period are counted; the row
is judged at 1.8 V. The comparator delay at 0.5 LSB is the time from the
rise of the crossing step's tap (tap 5) to the comparator's output edge, in
the mean tap of taps 1 to 16 of the same conversion.

The bench has the forms listed below.

.. list-table::
   :header-rows: 1

   * - Form
     - Where
     - L
     - Conversions, in order
   * - short
     - CI, at each corner's own supply
     - 32
     - 0.5 LSB of sign 1, top bin of sign 0, 0.5 LSB of sign 1 (the second
       conversion), beyond the range of sign 1
   * - energy
     - CI, at 1.8 V away from a corner's own supply
     - 32
     - beyond the range of sign 1
   * - full
     - ``convert_full``, outside CI
     - calibrated
     - 0.5 LSB of each sign, beyond the range and top bin of sign 0, 0.5 LSB
       of sign 1, beyond the range and top bin of sign 1, 0.5 LSB of sign 0

The top-bin residue is 12 - 1/64 LSB, in the top 1/32 LSB of the last bin;
the residue beyond the range is 13 LSB. In the full form, a calibration run
first converts 11.125 LSB of each sign with L = 32, and the part's L is
16 + ceil(D) + 1 from the larger code c, which comes to c + 2
(``daeslope.fine.convert.last_from_code``).

The short form runs at L = 32 because of its cost: one period of the
extracted top level takes about 2.5 minutes of one core at tt (670 time
points of 0.26 s each, 2600 transistors and 11850 capacitors), so the full
form takes over half an hour a corner and cannot run at five corners and
their 1.8 V points within CI's hour on two cores. L = 32 is the largest L
that LAST selects, so the short form's conversion time and energy are upper
bounds on every part's.

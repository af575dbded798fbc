.. ----------------------------------------------------------------------------
.. ct_comparator.rst   Continuous-time comparator datasheet
.. ----------------------------------------------------------------------------

Continuous-Time Comparator
==========================

1. Design
---------

``ct_comparator`` decides the sign of the top-plate difference during the
digital slope. It contains three resistor-loaded gain stages, a mirror stage
that turns the difference into one node, and an inverter output. The input
pair is a wide ``nfet_01v8_lvt`` pair in weak inversion, because at ss_cold the
top plates sit at 0.80 V and an ordinary pair leaves its tail no headroom.

Each resistor-loaded stage has its two ``res_high_po_0p35`` loads joined at a
common node that a ``pfet_01v8_lvt`` diode holds one threshold below VDD. The
diode sets the common mode, so the next pair sees a gate level that tracks the
supply, and it carries no differential signal. The load drop is 0.17 V, chosen
for headroom at ss_cold. A beta multiplier with a ``res_high_po_0p35`` resistor
biases every tail, so gm times the load resistance, and with it the stage gain,
stays nearly constant over process and temperature.

EN low pulls the bias nodes to their rails, which cuts every tail, and holds
the mirror output high so that OUT is low. When EN rises, a start-up gate
drives the bias mirror until the reference node leaves ground. It then turns
off and draws no current.

2. Ports
--------

The ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - INP, INN
     - input
     - top plates, 0.80 V to 0.98 V common mode
   * - OUT
     - output
     - high when INP is above INN
   * - EN
     - input
     - high powers the bias and every stage
   * - VDD, VSS
     - supply
     - 1.6 V to 1.95 V

3. Sizes
--------

``daeslope size specs/fine_11b.toml`` computes the sizes from the limits and
prints them with the hand predictions. The main devices are listed below.

.. list-table::
   :header-rows: 1

   * - Part
     - Devices
     - Size
     - Current at tt
   * - input pair
     - ABBA, four ``nfet_01v8_lvt`` with a dummy at each end
     - 24 um / 0.5 um per side
     - 18 uA per side
   * - stage 1 loads
     - two ``res_high_po_0p35`` and a common-mode diode
     - 8.6 um, 20 um / 0.35 um
     - 36 uA
   * - stages 2 and 3
     - ``nfet_01v8_lvt`` pairs, resistor loads, common-mode diodes
     - 4 um / 0.5 um, 13.3 um, 12 um / 0.35 um
     - 24 uA each
   * - mirror stage
     - ``nfet_01v8_lvt`` pair, ``pfet_01v8_lvt`` mirror
     - 4 um / 0.5 um, 4 um / 1 um
     - 48 uA
   * - bias
     - beta multiplier, ratio 4, two 8.1 um resistors
     - 1 um / 0.5 um
     - 6 uA

The input pair takes half of the offset budget with a margin of 1.5, which
gives 24 um of width at 0.5 um. The load resistors follow from the 0.17 V
drop and the tail currents, with the model's narrowing and head resistance.

4. Performance
--------------

The figures below come from the sign-off run of 2026-12-20 on the sources of
the commit that carries this page, on the netlist extracted from the layout,
with the hand predictions beside them. The offset is the standard deviation of 40
mismatch samples at each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Hand
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - noise (uV rms)
     - 440
     - 207 to 259
     - 105.2
     - 91.8
     - 137.8
     - 100.0
     - 152.6
   * - offset sigma (mV)
     - 7
     - 3.20
     - 3.49
     - 3.63
     - 3.35
     - 4.01
     - 3.42

The hand offset adds the pair's threshold mismatch to that of each later stage
divided by the gain before it. It leaves out the mismatch of the load resistors'
heads and of the tails, which is why it reads low. Note that the hand noise
integrates over the schematic's bandwidth, and the wiring of the layout narrows
it, so the extracted noise lies below the hand figure.

4.1 Timing
~~~~~~~~~~

The step bench (``benches/step.sp``) raises EN at 1 ns and then steps the input
from +1 LSB to -1 LSB and back. Wake-up is the time from EN to a supply current
within 5 % of its final value. Decision delay is the time from the input step
to OUT crossing mid-supply. The figures below come from
``signoff sim signoff/fine.toml step`` on the extracted netlist of the same
sources.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wake-up (ns)
     - Delay, falling (ns)
     - Delay, rising (ns)
     - Supply (uA)
   * - tt
     - 3.7
     - 2.9
     - 3.1
     - 135
   * - ss_cold
     - 7.4
     - 4.7
     - 3.9
     - 104
   * - ss_hot
     - 7.0
     - 4.0
     - 2.8
     - 154
   * - ff_cold
     - 1.6
     - 2.3
     - 3.6
     - 119
   * - ff_hot
     - 2.6
     - 2.2
     - 2.7
     - 216

Note that the extracted delays are about twice those of the schematic netlist,
because the wiring adds about 10 fF to each high-impedance node. Removing the
wiring capacitance of the mirror stage's two nodes (o4 and its mirror node q)
from the ss_cold netlist alone takes the delay from 5.9 ns to 3.5 ns, so
those two nets are the first to shorten. The plan asks for a lag below a third of a
tap, about 0.23 ns at ss_cold, which neither netlist meets. This stands in
``signoff/pending`` until the convert bench shows its effect on the codes.

4.2 Fit in the Slope
~~~~~~~~~~~~~~~~~~~~

The sizing step divides the comparator's delay by the delay-line tap at each
corner (``doc/sizing.md``). Because a tap of the kit's buffers is three times
faster at ff than at ss, while the comparator is not, the ratio is largest at
ff and sets the last tap L. With the hand delay of the comparator as drawn,
the best tap (one buffer) needs L = 53, and 53 taps with the capture take
14.09 ns at ss_cold, just over the 14 ns budget. The extracted delays are
longer than the hand ones, so the conversion_ns row needs a faster comparator:
about 1.3 ns at ff with about 2 ns at ss_cold. The wiring, which doubles the
delay, is the first place to gain.

5. Layout
---------

The layout is drawn by a Magic script that ``daeslope build`` renders from
the same sizes. Every device is a kit device generator placed in one row, top
edges aligned, each in its own tap ring, with its terminals brought up on
metal 3 to a channel of metal 2 tracks above the row. Nets that do not overlap
share a track. The input pair is interleaved ABBA with a dummy at each end, all
six devices in one tap ring. The resistors stand with their signal end at the top, next to the channel. Every port is
labelled on its metal 2 track.

The cell is 5189 um2 in the same run, in one row about 170 um long. A
two-row floorplan would shorten the signal wiring and the cell.

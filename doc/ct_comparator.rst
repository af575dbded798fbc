.. ----------------------------------------------------------------------------
.. ct_comparator.rst   Continuous-time comparator datasheet
.. ----------------------------------------------------------------------------

Continuous-Time Comparator
==========================

1. Design
---------

``ct_comparator`` decides the sign of the top-plate difference during the
digital slope. It contains three resistor-loaded gain stages, a mirror stage
that turns the difference into one current, an inverter with a resistor from
its output back to its input that turns the current into a voltage, and an
output inverter. The input pair is a wide ``nfet_01v8_lvt`` pair in weak
inversion, because at ss_cold the top plates sit at 0.80 V and an ordinary
pair leaves its tail no headroom.

Each resistor-loaded stage has its two ``res_high_po_0p35`` loads joined at a
common node that a ``pfet_01v8_lvt`` diode holds one threshold below VDD. The
diode sets the common mode, so the next pair sees a gate level that tracks the
supply, and it carries no differential signal. The load drop is 0.17 V, chosen
for headroom at ss_cold. A beta multiplier with a ``res_high_po_0p35`` resistor
biases every tail, so gm times the load resistance, and with it the stage gain,
stays nearly constant over process and temperature.

The feedback inverter holds the mirror output (o4) near its own threshold, so
the mirror stage drives a low impedance and the wiring on o4 costs little
time. Its output (o5) swings by the mirror current times the 8 um
``res_xhigh_po_0p35``, and the output inverter, drawn like the feedback one so
that both share a threshold, restores full logic levels.

EN low pulls the bias nodes to their rails, which cuts every tail, and holds
the mirror output low so that OUT is low. When EN rises, a start-up gate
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
   * - output
     - feedback inverter, 8 um ``res_xhigh_po_0p35``, output inverter
     - 0.42 um and 0.84 um / 0.15 um
     - about 15 uA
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
commit dbfb72c, on the netlist extracted from the layout, with the hand
predictions beside them. The offset is the standard deviation
of 40 mismatch samples at each corner.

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
     - 209 to 296
     - 218.1
     - 273.9
     - 240.0
     - 213.8
     - 265.0
   * - offset sigma (mV)
     - 7
     - 3.20
     - 3.59
     - 3.42
     - 3.38
     - 4.49
     - 4.25

The hand offset adds the pair's threshold mismatch to that of each later stage
divided by the gain before it. Against 200 mismatch samples of the schematic
at tt it reads 0.95 of the simulated sigma (``doc/sizing.md``). Note that a
sigma from 40 samples moves by up to a quarter when the netlist changes the
order in which the samples are drawn. The noise is taken at o5, the output of
the last linear stage, and the hand figure integrates the pair's and the first
loads' noise over the resistor stages' bandwidth.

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
     - 3.4
     - 2.0
     - 2.0
     - 151
   * - ss_cold
     - 7.1
     - 4.2
     - 4.6
     - 110
   * - ss_hot
     - 6.3
     - 2.3
     - 2.7
     - 164
   * - ff_cold
     - 1.5
     - 1.8
     - 1.5
     - 142
   * - ff_hot
     - 2.3
     - 2.0
     - 1.4
     - 227

Before the feedback inverter was added, the mirror stage drove o4 straight
into the output inverter, and o4's wiring of about 10 fF doubled the extracted
delay. Removing the wiring capacitance of o4 and its mirror node q from the
ss_cold netlist alone took that delay from 5.9 ns to 3.5 ns. With the feedback
inverter the extracted delay falls at four corners, but ss_cold, at 4.6 ns,
stays about twice the hand estimate of 2.2 ns. The plan asks for a lag below
a third of a tap, about 0.23 ns at ss_cold, which neither netlist meets. This
stands in ``signoff/pending`` until the convert bench shows its effect on the
codes.

4.2 Fit in the Slope
~~~~~~~~~~~~~~~~~~~~

The sizing step divides the comparator's one-LSB delay by the delay-line tap
at each corner (``doc/sizing.md``). Because a tap of the kit's buffers is
three times faster at ff than at ss, while the comparator is not, the ratio is
largest at ff and sets the last tap L. With the hand delay of the comparator,
a tap of two buffers gives L = 29. The delay line as drawn has a tap of
0.526 ns at ss_cold (``doc/delay_line.rst``), so its 29 taps alone take
15.4 ns there. Section 4.3 measures the comparator's delay over the slope
itself, which sets L.

4.3 Decision Time over the Slope
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The staircase bench (``daeslope/fine/staircase.py``, the benches
``staircase`` and ``staircase_dense`` of ``signoff/fine.toml``) drives the
extracted comparator with an ideal staircase, the ideal source staying in the
bench. A residue r leaves the input at -(r + 4) LSB after the level shift,
where the comparator settles; step k, k taps after START, adds one LSB, up to
16 steps. The tap is the one of ``daeslope size`` at each corner. Both slope
directions are run. The decision tap n(r) is the time from START to OUT
crossing mid-supply, in taps. Code edges lie where n(r) crosses a whole
number. The late delay D is the decision of +11.125 LSB in taps after its
crossing step, the sixteenth, and codes from L = 16 + ceil(D) + 1 up are the
clipped top code. The residues sit 1/8 LSB off whole numbers, so that the
input never rests at zero for a whole tap. A residue that the comparator has
already decided at START, through its own offset, lies below its range and is
left out.

The short form runs 13 residues, placed where the codes bend, at every
corner in CI, and its rows are of the project's own: codes between 0.65 and
1.35 LSB, and the decision within 0.25 tap of a line of one tap per LSB,
offset fitted, from -4 to +11 LSB. The dense form runs 127 residues 1/8 LSB
apart with ``make characterise``. Its figures are listed below, from the
run of 2026-12-20 on the sources of commit 404823a, with the worse of the
two directions: L from the larger D of the two, and the decision of +0.125 LSB
in the rising direction.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - narrowest code (LSB)
     - 0.65 min
     - 0.162
     - 0.073
     - 0.250
     - 0.126
     - 0.090
   * - widest code (LSB)
     - 1.35 max
     - 0.985
     - 1.003
     - 1.000
     - 0.962
     - 0.957
   * - line distance (tap)
     - 0.25 max
     - 3.70
     - 3.59
     - 1.95
     - 5.04
     - 6.09
   * - D of +11.125 LSB (taps)
     - -
     - 12.31
     - 11.19
     - 7.90
     - 17.71
     - 19.40
   * - L that the part needs
     - -
     - 30
     - 29
     - 25
     - 35
     - 37
   * - decision of +0.125 LSB (ns)
     - -
     - 2.96
     - 5.30
     - 4.51
     - 2.22
     - 2.18

The short form (``signoff sim signoff/fine.toml staircase``, same sources)
gives the same picture: narrowest codes of 0.02 to 0.20 LSB, line distances of
1.4 to 5.0 taps, and D up to 19.4 taps at ff_hot in the falling direction. Its
sparse residues give each code between two of them the mean width of the
span, so its figures differ from the dense ones. The codes bend at both ends. Near START the
stages are still leaving the state that the level shift set, and after the
sixteenth step the input stops while they still integrate. A tap of 0.14 ns
at ff against stages whose time constants add to about 1.3 ns makes both
effects many taps long. With D of 19.4 taps the part needs L = 37, and 38
taps of ss_cold alone would take 17.5 ns.

The sizing step predicts the decision of +0.125 LSB at tt from the linear
stages' time constants and gains and the charge that the mirror stage must
move at o4: 2.74 ns from START, against 2.96 ns on the extracted comparator
(ratio 0.92, ``doc/sizing.md``). The same hand model, run over the residues
with the stages' time constants scaled, shows the line within 0.25 tap only
below about 1.3 tap of summed time constant, and the top codes wider than
0.65 LSB only below about 0.4 tap.

5. Layout
---------

The layout is drawn by a Magic script that ``daeslope build`` renders from
the same sizes. Every device is a kit device generator placed in one row, top
edges aligned, each in its own tap ring, with its terminals brought up on
metal 3 to a channel of metal 2 tracks above the row. Nets that do not overlap
share a track. The input pair is interleaved ABBA with a dummy at each end, all
six devices in one tap ring. The resistors stand with their signal end at the top, next to the channel. Every port is
labelled on its metal 2 track.

The cell is 5494 um2 in the same run, in one row about 180 um long. A
two-row floorplan would shorten the signal wiring and the cell.

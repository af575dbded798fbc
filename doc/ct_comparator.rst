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
supply, and it carries no differential signal. The load drop is 0.17 V at tt.
A beta multiplier of ``nfet_01v8_lvt`` devices, ratio 4, with a
``res_high_po_0p35`` resistor, sets I R to the gate-voltage step between its
two devices, n Ut ln 4 in weak inversion and somewhat more in moderate
inversion, where the small core of 4 um / 1 um runs. Its current is copied
through a ``pfet_01v8`` mirror into an ``nfet_01v8`` diode that biases every
tail, so the pairs, themselves in weak or moderate inversion, keep gm times
the load resistance, and with it the stage gain, over process and temperature
(section 6).

The feedback inverter holds the mirror output (o4) near its own threshold, so
the mirror stage drives a low impedance and the wiring on o4 costs little
time. Its output (o5) swings by the mirror current times the 8 um
``res_xhigh_po_0p35``, and the output inverter, drawn like the feedback one so
that both share a threshold, restores full logic levels.

EN low pulls the bias nodes to their rails, which cuts every tail. It also
pulls the mirror node q and the mirror output o4 to VDDA and opens the
feedback inverter's pull-down, so that o4 and o5 rest high, OUT is low, and
no current flows through the mirror stage or the feedback resistor (about
0.2 uA at most, section 6.2). The start-up node rests high while EN is low,
so the moment EN rises it pulls the mirror's gate down through a switch that
EN closes. It lets go once the tail reference node passes its threshold and
then draws no current. Because the start-up acts from the first edge, the
schematic wakes as fast as the extracted cell (section 8.2).

From SHIFT to START the fine quantizer holds the comparator (section 8.1).
HOLD shorts the outputs of the first two stages, and HU or HD pulls one
output of the third stage down through a long ``nfet_01v8`` so that the
mirror stage rests on the side that means "not crossed" for the selected
SIGN, OUT high with HU and low with HD. On the comparator alone, with ideal
hold edges, the slope therefore starts from the same state whatever the
residue and the level shift left behind. In the fine quantizer a residue on
the wrong side of SIGN can still leave OUT at its crossed level at START
(section 8.1, pending row daeslope:ramp:wrong_side).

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
   * - HOLD
     - input
     - high from SHIFT to START, shorts stages 1 and 2
   * - HU, HD
     - input
     - high from SHIFT to START for SIGN 1 (HU) or 0 (HD), holds OUT high or low
   * - VDDA, VSS
     - supply
     - 1.6 V to 1.95 V, VDDA joined to VDD in the product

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
     - ``nfet_01v8_lvt`` beta multiplier, ratio 4, two 5.9 um resistors; tail diode
     - 4 um / 1 um and 16 um / 1 um; 1 um / 0.5 um
     - 6.6 uA
   * - hold
     - two ``nfet_01v8_lvt`` switches, two ``nfet_01v8`` pull-downs
     - 1 um / 0.15 um, 0.42 um / 2 um
     - none outside the hold

The input pair takes half of the offset budget with a margin of 1.5, which
gives 24 um of width at 0.5 um. The load resistors follow from the 0.17 V
drop and the tail currents, with the model's narrowing and head resistance.

4. Performance
--------------

The figures below come from the latest sign-off run, CI of 2026-12-22 on a
clean clone of commit 2819d8d, on the netlist extracted from the layout, with
the hand predictions beside them. The offset is the standard deviation of 40
mismatch samples at each corner. The last row is section 8.4's fresh draw of
200 samples on the sources of commit 0aa34d5, whose comparator is the present
one.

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
     - 231.9
     - 166.0
     - 261.2
     - 209.6
     - 274.5
   * - offset sigma (mV), 40 samples
     - 7
     - 3.20
     - 4.15
     - 4.60
     - 4.19
     - 4.28
     - 4.29
   * - offset sigma (mV), 200 samples
     - 7
     - 3.20
     - 3.61
     - 3.93
     - 3.62
     - 3.75
     - 3.79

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
``signoff sim signoff/fine.toml step`` on the extracted netlist of the cell
before the hold and the new start-up, with wake-up read at the first 95 %
crossing of the supply current. Section 8.2 gives the present cell's
figures, with wake-up read as the settling into a 5 % band.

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

6. Redesign for the Slope and under Mismatch
--------------------------------------------

6.1 Failures under Mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~

A second draw of the offset bench at ff_cold on the comparator of commit
bc4a9eb was reported with four failing samples, under seeds 9196, 9046, 9074
and 9170. The same bench, run here with ``.option seed`` set to those values
on the sign-off's extraction of that commit, gave -1.24, -4.84, -1.14 and
-6.63 mV, so that draw was not reproduced. Seeds 9001 to 10200 at ff_cold,
run the same way, showed the same kinds of failure: OUT never crossed
mid-supply between -80 and +80 mV at seed 9790, and seeds 9386, 9323 and 9765
gave -29.5, -22.9 and -19.4 mV.

The operating points of those samples show the cause. The strong-inversion
beta multiplier of ``nfet_01v8`` devices (1 um / 0.5 um and 4 um / 0.5 um)
delivered about 3 uA at ff_cold instead of 6 uA, and a mismatched sample
about a third of 6 uA. The first stage's load drop fell from 64 mV (seed 9001)
to 31 to 33 mV (seeds 9386 and 9790), and the gain ahead of the mirror stage
with it, so the mirror's and the output inverters' own offsets reached the
input. At seed 9790 o5 moved only from 0.63 V to 0.90 V over the whole input
range, short of the output inverter's threshold. With an ideal 6 uA or even
3 uA forced into the tail diode, the same samples crossed within 10 mV of
zero, so the bias, not the signal path, failed.

The mend is the weak-inversion core of section 1: ``nfet_01v8_lvt`` devices
of 10 um / 1 um and 40 um / 1 um, whose ratio sets I R = n Ut ln 4 with a
threshold mismatch of about 2 mV against 69 mV, copied to the old tail diode.
The old netlist was patched with that core appended after its last device,
so that every earlier device keeps its draw, and the old core cut off from
the tail diode. The offsets of the failing samples at ff_cold became:

.. list-table::
   :header-rows: 1

   * - Seed
     - bc4a9eb (mV)
     - bc4a9eb with the new core (mV)
   * - 9790
     - no crossing
     - -0.64
   * - 9386
     - -29.5
     - -9.21
   * - 9323
     - -22.9
     - -6.31
   * - 9765
     - -19.4
     - -6.20
   * - 9196, 9046, 9074, 9170
     - -1.24, -4.84, -1.14, -6.63
     - +1.01, -3.54, -2.16, -3.63

On the redesigned comparator, 200 samples of a new range (``signoff sim
signoff/fine.toml offset --samples 200 --seed 7``, seeds 70001 to 70200) at
every corner gave the sigmas and extremes below, for attempt 1 (sources of
commit 880c201) and for the product, attempt 5 of section 6.2 (sources of
commit 51d1842). No sample failed to cross.

.. list-table::
   :header-rows: 1

   * - Corner
     - Attempt 1 sigma (mV)
     - Attempt 1 least, greatest (mV)
     - Product sigma (mV)
     - Product least, greatest (mV)
   * - tt
     - 3.31
     - -9.58, 8.57
     - 3.04
     - -9.54, 7.53
   * - ss_cold
     - 3.75
     - -13.91, 11.02
     - 3.27
     - -8.90, 7.84
   * - ss_hot
     - 3.28
     - -7.93, 9.02
     - 3.03
     - -9.22, 7.99
   * - ff_cold
     - 3.45
     - -11.97, 8.42
     - 3.14
     - -10.46, 7.32
   * - ff_hot
     - 3.37
     - -10.34, 8.33
     - 3.06
     - -9.90, 7.21

The margin that ran out is guarded by a row of the project's own,
``bias_margin``: the first stage's load drop at the operating point
(``benches/margin.sp``), at least 60 mV for each of 40 mismatch samples at
every corner, about twice the drop at which the samples above failed. On
bc4a9eb the row fails: two of its 200 values (40 samples at five corners) lie
below 60 mV, the least 44.6 mV at ff_cold. With the new core its least value
is 67.2 mV (attempt 1) and 75.9 mV (attempt 5, the product), both at ss_cold.

6.2 Attempts on the Decision Time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each attempt was run with the short staircase at every corner on the
extracted comparator, at the sizing's tap delay. The comparator's energy line
of section 3.6 of the plan is its supply current at 1.8 V times the wake-up
at the slowest corner, the SHIFT to START lead and L taps, with L = 16 +
ceil(D) + 1 from each corner's own D.

The attempts are listed below, with the worst figure over the five corners
(the rows need at least 0.65 LSB, at most 0.25 tap, 6 pJ and 14 ns).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Narrowest code (LSB)
     - Line (tap)
     - Largest D (taps)
     - Comparator line (pJ)
     - SHIFT to DONE (ns)
   * - 0, bc4a9eb
     - none (section 4.3)
     - 0.02
     - 4.96
     - 19.4
     - 6.8 at ff_hot, 7.7 at ss_hot (plan 3.6)
     - 18.2 at ss_cold
   * - 1
     - weak-inversion lvt bias core (section 6.1)
     - 0.05
     - 4.71
     - 18.3
     - 7.1 at ss_hot, 6.8 at ff_hot
     - 18.7 at ss_cold, 14.8 at ss_hot
   * - 2, variant
     - attempt 1 with every current doubled and every load halved
     - 0.12 (tt and ff)
     - 2.82 (tt and ff)
     - 10.0 (tt and ff)
     - over 6 at every corner: 290 to 427 uA at 1.8 V
     - not met
   * - 3, variant
     - attempt 1 with a tap of three buffers
     - 0.07
     - 2.54
     - 11.9
     - not run
     - 22.1 at ss_cold
   * - 4, variant
     - bias core on between conversions at 2 uA, tails switched by EN
     - 0.09
     - 3.59
     - not read
     - wake-up not shortened: 8.3 ns at tt after a second EN
     - not met
   * - 5, product
     - attempt 1, a power-down that draws no current, and the tap of the drawn
       line in the sizing
     - 0.05
     - 3.60
     - 15.0
     - 6.1 at ss_cold, 7.8 at ss_hot, 7.0 at ff_hot; 5.4 at tt, 4.4 at ff_cold
     - 20.2 at ss_cold, 16.3 at ss_hot
   * - 6, variant
     - attempt 5 with ``nfet_01v8_lvt`` and ``pfet_01v8_lvt`` output inverters
     - 0.14
     - 3.93
     - 15.4
     - 8.1 at ss_hot, 7.5 at ff_hot; 5.8, 6.0 and 5.1 elsewhere
     - 17.5 at ss_cold, 16.3 at ss_hot

Attempt 5 is the design of commit 51d1842: noise 171 to 247 uV and offset
sigma 2.98 to 3.39 mV (40 samples) after extraction at the five corners,
within 440 uV and 7 mV, and a least first-stage drop of 75.9 mV (row
``bias_margin``, 60 mV). Its supply at 1.8 V is 158, 125, 185, 143 and 225 uA
at tt, ss_cold, ss_hot, ff_cold and ff_hot, its wake-up 7.6 ns at ss_cold
(1.6 V), and its supply with EN low at most 0.15 uA. Its staircase, at the
sizing's tap of 0.257, 0.552, 0.483, 0.168 and 0.173 ns, needs L = 28, 28, 24,
32 and 32, so the comparator line is 5.4, 6.1, 7.8, 4.4 and 7.0 pJ, with the
slowest corner's 7.6 ns of wake-up and 4.22 ns of SHIFT to START lead.

Attempt 4 found the fault that attempt 5 mends. With EN low the earlier
designs drew 146 uA at tt: the stages, switched off, leave the mirror pair's
gates at VDD, so that the mirror diode, the pair and the pull-down on o4
formed a path from VDD to ground, and the feedback resistor carried the rest.
The plan charges such a current to each conversion over 50 ns, 13 pJ at tt.
The row ``standby_ua`` of ``signoff/fine.toml``, at most 1 uA at every corner
(``benches/standby.sp``), now guards it. Attempt 4's own wake-up did not
shorten, because after the tails switch on the stages and the power-down
nodes still settle, and at ss_cold its bias core, kept on, started only
after 27 ns in the step bench.

The sizing's tap had counted a mux2_1 and a flip-flop as the tap's load,
2 fF of wire and no LAST select gate, and read 25 to 34 % fast against the
drawn line (``doc/delay_line.rst``). It now counts the drawn gates and 4 fF,
which gives 0.552 ns at ss_cold against 0.618 ns extracted. With that load
the plan's rule, the shortest tap that fits 14 ns, would pick one buffer a
tap (L = 31 by the hand comparator delay); the specification keeps two
(``tap_stages``), because the staircase needs the longer tap, and the budget
is missed either way.

Attempt 6 mends the product's weak point at ss_cold, where the feedback
inverter of thick-threshold devices gives the chain only 10 of gain to o5 at
1.6 V and -40 C: with low-threshold inverters the gain there is 207 and the
one-LSB delay falls from 5.4 to 2.6 ns. Its other figures are noise 195 to
252 uV, offset sigma 3.46 to 3.65 mV, a least drop of 64.3 mV and a standby
current of 0.98 uA at ff_hot, next to the 1 uA row. It was not taken: at
ff_hot its falling direction needs L = 33, one tap beyond the 32 that LAST
selects, and its comparator line grows at ss_hot and ff_hot.

Attempts 2 to 4 and 6 are variants built outside the product, with the same
benches; the product keeps attempt 5. The figures come from
``signoff sim`` runs of 2026-12-20: staircase, noise, offset, margin,
standby and step (also ``--at vdd=1.8``).

6.3 Why the Rows Stay Open
~~~~~~~~~~~~~~~~~~~~~~~~~~

The decision follows the staircase with a lag set by the stages' summed time
constant, about 1.3 ns at tt for the drawn cell, and the lag is not constant:
it is shorter for residues that cross soon after START, while the stages are
still leaving the state of the level shift, and it grows without bound in the
last bin, where the input stops after the sixteenth step with an overdrive
that falls to zero. Both bends scale with the ratio of the summed time
constant to the tap. The tap of the kit's buffers is 2.5 times shorter at ff
than at ss_cold (``doc/delay_line.rst``), while the comparator barely changes,
so the ratio is worst at ff: 9 taps of lag at ff_hot with the sizing's tap.

Doubling every stage current (attempt 2) halves the time constants, and
halves the line distance and D, but the rows need the ratio several times
smaller, and the comparator line of the energy budget is already over its
6 pJ at ss_hot and ff_hot at today's current. A longer tap (attempts 3 and 5)
buys the ratio at the cost of the 14 ns conversion budget at ss_cold, which
the two-buffer tap of the drawn line already misses. A bias core kept on
between conversions (attempt 4) did not shorten the wake-up, which is set by
the stages and the power-down nodes as much as by the bias. The levers left
are a wake-up that the stages themselves shorten, so that more current fits
the energy line; a compact layout, which would cut the wiring that dominates
each stage node (15 fF of about 35 fF); and a tap held across corners, which
belongs to the next release with the PLL. The rows stay in
``signoff/pending`` with the best figures, those of the product design. The
analysis does not show them out of reach, so no ``out_of_reach`` record is
given.

5. Layout
---------

The layout is drawn by a Magic script that ``daeslope build`` renders from
the same sizes. Every device is a kit device generator placed in one row, top
edges aligned, each in its own tap ring, with its terminals brought up on
metal 3 to a channel of metal 2 tracks above the row. Nets that do not overlap
share a track. The input pair is interleaved ABBA with a dummy at each end, all
six devices in one tap ring. The resistors stand with their signal end at the top, next to the channel. Every port is
labelled on its metal 2 track.

The cell was 5494 um2 in the sign-off run of the sources of commit dbfb72c.
With the weak-inversion core and the power-down devices of section 6 it is
6374 um2, in one row about 230 um long, and clean in DRC, LVS and extraction
in the CI run on a clean clone of commit b61b6fe. A two-row floorplan would
shorten the signal wiring and the cell.

7. Bias Margin in a Fresh Mismatch Draw
---------------------------------------

7.1 The Draw
~~~~~~~~~~~~

A new draw of 200 mismatch samples (seeds 930001 to 930200) was run on the
extracted comparator of commit 3e9ff20, one corner at a time, for example::

    signoff sim signoff/fine.toml margin offset --corner ss_cold --samples 200 --seed 93 -j 3

The other four corners used the same command with ``-j 2``. The five runs
extracted the same netlist. Each sample's seed and figure stand in its run
folder (``.option seed`` in ``run.sp``, the figure in ``run.log``), and
``spec/values.csv`` holds every sample's drop and the offset sigma. Because
the netlist does not change between corners, a seed draws the same device
mismatch at every corner. The figures per corner are listed below. The
nominal drop is the margin bench run with the kit's mismatch switched off
(``MC_MM_SWITCH`` = 0).

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset sigma (mV)
     - Offset least, greatest (mV)
     - Nominal drop (mV)
     - Drop sigma (mV)
     - Least drop (mV)
     - Seed of least drop
     - Samples below 60 mV
   * - tt
     - 3.18
     - -8.19, 8.10
     - 146.3
     - 22.6
     - 87.34
     - 930119
     - 0
   * - ss_cold
     - 3.51
     - -8.52, 10.04
     - 111.9
     - 22.4
     - 57.18
     - 930119
     - 2
   * - ss_hot
     - 3.21
     - -8.45, 8.50
     - 190.2
     - 22.8
     - 127.76
     - 930119
     - 0
   * - ff_cold
     - 3.24
     - -8.34, 7.81
     - 116.6
     - 21.5
     - 62.53
     - 930119
     - 0
   * - ff_hot
     - 3.26
     - -8.91, 7.71
     - 197.1
     - 22.8
     - 134.33
     - 930119
     - 0

Every sample crossed. The offset rows hold with a wide margin. The row
``bias_margin`` (at least 60 mV) fails at ss_cold for two samples, 930119
at 57.18 mV and 930135 at 58.72 mV, and the next lowest there is 930176 at
64.58 mV. The same four seeds (930119, 930135, 930176 and 930054) give the
four lowest drops at every corner. The drop spreads by about 22 mV at every
corner, but its nominal value is lowest at ss_cold and ff_cold, so 60 mV lies
2.3 sigma below the mean at ss_cold, 2.6 sigma at ff_cold and at least 3.8
sigma at the other corners. By that estimate a fresh draw of 40 samples,
the size of the row, would miss 60 mV at ss_cold about one time in three.

Sample 930119 also gives the greatest offset of the draw, +10.04 mV at
ss_cold, against +2.33 mV at tt. Its closed-loop operating point did not
settle at ss_cold, and the bench's DC sweep found the crossing.

7.2 Cause
~~~~~~~~~

The drop is about half the first stage's tail current times one load
resistor. The tail current is the beta multiplier's current copied twice,
first by the ``pfet_01v8`` mirror (xb3 the diode, xb4 back to the core, xb5
to the tail diode) and then by the ``nfet_01v8`` tail diode xb6 into the
stage-1 tail xt1 with a ratio of 6. Both mirrors are small and run at
ss_cold in moderate inversion, with gm/Id of 12.5 per volt in the pmos and
15.8 per volt in xb6 at the nominal point. The kit gives a threshold sigma
of 5.9 mV to a ``pfet_01v8`` of 2 um / 0.5 um and 7.2 mV to an
``nfet_01v8`` of 1 um / 0.5 um (5.6 to 6.4 mV and 6.7 mV in this draw), so
one sigma of either moves the current by 7 to 11 %.

The currents of the bias core and first stage at ss_cold are listed below,
for the nominal comparator, a sample at the median drop (930003) and the two
low samples.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Nominal (uA)
     - 930003 (uA)
     - 930119 (uA)
     - 930135 (uA)
   * - xb1, core diode
     - ``nfet_01v8_lvt`` 10 um / 1 um
     - 3.34
     - 3.03
     - 2.62
     - 2.01
   * - xb2, core, ratio 4
     - ``nfet_01v8_lvt`` 40 um / 1 um
     - 3.39
     - 3.23
     - 2.85
     - 2.65
   * - xb3, pmos diode
     - ``pfet_01v8`` 2 um / 0.5 um
     - 3.39
     - 3.23
     - 2.85
     - 2.65
   * - xb4, pmos to the core
     - ``pfet_01v8`` 2 um / 0.5 um
     - 3.34
     - 3.03
     - 2.62
     - 2.01
   * - xb5, pmos to vbn
     - ``pfet_01v8`` 2 um / 0.5 um
     - 3.27
     - 3.29
     - 2.32
     - 1.85
   * - xb6, tail diode
     - ``nfet_01v8`` 1 um / 0.5 um
     - 3.27
     - 3.29
     - 2.32
     - 1.85
   * - xt1, stage-1 tail
     - ``nfet_01v8`` 6 um / 0.5 um
     - 21.9
     - 21.8
     - 11.2
     - 11.4
   * - first-stage drop (mV)
     -
     - 111.89
     - 111.76
     - 57.18
     - 58.72

The input pair, the common-mode diode xc1 and the load resistors carry the
tail current and change nothing else. The shifts of the threshold magnitude
that each sample's mismatch gives the bias devices are listed below, in mV
against the nominal comparator (xb2 and xt1 averaged over their fingers).

.. list-table::
   :header-rows: 1

   * - Device
     - 930003
     - 930119
     - 930135
   * - xb1
     - +0.5
     - -3.6
     - +0.8
   * - xb2
     - +1.1
     - -0.1
     - +1.3
   * - xb3
     - -0.2
     - -5.5
     - -7.5
   * - xb4
     - +3.8
     - +0.1
     - +11.3
   * - xb5
     - -4.5
     - +7.5
     - +15.5
   * - xb6
     - -0.2
     - -19.3
     - -3.7
   * - xt1
     - +0.6
     - +0.8
     - +2.2

In 930119 the tail diode xb6 sits 19.3 mV low (2.7 sigma), so vbn falls and
xt1 carries 4.8 times the diode's current instead of 6.7. xb5 adds a
threshold 13 mV above that of xb3, and the two cut the tail current to half
of nominal. In 930135 the pmos mirror is at fault. xb4 and xb5 sit 18.8 mV
and 23.0 mV above the diode xb3, so the core runs at 2.01 uA and the copy at
1.85 uA. The weak-inversion core (xb1, xb2) and the resistors contribute
little in either sample.

7.3 Runs that Show It
~~~~~~~~~~~~~~~~~~~~~

The kit draws mismatch for each device instance as ngspice expands the
netlist, and signoff fixes the draw of a sample with ``.option seed`` (the
sample's seed) and ``MC_MM_SWITCH`` = 1. In the extracted netlist each finger
is its own instance with its own draw. A MOSFET's draw ends up in its BSIM4
instance parameter ``delvto``, and a ``res_high_po`` resistor's in the body
and head resistances. A device's mismatch can therefore be removed in place
with ``alter`` of ``delvto`` to its nominal value, which leaves every other
draw as it was. Editing the netlist instead would reorder the draws. The runs
used the sample's own deck and extracted netlist from the run folder, one
ngspice thread each (``set num_threads=1`` in the folder's ``.spiceinit``),
and reproduce signoff's drop_mv exactly.

The drop with one device's or group's mismatch removed, at ss_cold, is listed
below in mV.

.. list-table::
   :header-rows: 1

   * - Mismatch removed from
     - 930119
     - 930135
   * - none (as drawn)
     - 57.18
     - 58.72
   * - xb1
     - 63.03
     - 57.16
   * - xb3
     - 66.81
     - 73.98
   * - xb4
     - 57.23
     - 70.67
   * - xb5
     - 63.76
     - 73.46
   * - xb6
     - 79.82
     - 62.68
   * - xb3, xb4 and xb5
     - 74.11
     - 104.09
   * - xb3 to xb6
     - 100.93
     - 109.90
   * - xb1 to xb6, xt1, xrb1 and xrb2
     - 112.32
     - 112.68
   * - every device
     - 111.89
     - 111.89

Removing the input pair, xc1, the load resistors or any other device changes
either sample by less than 0.6 mV. With the mismatch of the bias devices
alone (xb1 to xb6, xt1, xrb1 and xrb2) and every other device nominal, the
two samples give 56.96 and 58.29 mV, the whole shortfall.

Over all 200 samples at ss_cold, the logarithm of drop_mv fits a linear sum
of the threshold shifts of xb1 to xb6, xt1 and xc1 (each finger on its own)
and the resistance changes of xrb1, xrb2, xr1a and xr1b, with R squared of
0.992. The shares of the drop's variance are 45 % for xb3, 23 % for xb6,
12 % for xb5, 8 % for xb4, 3 % for xb1 and 2.5 % for xt1, and less than 1 %
for each of the rest. The drop moves by 2.2 % per mV of xb3, 1.5 % per mV
of xb6, and 1.2 % and 1.0 % per mV of xb5 and xb4.

The same removal was run on the offset bench at ss_cold. With the mismatch
of xb3 to xb6 removed, 930119 settles in the closed loop at +2.22 mV
instead of +10.04 mV, and 930135 gives -2.47 mV instead of +2.31 mV. A low
bias lowers the first stage's gain and lets the later stages' offsets
through, as in section 6.1, but in this draw the effect stays well inside
the offset row.

The operating points, the removal runs and the fit were run at ss_cold only.
At the other corners only the draw itself and one nominal margin run were
made. The noise, step and staircase benches were not run on this draw, and
no full sign-off run was made.

8. Hold, Start-up and Own Supply
--------------------------------

The figures of this section come from ``signoff sim signoff/fine.toml`` runs
of the named benches on the sources of commit 0aa34d5, extracted unless the
schematic is named.

8.1 Hold from SHIFT to START
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The capture head makes the three hold signals from SHIFT, START and SIGN
(HOLD = SHIFT and not START, HU = HOLD and SIGN, HD = HOLD and not SIGN), so
the comparator is held exactly while the level shift settles. HOLD shorts
the outputs of stages 1 and 2 through ``nfet_01v8_lvt`` switches of
1 um / 0.15 um. HU pulls a3 and HD pulls b3 down through a long
``nfet_01v8`` (0.42 um / 4 um), which tips the mirror stage to the side that
means "not crossed". Because the mirror stage slews slowly at ss_cold, HU
also pulls o5 low and HD pulls o4 low, so that on the comparator alone,
with ideal hold edges, OUT sits at its "not crossed" level at START at every
corner. In the fine quantizer a residue about 3.2 LSB on the wrong side of
SIGN leaves OUT at its crossed level at START at tt, ss_hot and ss_cold, so
that DONE rises 0.6 to 1.0 ns after START with code 3, before the plates
cross; the ff corners decide after the crossing (pending row
daeslope:ramp:wrong_side). A test with the output pulls alone, and
stage 3 balanced instead of tipped, let o4 drift back to the inverter
threshold after the release and decide residues up to -2.1 LSB within about
one tap on the schematic at tt. A tip copied from the bias (about 6.6 uA) instead of the long
pull-downs was too weak and decided residues up to 0 LSB early at ff_hot.

The hold bench (``benches/hold.sp``) leaves each of two comparators on two
floating top plates of 1060 kit MIM units, 0.5 LSB on the "not crossed"
side, and runs the hold as the fine quantizer does. The largest change of
the plates' difference from before SHIFT to 3 ns after START is listed
below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Kick with HU (LSB)
     - Kick with HD (LSB)
     - OUT at START
   * - tt
     - 0.023
     - 0.022
     - held
   * - ss_cold
     - 0.018
     - 0.017
     - held
   * - ss_hot
     - 0.017
     - 0.017
     - held
   * - ff_cold
     - 0.029
     - 0.029
     - held
   * - ff_hot
     - 0.029
     - 0.028
     - held

The kick stays under a third of the 0.1 LSB allowed. An earlier build of the
hold, without the output pulls, kicked by less than 0.001 LSB on the
schematic and by the same 0.017 to 0.029 LSB extracted, so the extracted
figure is the wiring's coupling of the hold lines into the inputs.

With the hold, the SHIFT to START lead is the settling of the top plates.
The convert bench measures it as the last time after SHIFT that the plates'
difference leaves 0.1 LSB of its value at START. With a 3 ns lead it was
1.69 ns at ss_cold and 1.49 ns at ss_hot on the extracted top level (the
level shift starts about 0.4 ns after SHIFT at tt, through the delay line's
logic). The lead is therefore 2.0 ns (``stage.HOLD_LEAD_NS``), against
4.22 ns of overload recovery before, and every transient bench takes it from
the sizing.

The staircase bench with the hold and the 2.0 ns lead drives HOLD, HU and HD
with ideal edges on the comparator alone. There it decides no residue at
START at any corner, in either direction, from -4 LSB up; the fine quantizer
does not (above). Its raw-curve
figures are listed below, rising and falling.

.. list-table::
   :header-rows: 1

   * - Corner
     - Monotonic
     - Widest raw code (LSB)
     - Own count for -4 to +12 LSB
     - L
   * - tt
     - yes, yes
     - 0.97, 1.16
     - yes, no (-2 and -1 LSB)
     - 28, 28
   * - ss_cold
     - yes, yes
     - 1.00, 1.12
     - yes, no (-4 and -3 LSB)
     - 35, 31
   * - ss_hot
     - yes, yes
     - 1.01, 1.23
     - yes, yes
     - 25, 23
   * - ff_cold
     - yes, yes
     - 1.07, 1.26
     - yes, no (-3 and -2 LSB)
     - 31, 33
   * - ff_hot
     - yes, yes
     - 1.21, 1.11
     - yes, no (-3 and -2 LSB)
     - 29, 35

The residues that share a count lie in the first taps after the release in
the falling direction, where HU has held the mirror stage fully on. The rows
that miss stand in ``signoff/pending``.

8.2 Start-up
~~~~~~~~~~~~

The start-up node st now rests high while EN is low and reaches the mirror's
gate through a switch that EN closes, so the core is pulled on at the first
edge of EN rather than after st has charged through a long device. The core
(xb1, xb2) is 4 um / 1 um and 16 um / 1 um, its resistor follows from the
EKV step between the two devices at 6.6 uA, and the core mirror (xb3 to xb5)
is 4 um / 1 um, which halves the drop's spread under mismatch (section 8.4).

The step bench now reads wake-up as the last time that the supply current
leaves 5 % of its final value on either side, and it prints the first time
that the current reaches 95 % as reach_ns. The figures are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wake-up, schematic (ns)
     - Wake-up, extracted (ns)
     - Ratio
     - Supply (uA)
     - Delay fall / rise (ns)
   * - tt
     - 16.4
     - 22.6
     - 0.72
     - 153
     - 2.17 / 2.16
   * - ss_cold
     - 18.9
     - 24.4
     - 0.77
     - 107
     - 6.18 / 7.97
   * - ss_hot
     - 17.9
     - 23.9
     - 0.75
     - 160
     - 2.59 / 3.07
   * - ff_cold
     - 14.1
     - 20.2
     - 0.70
     - 157
     - 1.88 / 1.62
   * - ff_hot
     - 13.4
     - 19.6
     - 0.68
     - 238
     - 2.27 / 1.40

The schematic now wakes faster than the extracted cell at every corner, and
``tests/test_wake.py`` runs the step bench on the schematic at ss_cold and
fails if it does not decide. The current reaches 95 % within 0.08 ns at
every corner, but it overshoots, so that the extracted cell draws 3.76 pJ in
the first 7.1 ns at tt against 1.96 pJ at its settled current, and it
settles slowly, because the bias loop and the tail reference node (vbn, on
the gates of every tail) settle with time constants of 2 to 5 ns once the
start-up lets go. The old cell, read the same way, took 14.7 to 18.0 ns
extracted (its 7.1 ns figure was the first 95 % crossing, which missed the
approach from above). Twelve variants of the start-up and the bias (core
size, mirror size, reference branch current, start-up strength and release
point, load drop, bias current, injection into the core instead of the
mirror) settled at their slowest corner in 13.4 to 23.1 ns extracted. The
injection into the core did not settle within 29 ns, and a reference branch
at three times the core current no longer decided at ss_cold. The quickest,
with twice the reference current and an earlier release, was not taken: its
one-LSB delay at ss_cold was 12.2 ns and its margin under mismatch was not
run.

The decision delay follows the bias. On an earlier variant at ss_cold a
one-LSB step 12 ns after EN decided in 4.5 ns against 6.5 ns settled, so the
plan's wake-up (delay within 0.1 tap of its settled value) is longer still.
A wake-up of about 24 ns at ss_cold does not fit the 50 ns period beside a
conversion of more than 20 ns, so the convert bench keeps its 7.1 ns lead
and the row stands in ``signoff/pending`` (daeslope:comparator:wake_settle).
The lever is to keep the bias gates at their operating voltages between
conversions, with the currents switched off and the gate nodes isolated; a
first trial with switches in the sources alone let the held nodes move by
up to 0.36 V through the floating sources.

The hand model of the wake-up counts the charging of the core's and the
tails' gates by the mirror while the start-up holds its gate down: 1.07 ns
at tt against 16.4 ns on the schematic. It leaves out the settling from the
overshoot, and the comparison is a listed miss (daeslope:case:hand_wake).

8.3 Power-down Tail
~~~~~~~~~~~~~~~~~~~

After EN falls, the step bench counts the charge drawn in the following
10 ns. It is 0.28 to 0.36 pC extracted (peak 0.69 to 1.17 mA) and 0.08 to
0.12 pC on the schematic. The power-down pulls q, o4, vbx and st to VDDA and
lets the stage outputs rise to their diodes, so most of this charge lands on
those nodes and their wiring. A count of that charge has not been made, so
the row stands in ``signoff/pending`` (daeslope:comparator:tail). The
standby current with EN low is 0.0001 to 0.144 uA, under the 1 uA row.

8.4 Rows Kept and a Fresh Mismatch Draw
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A fresh draw of 200 mismatch samples under seed 173 (seeds 1730001 to
1730200), which the project had not used, was run on the extracted cell one
corner at a time, for example::

    signoff sim signoff/fine.toml margin offset --corner ss_cold --samples 200 --seed 173 -j 4

The views were the same before and after the five runs. The figures are
listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset sigma (mV)
     - Offset least, greatest (mV)
     - Drop mean (mV)
     - Drop sigma (mV)
     - Least drop (mV)
     - Samples below 60 mV
   * - tt
     - 3.61
     - -7.94, 13.12
     - 126.8
     - 15.0
     - 85.99
     - 0
   * - ss_cold
     - 3.93
     - -8.18, 16.16
     - 99.3
     - 14.8
     - 59.10
     - 1
   * - ss_hot
     - 3.62
     - -7.39, 13.20
     - 162.6
     - 15.1
     - 120.95
     - 0
   * - ff_cold
     - 3.75
     - -8.91, 13.49
     - 100.7
     - 14.3
     - 62.68
     - 0
   * - ff_hot
     - 3.79
     - -9.10, 11.91
     - 165.8
     - 15.0
     - 125.19
     - 0

Every sample gave both figures, and none failed grossly: the greatest offset
is 16.2 mV, and the least drop is 59.10 mV, sample 1730050 at ss_cold, the
sample with the least drop at every corner. The longer core mirror cut the
drop's sigma from 22.4 mV (section 7.1) to about 15 mV, but the mean at
ss_cold fell from 111.9 to 99.3 mV with the lower bias current there (107 uA
against 110 uA), so one sample in 200 still misses 60 mV
(daeslope:comparator:margin_draw). The rows of the sign-off hold at every
corner in CI on a clean clone of commit 0aa34d5: noise_uv 166 to 275 uV rms,
offset_sigma_mv 4.15 to 4.60 mV over 40 samples, bias_margin at least
71.3 mV (ss_cold) over 40 samples, and standby_ua at most 0.144 uA.

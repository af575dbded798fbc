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
   * - VDDA
     - metal 4, at the left end of the comparator's supply line in channel A
   * - VXP, VXN
     - metal 5, on the top-plate lines below the slope array
   * - RST, SIGN, SHIFT, START, LAST0 to LAST4
     - metal 3, at the left end of their lines in channel B
   * - EN
     - metal 3, on the comparator's EN line at its lower edge
   * - T1 to T48, DONE
     - metal 2, on the capture's output pins at its upper edge

The taps of the delay line are the inner nets ``tap1`` to ``tap48``; the
ports T1 to T48 are the captured code.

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
across channel B; in channel A a metal 4 line takes VSS to the comparator's
far end and another brings the comparator's own supply VDDA from its port,
and the VSS strap runs down to the array's dummy ring. The capture's head
makes HOLD, HU and HD from SHIFT, START and SIGN, and they climb with the
comparator's output through channel A on metal 3 and metal 4 levels of
their own.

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
     - SHIFT + 2.0 ns (top plates settled under the comparator's hold, from the sizing)
   * - EN falls
     - at DONE
   * - code read
     - DONE + 2.5 ns
   * - RST rises, SHIFT and START fall
     - DONE + 3.0 ns

A bench controller latches DONE: it drops EN at once, and raises RST and
drops SHIFT and START 3 ns later, after the capture's outputs have settled;
with the code read 1 ns after DONE the ss corners read zero. The residue
reaches the top plates through an ideal switch from a source at VDD/2; the
first-stage CDAC is one kit ``cap_mim_m3_1`` of the array's unit size with
m = 1048 on each top plate, bottom plates held. Each conversion's LSB is a
quarter of its own level shift, read from the top plates before SHIFT and
before START, and its residue is printed in that LSB. Energy is the
integral of the power of VDDA, VDD, VREFP and VREFN from EN to EN one
period later, each supply from its own source and its part printed beside
the total (energy_vdda_pj for the comparator, energy_vdd_pj for the logic,
energy_vrefp_pj for the array), so the return at RST and any standing current over the rest of the
period are counted; the row is judged at 1.8 V. The comparator delay at
0.5 LSB is the time from the rise of the crossing step's tap (tap 5) to the
comparator's output edge, in the mean tap of taps 1 to 16 of the same
conversion.

The transient runs on the KLU solver with a charge tolerance of 1e-15 C and
the 0.1 ns step. At the default tolerance of 1e-14 C the step alone limits the
time points, and a conversion at ss_cold then shows its taps about 5 % late
and its decision 0.4 ns late against a run with a fixed 25 ps step; with
1e-15 C the decision lies within 0.03 ns of that run. These are ngspice runs
of one ramp conversion at ss_cold (4.0 LSB of sign 0) on commit b3123c3's
deck, with fixed steps of 100, 50 and 25 ps and with tolerances of 1e-15 and
1e-16 C, on 2026-12-21. The full form and the crossings below ran before this
change, at the default tolerance.

Rule R1 asks the datasheet for the RST width and the START-low time before
a new SHIFT. Neither minimum has been searched; the widths below are those
with which every second conversion of the full form gave its reference's
code at the five corners. They are shortest at ss_cold, where the top code
raised DONE 28.59 ns after SHIFT.

.. list-table::
   :header-rows: 1

   * - Requirement
     - Shown sufficient, ss_cold
   * - RST high, from 3 ns after DONE to 1 ns before the next SHIFT
     - 17.4 ns
   * - START low, from 3 ns after DONE to the next SHIFT
     - 18.4 ns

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
     - 0.5 LSB of sign 1, beyond the range of sign 0 (the top code), 0.5 LSB
       of sign 1 (the second conversion)
   * - energy
     - CI, at 1.8 V away from a corner's own supply
     - 32
     - beyond the range of sign 0
   * - full
     - ``convert_full``, outside CI
     - calibrated
     - 0.5 LSB of each sign, beyond the range and top bin of sign 0, 0.5 LSB
       of sign 1, beyond the range and top bin of sign 1, 0.5 LSB of sign 0

The top-bin residue is 12 - 1/64 LSB, in the top 1/32 LSB of the last bin;
the residue beyond the range is 13 LSB. The full form first applies the
level shift of each sign, with the comparator on, and sets its residues in
a quarter of that step (section 6.1 says how near that comes to the 1/32
LSB band).
The short forms set them in VDD / 1060, which is up to 9 % under the
extracted LSB, so their residue beyond the range is 14 of those, at least
12.8 LSB; at 13 it came to 11.90 LSB at ff_cold, inside the last bin, in
the sign-off run on the sources of commit 1554433. The full form's calibration run
then converts 11.125 LSB of each sign with DONE from the line's last tap,
48, and a residue beyond the range with DONE from tap 30. The capture counts
the taps that rose before DONE clocks it, so the probe's code less 30 is the
latency of the TL path in taps, 7 to 9. The part's L is chosen so that its
top code, L plus that latency, lies two above the later calibration code,
one above the top bin's lower edge (``daeslope.fine.convert.calibrated``).
The calibrate form runs these three conversions alone, with the LSB of the
level shift, and ``make last`` keeps each point's L and top code in
``daeslope/fine/last.toml``, a generated file: the five corners at their own
supply, the four ss and ff corners at 1.8 V for the energy row, and the
five crossings. A calibration code of 47 or 48 clips the top code at 48 and
fails the calibrate run, with L and the top code still printed.

Every conversion carries the codes that it may give. A residue beyond the
range must give the part's top code within one tap, the top-bin residue a
code from 1 to one above the top code, a residue inside the range a code
from 1 to one below the top code, and a second conversion the code of its
reference. Code 0 means that the comparator decided at START, and the top
code below the top bin that it never decided before tap L. The bench
prints each conversion's code beside the codes allowed, and another code
stops it with the conversion named, before it prints any figure. The
schematic fine quantizer at tt, whose comparator is not awake at SHIFT,
converts the beyond-range residue to code 1 with DONE 4.49 ns after SHIFT,
so ``signoff sim signoff/fine.toml convert --corner tt --schematic`` fails;
its log and those of the schematic at ss_cold and the extracted layout at tt
are kept in ``tests/cases/benches/`` and read by ``tests/test_convert.py``.

The short form's transient is shared with the ramp bench at the same corner
(the ramp datasheet, section 3.1), which takes its first conversion as the
anchor of sign 1 and its long conversion's taps. The deck keeps in memory only
the waveforms that its measures and the ramp bench read, which shortened a
single-conversion run at tt by 7 % and left every printed figure the same
(2026-12-21).

The short forms run at each point's L from ``daeslope/fine/last.toml``,
because of their cost: a single top-bin conversion at tt on commit ae1d591
took 171 s of one core for 670 time points (2618 transistors and 11850
capacitors), so the full form takes about half an hour a corner and cannot
run at five corners and their 1.8 V points within CI's hour on two cores,
and a calibration in each CI run would add two conversions a corner. At the
point's L a residue beyond the range raises DONE at tap L, the latest of
any residue of that part, and must give the top code within one tap (the
latency was timed from another DONE tap). The 1.8 V energy runs take the L
of their corner at 1.8 V.
The short forms leave out the top-bin residue and the second sign, which
only the full form converts. The table must be written again whenever the
layout changes; nothing in CI checks that it was (signoff/pending).

6. Results
----------

6.1 Full form
~~~~~~~~~~~~~

The full form ran at the five corners, each at its own supply, with
``signoff sim signoff/fine.toml convert_full -j 5`` on the sources of
commit d4a4ba4 (record in ``tests/cases/benches/convert_full.txt``). The
results are listed below; conversion time is the worst of the top-bin and
beyond-range conversions of both signs, and energy the worst conversion at
the corner's supply.

.. list-table::
   :header-rows: 1

   * - Corner
     - Calibration codes, sign 0 / 1
     - L
     - SHIFT to DONE (ns)
     - Energy (pJ)
     - Delay at 0.5 LSB, sign 0 / 1 (taps)
     - Second conversions
   * - tt, 1.8 V
     - 28 / 28
     - 30
     - 16.60
     - 22.01
     - 7.92 / 7.97
     - 16 as 16, 16 as 16
   * - ss_cold, 1.6 V
     - 32 / 32
     - 32
     - 28.59
     - 16.77
     - 7.34 / 7.38
     - 15 as 15, 15 as 15
   * - ss_hot, 1.6 V
     - 27 / 26
     - 29
     - 21.77
     - 18.22
     - 7.54 / 7.20
     - 15 as 15, 15 as 15
   * - ff_cold, 1.95 V
     - 29 / 29
     - 31
     - 13.68
     - 24.87
     - 8.41 / 8.62
     - 17 as 16, 16 as 16
   * - ff_hot, 1.95 V
     - 29 / 30
     - 32
     - 14.21
     - 30.05
     - 8.17 / 8.90
     - 17 as 17, 16 as 16

An earlier run of the same form on commit 01184cc, whose level-shift run
had the comparator off, set the residues in an LSB 0.4 % to 0.7 % larger; it
gave the same figures within 0.01 ns and 0.03 pJ at tt, ss_cold and ff_hot,
L = 30 with 22.38 ns at ss_hot and L = 32 with 13.97 ns at ff_cold, and
both second conversions right at every corner.

Only the ff corners meet the row of 15 ns. At ss_cold the calibration
residue of 11.125 LSB did not decide before tap 32 for either sign, so the
part's L lies beyond the 32 that LAST selects, as the staircase bench found
at three crossings (``doc/crossings.rst``). The calibration is sensitive to
its residue: with the residues set 0.4 % to 0.7 % apart, L moved by one at
ss_hot and ff_cold between the two runs.

Nine of the ten second conversions, 50 ns after a top code of the other
sign, gave the code of the same residue converted first. At ff_cold the
second conversion of sign 1 gave 17 where the first had given 16, with
DONE 9 ps later: the capture's clock met tap 17 on its edge. This is the
capture phase of rule R2, which is not built, and not a reset left undone;
the same happened at the crossing ss_cold_high (``doc/crossings.rst``).
The short form's row ``convert_second`` holds at the five corners in CI.

The top-bin residue is set in the LSB of the level-shift run, but each
conversion's own level shift gives another LSB, by up to 1.7 % between the
0.5 LSB and the top-bin conversions at ss_cold: the input pair's gate
capacitance follows the input. By the conversions' own LSB the top-bin
residue read 11.94 to 12.33 LSB, so the 1/32 LSB band of the plan is not
held; all those conversions ended by tap L, as DT1 expects of them.

The worst conversion's energy at each corner's own supply is 1.7 (ss_cold,
1.6 V) to 3.0 (ff_hot, 1.95 V) times the row of 10 pJ, which CI judges at
1.8 V. At tt the worst conversion takes 2.81 pJ from EN to SHIFT, 2.03 pJ
from SHIFT to START, 7.65 pJ from START to DONE and 9.50 pJ from DONE to the
end of the period. The last part holds the capture's clocking at DONE and
the reset of the taps, plates and capture; in the run read back below, the
period after the reset, 32 ns to 51 ns, added only 0.58 pJ. In a single top-
bin conversion at tt on commit ae1d591, whose supply current was read back,
the supply drew 180 to 240 uA from EN to START, most of it the comparator,
against the sizing's 144 uA.

The LSB from the level shift is 1.83 mV at tt, 7.9 % above VDD / 1060, so
each moving unit couples more charge to its top plate than one kit unit of
the CDAC holds; the extracted wiring of the array is the likely cause, and
it has not been separated yet.

6.2 Short form
~~~~~~~~~~~~~~

The short form ran in CI on a clean clone of commit 57f47db, pinned to two
cores, with the KLU solver and the 1e-15 C charge tolerance. The results are
listed below: conversion time at each corner's own supply, energy at 1.8 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - SHIFT to DONE (ns)
     - Energy at 1.8 V (pJ)
     - Delay at 0.5 LSB, sign 1 (taps)
     - Second conversion
   * - tt
     - 16.48
     - 20.70
     - 8.49
     - 16 as 16
   * - ss_cold
     - 27.77
     - 19.65
     - 7.51
     - 15 as 15
   * - ss_hot
     - 22.91
     - 21.84
     - 7.38
     - 15 as 15
   * - ff_cold
     - 13.35
     - 18.95
     - 9.18
     - 17 as 17
   * - ff_hot
     - 13.64
     - 22.92
     - 9.29
     - 17 as 17

Against the same form at the default charge tolerance (CI on c5483b7) the
conversions are 0.5 to 0.9 ns shorter and the energies 0.2 to 0.8 pJ lower.
The CI run on a clean clone of commit 2f33ae2, whose transient is shared with
the ramp bench, gave the same figures to the last printed digit, and every
conversion gave its expected code.

6.3 Short Form with the Held Comparator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The short form ran again in CI on a clean clone of commit 0aa34d5, pinned to
two cores, with the comparator held from SHIFT to START, a lead of 2.0 ns
instead of 4.22 ns, and VDDA, VDD and VREFP each on its own source. The
wake-up lead stays 7.1 ns (``doc/ct_comparator.rst`` section 8.2). The
results are listed below: conversion time at each corner's own supply, and
the energy at 1.8 V with its part on each supply.

.. list-table::
   :header-rows: 1

   * - Corner
     - SHIFT to DONE (ns)
     - Energy (pJ)
     - VDDA, comparator (pJ)
     - VDD, logic (pJ)
     - VREFP, array (pJ)
     - Plates settled after SHIFT (ns)
   * - tt
     - 14.27
     - 22.77
     - 9.15
     - 12.30
     - 1.32
     - 1.01
   * - ss_cold
     - 25.51
     - 21.49
     - 8.42
     - 11.62
     - 1.45
     - 1.67
   * - ss_hot
     - 20.62
     - 23.77
     - 10.24
     - 12.08
     - 1.45
     - 1.49
   * - ff_cold
     - 11.10
     - 21.29
     - 8.38
     - 11.71
     - 1.20
     - 0.75
   * - ff_hot
     - 11.44
     - 24.88
     - 11.00
     - 12.67
     - 1.21
     - 0.81

Every conversion is 2.2 ns shorter than in section 6.2, the lead saved, and
tt, ff_cold and ff_hot now meet the 15 ns row. The energy rose by 1.8 to
2.3 pJ: the new start-up lifts the bias at once and overshoots, and the
comparator draws about twice its settled current during the 7.1 ns lead
(3.98 pJ of wake-up energy at tt against 1.9 pJ before). The comparator's
part alone, 8.4 to 11.0 pJ, is about twice the plan's line of 4.5 pJ, and
the logic's 11.6 to 12.7 pJ three times its line of 4 pJ. The top plates
settle within 1.67 ns of SHIFT at ss_cold, inside the 2.0 ns lead at every
corner. The common-mode shift of the ramp bench fell to 0.68 to 0.77 LSB at
every corner (1.42 LSB at ss_cold before), so cm_shift_lsb now holds.

6.4 Short Form with One Buffer a Tap
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The delay line of one ``buf_1`` a tap, 48 taps, with its capture without
reset (``doc/delay_line.rst``), ran the short form in the sign-off run on the
sources of commit f7ee4ef (``signoff run signoff/fine.toml -j 4``), each
point at its own L and top code from ``daeslope/fine/last.toml``. The
results are listed below: conversion time at each corner's own supply, and
the energy at 1.8 V with its part on each supply.

.. list-table::
   :header-rows: 1

   * - Corner
     - L, top code
     - SHIFT to DONE (ns)
     - Energy (pJ)
     - VDDA, comparator (pJ)
     - VDD, logic (pJ)
     - VREFP, array (pJ)
     - Tap agreement
   * - tt
     - 31, 39
     - 11.26
     - 21.07
     - 8.32
     - 11.40
     - 1.36
     - 0.89 %
   * - ss_cold
     - 43, 48
     - missed
     - 20.30
     - 7.50
     - 11.31
     - 1.49
     - none
   * - ss_hot
     - 28, 37
     - 14.92
     - 22.37
     - 9.03
     - 11.84
     - 1.50
     - 2.08 %
   * - ff_cold
     - 33, 41
     - 9.14
     - 20.43
     - 7.74
     - 11.46
     - 1.24
     - 0.51 %
   * - ff_hot
     - 34, 42
     - 9.56
     - 23.81
     - 10.01
     - 12.54
     - 1.25
     - 1.13 %

At 1.8 V the points take their L from the calibration at 1.8 V (30 to 32).
At ss_cold, at 1.6 V, both conversions of 0.47 LSB of sign 1 raised DONE
0.93 ns after START with code 2, so the bench gave no figure there. The
comparator's held output had reached only 0.56 V by START, and the capture
read it as crossed. The hold bench, on the comparator alone, holds the same
output high at ss_cold. The likely difference is the output line: the
comparator was moved 60 um to the right so that its inputs clear the wider
logic, and its output now runs that much farther to the capture's decision
gate. The
fix is to keep the comparator in place and run the top-plate lines past the
logic on metal 5 over the comparator, which has no metal 4 or 5; it is not
built. The conversion_ns row is missed at ss_cold all the same: with L at
43, a residue beyond the range of either sign raised DONE well over 15 ns
after SHIFT on the extracted fine quantizer, in a run outside the project's
benches. At the other corners SHIFT to DONE meets the 15 ns row, ss_hot by
0.08 ns, and the energy row is missed everywhere, as listed in
``signoff/pending``.

Three changes were measured for the two rows, listed below.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - SHIFT to DONE (ns)
     - Energy at tt (pJ)
     - Run
   * - 1
     - two ``buf_1`` a tap, flip-flops with reset, L = 32 (section 6.3)
     - 14.27 tt, 25.51 ss_cold, 20.62 ss_hot
     - 22.77 (VDD 12.30)
     - CI on 0aa34d5
   * - 2
     - one ``buf_1`` a tap, 48 taps, flip-flops without reset, dummy loads;
       L two above the calibration code
     - 13.14 tt, 18.02 ss_hot, 10.57 ff_cold, 11.00 ff_hot
     - 21.79 (VDD 11.59)
     - short form on f7ee4ef's design before the probe
   * - 3
     - as 2, with L chosen so that the top code, not tap L, lies two above
       the calibration code
     - 11.26 tt, 14.92 ss_hot, 9.14 ff_cold, 9.56 ff_hot
     - 21.07 (VDD 11.40)
     - sign-off run on f7ee4ef
   * - 4
     - as 2, with a wake-up lead of 4.0 ns instead of 7.1 ns
     - 13.14 tt
     - 20.93 (VDDA 7.97 against 8.85)
     - short form at tt, outside the tree

Against attempt 1, one buffer a tap took 1.1 ns off SHIFT to DONE at tt and
2.6 ns at ss_hot although L rose from 32 to 39 and 37, and the choice of L
took another 1.9 and 3.1 ns. The energy fell by only 1.7 pJ
at tt: the logic's part, 11.4 pJ, fell 0.9 pJ although the line has half as
many buffers, because 48 flip-flops and 48 taps switch in every conversion
whatever L is, and the comparator's part fell by the time saved.

Meeting 10 pJ needs each part at the plan's line. The comparator draws
about 0.29 pJ a ns at tt and is on for the 7.1 ns wake-up lead, the 2.0 ns
lead and the slope, 8.3 pJ in all with its overshoot; at 4.5 pJ it would
have to be on for about 15 ns with no overshoot, which needs a start-up
that settles in about 3 ns (attempt 4 shows 0.28 pJ a ns of lead) or half
the current. The logic's 11.4 pJ is 2.8 times its line of 4 pJ. The
capture's flip-flops and their clock take about 2.6 pJ with 4 fF of wire a
node on kit cells (``doc/delay_line.rst``, section 5) and the 48 taps about
1.6 pJ, so the line alone, stopped at the top code, would still need the
clock's energy halved and the unit logic's wiring cut. Neither row is shown
out of reach by this, so no out_of_reach record is written.

7. Hand Check
-------------

``daeslope size`` prints the hand budget of the plan's section 3.6 for one
``buf_1`` a tap, each part against its line. The two points that the bench
is held to are compared below with the short form of section 6.4;
``tests/test_hand_check.py`` requires agreement within a factor of 1.5, so
that a factor of 2 fails.

.. list-table::
   :header-rows: 1

   * - Point
     - Hand
     - Bench
     - Ratio
     - Verdict
   * - SHIFT to DONE, ss_cold
     - 14.03 ns (L = 23, tap 0.501 ns)
     - missed, no figure (section 6.4)
     - none
     - miss
   * - same formula at the bench's L, tt, ss_hot, ff_cold, ff_hot
     - 9.27, 14.48, 7.01, 7.29 ns
     - 11.26, 14.92, 9.14, 9.56 ns
     - 1.21, 1.03, 1.30, 1.31
     - agrees
   * - energy, tt
     - 12.29 pJ
     - 21.07 pJ
     - 1.71
     - miss

The time has no bench figure at ss_cold to meet; at the bench's L the plan's
formula, lead plus L + 1 taps, agrees within 1.31, the rest being the DONE
path of 7 to 9 taps that the formula leaves out. The energy misses because
the hand counts the comparator at its sized current without the start-up's
overshoot and the logic as node capacitance with one wire figure a node.
Both misses are listed cases (strict expected failures) and rows of
``signoff/pending``.

8. Compute Budget
-----------------

CI must end within 60 minutes on two cores, 120 CPU minutes in all. The
plan's budget is listed below beside the CI run on a clean clone of commit
d6c894f, pinned to two cores with nothing else running, on 2026-12-21. That
run took 2926 s from start to end. The unit tests run beside the sign-off, so
their time is shared with it.

.. list-table::
   :header-rows: 1

   * - Item
     - Budget (CPU-min)
     - CI on d6c894f
   * - build of every view, pytest
     - 12
     - views about 2 min on one core; pytest 600 s beside the sign-off (272 s
       alone)
   * - DRC, LVS, extraction
     - 5
     - 55 s, 29 s and 29 s
   * - convert and ramp short forms, five corners
     - 50
     - 69.3 (convert 49.3, ramp 19.9)
   * - noise, offset, margin, standby, five corners
     - 8
     - not timed alone
   * - staircase short form, five corners
     - 8
     - 3.6
   * - planted faults
     - 12
     - 211 s on two cores
   * - PLL benches
     - 20
     - not built

The convert and ramp line is over its budget by 39 %. The CPU time of each
transistor bench at each corner is listed below, in seconds, as the benches
printed it. The convert bench's transient at the corner's own supply is the
shared one, and at tt its run at 1.8 V reads the same transient. An earlier
CI run on 2f33ae2, while a schematic run used a third core, took 3263 s and
gave the same figures to the last digit.

.. list-table::
   :header-rows: 1

   * - Corner
     - convert, shared transient (3 periods)
     - convert at 1.8 V (1 period)
     - ramp, own conversions (3)
     - staircase (ngspice)
   * - tt
     - 484
     - 0
     - 215
     - 44
   * - ss_cold
     - 452
     - 196
     - 246
     - 44
   * - ss_hot
     - 368
     - 177
     - 214
     - 39
   * - ff_cold
     - 459
     - 200
     - 278
     - 45
   * - ff_hot
     - 444
     - 180
     - 243
     - 41

A 50 ns period of the extracted block costs about 150 s of one core: about
1400 time points, a quarter of them rejected, four Newton iterations each,
with the load of the 2500 transistors taking two thirds of the time
(ngspice's own account of a single-period run at tt). The largest time step
and the Newton tolerances were tried on that run and rejected, because none
left the figures unchanged: a largest step of 0.2 ns and 0.5 ns moved DONE
by 3 ps and 19 ps, a relative tolerance of 2e-3 moved it by 0.5 ns, a charge
tolerance of 1e-14 C with a 0.05 ns step by 0.32 ns, and absolute tolerances
of 1e-10 A and 10 uV by 13 ps. Keeping in memory only the waveforms that the
measures read shortened the run by 7 % with every figure unchanged, and all
the decks now do so.

9. Open Items
-------------

- conversion_ns is over 15 ns at ss_cold and meets at ss_hot by 0.08 ns
  (section 6.4); energy_pj is over 10 pJ at every corner
  (``signoff/pending``).
- The part's L at ss_cold lies beyond 32.
- The hand budget misses both checked points.
- The ramp bench and the behavioural model are described in
  ``doc/ramp.rst``; the full convert form was not rerun with the 1e-15 C
  tolerance.

.. ----------------------------------------------------------------------------
.. crossings.rst   Comparator at the crossed corners
.. ----------------------------------------------------------------------------

Crossed Corners
===============

1. Corners
----------

The specification's five corners move transistors, passives, supply and
temperature together. The ranges also allow the crossings below, which are
kept in ``signoff/crossings.toml`` and run outside CI with
``signoff sim signoff/crossings.toml BENCH``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - sf_hot_low
     - sf
     - 1.6
     - 125
     - nominal
   * - fs_cold_high
     - fs
     - 1.95
     - -40
     - nominal
   * - ff_hot_low
     - ff
     - 1.6
     - 125
     - high
   * - ss_cold_high
     - ss
     - 1.95
     - -40
     - low
   * - tt_passives_high
     - tt
     - 1.6
     - -40
     - high

2. Comparator Results
---------------------

Only the comparator exists, so its noise and step benches are run on the
extracted netlist, from the sources of commit dbfb72c. The
offset row names its own five corners, so ``signoff sim`` runs it at those
only, and the crossings have no offset figure yet. The results are listed
below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Noise (uV rms)
     - Wake-up (ns)
     - Delay, falling (ns)
     - Delay, rising (ns)
   * - sf_hot_low
     - 296.7
     - 5.1
     - 2.0
     - 2.2
   * - fs_cold_high
     - 160.6
     - 2.0
     - 1.9
     - 1.9
   * - ff_hot_low
     - 287.4
     - 3.6
     - 2.5
     - 2.1
   * - ss_cold_high
     - 159.2
     - 3.4
     - 1.7
     - 1.8
   * - tt_passives_high
     - 175.3
     - 5.6
     - 3.2
     - 3.4

The worst noise, 297 uV at sf_hot_low, stays below the 440 uV row. The delay
at every crossing lies between the specification corners' 1.4 ns and 4.6 ns,
and tt_passives_high, with high resistors lowering the beta multiplier's
current, comes closest to ss_cold. The delay line's unit delay at the
crossings is not known until the delay line exists, so the ratio that sizes
the last tap L cannot be taken there yet. Rule R5 of ``doc/plan_changes.rst``
applies once it is.

3. Staircase at the Crossings
-----------------------------

The staircase bench's short form ran at the five crossings with
``signoff sim signoff/crossings.toml staircase``, on the extracted comparator
of commit f6f604a (the product design of ``doc/ct_comparator.rst``,
section 6.2). The sizing gives no tap at a crossing, so there the bench takes
the tap of a ten-tap chain of the drawn tap, two ``buf_1`` with their loads,
in ngspice at the crossing's process, supply and temperature. Such a chain
reads about 0.78 of the sizing's Liberty tap at tt, so the crossings' taps
are on the short side of the corners'. The results are listed below, with
the worse of the two slope directions and L as each part there would choose
it.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Tap (ns)
     - Narrowest code (LSB)
     - Widest code (LSB)
     - Line (tap)
     - D of +11.125 LSB (taps)
     - L
   * - sf_hot_low
     - 0.243
     - 0.136
     - 0.984
     - 2.55
     - 12.05
     - 30
   * - fs_cold_high
     - 0.168
     - 0.152
     - 0.961
     - 3.99
     - 16.18
     - 34
   * - ff_hot_low
     - 0.206
     - 0.150
     - 0.950
     - 3.86
     - 16.44
     - 34
   * - ss_cold_high
     - 0.216
     - 0.176
     - 0.993
     - 2.89
     - 10.90
     - 28
   * - tt_passives_high
     - 0.272
     - 0.134
     - 0.979
     - 2.68
     - 15.24
     - 33

The staircase rows fail at every crossing, as at the corners. A part at
fs_cold_high or ff_hot_low would need L = 34, beyond the 32 taps that LAST
selects, and tt_passives_high needs 33; this stands in ``signoff/pending``.
The run was repeated on the sources of commit 01184cc, whose comparator
carries the port lines of the top level (``signoff sim signoff/crossings.toml
staircase``): the narrowest code came to 0.125 to 0.160 LSB, the line to
2.09 to 4.00 taps, D of +11.125 LSB to 11.09 to 16.60 taps, and L to 30,
34, 34, 29 and 33 in the order of the table. The short ramp at the
crossings (rule R5) is not built.

4. Convert Bench at the Crossings
---------------------------------

The convert bench's full form ran at the five crossings with ``signoff sim
signoff/crossings.toml convert_full --corner sf_hot_low,fs_cold_high,
ff_hot_low,ss_cold_high,tt_passives_high -j 3`` on the sources of commit
c00c1f4, each on the extracted fine quantizer and with L from the part's own
calibration, as at the corners (``doc/fine_quantizer.rst``, section 5). The
results are listed below, each at the crossing's own supply. That run's
level-shift pass had the comparator off, and by the conversions' own LSB
its top-bin residue read 12.003 to 12.057 LSB, just above the last bin
(``doc/fine_quantizer.rst``, section 6.1, on how far that LSB may be
trusted).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Calibration codes, sign 0 / 1
     - L
     - SHIFT to DONE (ns)
     - Energy (pJ)
     - Delay at 0.5 LSB, sign 0 / 1 (taps)
     - Second conversions
   * - sf_hot_low, 1.6 V
     - 28 / 27
     - 30
     - 18.93
     - 17.78
     - 7.53 / 7.29
     - 15 as 15, 15 as 15
   * - fs_cold_high, 1.95 V
     - 30 / 30
     - 32
     - 15.01
     - 26.02
     - 8.68 / 8.93
     - 17 as 17, 16 as 16
   * - ff_hot_low, 1.6 V
     - 29 / 30
     - 32
     - 17.41
     - 18.46
     - 8.63 / 8.95
     - 17 as 17, 16 as 16
   * - ss_cold_high, 1.95 V
     - 27 / 26
     - 29
     - 17.32
     - 26.50
     - 7.03 / 6.93
     - 15 as 14, 15 as 15
   * - tt_passives_high, 1.6 V
     - 30 / 30
     - 32
     - 22.41
     - 15.78
     - 8.30 / 8.41
     - 16 as 16, 16 as 16

Every crossing misses conversion_ns, fs_cold_high by 7 ps, and energy_pj,
as the corners do. At ss_cold_high the second conversion of sign 1 gave 15
where the same residue had given 14 before the top code; both raised DONE
9.99 ns after SHIFT, 2 ps apart, so the capture's clock met tap 15 on its
edge, which is the capture phase of rule R2 rather than a reset left
undone. Each crossing's misses stand in ``signoff/pending`` as a row of its
own; none was made a corner of the sign-off, whose short form costs about
ten minutes of one core a corner.

5. One Buffer a Tap at the Crossings
------------------------------------

The delay line of one ``buf_1`` a tap, 48 taps long, was calibrated and
converted at the five crossings outside CI: ``make last`` ran the calibrate
form (``signoff sim signoff/crossings.toml calibrate``), and the short form
then ran with ``signoff sim signoff/crossings.toml convert --corner
sf_hot_low,fs_cold_high,ff_hot_low,ss_cold_high,tt_passives_high -j 4``,
both on the sources of commit f7ee4ef, each at the crossing's own supply.
The energy row's points at 1.8 V were not calibrated at the crossings, so
the bench refused them, and the energy is given at the crossing's own
supply. The results are listed below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - L, top code
     - Latency (taps)
     - SHIFT to DONE (ns)
     - Energy (pJ)
     - VDDA, VDD, VREFP (pJ)
     - Slope tap (ns)
     - Tap agreement
   * - sf_hot_low, 1.6 V
     - 29, 37
     - 8
     - 12.73
     - 16.89
     - 6.72, 9.09, 1.07
     - 0.290
     - 0.64 %
   * - fs_cold_high, 1.95 V
     - 33, 41
     - 8
     - 9.91
     - 24.58
     - 9.50, 13.50, 1.57
     - 0.196
     - 0.84 %
   * - ff_hot_low, 1.6 V
     - 34, 42
     - 8
     - 12.05
     - 17.45
     - 6.81, 9.47, 1.18
     - 0.240
     - 0.95 %
   * - ss_cold_high, 1.95 V
     - 27, 35
     - 8
     - 11.15
     - 24.62
     - 10.03, 13.13, 1.46
     - 0.267
     - 1.09 %
   * - tt_passives_high, 1.6 V
     - 33, 40
     - 7
     - 15.93
     - 15.88
     - 5.63, 9.08, 1.17
     - 0.351
     - 0.83 %

Every residue beyond the range gave its top code exactly, and the two kinds
of tap agree within 1.1 %. The largest top code, 42 at ff_hot_low, leaves
six taps of the line unused. Four crossings meet the 15 ns row; none meets
energy_pj. At tt_passives_high (-40 C, 1.6 V, passives high) the first
conversion of the run, 0.47 LSB of sign 1, raised DONE 0.70 ns after START
with code 2, and the same residue 100 ns later gave code 20, so the bench
failed on its second-conversion check. Most likely the comparator had not
settled by the first START of the run, 9.1 ns after EN rose; this was not
probed further. That crossing's SHIFT to
DONE is 15.93 ns. Both stand in ``signoff/pending``.

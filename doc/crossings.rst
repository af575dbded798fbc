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
The convert bench and the short ramp at the crossings (rule R5) are not built.

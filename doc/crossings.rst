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
extracted netlist at commit a418055. The offset row names its own five corners,
so ``signoff sim`` runs it at those only, and the crossings have no offset
figure yet. The results are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Noise (uV rms)
     - Wake-up (ns)
     - Delay, falling (ns)
     - Delay, rising (ns)
   * - sf_hot_low
     - 134.0
     - 5.9
     - 5.3
     - 4.3
   * - fs_cold_high
     - 62.9
     - 1.8
     - 2.9
     - 3.4
   * - ff_hot_low
     - 137.0
     - 4.0
     - 4.1
     - 4.7
   * - ss_cold_high
     - 66.9
     - 3.4
     - 3.1
     - 3.3
   * - tt_passives_high
     - 72.0
     - 6.0
     - 6.1
     - 6.3

The worst noise, 137 uV at ff_hot_low, stays far below the 440 uV row. The
decision delay at tt_passives_high, 6.3 ns, is as long as at ss_cold, because
high resistors lower the beta multiplier's current while the cold transistors
are not slow. The delay line's unit delay at that corner is not known until
the delay line exists, so the ratio that sizes the last tap L cannot be taken
yet. Rule R5 of ``doc/plan_changes.rst`` applies once it is.

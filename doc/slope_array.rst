.. ----------------------------------------------------------------------------
.. slope_array.rst   Slope capacitor array datasheet
.. ----------------------------------------------------------------------------

Slope Array
===========

1. Design
---------

``slope_array`` holds the 24 slope units of the fine quantizer, six pairs a
side, each a 2 um by 2 um ``cap_mim_m3_1`` (9.245 fF typical, 7.52 fF to
11.24 fF at the passive corners). The top plates of each side form one net,
VXP or VXN, which the first-stage CDAC shares. Every bottom plate is its own
net, driven by its capacitor driver between VREFP and VREFN.

The units sit on one pitch in four rows of six, in the row order positive,
negative, negative, positive, so that the centroid of each side lies on the
centre of the array. A ring of 24 dummy units surrounds them, with both plates
of every dummy tied to VSS.

2. Ports
--------

The ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - VXP, VXN
     - top plates of the positive and negative side, on metal 5 at the foot of
       each side's bus
   * - DP1 to DP12, DN1 to DN12
     - bottom plates of the units p1 to p12 and n1 to n12, on metal 3 where
       each unit's line leaves the top of the array
   * - VSS
     - dummy plates

Odd units rest on VREFP in the sampling state and even units on VREFN. The
role of each unit for each SIGN follows ``daeslope.fine.schedule.role_map``,
which ``daeslope size`` prints.

3. Layout
---------

The Magic script places the kit's device generator on a pitch of 8.74 um by
4.4 um. A metal 5 line in the gap above each active row joins its top plates,
and the lines of each side meet in a bus beyond the dummy column on that side;
both buses run down to the foot of the array, where the top level takes them.
The via to metal 5 is placed in the gap, on a metal 4 stub from the top-plate
pad, because the generator's own vias lie under the pad. The dummies are tied
on metal 4, plate to plate and cell to cell, around the ring.

Each bottom plate leaves the array on its own metal 3 line. Right of every
active column lies a lane of four lines, 0.92 um apart, one for each unit of
the column; a stub joins each plate to its line, and the line runs up through
the top dummy row. The top unit's line lies nearest the plates, so no stub
crosses another unit's line. The lane sets the pitch: its farthest line must
keep 1.34 um from the next column's top plate (capm.11). The lines end 0.6 um
above the top dummy row, on metal 2 tracks of the delay line above, so that
the top level joins each to its driver by a straight metal 2 line.

The array is 1887 um2 and is clean in DRC and LVS in the sign-off run
(``signoff run signoff/fine.toml --only drc,lvs``) on the sources of commit
d50d93f; its first drawing, on a pitch of 5.06 um with the plates labelled
inside the array, was 1129 um2 and clean at commit dbfb72c. The
planted fault ``tests/faults/dropped_unit.patch`` leaves one unit out of the
layout script, and LVS catches it in the same run.

# Planted Faults

## 1. Faults

Six faults of the fine stage are planted as patches in `tests/faults/`, each
applied to a copy of the project and never to the product. Three are planted
in the layout scripts, so that the drawn cell departs from its schematic, and
three in the sizing or the plan that both views share, so that schematic and
layout agree. The faults are listed below.

| fault | patch | planted in | caught by |
|---|---|---|---|
| input pair at half width | `half_width_pair.patch` | comparator layout script | lvs |
| one unit capacitor dropped | `dropped_unit.patch` | slope array layout script | lvs |
| two delay taps swapped | `swapped_taps.patch` | delay line layout script | lvs |
| input pair at half width | `sizing_half_width_pair.patch` | comparator sizing (width and fingers of the pair) | `convert_second` at tt (section 3) |
| one unit capacitor dropped | `sizing_dropped_unit.patch` | slope array's capacitor list (`xcp3`) | `convert_second` at ff_cold (section 3) |
| two delay taps swapped | `sizing_swapped_taps.patch` | delay line's slice order (taps 5 and 6) | not judged: its spec run was not made |

The three layout faults are `[[fault]]` entries of `signoff/fine.toml`, and
the sign-off's faults group caught all three in the CI run on a clean clone of
commit 57f47db (2026-12-21).

## 2. Sizing Faults in Both Views

Each sizing patch was applied to its own copy of the project, outside the
repository, the views were built with `make views`, and
`signoff run signoff/fine.toml --only drc,lvs,pex` passed drc, lvs and pex in
every copy, on 2026-12-21 between 06:10 and 06:15. Schematic and layout
therefore agree under each sizing fault, and only the spec table can see it.
`tests/test_faults.py` checks that each patch applies to the product and
reaches both views: the pair's width and fingers halve in the sizing and in
the drawn device, taps 5 and 6 trade places in schematic and drawn block
alike, and `xcp3` leaves the array while its lane stays.

## 3. The Spec Table's Verdict

The copies were made from the product at commit b3123c3, so their spec runs
used the benches of that commit: the convert bench on Sparse 1.3 at the
default charge tolerance, which equals the one of the CI run on 8cf0b75, and
an early ramp bench that is not the product's. A row catches a fault when it
passes on the product and fails with the fault. The verdicts are listed below.
The product's convert figures come from the CI run on 8cf0b75, its noise and
offset figures from the CI run on 57f47db, whose noise and offset decks are
those of 8cf0b75.

| fault | row | product | with the fault | verdict |
|---|---|---|---|---|
| sizing_half_width_pair | convert_second, tt | 16 after the top code, 16 before | 16 after, 15 before | caught |
| sizing_half_width_pair | noise_uv, worst corner | 248 uV (ff_hot) | 282 uV (ff_hot) | not caught, within 440 uV |
| sizing_half_width_pair | offset_sigma_mv, worst corner | 3.39 mV (ss_cold) | 4.07 mV (ss_cold) | not caught, within 7 mV |
| sizing_half_width_pair | conversion_ns, energy_pj, stair rows | over their rows | over their rows | cannot catch, the rows fail on the product |
| sizing_dropped_unit | convert_second, ff_cold | 17 after, 17 before | 16 after, 17 before | caught |
| sizing_dropped_unit | conversion_ns, tt | 17.37 ns | 17.37 ns | cannot catch, over the row on the product |
| sizing_swapped_taps | every row | | | not run |

Both catches come from the capture meeting a tap on its edge: the 0.5 LSB
residue lies close to a code edge, so a small change to the design moves one of
the two conversions across it. The row does not measure the fault itself, and
a design that moved the 0.5 LSB residue away from its edge would hide both
faults. The half-width pair raises the noise by 14 % and the offset by 20 %,
both within their rows, so the table passes it on every other row. The spec
run of the half-width copy (`signoff run signoff/fine.toml --only spec`,
06:22 to 07:56) ended with an error: two of its convert runs at ss_hot passed
the bench's 45 minutes while the machine was shared and were stopped. The run
of the dropped-unit copy was stopped at 09:06 during its ramp bench, after its
convert, noise and offset benches, so that the machine was free for CI; its
early ramp bench has no product run of the same version to compare with. The
swapped-taps copy was built and passed lvs, but its spec run was never
started.

A thermometer count does not see two swapped taps that drive equal units and
equal capture inputs, so the swapped-taps fault is expected to pass the table;
this was not run and is listed as open.

## 4. Open Items

- The sizing faults are not `[[fault]]` entries of `signoff/fine.toml`: their
  only catch is by `convert_second` through a capture edge, and each spec run
  takes an hour of two cores.
- The spec run of `sizing_swapped_taps` was not made, and those of the other
  two did not finish cleanly.

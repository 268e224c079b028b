# Guard-ring rule

The guard-ring rule is the project's own check of the MOS cells, because the kit's deck that
signoff runs has no such rule. It will be a KLayout Python script in this folder, written with
the first MOS cell (prim pair). This page holds its requirements until then.

## 1 Requirements

A cell passes only when all of the following hold.

1. Every MOS gate lies inside the hole of a closed ring of the right tap: ptap around NMOS, and
   ntap in NWell around PMOS.
2. Each ring is continuous in Activ, contacted, and covered by Metal1.
3. Each ptap ring, and every other substrate tap of the cell, has a path through metal and vias
   to the cell's vss pin. The substrate does not count as a path, because LVS and the
   extraction both short grounds that tap the substrate, so a ring left without its strap to
   vss would pass every other check.
4. Each ntap ring has a path through metal and vias to the cell's vdd pin.

The script prints each violation with its place in the cell's own um. A missing or unreadable
GDS, or a missing cell, is a failure.

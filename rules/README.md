# Guard-ring rules

The guard-ring rules are the project's own checks of the MOS cells, because the kit's deck that
signoff runs has no such rule. Each kind of ring has a KLayout Python script of its own in this
folder: the ptap ring rule (ptap_ring.py) for NMOS and the ntap ring rule (ntap_ring.py) for
PMOS. Both import rings.py, which reads the cell and holds the ring, contact, Metal1 and
metal-path checks and the command line they share.

## 1 Requirements

A cell passes only when all of the following hold.

1. Every MOS gate lies inside the hole of a closed ring of the right tap: ptap around NMOS, and
   ntap in NWell around PMOS.
2. Each ring is continuous in Activ, contacted, and covered by Metal1.
3. Each ptap ring, and every other substrate tap of the cell, has a path through metal and vias
   to the cell's vss pin. The substrate does not count as a path, because LVS and the
   extraction both short grounds that tap the substrate, so a ring left without its strap to
   vss would pass every other check.
4. Each ntap ring, and every other n-well tap of the cell, has a path through metal and vias
   to the cell's vdd pin. NWell is no path, for the same reason.

Each script prints every violation with its place in the cell's own um. A missing or unreadable
GDS, or a missing cell, is a failure.

## 2 ptap ring rule

The rule reads the GDS with the klayout.db module, flattens the named cell and merges each layer
before it checks anything. It is run from the repository's root.

    .venv/bin/python rules/ptap_ring.py build/pair.gds pair

### 2.1 Shapes

The rule derives the shapes of the following table from the drawn layers.

| Shape            | Derivation                                                                              |
|------------------|-----------------------------------------------------------------------------------------|
| NMOS gate        | GatPoly and Activ, not pSD, not NWell                                                   |
| ptap             | Activ and pSD, not NWell, not GatPoly (one merged polygon is one tap)                   |
| closed ptap ring | a ptap with at least one hole                                                           |
| ring contact     | a Cont wholly inside the ring's Activ                                                   |
| Metal1 loop      | a polygon of Metal1 clipped to the ring's Activ whose holes hold every hole of the ring |
| vss pin          | a metal polygon (datatype 0) under a `vss` text on datatype 25 of that metal            |

GatPoly is cut out of the ptap as in the kit's LVS deck, so a poly line across a ring opens it.
Metal1 is clipped to the ring's Activ before the loop is sought, so straps that leave the ring
and source fingers that reach into the hole neither close nor break the loop.

Only texts placed in the cell itself are read, because the labels of a PCell do not name the nets
of the cell that places it. The text must read `vss` exactly. A text on the drawing or pin
datatype is not accepted, because the kit's LVS deck attaches labels from datatype 25 alone
(`metal1_text = labels(8, 25)`). Pin shapes (datatype 2) are markers and are not read as metal.

### 2.2 Checks

A cell passes only when every check of the following table holds.

| Check             | Holds when                                                                                    |
|-------------------|-----------------------------------------------------------------------------------------------|
| Gate in a ring    | every NMOS gate lies wholly inside a hole of a closed ptap ring                               |
| Contacted         | every point of the ring's Activ lies within 1 um of a ring contact, in x and in y             |
| Covered by Metal1 | the ring has a Metal1 loop, and every ring contact lies wholly inside it                      |
| Strapped to vss   | every ptap, ring or not, has a Cont that overlaps both the tap and Metal1 joined to a vss pin |

A gate that touches the edge of a hole is inside it. The kit's ptap1 places its contacts at a
0.34 um pitch and no farther than 0.21 um from its Activ edges, well inside the 1 um reach.
A contact that only crosses the edge of the ring is no ring contact, but it still joins the
ring to Metal1, as it does in LVS.

Metal is joined to metal only by the vias of the following table. A via joins two metals only
when it overlaps both with some area, so a via that meets a metal edge to edge is no joint.

| Via     | Below     | Above     |
|---------|-----------|-----------|
| Via1    | Metal1    | Metal2    |
| Via2    | Metal2    | Metal3    |
| Via3    | Metal3    | Metal4    |
| Via4    | Metal4    | Metal5    |
| TopVia1 | Metal5    | TopMetal1 |
| TopVia2 | TopMetal1 | TopMetal2 |

Activ, GatPoly, NWell, the substrate and the Substrate marker (40/0) are never part of a path. A
tap is the end of a path and never a step in it, so a ring tied to vss only through the
substrate, or through another tap, fails. A cell without any ptap needs no vss text.

### 2.3 Output

Each violation is printed on a line of its own that starts with `ptap ring:`, followed by its
kind and the bounding box of the offending shape in um of the cell. The kinds are listed in the
following table.

| Kind                                          | Place                          |
|-----------------------------------------------|--------------------------------|
| `NMOS gate outside every closed ptap ring`    | the gate                       |
| `ring without contacts`                       | the ring                       |
| `ring Activ farther than 1 um from a contact` | each piece out of reach        |
| `ring without a closed Metal1 loop`           | the ring                       |
| `ring contact off its Metal1 loop`            | the contact                    |
| `ring with no metal path to vss`              | the ring                       |
| `substrate tap with no metal path to vss`     | the tap                        |
| `cell has no vss text`                        | the cell, when it holds a ptap |
| `vss text off its metal (Metal2)`             | the text, with its metal named |

A cell without its ring gives, for example:

    ptap ring: NMOS gate outside every closed ptap ring at (0.340, -2.105)-(4.340, -0.340) um

The planted fault guard_ring_removed is matched on `NMOS gate outside every closed ptap ring`.
The exit codes are given in the following table.

| Exit | Result              | Output                                                       |
|------|---------------------|--------------------------------------------------------------|
| 0    | pass                | one line on stdout, with the counts of gates, rings and taps |
| 1    | violations          | one line per violation on stdout, their count on stderr      |
| 2    | the rule cannot run | the reason on stderr and nothing on stdout                   |

The rule cannot run on wrong arguments, a missing or unreadable GDS, a missing cell, a cell
without shapes, or a crash of the script. tests/test_ptap_ring_rule.py draws each failing case
with klayout.db, next to a case just inside each limit.

## 3 ntap ring rule

The ntap ring rule reads and flattens the cell as the ptap ring rule does, and it is run from
the repository's root in the same way.

    .venv/bin/python rules/ntap_ring.py build/mirror_p.gds mirror_p

### 3.1 Shapes

The rule derives the shapes of the following table from the drawn layers. The ring contact,
the Metal1 loop and the reading of texts are those of section 2.1.

| Shape            | Derivation                                                                   |
|------------------|------------------------------------------------------------------------------|
| PMOS gate        | GatPoly and Activ and NWell, with or without pSD                             |
| n-type Activ     | Activ, not pSD, not GatPoly                                                  |
| ntap             | n-type Activ and NWell (one merged polygon is one tap)                       |
| ntap ring        | a polygon of n-type Activ with at least one hole that shares area with NWell |
| closed ntap ring | an ntap ring whose Activ lies wholly inside NWell                            |
| ring well        | the merged NWell polygon that holds a closed ntap ring                       |
| vdd pin          | a metal polygon (datatype 0) under a `vdd` text on datatype 25 of that metal |

Every gate in NWell is a PMOS gate here, because the ptap ring rule leaves all of them out.
Without pSD the Activ beside such a gate is an ntap of its own and must be strapped. A gate under
pSD outside NWell is checked by neither rule.

Rings are sought in n-type Activ before it is cut to NWell, so a ring that leaves NWell is still
found and reported. A ring of n-type Activ with no area in NWell is no ntap ring and is not
checked. The kit's ntap1 draws NWell only 0.24 um beyond its Activ, so a ring of placed ntap1
strips leaves the middle of its hole without NWell. The cell must draw one NWell over the ring
and its hole, or the PMOS well is not the ring's well.

### 3.2 Checks

A cell passes only when every check of the following table holds.

| Check             | Holds when                                                                                   |
|-------------------|----------------------------------------------------------------------------------------------|
| Gate in a ring    | every PMOS gate lies wholly inside a hole of a closed ntap ring and inside that ring's well   |
| Drawn in NWell    | the Activ of every ntap ring lies wholly inside NWell                                        |
| Contacted         | as in section 2.2, for every ntap ring                                                       |
| Covered by Metal1 | as in section 2.2, for every ntap ring                                                       |
| Strapped to vdd   | every ntap, ring or not, has a Cont that overlaps both the tap and Metal1 joined to a vdd pin |

A ring whose Activ meets the edge of NWell from inside is drawn in NWell. NWell shapes that
touch along an edge are one well. A PMOS gate on an island of NWell inside the hole lies in a
well that the ring does not tap, so it fails although it lies in the hole. A ring that leaves
NWell is no closed ntap ring, but its contacts and Metal1 are still checked.

Metal is joined only by the vias of section 2.2, with the same overlap. NWell, nBuLay, Activ,
GatPoly and the substrate are never part of a path, so a ring tied to vdd only through its well
and another ntap fails. A cell without any ntap needs no vdd text, and a cell without PMOS gates
or ntaps passes.

### 3.3 Output

Each violation is printed on a line of its own that starts with `ntap ring:`, followed by its
kind and the bounding box of the offending shape in um of the cell. The kinds are listed in the
following table.

| Kind                                             | Place                           |
|--------------------------------------------------|---------------------------------|
| `PMOS gate outside every closed ntap ring`       | the gate                        |
| `PMOS gate in an NWell apart from its ntap ring` | the gate                        |
| `ring Activ outside NWell`                       | each piece outside NWell        |
| `ring without contacts`                          | the ring                        |
| `ring Activ farther than 1 um from a contact`    | each piece out of reach         |
| `ring without a closed Metal1 loop`              | the ring                        |
| `ring contact off its Metal1 loop`               | the contact                     |
| `ring with no metal path to vdd`                 | the ring                        |
| `n-well tap with no metal path to vdd`           | the tap                         |
| `cell has no vdd text`                           | the cell, when it holds an ntap |
| `vdd text off its metal (Metal2)`                | the text, with its metal named  |

The kit's pmos with w=1.7u, l=4u and ng=2, placed without a ring, gives:

    ntap ring: PMOS gate outside every closed ntap ring at (0.340, 0.000)-(4.340, 0.850) um
    ntap ring: PMOS gate outside every closed ntap ring at (4.720, 0.000)-(8.720, 0.850) um

The exit codes are those of section 2.3. On a pass the one line gives the counts of PMOS gates,
closed ntap rings and n-well taps. tests/test_ntap_ring_rule.py draws each failing case with
klayout.db next to a case just inside each limit, and runs both rules on a cell that holds both
kinds of ring.

Primitive generators
====================

The generators are procedures of the Tcl package ``snofloor``, which Magic
loads from ``lib/`` with ``package require snofloor``. Each call
``snofloor::NAME cell {key value ...}`` draws one new Magic cell, labels its
ports on metal and returns a dictionary with the cell name, the port list and
the bounding box in um. Geometry is drawn in um on the 5 nm grid.

Every parameter is checked on entry. A value off the grid, below the kit's
minimum, of the wrong type, a missing parameter or an unknown key stops the
build with a message that names the parameter. So does a length that is not
finite (nan, Inf) or whose magnitude passes 10000 um, a count (fingers, rows,
dummies) above 1000, and a ``mos_array`` whose drawn outline would pass
10000 um on a side. Magic crashes once a coordinate passes about 5.4e6 um,
and these limits keep every build far inside that.

A signed-off cell is a parameter file ``cells/prims/NAME.params`` (the
generator's name and its parameter list) and a hand-written schematic
``cells/prims/NAME.spice``. ``cells/build.tcl`` runs the generator in a batch
Magic and writes ``build/gds/NAME.gds``; the schematic is written apart from
the layout, so LVS compares two independent descriptions.

guard_ring
----------

``snofloor::guard_ring cell box ?key value ...?`` draws a closed ring of tap
diffusion around the inner box ``{x1 y1 x2 y2}``. The ring is four
overlapping strips, each carrying a line of contacts, li1, mcon and a met1
strip, so the loop is closed in tap, li1 and met1 alike. An n-tap ring sits in
its own n-well with 0.18 um of enclosure on both edges, which the owner's well
meets on the inside. The net label is placed on the met1 of the bottom strip.

The cell name must start with ``guard_ring``, since the guard-ring check finds
rings by that name.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - ``box``
     - (required)
     - inner edge of the ring, at least 1 um on a side
   * - ``width``
     - 0.29
     - ring width in um, at least 0.29
   * - ``kind``
     - ``ptap``
     - ``ptap`` (substrate) or ``ntap`` (in an n-well)
   * - ``net``
     - ``vss``
     - net name of the ring

Example::

    snofloor::guard_ring guard_ring_p_demo {0 0 10 8} kind ptap net vss

Guard-ring check
----------------

``checks/guard_rings.py`` (``make check-rings``) reads the built GDS of each
cell with KLayout and judges every ring it finds. A ring is the tap loop of a
subcell whose name starts with ``guard_ring``, and the cell that places that
subcell is its owner. Each ring must meet the rules below, and every gate
(poly over diffusion) of a cell that holds devices must lie below some ring
owner. A block's outer ring, owned by the top cell while cells below it own
rings of their own, does not stand in for the ring of a primitive inside it.

.. list-table::
   :header-rows: 1

   * - Rule
     - Message on a failure
   * - The ring is one closed loop in tap, li1 and met1. A loop of strips that
       meet only at a corner is open.
     - ``ring open LAYER``
   * - The ring is tied along each of its four sides. Licon cuts that lie on
       both the tap and li1, and mcon cuts that lie on both li1 and met1, each
       form a row along every side. The clear space between neighbouring cuts
       of a row, and from each inner corner of the side to the nearest cut, is
       at most two pitches of that cut (0.68 um for licon, 0.72 um for mcon).
       Cuts in the corner squares count for both sides that meet there.
     - ``ring untied: no licon on the left side``, or ``ring untied: a gap of
       0.7 um in the licon row on the bottom side``
   * - The net label is text on the ring cell's own met1 (68/5 or 68/16) or
       li1 (67/5 or 67/16), placed on that layer's ring shape. Text elsewhere
       in the ring cell does not count.
     - ``no net label on the ring's own met1 or li1``
   * - The ring's kind follows from its implant. A p-tap ring lies wholly
       under psdm, an n-tap ring wholly under nsdm and in an n-well of its
       owner.
     - ``ring kind unknown``, ``n-tap ring in no n-well of its owner``
   * - A p-tap ring encloses every gate of its owner, inside its hole in all
       three layers.
     - ``gate outside ring LAYERS``
   * - An n-tap ring encloses every PMOS gate of its owner that lies in the
       n-well the ring sits in. A PMOS gate is a gate in an n-well.
     - ``PMOS gate outside ring LAYERS``
   * - Every PMOS gate of an owner lies inside some n-tap ring of that owner.
       NMOS gates need only the p-tap ring.
     - ``N PMOS gates of M outside every n-tap ring``

Sides are named in the ring cell's own coordinates. Other tap shapes inside a
ring are allowed, and each ring of a nested set is judged on its own, so a
double ring passes, and so does a CMOS cell whose p-tap ring surrounds
everything while its n-tap ring guards only the PMOS devices in their n-well.
A ring owned by an intermediate cell that holds no gates guards nothing, and
the check names that cell in the failure of the devices beside it, so that the
ring can be moved into the cell that holds them. A file that cannot be read,
with no top cell or several, ends the check with exit status 2, and a failed
rule with exit status 1.

A passing ring gives one line such as::

    ring guard_ring_p_pair_small in pair_small net vss: p-tap, closed in tap li1 met1, tied by licon mcon, 12 gates inside, pass

mos_array
---------

``snofloor::mos_array cell ?key value ...?`` draws rows of MOS fingers of one
flavour with shared diffusion. Fingers are named by capital letters, one
letter a device, and rows are separated by ``/``. Each pair of neighbouring
fingers shares its drain strip, so a row is written in pairs (``AABB`` or
``AABBBBAA``), and the strips between pairs carry the common source ``s``.
Every row ends in ``dummies`` dummy fingers at each side, with gate, source and
drain on ``s``; their gates are tied in li1 to the outer source strip.

The gates are contacted below each row, and each gate strap runs in met1 down
through a met2 bus for every gate net. The source and drain straps run in met1
up through the met2 buses of ``s`` and of each drain. Every strap crosses the
whole bus stack, so all devices carry the same wire lengths and the same vias,
and the order of the device buses turns over from row to row, so each device
has its vias nearest the fingers in half of the rows.
Vertical met1 trunks join the buses of all rows: the first, third and later
devices on the left, the others on the right, and the source outermost on both
sides. P-type flavours get an n-well over the diffusion; the owner ties it with
an n-tap ring.

The finger pitch is L plus 0.28 um, or the gate contact pad (at least 0.27 um
of poly) plus 0.21 um where L is short.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - ``flavour``
     - (required)
     - ``nfet_01v8``, ``nfet_01v8_lvt``, ``pfet_01v8`` or ``pfet_01v8_lvt``
   * - ``w``
     - (required)
     - finger width in um, from 0.42 to 10
   * - ``l``
     - (required)
     - gate length in um, at least 0.15 (0.35 for ``pfet_01v8_lvt``)
   * - ``pattern``
     - (required)
     - finger pattern, for example ``AABB/BBAA``
   * - ``dummies``
     - 1
     - dummy fingers at each row end, at least 1

.. list-table::
   :header-rows: 1

   * - Port
     - Net
   * - ``g`` + letter
     - gate of each device (``ga``, ``gb``)
   * - ``d`` + letter
     - drain of each device (``da``, ``db``)
   * - ``s``
     - common source, dummies included

Example::

    snofloor::mos_array m6 flavour nfet_01v8_lvt w 4 l 1 pattern AAAA/AAAA

pair_cc
-------

``snofloor::pair_cc cell ?key value ...?`` draws a matched pair on
``mos_array`` in a two-dimensional common-centroid pattern: two-finger units
in a checkerboard, where unit ``i`` of row ``r`` belongs to device A when
``r + i`` is even. The generator computes both centroids from the pattern and
stops if they differ. A P-type pair sits in its own n-well, tied to the common
source through an n-tap ring (``guard_ring_n_CELL``, net ``s``) that met1
bridges join to the source trunks; a p-tap ring (``guard_ring_p_CELL``) on the
substrate net surrounds it. An N-type pair has the p-tap ring only, and its
body is the substrate net. The ports are labelled on met1 pads in the top cell.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - ``flavour``, ``w``, ``l``, ``dummies``
     - as ``mos_array``
     -
   * - ``fingers``
     - (required)
     - fingers of each device, a multiple of twice ``rows``
   * - ``rows``
     - 2
     - rows of fingers, even
   * - ``ring``
     - 0.29
     - width of each guard ring in um
   * - ``net``
     - ``vss``
     - net of the p-tap ring

.. list-table::
   :header-rows: 1

   * - Port
     - Net
   * - ``da``, ``db``
     - drains
   * - ``ga``, ``gb``
     - gates
   * - ``s``
     - common source, and the n-well of a P-type pair
   * - ``vss`` (the ``net`` parameter)
     - p-tap ring and substrate; the body of an N-type pair

Example::

    snofloor::pair_cc pair_ota flavour pfet_01v8_lvt w 9.4 l 1 fingers 48 rows 6

Signed-off cells
----------------

.. list-table::
   :header-rows: 1

   * - Cell
     - Flavour
     - Each device
     - Rows
     - Area (um2)
   * - ``pair_ota``
     - ``pfet_01v8_lvt``
     - 48 fingers of W 9.4 L 1 (451.2 um)
     - 6
     - 2592.7
   * - ``pair_small``
     - ``pfet_01v8_lvt``
     - 4 fingers of W 2 L 0.5
     - 2
     - 201.1
   * - ``pair_nmos``
     - ``nfet_01v8``
     - 8 fingers of W 4 L 0.5
     - 2
     - 224.0

``pair_ota`` is the plan's input pair for 18 uA a side at gm/ID near 17. It is
drawn in six rows because Magic's latch-up rule LU.3 wants every p-diffusion
within 15 um of an n-tap, and four rows of 26 fingers put the middle of a row
further than that from the n-tap ring.

The schematics give each kit device ``mult`` equal to ``m``, since the kit sizes
its mismatch by ``mult`` alone. A schematic Monte Carlo of ``pair_ota`` at tt
gave an offset sigma of 5.44 mV with ``m`` only and 0.79 mV with ``mult``. A test in ``tests/schematics.test.tcl`` holds
every schematic to it.

DRC (KLayout deck and Magic's full rules), LVS and extraction pass for all
three cells in ``signoff run signoff/prims.toml``. Density and antenna rules
are not run on these cells. No bench measures ``pair_small`` and
``pair_nmos``; they are signed off for their layout only.

Characterisation
----------------

The bench ``pair`` (``bench/pair_char.sp``) runs on the extracted
``pair_ota``. An ideal 36 uA tail feeds the common source, the drains are held
at 0.4 V by the bench's own sources, and a high-gain loop moves the
differential gate voltage until both drain currents are equal. The offset is
the gate difference at balance, and gm/ID comes from a low-frequency ``.ac``
with the loop opened.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_hot_lv
     - ff_cold_hv
     - Limit
   * - ``pair_offset_sigma`` (uV, sigma of 30 fixed-seed samples)
     - 863.8
     - 869.1
     - 860.6
     - printed
   * - ``pair_gm_id`` (1/V at 18 uA)
     - 16.99
     - 15.29
     - 19.13
     - at least 15

The figures come from ``signoff run signoff/prims.toml`` in ``.ci/run`` on a
clean clone of commit d640ef6, and the same run on commit 15e0085 (after the
bus order was made to turn over from row to row) gave the same figures. The gm/ID limit follows the noise budget of the
OTA, which takes gm1 about 11 % under its tt figure at ss_hot_lv.

``checks/pair_char.tcl`` (``make check-pair``) compares two figures at tt with
independent estimates, and fails outside its band:

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Estimate
     - Band
   * - offset sigma
     - 863.8 uV
     - 725.0 uV from Pelgrom, sqrt(2) AVt / sqrt(W L) with AVt = 10.89 mV um
       and W L = 451.2 um2 (ratio 1.19)
     - ratio 0.6 to 1.6
   * - gm/ID
     - 16.99 /V
     - 16.995 /V from one kit device (W 9.4, L 1, m 48) at 18 uA and the same
       VSD, read from its own operating point
     - 15 %

The kit's AVt is the threshold sigma of one device, so the difference of the
two devices carries sqrt(2) times it. The bench also sees the current-factor
mismatch, which the estimate leaves out.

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

    snofloor::pair_cc pair_ota flavour pfet_01v8_lvt w 9.4 l 1.5 fingers 64 rows 16

mos_block
---------

``snofloor::mos_block cell ?key value ...?`` draws a ``mos_array`` of any
pattern in the rings that ``pair_cc`` draws round its pair: a P-type array
sits in its own n-well, tied to its source strips through an n-tap ring
(``guard_ring_n_CELL``, net ``s``), inside a p-tap ring on the substrate net;
an N-type array has the p-tap ring only. The OTA's own devices (the bias
mirrors, the tail, the PMOS cascodes, the ``vbpc`` diode, M6, M7, Rz and the
two diodes that set the gate of Rz) are drawn with it. ``pair_cc`` and
``mos_block`` share the ring code (``snofloor::ringed_array``).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - ``flavour``, ``w``, ``l``, ``pattern``, ``dummies``
     - as ``mos_array``
     -
   * - ``ring``
     - 0.29
     - width of each guard ring in um
   * - ``net``
     - ``vss``
     - net of the p-tap ring

The ports are those of ``mos_array`` and the ring's net, on met1 pads in the
top cell. Every device has an even finger count, since neighbouring fingers
of one device share their drain strip.

Example::

    snofloor::mos_block ota_tail flavour pfet_01v8 w 7.25 l 1 pattern AAAAAA/AAAAAA/AAAAAA

Wiring
------

``snofloor::wire level points ?width?`` paints a Manhattan path on metal
``level`` (1 to 5) through the points, each leg horizontal or vertical, a
half width past each point. The default widths are 0.26 um on met1 and met2,
0.4 um on met3 and met4 and 1.6 um on met5. ``snofloor::via x y low high``
stacks the contacts from metal ``low`` up to metal ``high`` at a point, with a
landing pad on every level (0.36 um on met1, 0.38 um on met2, 0.5 um on met3,
0.6 um on met4 and 1.6 um on met5, large enough for the enclosure and area
rules of each). The OTA's layout uses both for its top-level wiring.

cap_mim_array
-------------

``snofloor::cap_mim_array cell ?key value ...?`` draws an array of
``sky130_fd_pr__cap_mim_m3_1`` units of one size. The pattern assigns each
unit to a capacitor, one capital letter a capacitor, with rows separated by
``/`` and the first row at the bottom. The generator adds one full ring of
dummy units around the pattern, both plates of each tied to the ``dummy`` net,
and stops if the centroid of any capacitor lies off the centre of the pattern
in x or y.

Each unit is a met3 bottom plate with the capm and its mimcc above it and a
met4 pad over the capm. Interleaved top plates cannot all be joined in met4
without crossings, and Magic does not stack a via4 on a mimcc, so each unit's
met4 runs on beside the capm as a strip that carries a via4 up to a met5 bus of
its capacitor in that row. Met4 trunks on the right join the met5 buses. The
bottom plates drop through via2 to met2 buses in the left margin of each unit,
since met3 straps would come within 1.34 um of another capm (capm.11), and
met3 trunks on the left join those buses. Every unit of a capacitor has the
same vias and strips. The met5 buses cover every row of the array, so the level
above cannot route over it. The cell has no guard ring and no substrate tie,
since it holds no device with a gate, so the block that places it ties the
substrate.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - ``w``, ``l``
     - (required)
     - capm size of one unit in um along x and y, from 1.0 (capm.1) to 30
   * - ``pattern``
     - (required)
     - unit pattern, for example ``BBBBB/BABAB/BBABB/BABAB/BBBBB``, at most
       1000 units
   * - ``dummy``
     - ``vss``
     - net of the dummy ring

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - ``t`` + letter
     - met4
     - top plate of each capacitor (``ta``, ``tb``)
   * - ``b`` + letter
     - met3
     - bottom plate of each capacitor (``ba``, ``bb``)
   * - ``vss`` (the ``dummy`` parameter)
     - met3
     - both plates of every dummy unit

In a schematic the top plate comes first, as Magic extracts it, and each
capacitor is one kit device whose ``mult`` equals its unit count ``m``.

Example::

    snofloor::cap_mim_array cap_ratio w 10 l 10 pattern BBBBB/BABAB/BBABB/BABAB/BBBBB

res_xhigh_array
---------------

``snofloor::res_xhigh_array cell ?key value ...?`` draws
``sky130_fd_pr__res_xhigh_po`` units side by side in one row inside a closed
p-tap ring (``guard_ring_p_CELL``). Each unit is a uhrpoly body of the given
width and length with a 2.16 um xpc head at each end, and the units sit at the
precision resistors' spacing of 0.21 um. The pattern assigns each unit to a
resistor, one capital letter a resistor, and ``dummies`` dummy units are added
at each end with both heads on the ring net. The generator stops if the
centroid of any resistor lies off the centre of the row.

In series, the units of one resistor are joined head to head in the order of
the row, top and bottom ends in turn. In parallel, all bottom heads of a
resistor are joined and all top heads are joined. The joins run in met1
tracks above and below the row, each reached from its heads by li1 straps,
and a track takes the level nearest the heads that is free over its whole
span. Short joins are placed first, so a join that crosses other units passes
outside them. Magic extracts a unit as ``sky130_fd_pr__res_xhigh_po_0pNN``
after its width, with l equal to the drawn body plus 0.16 um.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - ``w``
     - (required)
     - unit width in um, one of 0.35, 0.69, 1.41, 2.85 and 5.73
   * - ``l``
     - (required)
     - drawn body length of one unit in um, at least 0.35
   * - ``pattern``
     - (required)
     - one row of resistor letters, for example ``AAAABBAAAA``, at most 1000
       units
   * - ``connect``
     - ``series``
     - ``series`` or ``parallel``, for every resistor of the array
   * - ``dummies``
     - 1
     - dummy units at each end, at least 1
   * - ``ring``
     - 0.29
     - width of the p-tap ring in um
   * - ``net``
     - ``vss``
     - ring, substrate and dummy net

.. list-table::
   :header-rows: 1

   * - Port
     - Net
   * - letter + ``1``
     - first end of each resistor (``a1``, ``b1``): the bottom head of its
       first unit, or the bottom join in parallel
   * - letter + ``2``
     - other end of each resistor (``a2``, ``b2``)
   * - ``vss`` (the ``net`` parameter)
     - p-tap ring, substrate terminal of every unit and the dummies

The least drawn length is 0.35 um, although the kit's least device length of
0.5 um would allow 0.34 um of drawn body, because Magic's 0.35 um width rule of
uhrpoly holds along the body too. The schematics of ``res_ratio39`` and
``res_unit`` are typed out by ``cells/prims/res_schematics.tcl`` from the
parameter files, one kit device line a unit.

Example::

    snofloor::res_xhigh_array res_unit w 0.69 l 3.84 pattern AAAAAAAA

mirror_cascode
--------------

``snofloor::mirror_cascode cell ?key value ...?`` draws a cascoded NMOS current
mirror of two legs inside a closed p-tap ring. The bottom devices are one
``mos_array`` in a common-centroid pattern (``BBAAAABB`` for 1:1, with the
dummies at the row ends), their gates strapped to ``g`` and their sources on
the rail, which is bridged onto the ring in met1. Each cascode leg is a
``mos_array`` of its own, since a shared diffusion strip would join the two
cascode sources, and the cascode gates are strapped to ``gc``. The bottom
drains, the cascode sources and the cascode drains are separate ports, and the
diode connection is made outside the cell, so a chopper can sit between any of
them. The generator stops if any array lies further than 14.9 um from the
ring's tap contacts, inside Magic's latch-up rule.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - ``flavour``
     - (required)
     - ``nfet_01v8`` or ``nfet_01v8_lvt``
   * - ``w``, ``l``
     - (required)
     - finger size of the bottom devices in um
   * - ``cascode_w``, ``cascode_l``
     - (required)
     - finger size of the cascodes in um
   * - ``fingers``
     - (required)
     - fingers of the reference leg, bottom and cascode alike
   * - ``ratio``
     - 1
     - the output leg has ``ratio`` times the fingers
   * - ``rows``, ``dummies``, ``ring``, ``net``
     - 1, 1, 0.29, ``vss``
     - rows of the bottom array, dummies at each row end, ring width, rail

.. list-table::
   :header-rows: 1

   * - Port
     - Net
   * - ``d1``, ``d2``
     - bottom drains of the reference and the output leg
   * - ``s1``, ``s2``
     - cascode sources
   * - ``o1``, ``o2``
     - cascode drains
   * - ``g``, ``gc``
     - bottom gates and cascode gates
   * - ``vss`` (the ``net`` parameter)
     - rail and p-tap ring

Example::

    snofloor::mirror_cascode mirror_ota flavour nfet_01v8_lvt w 6.75 l 3 cascode_w 5 cascode_l 1 fingers 8 ratio 1

chopper
-------

``snofloor::chopper cell ?key value ...?`` draws the CMOS cross-coupled
chopper quad: four transmission gates, straight (``a`` to ``x`` and ``b`` to
``y``) while ``s`` is high and crossed (``a`` to ``y`` and ``b`` to ``x``) while
``c`` is high. The four NMOS switches share one row and the four PMOS switches
another, and neighbouring fingers of different switches share the strip between
them. The NMOS row runs ``a x b y a`` and then its mirror ``a y b x a``, the
PMOS row the same with ``a`` and ``b`` swapped, so with an even finger count
all four switches of a type share one centroid and each has as many fingers one
way round as the other. Every gate is strapped through the buses of ``s`` and
``c`` (or ``sb`` and ``cb``) below its row, and every strip strap crosses the
whole bus stack. The shorted dummies sit on diffusion of their own at each row
end, since a dummy on the switch diffusion would join a signal strip to the
rail through an off device. A p-tap ring on ``vss`` encloses the cell, and an
n-tap ring on ``vdd`` the PMOS in their n-well.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - ``nmos_w``, ``nmos_l``
     - (required)
     - finger size of the nfet_01v8_lvt switches in um
   * - ``pmos_w``, ``pmos_l``
     - (required)
     - finger size of the pfet_01v8_lvt switches in um (L at least 0.35)
   * - ``nmos_fingers``, ``pmos_fingers``
     - (required)
     - fingers of each switch, 1 or even
   * - ``ring``, ``dummies``
     - 0.29, 1
     - ring width and dummies at each row end

The ports are ``a b x y`` on met1 pads, ``s`` and ``sb`` at the left ends of
their gate buses and ``c`` and ``cb`` at the right ends (met2), and ``vdd`` and
``vss`` on their rings.

Example::

    snofloor::chopper chopper_in nmos_w 6 nmos_l 0.15 nmos_fingers 2 pmos_w 5 pmos_l 0.35 pmos_fingers 4

clock_driver
------------

``snofloor::clock_driver cell ?key value ...?`` draws the chopper clock of the
OTA: a static master-slave flip-flop of transmission gates and inverters that
divides ``clk`` by two, a cross-coupled NOR pair with a delay stage in each arm
that sets the non-overlap gap, and a two-inverter buffer for each of ``p1``,
``p1b``, ``p2`` and ``p2b``. Each delay stage is an inverter whose long NMOS
pulls a MIM capacitor down, so only the falling edge of the delay node is slow
and only the turn-on of the other phase waits for it.

Every device is a single finger in one NMOS row (``nfet_01v8``, L 0.18) and
one PMOS row (``pfet_01v8``, L 0.15) in an n-well, with diffusion shared only
where the nets are (the two transmission gates on ``master``, the series PMOS
of each NOR). Between the rows runs a channel of met2 tracks, one for each net
on two strips or more. The NMOS straps are met1, and the PMOS straps drop
through stacked vias into met3, so they cross the n-tap ring and the tracks
without opening the ring. All straps sit on one grid of 0.64 um slots, so an
NMOS and a PMOS via on one track either stack or stand a slot apart. The two
MIM capacitors sit to the right of the rows, each centred on its delay track,
with the top plate on the delay net and the bottom plate on ``vss``. A p-tap
ring on ``vss`` encloses the cell and an n-tap ring on ``vdd`` the PMOS row.
The stage sizes are those of the schematic and are fixed in the generator.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - ``delay_l``
     - 4
     - L of the long NMOS of each delay stage in um
   * - ``cap_side``
     - 4
     - side of each delay MIM in um, 1 to 30
   * - ``ring``
     - 0.29
     - ring width in um

The ports ``clk p1 p1b p2 p2b`` are met2 pads at the ends of their tracks, and
``vdd`` and ``vss`` are on their rings. The storage nodes ``master``,
``slave``, ``nor1`` and ``nor2`` carry plain labels on their tracks, so the
extracted netlist keeps their names for ``.nodeset`` and ``.ic``.

Example::

    snofloor::clock_driver clock_driver delay_l 4 cap_side 4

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
     - 64 fingers of W 9.4 L 1.5 (601.6 um)
     - 16
     - 5552.5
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

``pair_ota`` is the OTA's input pair for 18 uA a side at gm/ID near 17. Its L
of 1.5 um follows the first stage's gain (finding 11): at L 1 the OTA's A1
came out 6 dB to 7 dB lower, and L 2 with 48 fingers gave gm/ID 14.7 at
ss_hot_lv, under the row's 15. It is drawn in sixteen rows because Magic's
latch-up rule LU.3 wants every p-diffusion within 15 um of an n-tap, which the
n-tap ring round the pair must provide, and a trial at L 2 in eight rows put
the middle of a row further than that from the ring.

The schematics give each kit device ``mult`` equal to ``m``, since the kit sizes
its mismatch by ``mult`` alone. A schematic Monte Carlo of ``pair_ota`` at tt
gave an offset sigma of 5.44 mV with ``m`` only and 0.79 mV with ``mult``. A test in ``tests/schematics.test.tcl`` holds
every schematic to it.

The passive cells are these.

.. list-table::
   :header-rows: 1

   * - Cell
     - Units
     - Pattern
     - Area (um2)
   * - ``cap_miller``
     - 32 of W 10 L 10, about 7 pF for the OTA's Cc and the filter of vbp
     - ``AAAAAAAA/AAAAAAAA/AAAAAAAA/AAAAAAAA``
     - 8394.7
   * - ``cap_ratio``
     - A of 5 and B of 20, of W 10 L 10 (1 pF and 4 pF)
     - ``BBBBB/BABAB/BBABB/BABAB/BBBBB``
     - 7241.5
   * - ``res_ratio39``
     - A of 78 and B of 2, of W 0.69 and drawn L 3.84, in series
     - 39 A, ``BB``, 39 A
     - 890.1
   * - ``res_unit``
     - 8 of W 0.69 and drawn L 3.84, in series
     - ``AAAAAAAA``
     - 122.4

The mirrors are ``mirror_ota`` (1:1, eight fingers of W 6.75 L 3 and eight
cascode fingers of W 5 L 1 a leg, 1426.6 um2, 64.09 um by 22.26 um), the
OTA's first-stage load, and ``mirror_ratio4`` (1:4, two and eight fingers,
1495.4 um2). The load was W 36 L 2 (four fingers of W 9, 821.9 um2) until
the offset-terms study of the OTA (its chopped-offset document, section
Remedy) took it to 2.25 times the gate area at the same W/L, which shrinks
the square of its mismatch. The generator gives each leg as many cascode
fingers as bottom fingers, so the cascodes keep their W 40 in fingers of
W 5. Three two-finger units a leg share no centroid in one row or in three,
which ruled out six fingers a leg in both sizes. Its extracted netlist holds
38 devices: eight bottom and eight cascode fingers a leg, and a dummy at each
end of the bottom row and of each cascode row. A trial build of the W 36
``mirror_ota`` in two rows passed the generator's latch-up limit but took
958.0 um2, so both mirrors are drawn in one row. The area of ``mirror_ota``
comes from ``signoff run signoff/prims.toml`` in ``make`` on commit 5c074d4,
that of ``cap_miller`` (123.18 um by 68.15 um) from the same command on
commit af8db51.

The choppers are ``chopper_in`` (CH1: NMOS of 2 fingers of W 6 L 0.15 and
PMOS of 4 fingers of W 5 L 0.35 a switch, 433.1 um2) and ``chopper_out`` (CH2
and CH3: one finger of W 2 L 0.15 and of W 4 L 0.35 a switch, 200.7 um2). With
one finger a switch the four switches of ``chopper_out`` sit side by side and
share no centroid.

``clock_driver`` draws 54 devices and two MIM capacitors of 4 um by 4 um in
1979.6 um2 (70.35 um by 28.14 um). Its slave latch has a complementary node
``slave_n``, taken from ``master_fb`` through a transmission gate of its own
and loaded by an unused inverter as ``slave`` is loaded by ``slave_b``, so
that both NOR inputs switch one gate after ``clk`` with equal loads (design
review B18).

The dummy ring holds 28 units in ``cap_miller`` and 24 in ``cap_ratio``, and
each resistor row has one dummy at each end. A single unit of B cannot share
the centre of an even row, so
``res_ratio39`` sets its 39:1 ratio with two units of B at the centre and 39
units of A on each side.

DRC (KLayout deck and Magic's full rules), LVS and extraction pass for all
twelve cells in ``signoff run signoff/prims.toml``, and the guard-ring check
passes on each. Density and antenna rules are not run on these cells. No bench
measures ``pair_small`` and ``pair_nmos``; they are signed off for their
layout only.

Merged extraction
-----------------

``pair_ota``, ``mirror_ota`` and ``chopper_in`` are signed off on their
extracted netlist with parallel fingers merged, which the OTA's benches need
to fit CI once they run on its extraction (design review, finding 20; the CI
time document, section Cost of the extracted offset bench). ``make merged``
runs ``signoff extract signoff/prims.toml pair_ota mirror_ota chopper_in -D
merged=``, where the empty ``merged`` makes ``signoff`` extract the cells
itself, and then ``cells/merge_fingers.tcl`` on each into ``build/merged/``,
to which ``extracted`` points in ``signoff/prims.toml``.

The merge joins the transistor lines of one model with the same gate and
bulk nets, the same two source and drain nets in either order, and equal W,
L and every other parameter but the junction's ``ad``, ``as``, ``pd`` and
``ps``. The merged device carries ``mult`` and ``m`` equal to the count of
its fingers, since the kit sizes its mismatch by ``mult``, and on each of its
two nets the group's total junction area and perimeter divided by the count,
so that every net keeps its junction exactly. Every other line (the wiring
capacitance, the passive devices) passes unchanged. The script reads its
output back and fails if any net's junction or the count of fingers moved.
Magic's own ``ext2spice merge conservative`` was not used: on ``pair_ota``
it multiplied the tail diffusion that Magic hangs on one dummy by 32, 9644 um2
of junction against 526.4 um2, and wrote ``M`` without ``mult`` (design
review B28).

.. list-table::
   :header-rows: 1

   * - Cell
     - Transistor lines, unmerged
     - Merged
     - Merged devices
   * - ``pair_ota``
     - 160
     - 3
     - A and B of 64 fingers each, the 32 dummies
   * - ``mirror_ota``
     - 22 (W 36 L 2), 38 since 5c074d4
     - 7
     - the two bottom devices and two cascodes of 4 fingers each, and three
       dummy pairs (the bottom row's on ``vss``, each cascode row's on its
       source)
   * - ``chopper_in``
     - 28
     - 10
     - the eight switches, and an NMOS and a PMOS dummy pair

In ``signoff run signoff/prims.toml`` of ``make`` on commit cc46d82, drc, lvs
and pex passed on all twelve cells with the three merged netlists, and the
wiring capacitance that pex reads was the same as on the unmerged ones
(1143.45 fF in ``pair_ota``, 74.09 fF in ``mirror_ota`` and 97.06 fF in
``chopper_in``); on commit 5c074d4 the W 54 ``mirror_ota`` reads 104.73 fF.
The merged tail of ``pair_ota`` carries 526.4 um2 and
3872 um of junction, as the unmerged one. The spec group took 42 s on 8 cores
against 76 s unmerged.

``make compare-merged`` simulates the benches of the three cells at tt on the
merged and on the unmerged extraction with the same seeds and compares each
row with ``checks/merge_compare.tcl``: a nominal row within 1 %, a sigma row
within 3/sqrt(n - 1) of its n samples, the resolution of a sigma of n normal
samples to three of its own standard errors. The table comes from that target
on the cells of commit cc46d82, run outside CI on 2026-12-25 (29 min 46 s on
8 cores).

.. list-table::
   :header-rows: 1

   * - Row
     - Unmerged
     - Merged
     - Difference
     - Tolerance
   * - ``pair_gm_id`` (1/V)
     - 17.5164
     - 17.5163
     - -0.0005 %
     - 1 %
   * - ``pair_offset_sigma`` (uV, 1000 samples)
     - 462.35
     - 480.61
     - +3.95 %
     - 9.5 %
   * - ``mirror_ota_error`` (ppm)
     - 28.4298
     - 28.4296
     - -0.0007 %
     - 1 %
   * - ``mirror_ota_rout`` (Mohm)
     - 18.5908
     - 18.5908
     - 0.0000 %
     - 1 %
   * - ``mirror_ota_ratio`` (ppm, 1000 samples)
     - 15684.6
     - 15649.2
     - -0.23 %
     - 9.5 %
   * - ``chopper_in_ron`` (ohm)
     - 192.354
     - 192.354
     - 0 %
     - 1 %
   * - ``chopper_in_bias`` (nA)
     - 0.238382
     - 0.238419
     - +0.016 %
     - 1 %
   * - ``chopper_in_charge`` (fC, 300 samples)
     - 0.28130
     - 0.28087
     - -0.15 %
     - 17.3 %

All eight rows hold their tolerance. The nominal rows agree to a part in
10^5 or better; ``chopper_in_bias``, the one transient among them, moves by
a part in 6000, which was not traced further. The sigma rows differ because
the draws differ: the kit draws one mismatch for each device line, so the
unmerged netlist draws one for each finger, and their mean carries the
mismatch of the whole device, while the merged one draws once for the device
with its size given by ``mult``. The two have the same spread but not the same
samples, so their sigmas over 30 samples differ by chance: the spec rows read
552.6 uV merged against 413.6 uV unmerged for ``pair_offset_sigma``, 15921 ppm
against 18632 ppm for ``mirror_ota_ratio`` and 0.299 fC against 0.257 fC for
``chopper_in_charge``, each inside the 3/sqrt(29) = 56 % that 30 samples
resolve. An earlier run of 300 samples of the pair, on the same cells, read
524.6 uV merged against 444.6 uV unmerged, 18 % apart, outside its 17.3 %; at
1000 samples the two are 3.95 % apart. A deck made here outside the
repository, with one merged kit device of ``pair_ota``'s size against its 64
one-finger devices at a fixed bias, read a drain-current sigma of 0.775 %
unmerged and 0.778 % merged over 200 seeds, and the extracted ``pair_ota``
itself 0.816 % and 0.799 %, so the kit's per-finger draws are independent and
average as one device of the whole size.

The W 54 L 3 ``mirror_ota`` of commit 5c074d4 was compared in the same way
with its bench alone (``signoff sim signoff/prims.toml mirror_ota``
``--corner tt --samples 1000`` with and without ``-D merged=``, and
``checks/merge_compare.tcl``, outside CI on 2026-12-25): ``mirror_ota_error``
30.0698 ppm unmerged against 30.0552 ppm merged (-0.049 %),
``mirror_ota_rout`` 21.8958 Mohm against 21.8960 Mohm, and
``mirror_ota_ratio`` 10271.9 ppm against 9951.0 ppm (-3.12 %), all within
their tolerance.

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
     - 552.6
     - 556.0
     - 549.7
     - printed
   * - ``pair_gm_id`` (1/V at 18 uA)
     - 17.52
     - 15.57
     - 19.63
     - at least 15

The figures come from ``signoff run signoff/prims.toml`` in ``make`` on
commit cc46d82, on the merged extraction (section `Merged extraction`_). The
gm/ID figures equal those of commit 2469485, the first with the pair at L 1.5,
on the unmerged extraction, to the digits printed. There the offset sigma read
413.6 uV, 416.0 uV and 411.7 uV, since each finger drew its own mismatch. The gm/ID limit follows the noise budget of the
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
     - 552.6 uV
     - 512.7 uV from Pelgrom, sqrt(2) AVt / sqrt(W L) with AVt = 10.89 mV um
       and W L = 902.4 um2 (ratio 1.078)
     - ratio 0.6 to 1.6
   * - gm/ID
     - 17.52 /V
     - 17.517 /V from one kit device (W 9.4, L 1.5, m 64) at 18 uA and the same
       VSD, read from its own operating point
     - 15 %

The kit's AVt is the threshold sigma of one device, so the difference of the
two devices carries sqrt(2) times it. The bench also sees the current-factor
mismatch, which the estimate leaves out.

Passive cells
~~~~~~~~~~~~~

Four benches run on the extracted passive cells. ``cap_miller`` and
``cap_ratio`` drive each top plate with 1 V of AC at 1 MHz and read the
capacitance from the current into a 0 V source on the bottom plate, so the
top plate's wiring to the substrate stays out. ``cap_ratio`` drives one
capacitor at a time. ``res_ratio39`` joins A and B in series with 0.5 V across
both, as the divider of the amplifier uses them, so that every unit sees the
same voltage, and reads each resistance from its voltage and the common
current. ``res_unit`` has 0.1 V across it, and a DC sweep of the temperature
from -40 C to 125 C gives its slope over the resistance at 27 C.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_hot_lv
     - ff_cold_hv
     - Limit
   * - ``cap_miller_c`` (pF)
     - 6.920
     - 7.816
     - 6.085
     - printed
   * - ``cap_ratio_ca`` (pF)
     - 1.078
     - 1.218
     - 0.948
     - printed
   * - ``cap_ratio_cb`` (pF)
     - 4.320
     - 4.880
     - 3.798
     - printed
   * - ``cap_ratio_error`` (ppm, CB/(4 CA) - 1)
     - 1653.8
     - 1463.6
     - 1881.3
     - printed
   * - ``cap_ratio_mismatch`` (ppm, sigma of 30 samples)
     - 225.9
     -
     -
     - printed
   * - ``res_unit_r`` (kohm)
     - 100.92
     - 115.74
     - 85.79
     - printed
   * - ``res_unit_tc`` (ppm/K)
     - -12.9
     - -12.6
     - -13.3
     - -2950 to -1780, open
   * - ``res_ratio39_ra`` (kohm)
     - 983.9
     - 1128.3
     - 836.3
     - printed
   * - ``res_ratio39_rb`` (kohm)
     - 25.23
     - 28.94
     - 21.45
     - printed
   * - ``res_ratio39_error`` (ppm, RA/(39 RB) - 1)
     - -129.7
     - -130.1
     - -129.7
     - printed
   * - ``res_ratio39_mismatch`` (ppm, sigma of 30 samples)
     - 17150
     -
     -
     - printed

The figures come from ``signoff run signoff/prims.toml`` in ``.ci/run`` on a
clean clone of commit 4dc1350, except ``cap_miller_c``, which comes from the
same command in ``make`` on commit af8db51 (32 units, from 28 when the OTA's
layout needed the phase margin back). The corners
set the kit's capacitor and
resistor corners (high at ss_hot_lv, low at ff_cold_hv), which move the
capacitors by about 13 % and the resistors by about 15 %. The capacitance
reads about 5 % above the kit model of 2 fF/um2 over (W + 0.15)(L + 0.15),
since Magic's extraction adds the coupling of each unit's met4 pad to its own
met3 plate through the capm (about 10 fF a unit), which the capm probably
shields in silicon. The systematic error of ``cap_ratio`` comes from the
wiring, whose share differs between a unit of A and one of B.

The ratio sigma of ``res_ratio39`` is 1.7 %, set by the two small units of B
(W 0.69, L 3.84). The kit's body mismatch coefficient of 0.0464 um over
sqrt(W L) puts about 2.8 % on each unit, so a divider for an amplifier gain
accurate to 0.1 % needs units of about 300 times that area.

The temperature row stands open for the simulator. The kit models the xhigh_po
body as a resistor whose value is an expression of its own voltage, and
ngspice turns such a resistor into a behavioural source that drops the
model's tc1 and tc2. The bench therefore reads -13 ppm/K, the heads' share
only, where the kit's coefficients give -2370 ppm/K at tt (body tc1 of
-1.47e-3 - 5e-7 Rsheet = -2.47e-3/K and tc2 of 2.7e-6/K2, averaged from -40 C
to 125 C, with the heads at -4.3e-4/K). The row's limits lie 25 % either side
of that figure and take in the kit's corners (-2220 ppm/K to -2510 ppm/K). A
two-line deck shows the same drop on a resistor with ``r={1000*(1+0*abs(v(a)))}``
against ``r=1000``, with the same model. Until ngspice applies the
coefficients, no simulation with the models of ``signoff`` shows the
resistor's drift over temperature, and the OTA's hand analysis must carry it
where a poly resistor is used (finding 7 of the design review). The kit's
issue tracker knows the problem as "ngspice does not apply tc1, tc2 to
resistors with equation for r". The check below reads the drift with the kit's
other library.

``checks/passives.tcl`` (``make check-passives``) compares the tt figures with
hand figures from the parameter files and fails outside its band.

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand figure
     - Band
   * - capacitance
     - units x (carea W L + cperi 2 (W + L)), with 2.00 fF/um2 and
       0.19 fF/um from Magic's device defaults
     - 10 %
   * - resistance
     - units x (Rsheet L/W + 2 Rhead) in series, or over units in parallel,
       with 2000 ohm/sq, the drawn W and L, and the kit's head of
       188.2/(W + 1.41) ohm
     - 20 %
   * - ratio sigma
     - unit sigma x sqrt(1/nA + 1/nB), with the kit's coefficients 0.0047 um
       over sqrt(W L) for a MIM unit, and 0.0464 um over sqrt(W L) for the
       body and 0.063 over sqrt(W) for each head of a resistor unit
     - ratio 0.6 to 1.6

On commit af8db51 it read +4.2 % for ``cap_miller_c`` (6.920 pF against
6.643 pF). On commit 4dc1350 it read +3.9 % and +4.0 % for the two capacitors
of ``cap_ratio``, +11.5 % for every resistance (the kit's
device length includes 0.16 um under the heads and its body width is 0.056 um
narrower than drawn), and ratios of 0.961 and 0.853 for the two ratio sigmas.
The temperature coefficient is held to the kit's figure by its row in
``signoff/prims.toml`` rather than by this check.

Temperature slope with the kit's ngspice library
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

``checks/res_tc.tcl`` (``make check-res-tc``) stands in for the open row
``res_unit_tc``. It copies the netlist of ``res_unit`` that ``signoff``
extracts into its own folder ``build/res_tc/`` and simulates it with the kit's
library in ``libs.tech/ngspice``, which writes the coefficients of the
xhigh_po body on its instance line, where ngspice applies them. Each corner of
the row is one ngspice run of the row's bench: 0.1 V across ``a1`` and ``a2``
and a DC sweep of the temperature from -40 C to 125 C. The run includes the
library's section of the corner's process with its r+c files replaced by those
of the corner's resistor and capacitor corner (high at ss_hot_lv, low at
ff_cold_hv), since the library pairs every process with the typical passives.
Written out this way, a corner runs in 2 s to 3 s, where ``.lib`` of the same
section takes 14 s to 19 s.

The check prints each resistance and slope as ``name = value`` and ends with a
line that says pass or FAIL. It fails when the tt slope lies more than 10 %
from the hand figure. It reports each corner whose slope lies outside the
row's limits, which it reads from ``signoff/prims.toml``, in a ``note:`` line,
and the row itself stays open, since the kit's two libraries disagree on the
coefficient (below). A missing or garbled netlist, library, parameter file or
row, and a failed ngspice run, fail the check.

The hand figure follows the subcircuits that the library reaches from
``sky130_fd_pr__res_xhigh_po_0p69`` down to its resistors, and takes each
resistor's value at zero voltage and nominal spread, and its tc1, tc2 and tnom
from its instance line (27 C where none is given), at the drawn W and L of
``res_unit.params``. The library's unit is ``sky130_fd_pr__res_xhigh_po__base``:

.. list-table::
   :header-rows: 1

   * - Resistor
     - Value (W 0.69, L 3.84)
     - tc1
     - tc2
   * - body
     - Rsheet L/W = 11130.4 ohm
     - -1.47e-3 /K
     - 2.7e-6 /K2
   * - head (one resistor for both ends)
     - -46.62/W2 + 331.73/W + 20.576 = 403.4 ohm
     - none
     - none

The slope is the body's share, 0.9650, times tc1 + tc2 (T1 + T2 - 2 Tnom)
with T1 = -40 C, T2 = 125 C and Tnom = 27 C, which is -1.3863e-3/K, and gives
-1337.8 ppm/K.

.. list-table::
   :header-rows: 1

   * - Corner
     - R at -40 C (kohm)
     - R at 27 C (kohm)
     - R at 125 C (kohm)
     - Slope (ppm/K)
   * - tt
     - 106.239
     - 95.979
     - 85.022
     - -1339.7
   * - ss_hot_lv
     - 110.341
     - 99.827
     - 88.598
     - -1320.1
   * - ff_cold_hv
     - 102.136
     - 92.132
     - 81.447
     - -1361.0
   * - hand figure
     -
     -
     -
     - -1337.8

The figures come from ``make check-res-tc`` of commit 5e5856d on the netlist that
``signoff run signoff/prims.toml --only pex`` extracted from the GDS of
``make gds``. The tt slope lies 0.14 % from the hand figure, and every corner
misses the row by 420 ppm/K to 460 ppm/K, which the check reports. The library's
high resistor corner raises the head by a larger fraction than the body, which
lowers the body's share at ss_hot_lv, and its low corner raises the share at
ff_cold_hv.

The two libraries of the kit disagree on the body. The continuous models that
``signoff`` includes give it -1.47e-3 - 5e-7 Rsheet = -2.47e-3/K and each head
-4.3e-4/K, from which the row's figure of -2370 ppm/K comes, while the
``libs.tech/ngspice`` library gives the 0p69 body -1.47e-3/K and its head no
coefficient. The row stays open until it is settled which of the two holds
the cell.

The same run on one unit of L 20 um reads 64.780, 58.368 and 51.521 kohm at
-40 C, 27 C and 125 C at tt, the figures that ``.lib`` of the tt section gives
(-1376.7 ppm/K). The tests run the check on that unit and on a copy of the
extracted netlist, and on a small stand-in library whose coefficients put the
slope just inside and just past each limit and the hand figure just inside
and just past 10 % either way.

Mirrors
~~~~~~~

The mirror benches run the reference leg as a diode through its cascode at
18 uA (``mirror_ota``) or 4.5 uA (``mirror_ratio4``) and hold the output leg
through a source whose current gives the ratio error and, from a 1 Hz
``.ac``, the output resistance. The bench of ``mirror_ota`` holds the
cascode gate at 0.745 V and the output leg at 0.52 V, the OTA's ``vbnc`` and
``a`` at tt in its hand analysis (0.53 V for the W 36 load). The bench of
``mirror_ratio4`` holds them at 0.85 V and 0.6 V. The corners are the five of ``signoff/prims.toml``, which
adds the OTA's ss_cold_lv and ff_hot_lv to the locked three.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_hot_lv
     - ff_cold_hv
     - ss_cold_lv
     - ff_hot_lv
   * - ``mirror_ota_error`` (ppm)
     - 30.1
     - 106.3
     - -21.7
     - -212.1
     - 228.9
   * - ``mirror_ota_ratio`` (ppm, sigma of 30 samples)
     - 9753
     -
     -
     -
     -
   * - ``mirror_ota_rout`` (Mohm)
     - 21.9
     - 23.1
     - 19.0
     - 12.3
     - 26.5
   * - ``mirror_ratio4_error`` (ppm)
     - 89.8
     - 57.2
     - 80.4
     - 22.9
     - 525.1
   * - ``mirror_ratio4_ratio`` (ppm, sigma of 30 samples)
     - 12119
     -
     -
     -
     -
   * - ``mirror_ratio4_rout`` (Mohm)
     - 47.5
     - 50.1
     - 39.6
     - 37.4
     - 45.0

The rows of ``mirror_ratio4`` come from ``signoff run signoff/prims.toml`` in
``.ci/run`` on a clean clone of commit e9ecb91, and those of ``mirror_ota``
(W 54 L 3, merged extraction) from the same command in ``make`` on commit
5c074d4, which gave the same figures for ``mirror_ratio4``. The W 36 L 2 cell
read 28.4 ppm, 15921 ppm and 18.6 Mohm at tt on its merged extraction
(``make`` on commit cc46d82), and 18632 ppm of ratio sigma unmerged, whose
samples draw one mismatch for each finger. ``pair_gm_id`` holds at the two new corners (19.94 at
ss_cold_lv and 15.33 at ff_hot_lv). The ratio sigma is the threshold
mismatch of the kit's ``nfet_01v8_lvt`` (5.456 mV um) over both bottom
devices times their gm/ID, which ``checks/switches.tcl`` (``make
check-switches``) computes as its hand figure: 10331 ppm for ``mirror_ota``
(54 um of W at L 3, gm/ID 17.0) and 13181 ppm for ``mirror_ratio4``, so the
bench reads 0.94 and 0.92 times it, within its band of 0.6 to 1.6 (the W 36
cell read 1.02 times its 15590 ppm on the merged extraction and 1.20 times
unmerged). In
the OTA both legs of the load are chopped, so this mismatch moves to fch.

Choppers
~~~~~~~~

The on-resistance benches hold the straight phase with both switch terminals
at VDD/2 and 1 mV across one gate. The bias bench chops ``chopper_in`` at
100 kHz with break-before-make phases of 0.3 ns edges and 2 ns gaps, ``a`` fed
from VDD/2 through 2.5 kohm and ``b`` through 99 ohm (the supported bridge
against the feedback network), ``x`` and ``y`` loaded by 4 pF each, about the
pair's gate capacitance, and averages the current into ``a`` over two whole
periods after one. The charge bench feeds both inputs through 2.5 kohm and
gives the difference of the charge they receive in one edge. A time step of
0.25 ns agreed with 0.1 ns within 0.1 % on the charge into either input.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_hot_lv
     - ff_cold_hv
     - ss_cold_lv
     - ff_hot_lv
     - Limit
   * - ``chopper_in_ron`` (ohm)
     - 192.4
     - 433.3
     - 91.7
     - 841.5
     - 232.5
     - at most 1000
   * - ``chopper_out_ron`` (ohm)
     - 1205.8
     - 2626.8
     - 577.9
     - 6827.7
     - 1309.1
     - printed
   * - ``chopper_in_bias`` (nA)
     - 0.238
     - 0.436
     - 0.406
     - -0.007
     - 0.822
     - -1.9 to 1.9
   * - ``chopper_in_charge`` (fC, sigma of 30 samples)
     - 0.299
     -
     -
     -
     -
     - printed

The figures come from ``signoff run signoff/prims.toml`` on commit 254f6dc,
those of ``chopper_in`` from the same command in ``make`` on commit cc46d82, on
its merged extraction. They equal those of 254f6dc to the digits printed but
for the charge sigma (0.257 fC unmerged), whose samples draw one mismatch for
each merged device. CH1 was first drawn with 10 um of NMOS a switch, as the plan's prototype, and
read 1004 ohm at ss_cold_lv, over its 1 kohm, so its NMOS is now 12 um. The
input bias of 0.82 nA at ff_hot_lv is 4.1 fC an edge, against the 9.5 fC of
the offset budget's CH1 line. ``checks/switches.tcl`` puts the on-resistance
at 182 ohm for ``chopper_in`` and 1039 ohm for ``chopper_out`` at tt, from the
triode conductance of the kit's devices at 0.9 V of gate drive and of
source-bulk voltage, and the benches read 5.6 % and 16 % above it.

``checks/injection.tcl`` (``make check-injection``) ties the injected charge
to the switches at tt in two steps. First, one NMOS and one PMOS of a gate,
each turned off alone by a 0.3 ns edge with both terminals held at VDD/2,
release -15.27 fC and +15.77 fC into their terminals; the hand figure is the
channel charge of the kit's triode table at 0.9 V of gate drive (0.358 fC/um
times 12 um, 0.686 fC/um times 20 um) plus the device's own gate overlap
capacitance times VDD (6.24 fF and 0.80 fF): -15.53 fC and +15.17 fC, so the
simulation reads 0.98 and 1.04 times it. The NMOS's charge is mostly overlap
and the PMOS's mostly channel, and the two nearly cancel in a gate, so the net
charge of a gate (about +0.5 fC) has no hand figure of use. Second, the split
of that charge between the two sides of a gate depends on the impedance each
side shows to a 0.3 ns edge, which has no hand figure here; a second
simulation stands in for it: one turn-off of the straight gates of the
extracted cell in the bias bench's circuit leaves +2.817 fC on ``x`` (``a``
at 2.5 kohm) and +1.599 fC on ``y`` (``b`` at 99 ohm), and once the quad
chops, ``a`` gains their difference, +1.218 fC, an edge. The bias row at tt,
0.2384 nA, is +1.192 fC an edge, 0.98 times it. Both steps hold a band of
25 %. The same check on the schematic reads +1.740 fC from the bias bench
against +1.770 fC from one edge, so extraction takes about a third off the
input bias, through the diffusion and wiring capacitance at ``a`` and ``x``.
The figures come from ``make check-injection`` after ``signoff run
signoff/prims.toml`` on the cells of commit 1b82adb (unchanged since 254f6dc), run outside CI on
2026-12-25, and the same check on the merged extraction after ``make`` on
commit cc46d82 printed the same figures to the digits given here. The charge mismatch row has no hand comparison of its own; it is
read by the same integration as the bias row, which the second step covers.


Clock driver
~~~~~~~~~~~~

``bench/clock_driver.sp`` drives the extracted ``clock_driver`` with ``clk``
at 200 kHz into the gates of one ``chopper_in`` and two ``chopper_out``, every
switch terminal at VDD/2, in three runs. The first starts in state p1 (set by
``.ic`` on ``master``, ``slave``, ``nor1`` and ``nor2``) at 50 % duty and
reads the gap, the skew, the edges and the phase widths over one phase cycle
after 50 us, the rising edges of ``p1`` over 20 ``clk`` periods, and any
crossing of half supply by ``p1`` while ``clk`` is then held low for 100 us.
The second starts in state p2 at 40 % duty, reads the phase balance and the
rising edges of ``p1``, and then holds ``clk`` high. The third reads the
balance at 60 % duty. Every run starts with ``clk`` low, where the state set
by ``.ic`` is a held state (design review B19).

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_hot_lv
     - ff_cold_hv
     - ss_cold_lv
     - ff_hot_lv
     - Limit
   * - ``clock_gap`` (ns)
     - 4.384
     - 7.917
     - 2.401
     - 6.559
     - 4.795
     - at least 1
   * - ``clock_skew`` (ns)
     - 0.139
     - 0.199
     - 0.109
     - 0.189
     - 0.165
     - at most 1
   * - ``clock_edge`` (ns)
     - 0.181
     - 0.265
     - 0.134
     - 0.208
     - 0.225
     - at most 0.3
   * - ``clock_balance_40`` (ns)
     - 0.314
     - 0.506
     - 0.192
     - 0.527
     - 0.334
     - at most 1
   * - ``clock_balance_60`` (ns)
     - 0.311
     - 0.502
     - 0.192
     - 0.527
     - 0.333
     - at most 1
   * - ``clock_width_p1`` (ns)
     - 4995.097
     - 4991.288
     - 4997.240
     - 4992.705
     - 4994.604
     - printed
   * - ``clock_width_p2`` (ns)
     - 4995.407
     - 4991.790
     - 4997.432
     - 4993.232
     - 4994.937
     - printed

``clock_divide_p1`` and ``clock_divide_p2`` read 10 rising edges of ``p1`` in
20 periods at every corner, ``clock_start_p1`` at least 0.9999 and
``clock_start_p2`` at most 0.0001 of VDD, and ``clock_hold_low`` and
``clock_hold_high`` no crossing. The figures come from ``signoff run
signoff/prims.toml`` on the cells of commit a38dcca, run outside CI on
2026-12-25.

``checks/clock.tcl`` (``make check-clock``) compares the gap, the edge time
and the phase widths at tt with a lumped model of the stages. Each node is a
capacitor of the gate charge of the devices it drives, read from the kit's
devices at both gate levels (the quad's switches with their terminals at
VDD/2, inverter inputs with the drain at the other level), plus the wiring of
the extracted netlists counted to ground. A rail is its buffer driven by the
inverter before it, whose input steps, with the drain areas of the extracted
devices; the gap is the delay stage with its gate stepped, pulling its node
from VDD to VDD/2, and a phase is one ``clk`` period less that gap. On the
extracted cell it gives 3.674 ns for the gap (the bench reads 1.19 times it),
0.146 ns for the greatest edge, the rise of ``p1`` (the bench reads 1.24
times it), and 4996.33 ns for each phase width (the bench reads 0.9998 times
it). The model leaves out the NOR stages, whose output ramps more slowly than
a step, so it is short on both. The bands are 25 % for the gap and the edge
and 1 % for the widths, which catches a width read over two phases or from
the wrong edge.

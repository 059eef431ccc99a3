Chopper OTA
===========

The OTA is the plan's two-stage design with chopping around the first stage:
a PMOS input pair near gm/ID 17 with PMOS cascodes, a cascoded NMOS load of
long L, a second stage of M6 and M7, and Miller compensation through a
tracking Rz. Its schematic ``cells/ota/ota.spice`` is typed out by
``cells/ota/netlist.tcl`` from the sizes in ``cells/ota/design.tcl``, and the
pair, the load, the three choppers, the clock driver and both capacitors are
subcircuits of the primitives in ``cells/prims``. The layout
``cells/ota/layout.tcl`` places the primitives and the block's own device
arrays and wires them in Magic, and ``signoff/ota.toml`` signs the block off
on its extraction with parallel fingers merged.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Description
   * - ``inp``, ``inn``
     - inputs, common mode VDD/2
   * - ``out``
     - output, 10 pF load
   * - ``ibias``
     - 5 uA reference current sunk by the block
   * - ``clk``
     - clock at 2 fch (200 kHz for fch = 100 kHz), divided by two inside
   * - ``vdd``, ``vss``
     - supply, 1.62 V to 1.98 V, and ground

Design
------

.. list-table::
   :header-rows: 1

   * - Device
     - Cell or flavour
     - Size (W of a finger, L, fingers)
     - Role
   * - MB1, MB2
     - ``nfet_01v8``
     - 1, 4, 2 each
     - diode on ``ibias`` and its 5 uA mirror into MB3
   * - MB3, MB4, MB6
     - ``pfet_01v8``
     - 7.25, 1, 2 each
     - ``vbp`` diode, and 5 uA into the ``vbnc`` diode and the Rz gate stack
   * - MB5
     - ``nfet_01v8_lvt``
     - 1.3, 6, 2
     - ``vbnc`` diode
   * - MZA, MZB
     - ``nfet_01v8_lvt``
     - 0.5, 1, 2 and 1.715, 1, 2
     - stacked diodes that set the gate of Rz; MZB runs at the current
       density of M6
   * - MBC
     - ``pfet_01v8_lvt``
     - 5, 1, 10
     - PMOS diode from ``vdd`` above the ``vbpc`` divider
   * - divider
     - ``sky130_fd_pr__res_xhigh_po_0p69``
     - 18 and 12 units of l 4
     - ``vbpc`` at 12/30 of VDD less the VSG of MBC (0.37 V to 0.72 V)
   * - M5
     - ``pfet_01v8``
     - 7.25, 1, 18
     - tail, 44 uA at tt
   * - M1, M2
     - ``pair_ota``
     - 9.4, 1.5, 64 each
     - input pair, 19 uA a side
   * - M1c, M2c
     - ``pfet_01v8_lvt``
     - 10, 1, 30 each
     - PMOS cascodes, gate ``vbpc``, each in an n-well of its own on its
       source
   * - M3, M4, M3c, M4c
     - ``mirror_ota``
     - 6.75, 3, 8 and 5, 1, 8 each
     - cascoded NMOS load, gates of M3 and M4 on node ``a``
   * - CH1
     - ``chopper_in``
     - NMOS 12/0.15, PMOS 20/0.35
     - input chopper, straight on phase 1
   * - CH2, CH3
     - ``chopper_out``
     - NMOS 2/0.15, PMOS 4/0.35
     - demodulator (crossed on phase 1) and load chopper
   * - M6
     - ``nfet_01v8_lvt``
     - 4.75, 1, 22
     - second stage, gate on node ``b``
   * - M7
     - ``pfet_01v8``
     - 10, 1, 22
     - second-stage current source, 76 uA at tt
   * - Rz
     - ``nfet_01v8_lvt``
     - 3, 1, 2
     - triode resistor from ``z`` to ``b``
   * - Cc, the ``vbp`` filter
     - ``cap_miller``
     - 32 units of 10 x 10 each
     - Miller capacitor from ``z`` to ``out``, and the filter on ``vbp``
   * - clock
     - ``clock_driver``
     - 54 fingers and two MIM units
     - divide-by-two and the non-overlapping phases ``p1 p1b p2 p2b``

The gate of Rz sits one diode above a diode at the current density of M6, so
the gate drive of Rz follows VGS6 and Rz follows 1/gm6 over the process and
the supply. MZB keeps M6's current density when M6 is re-matched: its W is
2.67 um times M6's finger W over 7.4 um. The tail is drawn with 18 fingers so that its Vdsat stays near
0.09 V at ss_cold_lv, where the pair's VSG leaves it about 0.15 V. The
cascodes sit in wells on their sources, which lowers their VSG. The load is
drawn at W 54 L 3 for the chopped offset (the page on the chopped offset,
section Remedy). The library's arrays pair their fingers on shared drains,
so every device has an even count: the single-finger and odd-finger devices
of the first schematic (MB1, MB2, MB5, MZA, MZB, Rz, M6 and MBC) keep their
total W in twice the fingers at half the W. Cc grew from 28 to 32 units and
Rz from W 5 to W 6 when the layout's parasitics took 8 degrees of phase
margin at ff_hot_lv (design review, finding L1). The extracted block holds
490 MOS fingers (118 devices once parallel fingers are merged), 120 MIM units
and 32 resistor units.

Headroom
--------

The first stage is a stack from the tail node down to nodes ``a`` and ``b``:
the pair's VSD, the cascode's VSD and the drop across CH2 must fit between
VCM plus the pair's VSG and VGS3. The pair's VSG spans 0.12 V (process fs at
125 C, where the kit's continuous models give the LVT PMOS a threshold
155 mV lower and the NMOS one 27 mV higher) to 0.71 V (process sf at -40 C),
so the stack is shortest at fs, 125 C, 1.62 V, kept as the own corner
``fs_hot_lv``. Three changes give it room, chosen from the hand analysis at
the locked corners and the eight skewed crossings.

.. list-table::
   :header-rows: 1

   * - Change
     - Effect at ``fs_hot_lv`` (hand analysis)
   * - Load at L 2 (W 36 a side) in place of L 4 (W 24), M6 re-matched to
       11 fingers of W 7.4
     - ``a`` and ``b`` at 0.517 V and 0.518 V (0.598 V and 0.602 V before)
   * - PMOS cascodes of 30 fingers in place of 10
     - cascode Vdsat 0.096 V (0.151 V before)
   * - ``vbpc`` at 12/30 of VDD less the VSG of the PMOS diode MBC, in place of
       10/32 of VDD
     - 0.582 V inside its window of 0.549 V to 0.651 V; the same divider
       puts it at 0.371 V at sf, -40 C, 1.62 V, where the pair's drain would
       otherwise reach the tail at the low end of the step
   * - Cc of 28 units in place of 24
     - the phase margin that the wider cascodes and the mirror cost

The hand analysis then left the pair 0.119 V and the cascodes 0.084 V past
Vdsat at ``fs_hot_lv``, with 0.103 V of the stack to spare; with the load at
W 54 L 3 (VGS3 12 mV lower) it leaves 0.120 V, 0.100 V and 0.120 V, and every
first-stage device at least 50 mV past Vdsat at every locked corner and
skewed crossing but the tail at sf, -40 C, 1.62 V (8 mV in the hand
analysis, 10 mV in the operating point), where the pair's VSG takes 0.714 V
of the 0.81 V between VCM and VDD. ``make check-sizing`` holds those figures to the
operating point of the schematic at tt and ``fs_hot_lv``. A1 stays short of
the 75 dB that the offset budget takes (54.3 dB at ``fs_hot_lv`` to 66.4 dB),
and the offset rows decide.

.. list-table:: Cost of the remedy, worst over the six corners of the sign-off
   :header-rows: 1

   * - Row
     - Commit b124f2d
     - Commit 1c147aa
   * - ``noise_white`` (nV/rtHz)
     - 16.07 (ff_hot_lv)
     - 18.52 (fs_hot_lv), 18.07 at ff_hot_lv
   * - ``supply_current`` (uA)
     - 144.2 (ff_hot_lv)
     - 143.9 (ff_hot_lv)
   * - ``phase_margin`` (deg)
     - 59.7 (ff_hot_lv)
     - 65.9 (ff_hot_lv)
   * - ``slew_rate`` (V/us)
     - 4.38 (ss_hot_lv)
     - 5.12 (ss_hot_lv)
   * - ``offset_chopped`` (uV)
     - 17.7 (ss_cold_lv)
     - 25.1 (ss_cold_lv)
   * - ``loop_a1`` (dB)
     - 37.2 at ``fs_hot_lv``, 52.9 at ff_hot_lv
     - 52.6 at ``fs_hot_lv``, 59.6 at ff_hot_lv

The load at L 2 runs at a higher gm3, which raises the white noise, and its
smaller gate area raises the raw offset of the first stage (3 sigma from
2.1 mV to 2.9 mV in the hand analysis), which the chopped offset shows in
its sigma. The figures of commit b124f2d lack ``fs_hot_lv`` but for A1,
which its crossings read.

Clock and divider states
------------------------

``clock_driver`` is a static master-slave flip-flop of transmission gates and
inverters that toggles on each rising edge of ``clk``, followed by a
cross-coupled NOR pair with a long-L delay into a small MIM in each arm and
equal buffers for the four rails. With ``clk`` held low the master latch is
transparent and equal to the slave, and the state is set on both latches and
on both NOR outputs.

.. list-table::
   :header-rows: 1

   * - State
     - ``.nodeset`` (``clk`` at 0 V)
   * - p1 (p1 high)
     - ``xclock.master``, ``xclock.slave``, ``xclock.nor1`` at VDD,
       ``xclock.nor2`` at 0
   * - p2 (p2 high)
     - ``xclock.master``, ``xclock.slave``, ``xclock.nor1`` at 0,
       ``xclock.nor2`` at VDD

The operating point of the whole OTA does not converge directly, and ngspice's
gmin and source stepping start again from zero and drop every ``.nodeset``, so
both states came out as p2 at every corner. The benches therefore also tie each
node of the ``.nodeset`` to its level through 10 kohm (``*@hold 10k``). The ties
carry no current once the latches sit at those levels. With the first clock
driver a tie on the transparent master alone left both runs in one state at
tt, which the bench then failed; since the clock driver gained the
complementary slave node ``slave_n`` it sets both states, so that case of
``tests/ota_states.test.tcl`` stands in ``tests/misses``.

The clock driver is a cell of the primitive library, with its bench
``bench/clock_driver.sp`` and its rows in ``signoff/prims.toml``, which the
reference manual of the primitives describes.

Layout
------

The block is drawn by ``cells/ota/layout.tcl``, which ``make`` runs in Magic
into ``build/ota/``. It builds the six primitives from their parameter files
in ``cells/prims`` with the library's generators, draws the block's own
devices as ``mos_block`` arrays (the bias mirrors, the tail, the PMOS
cascodes, the ``vbpc`` diode, M6, M7, Rz and the two diodes under the gate of
Rz) and the ``vbpc`` divider as a ``res_xhigh_array`` of 9, 12 and 9 units
(the 12 in the middle on ``vbpc`` to ``vss``), places them and wires the top
cell. Every array sits in its own closed rings, and an outer p-tap ring on
``vss`` surrounds the block.

The pair's sixteen rows, which latch-up rule LU.3 asks for, make it 25.6 um
wide and 217 um tall. It is placed on the axis of symmetry (x = 0) with its
ports at the top. CH1 sits on the axis above it, upside down, so that its
inputs and outputs face the pair: ``g1`` and ``g2`` run from CH1 to the pair's
gate trunks as mirror images of equal length (15.5 um), and ``inp`` and ``inn``
run in met3 from their pins on the bottom edge, beside the axis, up both sides
of the pair to CH1. The cascodes sit left and right of CH1 as mirror images
(the left one drawn mirrored), each pair drain reaches its cascode's n-tap
ring, which is the cascode's source, and each cascode drain runs up to CH2.
CH2 sits on the axis above CH1 and CH3 upside down above CH2, so nodes ``a``
and ``b`` are two met2 straps between them, and the load sits upside down on
top. The clock driver is placed at the top left. Its four rails run in met4
between CH1 and CH2 and along the top of CH3, with met3 taps down to the
choppers' gate buses, and cross neither the pair nor the input wires. The
complements' gate buses sit in the middle of each chopper and take longer
taps, so the rails ``p1`` and ``p2`` take a U of met3 under their met4 (over
the left cascode for CH1 and CH2, over the clock driver for CH3) whose depth
the script computes from the paths, and the tap of ``p2`` on CH1 drops east
of its pin and turns back. Each rail and its complement then reach CH1 and
CH2 within 0.1 um (``p1``) and 2.6 um (``p2``) of each other and CH3 at the
same length, 84 um to 163 um from the driver (the script prints each path
into ``build/ota/ota.log``). The
bias row, the divider and the ``vbpc`` diode lie left of the pair with a
channel of met3 tracks between them, the second stage and Cc right of it
with a channel of their own, and the ``vbp`` filter at the bottom left.
``vbp`` and ``vz`` reach the right side in met4 under the pair. ``vdd`` runs
on met5, a spine on the axis over the choppers' n-tap rings and a strap
along the top and down both sides, with the ``vdd`` pin at the top. The
rings of the centre stack are chained on the axis in met2 down to the outer
ring, and the other rings reach a channel's ``vss`` track, a neighbour's ring
or the outer ring.

.. figure:: ota_layout.png
   :width: 100%

   The OTA's layout, drawn from ``build/ota/ota.gds`` of commit fbf7c67 by
   ``doc/layout_view.py``, with the outline and name of each placed cell.
   The script draws no met5, so the ``vdd`` spine and straps are not shown.

The placed cells, with the lower left corner and the size of each bounding
box, are these (written by ``doc/layout_view.py`` from the same GDS).

.. include:: ota_floorplan.rst

The block measures 326.8 um by 354.8 um over its outer ring, and
``signoff run signoff/ota.toml`` on commit fbf7c67 gives ``ota.area_um2``
115 970 um2. The outline is not compacted: the pair's height and the two
capacitors of 123 um by 68 um set it, and about half of it is empty.

The extraction names the nets that the benches probe (``a``, ``b``, ``p1``,
``p2`` and the divider's storage nodes ``xclock_master``, ``xclock_slave``,
``xclock_nor1`` and ``xclock_nor2``) from labels in the top cell. Its wiring
capacitance of the sensitive nets, summed over the coupling capacitors of
``build/merged/ota.spice`` by ``checks/net_wiring.tcl`` on commit fbf7c67,
is this.

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
     - Largest parts (fF)
   * - ``inp``, ``inn``
     - 50.3, 50.8
     - ``vss`` 17.6 and 21.8, ``g1`` 8.2 and 9.4
   * - ``g1``, ``g2``
     - 240.9, 240.6
     - ``tail`` 90.6 and 90.8, ``d1`` or ``d2`` 61.9, each other 53.8
   * - ``d1``, ``d2``
     - 361.4, 358.1
     - ``tail`` 92.7 and 92.6, ``vss`` 88.4 and 88.0
   * - ``c1``, ``c2``
     - 73.5, 74.2
     - ``d1`` or ``d2`` 36.3, ``vbpc`` 23.4 and 22.8
   * - ``a``, ``b``
     - 76.8, 60.2
     - ``vss`` 39.2 and 29.6
   * - ``z``, ``out``
     - 403.6, 585.5
     - each other 326.3, ``vss`` 65.3 and 203.2
   * - ``p1``, ``p1b``
     - 42.3, 56.7
     - each other 13.6
   * - ``p2``, ``p2b``
     - 56.2, 58.0
     - each other 18.0

Most of the pair's nodes' wiring lies inside the pair, where its drain,
gate and source buses run side by side over sixteen rows, and each cascode's
n-well adds its junction to ``d1`` or ``d2``. At equal length the
complements still carry more wiring than their rails, since their taps cross
the choppers' own buses. The skew that the rails and the driver leave at CH1
is in the offset rows (design review, C3). For one
net the summed figure was set against a hand figure: ``inp`` has about
253 um of met3 of 0.4 um, which at the kit's met3 area and fringe
capacitance (12.37 aF/um2 and 40.99 aF/um in Magic's extraction rules) comes
to 22 fF to the substrate, against 17.6 fF to ``vss`` extracted, where the
wires that cross it take the rest.

The merged extraction was compared once at tt with ``signoff``'s own
unmerged extraction of the block (``signoff sim signoff/ota.toml BENCH
--corner tt``, with ``-D merged=`` for the unmerged netlist, on the cells of
commit af8db51, whose rails had not yet the equal lengths of finding L5).

.. list-table::
   :header-rows: 1

   * - Figure
     - Merged
     - Unmerged
     - Difference
     - Tolerance
   * - ``dc_gain`` (dB)
     - 104.2519
     - 104.2519
     - 1e-7
     - 0.1
   * - ``phase_margin`` (deg)
     - 68.4191
     - 68.4182
     - 0.0009
     - 0.5
   * - ``slew_rate`` (V/us)
     - 5.32455
     - 5.32457
     - 0.0003 %
     - 2 %
   * - ``vos_uv``, no mismatch (uV)
     - -2.360
     - -2.358
     - 0.002
     - 0.5
   * - ``vos_swapped_uv``, no mismatch (uV)
     - -1.437
     - -1.441
     - 0.004
     - 0.5
   * - ``vos_uv``, sample 1 (uV)
     - -2.665
     - -2.723
     - 0.058
     - 0.5
   * - ``vos_swapped_uv``, sample 1 (uV)
     - -1.480
     - -1.272
     - 0.208
     - 0.5

Sample 1 with its seed is within the tolerance, but the samples do not match
one by one: a merged device draws its mismatch once with ``mult`` equal to its
fingers, and the unmerged netlist draws it for each finger, so the same seed
gives another draw of the same spread. Sample 2 differs by 1.09 uV and
1.16 uV, outside 0.5 uV, and sample 24 by 14.1 uV. Over the 30 samples the
first half reads a mean of -1.23 uV and a sigma of 2.95 uV merged, and
-1.51 uV and 2.59 uV unmerged.

Benches
-------

The static benches are plain decks run by ``bench/two_states.tcl``, once in
each divider state. Each prints its figures under the state's name
(``pm_deg_p1``, ``pm_deg_p2``) and the worse under the name that a row reads,
and fails unless state p1 reads v(p1) - v(p2) above 0.5 V and state p2 below
-0.5 V.

.. list-table::
   :header-rows: 1

   * - Bench
     - Deck
     - Set-up
     - Prints
   * - ``loop``
     - ``bench/ota_loop.sp``
     - unity feedback broken at ``out`` by a voltage and a current injection,
       10 pF load; T = (Tv Ti - 1)/(Tv + Ti + 2)
     - ``dc_gain_db`` at 10 Hz, ``ugb_mhz``, ``pm_deg``, ``polarity``,
       ``a1_db`` (v(b)/v(inn) at 10 Hz)
   * - ``noise``
     - ``bench/ota_noise.sp``
     - unity follower, ``.noise`` from 1 Hz to 100 MHz
     - ``vn_1mhz_nv``, ``corner_khz`` (where the density squared is twice
       its value at 1 MHz)
   * - ``current``
     - ``bench/ota_current.sp``
     - operating point of the unity follower
     - ``idd_ua``, all current from ``vdd`` with the reference

The chopped benches are plain decks that run with ``clk`` at 2 fch.

.. list-table::
   :header-rows: 1

   * - Bench
     - Deck
     - Set-up
     - Prints
   * - ``step``
     - ``bench/ota_step.sp``
     - chopped unity follower, 10 pF load, the input falling by 0.4 V from
       VDD/2 + 0.2 V in 50 ns at 10 us, in the middle of a phase
     - ``slew_vus``, the slope of the output from 20 % to 80 % of its fall,
       and ``swing_v``
   * - ``offset``
     - ``bench/ota_offset.sp``
     - gain of 100 with 2.5 kohm on ``inp``, then on ``inn``, ``clk`` at
       45 % duty (see the page on the chopped offset)
     - ``vos_uv``, ``vos_swapped_uv``, ``ib_na``

A loop whose gain never falls through 1 has no UGB or phase margin; the loop
bench then leaves ``ugb_mhz`` and ``pm_deg`` unprinted (``*@may_lack``), so
their rows fail while ``dc_gain`` and ``polarity`` are still read.
``tests/loop_bench.test.tcl`` runs the loop bench's own control section on a
stand-in loop of known gain, upright and inverted, just above and below the
polarity threshold of 1000, and under 1 (design review B20).
``tests/step_bench.test.tcl`` runs the step bench on a follower whose output
current is clamped at 40 uA and 50 uA into the 10 pF, and holds the slope to
4 V/us and 5 V/us within 1 %.

``tests/loop_probe.test.tcl`` runs the same probe on a loop of known gain (a
transconductor into 1 Mohm and 1 pF, a buffer with 1 kohm out into 11 pF) and
holds its magnitude and phase at 10 Hz and 10 MHz to the hand figures.

Results on the extracted netlist
--------------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
     - Range over the corners
   * - ``dc_gain`` (dB)
     - at least 70
     - 91.96
     - fs_hot_lv
     - 91.96 to 104.31
   * - ``ugb`` (MHz)
     - at least 5
     - 8.12
     - ss_hot_lv
     - 8.12 to 11.31
   * - ``phase_margin`` (deg)
     - at least 55
     - 60.4
     - ff_hot_lv
     - 60.4 to 71.1
   * - ``noise_white`` (nV/rtHz)
     - at most 20
     - 18.63
     - fs_hot_lv
     - 11.27 to 18.63
   * - ``supply_current`` (uA)
     - at most 150
     - 143.9
     - ff_hot_lv
     - 134.1 to 143.9
   * - ``loop_polarity``
     - at least 1
     - 1
     - every corner
     - 1
   * - ``slew_rate`` (V/us)
     - at least 4
     - 4.57
     - ss_hot_lv
     - 4.57 to 6.30
   * - ``offset_chopped`` (uV, mean -/+ 3 sigma of 30)
     - -30 to 30
     - -23.5
     - ff_hot_lv
     - -23.5 to 18.2
   * - ``offset_swapped`` (uV, mean -/+ 3 sigma of 30)
     - -30 to 30
     - 15.0
     - ss_cold_lv
     - -13.7 to 15.0
   * - ``offset_crossing`` (uV, mean -/+ 3 sigma of 30)
     - -30 to 30
     - -25.9
     - fs_hot_lv
     - -25.9 to -3.7
   * - ``offset_crossing_swapped`` (uV, mean -/+ 3 sigma of 30)
     - -30 to 30
     - 11.3
     - fs_hot_lv
     - -11.1 to 11.3
   * - ``loop_a1`` (dB)
     - printed
     - 54.5
     - fs_hot_lv
     - 54.5 to 66.7
   * - ``noise_inband`` (uV rms, 0.25 to 10 kHz, chopped)
     - printed, tt only
     - 1.448
     - tt
     - one record; 1.391 over four (the in-band noise study)
   * - ``nef``
     - printed, tt only
     - 11.86
     - tt
     - one record; 11.40 over four

The figures come from ``signoff run signoff/ota.toml`` in ``.ci/run`` on a
clean clone of commit fbf7c67 (6 cores), on the merged extraction at the
five locked corners and ``fs_hot_lv``. ``drc``, ``lvs`` and ``pex`` pass,
``make check-rings`` passes on ``ota.gds``, and the run ends
``SIGNOFF PASS``. That run had no ``inband`` bench yet: its two rows come
from ``signoff sim signoff/ota.toml inband --corner tt`` on the extraction
of commit b1a6b19 and from the in-band noise study (``doc/ota_noise.rst``),
and CI now prints them too. The run on commit af8db51, before the rails were made equal
in length, read the offset rows within 0.45 uV of these and the other rows
within 0.01 of their unit. The offset rows read
wider than on the schematic of commit 5c074d4 (14.8 uV at most): at
ff_hot_lv and ``fs_hot_lv`` the first half's mean sits near -15 uV, and the
lower UGB of the larger Cc lowers the bandwidth of the gain-100 bench, which
raises the load's rectified ripple (the page on the chopped offset, section
Mechanism).

The faults patch the layout source and the schematic alike, and the
sign-off's check that the merged netlist is an extraction of the patched
schematic passes under each. In the same run:

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - ``demod_in_phase``
     - CH2's taps of the rails swapped in ``layout.tcl`` and its phases in
       ``netlist.tcl``
     - ``loop_polarity``: -1 at every corner
   * - ``demod_in_phase_latched``
     - the same
     - ``dc_gain``: -88.5 dB to -265.4 dB over the corners
   * - ``halved_tail``
     - M5 at half its finger W in ``design.tcl``, so in the sizing, the
       schematic and the layout (the arrays cannot draw 9 fingers)
     - ``slew_rate``: 2.70 V/us at ss_hot_lv, five of six corners under
       4 V/us
   * - ``opened_outer_ring``
     - one contact pitch cut from the right side of the outer ring
     - ``make check-rings``: ring open

The hand analysis (``doc/ota_sizing.rst``) gives every budget at every corner,
and ``checks/sizing.tcl`` (``make check-sizing``) holds it to the schematic at
tt and at ``fs_hot_lv`` within 30 %, the headroom of the first-stage devices
included. The falling slew is compared with the hand analysis's figure for
the step bench's window, where the conducting pair device is starved at the
low end of the step (design review B25); the bench reads 9 % to 32 % under
I_tail/Cc.

Open items
----------

A1 reaches 54.5 dB to 66.7 dB on the extracted netlist, short of the 75 dB
that the offset budget takes, and ``offset_crossing`` keeps 4.1 uV of its
30 uV. The load's mismatch still reaches the offset with the square
coefficient of the offset-terms study (2.87 uV/mV2 at tt on the schematic),
so a 5 mV mismatch of the load would move it by 73 uV.

The extracted block ran the crossings on 2026-12-26 (the page on corner
crossings, section OTA), and every row held at every point. The phase
margin keeps only 0.31 degrees with slow devices and low passives at -40 C
and 1.62 V, where no locked corner runs. The tail keeps only 10 mV over its
Vdsat at sf, -40 C, 1.62 V (hand analysis and schematic).

The layout is not compacted, and at equal length the rails and their
complements differ in wiring by 14.4 fF (``p1``) and 1.8 fF (``p2``).

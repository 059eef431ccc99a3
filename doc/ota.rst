Chopper OTA
===========

The OTA is the plan's two-stage design with chopping around the first stage:
a PMOS input pair near gm/ID 17 with PMOS cascodes, a cascoded NMOS load of
long L, a second stage of M6 and M7, and Miller compensation through a
tracking Rz. Its schematic ``cells/ota/ota.spice`` is typed out by
``cells/ota/netlist.tcl`` from the sizes in ``cells/ota/design.tcl``, and the
pair, the load, the three choppers, the clock driver and both capacitors are
subcircuits of the primitives in ``cells/prims``. The layout does not exist
yet, so every row of ``signoff/ota.toml`` is held on the schematic.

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
     - 2, 4, 1 each
     - diode on ``ibias`` and its 5 uA mirror into MB3
   * - MB3, MB4, MB6
     - ``pfet_01v8``
     - 7.25, 1, 2 each
     - ``vbp`` diode, and 5 uA into the ``vbnc`` diode and the Rz gate stack
   * - MB5
     - ``nfet_01v8_lvt``
     - 2.6, 6, 1
     - ``vbnc`` diode
   * - MZA, MZB
     - ``nfet_01v8_lvt``
     - 1, 1, 1 and 3.43, 1, 1
     - stacked diodes that set the gate of Rz; MZB runs at the current
       density of M6
   * - MBC
     - ``pfet_01v8_lvt``
     - 10, 1, 5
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
     - 9.5, 1, 11
     - second stage, gate on node ``b``
   * - M7
     - ``pfet_01v8``
     - 10, 1, 22
     - second-stage current source, 76 uA at tt
   * - Rz
     - ``nfet_01v8_lvt``
     - 5, 1, 1
     - triode resistor from ``z`` to ``b``
   * - Cc, the ``vbp`` filter
     - ``cap_miller``
     - 28 units of 10 x 10 each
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
cascodes sit in wells on their sources, which lowers their VSG. The block
holds 414 MOS fingers, 110 MIM units and 30 resistor units in its flattened
schematic. The load is drawn at W 54 L 3 for the chopped offset (the page on
the chopped offset, section Remedy).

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

Results on the schematic
------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
     - Range over the corners
   * - ``dc_gain`` (dB)
     - at least 70
     - 92.7
     - fs_hot_lv
     - 92.7 to 105.1
   * - ``ugb`` (MHz)
     - at least 5
     - 10.82
     - ss_hot_lv
     - 10.82 to 13.65
   * - ``phase_margin`` (deg)
     - at least 55
     - 59.9
     - ff_hot_lv
     - 59.9 to 70.7
   * - ``noise_white`` (nV/rtHz)
     - at most 20
     - 18.49
     - fs_hot_lv
     - 11.21 to 18.49
   * - ``supply_current`` (uA)
     - at most 150
     - 143.9
     - ff_hot_lv
     - 134.2 to 143.9
   * - ``loop_polarity``
     - at least 1
     - 1
     - every corner
     - 1
   * - ``slew_rate`` (V/us)
     - at least 4
     - 5.02
     - ss_hot_lv
     - 5.02 to 6.77
   * - ``offset_chopped`` (uV, mean -/+ 3 sigma of 30)
     - -30 to 30
     - 14.8
     - ss_cold_lv
     - see the page on the chopped offset
   * - ``offset_swapped`` (uV, mean -/+ 3 sigma of 30)
     - -30 to 30
     - -9.3
     - ff_cold_hv
     - see the page on the chopped offset
   * - ``offset_crossing`` (uV, mean -/+ 3 sigma of 30)
     - -30 to 30
     - -14.3
     - fs_hot_lv
     - -14.3 to -0.4
   * - ``offset_crossing_swapped`` (uV, mean -/+ 3 sigma of 30)
     - -30 to 30
     - 13.5
     - fs_hot_lv
     - -0.4 to 13.5
   * - ``loop_a1`` (dB)
     - printed
     - 54.3
     - fs_hot_lv
     - 54.3 to 66.4

The figures come from ``signoff run signoff/ota.toml`` on the schematic in
``make`` on commit 5c074d4, at the five locked corners and ``fs_hot_lv``, run
outside CI on 2026-12-25. The same command on the schematic of commit
1c147aa (load W 36 L 2) gave the static figures to four digits in both divider
states at every corner, as the symmetric legs should; that was not repeated.

The three faults are caught in the same run: with CH2 on the modulator's
phase (``demod_in_phase`` on ``loop_polarity``, ``demod_in_phase_latched`` on
``dc_gain``) the loop's polarity reads -1 and its gain latches, and with the
tail at half its fingers (``halved_tail``) ``slew_rate`` falls under 4 V/us.

The hand analysis (``doc/ota_sizing.rst``) gives every budget at every corner,
and ``checks/sizing.tcl`` (``make check-sizing``) holds it to the schematic at
tt and at ``fs_hot_lv`` within 30 %, the headroom of the first-stage devices
included. The falling slew is compared with the hand analysis's figure for
the step bench's window, where the conducting pair device is starved at the
low end of the step (design review B25); the bench reads 9 % to 32 % under
I_tail/Cc.

Open items
----------

A1 reaches 54.3 dB to 66.4 dB, short of the 75 dB that the offset budget
takes, and the offset rows hold with 15 uV to spare at ss_cold_lv and
``fs_hot_lv``. The load's mismatch still reaches the offset with the square
coefficient of the offset-terms study (2.87 uV/mV2 at tt), so a 5 mV mismatch
of the load in the layout would move it by 73 uV.

The crossings outside CI ran on the schematic (``doc/crossings.rst``), and
every row holds at every point without mismatch. The tail keeps only 10 mV
over its Vdsat at sf, -40 C, 1.62 V.

The layout does not exist yet, so every row stands open for its layout item.

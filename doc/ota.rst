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
     - 2, 6, 1
     - ``vbnc`` diode
   * - MZA, MZB
     - ``nfet_01v8_lvt``
     - 1, 1, 1 and 2.67, 1, 1
     - stacked diodes that set the gate of Rz; MZB runs at the current
       density of M6
   * - divider
     - ``sky130_fd_pr__res_xhigh_po_0p69``
     - 22 and 10 units of l 4
     - ``vbpc`` at 10/32 of VDD (0.51 V to 0.62 V)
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
     - 10, 1, 10 each
     - PMOS cascodes, gate ``vbpc``, each in an n-well of its own on its
       source
   * - M3, M4, M3c, M4c
     - ``mirror_ota``
     - 6, 4, 4 and 10, 1, 4 each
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
     - 7, 1, 4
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
     - 24 units of 10 x 10 each
     - Miller capacitor from ``z`` to ``out``, and the filter on ``vbp``
   * - clock
     - ``clock_driver``
     - 54 fingers and two MIM units
     - divide-by-two and the non-overlapping phases ``p1 p1b p2 p2b``

The gate of Rz sits one diode above a diode at the current density of M6, so
the gate drive of Rz follows VGS6 and Rz follows 1/gm6 over the process and
the supply. In an earlier design run (pair at L 2, M6 of 4 fingers), Rz with
its gate on VDD gave a phase margin from 48.6 degrees at ff_cold_hv to 74.5
degrees at ss_hot_lv, against 63.4 degrees to 72.7 degrees now. M6 is four
fingers of W 7 L 1, sized so that VGS6 meets VGS3 near ff_hot_lv, where A1
is least; the hand analysis then puts abs(V(b) - V(a)) at 11.8 mV at most
(ss_cold_lv) and 0.9 mV at ff_hot_lv. The diode of Rz's gate was sized for M6 at 40 um and was
left as it is. The tail is
drawn with 18 fingers so that its Vdsat stays near 0.09 V at ss_cold_lv,
where the pair's VSG leaves it about 0.15 V, and its 44 uA at tt (from 39 uA
with 16 fingers) keep the falling slew at 4 V/us with high passives. The
cascodes sit in wells on
their sources, which lowers their VSG and leaves the pair 0.25 V to 0.3 V of
VSD.

The block holds 346 MOS fingers, 98 MIM units and 32 resistor units in its
flattened schematic.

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
     - 90.8
     - ff_hot_lv
     - 90.8 to 106.4
   * - ``ugb`` (MHz)
     - at least 5
     - 12.67
     - ss_hot_lv
     - 12.67 to 15.84
   * - ``phase_margin`` (deg)
     - at least 55
     - 59.7
     - ff_hot_lv
     - 59.7 to 69.7
   * - ``noise_white`` (nV/rtHz)
     - at most 20
     - 16.07
     - ff_hot_lv
     - 10.13 to 16.07
   * - ``supply_current`` (uA)
     - at most 150
     - 144.2
     - ff_hot_lv
     - 135.3 to 144.2
   * - ``loop_polarity``
     - at least 1
     - 1
     - every corner
     - 1
   * - ``slew_rate`` (V/us)
     - at least 4
     - 4.38
     - ss_hot_lv
     - 4.38 to 7.15
   * - ``offset_chopped`` (uV, mean -/+ 3 sigma of 30)
     - -30 to 30
     - 17.7
     - ss_cold_lv
     - see the page on the chopped offset
   * - ``offset_swapped`` (uV, mean -/+ 3 sigma of 30)
     - -30 to 30
     - 12.6
     - ff_hot_lv
     - see the page on the chopped offset
   * - ``loop_a1`` (dB)
     - printed
     - 52.9
     - ff_hot_lv
     - 52.9 to 67.7

The figures come from ``signoff run signoff/ota.toml`` on the schematic with
the tail at 18 fingers and M6 at four fingers of W 7 L 1 (commit b124f2d),
run outside CI on 2026-12-25. Both divider states gave the
same static figures to four digits at every corner, as the symmetric legs
should.

The three faults are caught: with CH2 on the modulator's phase
(``demod_in_phase`` on ``loop_polarity``, ``demod_in_phase_latched`` on
``dc_gain``) the loop gain at 10 Hz read -99 dB at tt and its polarity -1,
and with the tail at half its fingers (``halved_tail``) ``slew_rate`` falls
under 4 V/us.

The hand analysis (``doc/ota_sizing.rst``) gives every budget at every corner,
and ``checks/sizing.tcl`` (``make check-sizing``) holds it to the schematic at
tt within 30 %. The falling slew reads about a quarter under I_tail/Cc,
since the 20 % to 80 % window takes in the end of the edge, where the
follower settles linearly.

Open items
----------

A1 reaches 52.9 dB to 67.7 dB, short of the 75 dB that the offset budget
takes. The offset rows hold because M6 was sized so that VGS6 meets VGS3
where A1 is least, at ff_hot_lv (see the page on the chopped offset).

The crossings outside CI ran on the schematic (``doc/crossings.rst``). Fast
NMOS with slow PMOS at 125 C and 1.62 V, which no locked corner reaches, takes
A1 to 37.2 dB and the offset without mismatch to +41.5 uV and +54.1 uV, over
the 30 uV limit; it stands in ``signoff/pending``.

The layout does not exist yet, so every row stands open for its layout item.

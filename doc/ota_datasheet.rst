OTA datasheet
=============

The OTA is a chopper-stabilised two-stage amplifier for resistive sensor
bridges on SKY130 (sky130A). A PMOS input pair with PMOS cascodes and a
cascoded NMOS load of long L form the first stage, chopped at its input and
at both of its output legs, and M6 and M7 form the second stage with Miller
compensation through a tracking Rz. A divider inside the block turns ``clk``
into the choppers' two phases. Every figure on this page comes from the
block's extraction with its parallel fingers merged, the netlist on which
``signoff/ota.toml`` signs it off. The reference manual of the OTA gives its
design, layout and faults, and the page on the in-band noise gives its
noise with chopping.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - ``inp``, ``inn``
     - input
     - non-inverting and inverting inputs, common mode VDD/2
   * - ``out``
     - output
     - output, rated for 10 pF
   * - ``ibias``
     - input
     - 5 uA reference current, sunk by the block from a source on ``vdd``
   * - ``clk``
     - input
     - clock at twice the chopping frequency, 200 kHz for fch = 100 kHz
   * - ``vdd``, ``vss``
     - supply
     - supply and ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply ``vdd`` to ``vss``
     - 1.62 V to 1.98 V
   * - Temperature
     - -40 C to 125 C
   * - Process
     - the kit's tt, ss, ff, sf and fs, with the passives at their own
       corners
   * - Input common mode
     - VDD/2
   * - Load
     - 10 pF
   * - Source resistance
     - up to 2.5 kohm of mismatch between the two inputs (the supported
       bridge) for the offset rows. The loop rows are taken with no source
       resistance. In the unity follower, 2.5 kohm in series with either
       input fails the 55-degree phase margin at ff_hot_lv and ff_cold_hv.

Results
-------

The table gives every row of ``signoff/ota.toml`` with its limit and its
least, typical (tt) and greatest figure over the corners at which it runs.
The slew rate is that of the falling edge. The rising edge of the same step
is slower and fails 4 V/us at every corner.
A row of Monte Carlo gives mean -/+ 3 sigma of 30 fixed-seed samples at each
corner, both ends in the least and greatest columns. The figures, the table and the plots below come from one run, made outside CI on 2026-12-26: ``make gds netlists merged`` and ``signoff run signoff/ota.toml`` on a clean clone of commit 85ee777, which ended ``SIGNOFF PASS``. The in-band rows come from one record at tt (the page on the in-band noise gives more).

.. include:: ota_datasheet_table.rst

The crossings of the process corners with both supplies and both
temperatures, which the locked corners do not all reach, are in the page on
corner crossings (section OTA).

Plots
-----

``tclsh doc/ota_datasheet_plots.tcl RUN doc`` draws the plots below and
writes the table above from the same run (RUN its folder,
``build/signoff/ota``): the loop, noise and step benches write their vectors
with ``wrdata``, and each Monte Carlo sample's log prints its offsets.

**Loop gain.** The loop is broken at the output by a two-injection probe in
the unity follower with 10 pF, in both states of the divider, at tt and at
the corner of least phase margin (ff_hot_lv, 60.4 degrees). The two states of the divider lie on top of each other.

.. image:: ota_loop.png
   :alt: loop gain magnitude and phase against frequency

**Input noise.** ``.noise`` of the unity follower at tt with the chopper held
in phase 1, which shows the 1/f part that chopping takes away; the white
density at 1 MHz is the row ``noise_white``.

.. image:: ota_noise_density.png
   :alt: input-referred noise density against frequency

**Step response.** The chopped unity follower at tt for a 0.4 V falling step
with a 50 ns edge into 10 pF, the bench of ``slew_rate``.

.. image:: ota_step.png
   :alt: input and output of the follower against time

**Offset.** The chopped input offset of the 30 samples at ``fs_hot_lv``, the
corner of the largest end of the offset rows (``offset_crossing``, -25.9 uV),
in both halves of the supported source mismatch.

.. image:: ota_offset_histogram.png
   :alt: histogram of the offsets of 30 samples

**Layout.** The block as drawn (the reference manual of the OTA, section
Layout, gives its floorplan).

.. image:: ota_layout.png
   :alt: layout of the OTA

Views
-----

.. list-table::
   :header-rows: 1

   * - View
     - File
   * - Schematic (typed out from the sizes)
     - ``cells/ota/ota.spice``
   * - Layout (built by ``make``)
     - ``build/ota/ota.gds`` from ``cells/ota/layout.tcl``
   * - Signed-off netlist (built by ``make merged``)
     - ``build/merged/ota.spice``
   * - xschem symbol
     - ``cells/ota/ota.sym``, a primitive whose subcircuit comes from an
       included netlist
   * - xschem testbench of the loop gain
     - ``cells/ota/ota_loop_tb.sch`` with ``cells/ota/xschemrc``; its netlist
       reads the loop bench's figures of the divider's phase 1 at tt
       (``tests/xschem.test.tcl``)

Corner crossings
================

The locked corners join each process corner to one supply and one
temperature (for the primitives: tt, ss_hot_lv and ff_cold_hv). Before the
corners of a block count as closed, its shortest bench
runs once outside CI at the crossings that the ranges allow: each process
corner with VDD at 1.62 V and 1.98 V and the temperature at -40 C and 125 C.
A miss becomes a row or a corner of the block's configuration, or stands in
``signoff/pending``.

Input pair
----------

The ``pair`` bench ran on the extracted ``pair_ota`` without mismatch at each
corner of ``signoff/prims.toml`` (which sets the process, and the resistor and
capacitor corner) crossed with both supplies and both temperatures, on the
layout of commit 2469485 (64 fingers of W 9.4 L 1.5 a device)::

    signoff sim signoff/prims.toml pair --samples 0 --at temp=-40,125 --at vdd=1.62,1.98

.. list-table:: gm/ID of device a at 18 uA (1/V)
   :header-rows: 1

   * - Process corner
     - -40 C, 1.62 V
     - -40 C, 1.98 V
     - 125 C, 1.62 V
     - 125 C, 1.98 V
   * - tt
     - 19.87
     - 19.74
     - 15.46
     - 15.40
   * - ss_hot_lv (ss)
     - 19.94
     - 19.83
     - 15.57
     - 15.51
   * - ff_cold_hv (ff)
     - 19.77
     - 19.63
     - 15.33
     - 15.27

The row ``pair_gm_id`` (at least 15) holds at every crossing. Temperature sets
gm/ID at this current density, and the process hardly moves it. The lowest
figure is fast devices at 125 C and 1.98 V (15.27), which no locked corner
reaches, and it is lower than the figure at ss_hot_lv (15.57) that the OTA's
noise budget takes as the worst. The OTA's noise budget should use the hot
figure of the fast corner too. The drain current held 18 uA at every point,
and the balanced offset without mismatch stayed under 0.003 uV. The pair at
L 1 (48 fingers, commit d640ef6) gave the same pattern, 15.01 to 19.35.

The skewed process corners (sf, fs) were not run, since a pair of one device
type has no second type to skew against.

Passive cells
-------------

The benches of the four passive cells ran on their extracted netlists without
mismatch at each corner of ``signoff/prims.toml`` (which sets the resistor
and capacitor corner, high at ss_hot_lv and low at ff_cold_hv) crossed with
both temperatures, on the layout of commit 4dc1350::

    signoff sim signoff/prims.toml res_unit --samples 0 --at temp=-40,125

and the same for ``res_ratio39`` and ``cap_ratio``. The row of
``cap_miller`` comes from the same command on the layout of commit aaf1169
(28 units), run in its working tree after ``signoff run signoff/prims.toml``.
The supply does not reach a passive cell, so it was not crossed.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, -40 C
     - tt, 125 C
     - ss_hot_lv, -40 C
     - ss_hot_lv, 125 C
     - ff_cold_hv, -40 C
     - ff_cold_hv, 125 C
   * - ``res_unit`` r_kohm
     - 100.88
     - 100.67
     - 115.98
     - 115.74
     - 85.79
     - 85.60
   * - ``res_ratio39`` ratio_error_ppm
     - -129.8
     - -130.1
     - -129.8
     - -130.1
     - -129.7
     - -130.0
   * - ``cap_miller`` c_pf
     - 6.054
     - 6.054
     - 6.839
     - 6.839
     - 5.324
     - 5.324
   * - ``cap_ratio`` ratio_error_ppm
     - 1653.8
     - 1653.8
     - 1463.6
     - 1463.6
     - 1881.3
     - 1881.3

The resistance moves by 0.2 % over 165 K, because ngspice drops the kit's
temperature coefficients of the xhigh_po body (the open row
``res_unit_tc``), and the MIM model has no temperature term. The crossings
therefore add nothing to the locked corners for these cells in simulation,
and the resistor's drift of about -2370 ppm/K from the kit's coefficients
has to enter the hand analysis of any block that depends on it. The row
``res_unit_tc`` missed at every crossing (-12.6 ppm/K to -13.3 ppm/K).

Clock driver
------------

``bench/clock_driver.sp`` ran with ngspice-45 outside CI on the extracted
``clock_driver``, ``chopper_in`` and ``chopper_out`` of ``signoff run
signoff/prims.toml`` (the layout of commit a38dcca) at each process corner (tt, ss, ff, sf, fs) crossed with both
supplies and both temperatures at nominal passives, and at slow devices with
low passives and fast devices with high passives. The kit header of each run
came from ``kit_header`` in ``checks/values.tcl``. The five corners of
``signoff/prims.toml`` are in the reference manual of the primitives.

.. list-table:: Worst figures of the crossings (ns)
   :header-rows: 1

   * - Corner
     - gap
     - edge
     - skew
     - balance at 40 %
   * - ss, 1.62 V, -40 C
     - 6.013
     - 0.205
     - 0.188
     - 0.530
   * - ss, 1.62 V, 125 C
     - 7.153
     - 0.262
     - 0.196
     - 0.504
   * - ss, 1.98 V, -40 C
     - 3.726
     - 0.153
     - 0.125
     - 0.304
   * - ss, 1.98 V, 125 C
     - 5.410
     - 0.202
     - 0.147
     - 0.356
   * - ff, 1.62 V, -40 C
     - 3.869
     - 0.182
     - 0.140
     - 0.301
   * - ff, 1.62 V, 125 C
     - 5.294
     - 0.227
     - 0.160
     - 0.333
   * - ff, 1.98 V, -40 C
     - 2.630
     - 0.135
     - 0.103
     - 0.190
   * - ff, 1.98 V, 125 C
     - 4.176
     - 0.183
     - 0.127
     - 0.249
   * - sf, 1.62 V, -40 C
     - 4.881
     - 0.212
     - 0.160
     - 0.410
   * - sf, 1.62 V, 125 C
     - 6.339
     - 0.244
     - 0.159
     - 0.391
   * - sf, 1.98 V, -40 C
     - 3.165
     - 0.153
     - 0.106
     - 0.221
   * - sf, 1.98 V, 125 C
     - 4.891
     - 0.192
     - 0.123
     - 0.273
   * - fs, 1.62 V, -40 C
     - 4.784
     - 0.179
     - 0.173
     - 0.363
   * - fs, 1.62 V, 125 C
     - 5.924
     - 0.242
     - 0.192
     - 0.409
   * - fs, 1.98 V, -40 C
     - 3.058
     - 0.137
     - 0.121
     - 0.233
   * - fs, 1.98 V, 125 C
     - 4.595
     - 0.188
     - 0.145
     - 0.306
   * - ss, 1.62 V, 27 C, low passives
     - 6.021
     - 0.225
     - 0.189
     - 0.505
   * - ff, 1.98 V, 27 C, high passives
     - 3.566
     - 0.154
     - 0.112
     - 0.212

Every row holds at every crossing: ``p1`` rose 10 times in 20 periods from
both states, held through both holds, and started in the state set. The
balance at 60 % duty was within 0.002 ns of that at 40 %. The slowest edge
(0.262 ns, slow devices at 1.62 V and 125 C) is the ss_hot_lv corner at
nominal passives and is 12 % from its 0.3 ns limit. The shortest gap of the
crossings (2.63 ns, fast devices at 1.98 V and -40 C) is longer than the
2.40 ns of ff_cold_hv, which has low passives. No row or corner is added.

OTA
---

The benches ``loop``, ``noise``, ``current``, ``step`` and ``offset`` ran on
the OTA's schematic of commit b124f2d (the tail at 18 fingers and M6 at four
fingers of W 7)
without mismatch at each process corner (tt, ss, ff, sf, fs, nominal
passives) and at slow devices with low passives and fast devices with high
passives, each crossed with both supplies and both temperatures::

    signoff sim build/xc/ota_crossings.toml BENCH --schematic --samples 0 \
        --corner CORNER --at temp=-40,125 --at vdd=1.62,1.98

where ``build/xc/ota_crossings.toml`` included ``signoff/ota.toml`` and added
those seven corners at 1.8 V and 27 C; it is not committed. The table gives
the worst of the four points of each corner.

.. list-table:: Worst figure of each row over the four crossings
   :header-rows: 1

   * - Corner
     - ``dc_gain`` (dB)
     - ``ugb`` (MHz)
     - ``phase_margin`` (deg)
     - ``noise_white`` (nV/rtHz)
     - ``supply_current`` (uA)
     - ``slew_rate`` (V/us)
     - abs(``vos_uv``), abs(``vos_swapped_uv``) (uV)
     - ``loop_a1`` (dB)
   * - tt
     - 95.7
     - 13.41
     - 64.1
     - 16.02
     - 145.1
     - 5.17
     - 9.5, 6.3
     - see below
   * - ss
     - 98.5
     - 13.02
     - 63.7
     - 15.99
     - 144.5
     - 5.24
     - 12.5, 7.0
     -
   * - ff
     - 90.8
     - 13.75
     - 64.0
     - 16.14
     - 148.6
     - 5.03
     - 7.0, 5.4
     -
   * - sf
     - 100.7
     - 13.80
     - 64.6
     - 15.75
     - 144.6
     - 5.21
     - 9.2, 7.2
     -
   * - fs
     - 75.1
     - 12.13
     - 62.9
     - 16.54
     - 146.1
     - 4.23
     - 41.5, 54.1, missed
     - 37.2
   * - ss, low passives
     - 98.5
     - 13.42
     - 58.3
     - 15.92
     - 145.3
     - 5.85
     - 11.9, 6.4
     -
   * - ff, high passives
     - 90.8
     - 13.49
     - 67.8
     - 16.21
     - 148.0
     - 4.36
     - 7.1, 5.7
     -

One point misses: fast NMOS with slow PMOS at 125 C and 1.62 V, where A1 falls
to 37.2 dB (57 dB or more at every other point of that corner) and the offset
without mismatch reads +41.5 uV and +54.1 uV in the two halves, over the
30 uV limit before any mismatch. No locked corner reaches it, and adding it to
``signoff/ota.toml`` would add 30 offset runs to CI, so the miss stands in
``signoff/pending`` under the crossings row. The first design of the chopped
benches (tail of 16 fingers, M6 of 34 um) read -9.0 uV and +3.9 uV there with
A1 at 39.9 dB, so the larger tail took that point over the limit.

The other margins that the crossings show are the supply current with fast
devices at 125 C and 1.98 V (148.6 uA against 150 uA) and the phase margin
with slow devices and low passives at -40 C and 1.62 V (58.3 degrees).

An earlier pass on the schematic with the tail of 16 fingers found
``slew_rate`` under 4 V/us with fast devices and high passives at 125 C and
1.62 V (3.88 V/us), as at ss_hot_lv; the tail of 18 fingers gives 4.36 V/us
there (design review B22).

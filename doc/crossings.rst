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
``cap_miller`` comes from the same command on the layout of commit 5e5856d
(28 units), run after ``signoff run signoff/prims.toml``.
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
the OTA's schematic of commit 30fb914 (the first stage of the headroom
remedy, with ``vbpc`` from the divider under a PMOS diode) without mismatch at
each process corner (tt, ss, ff, sf, fs, nominal passives) and at slow
devices with low passives and fast devices with high passives, each crossed
with both supplies and both temperatures::

    signoff sim build/xc/ota_crossings.toml BENCH --schematic --samples 0 \
        --corner CORNER --at temp=-40,125 --at vdd=1.62,1.98

where ``build/xc/ota_crossings.toml`` included ``signoff/ota.toml`` and added
those seven corners at 1.8 V and 27 C; it is not committed. The table gives
the worst of the four points of each corner. In the kit's continuous models
the process fs raises the NMOS threshold and lowers the PMOS threshold (slow
NMOS with fast PMOS), and sf does the opposite.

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
     - 100.4
     - 11.32
     - 71.6
     - 17.95
     - 144.6
     - 5.72
     - 6.5, 4.4
     - 62.0
   * - ss
     - 102.2
     - 11.27
     - 68.6
     - 17.89
     - 143.8
     - 5.80
     - 8.0, 4.2
     - 63.6
   * - ff
     - 97.9
     - 11.28
     - 72.3
     - 18.12
     - 148.4
     - 5.58
     - 4.6, 4.4
     - 59.4
   * - sf
     - 102.1
     - 11.46
     - 72.1
     - 17.65
     - 143.8
     - 5.75
     - 6.5, 6.9
     - 63.6
   * - fs
     - 90.9
     - 10.71
     - 70.3
     - 18.52
     - 146.0
     - 5.24
     - 5.8, 12.7
     - 52.4
   * - ss, low passives
     - 102.2
     - 12.02
     - 62.4
     - 17.85
     - 144.6
     - 6.49
     - 7.9, 3.7
     - 63.7
   * - ff, high passives
     - 97.8
     - 10.65
     - 78.0
     - 18.18
     - 147.8
     - 4.98
     - 4.6, 4.8
     - 59.3

Every row holds at every point. The least A1 and the largest offset without
mismatch are those of fs at 125 C and 1.62 V, the own corner ``fs_hot_lv``,
whose offset rows run 30 Monte Carlo samples in CI (see the page on the
chopped offset). The thinnest margins are the supply current with fast
devices at 125 C and 1.98 V (148.4 uA against 150 uA), the falling slew with
fast devices and high passives at 125 C and 1.62 V (4.98 V/us against 4) and
the phase margin with slow devices and low passives at -40 C and 1.62 V
(62.4 degrees against 55).

The same benches ran again on the schematic of commit 5c074d4, with the load
at W 54 L 3 and M6 at W 9.5 (the page on the chopped offset, section
Remedy), in the same way, outside CI on 2026-12-25.

.. list-table:: Worst figure of each row over the four crossings, commit 5c074d4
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
     - 101.0
     - 11.43
     - 65.7
     - 17.93
     - 144.7
     - 5.63
     - 5.1, 5.9
     - 62.6
   * - ss
     - 102.7
     - 11.39
     - 63.9
     - 17.87
     - 143.8
     - 5.69
     - 6.5, 5.7
     - 64.2
   * - ff
     - 98.5
     - 11.38
     - 66.5
     - 18.10
     - 148.4
     - 5.51
     - 7.3, 5.8
     - 60.1
   * - sf
     - 102.3
     - 11.46
     - 66.0
     - 17.64
     - 143.8
     - 5.64
     - 4.7, 9.8
     - 63.8
   * - fs
     - 92.7
     - 10.84
     - 65.7
     - 18.49
     - 146.0
     - 5.29
     - 8.7, 5.2
     - 54.3
   * - ss, low passives
     - 102.8
     - 12.05
     - 57.2
     - 17.83
     - 144.6
     - 6.44
     - 6.4, 5.6
     - 64.3
   * - ff, high passives
     - 98.4
     - 10.82
     - 72.3
     - 18.16
     - 147.8
     - 4.89
     - 7.3, 6.1
     - 60.0

Every row holds at every point. The larger load costs the phase margin most
with slow devices and low passives at -40 C and 1.62 V: 57.2 degrees against
62.4 before, 2.2 degrees over the limit, the thinnest margin of the block.
The supply current (148.4 uA with fast devices at 125 C and 1.98 V) and the
falling slew (4.89 V/us with fast devices and high passives at 125 C and
1.62 V) are as before. The offset without mismatch stays under 10 uV at every
point (9.8 uV in the swapped half with sf at 125 C and 1.98 V).

The crossings of the first schematic (commit b124f2d) had found fs at 125 C
and 1.62 V out of headroom: A1 at 37.2 dB and the offset without mismatch at
+41.5 uV and +54.1 uV. The first remedy (commit aaf1169, ``vbpc`` at 11/30
of VDD) read ``slew_rate`` 3.20 V/us with sf at -40 C and 1.62 V, since the
PMOS cascode, carrying the whole tail current at the low end of the step,
lifted the pair's drain to the tail node. The divider under a PMOS diode of
commit 30fb914 lowers ``vbpc`` where the PMOS VSG is high (0.37 V there
against 0.59 V before), and that point reads 5.75 V/us (design review B24).

The tail M5 is the one first-stage device that keeps less than 50 mV over its
Vdsat at a crossing: sf at -40 C and 1.62 V leaves it 4 mV by the hand
analysis and 10 mV in the operating point, since the pair's VSG there is
0.717 V of the 0.81 V between VCM and VDD. The rows hold there. Monte Carlo
was not run at the schematic's crossings other than ``fs_hot_lv``. The
crossings of the extracted block follow.

The extracted block
~~~~~~~~~~~~~~~~~~~

The same benches ran outside CI on 2026-12-26 on the merged extraction that
``signoff/ota.toml`` signs off (``build/merged/ota.spice``, from the layout of
commit b1a6b19, which commit 85ee777 leaves unchanged), with the decks of
commit 85ee777, without mismatch at the seven process settings above, each
crossed with both supplies and both temperatures::

    taskset -c 2-7 signoff sim build/xc/ota_crossings.toml BENCH --samples 0 \
        --corner CORNER --at temp=-40,125 --at vdd=1.62,1.98 -j 4 --out OUT

with a folder of its own as ``OUT`` for each run. This time
``build/xc/ota_crossings.toml`` included ``signoff/ota.toml`` unchanged and
added the corners ``x_tt``, ``x_ss``, ``x_ff``, ``x_sf`` and ``x_fs`` at
nominal passives, ``x_ss_low`` (process ss, res and cap low) and
``x_ff_high`` (process ff, res and cap high), all at 1.8 V and 27 C. The
names differ from the locked corners, since an included file cannot override
them. The ``inband`` bench was not run.

.. list-table:: Worst figure of each row over the four crossings, extraction of commit b1a6b19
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
     - 99.9
     - 8.90
     - 66.2
     - 18.03
     - 144.7
     - 5.18
     - 10.8, 2.7
     - 62.4
   * - ss
     - 101.7
     - 8.72
     - 61.9
     - 17.98
     - 143.8
     - 5.23
     - 6.4, 2.1
     - 64.2
   * - ff
     - 97.2
     - 9.04
     - 67.2
     - 18.21
     - 148.5
     - 5.06
     - 16.2, 6.0
     - 59.9
   * - sf
     - 100.8
     - 9.34
     - 66.3
     - 17.73
     - 143.9
     - 5.19
     - 10.3, 7.9
     - 63.4
   * - fs
     - 92.0
     - 8.30
     - 63.8
     - 18.63
     - 146.0
     - 4.84
     - 15.4, 3.2
     - 54.5
   * - ss, low passives
     - 101.8
     - 9.37
     - 55.3
     - 17.94
     - 144.5
     - 6.13
     - 6.4, 2.2
     - 64.2
   * - ff, high passives
     - 97.1
     - 8.48
     - 73.3
     - 18.27
     - 147.9
     - 4.47
     - 16.3, 6.0
     - 59.7

Every row holds at every point, and ``loop_polarity`` reads 1 at each. The
worst point of each row is given below.

.. list-table:: Worst point of each row over the 28 crossings
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Point
     - Margin
   * - ``dc_gain`` (dB)
     - at least 70
     - 91.96
     - fs, 125 C, 1.62 V
     - 21.96
   * - ``ugb`` (MHz)
     - at least 5
     - 8.30
     - fs, 125 C, 1.62 V
     - 3.30
   * - ``phase_margin`` (deg)
     - at least 55
     - 55.31
     - ss, low passives, -40 C, 1.62 V
     - 0.31
   * - ``noise_white`` (nV/rtHz)
     - at most 20
     - 18.63
     - fs, 125 C, 1.62 V
     - 1.37
   * - ``supply_current`` (uA)
     - at most 150
     - 148.45
     - ff, 125 C, 1.98 V
     - 1.55
   * - ``slew_rate`` (V/us)
     - at least 4
     - 4.47
     - ff, high passives, 125 C, 1.62 V
     - 0.47
   * - abs(``vos_uv``), no mismatch (uV)
     - none (the row judges mean -/+ 3 sigma)
     - 16.30
     - ff, high passives, 125 C, 1.62 V
     -
   * - abs(``vos_swapped_uv``), no mismatch (uV)
     - none (the row judges mean -/+ 3 sigma)
     - 7.88
     - sf, 125 C, 1.98 V
     -
   * - ``loop_a1`` (dB)
     - printed
     - 54.5
     - fs, 125 C, 1.62 V
     -

The phase margin is the thinnest. Slow devices with low passives at -40 C
and 1.62 V leave 55.3 degrees, 1.9 degrees under the schematic of commit
5c074d4 at the same point, and no locked corner has slow devices with low
passives (``ss_cold_lv`` has high ones). The falling slew with fast devices
and high passives at 125 C and 1.62 V (4.47 V/us) and the supply current with
fast devices at 125 C and 1.98 V (148.45 uA) are also worse than any locked
corner in the CI run of commit fbf7c67 (4.57 V/us at ``ss_hot_lv`` and
143.9 uA at ``ff_hot_lv``). The least gain, the highest white noise and the
least A1 fall on fs at 125 C and 1.62 V, which is ``fs_hot_lv``, and read
there as in that CI run (91.96 dB, 18.63 nV/rtHz and 54.5 dB).

The offset without mismatch is largest in the first half with fast devices
at 125 C (16.30 uV with high passives and 16.16 uV with nominal ones at
1.62 V, negative in both), against 9.8 uV at most on the schematic of commit
5c074d4. The offset bench therefore ran its 30 fixed-seed samples at these
two points::

    taskset -c 2-7 signoff sim build/xc/ota_crossings.toml offset --samples 30 \
        --corner x_ff_high --at temp=125 --at vdd=1.62 -j 6 --out OUT

and the same with ``--corner x_ff``. The rows ``offset_chopped`` and
``offset_swapped`` read mean -/+ 3 sigma of the samples, where sigma is the
sample standard deviation (n - 1). The mean and sigma below come from the
samples' logs and reproduce the two values of each row.

.. list-table:: Offset over 30 samples at 125 C and 1.62 V (uV)
   :header-rows: 1

   * - Corner
     - Half
     - Mean
     - Sigma
     - Mean - 3 sigma
     - Mean + 3 sigma
   * - ff, high passives
     - ``vos_uv``
     - -15.38
     - 3.13
     - -24.78
     - -5.99
   * - ff, high passives
     - ``vos_swapped_uv``
     - -5.05
     - 3.19
     - -14.64
     - 4.53
   * - ff
     - ``vos_uv``
     - -15.34
     - 2.94
     - -24.17
     - -6.51
   * - ff
     - ``vos_swapped_uv``
     - -5.19
     - 3.01
     - -14.21
     - 3.83

Both rows hold at both points. The worst, ``offset_chopped`` at -24.78 uV with
high passives, keeps 5.22 uV of its 30 uV and lies close to the -23.5 uV that
the CI run of commit fbf7c67 read at ``ff_hot_lv`` (low passives), so the
passives hardly move the offset. Monte Carlo was not run at the other 26
crossings. No row missed, so no row or corner is added, and
``todo:study:crossings`` has left ``signoff/pending``. The thinnest margin,
0.31 degrees of phase margin with slow devices and low passives at -40 C and
1.62 V, is at no locked corner, so CI does not run it.

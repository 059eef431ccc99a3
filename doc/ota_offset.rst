Chopped offset
==============

The chopped offset of the OTA is read by ``bench/ota_offset.sp`` on the
schematic, in 30 fixed-seed Monte Carlo samples at each of the five locked
corners and at the own corner fs_hot_lv, in both halves of the supported
source mismatch. This page gives the result,
the design change that brought it within the 30 uV limit, and the attempts
before it.

Bench
-----

The OTA runs as a non-inverting amplifier of gain 100 (9.9 kohm from ``out``
to the feedback node, 100 ohm from there to VDD/2, so ``inn`` sees 99 ohm)
with 2.5 kohm from VDD/2 into ``inp``, the supported bridge, and 10 pF on
``out``. ``clk`` runs at 2 fch (200 kHz) with 45 % duty. From the static
operating point the bench chops one chopper period of 10 us at a time
(ngspice ``stop when`` and ``resume``), averages the output over each, and
stops at the first period whose average agrees with the one before within
10 uV at the output (0.1 uV at the input), after five periods at most. It then
moves the 2.5 kohm from ``inp`` to ``inn`` in the same sample and runs again
from a new operating point.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``vos_uv``
     - (average output - VDD/2)/100 with 2.5 kohm on ``inp``, read by the
       locked row ``offset_chopped``
   * - ``vos_swapped_uv``
     - the same with 2.5 kohm on ``inn``, read by the own row
       ``offset_swapped``
   * - ``ib_na``
     - average current into ``inp`` over the settled period of the first
       half (stretch row ``offset_bias``)
   * - ``settled_first``, ``settled_second``
     - the period at which each half stopped

The step is left to the truncation-error control with the clock edges as
breakpoints and ``reltol`` 1e-5. On sample 11 of ff_cold_hv (first design) the
two halves read 9.545 uV and 0.241 uV at 1e-5 and 9.457 uV and 0.274 uV at
1e-6, within the 0.5 uV that the plan accepts; at 1e-4 the second half's
period averages alternated by 0.34 uV and never settled, and at 1e-3 the
first half at tt read -27.2 uV against -1.4 uV (design review B21). In the
run below, every half of the 155 runs settled by the fourth period but one of
each kind, which settled at the fifth.

``tests/offset_bench.test.tcl`` runs the bench on the schematic at tt without
mismatch with a 20 uV source in series with ``inp``, once with ``clk`` held
low and once chopping, and holds the move of ``vos_uv`` to 20 uV within 1 uV
in the upward sense.

Result
------

.. list-table:: Offset over 30 samples (uV)
   :header-rows: 1

   * - Corner
     - ``vos_uv`` mean
     - sigma
     - ``vos_swapped_uv`` mean
     - sigma
     - Worst abs(mean) + 3 sigma
     - Half difference (CH1 term)
   * - tt
     - 6.59
     - 3.58
     - -1.12
     - 3.60
     - 17.3
     - 3.85
   * - ss_hot_lv
     - 6.32
     - 3.41
     - 0.64
     - 3.43
     - 16.6
     - 2.84
   * - ff_cold_hv
     - 4.91
     - 3.49
     - -1.89
     - 3.51
     - 15.4
     - 3.40
   * - ss_cold_lv
     - 11.27
     - 4.60
     - 2.11
     - 4.59
     - 25.1
     - 4.58
   * - ff_hot_lv
     - -3.11
     - 2.91
     - 0.66
     - 2.93
     - 11.8
     - -1.89
   * - fs_hot_lv
     - -2.93
     - 4.00
     - 11.03
     - 4.00
     - 23.0
     - -6.98

Every row holds with the 30 uV limit: ``offset_chopped`` reads 25.1 uV (mean
plus 3 sigma) at ss_cold_lv, ``offset_swapped`` 15.9 uV there, and at
``fs_hot_lv`` ``offset_crossing`` reads -14.9 uV and
``offset_crossing_swapped`` 23.0 uV. The half difference is the CH1 term of
the budget, which follows the source mismatch (design review C2); the common
part is the output-node imbalance over A1 with the second stage. The figures
come from ``signoff run signoff/ota.toml`` on the schematic of commit
1c147aa, run outside CI on 2026-12-25. Of the 186 runs, 112 first halves
stopped at the third period, 73 at the fourth and one at the second, and the
second halves alike (111, 73 and 2).

The headroom remedy (the reference manual of the OTA, section Headroom) took
A1 at ``fs_hot_lv`` from 37.2 dB to 52.6 dB. Its load at L 2 has less gate
area, which raises the first stage's raw offset, and the sigma of the chopped
offset rose from 1.0 uV to 3.7 uV (commit b124f2d) to 2.9 uV to 4.6 uV. The
samples of ``vos_uv`` lie on one side of the nominal run: none reads more
than 1.2 uV under it, about half lie within 2 uV over it, and the rest 2 uV
to 18 uV over it (one sample reads 12 uV to 18 uV over at every corner),
which lifts both the mean and the sigma. The cause of that one-sided spread
was not studied.
M6 went from W 7.2 to W 7.4 a finger, which moved ``offset_crossing_swapped``
from 27.9 uV to 23.0 uV and ``offset_chopped`` at ss_cold_lv from 25.9 uV to
25.1 uV.

Attempts
--------

Each attempt changed one size in ``cells/ota/design.tcl``, and was read with
the loop bench at five corners and the offset bench at ff_hot_lv without
mismatch (``signoff sim ... --samples 0``). The first design's Monte Carlo
gave -45.4 uV for ``offset_chopped`` and -41.7 uV for ``offset_swapped`` at
ff_hot_lv (mean -34.7 uV and -31.1 uV, sigma 3.6 uV), and passed at the other
four corners. Its half difference was -1.8 uV there, so the common part
(-32.9 uV) dominated, as the sizing's imbalance over A1 (25.1 uV) and second
stage (5.65 uV) foretold.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - ``vos_uv``, ``vos_swapped_uv`` at ff_hot_lv, no mismatch (uV)
     - Loop at five corners
     - Kept
   * - first design
     - M6 four fingers of W 10 L 1
     - -35.1, -31.6
     - PM 63.5 deg, A1 55.8 dB at ff_hot_lv
     - no
   * - 1
     - PMOS cascodes M1c, M2c at W 20 L 2 (from W 10 L 1)
     - -25.9, -21.6
     - A1 59.4 dB, PM 49.9 deg at ff_hot_lv, under 55
     - no
   * - 2
     - M6 eight fingers of W 10 L 2, closer to the load's L 4
     - -72.1, -68.6
     - PM 52.0 deg at ff_hot_lv, under 55
     - no
   * - 3
     - M6 three fingers of W 10 L 1
     - +11.0, +14.6
     - PM 63.2 deg, A1 53.8 dB at ff_hot_lv
     - no
   * - 4
     - M6 four fingers of W 8.5 L 1
     - -10.7, -7.1
     - PM 63.4 deg, A1 54.8 dB at ff_hot_lv
     - until the tail changed
   * - 5
     - tail M5 at 18 fingers (from 16), for ``slew_rate`` with high passives,
       with M6 as in attempt 4
     - -39.7, -35.5
     - PM 60.6 deg at ff_hot_lv, slew 4.33 V/us at ss_hot_lv
     - no
   * - 6
     - tail at 18 fingers, M6 four fingers of W 6.5 L 1
     - +11.4, +15.6
     - not run
     - no
   * - 7
     - tail at 18 fingers, M6 four fingers of W 7 L 1
     - -3.1, +1.1
     - PM 59.7 deg, A1 52.9 dB at ff_hot_lv
     - yes

Attempt 4 moved VGS6 toward VGS3 at the hot fast corner, so that the
imbalance crossed zero between attempts 3 and 4, and it kept the phase
margin. The larger tail of attempt 5, which the slew needed, raised the load's
current and so VGS3, and attempt 7 moved VGS6 after it. At the other corners
attempt 7 read 0.3 uV to 12.0 uV in the first half and -4.9 uV to +2.2 uV in
the second without mismatch. A1 stays at 54.8 dB to
68.0 dB, short of the 75 dB the plan took, so the imbalance carries the
offset and moves with VGS6 - VGS3 over process and temperature; the margin
at ff_hot_lv is 10 uV.

CI time
=======

``.ci/run`` builds every layout and netlist, runs both sign-off
configurations and the project's checks, and then the tests. It must end
within 60 minutes on a machine of 2 cores. The offset Monte Carlo of the OTA
(150 runs of ``bench/ota_offset.sp``) is most of it.

Offset bench
------------

One run of ``bench/ota_offset.sp`` (both halves, five chopper periods of
10 us each at most, ``reltol`` 1e-5 with the step left to the
truncation-error control) took 21.0 s at tt, 18.2 s at ff_hot_lv and 24.5 s
at ss_cold_lv of CPU on one thread, for the first Monte Carlo sample of the
schematic with the tail of 16 fingers, timed outside CI on 2026-12-25 with the
machine otherwise idle. With the tail of 18 fingers the same samples took
26.0 s, 19.2 s and 24.5 s while six other cores were busy. The whole
``signoff run signoff/ota.toml`` took 8 min 6 s on 8 cores and 58.6 CPU
minutes with the tail of 16 fingers, of which the 150 offset runs are about
52 minutes.

The flattened schematic of the OTA holds 346 MOS fingers in 99 MOS instances,
since a kit device with ``m=`` is evaluated once. The extracted netlist will
carry one device for each finger, so BSIM4 work grows by about 346/99 = 3.5,
before the extracted capacitors. At 3.5 times 22 s, the 150 offset runs of
the extracted block would take about 190 CPU minutes: about 24 minutes on 8
cores and 95 minutes on 2 cores, over the CI limit. The OTA's layout has to
bring that down (fewer periods once the settling rule allows, or fewer
fingers in the pair, whose 128 fingers are more than a third of the total)
before the extracted offset rows run in CI.

CI runs
-------

.. list-table::
   :header-rows: 1

   * - Commit
     - Cores
     - Wall time
     - Note
   * - b124f2d
     - 8
     - 860 s
     - 495 passed, 10 failed; the sizing fixture held the slew of the
       16-finger tail, and the transparent-latch state case no longer failed
       (both mended in c8b2789)
   * - c8b2789
     - 2 (``taskset -c 0,1``)
     - 2157 s (36 min)
     - 504 passed, 0 failed, one listed miss; the sign-off runs took about
       30 minutes of it

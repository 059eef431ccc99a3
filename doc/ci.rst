CI time
=======

``.ci/run`` builds every layout and netlist, runs both sign-off
configurations and the project's checks, and then the tests. It must end
within 60 minutes on a machine of 2 cores. The offset Monte Carlo of the OTA
(150 runs of ``bench/ota_offset.sp``) is most of it.

Offset bench
------------

Each half of ``bench/ota_offset.sp`` starts from its own operating point and
runs one chopper period (10 us) at a time, paused by ngspice's ``stop when``
at the end of each period and continued by ``resume``. It stops at the first
period whose average output agrees with the one before within 10 uV (0.1 uV
at the input), after five periods at most, and prints the figures of that
period. A half that has not settled by then prints nothing, so its row
fails. Before this change each half always ran five periods (52.5 us) and
picked the settled period afterwards. ``reltol`` stays 1e-5 with the step
left to the truncation-error control. The bench change is in commit
30fb914, and the timings below ran on the schematic of commit aaf1169.

The stopping rule is tested on an ideal stand-in for the OTA. An input
offset that drifts by 0.15 uV a period must run five periods in each half
and print no figure, and an offset whose second and third periods differ by
0.05 uV must stop after the third period and print its average.

Time of one run
~~~~~~~~~~~~~~~

The decks were written by ``signoff sim CONFIG offset --schematic --samples
0 --corner CORNER``, where CONFIG carries the OTA's limits and its
schematics as of aaf1169 and adds the corner ``fs_hot_lv`` (process fs,
1.62 V, 125 C, nominal passives).
Each deck was then timed as ``ngspice -b run.sp`` in its run folder on one
thread, before and after the change, three times while another session's
simulations shared the 8 cores. The table gives the median CPU time of the
nominal run. The three timings of one deck differed by up to 41 %.

.. list-table:: CPU time of one nominal run on the schematic of aaf1169
   :header-rows: 1

   * - Corner
     - Five periods (s)
     - Stop once settled (s)
     - Gain
     - Periods (first, second half)
   * - tt
     - 17.0
     - 7.1
     - 2.39
     - 2, 2
   * - ss_hot_lv
     - 14.3
     - 8.9
     - 1.62
     - 3, 3
   * - ff_cold_hv
     - 14.9
     - 12.5
     - 1.20
     - 4, 4
   * - ss_cold_lv
     - 14.8
     - 6.6
     - 2.23
     - 2, 2
   * - ff_hot_lv
     - 14.2
     - 5.7
     - 2.49
     - 2, 2
   * - fs_hot_lv
     - 13.6
     - 8.2
     - 1.66
     - 3, 3

The six runs took 88.8 s before and 49.0 s after the change (1.81 times).
Before it, tt was the slowest corner, and after it ff_cold_hv is, since
both its halves need four periods. The printed figures moved by 0.04 uV at
most (``vos_swapped_uv`` at ff_cold_hv, -5.255 uV to -5.218 uV), since the
time steps after each stop differ from those of an uninterrupted run. ``ib_na`` is now averaged over the
settled period instead of the fifth.

Monte Carlo samples settle later than the nominal runs. Samples 1 and 2 at
tt and ff_cold_hv (``--samples 2``) took three or four periods in each half,
and the four runs, timed once each in the same way, took 67.9 s before and
46.0 s after the change (1.48 times). At their mean of 11.5 s the 186 offset
runs on the schematic would take about 36 CPU minutes. The extracted
netlist costs more a run and still needs the merged fingers of the CI
budget in the plan (section Build and CI).

Acceptance of reltol 1e-5
~~~~~~~~~~~~~~~~~~~~~~~~~

The same two samples were run at tt and at ff_cold_hv, the slowest corner
after the change, with the bench as it stands and with a copy of it at
``reltol`` 1e-6. Both settings took the same number of periods in every
half.

.. list-table:: Figures at two reltol settings, schematic of aaf1169 (uV)
   :header-rows: 1

   * - Corner, sample
     - ``vos_uv`` at 1e-5
     - ``vos_uv`` at 1e-6
     - ``vos_swapped_uv`` at 1e-5
     - ``vos_swapped_uv`` at 1e-6
     - Periods (first, second half)
   * - tt, 1
     - 9.977
     - 9.957
     - 3.895
     - 3.873
     - 4, 4
   * - tt, 2
     - 2.502
     - 2.478
     - -3.504
     - -3.506
     - 3, 3
   * - ff_cold_hv, 1
     - 8.349
     - 8.326
     - 1.779
     - 1.782
     - 3, 3
   * - ff_cold_hv, 2
     - 1.316
     - 1.335
     - -5.202
     - -5.184
     - 4, 4

The two settings agree within 0.024 uV in both halves, well inside the
0.5 uV of the rule, so 1e-5 is accepted.

``reltol`` 3e-5 agreed with 3e-6 within 0.11 uV on the same samples and cut
signoff's CPU time for the two samples from 31.8 s to 18.1 s at tt and from
27.4 s to 18.3 s at ff_cold_hv, but it is not used. Its period averages
scatter by nearly the 0.1 uV of the settling rule. The nominal run at tt
needed three periods in each half instead of two, and the second half of tt
sample 1 stopped on a difference of 0.085 uV with a result 0.100 uV from
that of 3e-6. At 1e-4 the first half of ff_cold_hv sample 2 never settled.

The whole ``signoff run signoff/ota.toml`` on the schematic of commit
1c147aa, with the own corner ``fs_hot_lv`` and its 31 offset runs (186 in
all) and the three faults, took 5 min 4 s on 8 cores and 36.4 CPU minutes,
where that of the first chopped benches (tail of 16 fingers), with five
periods a half and 155 offset runs, took 58.6 CPU minutes.

Cost of the extracted offset bench
----------------------------------

Once the OTA is laid out, its rows run on its extracted netlist. Signoff's own
extraction writes one device line for each finger; the project's merge of
parallel fingers (``cells/merge_fingers.tcl``, the reference manual of the
primitives, section Merged extraction) brings the count back to that of the
schematic, with the dummies and the wiring capacitance added. The table gives
the CPU time of one nominal run of the offset bench at each corner of
``signoff/ota.toml``, on the schematic and on its finger-expanded stand-in,
in which ``bench/expand_fingers.tcl`` writes each kit device of ``m=N`` as N
devices of one finger, the count that signoff's extraction carries.

The decks were written by ``signoff sim signoff/ota.toml offset --schematic
--samples 0 --corner CORNER`` on the OTA of commit cc46d82 (unchanged since
a935ec1). Each was run as ``ngspice -b run.sp`` in a copy of its run folder
with signoff's own ``.spiceinit`` (one thread), pinned to one core
(``taskset``), three times, the schematic on one core and the stand-in on
another while the offset-terms study ran on five more. The table gives the
median user CPU time; the three timings of one deck differed by up to 20 % on
the schematic and 44 % on the stand-in. The schematic holds 92 transistor
lines (390 fingers) and 34 other kit devices; the stand-in 390 transistors
and 86 other kit devices. Both printed the same figures to the digit at every
corner but one (``vos_uv`` at ff_hot_lv, -5.513 uV against -5.512 uV), and
took the same periods.

.. list-table:: CPU time of one nominal offset run, OTA of cc46d82
   :header-rows: 1

   * - Corner
     - Schematic (s)
     - Finger-expanded (s)
     - Ratio
     - Periods (each half)
   * - tt
     - 11.7
     - 29.2
     - 2.49
     - 3
   * - ss_hot_lv
     - 10.4
     - 28.3
     - 2.72
     - 3
   * - ff_cold_hv
     - 14.0
     - 38.7
     - 2.75
     - 4
   * - ss_cold_lv
     - 14.4
     - 35.9
     - 2.49
     - 4
   * - ff_hot_lv
     - 7.8
     - 19.4
     - 2.50
     - 2
   * - fs_hot_lv
     - 11.0
     - 24.1
     - 2.19
     - 3

The six runs take 69.4 s on the schematic and 175.6 s expanded, 2.53 times.
These runs are dearer than the 49.0 s of aaf1169 above, since ss_cold_lv and
ff_cold_hv now take four periods a half after the headroom remedy, and since
five other simulations shared the machine.

Projection
~~~~~~~~~~

The 2-core CI of 523f026 below took 1818 s, and the OTA's sign-off on its
schematic is most of it: 36.4 CPU minutes on 8 cores (section Time of one
run), about 18 minutes of wall time on 2 cores. Nearly all of it is the 186
offset runs. On its merged extraction an offset run costs about what it costs
on the schematic, whose device count the merge matches, plus the top level's
wiring capacitance and the primitives' dummies, which the schematic lacks.
Taking 20 % for those, an assumption until the layout exists, the OTA's
sign-off takes about 44 CPU minutes, 22 minutes on 2 cores, and the whole CI
about 34 minutes, with the OTA's drc, lvs and extraction to add (those of all
twelve primitives took under a minute on 8 cores). On the finger-expanded
netlist, 2.53 times the schematic, the OTA's sign-off would take about
92 CPU minutes, 46 minutes on 2 cores, and the whole CI about 58 minutes
before the layout checks, at the 60-minute limit. The projection holds the
OTA's rows on its merged extraction within 60 minutes on 2 cores with about
25 minutes to spare, from which the in-band bench of finding 22 (booked at
15 CPU minutes, 7.5 minutes on 2 cores) comes.

The OTA on its merged extraction
--------------------------------

Since commit af8db51 the OTA is signed off on its own merged extraction: 118
transistors once parallel fingers are merged (490 fingers in signoff's
extraction), 120 MIM units, 32 resistor units and 556 wiring capacitors.
``signoff run signoff/ota.toml`` on the block's first extraction (Cc of 28
units) took 7 min 32 s on 8 cores and 52.6 CPU minutes, and the run of the
primitives and the OTA on commit af8db51 together 9 min 59 s and 65.3 CPU
minutes, both outside CI, the first while another simulation shared the
machine. The projection above took
44 CPU minutes for the OTA's sign-off. On 2 cores the whole ``.ci/run`` of
commit fbf7c67 spent 2175 s before the tests and ended within the limit
(table below). The faults rebuild the layout and the merged extraction in
their copies of the project, 98 s of the OTA's run on 6 cores.

In-band bench
-------------

The ``inband`` bench (``bench/inband.tcl``, the in-band noise study) runs at
tt only: one ``.noise`` run and one chopped record of 4.1 ms at ``reltol``
1e-4 on the merged extraction. ``signoff sim signoff/ota.toml inband --corner
tt``, run outside CI on 2026-12-26 on the extraction of commit b1a6b19 with
nothing else on its six cores, took 5 min 45 s of wall time and 344 s of CPU
time, signoff's own steps included: under the 15 CPU minutes booked for it
(design review, finding 22). In runs that shared the machine with other
simulations a chopped record took about 350 s of CPU time at 1e-4, 165 s at
1e-3 and 675 s at 1e-5, and a held record about 45 s at 1e-3 or 1e-4, since
the steps of ``trnoise`` set the held run's time steps and the clock edges
the chopped run's.

In the 2-core CI run of commit 4ea7984 the bench took 5 min 27 s from its
start to its figures, while the OTA's other benches shared the two cores,
and printed the same figures as the ``signoff sim`` above to the digit.

The held-chopper comparison (``inband_held_comparison`` in
``tests/inband.test.tcl``) runs four held records, as many at a time as the
test may use cores, four at most. Pinned to two cores (``taskset -c 2,3``)
it took 102 s of wall time and 185 s of CPU time, and read -0.84 dB. The other in-band
cases take about a minute, most of it the 32 source runs of
``inband_trnoise_density``.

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
   * - 523f026
     - 6 (``taskset -c 2-7``)
     - 871 s
     - 557 passed, 0 failed, one listed miss; run at the same time as the
       2-core run below, on the other cores
   * - 523f026
     - 2 (``taskset -c 0,1``)
     - 1818 s (30 min)
     - 557 passed, 0 failed, one listed miss; 1516 s before the tests, with
       ``fs_hot_lv`` and its 31 offset runs added and each half of the offset
       bench stopping once settled
   * - ee23273
     - 4 (``taskset -c 2-5``)
     - 1166 s
     - 597 passed, 0 failed, one listed miss; the primitives signed off on
       their merged extraction, run at the same time as the 2-core run below
   * - ee23273
     - 2 (``taskset -c 0,1``)
     - 1832 s (31 min)
     - 597 passed, 0 failed, one listed miss; the OTA still on its schematic
   * - b81af00
     - 6 (``taskset -c 2-7``)
     - 1015 s
     - 623 passed, 0 failed, one listed miss; run at the same time as the
       2-core run below
   * - b81af00
     - 2 (``taskset -c 0,1``)
     - 1848 s (31 min)
     - 623 passed, 0 failed, one listed miss; the offset bench with the
       divider's ``.nodeset``
   * - a4b1e4e
     - 4 (``taskset -c 2-5``)
     - 1125 s
     - 623 passed, 0 failed, one listed miss; run at the same time as the
       2-core run below, with another simulation on cores 6 and 7
   * - a4b1e4e
     - 2 (``taskset -c 0,1``)
     - 1708 s (28 min)
     - 623 passed, 0 failed, one listed miss; the load at W 54 L 3
   * - fbf7c67
     - 6 (``taskset -c 2-7``)
     - 1243 s
     - 646 passed, 0 failed, one listed miss; the OTA on its merged
       extraction, ``SIGNOFF PASS``; run at the same time as the 2-core run
       below
   * - fbf7c67
     - 2 (``taskset -c 0,1``)
     - 2590 s (43 min)
     - 646 passed, 0 failed, one listed miss; 2175 s before the tests
   * - 17786e9
     - 2 (``taskset -c 0,1``)
     - 2781 s (46 min)
     - green; only the time and the exit status were kept, the log went
       with the machine's restart
   * - b1a6b19
     - 2 (``taskset -c 0,1``)
     - 2440 s (41 min)
     - 646 passed, 0 failed, one listed miss; 2165 s before the tests,
       ``SIGNOFF PASS`` for the OTA; the in-band study's simulations ran on
       the other six cores
   * - 4ea7984
     - 2 (``taskset -c 0,1``)
     - 1987 s (33 min)
     - 663 passed, 0 failed, one listed miss; 1612 s before the tests, the
       ``inband`` bench 5 min 27 s of them; the crossings of the extracted
       OTA ran on the other six cores

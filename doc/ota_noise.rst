In-band noise and NEF
=====================

The ``noise`` bench reads the OTA's input-referred density with ngspice's
``.noise``, which linearises the block at one operating point and so sees
the chopper frozen in one phase: it cannot tell what chopping does to the
1/f noise in the sensor band. The ``inband`` bench (``bench/inband.tcl``, a
command of ``signoff/ota.toml``) makes that study with noise in the time
domain, and prints the figures of the locked stretch rows ``noise_inband``
(``vn_rms_uv``) and ``nef``, at tt only, since a record takes minutes.

Every figure on this page comes from runs of ``bench/inband.tcl`` as
committed with this page, made outside CI on 2026-12-26 on the
merged extraction of the OTA's layout of commit b1a6b19
(``build/merged/ota.spice``, which this work leaves unchanged) at tt, with
the kit header that signoff writes for tt and signoff's start-up lines for
ngspice. A run is named below by its options; ``--records N`` runs the seeds
1 to N. ``signoff sim signoff/ota.toml inband --corner tt``, run the same day
on the same netlist, ran the bench as CI does (one record, seed 1) and
printed the figures of seed 1 below.

Method
------

1. **The fit.** The bench runs ``.noise`` of the unity follower with 10 pF,
   as the ``noise`` bench does, with the clock held low and the divider held
   in phase 1 (its ``.nodeset`` and 10 kohm ties), from 1 Hz to 1 MHz at 20
   points a decade. The input-referred density squared is fitted to
   S(f) = W + K / f^alpha: for each alpha from 0.5 to 1.999 in steps of
   0.001, W and K by least squares of the relative error, and the alpha
   whose largest error over the 121 points is least. The bench fails when a
   part is not positive, when fewer than ten points lie in the band, or when
   the fit misses a point by more than 1 dB.
2. **The sources.** In a copy of the netlist under test the gates of the
   input pair move onto new nets ``g1_noise`` and ``g2_noise``, and a
   ``trnoise`` source of half the fitted density lies between each and its
   old net, inside the choppers: white amplitude NA = sqrt(W / 2 / (2 NT))
   and 1/f amplitude NAMP = sqrt(K / 2 (2 pi NT)^alpha / (2 NT)) with the
   step NT = 0.5 us, since ngspice holds a white sample for a step (density
   2 NA^2 NT) and draws the 1/f sequence from Kasdin's generator (density
   2 NT NAMP^2 / (2 pi f NT)^alpha). Only these sources are noisy in the
   transient.
3. **The records.** Each record is one ngspice run of 4.1 ms: 0.1 ms to
   settle and a record of 4 ms, 400 chopper periods, sampled every 0.5 us,
   whose bins lie at multiples of 250 Hz. ``clk`` runs at 200 kHz as in the
   offset bench, a quarter step later, so that no edge falls on a step of
   ``trnoise`` (a falling edge on one failed with *timestep too small*).
   The run is told a final time sixteen times as long and stopped at 4.1 ms
   (``stop when``), since ``trnoise`` draws its 1/f sequence over the final
   time and Kasdin's generator, which convolves circularly over that length,
   gives the lowest bins too little density when the final time is only as
   long as the record.
4. **The spectrum.** The record's mean is taken off and its one-sided
   density computed at bins 1 to 40 (250 Hz to 10 kHz) by a discrete
   Fourier transform, divided by the square of the closed-loop gain that
   the ``.noise`` run gives (output over input density, interpolated in
   log f), averaged over the records, and integrated by the trapezoid of
   the bins: ``vn_rms_uv``. The ``.noise`` density is integrated the same
   way at the same bins (``noise_rms_uv``).
5. **NEF.** Chapter 11, Noise, section Noise and power: NEF = vn
   sqrt(I_tot / (2 k T U_T)), with vn the average in-band density
   sqrt(vn_rms^2 / 9750 Hz), I_tot the average supply current of the same
   records from 0.1 ms to 4.1 ms, and T the corner's temperature.

**Seeds.** ngspice-45 seeds the Gaussian pool from which ``trnoise`` draws
with its own process id; neither ``setseed`` nor ``rndseed`` nor the seed
option reaches it, and two runs of one deck differ. The bench therefore runs
each record in a new process-id namespace (``unshare``), in which ngspice is
process seed + 1: two runs of one seed then give the same file to the byte
(``tests/inband.test.tcl``, ``inband_trnoise_seed``). The seed of record k is
``SIGNOFF_SEED`` + k - 1, 1 + k - 1 when signoff gives none.

**Stop message.** At the stop, ngspice writes *condition met* and often
*Too many iterations without convergence* on standard error, as it does at
each stop of the offset bench. The bench requires the first, and the
average current measured to 4.1 ms, and reads the record up to there.

The fit
-------

From the ``.noise`` run at tt (any of the runs below; they share it):

.. list-table::
   :header-rows: 1

   * - Part
     - Figure
   * - White density W
     - 14.093 nV/rtHz
   * - 1/f part at 1 kHz
     - 35.455 nV/rtHz
   * - alpha
     - 1.168
   * - Corner (1/f part equal to the white one)
     - 4.85 kHz
   * - Largest miss of a ``.noise`` point, 1 Hz to 1 MHz
     - 0.155 dB
   * - ``.noise`` integrated from 0.25 to 10 kHz
     - 2.561 uV rms

Checks of the method
--------------------

**The sources give their density** (``inband_trnoise_density``): a deck of
three sources alone, white, 1/f and both, sized for a fit of 14 nV and a
corner near 5 kHz with alpha 1.17, runs 32 times with the bench's own
transient lines. The in-band integral of each lies within 1 dB of the
density's own at the same bins. In the last run of the tests it read
+0.03 dB (white), +0.49 dB (1/f) and +0.22 dB (both). A probe made while
writing the bench, not committed, ran 64 seeds of a lone 1/f source: runs
only as long as the record read the first bin 0.74 dB and the band 0.45 dB
low (step 0.25 us), which the longer final time of step 3 above mends.

**The chopper held** (``--held``): the clock stays low and the divider in
phase 1 through the record, so the transient must give the ``.noise``
density. Each record is one draw, and at 250 Hz a record holds few cycles,
so the records scatter by several dB; their mean comes within the 1.5 dB of
the plan.

.. list-table:: Held chopper, in-band figure against the ``.noise`` density
   :header-rows: 1

   * - Run
     - ``vn_rms_uv``
     - Against ``.noise``
   * - seed 1 (one record)
     - 2.521
     - -0.14 dB
   * - ``--held --records 4`` (the test ``inband_held_comparison``)
     - 2.325
     - -0.84 dB
   * - ``--held --records 8``
     - 2.653
     - +0.31 dB

The eight records read from -1.21 dB to +1.80 dB each. The figures were the
same to the digit at ``reltol`` 1e-3 (eight records) and 1e-4 (eight, and
the four of the test).

**reltol.** The chopped output is the one that needs a tight ``reltol``: a
switching edge every 5 us and a truncation error set relative to the 0.9 V
of the output. The same seed-1 record was run chopped at three settings,
once with the sources and once with both amplitudes a million times
smaller (no noise), which leaves only what the simulator itself adds.

.. list-table:: One chopped record (seed 1) at three reltol settings
   :header-rows: 1

   * - ``reltol``
     - ``vn_rms_uv`` with the sources
     - ``vn_rms_uv`` without noise
     - CPU time a record
   * - 1e-3
     - 5.557
     - 5.465
     - about 165 s
   * - 1e-4
     - 1.448
     - 0.152
     - about 350 s
   * - 1e-5
     - 1.449
     - 0.013
     - about 675 s

At 1e-3 the chopped figure is nearly all the simulator's own content (a
spur near 6.3 kHz and a rise below 1.25 kHz, present without noise too).
At 1e-4 it adds 0.15 uV, 1 % of the power of the noise, and the figure
agrees with 1e-5 within 0.01 dB, so the bench runs at 1e-4. The CPU times
ran on a machine shared with other simulations (the CI time document gives
the bench's own).

Results
-------

.. list-table:: Chopped, ``reltol`` 1e-4
   :header-rows: 1

   * - Run
     - ``vn_rms_uv``
     - Average density (nV/rtHz)
     - Supply current (uA)
     - ``nef``
   * - seed 1 (one record, as in CI; ``signoff sim signoff/ota.toml inband
       --corner tt``)
     - 1.448
     - 14.66
     - 140.25
     - 11.86
   * - ``--records 4``
     - 1.391
     - 14.09
     - 140.25
     - 11.40

The four records read 1.241 uV to 1.465 uV each. Chopping leaves the white
part: the four records' average density equals the fitted white density,
14.09 nV/rtHz, within 0.01 nV/rtHz, while the held chopper gives the
``.noise`` density with its 1/f part, 2.56 uV in the band, 5.3 dB more.

.. list-table:: Input-referred density over parts of the band (nV/rtHz, rms over the bins), runs ``--records 4`` chopped and ``--held --records 8``
   :header-rows: 1

   * - Band (kHz)
     - Chopped
     - Held
     - ``.noise``
     - Fit
   * - 0.25 to 1
     - 14.9
     - 62.8
     - 56.8
     - 57.0
   * - 1.25 to 2.5
     - 13.1
     - 28.4
     - 29.4
     - 29.1
   * - 2.75 to 5
     - 15.7
     - 22.2
     - 22.0
     - 21.7
   * - 5.25 to 10
     - 13.4
     - 19.1
     - 18.2
     - 17.9
   * - 0.25 to 10
     - 14.1
     - 28.6
     - 27.2
     - 27.0

.. image:: ota_noise.png
   :alt: input-referred density from 0.25 to 10 kHz, chopped, held, .noise and fit

The plot is drawn by ``tclsh doc/ota_noise_plot.tcl`` from the
``spectrum.csv`` files of the runs ``--records 4`` (chopped) and ``--held
--records 8``; each bin of one record scatters, and the average of four or
eight still does.

Beside the AB-1 OTA
-------------------

Chapter 11, Noise, solves the two-stage AB-1 OTA of its teaching process
(section Input-referred noise) and weighs its noise against its current
(section Noise and power). Its figures come from that chapter; ours from
the runs above.

.. list-table::
   :header-rows: 1

   * - Figure
     - AB-1 OTA (Chapter 11)
     - This OTA, tt
   * - White density
     - 14.2 nV/rtHz at 1 MHz
     - 14.09 nV/rtHz (fit)
   * - Density at 1 kHz, not chopped
     - about 54 nV/rtHz
     - 38.1 nV/rtHz (fit)
   * - 1/f corner
     - about 14 kHz
     - 4.85 kHz
   * - Supply current
     - 121 uA
     - 140.25 uA (``--records 4``)
   * - NEF of the white density
     - 10.7
     - 11.4 (14.09 nV/rtHz, 140.05 uA, 300.15 K)
   * - In-band noise, chopped
     - about 1.40 uV (white part only, as the chapter's chopping assumes;
       14.2 nV/rtHz over 9750 Hz)
     - 1.391 uV rms, NEF 11.40 (``--records 4``)

The chapter takes chopping to leave only the thermal part; the chopped
records show that on the extracted block, to within the scatter of four
records. The NEF sits near the AB-1's, since, as the chapter says of its
own OTA, most of the current feeds the second stage and the bias, not the
pair.

Cost
----

One chopped record at ``reltol`` 1e-4 took about 350 s of CPU time in the
runs above, on a shared machine, and a held record about 45 s. The CI time
document (section In-band bench) gives the time of the bench as signoff runs
it and that of the held comparison in the tests.

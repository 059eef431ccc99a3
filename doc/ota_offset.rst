Chopped offset
==============

The chopped offset of the OTA is read by ``bench/ota_offset.sp`` on the
schematic, in 30 fixed-seed Monte Carlo samples at each of the five locked
corners and at the own corner fs_hot_lv, in both halves of the supported
source mismatch. This page gives the result,
the design change that brought it within the 30 uV limit, and the attempts
before it, all on the schematic. Since the layout the rows run on the
block's merged extraction, with Cc of 32 units, and read 25.9 uV at worst
(the OTA's reference manual, section Results on the extracted netlist).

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
     - 3.92
     - 1.71
     - -3.82
     - 1.72
     - 9.1
     - 3.87
   * - ss_hot_lv
     - 3.51
     - 1.69
     - -2.42
     - 1.68
     - 8.6
     - 2.96
   * - ff_cold_hv
     - 2.50
     - 1.65
     - -4.27
     - 1.67
     - 9.3
     - 3.38
   * - ss_cold_lv
     - 8.28
     - 2.17
     - -0.82
     - 2.14
     - 14.8
     - 4.55
   * - ff_hot_lv
     - -6.21
     - 1.56
     - -2.50
     - 1.54
     - 10.9
     - -1.85
   * - fs_hot_lv
     - -7.37
     - 2.32
     - 6.56
     - 2.31
     - 14.3
     - -6.96

Every row holds with the 30 uV limit and the study's target of 15 uV:
``offset_chopped`` reads 14.8 uV (mean plus 3 sigma) at ss_cold_lv,
``offset_swapped`` 9.3 uV at ff_cold_hv, and at ``fs_hot_lv``
``offset_crossing`` reads -14.3 uV and ``offset_crossing_swapped`` 13.5 uV.
The half difference is the CH1 term of the budget, which follows the source
mismatch (design review C2); the common part is the output-node imbalance
over A1 with the second stage. The figures come from ``signoff run
signoff/ota.toml`` on the schematic in ``make`` on commit 5c074d4, with the
load at W 54 L 3 and M6 at W 9.5 (section Remedy), run outside CI on
2026-12-25.

Before that change, with the load at W 36 L 2 and M6 at W 7.4 (commit
1c147aa, the same command), the worst figures were 25.1 uV
(``offset_chopped`` at ss_cold_lv, mean 11.27 uV and sigma 4.60 uV), 15.9 uV
(``offset_swapped`` there), -14.9 uV and 23.0 uV (``offset_crossing`` and
``offset_crossing_swapped``), with sigmas of 2.9 uV to 4.6 uV. Of its 186
runs, 112 first halves stopped at the third period, 73 at the fourth and one
at the second, and the second halves alike (111, 73 and 2).

The headroom remedy (the reference manual of the OTA, section Headroom) took
A1 at ``fs_hot_lv`` from 37.2 dB to 52.6 dB. Its load at L 2 had less gate
area, which raised the first stage's raw offset, and the sigma of the chopped
offset rose from 1.0 uV to 3.7 uV (commit b124f2d) to 2.9 uV to 4.6 uV. The
samples of ``vos_uv`` lay on one side of the nominal run: none read more
than 1.2 uV under it, about half lay within 2 uV over it, and the rest 2 uV
to 18 uV over it (one sample read 12 uV to 18 uV over at every corner),
which lifted both the mean and the sigma. That one-sided spread is the load's
square term (section `Offset terms`_).
With the W 36 load, M6 went from W 7.2 to W 7.4 a finger, which moved
``offset_crossing_swapped`` from 27.9 uV to 23.0 uV and ``offset_chopped`` at
ss_cold_lv from 25.9 uV to 25.1 uV.

Offset terms
------------

``bench/offset_terms.tcl`` (``make offset-terms``) traces the offset to its
sources. In a copy of the offset bench's netlist it puts a source in series
with the gate of one device of each matched group (A of the pair, M2c, M4 of
the load, M4c, M6) at -5, -2, -1, 0, +1, +2 and +5 mV, runs the unchanged
bench at tt, ss_cold_lv and fs_hot_lv without mismatch, one ngspice on one
thread a run folder, and ``checks/offset_fit.tcl`` fits each group's offset
in each half to c + a mV + b mV\ :sup:`2` by least squares. A fit whose
largest residual exceeds 0.5 uV plus 2 % of the group's largest shift fails.
The table comes from ``make offset-terms`` on the OTA of commit a935ec1 with
the offset bench of this change (its ``.nodeset``), run outside CI on
2026-12-25 (105 runs, 328 s on 4 cores). Every fit held its residual limit.

.. list-table:: Offset terms of the schematic, linear (a) and square (b) coefficients of each half
   :header-rows: 1

   * - Corner
     - Source in series with
     - a, first half (uV/mV)
     - a, second half
     - b, first half (uV/mV2)
     - b, second half
     - Largest residual (uV)
   * - tt
     - pair (A, gate inside CH1)
     - +0.014
     - +0.006
     - -0.2283
     - -0.2273
     - 0.050
   * - tt
     - PMOS cascode M2c
     - -0.002
     - +0.003
     - +0.0001
     - -0.0003
     - 0.009
   * - tt
     - load M4
     - +0.282
     - +0.281
     - +2.8806
     - +2.8817
     - 0.010
   * - tt
     - NMOS cascode M4c
     - +0.004
     - +0.004
     - +0.0019
     - +0.0020
     - 0.012
   * - tt
     - M6
     - -0.548
     - -0.550
     - +0.0001
     - +0.0002
     - 0.014
   * - ss_cold_lv
     - pair (A, gate inside CH1)
     - +0.017
     - +0.013
     - -0.2154
     - -0.2126
     - 0.045
   * - ss_cold_lv
     - PMOS cascode M2c
     - -0.005
     - +0.005
     - -0.0001
     - +0.0001
     - 0.002
   * - ss_cold_lv
     - load M4
     - +0.289
     - +0.288
     - +3.7635
     - +3.7644
     - 0.012
   * - ss_cold_lv
     - NMOS cascode M4c
     - -0.001
     - -0.001
     - +0.0027
     - +0.0027
     - 0.004
   * - ss_cold_lv
     - M6
     - -0.565
     - -0.566
     - +0.0002
     - +0.0001
     - 0.006
   * - fs_hot_lv
     - pair (A, gate inside CH1)
     - +0.007
     - -0.048
     - -0.0297
     - -0.0325
     - 0.106
   * - fs_hot_lv
     - PMOS cascode M2c
     - -0.004
     - +0.002
     - -0.0019
     - -0.0020
     - 0.002
   * - fs_hot_lv
     - load M4
     - +1.208
     - +1.205
     - +2.5873
     - +2.5852
     - 0.043
   * - fs_hot_lv
     - NMOS cascode M4c
     - +0.018
     - +0.018
     - +0.0015
     - +0.0015
     - 0.001
   * - fs_hot_lv
     - M6
     - -2.412
     - -2.413
     - +0.0124
     - +0.0122
     - 0.005

The load is the one large term. Its square coefficient b is 2.88 uV/mV2 at
tt, 3.76 uV/mV2 at ss_cold_lv and 2.59 uV/mV2 at fs_hot_lv, equal in both
halves, with a small linear part (0.28 uV/mV to 1.21 uV/mV). The pair's
offset is chopped away to -0.23 uV/mV2 at tt (about 5.7 uV at 5 mV) and the
cascodes give nothing. M6 gives its offset over A1, linear and equal in both
halves: -0.55 uV/mV at tt, where 1 mV over A1 of 65.9 dB is 0.51 uV, and
-2.41 uV/mV at fs_hot_lv, where A1 is least. The load's threshold difference
has a sigma of 0.909 mV (the kit's 5.456 mV um over W 36 L 2, times
sqrt(2)), so its square term has a mean of 2.4 uV and a sigma of 3.4 uV at
tt, which is most of the rows' sigma and explains the samples that lie on one
side of the nominal run.

Mechanism
~~~~~~~~~

``bench/offset_waves.tcl`` reruns one folder of the study over four chopper
periods with the nodes and drain currents saved, and prints the means and
samples of the last period. With 5 mV at the gate of M4 at tt it gave this
(every second sample of its output).

.. list-table:: Waveforms at tt over one chopper period, 5 mV at the gate of M4
   :header-rows: 1

   * - Time (us)
     - ``out`` (mV)
     - ``b`` (mV)
     - ``a`` (mV)
     - ``g1`` - ``g2`` (mV)
     - M3 drain (uA)
     - M4 drain (uA)
     - M6 drain (uA)
   * - 32.50
     - 487.1
     - 564.4
     - 529.7
     - -4.126
     - 20.928
     - 22.661
     - 115.565
   * - 33.59
     - 914.5
     - 527.7
     - 532.3
     - -0.160
     - 21.838
     - 23.623
     - 66.947
   * - 34.60
     - 1116.9
     - 508.1
     - 531.2
     - -2.158
     - 21.456
     - 23.219
     - 48.219
   * - 35.75
     - 1236.9
     - 493.5
     - 530.6
     - -3.374
     - 21.235
     - 22.985
     - 37.072
   * - 36.72
     - 1289.7
     - 485.9
     - 530.3
     - -3.903
     - 21.137
     - 22.881
     - 32.133
   * - 37.50
     - 1315.0
     - 481.9
     - 530.2
     - -4.156
     - 21.090
     - 22.831
     - 29.762
   * - 38.69
     - 886.3
     - 537.1
     - 527.6
     - -0.130
     - 20.221
     - 21.916
     - 78.667
   * - 39.53
     - 713.9
     - 549.7
     - 528.5
     - -1.850
     - 20.530
     - 22.241
     - 94.631
   * - 40.75
     - 573.2
     - 559.0
     - 529.2
     - -3.267
     - 20.775
     - 22.500
     - 107.623
   * - 41.65
     - 518.2
     - 562.5
     - 529.5
     - -3.816
     - 20.874
     - 22.604
     - 112.687
   * - 42.50
     - 487.1
     - 564.4
     - 529.7
     - -4.126
     - 20.928
     - 22.661
     - 115.565

M4 carries 1.68 uA to 1.81 uA more than M3 at every sample and 1.737 uA on
average, gm4 times the 5 mV (gm4 = 352.5 uS at tt). Node ``a`` steps by
about 4 mV at each chopper edge, since the device that is the diode changes, and ``b`` and ``out`` carry the load's
offset as a square wave that the loop smooths (``out`` from 487 mV to
1315 mV, ``g1`` - ``g2`` up to 4.2 mV). Over the period ``out`` averages
907.69 mV against 900.35 mV without the source (907.41 mV with -5 mV), the
+73 uV and +71 uV of the study.

In one phase M3 is the diode and M4 mirrors its current I with the gate
difference dV, I4 = f(f\ :sup:`-1`\ (I) + dV). In the other phase M4 is the
diode and M3 carries f(f\ :sup:`-1`\ (I) - dV). The first-order parts, gm dV,
have opposite signs and are chopped away; the second-order part (1/2) f'' dV\
:sup:`2` has the same sign in both, so the load sinks that much more from
``b`` on average whatever the sign of dV. The pair has to supply it as a DC
error at the input, (1/2) f'' dV\ :sup:`2`/gm1. The loop cancels part of it: it
makes the pair follow the load's square wave at fch, and a share lambda of
the load's current that the pair follows in each phase takes the same share
off the square term, since the followed current moves the diode's current and
so the gm that mirrors dV. In a unity follower the loop follows almost fully
and the term vanishes, as the review saw (-0.4 uV). In the gain-100 bench the
closed loop's bandwidth, UGB/100, is near fch. The pair's leg currents
average 22.210 uA and 21.533 uA above, a followed share of 0.677 uA against
gm4 dV = 1.737 uA, lambda = 0.39.

Hand model
~~~~~~~~~~

k = (1 - lambda) f''/(2 gm1), with f'' = d gm/d VGS of the load device at
its current and lambda = 1 - (2 tau/h) tanh(h/(2 tau)), the share that a
first-order loop of time constant tau = G/UGB (G = 100) follows of a square
wave of half period h = 1/(2 fch). The hand analysis (``cells/ota/sizing.tcl``,
the load ripple line of its offset budget) takes f'' from the gm/ID tables at
0.9 and 1.1 times the load current and the UGB of its own loop model.

.. list-table:: Load square coefficient, hand against study (uV/mV2)
   :header-rows: 1

   * - Corner
     - f'' (mA/V2)
     - lambda
     - Hand k
     - Study b (mean of the halves)
     - Study over hand
   * - tt
     - 3.99
     - 0.456
     - 2.85
     - 2.88
     - 1.01
   * - ss_cold_lv
     - 5.57
     - 0.438
     - 3.70
     - 3.76
     - 1.02
   * - fs_hot_lv
     - 2.77
     - 0.421
     - 2.43
     - 2.59
     - 1.06

With the lambda of 0.39 that the waveforms give at tt, in place of the
first-order loop's 0.456, the hand k is 3.20 uV/mV2, and the study reads 0.90
times it.
``make check-sizing TERMS=build/offset_terms/runs.csv`` holds the hand k at
tt to the study's within a factor of 1.5 (ratio 1.011 on the run above). The
hand budget puts the term, (1 + 3 sqrt(2)) k sigma\ :sup:`2` for its mean and
3 sigma, at 9.9 uV to 16.0 uV over the six corners against the budget's
3 uV, and the total of the hand budget at matched sources at 16.3 uV to
22.7 uV against its 15 uV target. These figures, the table and the
waveforms are of the load at W 36 L 2 (commit a935ec1); with the present
load at W 54 L 3 the hand budget's load ripple line reads 4.4 uV to 7.0 uV
and its total at matched sources 9.5 uV to 15.5 uV (section Remedy).

Remedy
~~~~~~

The mechanism leaves three levers: a lower curvature f'' of the load, a
larger gm1, or a larger share lambda. A larger gm1 has no supply current
left (the supply row reads up to 143.9 uA against 150 uA at ff_hot_lv in
``make`` on commit cc46d82), and lambda is set by
UGB/100 against fch, where a larger UGB costs phase margin and a lower fch
doubles the offset bench's time, which CI cannot carry (the CI time
document, section Cost of the extracted offset bench). A larger load at the
same current density keeps f'' and only shrinks the mismatch: W 72 L 4 read
k = 2.81 uV/mV2 at tt (a trial in a copy of the study's tt netlist), and four
times the gate area at node ``a`` would move the mirror pole from about
67 MHz to 17 MHz, near the UGB. Running the load in strong inversion lowers
f'' by about 2.9 times only with some 90 mV more of VGS3, which the first
stage's stack at fs_hot_lv does not have (0.103 V to spare in the hand
analysis).

Source degeneration of M3 and M4 divides f'' by (1 + gm3 Rs)\ :sup:`3` for a
drop of gm3 Rs/(gm/ID) at node ``a``. With ideal 1.3 kohm resistors
(gm3 Rs = 0.46, 28 mV) in a copy of the study's tt netlist, k fell from
2.88 uV/mV2 to 0.68 uV/mV2 (the offset moved by 18.3 uV for +5 mV and by
15.5 uV for -5 mV). A change of topology, it went
to one reviewer who had only the requirements, the plan and the proposal,
and who simulated it on copies of the schematic with decks of their own
(design review, R24-1 to R24-9). The proposal holds at tt but not as a whole.
M6 re-matched by fingers does not follow the resistor's drop over
temperature and process, so the offset at fs_hot_lv without mismatch read
+32.3 uV and +46.1 uV (the own rows' limit is 30 uV), and +57.7 uV and
+71.4 uV with the resistor's temperature coefficient, which ngspice drops
from the kit's xhigh_po model, applied. M2c kept only 46.3 mV of the 50 mV
rule at fs_hot_lv, k stayed at 0.87 uV/mV2 to 1.27 uV/mV2 at the hot corners
as gm3 Rs falls with the resistor, and the fix that makes V(b) follow
(M6 over matched units of the same resistor) took the phase margin to
55.0 degrees at ss, -40 C, low passives. Its costs elsewhere were small: the
white noise at 1 MHz fell from 14.0 nV/rtHz to 11.0 nV/rtHz at tt and from
18.5 nV/rtHz to 15.0 nV/rtHz at fs_hot_lv, the supply current did not move
(140.1 uA at tt), and the UGB stayed at 9.4 MHz or more.

Degeneration is therefore not built. The remedy taken is the other lever
that the mechanism leaves, less mismatch of the load at the same current
density: the load at W 54 L 3 (eight fingers of W 6.75 a leg, 2.25 times the
gate area of W 36 L 2 at the same W/L) with M6 re-matched to fingers of W 9.5
(from 7.4) and the lower diode of Rz's gate at W 3.43 (from 2.67), so that it
keeps M6's current density. The load's threshold difference falls from a
sigma of 0.909 mV to 0.606 mV, and k sigma\ :sup:`2` from 2.38 uV to 1.05 uV
at tt. k itself is unchanged, since f'' and gm3 hardly move at the same
density: ``make offset-terms`` on commit 5c074d4 reads 2.87 uV/mV2 at tt,
3.73 uV/mV2 at ss_cold_lv and 2.54 uV/mV2 at fs_hot_lv (the hand analysis
2.81, 3.65 and 2.42, and ``make check-sizing TERMS=...`` a ratio of 1.020 at
tt), and 5 mV at M4's gate still moves the offset by 73.1 uV at tt. M6 was
set from the offset bench without mismatch at the six corners: W 9 left
``fs_hot_lv`` at -1.4 uV and +12.5 uV, W 10 at -15.4 uV and -1.5 uV, and
W 9.4 and 9.5 between them, where the offset of both ``fs_hot_lv`` and
ss_cold_lv is least; the 30-sample rows of W 9.4 read 15.07 uV at ss_cold_lv
and those of W 9.5 the figures of the Result above.

.. list-table:: Cost of the larger load, worst over the six corners of the sign-off
   :header-rows: 1

   * - Row
     - W 36 L 2, commit 1c147aa
     - W 54 L 3, commit 5c074d4
   * - ``offset_chopped`` (uV)
     - 25.1 (ss_cold_lv)
     - 14.8 (ss_cold_lv)
   * - ``offset_crossing_swapped`` (uV)
     - 23.0 (fs_hot_lv)
     - 13.5 (fs_hot_lv)
   * - ``phase_margin`` (deg)
     - 65.9 (ff_hot_lv)
     - 59.9 (ff_hot_lv)
   * - ``ugb`` (MHz)
     - 10.60 (ss_hot_lv)
     - 10.82 (ss_hot_lv)
   * - ``noise_white`` (nV/rtHz)
     - 18.52 (fs_hot_lv)
     - 18.49 (fs_hot_lv)
   * - ``supply_current`` (uA)
     - 143.9 (ff_hot_lv)
     - 143.9 (ff_hot_lv)
   * - ``slew_rate`` (V/us)
     - 5.12 (ss_hot_lv)
     - 5.02 (ss_hot_lv)
   * - ``loop_a1`` (dB)
     - 52.6 (fs_hot_lv)
     - 54.3 (fs_hot_lv)

The phase margin pays for the larger gate area at node ``a``: the mirror's
pole falls from 74 MHz to 33 MHz at tt in the hand analysis. The stack of the
first stage gains room, since VGS3 is 12 mV lower: 0.120 V to spare at
``fs_hot_lv`` (0.103 V before), every first-stage device at least 50 mV past
Vdsat at every locked corner, and the load devices 0.082 V at the crossing
fs, -40 C, 1.62 V (0.088 V before). ``mirror_ota`` grows from 821.9 um2 to
1426.6 um2.

The target of the study is thus met for the four rows (worst 14.8 uV against
15 uV, on the schematic) but not for the shift from 5 mV at M4's gate, which
stays at 73 uV against 25 uV, so the layout's own mismatch of the load costs
as much as before for a given mismatch. Reaching it needs f'' lower, and the
one way found, degeneration, is a package for its own review (R24 in the
design review), with the xhigh_po temperature coefficient in the models
first. The limits stay at 30 uV, and every row holds them.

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

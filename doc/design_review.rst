Design review
=============

The plan of the chopper OTA and its primitives was searched for failing cases
before any design work began. Each row below gives one case with the figures
that show it, its severity, the fix that the plan now carries (or the reason
for none), and the test or run that holds the design to the fix.

The first round was made by three reviewers who had only the requirements and
the plan. Each searched the whole design for one kind of failure (ordinary
operation, limits and mode changes, budgets) and showed each case with the
kit's models. It gave ten findings, with those that two reviewers made merged.
Chopping the output nodes then changed the first stage, so a second round by
one more reviewer, who had the same plan and a rough schematic of the revised
stage, gave four findings. A later reading of the plan, with nothing
simulated, gave three more cases (R1 to R3).

High severity means that a binding row or a sign-off check could not be met
as planned, or would pass a design that misses it. Medium severity means that
a check would fail a correct design, or that a budget or the CI time is at
risk. The column *Added by* names the part of the project that brings the test
or run (see `Tests and runs in place`_).

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 38 7 29 14 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Added by
   * - 1
     - Headroom of the telescopic first stage. At ff_hot_lv the pair VSG is
       0.15 V (pfet_01v8_lvt, 18 uA), which puts the pair source at 0.97 V
       with node ``a`` at VGS3 = 0.72 V to 0.87 V (standard-threshold NMOS,
       L 4). The pair and PMOS cascode share 0.125 V against 0.29 V of Vdsat,
       and a prototype reached 33.6 dB of first-stage gain. At ss_cold_lv the
       pair VSG is 0.62 V, and the tail is left 0.17 V to 0.19 V, falls into
       triode and gives 26.6 uA instead of 36 uA.
     - high
     - The NMOS load is ``nfet_01v8_lvt``, which holds node ``a`` near 0.5 V.
       The tail Vdsat is at most 0.12 V at ss_cold_lv. The hand analysis gives
       the saturation margin of each device at each locked corner. The folded
       cascode stays the fallback, with its cost in current and in the kit's
       noisy NMOS sinks stated.
     - Headroom table of ``sizing.tcl`` at five corners, ``dc_gain`` at
       ff_hot_lv, the crossings run
     - OTA design, chopped benches
   * - 2
     - Offset of unchopped PMOS cascodes. The kit gives pfet_01v8_lvt an AVt
       of 10.89 mV um, and the pair gm1/gds1 is 37 to 39 at L 1 on each
       corner (78 to 82 at L 2). A cascode pair of 100 um2 then moves the
       input by 4.6 mV/38 = 122 uV (3 sigma), and a 1.2 mV cascode step moved
       it by 202 uV at ff_hot_lv.
     - high
     - CH2 is placed between the PMOS legs (pair and cascodes) and the output
       nodes, and CH3 between the NMOS legs (mirror and cascodes) and the
       output nodes, so that only the tail is left unchopped. The offset
       budget is rewritten with the kit's figures.
     - ``offset_chopped`` Monte Carlo at five corners, on the schematic first
     - chopped benches
   * - 3
     - First-stage gain against the demand of the second stage. A1 came out
       at 69.6 dB at tt and 66.2 dB at ff and 125 C instead of 80 dB, so
       50 mV between VGS6 and VGS3 gives 25 uV of systematic offset.
     - high
     - abs(V(b) - V(a)) is budgeted at 25 mV or less with A1 of at least
       75 dB, and the node-toggling term 2 fch C_d (V(b) - V(a)) has a budget
       line too. M6 is built from the load's device as far as the second
       pole allows.
     - Imbalance and A1 lines of ``sizing.tcl`` at five corners,
       ``offset_chopped``
     - OTA design, chopped benches
   * - 4
     - CH1 at mid-rail, low supply and cold. Standard-threshold switches
       sized for 5 nV/rtHz at tt (about 0.7 kohm) rise to 10 kohm to 12 kohm
       at ss_cold_lv. The switches alone then give 16 to 18 nV/rtHz
       (21.1 nV/rtHz in all), and with the pair's gate capacitance they form
       a pole at 13.8 MHz that took the phase margin from 69 to 43 degrees.
     - high
     - LVT switches sized at ss_cold_lv, at most 1 kohm there, with the switch
       pole at least 5 times the UGB at each corner. Noise and phase margin
       are computed at ss_cold_lv as well.
     - ``noise_white`` and ``phase_margin`` at ss_cold_lv, the on-resistance
       bench of the ``chopper`` primitive
     - OTA design, primitives
   * - 5
     - ``spec:dc_gain`` does not catch ``demod_in_phase``. ngspice settles a
       sign-inverted follower at its balanced, metastable operating point, so
       the gain read 78.36 dB against 78.35 dB, the UGB was unchanged and the
       phase margin read 216 to 245 degrees. Each AC row passed with the
       fault in.
     - high
     - The ``loop`` bench prints ``polarity`` (sign of Re T at 10 Hz), which
       the project's row ``loop_polarity`` holds. The chopped transients
       (``step``, ``offset``) latch with the fault and fail as well.
     - Fault ``demod_in_phase`` on ``spec:loop_polarity``
     - chopped benches
   * - 6
     - The tail current cannot be read on the extracted netlist. Extraction
       renumbers the devices, so ``@m...[id]`` fails and the error voids the
       whole run, ``supply_current`` included. The planned row
       ``tail_current`` also failed on the clean design at ss_cold_lv.
     - high
     - Benches read only labelled net voltages and the currents of their own
       sources. ``halved_tail`` is caught by ``slew_rate`` (at least 5 V/us,
       with I_tail/Cc about 6.4 V/us at the worst corner and halved by the
       fault) and by ``ugb`` where its margin is thin. Finding 12 revises the
       slew figure.
     - Fault ``halved_tail`` on ``spec:slew_rate``
     - chopped benches
   * - 7
     - Phase margin at ff_hot_lv. The kit's xhigh_po is 2000 ohm/sq within
       15 % with TC1 = -2.47e-3/K, so Rz is 0.68 times nominal at ff_hot_lv
       and 1.36 times at ss_cold_lv. Matching VGS6 to VGS3 holds gm6 to
       371 uS to 569 uS, which puts p2 at 4.9 MHz to 7.5 MHz, below the UGB.
       A model with the kit's figures gave 45 degrees at ff_hot_lv.
     - high
     - Rz tracks 1/gm6 as a triode MOS, unless the hand analysis shows a
       resistor holding 55 degrees over its spread. Where p2 is below
       2.5 times the UGB, the tracking Rz must carry the margin.
     - ``phase_margin`` at five corners, the crossings run
     - OTA design, chopped benches
   * - 8
     - Noise of the kit's long-L NMOS and of the bias. W 6 L 4 at 18 uA gives
       2.16 pA/rtHz, about 4.4 times the gamma = 2/3 figure, so the load alone
       contributes 9 to 12 nV/rtHz. At 1 MHz A1 has fallen to about 8 at
       ss_hot_lv, and an unfiltered ``vbp`` adds about 4 nV/rtHz through the
       tail and M7.
     - high
     - The noise budget uses the kit's drain noise, and ``vbp`` has a MIM
       filter capacitor.
     - ``noise_white`` at five corners, the noise line of ``sizing.tcl``
       against ``.noise`` at tt (``checks/sizing.tcl``)
     - OTA design
   * - 9
     - The rule that the tap diffusion of each primitive forms one closed
       loop fails correct cells. The chopper needs an n-tap for its PMOS
       n-well inside the p-tap ring, and a double ring has two loops. The
       check would fail the clean design, and ``opened_ring`` would then
       prove nothing.
     - medium
     - A ring is the tap loop of a ``guard_ring`` subcell, found by cell and
       label. It must be closed in tap, li1 and met1. A p-tap ring must
       enclose each gate of its instance, and an n-tap ring each PMOS gate in
       its n-well (see B7). Other taps inside are allowed, and each ring of
       a nested set is checked. A CMOS cell with an n-tap ring round its PMOS
       inside its p-tap ring, as the chopper will have, and a double ring are
       passing test cases (drawn by ``tests/cases/ring_cases.py``, since the
       chopper generator is not written yet).
     - Tests of ``checks/guard_rings.py`` (``ring_cmos``, ``ring_double``),
       fault ``opened_ring`` on ``make check-rings``
     - in place
   * - 10
     - CI time. Each ngspice run spends about 2.1 s loading the kit, and
       BSIM4 about 0.83 us per device and iteration. An extracted OTA of about
       200 fingers then needs 20 s or more per offset transient, and the 150
       transients take about 25 minutes on 2 cores. A 4 ms trnoise in-band
       run takes about 400 s, and at five corners it alone would pass the
       60-minute limit.
     - medium
     - The in-band rows run at tt only (locked, with the reason). Transients
       start from the operating point, and the offset average spans 10
       periods. The first extracted run is timed and the budget recorded for
       8 and 2 cores. The extraction of the ``signoff`` command cannot merge
       parallel fingers, so no saving is counted from it.
     - CI wall time of each landing, the recorded CI budget
     - chopped benches

Several budgets closed when the first round recomputed them. The supply current
is at most about 130 uA (worst at ff_hot_lv), the UGB is at least 6.1 MHz, and
charge injection stays under 1 uV at 250 kHz even with wide switches.

Revised first stage
-------------------

.. list-table::
   :header-rows: 1
   :widths: 4 38 7 29 14 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Added by
   * - 11
     - A1 falls far short of the 75 dB that the offset budget assumes.
       Measured as v(b)/v(inn) at 10 Hz it was 56.3 dB at tt and 49.1 dB to
       57.4 dB over the corners (pair at L 1 with gm/gds about 38, cascodes at
       L 0.5 with about 15), so each term divided by A1 is 8 to 20 times its
       budget. At ss_cold_lv a 7.7 mV imbalance alone gave 14 uV, and 30 seeds
       gave 27.4 uV (mean 15.0 uV, sigma 4.1 uV). A ``vbpc`` that tracks the
       pair's VSG is worse (A1 of 5 dB at ss_cold_lv with 1.0 V).
     - high
     - Pair and cascodes at L of about 2 um, ``vbpc`` fixed between 0.5 V and
       0.65 V, and each term budgeted with the A1 reached at its corner. The
       hand analysis prints A1 for comparison with simulation.
     - A1 line of ``sizing.tcl`` and ``checks/sizing.tcl``,
       ``offset_chopped`` at five corners
     - OTA design, chopped benches
   * - 12
     - ``slew_rate`` as the largest slope above 5 V/us catches nothing. M7
       sets the rising edge (I7/(Cc + CL), 4.4 V/us to 4.7 V/us), and a fast
       input edge kicks the output through Cc in the first nanosecond
       (7.3 V/us clean, 7.5 V/us with the tail halved). ``demod_in_phase``
       reads 9 V/us to 17 V/us.
     - high
     - ``slew_vus`` is the 20 % to 80 % slope of the falling output edge for
       a 0.4 V step with a 50 ns input edge, with a limit of 4 V/us (clean
       worst 5.2 V/us, halved tail 2.9 V/us). ``slew_rate`` is no longer a
       catch for ``demod_in_phase``.
     - Fault ``halved_tail`` on ``spec:slew_rate``
     - chopped benches
   * - 13
     - Two offset terms that need no mismatch were missing. CH1 injects
       20 fC to 30 fC at each edge, and the unequal source resistances of the
       gain-100 bench (0 ohm and 990 ohm) rectify it into 3.9 uV at 100 kHz
       and 9.6 uV at 250 kHz at tt, and 15.7 uV at 250 kHz at ff_cold_hv.
       Letting CH2 and CH3 overlap for 2 ns moved the offset by 6.4 uV at tt.
     - medium
     - Budget lines for CH1 injection into the sources and for CH2 and CH3
       overlap, fch near 100 kHz or lower, and break-before-make clocks. The
       offset bench gives both inputs equal source resistance with a
       low-value feedback network.
     - ``offset_chopped``, the overlap row of ``clock_driver``
     - chopped benches, primitives
   * - 14
     - ``loop_polarity`` read the sign of numerical noise once the inverted
       loop had latched. Re T(10 Hz) was +6e-30 to +3.3e-16 at three corners
       and negative only at the hot ones.
     - medium
     - ``polarity`` is 1 only where Re T(10 Hz) exceeds 1000, and -1
       otherwise. A second fault entry sits on ``dc_gain``, which read
       -216 dB with the loop latched.
     - Faults ``demod_in_phase`` on ``spec:loop_polarity`` and on
       ``spec:dc_gain``
     - chopped benches

The transient itself held up in the second round. Node ``b`` dips 27 mV to
40 mV at each edge and settles in about 20 ns, and the diode swap settles as
fast. The final first stage of the OTA design goes to one reviewer once more
before the layout starts.

Cases from the reading of the plan
----------------------------------

These cases concern parts that are not built yet (the clock driver and the OTA
benches), so nothing could be simulated for them. Each is arithmetic on the
plan's own figures and holds for the plan as written. The fix is the rule that
the part follows when it is built, and until then each case stands in
``signoff/pending`` as a row under ``ota:``; the rule of case R1 stands in the
row of the clock driver too.

.. list-table::
   :header-rows: 1
   :widths: 4 38 7 29 14 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Added by
   * - R1
     - Clock duty-cycle error leaves raw offset in the output.
       ``clock_driver`` derives its phases from ``clk``, so the phase widths
       follow the input duty cycle D and the input-referred offset averages
       to Vos(2D - 1). With the unchopped sigma of 858 uV (2.6 mV at
       3 sigma), a 49 % clock leaves about 51 uV against the 30 uV limit, or
       120 uV with the budget's 6 mV raw offset. The pin table gives 50 %
       with no tolerance, the budget counts only skew, and the offset bench
       uses an ideal clock. The case holds for the plan as written.
     - high
     - ``clock_driver`` takes ``clk`` at 2 fch and divides it by two, so the
       phase widths do not follow the input duty cycle. The static benches
       set the divider state by nodeset. The offset bench runs with a 45 %
       duty clock.
     - ``offset`` with a 45 % duty clock, and the reason of
       ``ota:spec:offset_chopped`` in ``signoff/pending`` until built
     - primitives, chopped benches
   * - R2
     - The offset row is measured with matched 99 ohm sources, which a bridge
       and its feedback network do not give. With 5 kohm bridge arms
       (2.5 kohm at the bridge output) against the bench's 9.9 kohm and
       100 ohm feedback, the budget's 2 fch Q dR gives
       2 x 100 kHz x 30 fC x 2.4 kohm = 14 uV more. The pin table sets no
       limit on source resistance. The case holds for the plan as written.
     - medium
     - The OTA datasheet states the supported source resistance and the
       largest mismatch between the source resistances at ``inp`` and
       ``inn``. The offset bench runs at that mismatch in both directions,
       and the 30 uV limit stays.
     - ``offset`` at the stated mismatch in both directions, and the reason
       of ``ota:spec:offset_chopped`` in ``signoff/pending`` until built
     - chopped benches
   * - R3
     - The static benches print figures for both clock states, but each
       locked row reads one name. With a phase margin of 58 degrees for
       ``clk`` high and 53 degrees for ``clk`` low, a bench that prints the
       high state under ``pm_deg`` passes a design that misses 55 degrees for
       half of each period. Gain, UGB, noise and polarity behave alike. The
       case holds for the plan as written.
     - high
     - The ``loop`` and ``noise`` benches print the worse state under each
       locked name (the least gain, UGB, phase margin and polarity, the
       greatest noise) and fail when either state's figure is missing, but
       for the figures a deck lists under ``*@may_lack`` (the UGB and phase
       margin of a loop that never crosses 1), which are then left out whole
       so that their rows fail. The figures of each state go under other
       names.
     - ``loop``, ``noise`` and ``current`` at five corners in both states
       through ``bench/two_states.tcl``, and ``tests/ota_states.test.tcl``
       (closed, see `Coverage by the OTA schematic`_)
     - in place

Findings while building the first cells
---------------------------------------

These came up while the generators and the pair cells were built and run.

.. list-table::
   :header-rows: 1
   :widths: 4 38 7 29 14 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Added by
   * - B1
     - A kit device written with ``m`` alone gets one mismatch draw sized for
       one finger, since the kit scales its mismatch by ``mult``. The
       schematic Monte Carlo of ``pair_ota`` gave an offset sigma of 5.44 mV
       at tt, 7.5 times the Pelgrom figure, where 0.79 mV was right.
     - high
     - Every kit device in a schematic carries ``mult`` equal to ``m``.
     - ``tests/schematics.test.tcl``, ``make check-pair``
     - in place
   * - B2
     - ``pair_ota`` in four rows of 26 fingers failed Magic's latch-up rule
       LU.3 (p-diffusion more than 15 um from an n-tap), since the n-tap ring
       is its only well tie.
     - medium
     - Six rows of 18 fingers keep every finger within 15 um of the ring.
     - ``drc`` of ``signoff run signoff/prims.toml``
     - in place
   * - B3
     - In a block with its own outer ring, that ring enclosed every gate, so
       a primitive inside it that had lost its ring passed the guard-ring
       check.
     - medium
     - A ring owned by the top cell does not count for the gates of a cell
       below it once any cell below owns a ring.
     - Test cases ``ring_block`` and ``ring_block_no_ring``
     - in place
   * - B4
     - The pair's gm/ID at 18 uA is lowest with fast devices at 125 C and
       1.98 V (15.01), under the 15.29 of ss_hot_lv that the noise budget
       takes as its worst, and no locked corner reaches that point.
     - medium
     - The OTA's noise budget takes the hot figure of the fast corner as well.
     - The crossings run of the input pair
     - OTA design

Findings from editing a built cell
----------------------------------

These came up when the p-tap ring of a built ``pair_small`` was edited in
KLayout as a user might, and the guard-ring check and ``signoff run
signoff/prims.toml --only lvs,drc`` were run on the edited files.

.. list-table::
   :header-rows: 1
   :widths: 4 38 7 29 14 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Added by
   * - B5
     - A ring whose tap is not tied to its metal passed. With every licon of
       the p-tap ring removed, and again with every licon and mcon removed,
       the check printed "closed in tap li1 met1, 12 gates inside, pass".
       LVS and DRC passed too, since the ring's net carries no device in the
       schematic. Such a ring biases neither the substrate nor the well.
     - high
     - Each ring must be tied along every side: licon rows joining the tap to
       li1 and mcon rows joining li1 to met1, with no gap longer than two
       pitches of the cut. The fault ``untied_ring`` removes the licon row of
       one side of ``pair_ota``'s p-tap ring.
     - ``ring_licon_gap_at_limit``, ``ring_licon_gap_past_limit``, the same
       for mcon, ``ring_no_licon_left``, ``ring_no_mcon_right``,
       ``ring_no_contacts``, ``ring_generator_widths``, fault
       ``untied_ring`` on ``make check-rings``
     - in place
   * - B6
     - A net label anywhere in the ring cell counted as the ring's label,
       even text with no ring shape under it.
     - medium
     - The label must sit on the ring cell's own met1 or li1 ring shape, on
       the label layer of that metal.
     - ``ring_label_off_metal``, ``ring_li1_label``
     - in place
   * - B7
     - The rule that each ring encloses every gate of its owner fails a clean
       CMOS cell whose n-tap ring guards only the PMOS devices in its n-well,
       which is how the chopper is drawn. The rule also let a PMOS device
       pass with no n-tap ring at all.
     - high
     - Rings by device type: a p-tap ring encloses every gate of its owner,
       an n-tap ring every PMOS gate in the n-well it lies in, and every PMOS
       gate lies inside some n-tap ring of its owner. An n-tap loop drawn in
       the owner rather than as a ``guard_ring`` cell no longer counts.
     - ``ring_cmos``, ``ring_cmos_pmos_in_well``, ``ring_cmos_pmos_apart``,
       ``ring_cmos_nmos_outside``, ``ring_ntap_in_owner``,
       ``ring_ntap_no_well``
     - in place
   * - B8
     - A ring placed in an intermediate cell that holds no devices made the
       check report the primitive as having no ring, with nothing to say why.
     - medium
     - The failure names the intermediate cell, says that it counts as the
       ring's owner because it places the ring, and says where to move the
       ring.
     - ``ring_wrapped``
     - in place
   * - B9
     - Parameter values that are not finite, or too large, ended the build
       in a Tcl error that named no parameter (``w Inf`` in "integer value
       too large to represent", a ring box holding nan in "can't use
       non-numeric floating-point value as operand"), and ``l 1e300``
       crashed Magic.
     - medium
     - Lengths must be finite and at most 10000 um, counts at most 1000, and
       the outline of a ``mos_array`` at most 10000 um on a side, each with
       a message that names the parameter.
     - The ``generator_`` cases of ``tests/generators.test.tcl``
     - in place

Findings from the passive cells
-------------------------------

These came up while the MIM and poly-resistor arrays were built and
characterised.

.. list-table::
   :header-rows: 1
   :widths: 4 38 7 29 14 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Added by
   * - B10
     - ngspice drops the temperature coefficients of the kit's xhigh_po body,
       whose value is an expression of its own voltage. ``res_unit`` reads
       -13 ppm/K from -40 C to 125 C, where the kit's coefficients give
       -2370 ppm/K. A poly Rz in the OTA would then show the same phase margin
       at 125 C as at -40 C in every bench, although finding 7 puts Rz at 0.68
       times nominal at ff_hot_lv, so the phase-margin row could pass a
       design that misses it.
     - high
     - The row ``res_unit_tc`` holds the cell to the kit's figure and stands
       open with a ``tool:`` reason. The OTA's hand analysis carries the
       resistor's drift wherever a poly resistor is used, and Rz stays a
       triode MOS as finding 7 plans.
     - Row ``res_unit_tc``, ``simulator_expression_resistor_drops_tc``
     - in place, OTA design
   * - B11
     - Magic's extraction counts the coupling of each MIM unit's met4 pad to
       its own met3 plate through the capm, about 10 fF a unit, so the
       extracted ``cap_miller`` reads 5.19 pF against 4.95 pF of the kit
       model. If the capm shields it in silicon, Cc is 5 % smaller there than
       in every extracted bench of the OTA, which raises the UGB and lowers
       the phase margin.
     - medium
     - None in the layout. The figure is stated beside the capacitance, and
       the OTA's hand analysis takes Cc from the kit model.
     - Row ``cap_miller_c``, ``make check-passives``
     - in place, OTA design
   * - B12
     - The 39:1 divider ``res_ratio39`` has a ratio sigma of 1.7 % (units of
       W 0.69 and L 3.84), too large for a gain-40 amplifier whose gain
       should hold to a fraction of a percent.
     - medium
     - The next release sizes its units from the gain accuracy it needs
       (about 300 times the unit area for 0.1 %).
     - Row ``res_ratio39_mismatch``
     - next release
   * - B13
     - ``cap_ratio`` has a systematic ratio error of +1650 ppm at tt from its
       wiring, since a unit of A and one of B see different neighbours and
       bus lengths. The ratio sigma is only 226 ppm.
     - medium
     - None in the layout yet. The sampling array of the next release states
       its ratio error beside its mismatch.
     - Row ``cap_ratio_error``
     - next release
   * - B14
     - A test file that used ``pattern`` as a loop variable overwrote the
       test runner's name pattern, which lives in the same global namespace,
       so every case after that loop was skipped without a word.
     - medium
     - The runner keeps its pattern in its own namespace.
     - ``tests/run.tcl``
     - in place

Chopped first stage before layout
---------------------------------

Before the layout of the OTA, one more reviewer, who had no part in the
design, was given only the plan, the issue of the chopped benches and the
sizing report (``doc/ota_sizing.rst``), and searched the chopped first stage,
the clock and the offset budget. It simulated its cases on a stand-in of the
plan's rough sizes with ideal clock rails (pair 450/1, CH1 12/0.15 and
24/0.35, fch 100 kHz), so the CH1 figures show the size and the direction of
each effect rather than the design's value.

.. list-table::
   :header-rows: 1
   :widths: 4 38 7 29 14 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Added by
   * - C1
     - The offset total misses 30 uV at ff_hot_lv as sized: the sizing's own
       total is 36.0 uV, of which the output-node imbalance is 25.1 uV
       (abs(V(b) - V(a)) = 18.6 mV over A1 = 57.4 dB) and the second stage
       5.65 uV. Taken root-sum-square the random terms still give 34.3 uV.
     - high
     - M6 is four fingers of W 7 L 1 (from W 10), so VGS6 meets VGS3 near
       ff_hot_lv with the tail of 18 fingers (B22): the hand analysis puts
       abs(V(b) - V(a)) at 0.9 mV there and the total at 13.6 uV. Longer
       PMOS cascodes raised A1 by 3.6 dB but took the phase margin to 49.9
       degrees (``doc/ota_offset.rst``).
     - Rows ``offset_chopped`` (17.7 uV at ss_cold_lv) and
       ``offset_swapped`` (12.6 uV at ff_hot_lv) at five corners
     - in place
   * - C2
     - The CH1 injection line follows R_inp - R_inn, not their sum, and comes
       from charge left on the pair gates. The stand-in read +/-8.5 uV at
       ff_hot_lv (sizing 3.35 uV, budget 5 uV) and moved by 0.2 uV at most
       with equal 2.5 kohm sources, while its input bias stayed at 1.2 nA to
       1.6 nA, inside the 1.9 nA limit, so the bias row passes while the line
       fails.
     - high
     - Take the CH1 line from the offset bench's two halves, whose half
       difference is the term, instead of from Q and the input bias.
     - Half difference of ``vos_uv`` and ``vos_swapped_uv`` at five corners
       (-2.1 uV to 5.7 uV, ``doc/ota_offset.rst``)
     - in place
   * - C3
     - Nothing limits the skew between a rail and its complement at CH1 to
       what the offset needs. In the stand-in at ff_hot_lv, complements early
       by 0.05 ns, 0.1 ns and 0.2 ns raised the CH1 term from +/-8.5 uV to
       +/-11.6 uV, +/-16.6 uV and +/-23.1 uV (-46.3 uV in one half at 0.2 ns),
       while ``clock_skew`` allows 1 ns. The extracted ``clock_driver`` reads
       0.108 ns to 0.199 ns.
     - high
     - No skew row: the offset rows run on the merged extraction of the
       whole block, whose clock driver, rails and chopper loads set the skew
       at CH1, so the skew is in every sample of the rows. The skew measured
       on the block's first extraction is 78 ps to 119 ps at tt and 107 ps
       to 133 ps at ff_hot_lv (finding L5), and the rows hold with 4.1 uV to
       spare at worst. The extraction carries no wire resistance; the longest rail
       is about 160 um of met4 of 0.4 um, some 19 ohm into 60 fF, 1 ps.
     - Rows ``offset_chopped``, ``offset_swapped``, ``offset_crossing`` and
       ``offset_crossing_swapped`` on the extracted block; a fault that
       delays ``p1b`` by 100 ps, not written
     - in place
   * - C4
     - The sizing's cost of the offset bench (2 settling and 10 averaged
       periods a half at a fixed 2 ns step, 224 min for 150 runs on 2 cores)
       neither fits CI nor meets the 0.1 uV settling rule.
     - medium
     - Each half runs five periods at most from the operating point and
       takes the first period whose average agrees with the one before within
       0.1 uV at the input, with the step left to truncation-error control.
     - ``doc/ci.rst``; the 2-core CI run
     - in place

The reviewer also read these low cases. The budget's skew line applies
4 fch t_skew to the raw pair offset, but skew between CH1 and CH2 scales only
the signal, so the line describes the wrong mechanism (C3 is the skew that
counts). The known-offset check on the unchopped schematic does not test the
averaging of the chopped ripple, so ``tests/offset_bench.test.tcl`` runs it
with the chopper held and running. A schematic whose kit devices carry only
``m=`` gets one mismatch draw for all of them; the schematics here give
``mult`` equal to ``m`` (see the primitives' reference manual). At fch
60 kHz the flicker corner of 59.5 kHz at ff_cold_hv would leave no margin to
the rule of four. It found no failing case in the duty residue with a 45 %
clock (0.21 uV), the break-before-make gaps and the overlap of CH2 and CH3,
node toggling and switch mismatch, and the CH1 on-resistance and pole.

Found while the chopped benches were built
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 38 7 29 14 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Added by
   * - B20
     - The loop bench wrote ``let polarity = real(t[0]) > 1000 ? 1 : -1``. In
       a ``let`` ngspice takes ``>`` as a redirection of the output to a
       file named ``1000``, so the line set ``polarity`` to 1 for any nonzero
       Re T, and ``loop_polarity`` passed an inverted loop. The fault
       ``demod_in_phase`` showed it: with the fault the loop read -99 dB and
       polarity 1.
     - high
     - The comparisons in a ``let`` are written ``gt``, ``lt`` and ``and``.
       A loop whose gain never crosses 1 leaves ``ugb_mhz`` and ``pm_deg``
       unprinted (``*@may_lack`` in ``bench/two_states.tcl``), so their rows
       fail and the rest stay.
     - ``tests/loop_bench.test.tcl`` (a known loop of each sign, just above
       and below 1000, and one under 1); faults ``demod_in_phase`` and
       ``demod_in_phase_latched``
     - in place
   * - B21
     - The offset bench at ``reltol`` 1e-3 read -27.2 uV at tt where 1e-4 and
       1e-5 read -1.4 uV and -1.5 uV, and a ``reset`` between its halves
       appeared to drop an ``option`` given before it: the second half read
       32.855 uV whatever ``reltol`` the first half used. At 1e-4 a ff_cold_hv sample was still
       9 uV off and its period averages alternated.
     - high
     - ``option reltol=1e-5`` is given again in each half; it read that
       sample within 0.1 uV of 1e-6.
     - ``doc/ci.rst``
     - in place
   * - B22
     - ``slew_rate`` read 3.85 V/us at ss_hot_lv with the tail of 16 fingers,
       and 3.88 V/us in the crossings with fast devices and high passives at
       125 C and 1.62 V; with nominal passives the same points read 4.67 V/us
       and 4.61 V/us. The high capacitance corner enlarges Cc, and at the low
       end of the step the pair keeps about 0.05 V of VSD under the fixed
       ``vbpc``. A ``vbpc`` of 9/32 of VDD read 4.89 V/us, but the hand
       analysis then put the PMOS cascodes 4 mV under saturation at
       ff_hot_lv.
     - high
     - The tail is 18 fingers (44 uA at tt): 4.38 V/us at ss_hot_lv. The
       offset then moved, and M6 moved with it (C1). The supply current
       reads 144.2 uA at ff_hot_lv.
     - Row ``slew_rate``; fault ``halved_tail``
     - in place

Coverage by the OTA schematic
-----------------------------

The OTA now exists as a schematic (``cells/ota/ota.spice``) with its hand
analysis (``doc/ota_sizing.rst``, from ``cells/ota/sizing.tcl``) and its static
benches in both divider states under ``signoff/ota.toml``. The runs below are
``signoff run signoff/ota.toml`` and ``make check-sizing`` on commit 254f6dc.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Finding
     - Run that covers it now
     - What it shows
   * - 1, 3, 4, 11
     - The headroom table of ``doc/ota_sizing.rst`` at five corners
     - Every device keeps 50 mV over its Vdsat at every corner after the
       tail was widened to 16 fingers (it missed by 15 mV at ss_cold_lv with
       8). vbpc stays from 0.51 V to 0.62 V.
   * - 3, 11
     - The A1 and imbalance lines of ``doc/ota_sizing.rst``, the row
       ``loop_a1``, and ``checks/sizing.tcl``
     - abs(V(b) - V(a)) is at most 18 mV. A1 is 55.8 dB (ff_hot_lv) to
       68.0 dB, short of the 75 dB that the offset budget takes, so finding
       11 stays open for the chopped benches, where the offset row judges it.
   * - 4
     - The CH1 lines of ``doc/ota_sizing.rst``, ``noise_white`` and
       ``phase_margin`` at ss_cold_lv
     - 779 ohm at ss_cold_lv and a switch pole 9.8 times the UGB there, by
       hand; 841 ohm in ``chopper_in_ron`` after CH1's NMOS went from 10 um to
       12 um (it read 1004 ohm), and 11.5 nV/rtHz and 70.9 degrees simulated.
   * - 7
     - The phase margin line of ``doc/ota_sizing.rst`` and ``phase_margin``
       at five corners
     - 63.5 degrees (ff_hot_lv) to 73.2 degrees with the tracking Rz.
   * - 8
     - The noise table of ``doc/ota_sizing.rst`` and ``noise_white``;
       ``checks/sizing.tcl`` at tt
     - 17.1 nV/rtHz at the hot corners against 20; the hand figure is within
       1 % of ``.noise`` at tt.
   * - 15, R3
     - ``loop``, ``noise`` and ``current`` through ``bench/two_states.tcl``
       and ``tests/ota_states.test.tcl``
     - Both states take at every corner and each row reads the worse state.
       With the first clock driver a ``.nodeset`` on the transparent latch
       failed the bench; since ``slave_n`` (B18) it takes, and that case stands
       in ``tests/misses``. R3 is closed.
   * - 17
     - The CH1 charge line of ``doc/ota_sizing.rst``
     - The hand analysis estimates 6.5 fC per edge at ff_hot_lv against 9.6 fC;
       ``chopper_in_bias`` reads 0.82 nA there, 4.1 fC an edge.

Three more cases came up while the benches and the mirror and chopper cells
were built.

.. list-table::
   :header-rows: 1
   :widths: 4 38 7 29 14 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Added by
   * - B15
     - The operating point of the whole OTA does not converge directly, and
       ngspice's gmin and source stepping start from zero and drop every
       ``.nodeset``. Both runs of each static bench came out in state p2 at
       every corner, and the runner failed them.
     - high
     - Each node of a state's ``.nodeset`` is also tied to its level through
       10 kohm (``*@hold`` in the deck), which holds through every stepping
       and carries no current at the solution. The ``.nodeset`` also covers
       both NOR outputs of the clock driver.
     - ``tests/ota_states.test.tcl``, ``two_states_hold``
     - in place

   * - B16
     - ``mos_array`` leaves a 0.265 um npc gap between gate contacts at a
       finger pitch of 0.635 um (pfet_01v8_lvt at L 0.355), which Magic does
       not merge and the KLayout deck fails (npc.2, 14 errors in a
       ``pair_cc`` tried while the chopper was drawn).
     - medium
     - None yet in ``mos_array``; no signed-off cell uses that L.
       ``chopper`` widens that pitch to 0.64 um itself.
     - none yet
     - primitives
   * - B17
     - ``chopper_in`` drawn to the prototype's 10 um of NMOS a switch read
       1004 ohm at ss_cold_lv against the 1 kohm of finding 4.
     - high
     - CH1's NMOS is 12 um a switch (841 ohm there).
     - Row ``chopper_in_ron``, ``make check-switches``
     - in place

   * - B18
     - The extracted ``clock_driver``, drawn to the first schematic, read a
       phase balance of 1.066 ns at ss_cold_lv with ``clk`` at 40 % duty,
       over the 1 ns of the clock line of the offset budget. The NOR inputs
       ``slave_b`` and ``slave_fb`` sat one inverter apart and carried
       unequal loads, and the difference entered both edges of each phase.
       Feeding ``nor1`` from a complementary slave node ``slave_n`` alone
       (1.104 ns) did not help, since ``slave`` still carried the extra load
       of ``slave_b``'s inverter.
     - high
     - ``slave_n`` is taken from ``master_fb`` through a transmission gate
       clocked with the slave's and held from ``slave_b``, and carries an
       unused inverter as ``slave`` carries ``slave_b``'s. The balance is
       0.527 ns at ss_cold_lv.
     - Rows ``clock_balance_40`` and ``clock_balance_60``
     - in place
   * - B19
     - The bench's run that holds ``clk`` high started with ``clk`` high, so
       the slave latch was transparent at the start and the ``.ic`` on
       ``master`` and ``slave`` was no held state. On the extracted cell the
       slave flipped at once and ``p1`` rose an eleventh time in 20 periods.
     - medium
     - Every run of ``bench/clock_driver.sp`` starts with ``clk`` low, and the
       run that holds it high takes its 20th rising edge from a step that
       stays high.
     - Rows ``clock_divide_p1``, ``clock_divide_p2``, ``clock_hold_high``
     - in place

Headroom of the first stage
---------------------------

The crossings of the first OTA schematic (commit b124f2d) found the first
stage out of headroom at process fs, 125 C and 1.62 V (B23). A review of the
plan, given the requirements and the revised plan and running its cases on
the project's schematic of commit b41be80 with decks of its own, then gave
findings 18 to 22, of which 18, 19 and 21 concern the first stage and stand
below with B23; 20 and 22 concern the merged extraction and the in-band
bench and stay with them. The remedy (commits aaf1169 to the present) and the
cases found while it was made follow. In the kit's continuous models the
process fs raises the NMOS threshold by 27 mV and lowers the LVT PMOS
threshold by 155 mV, so fs is slow NMOS with fast PMOS, where the plan and the
review wrote the reverse. The failing point is the same, since it is named by
the process, and a fast PMOS is what gives the pair its low VSG there.

.. list-table::
   :header-rows: 1
   :widths: 4 38 7 29 14 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Added by
   * - B23
     - At fs, 125 C and 1.62 V the unity follower of commit b41be80 had its
       tail at 0.930 V (pair VSG 0.120 V) and node ``a`` at 0.598 V. The
       PMOS cascode sat at 0.117 V of VSD against a Vdsat of 0.151 V, so the
       output resistance at ``b`` fell to about 180 kohm, A1 to 37.2 dB, and
       the offset without mismatch read +41.5 uV and +54.1 uV. M3 and M4
       four times wider moved ``a`` to 0.475 V, but ``b`` stayed at VGS6,
       and A1 stayed at 37.4 dB.
     - high
     - Nodes ``a`` and ``b`` lowered together: the load at L 2 (W 36 a side,
       four fingers of W 9) with M6 re-matched (11 fingers of W 7.4), 0.517 V
       and 0.518 V there in the hand analysis; the PMOS cascodes three times
       wider (30 fingers of W 10 L 1, Vdsat 0.096 V against 0.151 V); ``vbpc``
       from a divider under a PMOS diode (B24); Cc of 28 units for the phase
       margin that the wider cascodes cost. A1 reads 52.6 dB there. ``fs_hot_lv`` is
       an own corner of ``signoff/ota.toml``.
     - Headroom table of the hand analysis at the locked corners and the
       eight skewed crossings; ``make check-sizing`` at fs_hot_lv; every row
       at ``fs_hot_lv``; the crossings run
     - in place
   * - 18
     - No ``vbpc`` gave ``fs_hot_lv`` its headroom: from the tail (0.930 V)
       to ``a`` (0.598 V) there were 0.332 V, where the pair's Vdsat
       (0.091 V), the cascode's (0.150 V) and CH2's drop (26 mV to 30 mV)
       need 0.367 V to 0.371 V with 50 mV each to spare. A cascode at L 2
       made it worse, and a folded cascode breaks 150 uA with any fold
       current over 2.9 uA.
     - high
     - The remedy of B23. The hand analysis puts 0.103 V to spare in that
       stack at ``fs_hot_lv`` (0.410 V from the tail to ``a`` against
       0.307 V needed), the pair 0.119 V and the cascodes 0.084 V past
       Vdsat, and ``vbpc`` at 0.582 V inside its window of 0.549 V to
       0.651 V. The folded cascode was not used.
     - Headroom table of the hand analysis; ``make check-sizing`` at
       ``fs_hot_lv`` (every headroom figure within 9 % of the operating
       point); ``loop_a1`` at ``fs_hot_lv``
     - in place
   * - 19
     - A nominal offset row at ``fs_hot_lv`` is no stand-in for the 30-sample
       limit, since the sigma of every term divided by A1 grows where A1 is
       least. Eight samples of commit b41be80 read a mean of 52.3 uV and a
       sigma of 11.0 uV in the first half.
     - high
     - The own rows ``offset_crossing`` and ``offset_crossing_swapped``:
       mean -/+ 3 sigma within -30 uV to 30 uV over 30 fixed-seed samples at
       ``fs_hot_lv``, as the specification's row.
     - Rows ``offset_crossing`` and ``offset_crossing_swapped``
     - in place
   * - 21
     - ss_cold_lv was misstated: the pair's VSG there is 0.662 V, which
       leaves the tail 0.148 V of VSD against a Vdsat of 0.089 V, 8 mV short
       of the 50 mV rule, where the plan allowed a tail Vdsat of 0.12 V.
     - medium
     - The tail's rule is VDS - Vdsat of at least 50 mV, which the hand
       analysis holds at every corner: 61 mV at ss_cold_lv. At the crossing
       sf, -40 C, 1.62 V the pair's VSG of 0.714 V leaves the tail 8 mV by
       hand (10 mV in the operating point), and no size of the tail reaches
       50 mV there. It is the one first-stage device under 50 mV at any point,
       and every row holds there.
     - Headroom table of the hand analysis; the crossings run
     - in place
   * - B24
     - With ``vbpc`` at a fixed 11/30 of VDD (commit aaf1169), ``slew_rate``
       read 3.20 V/us at sf, -40 C, 1.62 V. At the low end of the step the
       PMOS cascode carries the whole tail current with its slow PMOS VSG
       (0.86 V) above ``vbpc``, which lifted the conducting pair device's
       drain to the tail node; its VSD collapsed and the other device
       conducted.
     - high
     - ``vbpc`` is 12/30 of VDD less the VSG of a PMOS LVT diode (five
       fingers of W 10 L 1) above the divider, so it falls where the PMOS VSG
       is high: 0.371 V at that point and 0.582 V at ``fs_hot_lv``. That
       point reads 5.75 V/us.
     - The crossings run; the slew line of the hand analysis
     - in place
   * - B25
     - ``make check-sizing`` at ``fs_hot_lv`` read the falling slew 32.5 %
       under I_tail/Cc (5.20 V/us against 7.70 V/us), past its 30 % band,
       and 23 % under at tt. I_tail/Cc leaves out the starved pair device of
       B24.
     - medium
     - The hand analysis solves the current into Cc over the step bench's
       window with the conducting device in weak-inversion triode and the
       other device conducting as the tail node rises: 0 % to 14 % over the
       step bench at the six corners of the sign-off, where I_tail/Cc is 10 %
       to 47 % over it.
     - ``make check-sizing`` at tt and ``fs_hot_lv``
     - in place
   * - B26
     - ``mirror_ota`` with six fingers of W 6 a side has no common centroid
       in one, two or three rows, and ``mirror_cascode`` refused it.
     - medium
     - Four fingers of W 9 a side (the same W 36 L 2); the extracted cell
       reads its VGS within 2 mV of the six-finger device.
     - ``signoff run signoff/prims.toml``; the generator cases
       ``mirror_no_centroid`` and ``mirror_three_rows_off``
     - in place
   * - B27
     - The stand-in of the open row ``res_unit_tc`` with the kit's
       ``libs.tech/ngspice`` library reads -1320 ppm/K to -1361 ppm/K, since
       that library gives the 0p69 body a tc1 of -1.47e-3/K and the head
       none, where the continuous models (whose figure of -2370 ppm/K the
       row's band was set from) give -2.47e-3/K and -4.3e-4/K.
     - medium
     - None in the design: the kit's two libraries disagree. The row stays
       open with a 'tool:' reason, and ``make check-res-tc`` holds the
       simulation with that library to a hand figure from its coefficients
       (0.14 % apart) and reports the row's band.
     - ``make check-res-tc``
     - in place

What the remedy costs, from ``signoff run signoff/ota.toml`` on the schematic
of commits b124f2d and 1c147aa, is given in the OTA's reference manual
(section Headroom). The white noise rose by 2.0 nV/rtHz at ff_hot_lv, since
the load at L 2 runs at a higher gm3, the worst chopped offset rose from
17.7 uV to 25.1 uV at ss_cold_lv with the first stage's raw offset, and the
supply current fell by 0.3 uA.

Merged extraction and the CI budget
-----------------------------------

Findings 20 and 22 of the same review concern the cost of the OTA's benches
on its extracted netlist. The merge of parallel fingers that finding 20 asks
for is built (``cells/merge_fingers.tcl``, run by ``make merged``), and
``pair_ota``, ``mirror_ota`` and ``chopper_in`` are signed off on it, and
since its layout the OTA too. The in-band bench and its held-chopper
comparison are built (the in-band noise study, ``doc/ota_noise.rst``).

.. list-table::
   :header-rows: 1
   :widths: 4 38 7 29 14 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Added by
   * - 20
     - The three levers of the plan gave about 2.6 times, not the 3 times
       that the offset bench on the extracted OTA needs to fit CI: stopping
       each half once settled 1.62 times, continuing into the second half
       1.04 times, and fewer devices at most 1.53 times on a fit of 14.0 s
       plus 0.167 s a device.
     - high
     - Parallel fingers of signoff's extraction are merged into one device
       with ``mult`` and ``m`` equal to their count and each net's junction
       kept; the three primitives of the first stage are signed off on it,
       and their rows are compared with the unmerged extraction at tt
       (reference manual of the primitives, section Merged extraction). The
       cost of one offset run on the schematic, whose device count a merged
       netlist matches, and on the finger-expanded stand-in is in the CI
       time document, with the projection of the whole CI.
     - ``make compare-merged``; the cost table of the CI time document;
       the 2-core CI run; the OTA's merged extraction against the unmerged
       one at tt (the OTA's reference manual, section Layout)
     - in place
   * - 22
     - Ten CPU minutes cannot hold the in-band bench: a 250 Hz bin needs a
       4 ms record, about 15 CPU minutes on the schematic and 38 on the
       finger-expanded netlist, and the held-chopper comparison doubles it
       in CI.
     - medium
     - The in-band bench runs on the merged netlist, one record of 4 ms at
       tt, at ``reltol`` 1e-4, which its held-chopper comparison accepts
       (the same figures as 1e-3) and which agrees with 1e-5 within 0.01 dB
       on a chopped record, where 1e-3 adds 5.5 uV of the simulator's own;
       booked at 15 CPU minutes, it takes about 6. The held-chopper
       comparison runs once, four records at tt, in the tests.
     - The bench's cost in the CI time document (section In-band bench);
       ``inband_held_comparison`` in ``tests/inband.test.tcl`` (-0.84 dB
       against the ``.noise`` density); the reltol runs of the in-band
       noise study (``doc/ota_noise.rst``, section Checks of the method)
     - in place
   * - B28
     - Magic's own ``ext2spice merge conservative`` on ``pair_ota`` gives
       three devices (M=64, 64 and 32) but keeps the one device on which
       Magic hangs the rest of the tail node's diffusion (as = 294.8 um2) and
       multiplies it by 32: 9644 um2 of junction on the tail against the
       526.4 um2 that the unmerged extraction carries. It also writes ``M``
       without ``mult``, and the kit sizes its mismatch by ``mult``.
     - high
     - The project's own merge over signoff's unmerged extraction: each
       merged device carries ad, as, pd and ps equal to its group's total on
       that net over its count, so each net keeps its junction area and
       perimeter exactly, and ``mult`` equals ``m``. The script reads its
       output back and fails if any net's junction or the count of fingers
       moved. The merged ``pair_ota`` carries 526.4 um2 and 3872 um on its
       tail, as the unmerged one.
     - ``tests/merge_fingers.test.tcl`` (``merge_fingers_pair_tail_area``,
       ``merge_fingers_pair_junctions_kept``, ``merge_fingers_check_limit``); ``signoff run
       signoff/prims.toml`` on the merged netlists
     - in place

Offset terms of the repaired first stage
----------------------------------------

A review of the offset terms on the schematic of commit a935ec1, with
sources in series with one gate at a time in a copy of the netlist through
the unchanged offset bench, gave finding 23. The study that the finding asks
for is in the OTA's chopped-offset document (section Offset terms), made by
``bench/offset_terms.tcl`` (``make offset-terms``).

.. list-table::
   :header-rows: 1
   :widths: 4 38 7 29 14 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Added by
   * - 23
     - The offset budget had no line for the load's mismatch. A 5 mV source
       at the gate of M4 moved both halves of the offset bench by +70.6 uV
       at tt and by +73.3 uV for -5 mV, a term of one sign that goes with the
       square of the mismatch, which made most of the offset rows' sigma.
     - high
     - Measured and explained: the chopped mirror carries its mismatch dV as
       f(f^-1(I) + dV) in one phase and f(f^-1(I) - dV) in the other, and the
       second-order part (1/2) f'' dV^2 has one sign in both; the loop of the
       gain-100 bench cancels only the share lambda of the load's square wave
       that the pair follows at fch, so the input sees k dV^2 with k =
       (1 - lambda) f''/(2 gm1). The hand analysis carries the term (the load
       ripple line of the offset budget), and its k at tt is 2.85 uV/mV2
       against the study's 2.88 uV/mV2. The load is drawn at W 54 L 3 (2.25
       times the gate area at the same W/L) with M6 re-matched at W 9.5,
       which cuts k sigma^2 from 2.38 uV to 1.05 uV at tt: the worst offset
       row reads 14.8 uV (ss_cold_lv) against 25.1 uV, at 6 degrees of phase
       margin (59.9 at ff_hot_lv). k itself stays at 2.87 uV/mV2, so 5 mV at
       M4's gate still gives 73 uV; source degeneration, which divides f''
       by (1 + gm Rs)^3, is a change of topology and went to one reviewer
       (R24 below), and it is not built.
     - The offset-terms study and its table; ``make check-sizing
       TERMS=build/offset_terms/runs.csv``; the four offset rows at six
       corners; the crossings run
     - in place; the shift from 5 mV at M4's gate stays open

The remedy that the mechanism suggests, source degeneration of the load, is
a change of topology and went to one reviewer who had only the requirements,
the plan and the proposal (gm3 Rs of about 0.45 from ``res_xhigh_po`` under M3
and M4, M6 re-matched by fingers) and simulated it on copies of the
schematic of commit a935ec1 with decks of their own. Its findings follow;
degeneration is not built (the OTA's chopped-offset document, section
Remedy), and the larger load was taken instead.

.. list-table::
   :header-rows: 1
   :widths: 6 38 7 29 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R24-1
     - With M6 re-matched by fingers, V(b) does not follow the resistor's
       drop at V(a): the offset without mismatch at fs_hot_lv read +32.3 uV
       and +46.1 uV (+57.7 uV and +71.4 uV with the resistor's temperature
       coefficient applied), against -6.0 uV and +8.0 uV, and +12.3 uV and
       +16.3 uV at ff_hot_lv.
     - high
     - M6 kept at the load's density on matched units of the same resistor
       in the ratio of the currents (3 and 10 units), which read -7.8 uV and
       +5.9 uV at fs_hot_lv; it costs phase margin (R24-4).
     - The offset bench without mismatch at fs_hot_lv and ff_hot_lv; V(a) -
       V(b) in the hand analysis at every corner and crossing
   * - R24-2
     - ngspice drops the temperature coefficient of the kit's xhigh_po body
       (as for ``res_unit_tc``, B27): a unit read 1299.8 ohm, 1301.2 ohm and
       1292.0 ohm at -40 C, 27 C and 125 C, where the model card gives
       0.78 times at 125 C. Every hot-corner figure of a degenerated load is
       optimistic.
     - high
     - The resistor's coefficients applied in the decks (an expression in
       ``temper``) before a degenerated load is judged.
     - A unit-resistance row at -40 C and 125 C against the model card
   * - R24-3
     - The drop raises ``a`` and ``b``: M2c kept 46.3 mV of VDS - Vdsat at
       fs_hot_lv (90.4 mV before), M3 and M4 49.3 mV at ff, -40 C, 1.62 V,
       high passives, with the coefficient applied, and A1 fell from 52.6 dB
       to 47.4 dB at fs_hot_lv.
     - high
     - The ``vbpc`` tap at 13/30 and MB5 on a matched resistor (86 mV to
       124 mV on M3 and M4).
     - The headroom table of the hand analysis at every corner and crossing
   * - R24-4
     - Six fingers of M6 lower gm6 from 1287 uS to 1094 uS: phase margin
       58.7 degrees at ss, -40 C, low passives (63.9 before, the reviewer's
       own loop deck), and 55.0 degrees with the fix of R24-1. Rz alone does
       not recover both the cold and the hot end.
     - medium
     - Rz and Cc re-tuned for the degenerated M6, at least 60 degrees there.
     - The loop bench at ss and ff with low and high passives
   * - R24-5
     - gm3 Rs falls with the resistor at the hot, low-resistance corners, so
       k stays at 1.27 (fs_hot_lv), 0.96 (ff_hot_lv) and 0.87 (ss_hot_lv)
       uV/mV2 with the coefficient applied, against 0.72; 5 mV at M4's gate
       gives 39.8 uV at fs_hot_lv.
     - medium
     - Rs sized for the hottest low-resistance corner (about 2.3 kohm at tt,
       50 mV), which doubles the headroom cost of R24-3.
     - The offset-terms study also at ff_hot_lv and ss_hot_lv
   * - R24-6
     - One 5p73 unit of l 3.6 a side has a ratio sigma of 1.45 %, 0.41 mV at
       the gate against the load's 0.91 mV, so k sigma squared reads 0.68 uV
       against the budget's 0.6 uV.
     - medium
     - At least 84 um2 a resistor: two 5p73 units of l 7.4 in parallel a side
       in an ABBA row with end dummies.
     - The 30-sample offset runs; a unit-mismatch row of the array
   * - R24-7
     - ``m=`` on the kit's ``res_xhigh_po_0p69`` and ``_5p73`` wrappers is
       ignored unless the base resistor appears elsewhere with the same
       parameters (``l=4 mult=10 m=10`` read one unit, 12.6 kohm). A trial
       here with ``mult=9 m=9`` on each side railed the OTA for the same
       reason.
     - medium
     - Parallel resistor units are separate instances, as in every cell of
       the library. The merge of parallel fingers joins transistor lines only
       and passes resistors unchanged.
     - ``merge_fingers_passives_unchanged`` in ``tests/merge_fingers.test.tcl``
   * - R24-8
     - On the degenerated netlists 6 of about 70 operating points converged
       to a wrong state (an offset half read 6736 uV from V(a) = -0.93 V),
       none of about 45 on the present schematic.
     - medium
     - A ``.nodeset`` on ``a`` and ``b`` with a degenerated load, and a bench
       that fails with V(a) outside 0.3 V to 0.8 V.
     - With the remedy, when it is built
   * - R24-9
     - ``mirror_cascode`` ties the bottom sources to its rail, and
       ``res_xhigh_array`` has no interleaved two-resistor pattern; the fix of
       R24-1 needs a third resistor in a ratio of 1 to 3.33.
     - low
     - Source ports in ``mirror_cascode`` and an interleaved pattern with end
       dummies in ``res_xhigh_array``, with the cell signed off again.
     - ``make check-rings``, LVS and the rows of ``mirror_ota``

The reviewer also found, on the present schematic, the tail M5 with 10 mV of
VDS - Vdsat at sf, -40 C, 1.62 V (as finding 21 and the hand analysis give)
and A1 of 65.9 dB at tt and 52.6 dB at fs_hot_lv, below the 75 dB of the
plan's budget, which makes the terms divided by A1 weigh as they do.

Finding 23's trace reported that 100 of the 2-core CI's offset runs needed
gmin stepping and one converged only by ngspice's transient fallback
(ff_cold_hv, sample 27). In ``make`` on commit cc46d82, 172 of the 186 offset
runs began with a failed dynamic gmin stepping. The offset and step benches
now carry the ``.nodeset`` of the divider's p1 state from the static benches:
with it, dynamic gmin stepping completes at tt and on ff_cold_hv sample 27,
which no longer falls back to source stepping and the transient, and sample
27 reads 2.711 uV against 2.699 uV. Newton from the ``.nodeset`` alone still
does not converge directly; the static benches do so only with the 10 kohm
tie of their hold, which a chopping transient cannot keep, and a ``.nodeset``
on ``out``, ``fb`` and ``inn`` besides did not help.

The OTA's layout
----------------

These came up while the OTA was laid out (``cells/ota/layout.tcl``) and
signed off on its merged extraction.

.. list-table::
   :header-rows: 1
   :widths: 4 38 7 29 14 8

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Added by
   * - L1
     - The layout's parasitics took the phase margin under its row: 50.5
       degrees at ff_hot_lv on the first extraction, against 58.7 degrees
       on the schematic with the same fingers. Removing the extracted
       capacitors of one group of nets at a time from the loop bench's deck
       gave back 4.0 degrees for ``d1`` and ``d2`` (360 fF each, the pair's
       drain buses and the cascode's n-well), 3.0 for the chopped nodes of
       the first stage, 2.8 for the tail, 1.4 for the bias lines and 1.0 for
       ``g1`` and ``g2``. Rz alone could not mend it: W from 3 um to 8 um in
       all peaked at 53.4 degrees (W 6).
     - high
     - Cc from 28 to 32 units and Rz from W 5 to W 6 (two fingers of 3): the
       extracted block reads 60.4 degrees at ff_hot_lv and at least 8.12 MHz
       of UGB. The falling slew drops to 4.57 V/us at ss_hot_lv, and the
       lower bandwidth of the gain-100 bench widens the offset rows to
       25.9 uV at worst (``fs_hot_lv``). The schematic reads 72.0 to 74.1
       degrees at tt and ``fs_hot_lv``.
     - ``phase_margin``, ``slew_rate`` and the offset rows on the extracted
       block at six corners
     - in place
   * - L2
     - The library's arrays pair their fingers on shared drains, so a
       device of one finger or an odd count cannot be drawn: MB1, MB2, MB5,
       MZA, MZB, Rz, M6 and MBC, and the plan's ``halved_tail`` (9 fingers).
     - low
     - Each such device keeps its total W in twice the fingers at half the
       W. ``halved_tail`` halves the finger W of M5 instead, which halves the
       tail current as half the fingers would, and ``slew_rate`` catches it
       at five of six corners (2.70 V/us at ss_hot_lv).
     - ``make check-sizing``; the fault ``halved_tail``
     - in place
   * - L3
     - ``mirror_ota`` draws the gate strap of its cascodes in met2 across
       the trunk ends of ``s2`` and ``o2``, so those two ports cannot be
       reached from outside in met2, and a stub from them shorts ``n2`` or
       ``o2`` to ``vbnc``.
     - medium
     - The top cell takes ``s2`` on the right cascode's outer source trunk,
       and lifts ``o2`` from its trunk end straight to met3 on a via stack.
       The generator still labels ports that only a via stack reaches.
     - ``lvs`` of ``ota``
     - in place in the top cell
   * - L4
     - The ``vss`` bus of ``cap_miller`` runs in met3 beside its ``ba``
       port, so a met3 wire from ``ba`` outwards crosses it: the first LVS
       of the block found ``vdd`` and ``vss`` shorted through the ``vbp``
       filter.
     - medium
     - ``ba`` of the filter leaves in met4, and the ``vss`` bus in met3 on
       the far side.
     - ``lvs`` of ``ota``
     - in place
   * - L5
     - The rails and their complements were not of equal length. The
       complements' gate buses sit in the middle of each chopper and take
       longer taps: ``p1b`` ran 12.2 um longer than ``p1`` to CH1 and
       ``p2b`` 18.2 um longer than ``p2``, with 56 fF and 58 fF of wiring
       against 40 fF and 53 fF. The skew at CH1 on the block's first
       extraction (Cc of 28 units, reltol 1e-5 in the step bench's deck with
       the rails saved) was 97.7 ps and 119.1 ps for ``p1`` rising and
       falling at tt, 77.9 ps and 104.5 ps for ``p2``, and 107 ps to 133 ps
       at ff_hot_lv, most of it the driver's own (0.108 ns to 0.199 ns on
       the extracted driver).
     - medium
     - ``p1`` and ``p2`` take a U of met3 under their met4 rails whose depth
       ``layout.tcl`` computes from the paths, and the tap of ``p2`` on CH1
       turns back past its pin: each rail and its complement reach CH1 and
       CH2 within 0.1 um (``p1``) and 2.6 um (``p2``) and CH3 at equal
       length. Their wiring still differs (42.3 fF against 56.7 fF for
       ``p1``, 56.2 fF against 58.0 fF for ``p2``), since the complements'
       taps cross the choppers' buses; the offset rows hold with the skew in
       them (C3).
     - The paths that ``layout.tcl`` prints into ``build/ota/ota.log``; the
       offset rows on the extracted block
     - in place
   * - L6
     - The input wires couple to the pair's gate wiring around CH1:
       ``inp`` to ``g1`` 8.2 fF, ``inn`` to ``g1`` 9.4 fF and to ``g2``
       8.1 fF, where they run up beside the pair and cross its gate trunks.
     - low
     - None: a capacitive path of a few fF against 3.8 pF of gate carries
       no DC and only the input's own signal.
     - ``checks/net_wiring.tcl`` on the merged extraction
     - open
   * - L7
     - The datasheet gave 2.5 kohm of source for every row and ``slew_rate``
       with no edge; the loop rows hold only without source, and the rising
       edge fails 4 V/us.
     - medium
     - The datasheet says both.
     - none (text only)
     - in place

The area of the block, 115 970 um2, is about twice what its cells need. The
pair's sixteen rows and the two capacitors set the outline, and the layout
is not compacted.

Tests and runs in place
-----------------------

The repository holds the generators ``guard_ring``, ``mos_array`` and
``pair_cc``, the signed-off cells ``pair_ota``, ``pair_small`` and
``pair_nmos`` with the characterisation of ``pair_ota``, the guard-ring check
``checks/guard_rings.py`` (run by ``make check-rings``, with its tests in
``tests/guard_rings.test.tcl``) and the faults ``opened_ring`` and
``untied_ring``, and the passive cells ``cap_miller``, ``cap_ratio``,
``res_ratio39`` and ``res_unit`` with their characterisation and
``checks/passives.tcl``, the generators ``mirror_cascode`` and ``chopper`` with
their four cells and ``checks/switches.tcl`` and ``checks/injection.tcl``,
the generator ``clock_driver`` with its cell and ``checks/clock.tcl``, the
merge of parallel fingers ``cells/merge_fingers.tcl`` with ``checks/merge_compare.tcl``
and ``bench/expand_fingers.tcl``, the offset-terms study ``bench/offset_terms.tcl``
with ``checks/offset_fit.tcl`` and ``bench/offset_waves.tcl``, and the
OTA's schematic with its
hand analysis, the
sizing check and the static benches in both divider states (see `Coverage by
the OTA schematic`_), and the OTA's layout with ``mos_block``, the wiring
procedures and ``checks/net_wiring.tcl``, signed off on its merged
extraction with the faults ``demod_in_phase``, ``halved_tail`` and
``opened_outer_ring``, and the in-band noise bench ``bench/inband.tcl`` with
its held-chopper comparison. Of the tests and runs in the tables, those of
findings 1 to 23, of R3, of B1 to B3, of B5 to B15, of B17 to B28, of C1 to
C4 and of L1 to L6 exist now.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Added by
     - Part
     - What it adds
   * - OTA design
     - OTA hand analysis, schematic and AC, noise and current benches at
       every corner
     - ``cells/ota/sizing.tcl``, the ``loop``, ``noise`` and ``current``
       benches, ``checks/sizing.tcl``
   * - chopped benches
     - OTA chopped benches: offset Monte Carlo and slew, with the
       demodulator and tail faults
     - The ``offset`` and ``step`` benches, the faults ``demod_in_phase`` and
       ``halved_tail``, the crossings run, the CI budget
   * - in-band noise study
     - The OTA's in-band noise and NEF from ``trnoise`` sources sized on its
       ``.noise`` fit, chopped and with the chopper held
     - ``bench/inband.tcl`` (the ``inband`` bench of ``signoff/ota.toml``),
       ``tests/inband.test.tcl`` with the held-chopper comparison,
       ``doc/ota_noise.rst``
   * - primitives
     - Cascoded mirror, chopper quad and clock driver, signed off and
       characterised
     - ``mirror_cascode``, ``chopper`` and ``clock_driver`` with their
       characterisation benches
   * - next release
     - Gain-40 instrumentation amplifier with a 1 pF sampling array
     - The divider and the sampling array sized from the accuracy that the
       amplifier needs, with their ratio error and sigma stated

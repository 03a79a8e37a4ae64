Design review
=============

quasi-diff reads each RX line of a touch panel with a single-ended charge
amplifier whose positive input is taken from a neighbouring RX line, so the
common-electrode noise arrives at both inputs as common mode. The plan of the
library and of the ``rx_channel`` slice was reviewed before design work started
(the document "Design review of the architecture", findings R1 to R11). Every
finding changed the architecture, and each is listed below with the test or run
that is meant to catch it again.

The figures in the failing cases are those of the review's hand models,
behavioural chains of single-pole amplifiers on the lumped reference panel and
operating-point runs of single sg13_lv devices. None of them comes from a run of
this project.

Status
------

The status column uses these words:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Status
     - Meaning
   * - exists
     - The test or run is in the repository and is executed by ``make test``.
   * - exists on the schematic
     - The test or run is executed by ``make test`` on the schematic
       netlist of the slice, because the slice has no layout yet.
   * - study run
     - The run was made once, outside CI, for the schematic study of the
       slice, and its figures are in that report.
   * - not built
     - The test or run does not exist yet. Its finding is open, and the
       missing row, cell, bench or fault stands in ``signoff/pending``.

The slice and its amplifier exist as schematics with their single-slice
benches (ac, dc, offset, stab, mux), the trim search and the miller_half and
trim_msb_open faults, and their rows are held on the schematic until the
layout exists. The reference panel of fourteen lines and the noise and touch
benches exist, and their rows are held on the schematic in the same way
(report "Fourteen-slice chain study").

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 27 20 14

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - The TX edge is common mode to the chain and reaches a valid channel
       through up to thirteen stages, and a touch shifts its arrival. With
       three touches in one run at T = 2.5 us, channel 14 was 10 % from
       settled while channel 8 was suppressed by only 7.8 dB. With one touch
       and no cancellation the error was still about 2 % at 5 to 7 tau.
     - high
     - Cancellation capacitor CC from RX to the new TXB input, equal to the
       panel's CM (0.6 pF). The touch bench places one touch in each segment.
     - touch bench, rows ``settling`` and ``touch_match``
     - exists on the schematic: one touch in each of three segments, and
       CC of 0.6 pF in the slice. At T = 2.6 us settling is at most 0.42 %
       at the locked corners and 0.51 % at the crossings
   * - R2
     - In reset each RX line followed the one before it. A step 200 ns before
       the reset switch opened left channel 8 at -90 mV, which CF then
       multiplies by about nine. An RMS taken over the integration phase only
       read 27 dB where the whole-period figure was 6.4 dB.
     - high
     - While RST is high every positive input is on VREF, so each line resets
       in one follower time constant. Landing times are spread over the whole
       period with one exactly at the reset opening, and the worst one is
       gated.
     - noise bench, rows ``suppression`` and ``suppression_rms``
     - exists on the schematic: the decoder forces VREF in reset, and the
       noise bench spreads K landings over the period with the first at the
       reset opening, which is the worst landing at every corner
   * - R3
     - At T = 10 tau the RMS over integration read 7.4 dB for channel 8, while
       a step at the start of integration left it only 1.7 dB below
       channel 1.
     - medium
     - The binding row takes the worst landing time and the RMS figure is a
       stretch row. Because the window between settling and suppression is
       about 1.6 to 1 in T over tau, tau must stay within about +/-20 % over
       the corners.
     - noise bench at the three corners; tau at each corner in the
       pre-layout study
     - exists on the schematic: ``suppression`` gates the worst landing and
       ``suppression_rms`` is a printed stretch row. The measured window is
       about 1.4 to 1 at each corner and 1.24 to 1 over the corners with
       IBIAS at its ends
   * - R4
     - With the trim unit a fixed fraction of the tail, gm/Id of the pair was
       24.4 at ss_cold and 16.9 per volt at ff_hot. An LSB of 0.6 mV at
       ff_hot shrank to 0.42 mV at ss_cold, a range of +2.9 to -3.3 mV against
       a median worst sample of 3.57 mV at sigma 1.5 mV.
     - high
     - Untrimmed sigma of at most 0.75 mV (about 40 um2 of gate for each pair
       device and 45 um2 for each mirror device), or a trim unit that tracks
       gm1 through a replica. The search stays inside codes 0 to 15 and
       reports an end code.
     - offset bench, 40 samples at the three corners, row
       ``offset_trimmed``; unit test of the search at both ends of the range
     - exists on the schematic: ``offset_trimmed`` over 40 samples at the
       three corners in ``signoff run signoff/rx_channel.toml``, and
       ``tests/trim.test`` for codes 0, 15 and 8. The slice's pair is
       ``pair_n_rx`` (320 um2 a side).
   * - R5
     - NMOS gm/gds at ff_hot was 23 to 39 at L = 2 um, so an amplifier of
       devices a few microns long gave 62 dB at ff_hot and 61.4 dB at the ss,
       85 degC crossing.
     - high
     - NMOS pair with a PMOS mirror load and a PMOS common-source output. NMOS
       gain devices of about 10 um or longer with at least 0.45 V across them
       (VREF about 0.6 V), and a cross-coupled PMOS load as the fallback.
       Gain is checked on the schematic before layout. The ``amp_area``
       stretch row is expected to be missed.
     - ac bench, row ``dc_gain``; schematic gain at ff_hot and at the ss,
       85 degC crossing
     - exists on the schematic at the three corners; the ss, 85 degC
       crossing is in the schematic study of the slice
   * - R6
     - With CF of at least 2.9 pF and 2 pF more on OUT, a 6 uA tail gave a
       first-stage gm of 49 uS and at best 45 degrees of phase margin at a
       unity-gain frequency of 5 MHz.
     - high
     - Tail current of 11 uA and second stage of 23 uA, which gave about
       70 degrees in the same model. The current budget sums to 38.5 uA
       against the 42 uA limit.
     - ac and dc benches, rows ``ugf``, ``phase_margin`` and ``iq``
     - exists on the schematic. The slice uses a 9 uA tail and a 22 uA
       second stage (S5 below).
   * - R7
     - In reset the path from VREF to RX[14] was fourteen slices in cascade.
       A slice at the planned 2 dB limit gave 28 dB of peaking and 349 %
       overshoot at RX[14].
     - medium
     - Reset puts every positive input on VREF, so no chain forms in reset.
       The peaking limit of one slice is 1 dB in both phases.
     - stab bench, rows ``reset_peaking`` and ``integrate_peaking``; noise
       bench for steps carried from one cycle to the next
     - exists on the schematic: the stab rows, and the noise bench, whose
       landings in reset show the carry-over of a step into the next cycle
   * - R8
     - With RST open, RX saw only capacitors and off switches, so leakage set
       the operating point. A stand-in amplifier railed at ss_cold for VREF
       of 0.45 to 0.75 V, and the peaking then read near 0 dB.
     - medium
     - 1 GOhm from OUT to RX sets the operating point (a pole near 53 Hz).
       The bench prints OUT - VREF and stops with an error above 20 mV.
     - stab bench
     - exists on the schematic, with a 1 GH inductor in place of the
       resistor (C5 below)
   * - R9
     - An over-compensated amplifier with 83 to 97 degrees of phase margin
       kept 60.7 to 69.3 degrees with half the Miller capacitor, so the
       ``miller_half`` fault would not fail its gate.
     - medium
     - Nulling resistor of about 1/gm2 and a phase margin of 60 to 75 degrees
       at the worst corner. The patch is tried on the schematic before
       layout, and a fault that the design masks stays a listed miss.
     - planted fault ``miller_half``, gate ``spec:phase_margin``
     - exists on the schematic: the patch takes the phase margin to 26 to
       34 degrees at the three corners, and ``signoff run`` catches it
   * - R10
     - The mirror's ratio list and the capacitor array's weight list change
       the pin count, so one xschem symbol could not serve both the bias
       mirror and the five-output trim mirror, and one subcircuit name would
       carry two pin lists.
     - medium
     - One symbol for each arity in use, with scalar parameters only. Ratios
       and weights come from repeated unit instances, and the subcircuit
       carries the parameter-encoded name of the Magic cell.
     - LVS of every size case of ``tests/cases/primitives.tcl`` in
       ``signoff run signoff/primitives.toml``
     - exists for the mirror, pair, transmission-gate and capacitor array cases, which
       match in ``signoff run signoff/primitives.toml`` and in the kit's
       KLayout deck through ``make lvs-klayout``. The capacitor arrays
       have one arity for each group count in use (``cap1``, ``cap5``),
       and the netlist build repeats each group's unit to its weight.
       The guard-ring cases hold no device, which the sign-off's LVS
       refuses, so they stand in ``signoff/pending`` and
       ``checks/rings.py`` runs on them instead.
   * - R11
     - The planned CI items summed to 34 minutes before the faults, and the
       faults that re-run rows on a rebuilt copy added about 33 minutes, 67
       in all on two cores.
     - medium
     - Noise and touch are separate benches and each fault has its own line
       in the time table. Measured times replace the estimates once the
       slice is extracted. The remedy for an overrun is now the rule of
       case S4 below.
     - the CI run's own timing, recorded in ``doc/``
     - exists: ``doc/ci_times.rst`` holds the measured times of a CI run on
       two cores and of single chain runs. The extracted chain is not timed,
       because the slice has no layout

Second review of the plan
-------------------------

A second review of the plan raised four cases that the findings above do not
cover. Each has a rule that a bench or document must follow, and a row in
``signoff/pending`` until that bench exists. The figures of the chain benches
named below are in the report "Fourteen-slice chain study".

.. list-table::
   :header-rows: 1
   :widths: 5 30 33 12 20

   * - Case
     - Failing case
     - Rule
     - Status
     - Pending row
   * - S1
     - Trimming CF also moves tau. With cap_cmim 10 % high, the CF code that
       restores the charge gain lowers beta by about 9 % and raises tau as
       much, so T/tau falls from 4.96 to 4.5 and settling reaches 1.1 %. The
       noise and touch benches never ask for the trimmed code.
     - The noise and touch benches run at the CFT code that the calibration
       finds at each corner, and print the charge-gain error left after
       trimming, so the trim range is checked too.
     - exists on the schematic: both chain benches run the calibration's CF
       search on a fixture of their own and print ``cf_error_pct`` (at most
       1.5 %)
     - none
   * - S2
     - A touch leaves a false signal in the channels after it. For a chain of
       single-pole stages it is (x^n/n!) e^-x of the touch signal with the
       opposite sign, where x = T/tau. For n = 4 and x = 5 that is 17.5 %, and
       no bench reports it.
     - The touch runs print the signal at T of every untouched valid
       channel. The datasheet gives these coefficients at each corner
       together with the correction that the host applies.
     - exists on the schematic: the touch bench prints ``crosstalk_pct``,
       and the coefficients at each corner are in the chain study
     - none
   * - S3
     - IBIAS has no tolerance, although tau depends on it and its window
       leaves about +/-3 % for IBIAS.
     - The operating range and the datasheet state the IBIAS tolerance. The
       touch bench runs at its low end and the noise bench at its high end,
       at the corners where tau is slowest and fastest.
     - exists on the schematic: rows ``settling_ibias_low`` (ff_hot, 0.95)
       and ``suppression_ibias_high`` (ss_cold, 1.05)
     - none
   * - S4
     - The estimates already sum to 57 minutes, so the time rule applies, and
       its remedy (fewer panel sections, fewer landing times) changes the
       specified panel. A binding row could then pass in CI and miss on the
       specified panel.
     - Every binding run keeps eight panel sections and at least eight
       landing times. Time is saved in the planted-fault runs instead, each
       of which stops at the first corner where its gate fails.
     - the panel and landing rule exists: the chain benches use the
       eight-section panel and refuse fewer than eight landings. The faults
       do not yet stop at their first failing corner
     - ``quasi_diff:case:ci_time_panel``

Review of the bias change
-------------------------

The change for S1 to S4 (PTAT reference, chain benches at the calibrated CF
code, crosstalk, the CI rule, RC extraction, multi-row mirrors) was reviewed
once more, with S5 from the study made while fixing S3. The rows below name the
run that covers each finding on the slice schematic. The figures of those runs
are in the report "Channel slice schematic study", and
the sign-off figures come from ``signoff run signoff/rx_channel.toml``, whose
rows are held on the schematic until the layout exists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - Finding
     - Failing case
     - Design and run
     - Status
   * - S5
     - The pair of R4 (W = 4 um, L = 10 um) ran at 6.8 per volt, a gm1 of
       37.6 uS, where 80 to 90 uS was assumed.
     - The pair is 32 um by 10 um a side at 4.5 uA, about 75 uS at tt. Cc is
       2.5 pF at mid code with a 14 kOhm nulling resistor, and the output
       device runs at about 390 uS. Rows ``dc_gain``, ``ugf`` and ``phase_margin`` of the ac
       bench at the three corners, and the crossings run of the study.
     - exists on the schematic
   * - C1
     - At VREF = 0.6 V the tail of the R4 pair kept 0.12 to 0.16 V and lost
       8 to 25 % of its current.
     - VREF is 0.65 V and the wide pair leaves the tail about 0.32 to 0.41 V.
       The dc bench prints ``tail_err_pct``, and the project's row
       ``tail_error`` holds it within 3 % at the three corners. The crossings
       are in the study.
     - exists on the schematic
   * - C2
     - With cap_cmim at 1.1 and 0.9 and IBIAS at its ends, the tau ratio was
       1.77 against a window of 1.63.
     - The Miller capacitor is trimmed with the same CFT code as CF. The tau
       table of the study at mid and calibrated CF code, with IBIAS at 0.95,
       1 and 1.05, and with a gm-referenced bias.
     - study run: with the Miller capacitor trimmed with CF the tau ratio is
       1.176 at the calibrated code (1.356 without the trim), under 0.9 of
       the single-pole window. The chain's own window, measured with the
       chain benches, is 2.29 to 2.84 us over the corners with IBIAS at its
       ends, and T = 2.6 us lies inside it
   * - C3
     - The IBIAS rows were placed at the corners where tau is shortest and
       longest the wrong way round.
     - The study names the corners of the longest and the shortest tau.
     - study run: among the locked corners tau is longest at ff_hot and
       shortest at ss_cold, which the chain's settling and suppression edges
       confirm. The two IBIAS rows are placed there and met on the
       schematic
   * - C4
     - With PTAT bias the LSB ratio between ff_hot and ss_cold widened, so
       seven LSBs covered only 3.2 sigma.
     - The trim unit is a 1 to 35 PMOS division of one bias unit into a trim
       mirror of 0.6 um by 10 um units. The LSB is 0.31 mV at ss_cold and
       0.58 mV at ff_hot, and seven LSBs at ss_cold cover 3.7 sigma of the
       untrimmed offset (sigma 0.29 mV). The offset bench prints ``lsb_mv``
       and the offset at code 8 over 40 samples at the three corners, and
       ``offset_trimmed`` is gated on every sample.
     - exists on the schematic
   * - C5
     - Gate leakage through 1 GOhm put OUT 43 and 253 mV away from VREF.
     - The stab bench uses a 1 GH inductor from OUT to RX, prints
       ``out_vref_mv`` and stops with an error above 20 mV. Rows
       ``reset_peaking`` and ``integrate_peaking``.
     - exists on the schematic
   * - W1
     - The window depends on the damping of the integrate loop.
     - The study prints the integrate-loop phase margin on one panel line
       (``benches/study/loop.sp``).
     - study run: 101 to 104 degrees at every corner and crossing. The
       measured window of each corner is 1.38 to 1.41 in T
   * - W2
     - With the phase-margin row at unity gain the integrate loop is close to
       single-pole, so the window is about 1.33.
     - The study compares the tau spread with 1.33 and with 0.9 of it.
     - study run: 1.176 at the calibrated code and 1.194 at mid code, both
       under 1.20. The chain's edges spread by 5 to 7 % over the locked
       corners
   * - W3
     - A 1 um by 2 um reset switch peaked up to 10.7 dB in reset.
     - The reset switch is 8 um by 16 um, and a 3.9 pF Miller branch with a
       41 kOhm rppd and its own 8 um by 16 um switch is closed while RST is
       high. With 10 kOhm the branch left 0.995 dB at ss_cold at VREF =
       0.65 V, and with 27 kOhm 0.925 dB at the crossing of ss transistors
       with bcs passives, so its resistor was raised twice. Row
       ``reset_peaking`` of the stab bench.
     - exists on the schematic
   * - W4
     - 3 to 5 mV of systematic offset in each slice moved OUT of channels 8
       and 14 by up to 0.38 V.
     - The output device (74.4 um by 1 um) is sized against the load
       (30 um by 2 um) so that its gate sits at the load's diode voltage at
       the design currents, and its width was set on the schematic for zero
       offset at tt. The offset bench prints the offset at code 8 over 40
       samples at the three corners.
     - exists on the schematic
   * - P1
     - A constant 1 uA IBIAS fails the ugf row at ff_hot and the
       phase-margin and suppression rows at ss_cold.
     - The README states the PTAT reference, its tolerance and the rows a
       reference 5 % off fails.
     - README, section Channel slice

Review of the layout change
---------------------------

The review of the layout change (findings L1 to L5) was made when the slice was
planned as one column of dense cells. Cases L4 and L5 bind the mirror and pair
generators and are covered as follows. The size figures are those of
``doc/sizes.rst``, which names the commit that measured them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - Finding
     - Failing case
     - Design and run
     - Status
   * - L4
     - The area estimate counted MIM plate, not footprint. The first mirror and
       pair generators drew the slice's pair and four mirrors in 25,950 um2,
       with 9.5 % of the bias mirror's box and 20.5 % of the pair's as active
       gate.
     - The mirror and the pair draw shared-diffusion rows with one dummy
       finger at each row end, rails only for a row's own nets and straps to
       one side. ``python3 doc/sizes.py`` measures box, aspect ratio, drawn and
       active gate and MIM plate on the built GDS, and prints the project's
       goals (35 % active gate, 8,000 um2 for the five cells of the slice,
       aspect ratio at most 4). ``tests/test_sizes.py`` checks the
       measurement against hand-computed layouts.
     - exists for the primitives: the five cells of the slice measure
       7,794 um2 together in the centre-column placement. Missed goals stand
       in ``signoff/pending``. The area figures of ``rx_amp`` and
       ``rx_channel`` wait for their layouts
   * - L5
     - The extraction gives the models no diffusion length or well proximity,
       so a pair without dummies passes ``pair_offset`` and ``mirror_ratio``.
     - ``checks/surroundings.py`` on the built GDS of every mirror and pair
       case: each active gate has a gate on both sides at the row's spacing,
       the same diffusion beside and beyond it as every other active gate of
       its cell, for PMOS the same distance to the NWell edge (1 um or
       more counts as far), and the same area of every metal layer over
       it. The dummy gates at each row end, the full dummy rows and the
       dummy total must be those of the case. Full dummy rows stay the
       default below L = 1 um.
     - exists: run by ``make test``. ``tests/test_surroundings.py`` removes
       one end dummy from a copy of the built ``pair_n_rx`` layout and the
       outer of two from a copy of ``pair_n_ends_min``, cuts a rail back
       over part of a copy of ``mirror1_p_load``, and draws unequal
       distances and metal in both orders, a cell with no matched group and
       a missing and a garbled GDS, and each must fail

Review of the floorplan and centroid change
-------------------------------------------

The review of the floorplan and centroid change (findings F1 to F5) followed a look at
the built cells of the slice, which found the bias mirror wider than the column and
three mirrors whose copies stood far from their inputs. Cases F2 and F3 bind the mirror
generator and are covered as follows. F5 binds the schematic benches. F1 and F4 wait
for the layouts of ``rx_amp`` and ``rx_channel``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - Finding
     - Failing case
     - Design and run
     - Status
   * - F2
     - One unit a row is the only row of the bias mirror that fits 100 um,
       and 33 such rows measure 85.5 x 60.7 um with 25.4 % active gate
       against the 35 % goal.
     - The bias mirror keeps eleven rows of three units and is turned in the
       slice to run along the stack of arrays, so its 22 um height is its
       width across the column. ``python3 doc/sizes.py`` measures it on the
       built GDS.
     - exists for the primitives: ``mirror3_n_bias`` measures 167.0 x 22.0 um
       with 36.0 % active gate in ``doc/sizes.rst``. The slice's box waits
       for the layout of ``rx_channel``
   * - F3
     - The trim mirror in twelve rows of two units had no centre column, so
       its input and LSB stood a whole unit pitch apart, and a rule against
       the cell's centroid passed that at its limit. Rows filled in reading
       order put the input and the LSB two pitches apart with three columns.
     - The mirror generator stacks the odd units in a centre column around
       the input, refuses a row count that leaves none, and keeps the tap
       strip out of the stack. ``checks/centroid.py`` holds each output's
       gate centroid within a quarter unit pitch of its input's along the
       rows and one row pitch across them, on every mirror and pair case.
     - exists: run by ``make test``. ``tests/test_centroid.py`` draws cases
       just past each limit in both directions, two outputs at unequal
       distances in both orders, swapped IN and OUT1 labels and a missing,
       garbled and wrong-top GDS, and compares the built bias mirror with a
       hand calculation. On the GDS of commit 0cf32c7 ten of sixteen
       mirror cases fail it, and at d04cc53 every case passes
   * - F5
     - The bottom plates on OUT load the Metal4 shield with 0.40 to 0.51 pF,
       which the plan had put at a third of that. It adds 8 to 10 % to the
       load of OUT and costs about 2 degrees of phase margin at ff_cold_low.
     - Every schematic bench of the slice (ac, dc, offset, stab, mux, the
       chain benches for each slice and their calibration fixture,
       ``cal/calibrate.tcl`` and the gm, tau and trim-code study decks)
       carries 0.5 pF from OUT to ground until the extraction holds the
       shield. TXB is driven by a source in every bench, so its 26 fF
       changes nothing there. With the
       load the phase margin fell to 61.9 degrees at ff_cold_low, under the
       62 degrees kept before the layout adds its own load, so the Miller
       units were lengthened with the CF units to 8.79 by 9.16 um, which
       gave 63.8 degrees (report "Channel slice schematic study", section
       Shield load on OUT).
     - exists on the schematic: the load is part of every bench that
       ``signoff run signoff/rx_channel.toml`` runs. The test on the
       extracted slice, its phase margin at every corner and crossing,
       waits for the layout of ``rx_channel`` and stands in
       ``signoff/pending``

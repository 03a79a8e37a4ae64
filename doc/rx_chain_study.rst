Fourteen-slice chain study
==========================

Fourteen ``rx_channel`` slices were simulated on their schematic netlists
on the reference panel of fourteen RX lines, in both subframes of the scan.
The study measured the window of integration times between the settling and
suppression rows at each locked corner, chose the scan timing, and ran the
two chain benches at that timing at the locked corners, at the ends of the
IBIAS tolerance and at the crossings of the operating range. Every
simulation below ran on the schematic. The window runs were made at commit
421818f, with the scan timing of the table below apart from T, and the runs
at T = 2.6 us at commit 31d7f79, after the CF units, the Miller units, the
shield's load and the step control of the chain benches changed (sections CF
trim range and Operating point and step control).

Reference panel
---------------

``benches/panel.sp`` holds the panel's values once, as parameters, and three
subcircuits built from them. ``panel_rx`` is one line of eight RC sections.
``panel`` places fourteen lines under one TX line and couples each section
of a line to the same section of its neighbours, so the end lines have one
neighbour and the inner lines two. ``panel_line`` is one line with its
neighbours held at fixed nodes, for the benches of one slice.

======================================== ============================
Element                                  Value
======================================== ============================
line resistance                          8 kOhm in 8 sections
CP to AC ground                          20 pF, 2.5 pF a section
CD to the common electrode               5 pF, 0.625 pF a section
CM to the TX line, far end               0.6 pF
coupling to each neighbour               1 pF, 0.125 pF a section
touch                                    CM lowered by 0.06 pF
======================================== ============================

The 0.06 pF that a touch takes away from CM is drawn from the far end to a
node of its own (TXU). TXU follows TX on an untouched line and holds still on
a touched one, so a touch can move from line to line within one transient.
The touched line keeps its total load, as it would with the finger taking
that charge to ground. The panel values are held by ``tests/chain.test``
(panel-8.1 to panel-8.4).

Scan timing
-----------

One set of durations serves every corner. A cycle starts when RST rises.

=============================== ========= =====================================
Phase                           Duration  Event at its end
=============================== ========= =====================================
reset                           1.5 us    RST falls, the reset switch opens
non-overlap                     20 ns     SEL moves from 00 to the subframe's code
non-overlap                     20 ns     TX rises (10 ns edge)
integration T                   2.6 us    OUT is sampled
non-overlap                     20 ns     RST rises, SEL returns to 00
=============================== ========= =====================================

The period is 4.16 us. While RST is high the slice's decoder puts every
positive input on VREF whatever SEL says, so SEL only has to reach the
neighbour's code after the reset has opened. TX returns to 0 V 20 ns after
RST has risen, so its falling edge is absorbed by the reset. A first timing
with a 1 us reset and the falling edge 0.25 us into it (commit 421818f, touch
bench at tt, T = 3.4 us) carried 2.8 % of a touch into the channel of the next
segment, because the reset had only 0.75 us to clear the edge. With the
timing above the carry-over is under 0.02 %.

Chain benches
-------------

Both benches include ``benches/chain.sp``, which holds the scan timing, the
fourteen slices as one subcircuit, each slice's 0.5 pF of shield load on OUT,
and a calibration fixture. The fixture is the circuit of
``cal/calibrate.tcl`` (a 0.6 pF test capacitor into RX and a 1 GH path across
CF), and ``cal/cf.ngspice`` runs the calibration's CF search on it with the
search of ``cal/trim.ngspice``. The code found is applied to every slice, so
each run is made at the code that the calibration finds for the netlist and
corner it simulates. Both benches print it with ``cf_error_pct``.

``benches/noise.sp`` runs each subframe as one transient of K + 1 cycles
with TX held. Sample 0 sees no step. The step read by sample m lands
(m - 1)/K of a period after the reset opening of its cycle, or a period
earlier where that would not be before the sample, so the first lands exactly
at the reset opening and the others are spread evenly over the period. Steps
alternate in sign. The control section writes the corners of the K steps
into a PWL source, so that each corner is a breakpoint. The deck refuses K
under eight.

``benches/touch.sp`` runs each subframe as one transient of two chains on
panels of their own, an untouched reference chain and a chain with one touch
in each of three segments (conventional, nearest and farthest valid
channel), the reset held open for 4T in each segment. The touch signal is the
difference of the two chains' outputs at the same time points.

CF trim range
-------------

CF is 18 fixed units with trims of 1, 2 and 4 units, and CC is 5 units of the
same array (``cap5_cf_dense``). The units are 8.79 um by 9.16 um, 122.2 fF on
the schematic at tt, and the target CF is 2.66 pF. The code position in the
table is the unit count that would meet the target exactly, less the 18 fixed
units, read from the code and cf_error_pct of the run. Commands:
``tclsh cal/calibrate.tcl -netlist build/netlist/rx_channel.spice -corner X``
at commit c479225 (8.79 um square units, 117.3 fF) and at commit f038fca.

=========== ========================== ======================================
Corner      Square units, c479225      8.79 x 9.16 um units, f038fca
            CFT   cf_error (%)         CFT   cf_error (%)   Code position
=========== ===== ==================== ===== ============== =================
tt          5     -1.45                4     -1.11          3.76
ss_cold     3     -1.74                2     -0.98          1.80
ff_hot      7     +0.58                6     +0.57          6.14
ss_hot      3     -1.80                2     -1.04          1.79
ff_cold_low 7     +0.63                6     +0.62          6.15
ff_hot_low  7     +0.57                6     +0.56          6.13
sf          5     -1.45                4     -1.11          3.76
fs          5     -1.45                4     -1.11          3.76
tt_wcs      3     -1.77                2     -1.00          1.80
tt_bcs      7     +0.61                6     +0.59          6.14
=========== ===== ==================== ===== ============== =================

With the square units the fast corners needed 7.1 codes and stopped at the top
of the range. The weights alone cannot centre the range, because the array's
point-symmetric grid holds at most two groups of odd count, and the trims of
1 unit and CC of 5 units are already two, so the fixed part must be even. With
18 fixed units the codes run from 2.6 to 7.2 positions, and with 20 from 0.6 to
5.2. The unit was therefore lengthened by 4.2 %, which moves the positions to
1.79 to 6.15. Its plate (9.99 by 10.36 um) stays narrower than the 10 um at
which M5.f asks for 0.6 um of Metal5 spacing, so the array keeps the 0.24 um
spacing and measures 78.2 x 65.3 um. The Miller array takes the same unit
(report "Channel slice schematic study", section Shield load on OUT). By
hand, 2.66 pF over the unit's 122.2 fF (1.5 fF/um2 of area and 0.04 fF/um of
edge, 1.1 and 0.9 times that with wcs and bcs capacitors) is 19.79, 21.77
and 24.18 units, positions 1.79, 3.77 and 6.18 against the 1.80, 3.76 and
6.14 that the calibration found at ss_cold, tt and ff_hot.

Extraction only adds capacitance across CF, so it moves every position down.
The estimate is the extracted array's own share from the primitives' sign-off
run at commit 2dd4574 (its 18-unit group reads 2217.5 fF against 2199.8 fF on
the schematic, 17.7 fF more, and each trim group 0.9 % more), the
extracted reset switch (4.4 fF from RX to OUT in ``tgate_reset_bare``), and
20 fF for the RX wiring beside OUT, taken as 200 um of minimum-spaced Metal2 to
Metal4 at 0.1 fF/um for a route that the floorplan keeps within the 100 um
column above the arrays. The sum, about 44 fF or 0.36 of a code, puts the slow
corners at 1.44, still code 1, and they would reach code 0 only with 1.3 codes
(160 fF) added, 3.6 times the estimate. The fast corners fall from 6.15 to
5.8 and keep code 6. Mismatch of the 24 units (1 % over the square root of the unit area in
um2, 0.02 % for the group) and the temperature coefficient of cap_cmim
(0.05 % over the range) move the positions by less than 0.01 of a code.

Measured window
---------------

Commands: ``signoff sim signoff/rx_channel.toml noise --at
t_int=2.0u,...,3.2u`` and the same for touch, at each corner. The tables give
the worst settling of the six touched channels and the least suppression of
the fourteen valid channels (always channel 8 or channel 7, the nearest).

=========== ======= ======= ======= ======= ======= ======= =======
Settling    2.0 us  2.2 us  2.4 us  2.6 us  2.8 us  3.0 us  3.2 us
(%)
=========== ======= ======= ======= ======= ======= ======= =======
tt          1.53    0.94    0.57    0.34    0.20    0.11    0.06
ss_cold     1.37    0.84    0.52    0.31
ff_hot      1.75    1.10    0.68    0.42
ff_hot 0.95         1.25    0.78    0.48
=========== ======= ======= ======= ======= ======= ======= =======

============== ======= ======= ======= ======= ======= ======= =======
Suppression    2.0 us  2.2 us  2.4 us  2.6 us  2.8 us  3.0 us  3.2 us
(dB)
============== ======= ======= ======= ======= ======= ======= =======
tt             14.36   12.34   10.59   9.04    7.70    6.53    5.53
ss_cold                        9.83    8.35    7.06    5.97    5.01
ff_hot         15.80   13.48   11.62   9.98    8.55    7.31
ss_cold 1.05                   9.19    7.76    6.53    5.48
ff_hot 1.05                    10.92   9.34    7.96    6.76
============== ======= ======= ======= ======= ======= ======= =======

The edges below are interpolated between the two runs on either side of the
limit, on a logarithmic scale for settling. The suppression edge of ff_hot is
extrapolated from 2.8 and 3.0 us.

================ ================ ==================== =======
Corner           Settling edge    Suppression edge     Ratio
================ ================ ==================== =======
tt               2.18 us          3.05 us              1.40
ss_cold          2.13 us          2.94 us              1.38
ff_hot           2.24 us          3.16 us              1.41
ff_hot, 0.95     2.29 us
ss_cold, 1.05                     2.84 us
================ ================ ==================== =======

Each corner's own window is about 1.4 to 1 in T, wider than the 1.33 of the
single-pole behavioural chain, because the transistor loop is close to single
pole (the integrate loop's phase margin is 102 to 104 degrees on one panel
line) while the distributed line delays settling and suppression alike. The
spread between corners is small: ff_hot is the slowest corner and ss_cold the
fastest, as the schematic study's tau table found, and their edges differ by
5 to 7 %. The window common to the three corners is 2.24 to 2.94 us (1.31),
and 2.29 to 2.84 us (1.24) with IBIAS at its ends. T = 2.6 us lies inside it,
13 % above the latest settling edge and 9 % below the earliest suppression
edge. It lies on the long side of the centre because an extracted amplifier
is expected to be slower, which moves both edges to longer T. The Miller
capacitor is already trimmed with the CFT code (report "Channel slice
schematic study"), and no further remedy was needed.

Figures at T = 2.6 us
---------------------

Commands: ``signoff run signoff/rx_channel.toml`` for the locked corners and
the IBIAS rows, and ``signoff sim benches/study/chain.toml noise touch
--corner ...`` for the crossings, both at commit 31d7f79 (the CF and Miller
units of 8.79 by 9.16 um, the shield's load on OUT, the touch bench with its
reference chain and the noise bench at 50 ns). Suppression and its RMS (over
the eight landings) are the least of the fourteen valid channels, settling
the worst of the six touched channels, match the worst of the four.

=============== ==== ========== ============ ========== ========== ========
Corner          CFT  cf_error   Suppression  RMS        Settling   Match
                     (%)        (dB)         (dB)       (%)        (dB)
=============== ==== ========== ============ ========== ========== ========
tt              4    -1.11      9.08         14.00      0.34       0.008
ss_cold         2    -0.98      8.39         13.26      0.30       0.007
ff_hot          6    0.57       10.03        15.01      0.41       0.009
ss_cold, 1.05   2    -0.98      7.79
ff_hot, 0.95    6    0.57                               0.48       0.010
ss_hot          2    -1.03      10.67        15.65      0.52       0.009
ff_cold_low     6    0.62       7.75         12.62      0.22       0.007
ff_hot_low      6    0.56       10.13        15.12      0.42       0.009
sf              4    -1.11      9.24         14.17      0.36       0.008
fs              4    -1.11      8.93         13.84      0.32       0.008
tt_wcs          2    -1.00      9.00         13.90      0.35       0.008
tt_bcs          6    0.59       9.13         14.07      0.33       0.008
ss_cold_bcs     6    0.62       8.50         13.42      0.27       0.008
ff_hot_wcs      2    -1.03      9.89         14.82      0.43       0.009
=============== ==== ========== ============ ========== ========== ========

Every binding row is met at every corner and crossing, and both IBIAS rows
at their corners. The RMS stretch row (13.1 dB) is met everywhere but at
ff_cold_low (12.62 dB). The earlier runs at commits 43cdf1b to 453e890, with
square units and without the shield's load, read within 0.1 dB and
0.02 points of these figures at the corners that both hold. With 32 landing
times, at those commits, the least suppression was within 0.05 dB of the
eight-landing figure, so the landing at the reset opening is the worst one
with either count.

The conventional channel's largest error is 184 to 188 mV for the 0.1 V step,
against 0.1 V times CD over CF (188 mV), and the conventional channel's touch
signal is 25.4 to 28.5 mV, against 0.06 pF times VDD over CF (25.7 to
28.4 mV at the target CF of 2.66 pF, before the CF error that the trim
leaves).

Crosstalk
---------

A touch reaches the channels after it along the scan direction as a signal of
the opposite sign. The coefficients below are the signal at T of an untouched
valid channel n places after the touched one, in per cent of the touched
channel's own signal, from the touch runs at T = 2.6 us (first subframe; the
second gives the same figures mirrored within 0.05 points). The rows for n of
1 to 6 come from the touch on channel 8, those for n of 7 to 13 from the
touch on channel 1.

====== ======= ======= ======= ======= ======= ======= =======
n      1       2       3       4       5       6       7
====== ======= ======= ======= ======= ======= ======= =======
tt     -2.19   -5.33   -8.99   -12.00  -13.56  -13.14  -12.02
ss     -1.94   -4.80   -8.27   -11.28  -13.02  -12.91  -12.09
ff     -2.54   -6.05   -9.95   -12.93  -14.18  -13.32  -11.82
====== ======= ======= ======= ======= ======= ======= =======

====== ======= ======= ======= ======= ======= =======
n      8       9       10      11      12      13
====== ======= ======= ======= ======= ======= =======
tt     -9.90   -7.59   -5.46   -3.72   -2.41   -1.46
ss     -10.19  -8.00   -5.90   -4.12   -2.74   -1.70
ff     -9.42   -6.98   -4.85   -3.19   -1.99   -1.16
====== ======= ======= ======= ======= ======= =======

A touch on a channel reaches the channel before it through the lines'
coupling only, +0.16 to +0.21 %, and the channels further back by less than
0.03 %. The host removes the crosstalk by a lower-triangular deconvolution
along the scan direction: with the coefficients c(n) of the table, the
touch of channel k is the reading of channel k less the sum over the earlier
channels j of c(k - j) times their touches, taken in scan order.

Hand checks
-----------

Command: ``tclsh checks/chain_hand.tcl`` on the committed runs of
``tests/cases/chain_hand`` (see its README), which ``tests/chain_hand.test``
runs. The runs hold every line at 1 Ohm and drop the coupling, where a chain
of identical single-pole loops is exact. tau is 395.7 ns from the tau deck
on the same lumped line at tt and code 4, and the integrate loop's phase
margin there is 91.1 degrees.

=========================== ========== ========== ===================
Figure                      Bench      Hand       Limit
=========================== ========== ========== ===================
suppression, channel 8      9.06 dB    9.14 dB    within 2 dB
crosstalk, n = 1            -1.11 %    -0.93 %    order only
crosstalk, n = 2            -3.33 %    -3.05 %    order only
crosstalk, n = 3            -7.05 %    -6.68 %    within 1.1 times
crosstalk, n = 4            -11.26 %   -10.95 %   within 1.1 times
crosstalk, n = 5            -14.42 %   -14.36 %   within 1.1 times
crosstalk, n = 6            -15.16 %   -15.70 %   order only
=========================== ========== ========== ===================

The suppression hand value is 20 log10(P(1, x)/P(8, x)), with P the
regularised lower incomplete gamma function and x the time from the middle
of the step's edge at the reset opening to the sample, over tau (x = 6.65).
The crosstalk hand value is (x^n/n!) e^-x / (1 - e^-x), with x counted from
the middle of the TX edge (x = 6.56).

The crosstalk of n = 3 to 5 meets the hand value within 6 % (ratios 1.056,
1.029 and 1.004), so it is held within 1.1 times. Nearer and farther, the
ratios are 1.196 (n = 1), 1.090 (n = 2) and 0.966 (n = 6), and those
channels are held to the order of the hand values only. The hand value
changes by x/(n + 1) from one channel to the next, so it rises up to
n = 6 here. Wherever that factor is 1.05 or more (or 1/1.05 or less), the
magnitudes of the two neighbours must rise (or fall) in the same way with
the same sign. All five neighbour pairs of n = 1 to 6 are held on the
committed runs. With the crosstalk of channels 12 and 13 swapped, the
ratios become 1.317 and 0.784 and the order falls from n = 4 to 5, which
fails.

Operating point and step control
--------------------------------

The fifteen slices' operating point failed in gmin and source stepping in
three runs of the study (ss_cold with the fixture's reset closed, the lumped
panel at tt, and the tt_wcs crossing). The fixture now keeps its reset open
throughout, ``benches/chain.sp`` puts 100 GOhm from every node to ground and
starts every line and output at VREF with a node guess, and each bench stops
with an error when a transient ends early. A failed run had read as a
suppression of 0 dB before that guard. The shunt draws about 6.5 pA at
VREF, against tens of pA of gate leakage.

The samples are breakpoints of marker sources, and the step is limited to
100 ns between them in the touch bench and 50 ns in the noise bench. At commit 421818f (tt, T = 3.4 us, first subframe) the
least suppression was 4.5981 dB with this limit and 4.6002 dB with a 5 ns
limit, and the conventional error 185.62 and 185.75 mV, while the run took
91 s against 278 s on one thread. The KLU solver is used.

Every touch figure is a difference of two waveforms. The touch bench of
commit 6bb12cb and earlier took the touch signal from two transients, one
without and one with the touches. At ff, 1.14 V, 85 degC with bcs
parasitics, the project's issue measured its settling at commit 0cf32c7 as
0.42 % with the 100 ns limit, 1.55 % with 50 ns, 0.43 % with 25 ns and
0.62 % with reltol 1e-4 at 100 ns. At the reset opening of the 50 ns run the
touched transient took a step that ended 0.2 ns before the breakpoint and the
untouched one did not, so channel 8's touch signal was 0.62 mV high at
13.6 us and 0.42 mV high at T. The noise bench drew the common-electrode
steps with a B source, which gives ngspice no breakpoint at the ramp corners.

The touch bench therefore places an untouched reference chain on a panel of
its own beside the touched chain, and takes every touch signal from the two
chains' outputs at the same time points, so both see the same breakpoints
and the same steps at every switching edge. The noise bench writes the
corners of its K steps into a PWL source from ``k_cycles``, so every ramp
corner is a breakpoint, and limits its steps to 50 ns. ``reltol`` is a
parameter of ``benches/chain.sp`` (1e-3, ngspice's own default), which the
control sections set after every reset, so a run can take ``--at
reltol=1e-4``.

Command: ``tclsh benches/study/steps.tcl run DIR -cores 2,3,4,5,6,7`` from
the repository root, at commit 31d7f79. It runs ``signoff sim
benches/study/chain.toml BENCH --schematic -j 1`` for each bench at ff_hot
with ``--at vdd=1.14`` and at tt, with ``--at t_max=`` 100n, 50n and 25n and
with ``--at t_max=100n --at reltol=1e-4``, one run on each core, and
``report DIR`` prints the table with the spread of each figure at each
corner. The rows marked 50 ns, reltol 1e-4 are the same command with
``--at t_max=50n``, run for the noise bench alone. The rows marked before
are the earlier benches at commit 6bb12cb, with the square CF units. Settling
is the worst of the six touched channels, match the worst of the four,
suppression the least of the fourteen valid channels. Times are the wall time
of each run on one core.

============================== ====== ========= ========= ============ ====== ======
Corner, step control           VDD    Settling  Match     Suppression  Touch  Noise
                               (V)    (%)       (dB)      (dB)         (s)    (s)
============================== ====== ========= ========= ============ ====== ======
ff_hot, 100 ns                 1.14   0.416     0.0089    10.1391      388    257
ff_hot, 50 ns                  1.14   0.424     0.0088    10.1301      426    280
ff_hot, 25 ns                  1.14   0.426     0.0088    10.1282      505    330
ff_hot, 100 ns, reltol 1e-4    1.14   0.416     0.0090    10.1394      452    359
ff_hot, 50 ns, reltol 1e-4     1.14                       10.1300
tt, 100 ns                     1.2    0.341     0.0080    9.0913       340    213
tt, 50 ns                      1.2    0.350     0.0078    9.0829       392    242
tt, 25 ns                      1.2    0.352     0.0078    9.0805       478    289
tt, 100 ns, reltol 1e-4        1.2    0.342     0.0080    9.0931       445    341
tt, 50 ns, reltol 1e-4         1.2                        9.0846
ff_hot, 100 ns, before         1.14   0.414     0.0092    10.1593      349    344
ff_hot, 50 ns, before          1.14   0.424     0.0091    10.1466      379    354
tt, 100 ns, before             1.2    0.340     0.0086    9.1186       298    217
tt, 50 ns, before              1.2    0.348     0.0083    9.1067       336    241
============================== ====== ========= ========= ============ ====== ======

The touch figures lie within the required spreads at both corners: the
worst settling within 0.011 points over the four settings (0.05 asked) and
the worst match within 0.0003 dB (0.01 asked). The earlier bench read 0.414
and 0.424 % at the ff point at commit 6bb12cb, so the 1.55 % that the issue
measured with 50 ns at commit 0cf32c7 did not recur there. The reference
chain takes that chance out of the figure rather than a fault that this
commit showed.

The least suppression misses the 0.01 dB spread wherever a setting has the
100 ns limit. It falls from 10.139 dB at 100 ns to 10.130 and 10.128 dB at
50 and 25 ns at ff_hot (a spread of 0.011 dB), and from 9.091 to 9.083 and
9.081 dB at tt (0.013 dB with the reltol run), while reltol 1e-4 moves it by
under 0.002 dB. Each halving of the limit takes about a quarter of the
remaining change, as the discretisation of the decay between breakpoints
does, and the earlier bench moved by the same amount. The breakpoints at the
ramp corners do not remove it, and ngspice's error estimate does not see it
at either reltol, because the steps stay at the limit. A noise bench with a
reference chain of its own (a quiet common electrode, each error read as the
difference of the chains) was run at commit 8e658be and gave the same
spreads (0.0125 and 0.0117 dB) in 2.5 times the time, so it was not kept.
The noise bench therefore limits its steps to 50 ns, where the suppression
lies within 0.005 dB of the 25 ns figure and of the reltol 1e-4 run at both
corners, for about 10 % more time than at 100 ns. The listed miss is the
100 ns setting of the noise bench.

The touch bench's two chains make its operating points twice as large. Its
time at tt rose from 298 to 340 s on one core, 7 % above the 318 s of
``doc/ci_times.rst``, and the noise bench at 50 ns takes 242 s against 239 s.

Not run
-------

* Any chain run on an extracted netlist, because the slice has no layout.
* The window at the crossings; only T = 2.6 us was run there.
* The noise bench with the TX drive running; the steps are measured alone.

Channel slice schematic study
=============================

The slice ``rx_channel`` was run on its schematic netlist at the three locked
corners and at the six crossings of the operating range, with VREF at 0.68 V.
Every figure below was printed by the command named with its table, run on
commit ``6380ae1`` of branch ``study`` with the study files of this change in
the work tree (the crossing corners, the CFT code of the tau deck, the gm and
Miller-trim study files). ``signoff sim`` was run with ``PDK=ihp-sg13g2`` and
``--schematic`` throughout.

Corners
-------

The crossings are the corners of ``doc/crossings_rx_channel.toml``, which adds
them to the slice's configuration in the same way as for the primitives.

=========== ======= ====== =========== ========
Corner      Process VDD    Temperature Passives
=========== ======= ====== =========== ========
tt          tt      1.20 V 27 degC     typical
ss_cold     ss      1.14 V -40 degC    wcs
ff_hot      ff      1.26 V 85 degC     bcs
ss_hot      ss      1.14 V 85 degC     wcs
ff_cold_low ff      1.14 V -40 degC    bcs
sf          sf      1.20 V 27 degC     typical
fs          fs      1.20 V 27 degC     typical
tt_wcs      tt      1.20 V 27 degC     wcs
tt_bcs      tt      1.20 V 27 degC     bcs
=========== ======= ====== =========== ========

Open-loop rows and crossings
----------------------------

Command: ``signoff sim doc/crossings_rx_channel.toml BENCH --corner X
--schematic`` for BENCH ac, dc and stab. Every row was met at every corner
and crossing, so no crossing becomes a corner of the configuration.

=========== ========= ========= ======== ======= ============== ================== ======================
Corner      Gain (dB) UGF (MHz) PM (deg) IQ (uA) Tail error (%) Reset peaking (dB) Integrate peaking (dB)
=========== ========= ========= ======== ======= ============== ================== ======================
tt          72.92     6.47      70.3     33.78   1.20           0.335              0.004
ss_cold     72.94     7.24      69.2     26.32   1.66           0.552              0.004
ff_hot      72.97     5.96      66.8     39.83   2.16           0.305              0.009
ss_hot      70.51     6.04      74.1     40.02   1.90           0.279              0.007
ff_cold_low 73.25     6.85      65.3     26.50   0.58           0.431              0.004
sf          73.11     6.39      71.1     33.76   1.36           0.289              0.004
fs          72.70     6.54      69.5     33.77   1.14           0.381              0.004
tt_wcs      72.92     7.04      70.3     33.78   1.20           0.203              0.005
tt_bcs      72.92     6.27      66.6     33.78   1.20           0.497              0.004
=========== ========= ========= ======== ======= ============== ================== ======================

The limits are a gain of at least 70 dB, 5 MHz, 60 deg, at most 42 uA, a tail
error of at most 3 % and a peaking of at most 1 dB. The gain at ss_hot
(70.51 dB) is the narrowest margin of the table.

Offset trim
-----------

Command: ``signoff sim doc/crossings_rx_channel.toml offset --corner X
--schematic``, 40 mismatch samples. The figures are the minimum and maximum
over the samples.

=========== ================ ============== ========== ==============
Corner      Untrimmed (mV)   Trimmed (mV)   OFS codes  LSB (mV)
=========== ================ ============== ========== ==============
tt          0.023 to 1.384   0.007 to 0.227 5 to 10    0.404 to 0.508
ss_cold     0.040 to 1.327   0.000 to 0.167 4 to 11    0.286 to 0.394
ff_hot      0.007 to 1.470   0.007 to 0.307 5 to 10    0.531 to 0.628
ss_hot      0.004 to 1.445   0.004 to 0.292 5 to 10    0.508 to 0.630
ff_cold_low 0.033 to 1.358   0.007 to 0.163 4 to 10    0.294 to 0.381
=========== ================ ============== ========== ==============

The trimmed offset meets 0.4 mV in every sample. The untrimmed stretch row
(0.4 mV) is missed at all five corners, by 16 to 20 samples of 40. The LSB at
the hot end reaches 0.628 mV at ff_hot and 0.630 mV at ss_hot, above the
0.6 mV that the architecture asks for at ff_hot. At the cold end it is 0.286 to
0.394 mV. Every sample found its code inside 4 to 11, so the seven LSBs on each
side of code 8 were not used up.

CF calibration
--------------

Command: ``tclsh cal/calibrate.tcl -netlist build/netlist/rx_channel.spice
-corner X -dir FOLDER``. Note that the calibration script holds VREF at
0.7 V, not at the benches' 0.68 V.

=========== ======== ================
Corner      CFT code cf_error_pct (%)
=========== ======== ================
tt          4        -0.19
ss_cold     2        -0.01
ff_hot      6        1.45
ss_hot      2        -0.07
ff_cold_low 6        1.50
sf          4        -0.18
fs          4        -0.19
tt_wcs      2        -0.04
tt_bcs      6        1.48
=========== ======== ================

Closed-loop time constant
-------------------------

The tau deck (``benches/study/tau.sp``) takes the CF code as ``.param cft``
and its beta estimate follows it, with CF = (36 + 2 cft) units of 60.5 fF.
Command: ``signoff sim benches/study/study.toml tau --corner X --schematic
--at cft=CODE --at ibias_scale=0.95,1,1.05``. Figures are tau_ns. A run marked
failed stopped with "Timestep too small" at the start of the transient, at
node open_out or ibias_open of the deck's open-loop copy, and gave no figure.

=========== ==== ====== ====== ====== ====== ====== ======
\                Mid code 4            Calibrated code
----------------------------------------------------------
Corner      CFT  0.95   1      1.05   0.95   1      1.05
=========== ==== ====== ====== ====== ====== ====== ======
tt          4    564.0  549.4  536.1  564.0  549.4  536.1
ss_cold     2    552.6  538.1  524.8  591.9  576.0  561.6
ff_hot      6    581.3  566.4  552.8  546.5  532.7  520.1
ss_hot      2    602.9  587.6  573.6  646.2  629.5  614.3
ff_cold_low 6    532.0  518.2  505.6  500.8  488.1  476.4
sf          4    567.3  failed 539.2  567.3  failed 539.2
fs          4    560.6  546.2  532.9  560.6  546.2  532.9
tt_wcs      2    567.5  552.8  539.4  607.6  591.6  577.0
tt_bcs      6    560.4  failed 532.7  527.1  513.7  failed
=========== ==== ====== ====== ====== ====== ====== ======

================== ======= ========================= ==========================
Code               Ratio   Longest                   Shortest
================== ======= ========================= ==========================
Calibrated         1.356   ss_hot, 0.95 IBIAS, 646.2 ff_cold_low, 1.05 IBIAS, 476.4
Mid code 4         1.193   ss_hot, 0.95 IBIAS, 602.9 ff_cold_low, 1.05 IBIAS, 505.6
================== ======= ========================= ==========================

The ratio at the calibrated code passes the single-pole window of 1.33 and
nine tenths of it (1.20), so the Miller trim of the architecture applies. At
mid code the ratio is 1.193, just inside 1.20. The three failed runs are not
at the ends of the table. Their neighbours at 0.95 and 1.05 of IBIAS lie
between the extremes, but the ratio is stated over the 25 runs that completed
in each column set. The longest tau is at ss_hot and the shortest at
ff_cold_low, both crossings, so the IBIAS rows of the touch and noise benches
belong there and not at ss_cold and ff_hot.

gm-referenced bias
------------------

Command: ``signoff sim benches/study/study.toml gm --corner X --schematic
--at gm_target_us=75.145``, where 75.145 uS is the pair device's gm at tt
(``--corner tt`` without a target). The deck scales IBIAS until gm1 equals
the target, and the tau deck is then run at the calibrated code with that
scale (``--at cft=CODE --at ibias_scale=SCALE``).

=========== ========= ============ ==== ========
Corner      gm1 (uS)  IBIAS scale  CFT  tau (ns)
=========== ========= ============ ==== ========
tt          75.145    1            4    549.4
ss_cold     77.727    0.9516       2    591.3
ff_hot      71.478    1.0805       6    513.0
ss_hot      69.709    1.1263       2    593.6
ff_cold_low 80.515    0.9038       6    513.6
sf          74.567    1.0117       4    549.4
fs          75.706    0.9889       4    549.3
tt_wcs      75.145    1            2    591.6
tt_bcs      75.145    1            6    513.7
=========== ========= ============ ==== ========

The gm1 column is the pair device's gm at nominal IBIAS. With gm1 held at its
tt value, tau runs from 513.0 ns (ff_hot) to 593.6 ns (ss_hot), a ratio of
1.157. What is left follows the cap_cmim spread after the CF trim (tt_wcs and
tt_bcs alone give 591.6 and 513.7 ns), which the gm reference does not touch.
The IBIAS tolerance drops out here, because the reference sets gm1 directly.

Miller capacitor trimmed with CF
--------------------------------

This is an estimate on an edited study netlist, not a built design.
``tclsh benches/study/miller_trim.tcl`` copies the slice netlists to
``build/study/`` with the 42-unit Miller array replaced by
round(42 (36 + 2 cft) / 44) cap_cmim units of 6.3 um, and
``signoff sim benches/study/miller_trim.toml tau --corner X --schematic
--at cft=CODE --at ibias_scale=0.95,1,1.05`` runs the tau deck on it at the
calibrated code.

=========== ==== ====== ====== ======
Corner      CFT  0.95   1      1.05
=========== ==== ====== ====== ======
tt          4    564.0  failed 536.1
ss_cold     2    548.3  534.0  520.8
ff_hot      6    585.6  570.6  556.9
ss_hot      2    failed failed 568.7
ff_cold_low 6    535.7  521.8  509.0
sf          4    567.3  552.6  failed
fs          4    560.6  546.2  532.9
tt_wcs      2    562.6  failed failed
tt_bcs      6    564.4  549.8  536.5
=========== ==== ====== ====== ======

Over the 21 runs that completed, tau runs from 509.0 ns (ff_cold_low, 1.05
IBIAS) to 585.6 ns (ff_hot, 0.95 IBIAS), a ratio of 1.150, against 1.356
without the Miller trim. Six runs failed as in the tau table, among them
ss_hot at 0.95 and 1 of IBIAS, where the calibrated-code table has its
longest tau, so the estimated ratio may be low by what those runs would add.

Loop phase margin
-----------------

Command: ``signoff sim benches/study/study.toml loop --corner X --schematic``
(``benches/study/loop.sp``, CF of 2.66 pF, beta about 0.09 on one panel line).

======= ==================== ================= ================= ==============
Corner  Integrate crossover  Integrate PM      Reset crossover   Reset PM
======= ==================== ================= ================= ==============
tt      0.401 MHz            102.3 deg         1.239 MHz         71.0 deg
ss_cold 0.377 MHz            102.6 deg         1.199 MHz         74.9 deg
ff_hot  0.424 MHz            101.9 deg         1.280 MHz         67.9 deg
======= ==================== ================= ================= ==============

The integrate loop is close to single-pole, so the single-pole window of 1.33
applies.

Hand check of tau
-----------------

At tt, mid code and nominal IBIAS the tau deck printed tau = 549.4 ns, ugf =
6.465 MHz and beta = 0.0863, where beta = CF / (CF + CP + CD + CM + CC +
2 coupling) uses the reference panel's values. The estimate
1/(2 pi ugf beta) is 285.4 ns, so the ratio of the transient tau to the
estimate is 1.925. The check ``checks/tau_hand.tcl`` requires 0.67 to 1.5, and
its test on the committed run (``tests/fixtures/tau_tt.log``) fails. It is kept
as a listed miss. The integrate loop's crossover of 0.401 MHz at tt, which
includes the line, corresponds to 397 ns. One exploratory run of the same deck
with the line resistance set to 8 Ohm gave 422 ns, so the line accounts for
about 127 ns of the difference and the rest lies between the open-loop ugf and
the loop's own crossover.

VREF
----

VREF is 0.68 V. The tail current's error stays between 0.58 % (ff_cold_low)
and 2.16 % (ff_hot) at every corner and crossing (table above), inside 3 %.
At the top, OUT can move from VREF to about VDD - 0.1 V, which is 0.36 V of
headroom at 1.14 V. The bottom of the swing is set by the output sink's
saturation. Neither swing limit was measured in this study.

Not run
-------

* The output swing sweep at 1.14 V and the input common-mode range.
* The tau runs marked failed in the tau table (sf at nominal IBIAS, tt_bcs at nominal
  IBIAS and mid code, tt_bcs at 1.05 IBIAS and the calibrated code), and the
  Miller-trim runs marked failed in their table.
* The chain benches (noise, touch) and the measured window of the chain; the
  window used here is the architecture's single-pole figure.
* The mux bench, and every run on an extracted netlist.

Channel slice schematic study
=============================

The slice ``rx_channel`` was simulated on its schematic netlist at the three
locked corners and at the crossings of the operating range, before any
layout of it exists. Every figure below was printed by the command named with
its table. ``signoff sim`` ran with ``--schematic`` throughout. The runs were
made at commit 27550fb, except the stab and loop runs, which were made at
d7e699b after the reset-only Miller branch's resistor was raised, and the swing
run at 66dcb74. Neither change touches the circuits of the other runs.

Design
------

``rx_amp`` is a two-stage Miller amplifier. The sizes below are those of the
size cases that the schematic names, so the same cells are signed off as
primitives.

.. list-table::
   :header-rows: 1
   :widths: 28 42 30

   * - Part
     - Size
     - Cell
   * - NMOS pair
     - 32 um by 10 um a side, 4 fingers, ABAB in 2 rows
     - ``pair_n_rx``
   * - PMOS mirror load
     - 30 um by 2 um, 4 fingers
     - ``mirror1_p_load``
   * - PMOS output device
     - 74.4 um by 1 um, 6 fingers
     - kit device
   * - Bias mirror (IBIAS in, tail, sink, trim feed)
     - units of 2 um by 20 um, ratios 9, 22 and 1
     - ``mirror3_n_bias``
   * - Trim divider and trim mirror
     - 1 to 35 PMOS division of one bias unit; NMOS units of 0.6 um by
       10 um, ratios 1, 2, 4, 8 and 8 (pedestal)
     - ``mirror2_p_divider``, ``mirror5_n_trim_rx``
   * - Miller capacitor
     - 34 units of 6.3 um fixed and 2, 4 and 8 switched by CFT, 42 units
       (2.5 pF) at mid code, with a 14 kOhm rppd
     - ``cap4_cc``
   * - Reset-only Miller branch
     - 26 units of 10 um (3.9 pF) with a 41 kOhm rppd and an 8 um by 16 um
       switch, closed while RST is high
     - ``cap1_reset``, ``tgate_reset``
   * - CF and CC
     - 36 fixed units, trims of 2, 4 and 8 units to OUT, CC of 10 units to
       TXB, all 6.3 um
     - ``cap5_cf``
   * - Reset switch and mux
     - 8 um by 16 um transmission gates
     - ``tgate_reset``
   * - CF and Miller trim switches
     - 4 um by 8 um transmission gates
     - ``tgate_mux``

The figures of this report were made with the arrays and switches above,
except those of the sections Corners and crossings, CF calibration and Shield
load on OUT and the crossings of Offset trim, which were rerun on the slice as
it is now. The slice now uses units of 8.79 by 9.16 um (122.2 fF) with the
capacitance of the earlier trim step to within 1 %: the Miller capacitor as 17
fixed units and 1, 2 and 4 switched (``cap4_cc_dense``), CF and CC as 18 fixed
units, trims of 1, 2 and 4 and CC of 5 (``cap5_cf_dense``), the reset-only
branch as 4 units of 25.5 um without a dummy ring (``cap1_reset_bare``), and
the switches without rings of their own (``tgate_reset_bare``,
``tgate_mux_bare``). Every bench carries 0.5 pF of shield load on OUT.

The output device's width sets its gate at the load's diode voltage at the
design currents, so the offset at code 8 is 0.07 to 0.12 mV at the three
corners and 0.12 mV at most at the crossings (``cal/calibrate.tcl``, below). The nulling resistor is the
architecture's 14 kOhm, about 5.5 times 1/gm2, which places its zero near the
output pole. That zero lifts the gain near the crossing, so the unity-gain
frequency (6.1 to 7.3 MHz) lies above the dominant pole's gain-bandwidth
gm1/(2 pi Cc), which the ac bench prints as ``gbw_mhz`` (4.2 to 4.8 MHz). The
closed-loop time constant follows the gain-bandwidth.

Current budget
--------------

At 27 degC the slice draws 34.0 uA including IBIAS. The design currents are
1 uA of reference, 9 uA of tail, 22 uA of second stage, 1 uA of trim feed and
16 trim units of 29 nA at code 8, 33.5 uA in all, and the rest is the excess
of the copies at their drain voltages. The budget of 35 uA at 27 degC holds, and at ff_hot the dc bench
reads 40.5 uA against 42 uA. The architecture's budget with the reference 5 %
high, 33.5 uA at 27 degC, does not hold: the slice draws 34.0 uA at tt with
the nominal reference, and 42.46 uA at ff_hot with the reference 5 % high
(section Reference tolerance).

Corners and crossings
---------------------

The crossings are the corners of ``doc/crossings_rx_channel.toml``. Commands:
``signoff sim doc/crossings_rx_channel.toml BENCH --schematic`` for BENCH ac,
dc, stab and mux, at commit 2dd4574 with the shield's load on OUT (ac), at
f038fca (dc and mux, and ac at the crossings), at 0ead97b (the two crossings
of the passives against the transistors) and with the reset-only branch's
41 kOhm resistor at a84a166 (stab).

=========== ======= ====== ====== ====== ===== ===== ======= ====== ===== =====
Corner      Process VDD    Temp   Pass.  Gain  UGF   PM      IQ     Tail  Mux
                           (degC)        (dB)  (MHz) (deg)   (uA)   (%)   (kOhm)
=========== ======= ====== ====== ====== ===== ===== ======= ====== ===== =====
tt          tt      1.20   27     typ    72.20 6.20  69.1    34.01  1.02  0.56
ss_cold     ss      1.14   -40    wcs    72.37 6.83  67.6    26.41  2.05  1.57
ff_hot      ff      1.26   85     bcs    72.12 5.83  65.3    40.49  0.85  0.25
ss_hot      ss      1.14   85     wcs    70.01 5.80  72.6    40.20  1.73  0.89
ff_cold_low ff      1.14   -40    bcs    72.65 6.61  63.8    26.76  0.20  0.45
ff_hot_low  ff      1.14   85     bcs    70.27 5.80  65.0    40.46  0.88  0.33
sf          sf      1.20   27     typ    72.38 6.12  69.9    33.94  1.36  0.50
fs          fs      1.20   27     typ    71.97 6.29  68.4    34.07  0.72  0.61
tt_wcs      tt      1.20   27     wcs    72.20 6.66  69.9    34.01  1.02  0.56
tt_bcs      tt      1.20   27     bcs    72.20 6.05  65.1    34.01  1.02  0.56
ss_cold_bcs ss      1.14   -40    bcs    72.37 6.21  63.2    26.41  2.05  1.57
ff_hot_wcs  ff      1.26   85     wcs    72.12 6.39  70.6    40.49  0.85  0.25
=========== ======= ====== ====== ====== ===== ===== ======= ====== ===== =====

=========== ================== ====================== ============== =================
Corner      Reset peaking (dB) Integrate peaking (dB) OUT-VREF (mV)  gbw_mhz (MHz)
=========== ================== ====================== ============== =================
tt          0.000              0.004                  -0.09          4.44
ss_cold     0.170              0.004                  -0.12          4.18
ff_hot      0.000              0.009                  -0.08          4.72
ss_hot      0.000              0.007                  -0.09          3.74
ff_cold_low 0.008              0.004                  -0.12          5.28
ff_hot_low  0.000              0.010                  -0.10          4.70
sf          0.000              0.004                  -0.09          4.41
fs          0.000              0.004                  -0.09          4.48
tt_wcs      0.000              0.005                  -0.09          4.05
tt_bcs      0.018              0.004                  -0.09          4.92
ss_cold_bcs 0.631              0.004                  -0.12          5.07
ff_hot_wcs  0.000              0.009                  -0.08          3.88
=========== ================== ====================== ============== =================

Every row is met at every corner and crossing, so no crossing becomes a corner
of the configuration. The narrowest margin is the gain at ss_hot, 70.01 dB
against 70 dB, and the next is 70.27 dB at ff, 1.14 V, 85 degC. With the
earlier 10 kOhm in the reset-only Miller branch the reset peaking at ss_cold
read 0.995 dB, so that resistor was raised to
27 kOhm, which gave 0.38 dB. The crossing of ss transistors with bcs passives
(ss_cold_bcs) then read 0.925 dB, so the resistor was raised again to
41 kOhm (0.5 um by 80 um), which gave 0.631 dB there and 0.170 dB at ss_cold,
and raised the reset loop's crossover at ss_cold from 1.39 to 1.66 MHz and its
phase margin from 89.6 to 94.1 degrees (``signoff sim benches/study/study.toml
loop``). A 33 kOhm resistor gave 0.777 dB. With the bias units of 2 um by 30 um that were
tried first, the gain was about 1 dB higher, but their copy was 1.58 % off
at ff_hot, which the primitives' mirror_ratio row refuses. VREF was lowered
from 0.68 to 0.65 V to win back 0.4 to 0.5 dB.

Reference tolerance
-------------------

IBIAS may lie 5 % off its nominal value from chip to chip. Commands, at commit
a0046be: ``signoff sim signoff/rx_channel.toml BENCH --corner
tt,ss_cold,ff_hot --schematic --at ibias_scale=S`` and ``signoff sim
doc/crossings_rx_channel.toml BENCH --corner X --schematic --at
ibias_scale=S`` for BENCH ac, dc, stab and mux at the nine crossings, with S
0.95 and 1.05, and the offset bench at the three locked corners. The last
line of the table's head is the scale of IBIAS.

=========== ===== ===== ===== ====== ===== ===== ===== ======
Corner      Gain  UGF   PM    IQ     Gain  UGF   PM    IQ
            (dB)  (MHz) (deg) (uA)   (dB)  (MHz) (deg) (uA)
            0.95  0.95  0.95  0.95   1.05  1.05  1.05  1.05
=========== ===== ===== ===== ====== ===== ===== ===== ======
tt          72.29 5.74  70.2  32.35  72.11 6.70  67.6  35.67
ss_cold     72.48 6.23  70.2  25.12  72.27 7.50  64.3  27.70
ff_hot      72.21 5.48  65.7  38.52  72.04 6.20  64.8  42.46
ss_hot      70.10 5.31  74.2  38.23  69.91 6.34  70.4  42.17
ff_cold_low 72.77 6.18  64.5  25.46  72.53 7.05  62.9  28.06
ff_hot_low  70.37 5.45  65.3  38.49  70.17 6.17  64.4  42.42
sf          72.48 5.67  70.9  32.28  72.29 6.61  68.5  35.60
fs          72.07 5.82  69.6  32.41  71.88 6.80  66.8  35.73
tt_wcs      72.29 6.05  72.3  32.35  72.11 7.33  66.8  35.67
tt_bcs      72.29 5.68  65.5  32.35  72.11 6.44  64.5  35.67
ss_cold_bcs 72.48 5.83  63.8  25.12  72.27 6.61  62.4  27.70
ff_hot_wcs  72.21 5.80  72.9  38.52  72.03 7.05  67.5  42.46
=========== ===== ===== ===== ====== ===== ===== ===== ======

With the reference 5 % high the quiescent current misses its row at ff_hot
(42.46 uA against 42 uA) and at three crossings (ff_hot_wcs 42.46, ff_hot_low
42.42 and ss_hot 42.17 uA), and the gain at ss_hot reads 69.91 dB against
70 dB. Every other single-slice row is met at both ends at every corner and
crossing: reset peaking at most 0.64 dB, integrate peaking 0.010 dB, tail error
2.12 %, mux on-resistance 1.57 kOhm and, at the locked corners over 40
samples, trimmed offset 0.287 mV. By hand, every current of the slice is a
copy of IBIAS, so 1.05 times the nominal 40.49 uA at ff_hot gives 42.51 uA,
0.1 % above the simulated 42.46 uA.

The rows ``iq_ibias_high`` and ``ugf_ibias_low`` of ``signoff/rx_channel.toml``
hold the two locked cases at ff_hot, where the current is highest and the
unity-gain frequency lowest. On the schematic the unity-gain frequency with the
reference 5 % low is met (5.48 MHz). With every primitive of the netlist
replaced by the netlist that the primitives' sign-off extracts from its layout
(``build/signoff/primitives/netlists``, the bare switches by their fixtures'),
in a copy of the build tree made at a0046be for this run and not kept, the ac
bench read 5.17 MHz at ff_hot at the nominal reference and 4.89 MHz at 0.95,
under the row, with phase margin 63.8 and 63.9 degrees, and the dc bench
42.46 uA at 1.05. The extracted cells lower the unity-gain frequency by about
11 %, more than the reference tolerance does. At the crossings the same copy
read 5.07 MHz at ss_hot at the nominal reference and 4.70 MHz at 0.95, and at
0.95 also 4.87 MHz at ff_hot_low (ac bench at ss_hot, ff_hot_low, tt_bcs and
sf only; tt_bcs and sf stayed at 5.03 MHz or more). On the schematic too the
lowest unity-gain frequency with the reference 5 % low lies at the ss_hot
crossing (5.31 MHz), not at a locked corner.

The circuit has not been changed for these misses. In a copy of the netlist
with one unit fewer in the output stage's current source (21 of 22) and the
output device narrowed to 71.04 um to keep its gate at the load's diode
voltage, the current at ff_hot with 1.05 read 41.20 uA, and the phase margin
62.0 degrees at worst (ss_cold_bcs), but the gain at ss_hot stayed at
69.92 dB. The misses are open in ``signoff/pending`` (``iq_ibias_high``,
``ugf_ibias_low`` and ``quasi_diff:study:ibias_crossings``).

Output swing and VREF
---------------------

Command: ``signoff sim benches/study/study.toml swing --schematic``. The swing
is the range of OUT over which the open-loop gain stays above half its peak.

=========== ========= ========= ==========
Corner      Low (V)   High (V)  Peak gain
=========== ========= ========= ==========
tt          0.248     0.994     4132
ss_cold     0.186     0.951     4315
ff_hot      0.312     1.030     4047
ss_hot      0.311     0.918     3267
ff_cold_low 0.184     0.951     4449
=========== ========= ========= ==========

VREF is 0.65 V. The conventional channel's largest excursion is the
common-electrode step, 0.1 V times CD (5 pF) over CF (2.66 pF), about 0.19 V
of either sign, since CC removes the TX baseline. The swing leaves 0.27 V
above VREF at ss_hot and 0.34 V below it at ff_hot. The tail error is at most
2.05 % (ss_cold) at every corner and crossing. A higher VREF costs top swing
and gain, and a lower one costs tail headroom, so 0.65 V lies where both hold
with margin.

Offset trim
-----------

Command: ``signoff sim doc/crossings_rx_channel.toml offset --corner X
--schematic``, 40 mismatch samples. The figures are the range over the
samples.

=========== ================ ============== ========== ==============
Corner      Untrimmed (mV)   Trimmed (mV)   OFS codes  LSB (mV)
=========== ================ ============== ========== ==============
tt          0.009 to 1.377   0.006 to 0.212 5 to 10    0.387 to 0.500
ss_cold     0.007 to 1.338   0.001 to 0.166 4 to 11    0.263 to 0.369
ff_hot      0.026 to 1.440   0.006 to 0.280 6 to 10    0.532 to 0.703
ss_hot      0.009 to 1.464   0.003 to 0.268 5 to 10    0.473 to 0.668
ff_cold_low 0.004 to 1.321   0.004 to 0.157 4 to 10    0.274 to 0.390
ff_hot_low  0.004 to 1.464   0.004 to 0.270 5 to 10    0.515 to 0.685
sf          0.010 to 1.389   0.010 to 0.218 5 to 10    0.387 to 0.498
fs          0.006 to 1.366   0.002 to 0.205 5 to 10    0.386 to 0.565
tt_wcs      0.009 to 1.377   0.006 to 0.212 5 to 10    0.387 to 0.500
tt_bcs      0.009 to 1.377   0.006 to 0.212 5 to 10    0.387 to 0.500
=========== ================ ============== ========== ==============

The rows from ss_hot down were rerun at commit f038fca, where ss_hot and
ff_cold_low gave the figures of the first run.

The trimmed offset meets 0.4 mV in every sample. The untrimmed stretch row
(0.4 mV) is missed, with sigma of 0.29 to 0.33 mV over the samples. Without
mismatch the LSB is 0.31 mV at ss_cold and 0.58 mV at ff_hot
(``cal/calibrate.tcl``), inside the 0.6 mV that the architecture asks at
ff_hot, and seven of them at ss_cold (2.2 mV) cover 3.7 sigma of the ss_cold
samples (1.1 mV). With mismatch the step next to the kept code reaches
0.70 mV at ff_hot in one sample, because the trim mirror's units mismatch
too. No sample needed a code beyond 4 to 11.

The trim unit is a fixed fraction of IBIAS. A trim mirror of 0.6 um by 40 um
units held the LSB ratio between the two ends closest, but its copy was 2.15 %
off at ff_hot and 33 nA, so the 0.6 um by 10 um unit and a 1 to 35 division
were taken instead.

CF calibration
--------------

Command: ``tclsh cal/calibrate.tcl -netlist build/netlist/rx_channel.spice
-corner X -dir build/cal/X`` at commit f038fca, with the shield's load on OUT.

=========== ======== ================ ================ ========
Corner      CFT code cf_error_pct (%) Offset at 8 (mV) LSB (mV)
=========== ======== ================ ================ ========
tt          4        -1.11            0.09             0.44
ss_cold     2        -0.98            0.12             0.31
ff_hot      6        0.57             0.07             0.58
ss_hot      2        -1.04            0.09             0.54
ff_cold_low 6        0.62             0.11             0.33
ff_hot_low  6        0.56             0.10             0.56
sf          4        -1.11            0.09             0.44
fs          4        -1.11            0.09             0.44
tt_wcs      2        -1.00            0.09             0.44
tt_bcs      6        0.59             0.09             0.44
=========== ======== ================ ================ ========

The offset at code 8 is the systematic part, with no mismatch. The trim
range covers the cap_cmim spread with codes 2 to 6 of 0 to 7, and the
charge-gain error left is at most 1.11 %, a quarter of an LSB of 4.5 %. The
report "Fourteen-slice chain study" (CF trim range) gives the codes before
the units were lengthened and the room left for the extraction.

Closed-loop time constant
-------------------------

Command: ``signoff sim benches/study/study.toml tau --schematic --at
cft=2,4,6 --at ibias_scale=0.95,1,1.05``. The deck (``benches/study/tau.sp``)
puts one slice on one line of the reference panel, opens the reset just
before a TX step, and measures the time to 63.2 % of the OUT step from the
middle of the edge. The Miller capacitor follows the CFT code with CF. All
81 runs completed. The tables give tau in ns at mid code 4 and at the code
that the calibration finds at each corner.

=========== ====== ====== ====== ==== ====== ====== ======
\           Mid code 4           Calibrated code
----------- -------------------- -------------------------
Corner      0.95   1      1.05   CFT  0.95   1      1.05
=========== ====== ====== ====== ==== ====== ====== ======
tt          564.0  549.5  536.2  4    564.0  549.5  536.2
ss_cold     554.4  539.9  526.6  2    549.9  535.5  522.4
ff_hot      578.2  563.4  549.8  6    582.5  567.6  553.9
ss_hot      603.2  587.8  573.6  2    597.9  582.6  568.7
ff_cold_low 531.3  517.6  505.0  6    535.0  521.1  508.5
sf          567.9  553.2  539.8  4    567.9  553.2  539.8
fs          560.0  545.6  532.4  4    560.0  545.6  532.4
tt_wcs      567.5  552.9  539.5  2    562.6  548.1  534.9
tt_bcs      560.4  546.0  532.8  6    564.5  549.9  536.6
=========== ====== ====== ====== ==== ====== ====== ======

At the calibrated code tau runs from 508.5 ns (ff_cold_low, 1.05 IBIAS) to
597.9 ns (ss_hot, 0.95 IBIAS), a ratio of 1.176. At mid code the ratio is
1.194. Both lie under nine tenths of the single-pole window of 1.33 (1.20),
which the integrate loop's phase margin below makes the window to plan for.
Among the locked corners tau is longest at ff_hot (582.5 ns at 0.95 IBIAS)
and shortest at ss_cold (522.4 ns at 1.05 IBIAS), the other way round from the
architecture's estimate, because the Miller trim takes the cap_cmim spread out
of tau and what is left follows gm1, which is lowest hot. The IBIAS
tolerance rows of the chain therefore belong at ff_hot (touch, 0.95) and
ss_cold (noise, 1.05).

Before the Miller capacitor followed the code, the same table at commit
6380ae1 (bias units of 2 um by 30 um, VREF 0.68 V) gave a ratio of 1.356 at
the calibrated code and 1.193 at mid code, which passed the window. The trim
was added for that reason.

gm-referenced bias
------------------

Command: ``signoff sim benches/study/study.toml gm --schematic --at
gm_target_us=75.216``, where 75.216 uS is the pair device's gm at tt, then the
tau deck at the calibrated code and the scale found.

=========== ============ ==== ========
Corner      IBIAS scale  CFT  tau (ns)
=========== ============ ==== ========
tt          1            4    549.5
ss_cold     0.957        2    547.9
ff_hot      1.068        6    549.2
ss_hot      1.125        2    549.8
ff_cold_low 0.901        6    549.9
sf          1.014        4    549.5
fs          0.986        4    549.4
tt_wcs      1            2    548.1
tt_bcs      1            6    549.9
=========== ============ ==== ========

With gm1 held at its tt value and the Miller capacitor trimmed with CF, tau
stays within 547.9 to 549.9 ns, a ratio of 1.004. A gm-referenced bias would
remove the PTAT reference's share of the spread and the IBIAS tolerance with
it. It is not needed to fit the single-pole window, and it is not built.

Loop phase margin
-----------------

Command: ``signoff sim benches/study/study.toml loop --schematic``
(``benches/study/loop.sp``). The loop is broken at the inverting input with
CF of 2.66 pF on one panel line (beta about 0.09). In the reset phase an
ideal 1 kOhm stands for the reset switch, with the panel on OUT behind it.

=========== ================= ============= ================= =========
Corner      Integrate (MHz)   PM (deg)      Reset (MHz)       PM (deg)
=========== ================= ============= ================= =========
tt          0.401             102.3         1.392             85.0
ss_cold     0.376             102.6         1.399             89.7
ff_hot      0.427             102.0         1.405             80.6
ss_hot      0.335             101.2         1.245             87.5
ff_cold_low 0.482             103.7         1.558             82.3
sf          0.397             102.2         1.382             85.0
fs          0.405             102.4         1.403             85.1
tt_wcs      0.364             102.1         1.344             88.5
tt_bcs      0.447             102.7         1.457             81.3
=========== ================= ============= ================= =========

The integrate loop is close to single-pole at every corner, so the window is
the single-pole one of about 1.33, and a loop shaped to 75 degrees is out of
reach with the phase-margin row at unity gain.

Hand check of the offset trim
-----------------------------

Command: ``tclsh checks/offset_hand.tcl`` on the run logs of the 40 tt
samples, which ``make test`` runs after ``signoff run
signoff/rx_channel.toml``. ``tests/offset_hand.test`` runs it on the samples
of ``signoff sim signoff/rx_channel.toml offset --corner tt --schematic`` at
commit ebc0216, committed in ``tests/cases/offset_hand`` (see its README).
Besides the magnitudes, the offset bench prints the offsets at code 8 and at
the kept code with their sign (``untrimmed_signed_mv`` and
``trimmed_signed_mv``). The hand value of the trimmed offset is the
untrimmed offset less one printed LSB for each code above 8, or plus one for
each code below. The printed LSB is the mean of the two steps around the
bisection's code, which is the kept code when the trimmed offset is at or
above zero and the code below it otherwise. Samples at code 8 are not
judged.

============================ ============== ============ =========== ===========
Sample                       LSB from steps Step taken   Bound (LSB) Worst at tt
============================ ============== ============ =========== ===========
two or more codes from 8     around the     every step   0.55        0.502
                             kept code      from 8
code 9, trimmed at or above  8-9, 9-10      8-9          0.20        0.050
code 9, trimmed below zero   7-8, 8-9       8-9          0.40        0.098
code 7, trimmed at or above  6-7, 7-8       7-8          0.40        0.125
code 7, trimmed below zero   5-6, 6-7       7-8          0.55        0.410
============================ ============== ============ =========== ===========

The bounds follow the mismatch of the trim mirror's branches. ``signoff sim
benches/study/study.toml trim_codes --corner tt --schematic --samples 40``
prints the offset at each of the 16 codes in the same samples. In units of
the mean step, the step from 8 to 9, which switches the LSB branch alone,
has a sigma of 3.4 %, and the step from 7 to 8, which switches every bit,
has 14.3 % (0.524 to 1.368). Replayed on the swept samples, the miss one
code from 8 has a sigma of 0.043, 0.085, 0.085 and 0.156 LSB in the four
cases of the table, in that order, and reaches 0.100, 0.320, 0.320 and
0.502 LSB. A doubled LSB puts a sample one code from 8 about 0.5 of its
doubled LSB from the hand value. It is caught at code 9 and at code 7 above
zero, but at code 7 below zero only when the step from 7 to 8 falls short of
the printed LSB by more than a tenth of it, because that step is not part of
the LSB there. A doubled LSB in tt sample 15 (code 7, below zero) lies 0.465
LSB from the hand value and passes, which the tests keep as a listed miss.
A code written mirrored about 8 fails in every case.

Hand check of tau
-----------------

Command: ``tclsh checks/tau_hand.tcl tests/cases/tau_hand/tau_tt_lumped.txt
tests/cases/tau_hand/ac_tt.txt``, which ``tests/tau_hand.test`` runs. The tau
run holds the panel line at 1 Ohm, so that the panel is lumped. At tt and mid
code it gave 422.1 ns with beta = CF / (CF + CP + CD + CM + CC + 2 coupling) =
0.0863. With the ac bench's gain-bandwidth of 4.487 MHz, 1/(2 pi gbw beta) is
411.2 ns, a ratio of 1.026, which the check holds within 0.67 to 1.5. The
ugf of 6.528 MHz gives 282.6 ns, a ratio of 1.49, because the nulling
resistor's zero lifts the crossing, so the ugf is not used for the gate. On
the full panel line tau is 549.5 ns, so the line's resistance adds about
127 ns at tt.

Shield load on OUT
------------------

The Metal4 shield under the arrays couples 0.40 to 0.51 pF from the bottom
plates on OUT to VSS (review case F5), so every schematic bench of the slice
carries 0.5 pF from OUT to ground until the extraction holds it. Command:
``signoff sim doc/crossings_rx_channel.toml ac stab --corner X --schematic``,
at commit c479225 without the load, at 6bb12cb with it, and at 2dd4574 with
the load and the CF and Miller units of 8.79 by 9.16 um.

=========== ============= ============= ============= ======== ===========
Corner      PM (deg) and UGF (MHz)                     Reset    Integrate
            No load       0.5 pF        0.5 pF, 9.16   peaking  peaking
                                        um units       (dB)     (dB)
=========== ============= ============= ============= ======== ===========
tt          68.4  6.70    67.1  6.41    69.1  6.20     0.041    0.004
ss_cold     65.7  7.47    65.6  7.04    67.6  6.83     0.402    0.004
ff_hot      65.1  6.25    63.3  6.04    65.3  5.83     0.035    0.009
ss_hot                                  72.6  5.80     0.027    0.007
ff_cold_low 63.5  7.10    61.9  6.82    63.8  6.61     0.118    0.004
ff_hot_low                              65.0  5.80     0.055    0.010
sf                                      69.9  6.12     0.027    0.004
fs                                      68.4  6.29     0.054    0.004
tt_wcs                                  69.9  6.66     0.000    0.005
tt_bcs                                  65.1  6.05     0.149    0.004
ss_cold_bcs                             63.2  6.21     0.925    0.004
ff_hot_wcs                              70.6  6.39     0.000    0.009
=========== ============= ============= ============= ======== ===========

The load cost 1.3 to 1.8 degrees at the fast corners and 0.1 degree at
ss_cold, and left 61.9 degrees at ff_cold_low. That is under 62 degrees, the
margin kept before the layout adds its own load, so the amplifier was
rebalanced. The Miller capacitor was raised 4.2 % by taking the CF array's
lengthened unit (8.79 by 9.16 um, 17 fixed units and 1, 2 and 4 switched), so
the unity-gain frequency falls about 4 % and the phase margin is at least
63.2 degrees at every corner and crossing (63.8 at ff_cold_low, 63.2 at
ss_cold_bcs). The lowest unity-gain frequency is
5.80 MHz (ss_hot and ff, 1.14 V, 85 degC), against the 5 MHz row. A larger
nulling resistor was not tried. The Miller array measures 75.2 x 54.0 um. The
peaking columns are those of the runs at 2dd4574 and, for the last two rows,
0ead97b, with the reset-only branch's earlier 27 kOhm resistor (section
Corners and crossings).

Planted faults on the schematic
-------------------------------

``signoff run signoff/rx_channel.toml`` applies each patch to a copy, rebuilds
the netlists and runs its row at the three corners. miller_half halves the
Miller capacitor's units, which took the phase margin to 31.2, 32.4 and
25.9 degrees (tt, ss_cold, ff_hot), below 55 degrees at every corner.
trim_msb_open opens the MSB switch of the trim, which left a trimmed offset of
up to 1.63 mV, with 66 of 120 samples above 0.4 mV. Both faults are caught.

Not run
-------

* The chain benches (noise and touch) and the chain's measured window, which
  are in the report "Fourteen-slice chain study". The window used here is
  the architecture's single-pole figure.
* The input common-mode range.
* Any run on an extracted netlist, because the slice has no layout yet.

Primitive generators
====================

The mirror and the pair are drawn as shared-diffusion rows, painted directly on the
kit's layers. The kit's device generator gives each device its own source and drain, so
it cannot share diffusion between units of different drains. A unit is two fingers
around its own drain strip, and neighbouring units share the source strip between them,
so a row reads S G D G S G D G S along one continuous Activ. The strips are 0.38 um wide
between two gates and 0.34 um at a row end, with one column of contacts each. Below
0.3 um of width the strips widen to 0.3 um around their contacts (dogbone), and the
strip between two gates is then 0.44 um.

Every row has ``dummies`` dummy fingers at each end (1 by default). A dummy's gate is
tied to the row's source through a poly head and Metal1 on its source side, and its
outer strip is tied to the source as well, so the dummy is a device with gate, source
and drain on one net. Full dummy rows above and below the array are an option
(``-dummyrows 0`` or ``1``). The default is 1 below L = 1 um and 0 from 1 um on, and the
value is part of the cell name (``_dr0``, ``_dr1``). A dummy row has the pitch and finger
count of the active rows, and all its terminals are tied to the ring.

The ``fingers`` of a mirror's input and of each side of a pair must be even, because two
fingers share each drain. The mirror's units (fingers/2 for its input, and ratio times
that for each output) fill a grid of ``rows`` rows and an equal number of unit columns,
listed from the bottom, in which every unit faces a unit of its own device through the
grid's centre point. Every device of even unit count therefore has its centroid at the
centre in both axes. A device of odd count keeps one unit in the centre column, so a
cell that holds such a device must have an odd number of unit columns, or a single one,
and a row for every odd device. The input stands in the middle row (the upper of the
two middle rows when the row count is even), and the other odd units stack in the centre
column one row apart around it, the device of fewest units nearest. Its first
neighbour stands across the narrow merged gate channel rather than a drain channel.
The input's remaining units take the cells nearest the centre, and the other units are
spread over the lower half of the grid in reading order, each pair of cells going to
the device furthest behind its even share. Where the units do not fill the rows, filler
units (dummy units tied like the end dummies) complete them, as long as they make less
than one row. A filler device of odd count stands in the centre column beyond the odd
devices. A row count that leaves no centre column is refused with a message.

In the slice's bias mirror (units 1, 9, 22, 1 in eleven rows of three) the input stands
in the middle of the centre column, the one-unit divider branch one row above it and the
nine-unit tail copy's odd unit one row below. In the trim mirror (units 1, 1, 2, 4, 8, 8
in 24 rows of one) and the divider (units 1, 1, 34 in twelve rows of three) the input
and the one-unit output share the two middle rows of the centre column. The trim mirror
of the slice is one column, because its 0.3 um rows carry every rail in their channels,
and eight rows of three measured 87.9 x 20.7 um (1,817 um2, aspect ratio 4.26) against
46.4 x 35.1 um (1,627 um2) for 24 rows of one. Half of its drawn gate is then end
dummies. The pair
repeats its ABBA row of units ``rows`` times, or alternates AB and BA rows for ABAB,
which needs an even row count.

Rows alternate between facing their gates down and up, so that rows pair off with their
drains facing and then with their gates facing. In a mirror the gates of a row are one
net, and a poly bar joins them over the gate side. When two facing rows of L = 1 um or
more hold no filler units, their bars merge into one 0.56 um channel with the shared IN
rail over it. A tap strip crosses the middle channel of an array whose ties would
otherwise stand more than 38 um apart in both directions, to stay within the kit's
latch-up distance (LU.a and LU.b, 20 um). Where the middle channel lies inside the stack
of odd units, the strip takes the nearest channel outside it, so that it never stands
between the input and a copy one row away (``mirror5_n_large``). The ring stands 0.3 um
from the rows' diffusion and 0.22 um from their outermost Metal1.

Wiring
------

Every strip carries Metal1 over its contacts. The source and drain rails run on Metal2
over the row itself as far as its width holds them (one rail per 0.48 um, two in a 1 um
row), and the rest run in the channel beside the row, where each strip's Metal1 reaches
down to its own rail. Every row of a cell carries the same number of rails over its
gates, that of the row with the fewest nets, and each of them runs the whole length of
the row, so the gates of every unit lie under the same Metal2. In the first dense load
mirror the OUT1 rail stopped at its last drain and covered only the left input unit's
gates. A row carries rails only for the nets of its own strips. Two rows
whose drains face share the channel rail of one net that both run outside, placed in the
middle of the channel. Gate contacts sit on the unit's bar over its drain strip, or over
its first gate in a merged channel, and reach the gate rails of their channel. Every
rail leaves the ring to the left on Metal2. A net with more than one rail (the mirror's
IN and RAIL, the pair's TAIL) is joined by a Metal3 strap left of the ring, so that the
wiring grows with the rows and not with the rows times the outputs.

The ringed transmission gate still places single-finger kit devices (``sg13_lv_nmos`` and
``sg13_lv_pmos`` through ``magic::gencell``) in one row each, with the kit's gate contact
and its via pads switched off, because at the smallest size they break the Metal1, Metal2
and Via1 spacing rules. Each terminal is extended on Metal1 to a Via1 landing just
outside the device, and Metal2 straps run to Metal3 buses.

Every port is labelled in the top cell outside the ring, on its Metal2 rail or Metal3
strap (Metal3 buses in a transmission gate), and the ring's net (BULK, or VSS and VDD in a
transmission gate) on the ring's Metal1. A transmission gate without rings has its ports
at the cell's edges instead (see below).

.. list-table::
   :header-rows: 1

   * - Generator
     - Ports
     - Ring
   * - ``mirror``
     - IN, OUT1 to OUTk, RAIL, BULK
     - ptap for NMOS, ntap in an n-well for PMOS
   * - ``pair``
     - INP, INN, DP, DN, TAIL, BULK
     - as the mirror
   * - ``caparray``
     - TOP, BOT0 to BOTk, VSS
     - none, the array holds no diffusion
   * - ``guardring``
     - RING
     - the ring alone
   * - ``tgate``
     - A, B, EN, ENB, VDD, VSS
     - ptap (VSS) around the NMOS, ntap in an n-well (VDD) around the PMOS, or none
       with ``-rings 0``

Transmission gate
-----------------

The transmission gate places an NMOS (gate EN, bulk VSS) and a PMOS (gate ENB, bulk VDD)
in parallel between A and B. Each device is split into ``fingers`` single-finger kit
devices of width ``wn/fingers`` and ``wp/fingers`` with a common length. The NMOS row
stands in its own ptap ring on the left, and the PMOS row in its own ntap ring and n-well
on the right, with 0.9 um between the two rings. Both rows face up on one baseline, so the A and B buses
below the two rings lie at the same heights and run straight across on Metal3. The gates
leave upwards to the EN and ENB buses above each ring.

A switch needs no matching, so the rows have no dummies and no spare rows. The rings
stand 0.75 um above and below the rows instead of 0.5 um, because without spare rows the Via1
landings of the active devices face the ring, and at 0.5 um their Metal1 would touch the
ring's own. Successive units alternate between A and B on the drain, and the PMOS row
starts with B where the NMOS row starts with A, so A and B are the drain equally often,
also with an odd finger count.

The width of each device must split into the fingers on the 5 nm grid, and each finger
must be at least the kit's 0.15 um wide.

Without rings
~~~~~~~~~~~~~

Switches that are placed inside a larger ring of the slice share that ring, and
``-rings 0`` draws them without rings of their own. The cell name then ends in
``_rings0``, and the default (``-rings 1``) keeps the earlier names. The slice's eleven
switches (six of ``tgate_mux_bare`` and five of ``tgate_reset_bare``) took 1,124 um² of
box with their rings. Without rings the eleven meet the switch goal under the size
table.

The ringless gate is drawn like a standard cell. The NMOS row lies at the bottom with
its gates facing down and the PMOS row above it in its n-well with its gates facing up.
Each row is one shared-diffusion Activ of ``fingers`` gates, painted on the kit's layers
as the mirror's rows are, and its source and drain strips alternate between A and B from
the left. Both rows take one pitch, that of the dogbone strips when either row is under
0.3 um wide, so the strips stand in columns, and each A or B strip runs on Metal1
straight from the NMOS to the PMOS. The well edge lies halfway between the rows, 0.31 um from each (NW.c, NW.d).
In that gap a Metal2 bar joins the A strips and leaves at the left edge, and a second bar
joins the B strips and leaves at the right edge.

A poly bar beyond each row's gate ends holds one contact over every gate, so a single
finger has its contact too, and a Metal1 bus (EN below the NMOS, ENB above the PMOS)
crosses the cell's whole width over the contacts. Below the EN bus a ptap strip with
Metal1 on VSS runs along the cell's lower edge, and above the ENB bus an ntap strip on VDD
runs along its upper edge inside the n-well. These body ties keep every device within
11 um of a tie in the largest case, well inside the kit's 20 um (LU.a). The ports are
labelled at the left edge (A on Metal2, EN, ENB, VDD and VSS on Metal1) and at the right
edge (B on Metal2).

A ringless gate alone is not a layout that can be signed off, because nothing around it
closes a guard ring. Each one is therefore built a second time in a fixture
(``layout/case.tcl`` with ``QD_FIXTURE`` set, cell ``<gate>_fixture``), which places the gate and a 0.3 um ptap
ring from the ``guardring`` generator 0.35 um off the gate's box. Two Metal1 straps tie the
ends of the VSS rail to the ring. The ring is flattened into the fixture without its RING
label, because the kit's LVS deck names a net with two labels ``RING,VSS`` and refuses the
port. The fixture's ports are labelled again in its own top cell, and its schematic
netlist is the gate's netlist under the fixture's name. The sign-off, the tgate bench and
the kit's LVS deck take the fixture, and ``doc/sizes.py`` measures the bare gate.

The on-resistance is simulated by benches/tgate.sp with EN and VDD at the supply, ENB
and VSS at 0 V, A held at 0.6 V and B at 0.59 V. The bench prints ``ron_kohm``, the drop over A and
B divided by the current that leaves through B. No spec row reads it, and it is run with
``signoff sim signoff/primitives.toml tgate --corner CORNER``. On the extracted netlists
of the size cases at commit 9a6f349 it gave the following values (kOhm). The ringless
cases were measured in their fixtures at commit d9740ee.

.. list-table::
   :header-rows: 1

   * - Case
     - tt
     - ss_cold
     - ff_hot
   * - ``tgate_min``
     - 27.5
     - 764
     - 9.13
   * - ``tgate_mux``
     - 1.18
     - 9.20
     - 0.486
   * - ``tgate_reset``
     - 0.592
     - 4.60
     - 0.244
   * - ``tgate_trim``
     - 5.12
     - 40.6
     - 2.03
   * - ``tgate_large``
     - 0.109
     - 0.772
     - 0.0498
   * - ``tgate_min_bare``
     - 27.5
     - 764
     - 9.12
   * - ``tgate_mux_bare``
     - 1.19
     - 9.20
     - 0.490
   * - ``tgate_reset_bare``
     - 0.594
     - 4.60
     - 0.247
   * - ``tgate_large_bare``
     - 0.108
     - 0.769
     - 0.0494

Note that at ss_cold (1.14 V, -40 degC) a node at 0.6 V leaves both devices close to
threshold, and the on-resistance rises by a factor of 7 to 28 over tt. Each ringless gate
reads within 1 % of its ringed size at every corner, so the shared-diffusion rows add no
resistance that matters.

The bench's figure is checked against a hand estimate in ``tgate-5.3`` of
tests/benches.test. The estimate is 1/(gm_n + gm_p), with each device's gm read from an
op run in saturation at the switch's own gate-source and source-bulk voltages (0.6 V
each, tt, 27 degC). For the mux gate's schematic devices it gives 1/(0.511 mS + 0.568 mS)
= 0.93 kOhm, against 1.17 kOhm from the bench on the same devices and 1.18 kOhm on the
extracted layout. The test passes when the bench's figure lies within 0.7 to 1.4 times
the estimate, so a bench that is wrong by a factor of two fails.

Capacitor arrays
----------------

``caparray`` places kit ``cap_cmim`` units of one size (``-w``, ``-l``) for a list of
weights (``-weights``), one group of units for each weight. The groups share the top
plate (TOP) and each group has its own bottom plate (BOT0 for the first weight, and so
on). In the slice the top plate is the amplifier's input, where the bottom plate's larger
parasitic to the substrate would hurt. ``-ring 1`` (the default) surrounds the array with
dummy units and adds the VSS port; ``-ring 0`` leaves them out for an array whose value
need not match anything, such as the reset-only Miller branch. ``-top`` names the side
where the top plate leaves on TopMetal1 (``north``, ``east`` or ``west``) and ``-bottom``
the side where the bottom-plate buses end (``west`` or ``east``).

The active units fill a grid of columns and rows no more than twice as long as it is
wide, with the fewest spare cells. Every cell faces a cell of the same group through the
array centre, so every group's centroid is the centre. One odd weight takes the centre
cell. Two odd weights share the innermost pair of cells, so that the slice can use units
of twice the area with a one-unit LSB; each of the two centroids then misses the centre
by that cell's distance over its unit count (0.71 pitch for a one-unit group). Spare
cells come in pairs and take the cells furthest from the centre. The cells are first
filled from the centre outwards, each pair going to the group furthest behind its even
share. The units of each column of the left half are then sorted by group, and the
facing column on the right takes the same order reversed, which keeps every cell facing
its own group and leaves one run of each group in a column (the split pair and the
middle column of an odd count keep their places).

Bottom plates stay on Metal5. The units of one run are joined by narrow Metal5 bridges,
and each run has one stub from its lowest unit to its own track in the channel right of
the column, the track of a higher run lying further out, so no track crosses another.
A channel is only as wide as its column's runs need. The tracks run down past the south
dummies to buses along the south side. A track drops on Metal4 under the buses of the
groups listed before its own, and every bus runs to the chosen side, where it carries
its BOT label. A bus is sized for its group charging by 1.2 V in 10 ns (the TX edge) at
1 mA per um of Metal5, and is never narrower than 0.5 um, which the slice's groups
(at most 0.26 mA) do not exceed. Without a ring, the lowest run of each column leaves
straight down and needs no track.

Top plates are joined on TopMetal1 by a strap up each column and a bar across the upper
part of the highest row without a spare, where no track passes. The top plate leaves
north through the middle channel, or east or west along the bar, on a 1.64 um wire. The
dummy units beside the wire are shortened so that it keeps 0.6 um from their MIM (MIM.e)
and 1.64 um from their TopMetal1. An east or west exit therefore needs units at least
6.1 um long in an array with a ring.

Metal5 next to a plate wider than 10 um in both directions must keep 0.6 um (M5.f), so
the units of the slice are 8.79 um wide (a 9.99 um plate) and 9.16 um long, and keep
0.24 um spacing, while larger units keep 0.6 um.

The dummy ring is one narrow unit (2.1 um) beside every outer row and column, at the
spacing of the array. The plates of the west, north and east dummies merge into Metal5
strips, and the top plates of all dummies into a TopMetal1 loop that TopVia1s tie to the
strips at the four corners. The south dummies stand between the tracks, so each has its
own TopVia1 below its MIM. A spare unit joins the strip at its end of the column. VSS
must be tied to ground at the level above, because the dummies' plates must not float.

Each group's capacitance includes the TopMetal1 that lies over its own plate margins and
tracks. A unit inside a column has the strap over its upper and lower margins, a unit at
a column end over one of them, and the units of the bar's row carry the bar over their
side margins, which is what sets the smallest unit below.

Smallest unit
~~~~~~~~~~~~~

The generator refuses units under 4 um, the smallest size for which cap_ratio held on
every array of the unit-size study with this layout (it was 3 um with the earlier
layout, whose arms covered every unit's margins alike). ``tclsh doc/cap_unit_study.tcl``
builds each array with a ring, extracts it and runs the caparray bench at the three
corners. The table gives the worst group error (%) of its run at commit ffda550.

.. list-table::
   :header-rows: 1

   * - Unit (um)
     - Weights
     - tt
     - ss_cold
     - ff_hot
   * - 3
     - 2 1 2 4 2
     - 1.302
     - 1.192
     - 1.435
   * - 3
     - 4 1 2 4 2
     - 1.302
     - 1.192
     - 1.435
   * - 3
     - 8 1 2 4 2
     - 1.504
     - 1.377
     - 1.658
   * - 3
     - 14 1 2 4 2
     - 1.010
     - 0.924
     - 1.115
   * - 3
     - 10 1 2 4 8
     - 0.131
     - 0.120
     - 0.144
   * - 3
     - 20 2 4 8 10
     - 0.191
     - 0.174
     - 0.210
   * - 3.5
     - 2 1 2 4 2
     - 0.984
     - 0.900
     - 1.086
   * - 3.5
     - 4 1 2 4 2
     - 0.984
     - 0.900
     - 1.086
   * - 3.5
     - 8 1 2 4 2
     - 1.087
     - 0.994
     - 1.199
   * - 3.5
     - 14 1 2 4 2
     - 0.784
     - 0.716
     - 0.865
   * - 3.5
     - 10 1 2 4 8
     - 0.093
     - 0.085
     - 0.103
   * - 3.5
     - 20 2 4 8 10
     - 0.148
     - 0.135
     - 0.163
   * - 4
     - 2 1 2 4 2
     - 0.780
     - 0.712
     - 0.861
   * - 4
     - 4 1 2 4 2
     - 0.780
     - 0.712
     - 0.861
   * - 4
     - 8 1 2 4 2
     - 0.830
     - 0.758
     - 0.917
   * - 4
     - 14 1 2 4 2
     - 0.629
     - 0.574
     - 0.695
   * - 4
     - 10 1 2 4 8
     - 0.071
     - 0.065
     - 0.079
   * - 4
     - 20 2 4 8 10
     - 0.117
     - 0.107
     - 0.130

The small arrays with spares set the limit, because their bar lies in the middle row and
covers the side margins of the units there, among them the one-unit group that is the
reference. ff_hot, where the kit's cap_cmim is at its lowest, is the worst corner in every
row. The two arrays without spares ({10 1 2 4 8} and {20 2 4 8 10}) hold at 3 um, but the
generator does not try to decide that.

Parameters and names
--------------------

Widths and lengths are in um on the kit's 5 nm grid. The kit's minima (0.15 um wide and
0.13 um long) are the generators' minima, and a ring must be at least 0.3 um wide. A
capacitor unit must meet the kit's MIM rules (at least 1.14 um wide and 1.3 um2, MIM.a and
MIM.f), lie in the 2 to 30 um that the kit's Magic generator draws, and be at least 4 um
wide and long, the generator's own smallest unit (see below). An array holds at most 256
units. A
mirror's input holds ``fingers``/2 units of two fingers and output k holds ``ratio_k``
times as many, and a row count that these units and fewer than one row of filler units
cannot fill is refused. A pair needs an even number of units a side in each ABBA row and a
whole number in each ABAB row. The symbols carry the row count as ``ROWS``, which changes
no device of the schematic. The cell name holds every parameter, for example
``qd_mirror_n_w2_l10_f2_r1x2_rows4_d1_dr0``, ``qd_ring_ptap_0_0_60_40_w0p5`` or
``qd_caparray_w8p79_l9p16_k18x1x2x4x5_ring1_tn_bw`` (ring, top plate north, buses west).

The schematics draw one kit device per unit with ``ng`` equal to the finger count and
leave the dummies out. A capacitor array's arity schematic (``cap1``, ``cap4`` or ``cap5``, and
``cap1_bare`` or ``cap5_bare`` without the VSS pin for an array without a ring) draws one
unit for each group, and the netlist build repeats it to the group's weight. A mirror's
arity schematic (``mirror1_p``, ``mirror2_n``, ``mirror2_p``, ``mirror3_n``, ``mirror5_n``)
draws the input and one unit of each output, and the netlist build repeats each output's
unit to its ratio. The sign-off's LVS merges the layout's parallel fingers and drops
the shorted dummies.

Size cases
----------

The table is written by ``python3 doc/sizes.py`` from the GDS that ``make layout``
leaves in ``build/gds``, and its first line names the commit that made it. Every figure
is measured on the built layout. Drawn gate is GatPoly over the device Activ, a dummy is
a gate whose gate, source and drain are one net (``checks/gates.py``), and active gate is
the drawn gate without the dummies. The MIM plate of a capacitor array is split into
active units (the top plate on TOP and the bottom plate on another net) and dummy units.
A unit test fails when the table no longer lists the size cases. The goals below the
table are the project's own figures, not rows of the specification, and a goal that is
missed stands in ``signoff/pending``.

The case list keeps every earlier size. A pair needs at least two units a side, so the
smallest pair has four fingers a side, and the L = 10 um pairs of 4 um a side (cases
``pair_n_amp`` and ``pair_n_amp_abba``) are drawn as four 1 um fingers. Row counts were
chosen for the new rows, because the number of units per row now sets both the width and
the dummy share.

.. include:: sizes.rst

Sign-off
--------

The size cases are listed in tests/cases/primitives.tcl. Every cell with transistors is
extracted with wire resistance (``parasitics = "rc"``), so the mirror and pair benches see
the routing. The bare rings hold no MOS and keep the capacitance-only extraction, because
Magic's resistance extraction can fail on such cells. The capacitor arrays keep it for
the same reason. A bare guard ring has no device,
and the sign-off refuses LVS of an analog cell whose schematic holds no device, so the
ring cases stand on signoff/pending with a reason that starts with ``tool:``. The
project's ring check (checks/rings.py) runs on every built cell in their place.

The kit's KLayout LVS deck is run on every mirror, pair, transmission-gate and capacitor
array case, and on every fixture, by ``make lvs-klayout`` in flat mode, as a second view beside the sign-off's Magic and netgen LVS.
The deck drops a dummy only when all four of its terminals are on one net, and the end
dummies and filler units of a row have their bulk on the ring. The netlist written for the
deck therefore names them as one device (``Mdummy`` on RAIL or TAIL, with the total width of
those fingers), computed from the case's parameters by ``checks/klayout_lvs.tcl``.

signoff/primitives.toml lists each ringless gate's fixture in place of the bare cell. At
commit d9740ee the run held 45 cells, and DRC, LVS with pins and extraction passed on all
four fixtures. The bare ringless gates pass DRC and LVS on their own as well, and the kit's
deck matches both the bare gates and the fixtures.
The ring check (checks/rings.py) judges a ringless gate only inside its fixture. A fixture
passes when exactly one closed ptap loop with Metal1 and contacts over its whole length
holds every device and carries a VSS label on its Metal1, so a fixture whose ring is
missing or open fails. A bare ringless gate passes only when its fixture is checked in the
same run and passes, and checked alone it fails.

The matched surroundings of every mirror and pair case are checked on the built GDS by
``checks/surroundings.py`` (design review case L5). The active gates of a cell form one
group. Each must have a gate (active or dummy) on both sides in its row at one common
spacing, the same diffusion beside it and the same Activ beyond its width ends, and for
PMOS the same distance to the NWell edge, where 1 um or more counts as far. The 1 um is
the project's layout rule, because the extraction passes the kit's models no well
proximity. Each active gate must also lie under the same area of every metal layer of the
stack (Metal1 to TopMetal2) as the others, compared exactly in database units, and a rail
that runs over only some units of a group fails. A passing cell is reported with its
Metal2 area over each gate. The check fails a cell with no active gate, with NMOS and
PMOS in one group, or whose GDS is missing or unreadable. It reads only the mirror and
pair cases, and a transmission gate or fixture given to it by name is reported as n/a.
It also compares
the dummies with the case: every active row must hold exactly ``-dummies`` dummy gates at
each end beyond the filler units that ``quasi_diff::unit_grid`` places there, the cell must
hold two full dummy rows when dummyrows is 1 and none otherwise, and the total of dummy
gates must be the case's. Measured only to the nearest gate, a copy of
``pair_n_ends_min`` (``-dummies 2``) without the outer of its two end dummies passed, and
it fails now.

The gate centroids of every mirror and pair case are checked on the built GDS by
``checks/centroid.py`` (design review case F3). Each active gate is given to its device
by its drain net, and the nets are named by the port labels in the GDS. A mirror's input
is every unit whose drain is on the diode-connected net, which must carry the label IN.
Each output's area-weighted gate centroid must lie within a quarter unit pitch (half a
finger pitch) of the input's along the rows and within one row pitch across them, the
row pitch being the mean distance between neighbouring active rows. In a cell of one row
the across limit is one database unit. The pair's device B is judged against device A
in the same way. The table gives the slice's mirrors, measured on the GDS of commit
0cf32c7 (before the centre column) and of commit d04cc53, output minus input.

.. list-table::
   :header-rows: 1

   * - Case
     - Output
     - Along, 0cf32c7 (um)
     - Across, 0cf32c7 (um)
     - Along, d04cc53 (um)
     - Across, d04cc53 (um)
     - Limits along and across (um)
   * - ``mirror3_n_bias``
     - OUT3 (divider branch)
     - +40.76
     - 0
     - 0
     - +1.56
     - 10.19 and 1.87
   * - ``mirror5_n_trim_rx``
     - OUT1 (trim LSB)
     - +20.76
     - -0.86
     - 0
     - -0.86
     - 5.19 and 1.40
   * - ``mirror2_p_divider``
     - OUT1 (TRIMREF)
     - +21.52
     - -1.06
     - 0
     - -1.06
     - 2.69 and 1.32
   * - ``mirror1_p_load``
     - OUT1 (X)
     - 0
     - 0
     - 0
     - 0
     - 1.19 and one database unit

At 0cf32c7 ten of the sixteen mirror cases failed the check. At d04cc53 every mirror and
pair case passes it, and the largest distance in the size table is 4.56 um, the OUT1 of
``mirror5_n_large`` across a drain channel of its 4 um rows. In the divider the diode
group that TRIMREF copies is the input and the 34 units of OUT2, which the slice ties
together. Its centroid lies 0.014 row above the cell centre, and TRIMREF stands half a
row below the centre, about 0.5 row pitch from the group. The bias mirror's across offset is compared in
``tests/test_centroid.py`` with the hand value w + 0.56 um = 1.56 um, one row across
the merged gate channel.

``signoff run signoff/primitives.toml`` at commit 4c6b54a, the first with the
shared-diffusion mirror and pair, met all three rows at the three corners. DRC and
extraction passed on all 41 cells and LVS on every cell with a device. The worst values
are given below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst mirror_ratio (%)
     - Worst pair_offset (mV)
     - Worst cap_ratio (%)
   * - tt
     - 0.15
     - 0.042
     - 0.79
   * - ss_cold
     - 0.090
     - 0.042
     - 0.72
   * - ff_hot
     - 0.66
     - 0.042
     - 0.87

The same run at commit d04cc53, with the mirrors in their centre-column placement and
52 cells, again met all three rows at the three corners (DRC and extraction on every cell,
LVS on every cell with a device). The worst mirror_ratio was 0.154 % at tt, 0.090 % at
ss_cold and 0.660 % at ff_hot, pair_offset 0.042 mV and cap_ratio 0.86 %. Against the run
at 0cf32c7 the worst output of no mirror case moved by more than 0.04 points. The extraction carries no
process gradient, so the rows judge only the wiring, and the placement is judged by the
centroid check.

Seven cases are the sizes that the slice uses: ``pair_n_rx``, ``mirror1_p_load``,
``mirror3_n_bias``, ``mirror2_p_divider``, ``mirror5_n_trim_rx``, ``cap4_cc`` (the Miller
capacitor with its CF-coded trims) and ``cap1_reset`` (the reset-only Miller branch). The
worst mirror error is that of ``mirror3_n_bias`` at ff_hot, and it sets the bias
mirror's unit. The error is nearly the same on every output and is also seen on the
schematic, so it is a property of the devices at 1 uA and 85 degC, not of the routing.
Units of 2 um by 30 um read 1.58 % and units of 2 um by 20 um 0.66 % on the schematic, so
the slice uses the shorter unit. The trim mirror's units of 0.6 um by 40 um read 2.15 % in
the same way at 33 nA and were replaced by 0.6 um by 10 um (0.18 %). With the
shared-diffusion rows, the extraction of every cell takes seconds.

The worst pair offset is that of ``pair_n_amp_abba`` at every corner. Its single ABBA row
takes TAIL from the left end of its rail, so the A units at the row ends and the B units
in the middle see different drops along the rail. At tt the two smallest ABBA rows read
2.7 and 3.2 uV, the ABAB cases, which put each side at both ends of the rows, 0.03 uV or
less, and the slice's ``pair_n_rx`` 0.007 uV. The worst
capacitor error is that of ``cap5_min`` at every corner.

The earlier run at commit 1559c96, before the slice's cases, read 0.30 % for the worst
mirror, that of ``mirror5_n_large`` OUT1 at ff_hot.

The CF array's group capacitances at tt are compared in ``make test`` with a hand
calculation, the unit count times the kit's 1.5 fF/um2 of area and 0.04 fF/um of edge
(``checks/cap_hand.tcl``, limit 3 %). At commit 1559c96 every group read between 1.47 and
1.53 % above it, the share of the routing and the plate fringe that the extraction adds.

Corner crossings
----------------

The mirror and pair benches were run once on the extracted netlists at the crossings
that the operating range allows, with ``signoff sim doc/crossings.toml BENCH --corner
CORNER`` at commit 4c6b54a. Every case met both rows.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst mirror_ratio (%)
     - Worst pair_offset (mV)
   * - ss, 1.14 V, 85 degC
     - 0.076
     - 0.042
   * - ff, 1.14 V, -40 degC
     - 0.25
     - 0.042
   * - sf, 1.2 V, 27 degC
     - 0.11
     - 0.042
   * - fs, 1.2 V, 27 degC
     - 0.25
     - 0.042
   * - tt with wcs passives
     - 0.15
     - 0.042
   * - tt with bcs passives
     - 0.15
     - 0.042

The worst mirror is ``mirror3_n_bias`` at every crossing. At fs its schematic reads
0.248 % on every output (``signoff sim ... --schematic`` at the same commit), so the
layout adds less than 0.01 %.

The same runs at commit d04cc53, with the mirrors in their centre-column placement, met
both rows at every crossing. The worst mirror_ratio was 0.078 % (ss, 85 degC), 0.250 %
(ff, -40 degC), 0.114 % (sf), 0.256 % (fs) and 0.154 % with either set of passives, and
the worst pair_offset 0.042 mV.

Three crossings were added at commit 00dc0cd: ff at 1.14 V and 85 degC, and the
passives against the transistors (ss at 1.14 V and -40 degC with bcs passives, ff at
1.26 V and 85 degC with wcs passives). The mirror and pair benches met both rows there,
with a worst mirror_ratio of 0.660 %, 0.090 % and 0.660 % and a worst pair_offset of
0.042 mV (``signoff sim doc/crossings.toml mirror pair --corner
ff_hot_low,ss_cold_bcs,ff_hot_wcs``, at the tree of that commit).

The wcs and bcs passives give the same figures. The cells hold no resistor or capacitor
device, and the extracted wire resistance and capacitance do not follow the passive corner.

The caparray bench was run the same way at commit dd3915c, with the capacitor arrays of
this layout. Its worst group is that of ``cap5_min`` (4 um units) at every crossing, and
cap_ratio was met everywhere.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst cap_ratio (%)
   * - ss, 1.14 V, 85 degC
     - 0.712
   * - ff, 1.14 V, -40 degC
     - 0.862
   * - sf, 1.2 V, 27 degC
     - 0.780
   * - fs, 1.2 V, 27 degC
     - 0.780
   * - tt with wcs passives
     - 0.712
   * - tt with bcs passives
     - 0.862

The capacitor figures follow the passive corner only. The bcs corner lowers the kit's MIM
capacitance, so the routing's share and the error grow.

The tgate bench was run the same way on the ringless gates in their fixtures at commit
575c157 (kOhm). No spec row reads it. The mux switch's row of the slice (mux_ron, at most
2 kOhm at VREF) is judged by the slice's own bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``tgate_min_bare``
     - ``tgate_mux_bare``
     - ``tgate_reset_bare``
     - ``tgate_large_bare``
   * - ss, 1.14 V, 85 degC
     - 106
     - 2.42
     - 1.21
     - 0.218
   * - ff, 1.14 V, -40 degC
     - 19.1
     - 1.11
     - 0.559
     - 0.106
   * - sf, 1.2 V, 27 degC
     - 29.2
     - 1.16
     - 0.580
     - 0.108
   * - fs, 1.2 V, 27 degC
     - 23.1
     - 1.15
     - 0.579
     - 0.104
   * - tt with wcs passives
     - 27.5
     - 1.19
     - 0.594
     - 0.108
   * - tt with bcs passives
     - 27.5
     - 1.19
     - 0.594
     - 0.108

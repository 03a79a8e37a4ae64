Primitive generators
====================

The library draws every primitive from single-finger kit devices (``sg13_lv_nmos`` and
``sg13_lv_pmos`` through ``magic::gencell``) placed in rows. The mirror puts its input
and all outputs in one common-centroid row. The pair uses one ABBA row or two ABAB rows
that face each other, so the gates of both rows meet in a channel between them. Every
active row has dummies at both ends, and a full row of dummies lies below and above the
array. All terminals of a dummy are tied to the ring.

Wiring
------

The kit's gate contact is kept and its via pads are switched off, because at the
smallest size they break the Metal1, Metal2 and Via1 spacing rules. Each terminal is
extended on Metal1 to a Via1 landing just outside the device. Gates leave on the side of
the gate contact and drains and sources on the other side. Vertical Metal2 straps run
from the landings to horizontal Metal3 buses above and below the ring, with one bus per
net. A net with buses on both sides (the mirror's IN) is joined by a Metal2 strap in a
channel on the left. Gate landings sit 0.3 um off the gate's centre line, to the left in
a row facing up and to the right in a row facing down, so facing rows never share a
strap column.

Every port is labelled in the top cell on its Metal3 bus, and BULK on the ring's Metal1.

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
   * - ``guardring``
     - RING
     - the ring alone

Parameters and names
--------------------

Widths and lengths are in um on the kit's 5 nm grid. The kit's minima (0.15 um wide and
0.13 um long) are the generators' minima, and a ring must be at least 0.3 um wide. A
mirror's input holds ``fingers`` units and output k holds ``ratio_k`` times as many. A
common-centroid row can hold at most one device with an odd unit count, which takes the
centre slot, so other counts are refused. A pair needs an even finger count per side.
The cell name holds every parameter, for example
``qd_mirror_n_w2_l10_f2_r1x2_d1`` or ``qd_ring_ptap_0_0_60_40_w0p5``.

The schematics draw one kit device per unit with ``ng`` equal to the finger count and
leave the dummies out. The sign-off's LVS merges the layout's parallel fingers and drops
the shorted dummies.

Size cases
----------

The table gives the bounding box of each size case in the built GDS, its aspect ratio
(long side over short side) and its active gate area. The gate area is the sum of W
times L over the circuit's own devices, without the dummies. A mirror holds fingers times
(1 + the sum of its ratios) units and a pair holds 2 times fingers units, each w by l. A
guard ring holds no device. The table is written by ``python3 doc/sizes.py`` from the GDS
that ``make layout`` leaves in ``build/gds``, and a unit test fails when it no longer
lists the size cases.

.. include:: sizes.rst

Sign-off
--------

The size cases are listed in tests/cases/primitives.tcl. A bare guard ring has no device,
and the sign-off refuses LVS of an analog cell whose schematic holds no device, so the
ring cases stand on signoff/pending with a reason that starts with ``tool:``. The
project's ring check (checks/rings.py) runs on every built cell in their place.

Corner crossings
----------------

The mirror and pair benches were run once on the extracted netlists at the crossings
that the operating range allows, with ``signoff sim doc/crossings.toml BENCH --corner
CORNER`` at the commit that adds this note. Every case met both rows.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst mirror_ratio (%)
     - Worst pair_offset (mV)
   * - ss, 1.14 V, 85 degC
     - 0.027
     - 1.5e-9
   * - ff, 1.14 V, -40 degC
     - 0.13
     - 3.6e-10
   * - sf, 1.2 V, 27 degC
     - 0.044
     - 2.2e-9
   * - fs, 1.2 V, 27 degC
     - 0.12
     - 2.2e-9
   * - tt with wcs passives
     - 0.066
     - 1.5e-9
   * - tt with bcs passives
     - 0.066
     - 1.5e-9

The worst mirror error at the locked corners is 0.30 % at ff_hot, from ``signoff run
signoff/primitives.toml --only spec`` at commit 4d0c3c7. It was seen in
``mirror5_n_large`` on every output alike, so leakage drawn from the input side is the
probable cause. The pair offset
is numerical noise, because the extracted netlist of a symmetric pair holds no resistance
and identical capacitances.

CI times
========

CI must finish within 60 minutes on a two-core machine. The times below were
measured, not estimated. The slice has no layout yet, so every simulation
runs on the schematic netlists, and the extracted chain, which the
architecture expects to dominate, is not timed.

Whole CI run
------------

``bash .ci/run`` on a clean clone of commit 37c9e0c, with an empty
environment, an empty HOME, ``CI=true`` and ``taskset -c 0,1``, while other
runs used two of the machine's other cores. Its own printed wall times:

=============================================== ==========
Item                                            Wall time
=============================================== ==========
``signoff run signoff/primitives.toml``         60 s
``signoff run signoff/rx_channel.toml``         2211 s
   of which its spec rows                       1749 s
   of which its two faults                      462 s
kit LVS deck (``make lvs-klayout`` cells)       94 s
the rest, by difference                         54 s
whole run                                       2419 s
=============================================== ==========

The rx_channel sign-off holds eight chain runs: noise and touch at the
three corners, and the two IBIAS rows. The rest of its spec time is the 120
offset samples and the single-slice benches. That commit still had the touch
bench of two transients a subframe and the noise bench at 100 ns. The
closing note of each change gives the wall time of its own CI run.

Single runs
-----------

Each was run with ``signoff sim`` on one core (``taskset``, ``-j 1``) at tt,
commit 31d7f79 (``tclsh benches/study/steps.tcl run``), while other runs
used the remaining cores of the machine.

=============================================== ==========
Run                                             Time
=============================================== ==========
noise bench, both subframes, eight landings     242 s
touch bench, both subframes, two chains         340 s
offset bench, one Monte Carlo sample            about 4 s
=============================================== ==========

The noise bench runs at a 50 ns step limit (213 s at 100 ns). The touch bench
holds the touched chain and its untouched reference in one transient a
subframe, so its operating points are twice as large as those of a single
chain. The earlier touch bench of two transients a subframe took 298 s at
commit 6bb12cb (report "Fourteen-slice chain study", operating point and
step control). The step limit between sample breakpoints and the KLU solver
took a subframe from 278 s to 91 s at commit 421818f.

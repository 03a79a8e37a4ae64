CI times
========

CI must finish within 60 minutes on a two-core machine. The times below were
measured, not estimated. The slice has no layout yet, so every simulation
runs on the schematic netlists, and the extracted chain, which the
architecture expects to dominate, is not timed.

Whole CI run
------------

``bash .ci/run`` on a clean clone of commit 453e890, with an empty
environment, ``CI=true`` and ``taskset -c 0,1``. Its own printed wall times:

=============================================== ==========
Item                                            Wall time
=============================================== ==========
``signoff run signoff/primitives.toml``         304 s
``signoff run signoff/rx_channel.toml``         1773 s
   of which its spec rows                       1366 s
   of which its two faults                      408 s
kit LVS deck (``make lvs-klayout`` cells)       49 s
the rest, by difference                         39 s
whole run                                       2165 s
=============================================== ==========

The rx_channel sign-off now holds eight chain runs: noise and touch at the
three corners, and the two IBIAS rows. The rest of its spec time is the 120
offset samples and the single-slice benches.

Single runs
-----------

Each was run alone with ``signoff sim`` on one core (``taskset``, ``-j 1``)
at tt, commit 453e890, while other runs used the remaining cores of the
machine.

=============================================== ==========
Run                                             Time
=============================================== ==========
noise bench, both subframes, eight landings     239 s
touch bench, both subframes, both runs          318 s
offset bench, one Monte Carlo sample            about 4 s
=============================================== ==========

A noise run spends about 45 s on the in-deck CF search, whose five
operating points of fifteen slices each need gmin stepping, and about 90 s
on each subframe's transient. The step limit of 100 ns between sample
breakpoints and the KLU solver took a subframe from 278 s to 91 s (report
"Fourteen-slice chain study").

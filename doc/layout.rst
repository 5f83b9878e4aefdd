Layout of the drawn blocks
==========================

The core, the bias generator and both terminations are drawn by short klayout.db scripts in
layout/ from the kit's PCells and its fixed npn13G2 cell, and ``make layout`` writes their GDS
into build/gds. Each block has a configuration of its own in signoff/ that checks DRC in the
kit's deck, LVS and the extraction, and simulates a row on the block alone from its
extraction with wire resistance. The driver's configuration simulates the core, the bias
and both terminations from their capacitance extraction, and the lines from their schematic.

.. figure:: layout.png

   The core (top, 888.8 x 137.3 um) and, below it from the left, the bias generator, term_in
   and term_out (``make picture``).

Core
----

All units of both tail DACs and the eight reference units stand in one row, in common
centroid about its middle, with a dummy at each end. Each segment is spread over its half of
the row and mirrored. Each half also holds 15 reserved slots for the units of the FFE tap,
which hold a dummy resistor and switch but no HBT until the tap is built, so the centroid and
the rails already fit the final array. The MSB pair sits above the first quarter of the row and the LSB pair above the third.

The rails are TopMetal1 straps over the row, each with its pin at the middle:

.. list-table::
   :header-rows: 1

   * - Rail
     - Strap
     - Worst current
     - Drop
     - Limit
   * - vss under the array
     - 17 um, eight vias a level down to every unit
     - 17 mA
     - 3.6 mV
     - 5 mV
   * - VB
     - 3 um over the units
     - 0.75 mA (feed and base current)
     - 0.6 mV
     - 1 mV
   * - tail_m
     - 4 um
     - 9 mA
     - 14.3 mV
     - 20 mV
   * - tail_l
     - 3 um
     - 4.5 mA
     - 10.4 mV
     - 20 mV
   * - vcc of the gate logic
     - 12 um over the logic
     - 1 mA
     - 0.8 mV
     - 10 mV

The worst currents are those of code 15 at fast_hot with the FFE tap at its largest code, and
layout/core.py prints the drops from the drawn straps and stops when one exceeds its limit.
Magic's resistance extraction gives the npn13G2 terminals no wire resistance, so VB and the
tails, which reach only HBTs, are checked by that calculation alone. The ground is also
checked by simulation: signoff/core.toml extracts the core with wire resistance and holds
``vb_offset``, VB against a replica of one reference unit that has no wiring, at codes 15. It
gives -1.5 to +0.5 mV at the three corners, and the first drawn core, whose ground was 1.2 um
Metal1 tied at one end, gave 266 mV at tt.

Core with wire resistance in the driver
---------------------------------------

The driver's benches take the core's capacitance extraction. ``make rc-check`` runs the same
benches once with a copy of the driver's configuration in which the core has parasitics
"rc". The table gives both on revision 903f0d8, with the bias on the schematic, and the
terminations on the schematic in the eye20 and ac runs and extracted in the trim runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - "c"
     - "rc"
     - Change
     - Tolerance
   * - eye20 tt, smallest eye (mV)
     - 127.92
     - 129.89
     - +1.5%
     - 1%
   * - eye20 tt, outer swing (mVppd)
     - 441.52
     - 441.67
     - +0.03%
     - 1%
   * - eye20 tt, RLM
     - 0.9669
     - 0.9760
     - +0.9%
     - 1%
   * - eye20 slow_cold, smallest eye (mV)
     - 118.39
     - 122.85
     - +3.8%
     - 1%
   * - eye20 slow_cold, outer swing (mVppd)
     - 411.69
     - 416.21
     - +1.1%
     - 1%
   * - eye20 slow_cold, RLM
     - 0.9724
     - 0.9767
     - +0.4%
     - 1%
   * - ac tt, MSB bandwidth (GHz)
     - 46.237
     - 46.238
     - 0.0%
     - 2%
   * - ac tt, group delay difference (ps)
     - 0.896
     - 0.896
     - 0.000 ps
     - 0.2 ps
   * - ac slow_cold, MSB bandwidth (GHz)
     - 43.937
     - 43.938
     - 0.0%
     - 2%
   * - ac slow_cold, group delay difference (ps)
     - 1.495
     - 1.494
     - -0.001 ps
     - 0.2 ps
   * - eye20 fast_hot, codes 15, smallest eye (mV)
     - 158.71
     - no operating point
     -
     - 1%
   * - trim tt, RLM at the chosen codes (8 and 8 in both)
     - 0.98172
     - 0.98280
     - +0.1%
     - 1%
   * - trim tt, static outer swing (mVppd)
     - 425.06
     - 424.94
     - -0.03%
     - 1%
   * - trim tt, outer swing at the chosen codes (mVppd)
     - 440.55
     - 440.52
     - -0.01%
     - 1%
   * - trim tt, smallest eye at the chosen codes (mV)
     - 128.12
     - 130.20
     - +1.6%
     - 1%

The small-signal figures, the trim's RLM and the static swing agree. The eye and, at
slow_cold, the outer swing move beyond their 1% tolerance, and every move is toward a larger
eye. The capacitance-only netlist hangs all of
the straps' capacitance straight on the tail nodes, while with wire resistance part of it
sits behind the straps' resistance and loads the tails less at the symbol rate. The static
currents agree: core_ratio gives the tail ratio within 0.1% and the total current at codes
15 and fast_hot within 0.02% of the schematic. At fast_hot with codes 15 the driver with the
resistive core found no operating point ("Transient op failed"), and an eye20 run with it
takes about 15 CPU minutes against 2. The driver's configuration therefore keeps "c", which
gives the lower eye and swing at both corners, and the open item stands in signoff/pending
(``core_rc_in_driver``).

Latch-up ties
-------------

The SG13G2 layout rules, section 7.2 Latch-up, allow at most 20 um from any part of N+Activ
inside PWell to a substrate tie (LU.b), and from any part of P+Activ inside NWell to an NWell
tie (LU.a, one of the kit's extra rules). The kit's KLayout deck, which the blocks' sign-off
runs, keeps a whole N+Activ shape that reaches a grown tie anywhere, so it passes a long
shape whose far end lies beyond 20 um, and its LU.a stands behind a latch-up switch of the
extra rules. ``make latchup``, which ``make test`` runs before the sign-off, takes both rules
as written with scripts/latchup.py:
it grows every tie by 20 um with a 64-sided polygon inside the circle and reports each part
of Activ left outside, and it fails on any. Its tests (tests/test_latchup.py) place single
shapes at 19.6 and 20.4 um in four directions, a long strip whose far 10 um must be reported,
and the bias with the planted fault tests/faults/bias_right_tie.patch, which takes away the
right-hand ties of the sink mirror and must be reported under LU.b.

Each MOS in the bias has a body tie on its left, and one on its right as well where its
active area is wider than 16 um, which are the sink mirror's ``xmnd`` (19.6 um) and ``xmno``
(21.0 um). In run P of the README (.ci/run on revision dfd40bd), ``make latchup`` reported no
part under either rule in the drawn core, bias, term_in and term_out.


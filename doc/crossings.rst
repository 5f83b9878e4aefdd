Corner crossings
================

The sign-off corners hold process, supply and temperature together (slow at 1.71 V, fast at
1.89 V) and move the passives and the HBTs with the MOS devices. The crossings below take
the combinations that those corners leave out, and run each block's shortest bench there
once, outside continuous integration. They are defined in crossings/cocpam.toml and run by

.. code-block:: sh

   make crossings JOBS=2

which writes build/crossings.log and a run folder for each bench and crossing under
build/crossings/spec. The core, the terminations and the bias are extracted layouts, and the
lines are schematic.

.. list-table:: Crossings
   :header-rows: 1

   * - Name
     - MOS
     - Supply
     - Temperature
     - res and cap
     - hbt
   * - ss_cold
     - ss
     - 1.71 V
     - 0 C
     - typical
     - typical
   * - ff_hot_low
     - ff
     - 1.71 V
     - 105 C
     - bcs
     - bcs
   * - ss_fastpass_cold, ss_fastpass_hot
     - ss
     - 1.71 V
     - 0 C, 105 C
     - bcs
     - wcs
   * - ff_slowpass_cold, ff_slowpass_hot
     - ff
     - 1.89 V
     - 0 C, 105 C
     - wcs
     - bcs

Small-signal benches
--------------------

The ac and s22 benches hold both streams at balance. At ff_hot_low and ff_slowpass_hot their
plain operating point fails dynamic gmin stepping, true gmin stepping and source stepping, and
ngspice's transient operating point that follows (10 us in steps of 100 ns) had not ended after
15 minutes. The crossings therefore run both decks through scripts/running_point.py, which

1. runs the deck's circuit for 15 ns from its power-down operating point, with pd released at
   0.15 ns by the waveform of the deck's pd source,
2. writes every node voltage at the end of that transient (ngspice's ``wrnodev``) and turns each
   line into a nodeset,
3. runs the deck's own control section on the same circuit with those nodesets, skipping the
   plain Newton solve, so that dynamic gmin stepping starts from the running point.

To run them alone at one crossing, you name it:

.. code-block:: sh

   signoff sim crossings/cocpam.toml ac s22 --corner ff_hot_low

The operating point that the ac run uses is then a DC solution, not the state at the end of a
transient. This matters because the emitter nodes of the switched-off DAC units float. On
revision 8c7d4a4 at ff_hot_low (ngspice alone on the ac deck, extracted core) they sat at 0.58 V
in the DC solution and at 0.45 V after a 40 ns transient, and the pair HBTs were 0.31 K short of
their DC temperature rise. An ac run from ngspice's transient operating point
(``optran 0 0 0 100p 40n 0``) gave 49.43 GHz and 0.215 ps there, against 49.11 GHz and 0.194 ps
at DC.

Each ac run solves its own operating point, and at 105 C gmin stepping has ended in the zero
state of the bias after the first operating point had converged. Both decks therefore read the
reference current after the ac run that used it. They give no figure below 350 uA, and the ac
bench gives none when the LSB run's reference current is more than 1% off the MSB run's.

The sign-off keeps the plain decks, because the nodesets slow every operating point down. On
revision 8c7d4a4 one operating point at tt took 4 CPU seconds plain, 34 from nodesets and 20 from
nodesets without the Newton solve (ngspice alone). The plain decks converge at every sign-off
corner by dynamic gmin stepping.

Results
-------

``make crossings JOBS=3`` on revision e75f3c0, whose core, terminations and bias are extracted
and whose lines are schematic, gave every bench's figure at every crossing in 15.1 minutes wall
and 42.9 CPU minutes. ac, s22 and eye20 reach their operating point from the nodesets of a
start-up transient from power-down, which also gives eye20 its figure at ff_hot_low, where the
plain operating point fails. The MSB bandwidth, the group delay difference, the return loss, the
outer swing and the eyes hold their rows at every crossing. The bias wakes in one event at every
crossing. Its start-up now feeds bounded currents into A and B, so the feed takes 9.3 to 16.0 ns
to settle within 1% (bias_dc), against 4.2 to 7.0 ns with the earlier kick on the schematic bias
of revision 3a49391, and the eyes are 0.3 to 0.8 mV smaller than there.

.. list-table:: Every bench at every crossing, revision e75f3c0
   :header-rows: 1

   * - Crossing
     - feed (uA)
     - wake (ns)
     - vce_max (V)
     - MSB bandwidth (GHz)
     - group delay difference (ps)
     - return loss (dB)
     - eye (mV)
     - outer swing (mVppd)
   * - ss_cold
     - 701.1
     - 10.905
     - 1.0763
     - 45.754
     - 1.09
     - 15.298
     - 128.46
     - 443.11
   * - ff_hot_low
     - 760.44
     - 9.305
     - 0.99859
     - 48.789
     - 0.317
     - 16.358
     - 129.65
     - 450.48
   * - ss_fastpass_cold
     - 787.13
     - 12.045
     - 1.0988
     - 47.236
     - 0.639
     - 16.463
     - 136.82
     - 461.89
   * - ss_fastpass_hot
     - 780.25
     - 16.025
     - 1.1161
     - 47.177
     - 0.623
     - 16.511
     - 124.69
     - 426.46
   * - ff_slowpass_cold
     - 636.22
     - 11.761
     - 1.1162
     - 44.612
     - 1.431
     - 14.197
     - 120.73
     - 428.19
   * - ff_slowpass_hot
     - 621.02
     - 9.565
     - 1.12
     - 45.104
     - 1.298
     - 14.18
     - 114.49
     - 403.4

The runs of the revisions below came first and are kept for their comparisons.

``signoff sim crossings/cocpam.toml ac s22 -j 2 --out build/crossop/cross`` ran both benches at
every crossing with the drawn blocks of revision 400b074, whose core and terminations are
extracted (the bias and the lines are schematic). The 12 runs took 454 CPU seconds (4.0 minutes
wall). The same benches by the same method at the four corners of the specification
(crossings/cocpam.toml with those corners in place of the crossings, 321 CPU seconds for 8 runs)
gave every figure of the plain decks (``signoff sim signoff/cocpam.toml ac s22 -j 2``) to the last
digit printed. Both sets are in the table.

.. list-table:: ac and s22 from the running point, layouts of revision 400b074
   :header-rows: 1

   * - Corner
     - iref_ua
     - msb_bw_ghz
     - lsb_bw_ghz
     - gd_diff_ps
     - rl_min_db
   * - ss_cold
     - 691.7
     - 45.75
     - 52.67
     - 1.090
     - 15.30
   * - ff_hot_low
     - 749.8
     - 48.79
     - 53.95
     - 0.317
     - 16.36
   * - ss_fastpass_cold
     - 768.7
     - 47.24
     - 53.48
     - 0.639
     - 16.46
   * - ss_fastpass_hot
     - 745.5
     - 47.18
     - 53.36
     - 0.623
     - 16.51
   * - ff_slowpass_cold
     - 631.9
     - 44.61
     - 51.93
     - 1.431
     - 14.20
   * - ff_slowpass_hot
     - 612.6
     - 45.10
     - 51.98
     - 1.298
     - 14.18
   * - tt
     - 690.4
     - 45.81
     - 52.65
     - 1.071
     - 15.31
   * - slow_cold
     - 627.8
     - 43.41
     - 51.45
     - 1.690
     - 14.21
   * - slow_hot
     - 607.2
     - 43.35
     - 51.31
     - 1.653
     - 14.22
   * - fast_hot
     - 753.7
     - 48.78
     - 53.95
     - 0.317
     - 16.36

The MSB bandwidth (at least 16 GHz), the group delay difference (at most 3 ps) and the output
return loss (at least 10 dB) hold at every crossing.

Run E (``.ci/run`` on revision 861249e, in the datasheet) had only the core extracted. With the
core of revision 8c7d4a4, and the terminations still schematic, the plain decks gave run E's
figures exactly (46.237 GHz at tt and 43.899 GHz at slow_hot, 0.896 ps and 15.088 dB at tt), and
the crossings gave 49.11 GHz and 0.194 ps at ff_hot_low and 45.61 GHz and 1.103 ps at
ff_slowpass_hot, as the variant of revision 07ae743 did where its operating point converged.
Extracting the terminations moves the tt figures to 45.81 GHz, 1.071 ps and 15.31 dB. The decks of
revision 400b074 itself, with one operating point more each, give the same figures, so the change
comes from the terminations' layout.

The plain decks of the sign-off now solve one operating point fewer, because the reference
current is read after the ac run. Their CPU time fell as below (ngspice alone on the run decks of
``signoff sim signoff/cocpam.toml ac s22 -j 2``, one run at a time, layouts of revision 400b074),
with the same figures. The host varies by up to half between repeats of the same deck.

.. list-table:: CPU seconds of the plain decks
   :header-rows: 1

   * - Bench
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - ac, before
     - 10.2
     - 13.0
     - 14.6
     - 15.3
   * - ac, now
     - 6.8
     - 5.4
     - 8.4
     - 7.4
   * - s22, before
     - 6.5
     - 7.9
     - 10.1
     - 7.8
   * - s22, now
     - 2.9
     - 3.4
     - 4.1
     - 3.7

Still open:

- The plain operating point of ac and s22 still fails every stepping method at ff_hot_low and
  ff_slowpass_hot, and that of eye20 at ff_hot_low, so the poor conditioning itself stays listed
  in signoff/pending. These decks take their operating point from a start-up transient instead.
  At the sign-off corners the same holds for ac under the planted fault lsb_line_short at
  slow_hot and for eye25 at fast_hot.
- The plain Newton solve fails from nodesets on every node even at tt, where the nodesets are
  the DC solution itself, so the nodesets cannot make the sign-off decks faster.
- bias_dc ran again on revision e75f3c0 (the first table). Its fuller table below is that of
  revision 63a7b24, with the earlier start-up.

Bias and eye
------------

The bias of revision 63a7b24 has 4/1 um start-up devices, a supply detector with rppd resistors
of 38 and 69 kohm (0.5 um wide), and the bias bench steps its slow ramp by at most 2 ns.
``make crossings JOBS=2`` on that revision ran bias_dc at every crossing.

.. list-table:: bias_dc, revision 63a7b24
   :header-rows: 1

   * - Crossing
     - feed_ua
     - wake_ns
     - vti_dip_mv
     - kick_pct
     - vce_max_v
     - slow ramp
   * - ss_cold
     - 701.4
     - 4.61
     - 0.0
     - 9e-10
     - 1.13
     - 701.1 uA
   * - ff_hot_low
     - 760.6
     - 4.37
     - 0.1
     - 3e-5
     - 1.23
     - 760.3 uA
   * - ss_fastpass_cold
     - 787.4
     - 5.41
     - 0.0
     - 8e-10
     - 1.14
     - 787.2 uA
   * - ss_fastpass_hot
     - 780.5
     - 7.01
     - 9.9
     - 7e-6
     - 1.13
     - 780.1 uA
   * - ff_slowpass_cold
     - 636.6
     - 4.99
     - 15.1
     - 1e-8
     - 1.39
     - 636.5 uA
   * - ff_slowpass_hot
     - 621.3
     - 4.22
     - 14.5
     - 3e-5
     - 1.38
     - 621.1 uA

The bias runs at every crossing, and the slow supply ramp ends in the running state at
each. The faults of the first run of the crossings are mended:

- At ss_fastpass_hot the supply detector stayed tripped at 1.71 V, and the supply hold
  carried 115% of the core branch current (feed 911 uA). With the detector's resistors in
  rppd its trip point lies at 1.23 to 1.60 V over the crossings, and the start-up current
  there is 7e-6 % of the core branch.
- At ss_fastpass_cold the feed current drifted over the last 5 ns of the window. It now
  settles (787.4 uA).
- ngspice stopped with "timestep too small" on the bias HBT xq1 during the 10 us supply ramp
  at two crossings, and at all six with the smaller start-up devices. The slow ramp now steps
  by at most 2 ns, as the startup bench does, and ends at every crossing.
- VTI dipped by 245 mV during the wake at ff_slowpass_cold, and the feed took 14.8 ns to
  settle. With the smaller start-up devices the dip is at most 15 mV and the wake at most
  7 ns.

A variant with the detector's resistors 1 um wide (revision 07ae743), whose plain operating point
converged at ff_hot_low, gave 49.1 GHz, 0.19 ps and 16.1 dB there, and 45.6 GHz and 1.10 ps at
ff_slowpass_hot, where its s22 operating point failed. It was not kept, because it failed
operating points at the sign-off corners.

``signoff sim crossings/cocpam.toml eye20 -j 2 --out build/crossop/cross_eye`` ran eye20 at every
crossing with the layouts of revision 400b074. eye20 starts from its operating point with the
inputs at their first state. That operating point converged at every crossing on revision 330052c,
but with the layouts of revision 400b074 it fails at ff_hot_low. Dynamic gmin stepping, true gmin
stepping and source stepping fail, and the transient operating point stops with "timestep too
small" on a dummy HBT of the core (x575, every terminal on vss). So ff_hot_low has no eye there.
Revision 330052c gave 131.2 mV and 456.7 mVppd there.

.. list-table:: eye20, layouts of revision 400b074
   :header-rows: 1

   * - Crossing
     - eye_min_mv
     - outer_mvppd
     - power_mw
   * - ss_cold
     - 128.9
     - 444.4
     - 18.09
   * - ff_hot_low
     - no figure
     - no figure
     - no figure
   * - ss_fastpass_cold
     - 137.2
     - 462.9
     - 20.11
   * - ss_fastpass_hot
     - 125.2
     - 427.5
     - 19.80
   * - ff_slowpass_cold
     - 121.3
     - 429.6
     - 18.35
   * - ff_slowpass_hot
     - 115.3
     - 404.3
     - 18.01

The 20 GBaud eye holds its limit (1 mV) at every crossing where it ran.

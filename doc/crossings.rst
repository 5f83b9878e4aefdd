Corner crossings
================

The sign-off corners hold process, supply and temperature together (slow at 1.71 V, fast at
1.89 V) and move the passives and the HBTs with the MOS devices. The crossings below take
the combinations that those corners leave out, and run each block's shortest bench there
once, outside continuous integration. They are defined in crossings/cocpam.toml and run by

.. code-block:: sh

   make crossings JOBS=2

which writes build/crossings.log and a run folder for each bench and crossing under
build/crossings/spec. The core is the extracted layout, every other block the schematic.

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

Results
-------

The bias of this revision has 4/1 um start-up devices, a supply detector with rppd resistors
of 38 and 69 kohm (0.5 um wide), and the bias bench steps its slow ramp by at most 2 ns. The
eye benches start from the operating point with pd low.

``make crossings JOBS=2`` on revision 63a7b24, which has this bias, ran bias_dc at every
crossing (table below). Its ac runs at ff_hot_low and ff_slowpass_hot then hung in ngspice's
transient operating point for over 20 minutes, and the run was stopped, so that run gave ac,
s22 and eye20 no figures on this bias (see "Operating points at 105 C" in the design failures
note, and signoff/pending). The later run on revision 330052c, at the end of this page, gave
eye20 at every crossing and ac and s22 at four of the six.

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

A variant with the detector's resistors 1 um wide (revision 07ae743), whose operating point
converged at those two crossings, ran all four benches there. Its bias_dc figures agree with
the table above within 2.5 ns of wake time and 5 mV of VTI dip. Its ac, s22 and eye20 figures
are below. They describe that variant, not this revision, whose resistors stayed 0.5 um wide
because the 1 um variant failed operating points at the sign-off corners.

.. list-table:: ac, s22 and eye20, revision 07ae743
   :header-rows: 1

   * - Crossing
     - iref_ua
     - msb_bw_ghz
     - gd_diff_ps
     - rl_min_db
     - eye_min_mv
     - outer_mvppd
   * - ss_cold
     - 691.7
     - 46.2
     - 0.92
     - 15.1
     - 133.0
     - 448.1
   * - ff_hot_low
     - 749.8
     - 49.1
     - 0.19
     - 16.1
     - 133.3
     - 454.6
   * - ss_fastpass_cold
     - 768.7
     - 47.6
     - 0.49
     - 16.2
     - 140.3
     - 466.1
   * - ss_fastpass_hot
     - 745.5
     - 47.5
     - 0.47
     - 16.2
     - 129.8
     - 428.8
   * - ff_slowpass_cold
     - 631.9
     - 45.1
     - 1.23
     - 14.0
     - 126.2
     - 433.9
   * - ff_slowpass_hot
     - 612.6
     - 45.6
     - 1.10
     - no figure
     - 120.8
     - 408.2

Bandwidth, group delay, return loss and the 20 GBaud eye of the variant hold their limits at
every crossing where they ran. At ff_slowpass_hot its s22 bench's operating point failed every
stepping method, so it gave no return loss there.

Revision 330052c
----------------

``signoff sim crossings/cocpam.toml ac s22 eye20 -j 6 --out build/cx`` on revision 330052c,
which has the bias above and the eye benches' tenfold truncation error, ran eye20 at every
crossing and ac and s22 at four of them. At ff_hot_low and ff_slowpass_hot the operating
point of ac and of s22, both with the inputs at balance, failed dynamic gmin stepping, true gmin
stepping and source stepping. Both s22 runs then failed the transient operating point
("timestep too small") after about 11 minutes, and both ac runs were still in it after 15
minutes, when they were stopped. eye20, whose operating point has the inputs at their first
state, converged there. A trial of the ac deck at ff_hot_low with the transient
operating point stepped by 10 ps over 30 ns (``optran 1 1 1 10p 30n 0``) was still in it after
7 minutes.

.. list-table:: ac, s22 and eye20, revision 330052c
   :header-rows: 1

   * - Crossing
     - iref_ua
     - msb_bw_ghz
     - gd_diff_ps
     - rl_min_db
     - eye_min_mv
     - outer_mvppd
     - power_mw
   * - ss_cold
     - 691.7
     - 46.2
     - 0.92
     - 15.1
     - 130.6
     - 449.0
     - 18.09
   * - ff_hot_low
     - no figure
     - no figure
     - no figure
     - no figure
     - 131.2
     - 456.7
     - 19.87
   * - ss_fastpass_cold
     - 768.7
     - 47.6
     - 0.49
     - 16.2
     - 138.3
     - 466.4
     - 20.11
   * - ss_fastpass_hot
     - 745.5
     - 47.5
     - 0.47
     - 16.2
     - 127.5
     - 429.4
     - 19.80
   * - ff_slowpass_cold
     - 631.8
     - 45.1
     - 1.23
     - 14.0
     - 123.5
     - 436.0
     - 18.35
   * - ff_slowpass_hot
     - no figure
     - no figure
     - no figure
     - no figure
     - 117.8
     - 408.5
     - 18.01

Where they ran, the bandwidth, group delay, return loss and 20 GBaud eye hold their limits
(16 GHz, 3 ps, 10 dB, 1 mV). The eye at every crossing is 1.4 to 2.5% below the variant's above,
as the looser step control makes it at tt, and the ac and s22 figures at the four crossings are
the same to the digits shown, but for a reference current 0.1 uA lower at ff_slowpass_cold. The missing
ac and s22 figures stay open in signoff/pending (operating_point_conditioning).

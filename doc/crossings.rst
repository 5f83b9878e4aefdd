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

The figures below come from the run of ``make crossings JOBS=2`` on the revision that added
the drawn core and the reworked bias, with the eye benches still folding after a 2 ns hold.
The bias_dc, ac and s22 benches ran at every crossing. The eye20 runs were stopped before
all had ended. Those that ended refused their figures, because the reference current at the
start of the folded period was still 1.04 to 1.37 mA against about 0.7 mA at its end. The
eye benches now hold their inputs for 10 ns, and eye20 has not been run at the crossings
since.

.. list-table:: ac and s22
   :header-rows: 1

   * - Crossing
     - iref_ua
     - msb_bw_ghz
     - gd_diff_ps
     - rl_min_db
   * - ss_cold
     - 691.7
     - 46.2
     - 0.92
     - 15.1
   * - ff_hot_low
     - 749.8
     - 49.1
     - 0.19
     - 16.1
   * - ss_fastpass_cold
     - 768.7
     - 47.6
     - 0.49
     - 16.2
   * - ss_fastpass_hot
     - 856.9
     - 47.0
     - 0.57
     - 16.3
   * - ff_slowpass_cold
     - 631.8
     - 45.1
     - 1.23
     - 14.0
   * - ff_slowpass_hot
     - 612.6
     - 45.6
     - 1.10
     - 14.0

Bandwidth, group delay and return loss hold their limits at every crossing.

.. list-table:: bias_dc
   :header-rows: 1

   * - Crossing
     - feed_ua
     - wake_ns
     - vti_dip_mv
     - kick_pct
     - vce_max_v
     - slow ramp
   * - ss_cold
     - 700.9
     - 5.79
     - 16.0
     - 2e-9
     - 1.08
     - 701.1 uA
   * - ff_hot_low
     - 760.1
     - 7.09
     - 16.7
     - 0.003
     - 1.16
     - 760.3 uA
   * - ss_fastpass_cold
     - no figure
     - no figure
     - no figure
     - no figure
     - 1.09
     - 787.2 uA
   * - ss_fastpass_hot
     - 910.7
     - 5.06
     - 11.3
     - 114.8
     - 1.08
     - stopped
   * - ff_slowpass_cold
     - 635.8
     - 14.78
     - 245.2
     - 8e-8
     - 1.32
     - stopped
   * - ff_slowpass_hot
     - 621.0
     - 4.73
     - 114.3
     - 1e-4
     - 1.30
     - 621.1 uA

Three crossings show faults of the bias, each listed in signoff/pending:

- At ss_fastpass_hot the supply detector stays tripped at 1.71 V. The supply hold then
  carries 115% of the core branch current, and the feed is 911 uA instead of about 620 uA.
- At ss_fastpass_cold the feed current was still drifting by more than 0.3% over the last
  5 ns of the 30 ns window, so bias_dc gave no running figure.
- At ff_slowpass_cold and ss_fastpass_hot ngspice stopped with "timestep too small" on the
  bias HBT xq1 during the 10 us supply ramp, so the slow-ramp start-up has no figure. In that
  first run bias_dc printed 0 uA for it from the failed measure. The bench now prints no
  figure when a ramp stops early.

VTI dips by 245 mV during the wake at ff_slowpass_cold and the feed takes 14.8 ns to settle
within 1%, against 16 to 114 mV and 4.7 to 7.1 ns elsewhere. No row holds the VTI dip.

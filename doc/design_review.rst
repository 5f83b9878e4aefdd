Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below is a case that fails
in the plan as first written, worked through by hand from the kit's model cards. The table
keeps the fix and the run that now covers it. Severity is "serious" where a binding row or
the part itself would fail, and "minor" where a margin or a budget was wrong.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A follower on VB needs 1.77 V or more at slow_cold (1.71 V, 0 C), so VB collapses
       and both tails fall to about half.
     - serious
     - VB is the node of eight diode-connected reference units in the array, fed with
       0.7 mA by an sg13_hv PMOS, with no follower.
     - trim at slow_cold prints the range of the reference current over its steps (625 to
       632 uA against 689 to 694 uA at tt); eye20 at slow_cold.
   * - R2
     - An NMOS switch in a unit's base has 0.76 V of gate drive against about 1 V of
       threshold at slow_cold, so every segment stays off.
     - serious
     - No switch in a base. Every unit has an sg13_hv NMOS in its emitter leg with full
       gate drive.
     - trim prints the output step at codes 0 and 15 against code 8 for each path
       (``msb_code0_ratio`` and the like), at every corner.
   * - R3
     - Pulling the bias mirror gates to vcc in power-down puts 1.89 V across a bias HBT.
     - serious
     - A bias HBT whose collector meets a PMOS diode node reaches it through an sg13_hv
       NMOS that opens in power-down.
     - vce and vce_ramp, active, powered down and waking, at 1.89 V.
   * - R4
     - With the sink off and the VTI resistor connected, VTI rises toward vcc and the idle
       tails see more than 1.5 V.
     - serious
     - The VTI switch closes on the bias's run signal only. A divider of at most 2 uA holds
       VTI otherwise.
     - vce_ramp (10 ns supply ramp, pd low, code 15, outer state held) and vce (pd
       release), both at 1.89 V.
   * - R5
     - The eye was folded while the bias was still waking.
     - serious
     - pd is released at 0 and the inputs are held until 20 ns. The eye measurement compares
       the reference current at both ends of the folded window and gives no figure past 1%.
     - eye20 and eye25 print ``iref_start_ua`` and ``iref_end_ua``.
   * - R6
     - A trim search by transients costs hours of CPU.
     - serious
     - The search uses 68 static operating points and superposition of the code steps,
       confirmed by one static run and one PRBS-7 period at the chosen codes.
     - trim prints ``superposition_error_mv`` and the reference-current range of its
       operating points.
   * - R7
     - The output line's series R sends 48.7% of the MSB current and 51.3% of the LSB
       current to the load, so RLM at codes 8 is 0.93.
     - minor
     - The MSB unit is 2.1 LSB units in current (Nx = 2, emitter resistor and switch scaled).
     - trim at tt, chosen codes against 8 and 8.
   * - R8
     - The self-biased bias core has a positive loop gain below 0 dB, so no phase margin
       exists to measure.
     - minor
     - The stability row is the largest closed-loop peaking of any loop.
     - loops.
   * - R9
     - The vce run ended 2 ns after release, inside the wake time.
     - minor
     - pd is asserted again 25 ns after release, with two PRBS-7 periods (12.7 ns) in the
       second half of that time. The 10 ns supply ramp is its own bench.
     - vce and vce_ramp.
   * - R10
     - Nothing showed that the start-up device turns off.
     - minor
     - The startup bench prints ``kick_ua``, with a project row of at most 1% of the core
       current.
     - startup.
   * - R11
     - The tap capacitance was uncertain by a factor of two.
     - minor
     - The tap capacitance was taken from an AC run of the gain cell at balance (40 fF and
       18 fF at the bases, 13.5 fF and 7 fF at the collectors, schematic, tt). The LSB input
       section is padded so that both taps load their lines with 127 fF.
     - ac prints the group delay difference over 1 to 16 GHz.
   * - R12
     - The fast_hot supply current was understated.
     - minor
     - The budget is about 13 mA and 25 mW at fast_hot, codes 15.
     - eye20 at fast_hot prints ``power_mw``.
   * - R13
     - The VTI generator follows 95% of a DC-coupled source's common mode.
     - minor
     - The port table states vcc - 0.25 V +- 50 mV from the serializer. Every bench's
       stream source sits at vcc - 0.25 V.
     - every bench with a stream source.
   * - R14
     - The power-down budget assumed keepers of exactly 0.2 uA.
     - minor
     - The keepers are 1.6 Mohm; see C11.
     - pdcur.
   * - R15
     - The sign-off CPU time was underpriced.
     - minor
     - The budget counts the trim samples and the fault reruns.
     - CI wall time, recorded at each landing.
   * - R16
     - Three single-unit groups cannot all share the array centre.
     - minor
     - Eight reference units spread symmetrically, the two 1-unit segments placed about the
       centre.
     - rlm_mismatch, once the core is drawn.
   * - S1
     - A DeltaVBE cell with the VBE/R resistor across its 1x diode and equal mirror currents
       never adds VBE/R. At 0 C it has only its zero state.
     - serious
     - The bias adds VBE/R currents at two nodes held at one VBE by a third HBT (see the bias
       design note).
     - loops, startup and wake at every corner.
   * - S2
     - The trim search accepts codes from the static swing alone, so the trimmed part can
       miss 300 mVppd at 20 GBaud while both rows pass.
     - serious
     - The trim bench runs one PRBS-7 period at the chosen codes. If the outer swing there
       is short of 300 mVppd, it scales every static swing by the measured ratio and chooses
       again.
     - trim prints ``trimmed_swing_mvppd``, held to 300 mVppd by the project row
       ``trimmed_swing``.

Review of the first cut
-----------------------

The first landed driver was read as a designer reads it, with runs of the ac, eye20 and vce
benches and a transient started from the operating point that the ac bench found. The rows
below are its findings and the repairs now in the project.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A plain operating point lands on the balance point of the start-up loop (91 uA of
       reference current at slow_hot against about 606 uA running), so ac and s22 give no
       figure at slow_hot and fast_hot. Their nodesets never applied.
     - serious
     - The run detector copies the delta-VBE current through Q7 and trips at about 10 uA,
       between the 3 uA of the unstable point and the 34 uA of the running point, so the
       start-up loop has no balance point. The nodesets were removed.
     - ac and s22 print ``iref_ua`` at every corner and refuse a figure below 350 uA. The
       bias design note records a 300 ns transient from each DC solution that the solver
       found at slow_hot and fast_hot.
   * - C2
     - On a 10 us supply ramp the bias drops out of its running state and is kicked back in
       between about 0.8 and 1.35 V, and the solver stalls there at slow_cold.
     - serious
     - A supply detector, a replica of a mirror unit's VSG, holds the core up through a
       second start-up device until the supply can carry it (1.48 to 1.64 V), and lets go
       once.
     - startup (``swing_mvppd`` and ``kick_pct``) and the slow ramp of bias_dc at every
       corner.
   * - C3
     - The vce benches drive the inputs from DC sources that hold VTI, so the VTI switch fix
       (R4) is untested. With idle inputs on a 10 ns supply ramp VTI lagged at 0.2 to 0.7 V
       and a pair HBT reached 1.85 to 1.88 V.
     - serious
     - Each vce bench adds a case with idle inputs and prints VTI at its largest Vce. The VTI
       bypass is tied to vcc, so VTI follows a fast ramp.
     - vce and vce_ramp, idle case, at every corner at 1.89 V.
   * - C4
     - Benches that reach inside the core break or fall back to the schematic once the core
       is extracted (78 unit-emitter probes in vce, an include of design/core.sp in trim).
     - serious
     - Units are bounded by their tail node, reference units by VB and the pairs by their
       collectors against the labelled tails. The reference current is read from the bias's
       feed less its replicas. No deck includes a block that signoff supplies.
     - every row with the extracted core.
   * - C5
     - hbt_vce is 1.42 V at slow_hot, 1.471 V with the input common mode 50 mV high, set by
       VB coupling into the idle MSB tail at the pd release.
     - minor
     - The tail keeper is 1.6 Mohm (C11), and hbt_vce is 1.375 V at slow_hot (run N of the
       README, extracted blocks). Both vce benches run at both ends of the common-mode range and
       print the device and the moment of their largest figure.
     - vce and vce_ramp at every corner.
   * - C6
     - The back termination carries about 5.9 mA a side at codes 15 and 15 at fast_hot,
       while its resistors were sized for 4.2 mA.
     - minor
     - The 8 um rppd carries 9.6 mA at the kit's 1.2 mA/um rule (SG13G2 Process
       Specification, section Rppd). vce_ramp measured 6.45 to 7.47 mA at code 15 in the
       outer state over the four corners at 1.89 V (``iterm_max_ma``, run K of the README,
       extracted core, terminations and bias), and the netlist's comment gives the same
       figures.
     - vce_ramp prints ``iterm_max_ma``, held to 9.6 mA by the project row
       ``term_current``.
   * - C7
     - bias_dc and the loop bench load the bias with stale copies of its loads, without the
       78 DAC unit bases.
     - minor
     - Both benches instantiate the real core and input termination.
     - bias_dc and loops.
   * - C8
     - The eye at the trimmed codes is never judged.
     - minor
     - The trim prints the smallest eye of its PRBS-7 run at the chosen codes.
     - trim, held by the project row ``trimmed_eye`` at 1 mV.
   * - C9
     - ``make eye`` needs matplotlib, which only CI installed.
     - minor
     - make installs the Python packages of requirements.txt before any target that runs
       Python.
     - ``make eye`` in a fresh clone with a new virtual environment.
   * - C10
     - CI took 129 to 159 CPU minutes on the schematic, against 100 with the extracted core.
     - minor
     - The trim works from DC operating points and sweeps its codes one gate bit at a time,
       the eye benches start from the operating point and fold one period after 19 lead bits
       by the trapezoidal rule, the vce and wake transients are cut to the events that set
       their figures, and the loop bench runs one break a deck. The whole CI with the model
       bench took 184 CPU minutes in run C. The transients now hold their step to ten times
       the default truncation error, the start-up and wake runs take coarser steps, each loop
       deck reads its operating point from its first AC run, and the trim and model sweeps
       solve their first point once. Run E, held to two cores, took 99.0 CPU minutes and 51.7
       minutes wall; runs D and F took 110.4 and 100.6 CPU minutes and 19.8 and 19.2 minutes
       wall on 8 cores (README). With the driver's ac and s22 solving one operating point less,
       run G, held to two cores, took 53.1 minutes wall and 85.6 CPU minutes, and run H on 8
       cores 11.3 minutes wall and 59.4 CPU minutes, and run I, held to two cores, 33.0
       minutes wall and 63.4 CPU minutes (README), within the plan's 75 minutes on two cores
       and 25 on eight.
     - Runs D, E and F of .ci/run; CI's time at each landing.
   * - C11
     - pdcur read only the macro's vcc pin, so the keepers' current entering through the load
       went uncounted: 11.73 uA at fast_hot.
     - serious
     - The load hangs on the ammetered supply; keepers are 1.6 Mohm, giving 4.67 uA.
     - pdcur at fast_hot in CI.

Review of the bias start-up rework
----------------------------------

The reworked start-up (run detector on the delta-VBE current, supply detector and supply
hold) was read against the specification and the plan by a reviewer who had no part in the
change, looking for ordinary operation, limits and mode changes, and budgets.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The supply detector trips at up to 1.64 V (fast_hot), 70 mV under the lowest supply.
       A supply dip or a mismatched replica that crosses it turns the hold device on while
       the core runs, and its 0.5 to 0.9 mA on the gate line raises both tails together.
     - minor
     - The crossing of ss devices with bcs passives at 105 C showed it at 1.71 V with no dip:
       the hold stayed on and the feed was 911 uA. The detector's resistors are now rppd
       (38 and 69 kohm) in place of rhigh, whose resistance falls steeply with temperature.
       The trip point is 1.33 to 1.48 V at the corners and 1.23 to 1.60 V over the crossings
       (DC sweep of the detector alone, schematic), and each hold device sinks at most 0.41 mA.
     - startup at every corner; bias_dc at the crossings (see the corner crossings note).
   * - B2
     - The hold device follows the detector's first gate without a buffer, so near the trip
       point it is partly on at 1.71 V and adds a standing current to the gate line.
     - minor
     - The kick figures count the hold device with the start-up device.
     - startup ``kick_pct`` at every corner.
   * - B3
     - After a pd release the start-up and supply-hold devices drive the reference current
       to 1.0 to 1.6 mA, about twice its final value, for 3 to 7 ns (eye20, every corner,
       extracted core). The eye benches, which folded from 2.95 ns, refused their figures.
     - minor
     - The start-up and hold devices are now 4/1 um and sink 0.17 to 0.41 mA, twice or more
       the 82 uA that the core needs to leave its unstable point. The outputs peak at 1.20
       times their final levels at tt and 1.14 at slow_hot, against 1.93 before, and the wake
       time at tt fell from 4.26 to 3.87 ns (wake, extracted core). The eye benches now start
       from the operating point with pd low.
     - wake and startup at every corner.

Review of the drawn driver
--------------------------

The driver with its drawn core was read as a designer reads it: the netlists and the layout
script, the plots, a clean-clone CI run, ten cases that no bench had run, and a resistance
extraction of the core. The findings below, and those of the drawn terminations, were fixed
in the same work as the drawn bias and terminations.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The core's ground under the unit row was 1.2 um Metal1, 660 um long and tied at its
       left end only, and VB and the tails were 1 um Metal3. With wire resistance, core_ratio
       at tt put the far end of the ground 0.27 V up and VB 0.23 V above its schematic value.
       The capacitance-only sign-off never saw it.
     - serious
     - TopMetal1 straps: the ground 17 um wide over the switches with eight vias a level down
       to every unit, the vcc of the gate logic 12 um wide, VB 3 um, the tails 4 and 3 um,
       each pin at the middle of its strap. The row holds 30 reserved slots for the FFE tap's
       units. layout/core.py prints each rail's drop at code 15, fast_hot and the tap's
       current (17 mA on the ground) and refuses a drop over the rail table: 3.6 mV on the
       ground, 0.6 mV on VB, 14.3 and 10.4 mV on the tails. The core's own configuration
       simulates with wire resistance and holds ``vb_offset``, VB against a wiring-free
       replica of one reference unit at codes 15, within -10 to +5 mV. The old rails give
       266 mV at tt, the new ones -1.5 to +0.5 mV at the three corners.
     - core.toml (``vb_offset`` and ``tail_ratio`` with "rc"); the recorded run of the
       driver with "rc" for the core (``make rc-check``, doc/layout.rst).
   * - D1a
     - With wire resistance the units' own emitter legs (single cuts to each resistor head
       and switch drain, about 30 ohm) took 1.4 to 2.2% from the outer swing and moved the
       tail ratio from 1.066 to 1.052.
     - minor
     - Via arrays at the resistor heads and drain stripes and 0.8 um leads. core_ratio with
       wire resistance gives 1.0654 against 1.0663 on the schematic at tt.
     - core.toml ``tail_ratio`` with "rc".
   * - D3
     - A review row and the comment on term_out's resistors gave 7.0 to 8.8 mA, against the
       5.54 to 6.86 mA that run E measured.
     - minor
     - Both now give the measured figures and name the run.
     - vce_ramp ``iterm_max_ma`` and the row ``term_current``.
   * - F3
     - The plan's 1% test of "rc" against "c" cannot pass for the group delay difference, and
       left out code 15 at fast_hot, where the rails carry their largest current.
     - serious
     - Each figure has a tolerance tied to its margin (group delay 0.2 ps, bandwidth 2%,
       swing, eye and RLM 1%), and the one-time run adds eye20 at codes 15 and fast_hot and
       the trim at tt.
     - ``make rc-check``, recorded in doc/layout.rst.
   * - T1
     - The capacitance-only extraction leaves out 0.26 ohm a side of term_out and 0.19 to
       0.34 ohm an end of term_in at tt.
     - minor
     - Each termination's own configuration simulates with wire resistance and holds each
       side's resistance within 45.5 to 54.6 ohm, which a 1 um bus fails at slow_cold
       (54.89 and 55.50 ohm).
     - term_in.toml and term_out.toml.
   * - T2
     - With term_in extracted, about 40 fF from VTI to vss slows VTI on the fast supply ramp,
       and hbt_vce_ramp rose from 1.421 to 1.447 V at slow_cold (1.89 V, signoff sim of
       vce_ramp with the core of run E extracted).
     - minor
     - None yet. The row is met with 53 mV of margin. The VTI bypass to vcc (1.35 pF) could
       be enlarged to take it back.
     - vce_ramp at every corner, with both terminations extracted in the driver.
   * - T3
     - About 3 fF a side at term_out's line ends raised the group delay difference by 0.17 to
       0.20 ps at every corner.
     - minor
     - The line-end pads were shortened from 2.9 to 1.3 um, which took 0.05 ps back. The row
       keeps more than 1.3 ps of margin.
     - ac at every corner, with both terminations extracted in the driver.
   * - T4
     - With both terminations extracted in the driver, run G lost the trim's DC sweep at
       slow_hot and, under the planted fault lsb_line_short, the operating point of ac at
       slow_hot, so the fault ended in an error instead of a failing row.
     - serious
     - The trim and model sweeps take five points a step, none of which sets a code input to
       half the supply, where the gate logic sits at its threshold. ac, s22 and eye25 take
       their operating point from nodesets of a start-up transient from power-down. The trim
       at slow_hot gives rlm 0.98178 and ac under the fault 8.323 ps (``signoff sim`` of each
       bench, extracted core and terminations).
     - trim and model at every corner, and the fault lsb_line_short, in CI.
   * - D2
     - ac and s22 gave no figure at the crossings ff_hot_low and ff_slowpass_hot, because their
       operating point failed every stepping method.
     - minor
     - The crossings run both benches from a nodeset on every node taken from a start-up
       transient at the same corner. All six crossings give figures, 44.6 to 48.8 GHz,
       0.32 to 1.43 ps and 14.2 to 16.5 dB (extracted core and terminations). eye20 takes its
       operating point the same way in the crossings, which gives 129.65 mV at ff_hot_low
       (``make crossings`` on revision e75f3c0).
     - ``make crossings``, recorded in the corner crossings note.
   * - D2a
     - ac and s22 checked only their first operating point, while each ac run solves its
       own. At ff_hot_low both ac runs once fell into the zero state of the bias unseen.
     - serious
     - Each deck reads the reference current after each ac run, and ac refuses an LSB run
       more than 1% off the MSB run. The model bench's ac deck holds both of its runs within
       1% of the operating point it checked.
     - ac, s22 and model at every corner; a trial with pd asserted before the LSB run was
       refused.
   * - D4
     - The model and trim benches held their ngspice decks as Python strings.
     - minor
     - The decks are files in bench/ that the scripts fill in. The generated decks and every
       figure of trim and model at tt are the same as before.
     - trim and model; the deck-file tests of the scripts.
   * - F4
     - Extracting the bias removes the MOS devices and unlabelled nets that eye20, eye25,
       startup, bias_dc, vce and the loop bench read.
     - serious
     - Every net that a bench reads is labelled in layout/bias.py. MOS currents are read
       from bench-side copies of the devices driven by copies of labelled nets, and a
       missing net fails the bench. The loop bench finds every break in the extracted
       netlist.
     - eye20, startup, bias_dc and loops with the bias extracted at tt.
   * - F4a
     - On its extraction the bias does not wake in one clean event after the pd release:
       vce_ramp gave 1.677 V on Q7 and the loop bench no figure at tt.
     - serious
     - The kick that pulled the gate line is gone. Bounded currents from vcc feed A and B (B at
       half of A) until the run detector trips, and fade over about 3 ns through a 20 kohm
       resistor; the pd edge steps the gate line down through 1.0 pF. The cell wakes in one
       event at every corner, also with 100 fF more on A and on B, and the driver simulates the
       bias from its extraction.
     - wake, startup, vce, vce_ramp, loops, bias_dc and eye20 at every corner in CI.
   * - F4b
     - The supply detector starts from its tripped state, so vlow is high for 3 to 11 ns of
       every wake and the supply hold acts at every wake, while the bias note said that it
       stays off at a wake.
     - minor
     - The new start-up tolerates the hold, and the bias note now says that it acts at a wake.
       The detector is not held released in power-down, because that changes the lines that
       the planted fault detector_switch_tied_high patches.
     - wake and bias_dc at every corner in CI.
   * - F4c
     - With the drawn wiring the Q2 and Q3 loops of the bias peaked at 6.8 dB at tt on the
       extraction, while the schematic gave 1.7 dB, so the schematic hid the peaking.
     - serious
     - 2.1 pF of MIM on the gate line (``xcg``, ``xck`` to pd and ``xcs`` to vss) gives 0.87 to
       1.53 dB on the extraction.
     - loops at every corner in CI, bias extracted.
   * - F4d
     - The trim and model decks read the feed current from ``xmpf``, which the extraction
       renumbers, so with the bias extracted trim stopped on a missing vector.
     - serious
     - Every deck that reads the feed includes one copy of the feed PMOS on copies of pgate and
       VB (bench/feed_copy.inc), as the eye decks did.
     - trim and model at every corner in CI, bias extracted.
   * - F4e
     - With 100 fF more on A and on B the feed dips to 52 to 61% of its final value during the
       climb on the extraction, and to 44% on the schematic at tt, before the held injection
       carries it through.
     - minor
     - None. One wake event at every corner with that load is the margin that is kept.
     - One-time wake runs of the cell alone with the added load (bias note).
   * - F4f
     - The fast supply ramp now overshoots the feed by up to 1.47 times, and the current in a
       back-termination resistor rose from 6.83 to 7.47 mA, and pd carries about 1.1 pF more.
     - minor
     - None. The resistor is sized for 9.6 mA, and the wake row holds.
     - vce_ramp (``iterm_max_ma``) and wake at every corner in CI.

Latch-up ties of the drawn blocks
---------------------------------

The drawn blocks were held against the latch-up rules of the SG13G2 layout rules, section
7.2, as written, which the kit's deck in the blocks' sign-off does not report in full
(doc/layout.rst, "Latch-up ties").

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The far end of the bias's sink-mirror NMOS ``xmno`` lay up to 22.8 um from a substrate
       tie, against 20 um (rule LU.b, at 218.92, -3.3 um in the bias as drawn in revision 01fed25).
     - serious
     - A second body tie on the right of every MOS in the bias wider than 16 um.
     - ``make latchup`` on every drawn block in CI, and the planted fault
       tests/faults/bias_right_tie.patch in tests/test_latchup.py.

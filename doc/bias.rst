Bias generator
==============

The cell ``bias`` (design/bias.sp) feeds the reference node VB of the tail DACs and sinks the
current of the input termination's VTI generator. Both currents come from one PTAT-plus-VBE
core built on npn13G2 units, sg13_hv MOS devices and rppd resistors. The pin pd switches the
whole cell off, and run_n tells the input termination when the core runs.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Description
   * - vcc, vss
     - supply
     - 1.71 to 1.89 V
   * - pd
     - input
     - power-down, active high, static CMOS at vcc levels, complemented inside the cell
   * - feed
     - output
     - 0.70 mA at tt from vcc into VB, the node of eight diode-connected reference units and
       the bases of the 78 DAC units
   * - vti_sink
     - output
     - 250 uA at tt sunk from VTI by an NMOS drain
   * - run_n
     - output
     - low while the core runs, high in power-down and in the core's zero state

Core
----

Q1 (one unit) and Q2 (eight units on R1) form the delta-VBE pair. Q2 is diode-connected at
node B, and the base of Q1 is tied to B. The collector of Q1 is node A. A and B each carry an
equal resistor R2 to vss, and a PMOS mirror on the gate line pgate feeds both. Q3, two
diode-connected units, holds A at one VBE. Q4, eight units with the base on A, returns four
times the Q3 current into the diode-connected PMOS through the cascode NMOS ``xmcas``, whose
gate is pd_n. With the unit mirror current I in B, 1.5 I in A and 2 I in the diode, the loop
settles where Q3 carries 0.5 I, and then Q1 and Q2 carry the same current I\ :sub:`C`.

Q1, Q3 and Q4 each carry an emitter resistor R\ :sub:`E`. It limits how hard Q1 can pull A
down when B is overdriven during start-up, and the matching resistors on Q3 keep A at the
level of B. The branch current is therefore

.. math::

   I_C = \frac{V_T \ln 8}{R_1 - R_E}, \qquad I = I_C + \frac{V_B}{R_2},
   \qquad V_B = V_{BE1} + I_C R_E .

Note that A is a diode node here, not a high-impedance node sensed by a third transistor.
The loop gain at the break in front of the cascode is then well below one at the running
point, so the core needs no compensation and settles within a few nanoseconds of its start.

Outputs and temperature coefficient
-----------------------------------

The output swing is an output current times an rppd termination, so each output current must
fall with the rppd coefficient (170 ppm/K) to keep the product flat. The core branch carries
more PTAT current than that needs. With a larger VBE share, the unstable point of the core moves
up to its running point and the core no longer starts reliably, so the outputs take part of the
PTAT current out again instead. Q5 (three replicas of Q1) pulls three times I\ :sub:`C` out of
the seven-unit feed, and Q6 (one replica) pulls I\ :sub:`C` out of the 7/3-unit copy that drives
the NMOS sink mirror. Both outputs are proportional to

.. math::

   I_{out} = I - \tfrac{3}{7} I_C, \qquad I_{feed} = 7\, I_{out}, \qquad I_{sink} = 2.5\, I_{out}.

R1 and R2 were set in a temperature sweep at tt until the feed current times an rppd resistor
moved by less than 0.1% between 0 and 105 C. Every current-setting resistor is rppd, so the
product also holds over the res corners.

Start-up
--------

Without help the core has three DC solutions: the zero state, an unstable point and the
running point. With the gate line held by a voltage source and the start-up device removed,
the current that the source must sink from pgate to hold the core is positive up to the
unstable point, at most 61 to 82 uA over the four corners, and negative between the unstable
point and the running point. The delta-VBE current separates the two points clearly, while
the unit current does not.

.. list-table:: Core without start-up, schematic, gate line held by a source
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Point
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - unstable point, I and I\ :sub:`C1` (uA)
     - 78, 2.3
     - 77, 2.8
     - 63, 2.4
     - 73, 2.3
   * - running point, I and I\ :sub:`C1` (uA)
     - 119, 42
     - 108, 34
     - 114, 51
     - 138, 65

The start-up does not pull the gate line. It feeds bounded currents straight into the
core's sensing nodes: ``xmfa`` drives 80 to 140 uA into A through the switch ``xmija`` (DC
sweep of the injector alone with A held at 0.8 V, schematic), and ``xmfb`` half as much into B
through ``xmijb``. The current into A is about what R2 takes at one VBE, so together with the
gate-line step of ``xck`` it turns Q3 and Q4 on, and the core climbs through its own positive
feedback. The current
into B holds B near its VBE before the mirror conducts, so Q1 closes the core loop as soon as
the mirror current rises, instead of lagging behind it. With both currents on, the core
settles at a point just above its running point, where Q1 carries the difference of the two
injected currents more than Q2. The injection then fades, and the core follows its own
balance down to the running point, so it wakes in one event.

The fade is set by the run detector. The gates of ``xmfa`` and ``xmfb`` sit on ``fade``, which
follows ``sense`` through 20 kohm of rhigh (``xrfade``). Once the core runs, ``sense`` is within
about 0.2 V of vcc and both injectors are off, with at most 2 nA of leakage (kick_ua below).
The RC of ``xrfade`` and the injector gates, about 3 ns, keeps the injection on while B overshoots
during the climb, which is when the core is most likely to fall back. In power-down
``xmfl`` clears ``fade``, so a wake that follows soon after a power-down gets the whole
injection. The switches are 4 and 2 um wide, so the pd edge couples little charge into A
and B: A stays above -0.08 V at every wake of the extracted cell and above -0.13 V on the
schematic (wake bench, tables below).

A and B have separate injectors. With one shared injector node, the two closed switches joined
A and B through a few kohm while the core runs.

The MIM ``xck`` (1.0 pF) from pgate to pd takes the gate line about 0.65 V down at the pd
edge, to about the threshold of the mirror, which saves the few ns that the injection would
need to discharge it. It moves a fixed charge, so it cannot overshoot. Together with ``xcg``
(0.38 pF to vcc) and ``xcs`` (0.72 pF to vss) it also damps the Q2 and Q3 loops, whose peaking
the drawn wiring on A and B raised to 6.8 dB with ``xcg`` alone (loops bench at tt, extracted
bias). ``xcs`` goes to vss rather than vcc because a capacitor to vcc holds the mirror off
while the supply ramps, which slowed the wake after a 10 ns ramp to 50 ns at slow_cold (cell
alone, capacitance extraction).

The run detector copies I\ :sub:`C` with Q7, a replica of Q1 on B. Its collector current
flows through a cascode (gate pd_n, as on Q4) into the PMOS diode ``xmd7``, and half of it
is mirrored into the 150 kohm rhigh resistor at ``sense``. The inverters trip at about 0.75 V,
which is about 10 uA in Q7, and give run_n. The injectors fall to a tenth of their full
current at 0.82 to 1.14 V on ``fade`` and to a hundredth at 0.98 to 1.38 V over the four
corners, which is 11 to 18 uA in Q7 (the same DC sweep). That is about four times the Q7
current at the unstable point and about half of it at the running point.

The supply detector holds the core up until the supply can carry it. The core holds itself
from 1.2 to 1.3 V of supply, depending on the corner. The PMOS diode ``xmvr`` is a replica of a
mirror unit at the same current density, in series with 38 kohm, and its mirror output into
69 kohm (``sok``) passes the threshold of the gate that drives ``vlow`` at 1.396, 1.473, 1.475
and 1.331 V of supply at tt, slow_cold, slow_hot and fast_hot, and at 1.23 to 1.60 V over the
crossings of ss and ff devices with bcs and wcs passives at 0 and 105 C (schematic, DC sweep of
the supply of the detector alone, outside the benches). Both resistors are rppd. With rhigh, whose
resistance falls steeply with temperature, the trip point lay at 1.475 to 1.641 V at the corners
and above 1.71 V at ss with bcs passives and 105 C, where the hold then stayed on. While ``vlow`` is high, the hold device
``xmhold`` pulls pgate down with 0.17 to 0.41 mA. On a slow supply ramp the core is therefore
held in a forced state from about 0.6 V up, the run detector sees it running and fades the
injection, and ``xmhold`` lets go once, when the supply detector trips. Its gate follows
``vlow`` directly, without a buffer, so the release follows the slow rise of ``sok`` and the
core settles into its own running point without a jump. In power-down the detector draws no
current and ``vlow`` is held low. Note that the detector starts from its tripped state after
every pd release, so ``vlow`` is high and ``xmhold`` pulls the gate line for 3 to 11 ns of each
wake, until the replica has settled. With 2.1 pF on the gate line this adds to the climb but
no longer drives the core past its running point.

.. list-table:: Start-up logic
   :header-rows: 1
   :widths: 20 80

   * - Node
     - Function
   * - fade
     - ``sense`` through 20 kohm, cleared in power-down, the gate of ``xmfa`` and ``xmfb``
   * - vlow
     - nor(sok, pd), the gate of ``xmhold``, high while the supply is too low for the core
   * - run_n
     - nand(sense_b, pd_n), the gate of the VTI switch in the input termination

The NMOS gate line of the sink is held at vss by ``xmng`` for as long as run_n is high. The
sink therefore starts together with the VTI switch of the input termination, which run_n
closes, and VTI never rises toward vcc. Note that run_n now falls while the core is still
rising, where Q6 takes out less than its share, so the sink overshoots briefly and VTI dips
during a wake (``vti_dip_mv`` below). The wake bench shows the outputs settled within the
wake_ns given below.

DC solutions
~~~~~~~~~~~~

A plain operating point of the whole driver (``op``, as in the ac and s22 benches) lands on the
running state at every corner. The reference current ``iref_ua`` that both benches print is
690, 628, 607 and 754 uA at tt, slow_cold, slow_hot and fast_hot. To look for other solutions,
the ac bench's circuit was solved at slow_hot and fast_hot in five ways, and a 300 ns
transient was started from each solution (schematic, outside the benches). ``iref_min`` is the
lowest reference current during that transient.

.. list-table:: Operating points of the driver and the transients from them, schematic
   :header-rows: 1
   :widths: 40 30 30

   * - Method
     - slow_hot, iref_ua (op, end, min)
     - fast_hot, iref_ua (op, end, min)
   * - plain ``op``
     - 607.2, 607.2, 607.2
     - 753.7, 753.7, 753.7
   * - ``.nodeset`` at the zero state
     - 607.2, 607.2, 607.2
     - 753.7, 753.7, 753.7
   * - ``.nodeset`` at the former balance point (start 0.85 V, sense 0.74 V)
     - 607.2, 607.2, 607.2
     - 753.7, 753.7, 753.7
   * - gmin stepping alone (``.option noopiter``)
     - 607.2, 607.2, 607.2
     - 753.7, 753.7, 753.7
   * - source stepping alone (``.option noopiter gminsteps=0``)
     - no solution
     - no solution

Every method that converged found the running state, and every transient stayed there, so the
driver has no stable starved state. Source stepping alone does not converge on this circuit,
and ngspice's fallback transient operating point fails after it, so it found no solution at
all.

Power-down
----------

With pd high, pd_n turns off the cascodes, vlow is low, the injector switches are open,
``xmfl`` holds ``fade`` at vss, ``xmpu`` pulls pgate to vcc,
``xmu7`` and ``xmvu`` pull the other PMOS diode gates to vcc, run_n holds the NMOS gate line at vss, and ``xmcl``
and ``xmcl7`` hold the Q4 and Q7 collectors at vss. A and B fall to vss through R2, so no HBT
keeps its collector near vcc with its emitter at vss, and every static CMOS gate sits at a
rail. The supply detector is opened by ``xmvs``. The cell then draws only leakage.

Stability
---------

The loops bench measures the loop gain T by Tian's double injection (a series voltage source
and a shunt current source at one break, two AC runs) at seven breaks: in front of the cascode
(the core loop), at the gates of the PMOS and NMOS diodes, at the bases of Q3 and Q2, and at
the gates of the run detector's PMOS diode ``xmd7`` and the supply replica ``xmvr``. The
start-up loop is open at the running point, because ``fade`` sits near vcc and both injectors
are off. The bench reports the
DC loop gain of each break for information and the largest closed-loop peaking
``peaking_max_db`` of all of them, which the specification bounds at 2.3 dB. The view from the
bases of Q2 shows a mode between the gate line and B. On the schematic the 0.38 pF MIM
capacitor ``xcg`` from pgate to vcc held it near 0.6 GHz and under 1.5 dB of peaking. With the
drawn wiring on A and B it rose to 6.8 dB at tt, so the gate line now carries 2.1 pF of MIM
(``xcg``, ``xck`` and ``xcs``), which moves the mode to about 0.1 GHz and holds the peaking of
the extracted cell under 2 dB (table under Results).

The bench is a command bench, ``python3 scripts/loops.py``. It copies the subcircuit from the
netlist that signoff supplies and makes one probed copy for each break. Each copy drives the
real loads, the ``core`` on VB (codes 8 and 8) and ``term_in`` on VTI, in a deck of its own.
The bench first wakes
the unprobed cell from power-down and then takes a plain operating point, which must give the
woken feed current within 1%. Each probed copy is held at that point by a 1 GH inductor from a
voltage source to pgate. The inductor is open at the lowest AC frequency (100 kHz). The bench
gives no figure unless every copy reproduces the feed current within 1% and every hold carries
less than 1 uA.

Sizes
-----

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Device
     - Size
     - Reason
   * - PMOS unit
     - 11.4/0.5 um, 6 fingers
     - about 120 uA at 0.35 V of overdrive, which leaves the feed 0.35 V out of triode with VB at
       1.0 V, 1.71 V and 0 C
   * - R1, R2, R\ :sub:`E`
     - rppd 1 um wide, 2.0, 10.2 and 0.57 kohm
     - flat feed times rppd at tt, I\ :sub:`C` about 40 uA
   * - Q1 to Q7
     - 1, 8, 2, 8, 3, 1 and 1 npn13G2 units, Nx=1
     - each unit its own instance
   * - xmcas, xmq7
     - 40/0.45 um, 2/0.45 um
     - Q4 keeps 0.45 V of Vce at slow_cold, and Q7 sees no more Vce than Q4
   * - xmd7, xmpr
     - 6/0.5 um, 3/0.5 um
     - half a mirror unit, which leaves Q7 0.5 V of Vce at slow_cold, and half its current
       into the detector
   * - xrdet
     - rhigh 0.5/55 um, 150 kohm
     - sense reaches the inverter threshold at 10 uA in Q7
   * - xmvr, xrvs, xmvo, xrvd
     - 0.5/0.5 um, 38 kohm rppd, 1/0.5 um, 69 kohm rppd
     - replica at the density of a mirror unit, trip between 1.33 and 1.48 V at the corners
   * - xmhold
     - 4/1 um
     - 0.17 to 0.41 mA, against at most 82 uA that the core needs below its unstable point
   * - xmfa, xmfb
     - 16/1 um, 8/1 um
     - 80 to 140 uA into A, about the R2 current at one VBE, and half of it into B, which
       holds B near its VBE without turning Q1 on
   * - xmija, xmijb
     - 4/0.45 um, 2/0.45 um
     - switches small enough that the pd edge pulls A and B less than 0.1 V below vss
   * - xrfade, xmfl
     - rhigh 0.5/7.5 um, 20 kohm, 1/0.45 um
     - a fade of about 3 ns with the injector gates, cleared in power-down
   * - xmpu
     - 12/0.45 um, 2 fingers
     - lifts the 2.1 pF of the gate line to vcc within about 2 ns of pd
   * - NMOS sink unit
     - 1.6/1 um, 14 in the diode and 15 at the output
     - 1 um long for the 0.5 V more Vds at the output
   * - xmng
     - 4/0.45 um
     - holds the NMOS gate line low against the copy current that flows while the start-up is on
   * - xcg, xck, xcs
     - cap_cmim 16, 26 and 22 um square, 0.38, 1.0 and 0.72 pF
     - peaking of the Q2 and Q3 breaks under 2 dB with the drawn wiring, and a gate-line step
       of about 0.65 V at the pd edge from ``xck``

Layout
------

The cell is drawn by layout/bias.py from the kit's PCells and its fixed npn13G2 cell, and you
build it with ``$PYTHON_EXE layout/bias.py`` into build/gds/bias.gds. One channel of Metal3
tracks, one track a net, runs along the cell. The row above the channel holds the PMOS mirror,
the HBT block in the middle of it and the PMOS of the start-up, logic and detectors, with the
injectors nearest to the mirror to keep A and B short. The row below holds the cascode and
clamps under the left half of the mirror, the R2 pair under the HBT block, the sink mirror
under the right half, the NMOS of the logic with the detector resistors among them, and the
three MIM capacitors of the gate line. The row above reaches its tracks on Metal4 and the row below on Metal2,
so risers of the two rows never meet.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Group
     - Arrangement
   * - Q1, Q2
     - 3 x 3 block, Q1 in the centre of its eight Q2 units
   * - Q3 to Q7
     - the five columns beside the block, Q4 units spread among the replicas
   * - R\ :sub:`E`, R1
     - each R\ :sub:`E` in a slot beside its HBT, reached on Metal2 through arrays of four vias;
       the Q2 emitters join on a Metal3 strap under each row, and R1 stands beside the block
   * - PMOS mirror
     - 83 single fingers of 1.9/0.5 um in one common-centroid row, A and B in its inner part,
       split into two halves by the HBT block, with two dummies at every end
   * - R2a, R2b
     - side by side under the HBT block
   * - sink mirror
     - ``xmnd`` and ``xmno`` side by side, their sources on a Metal1 and Metal2 bar, each with a
       substrate tie on both sides, since each is wider than 16 um (doc/layout.rst, "Latch-up ties")
   * - detectors
     - each high-impedance resistor next to the gates that it drives

The plan put R1 in one interdigitated block with the two R2. It stands beside the Q2 block
instead, because the path from the Q2 emitters down to a resistor block below the channel put
31 ohm in series with R1 and 70 ohm in series with each R\ :sub:`E`, which raised the
delta-VBE current by 3.6% on the resistance extraction. The schematic keeps its form, and no
figure of the schematic moved.

Rails
~~~~~

The mirror draws about 1.6 mA from vcc, of which 0.7 mA leaves through feed, and vss returns
about 1.2 mA with the 0.25 mA of the VTI sink. The vcc pin sits on the vcc track between the two
halves of the mirror, and the vss pin in the middle of the vss track.

.. list-table::
   :header-rows: 1
   :widths: 22 14 30 34

   * - Rail
     - Current
     - Drawn
     - Drop, resistance extraction, tt (fast_hot)
   * - vcc of the mirror
     - 1.6 mA
     - Metal1 to Metal3, 3 um, a Metal4 riser to the vcc track every three or four fingers
     - 0.9 to 1.9 mV (1.1 to 2.2 mV) at the mirror sources
   * - vss of the HBT block
     - 0.6 mA
     - Metal3 strap of 1.4 um over each row, six Metal4 spines of 1 um down to the vss track
     - 1.2 to 1.6 mV (1.5 to 2.1 mV) at the emitter resistors and R1
   * - vss of the sink mirror
     - 0.35 mA
     - source bar and exit doubled in Metal2
     - 1.1 to 1.6 mV (1.2 to 1.7 mV) at the sources
   * - vcc and vss tracks
     - 1.6 and 1.2 mA
     - Metal3, 4 um
     - at most 3.0 mV (4.1 mV) on vcc, at the source of ``xmd7``, and 2.9 mV (3.1 mV) on vss,
       at the foot of R2b

By hand, the mirror rail is three sheets in parallel, about 0.035 ohm/sq, so each half of
72 um has 0.8 ohm and drops under 0.1 mV, and a 4 um Metal3 track of 330 um has 8.5 ohm, which
drops about 1 mV with its load spread along it and the pin in the middle. The table comes from
the operating point of the cell alone on its resistance extraction, with the loads of
bias_feed. What matters is the spread within a group, which is 1 mV over the mirror and
0.4 mV over the emitter resistors. The cell's own configuration,
signoff/bias.toml, judges the spread of the delta-VBE current over Q1 and its five replicas on
that extraction. The table was measured on the drawing of revision c1f9d08. The start-up
devices drawn since then carry no current once the core runs, so the rail currents are the same,
but the cell grew from 372.8 to 429.7 um in width and its drops were not measured again.

The cell alone gives these figures at its operating point, with VB held at 0.95 V and VTI at
1.45 V. The extracted figures (second of each pair) come from ``signoff run signoff/bias.toml``
in run K, with the resistance extraction. The schematic figures come from ``signoff sim
signoff/bias.toml bias_feed --schematic`` on revision c1f9d08, before the start-up was rebuilt;
the devices added since then are off once the core runs. The feed and the delta-VBE current move
by less than 0.75% from the schematic.

.. list-table:: bias_feed, schematic against resistance extraction
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - feed_ua
     - 699.7, 695.3
     - 642.1, 638.4
     - 757.5, 752.1
   * - sink_ua
     - 254.1, 253.2
     - 231.9, 231.1
     - 275.3, 274.2
   * - ptat_ua
     - 41.41, 41.26
     - 32.00, 31.91
     - 63.18, 62.85
   * - ptat_spread_pct
     - 0.538, 0.526
     - 0.610, 0.564
     - 0.585, 0.611

Nets that the benches read
~~~~~~~~~~~~~~~~~~~~~~~~~~

Every net of the cell is labelled on its track, and every emitter net on its Metal2, so every
net keeps its name in the extracted netlist. MOS devices are renumbered, and HBTs that share
all their nets (the Q2 units) lose their names. The benches therefore read:

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Bench
     - Reads
     - How
   * - eye20, eye25
     - current into VB
     - a copy of ``xmpf`` on its own supply, driven by copies of pgate and VB, less the
       collector currents of the three Q5 units
   * - startup, bias_dc
     - currents of ``xmfa``, ``xmfb``, ``xmhold`` and ``xmpb``
     - copies of the four devices driven by copies of fade, inja, injb, pgate, vlow, B and vcc
   * - vce, vce_ramp
     - a, b, c4, ngate, c7 and every emitter net
     - the labelled nets
   * - loops
     - the seven breaks
     - devices found by kind and nets

A copy's node that the netlist lacks is created by the copy and stays at exactly 0 V, so each
bench refuses a copied node that never leaves 0 V. A missing HBT or net name is an ngspice error.
The copies take their own mismatch draw, which matters only for the trim's mismatch samples and
stays far inside the 5% that the trim allows between its operating points.

The loops bench finds each break by the kind of device and its nets, with drain and source
either way round, so it breaks all seven loops in the extracted netlist: 8 fingers of
``xmcas``, 12 of ``xmpd``, 14 of ``xmnd``, two Q3 units, eight Q2 units, ``xmd7`` and ``xmvr``.

Start-up with wiring capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The drawn cell adds about 88 fF of wiring to A and to B and about 200 fF to the gate line. The
first start-up, a 4/1 um NMOS that pulled the gate line while a digital ``start`` was high,
did not wake the extracted cell in one event. The detector chain, slowed by its wiring, held
``start`` high for about 4 ns while the supply hold pulled the gate line as well, so pgate fell
to 0.3 V, Q4 saturated and B rose to 1.0 V. When ``start`` fell, B was still high and Q1 pulled
A down, the mirror current dropped below its unstable point, and the core decayed and was
kicked again, for more than 100 ns at tt. The unstable point lies at 53 to 71% of the running
mirror current, so any start-up that lets go before the mirror is well past it, while B still
lags, lands the core on the wrong side.

The injection into A and B removes both causes. B is fed from the start, so it no longer lags
the mirror, and the fade takes about 3 ns, so the injection is still there when B overshoots.
The table gives the wake of the cell alone from a pd release and from a 10 ns supply ramp with
pd low (one-time ``signoff sim`` runs of a deck of the cell with VB held at 0.95 V and VTI at
1.45 V, which the project does not keep, the feed within 1% of its final value, capacitance
extraction).

.. list-table:: Wake of the cell alone, feed within 1% of final (ns), one-time runs
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Case
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - pd release, extracted
     - 9.38
     - 11.65
     - 11.05
     - 7.71
   * - pd release, extracted, 100 fF more on A and on B
     - 13.55
     - 17.05
     - 14.92
     - 10.15
   * - 10 ns supply ramp with pd low, extracted, after the end of the ramp
     - 3.44
     - 3.25
     - 5.35
     - 2.95
   * - pd release, schematic, 100 fF more on A and on B
     - 8.97
     - not run
     - 11.35
     - not run

In every run the run detector trips once and run_n falls once. On the way the feed falls back
by at most 7% on the extraction. With 100 fF more on A and on B it dips to 52% of its final
value at tt and to 61% at slow_cold on the extraction, and to 44% at tt on the schematic, before
it rises again while the injection is still on. That dip is the margin that is left: the B
overshoot of the climb still pulls the core back toward its unstable point, and the held
injection carries it through.

The driver's configuration (signoff/cocpam.toml) simulates the bias from its capacitance
extraction, and the benches that read the start-up devices take ``xmfa`` and ``xmfb`` from
copies on copies of their nets. Every figure that the specification bounds holds at all four
corners. The first table gives the driver's benches in run K of the README (``.ci/run`` on
revision e45c99e, core, terminations and bias extracted). The second gives one-time runs with
this bias on its schematic, on the driver's configuration of revision c1f9d08 (core extracted,
terminations schematic), with 100 fF more on A and on B of every bias in a copy of the wake
bench.

.. list-table:: driver benches, extracted bias, run K
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - wake: wake_ns
     - 7.851
     - 10.086
     - 10.191
     - 6.517
   * - wake: lowest A during the wake (V)
     - -0.072
     - -0.066
     - -0.069
     - -0.078
   * - startup: swing_mvppd, kick_pct
     - 425.1, 2e-06
     - 402.0, 4e-08
     - 381.6, 0.0001
     - 438.0, 0.001
   * - vce: vce_max_v
     - 1.223
     - 1.201
     - 1.327
     - 1.298
   * - vce_ramp: vce_ramp_max_v, iterm_max_ma
     - 1.323, 7.26
     - 1.379, 7.47
     - 1.244, 6.45
     - 1.179, 6.67
   * - eye20: eye_min_mv, outer_mvppd
     - 127.7, 439.4
     - 117.4, 413.8
     - 112.7, 378.8
     - 130.6, 453.8
   * - eye20: iref at start and end (uA)
     - 701.6 and 702.0
     - 642.5 and 642.9
     - 635.0 and 635.4
     - 763.8 and 764.2

.. list-table:: driver benches, schematic bias, one-time runs
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - tt
     - slow_hot
   * - startup: swing_mvppd
     - 425.1
     - 381.6
   * - wake: wake_ns, lowest A (V)
     - 5.87, -0.129
     - 8.26, -0.114
   * - wake, 100 fF more on A and on B: wake_ns, lowest A (V)
     - 7.28, -0.044
     - 9.54, -0.042
   * - vce_ramp: vce_ramp_max_v
     - 1.251
     - 1.206
   * - loops: peaking_max_db
     - 0.59
     - 0.05

Results
-------

Every table here comes from the capacitance extraction of the drawn cell in the driver, with the
core and both terminations extracted and the lines on their schematics, at each corner (CORNER
is tt, slow_cold, slow_hot or fast_hot). In bias_dc the cell drives the real ``core`` and
``term_in``. It wakes at 5 ns from a pd edge of 50 ps, runs, and is powered down again at 30 ns.
It also starts from a 10 us and a 10 ns supply ramp with pd low, and wakes again at 0, 27, 55, 80
and 105 C for the temperature coefficient. No row uses bias_dc, so the sign-off does not run it.

.. list-table:: bias_dc, extracted bias, ``signoff sim signoff/cocpam.toml bias_dc`` on revision e45c99e
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - feed_ua
     - 701.9
     - 642.8
     - 635.4
     - 764.2
   * - sink_ua
     - 255.3
     - 231.8
     - 223.5
     - 277.5
   * - vb_v
     - 0.906
     - 0.936
     - 0.840
     - 0.827
   * - vti_v, vti_dip_mv (largest dip during the wake)
     - 1.532, -0.1
     - 1.438, -0.5
     - 1.421, -0.5
     - 1.624, 5.1
   * - run_n_on_v, run_n_pd_v
     - -0.000, 1.800
     - -0.000, 1.710
     - -0.000, 1.710
     - -0.000, 1.890
   * - core_branch_ua
     - 118.8
     - 106.4
     - 113.0
     - 136.9
   * - kick_ua (injectors and hold once running)
     - 2e-06
     - 5e-08
     - 0.0001
     - 0.002
   * - wake_ns (feed within 1% of final)
     - 9.95
     - 12.43
     - 11.73
     - 8.19
   * - ipd_ua (bias supply 25 ns after pd)
     - 0.152
     - 0.162
     - 0.286
     - 0.198
   * - feed_pd_ua, sink_pd_ua
     - 0.217, -0.007
     - 0.205, -0.004
     - 0.293, -0.006
     - 0.276, -0.013
   * - vce_max_v (pd, wake, run, pd)
     - 1.03
     - 1.06
     - 1.07
     - 1.09
   * - ramp_slow_feed_ua, ramp_fast_feed_ua
     - 702.0, 702.0
     - 642.9, 642.9
     - 635.4, 635.4
     - 764.2, 764.2
   * - vce_ramp_v (10 ns ramp)
     - 1.05
     - 1.09
     - 1.07
     - 0.99
   * - feed_r_spread_pct (0 to 105 C)
     - 0.15
     - 0.79
     - 0.79
     - 0.22

ipd_ua and feed_pd_ua are read 25 ns after pd. The power-down current of the driver, from a
transient that starts in power-down and with the load on the same supply, is 4.668 uA at
fast_hot (pdcur in run N of the README).

.. list-table:: loops, extracted bias, run K
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - core_t0
     - 0.241
     - 0.134
     - 0.232
     - 0.363
   * - pmos_diode_t0, nmos_diode_t0
     - 3.98, 28.6
     - 7.01, 25.5
     - 4.07, 14.4
     - 2.62, 24.1
   * - q3_diode_t0, q2_diode_t0
     - 2.88, -0.52
     - 4.32, -0.53
     - 2.74, -0.50
     - 2.03, -0.49
   * - q7_diode_t0, supply_diode_t0
     - 138, 1.06
     - 164, 1.04
     - 102, 0.88
     - 85, 0.97
   * - q2_diode_peaking_db, q3_diode_peaking_db
     - 1.52, 1.42
     - 1.53, 1.41
     - 0.84, 0.87
     - 1.36, 1.21
   * - peaking_max_db
     - 1.52
     - 1.53
     - 0.87
     - 1.36

ac, which takes its operating point from a start-up transient, reads an ``iref_ua`` of 607.2
uA at slow_hot and 753.7 uA at fast_hot, with an MSB bandwidth of 43.3 and 48.8 GHz and a group
delay difference of 1.65 and 0.32 ps (run K).

kick_ua is the sum of the drain currents of ``xmfa``, ``xmfb`` and ``xmhold`` (taken from copies
of the three devices on copies of their nets, see Layout), averaged over the last
5 ns of the run in bias_dc and over 10.3 to 10.5 us in startup, where kick_pct relates it to the
core branch current.

The loops bench runs each probed copy in a deck of its own, with its plain operating point
unseeded, because seeds on every node of a deck with a whole core made each operating point
fall back to gmin stepping. It then gives a figure at every corner in 2 to 5 CPU minutes. Each
deck now reads its feed and hold currents from its first AC run rather than from an op of its
own, through a product source whose small-signal value is the DC current; at tt this gave the same
currents and peaking as above (1.698 dB) in about 100 CPU seconds for the whole bench
(``signoff sim signoff/cocpam.toml loops --corner tt`` on the loop bench of revision edcc90e,
extracted core). No
mismatch run of the cell has been made.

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

The start-up device ``xmkick`` pulls pgate down with 0.17 to 0.41 mA while ``start`` is high,
twice or more what the core needs below its unstable point. It is 1 um long to hold the kick to
that: at 6/0.5 um it sank 0.5 to 1.2 mA, and after each pd release the reference current rose to
twice its final value and the outputs to 1.93 times their final levels at tt. At 4/1 um the
outputs peak at 1.20 times their final levels at tt and 1.14 at slow_hot
(``signoff sim signoff/cocpam.toml wake``, extracted core). The run detector decides when it lets go,
and a supply detector holds the core up on a slow supply ramp.

The run detector copies I\ :sub:`C` with Q7, a replica of Q1 on B. Its collector current
flows through a cascode (gate pd_n, as on Q4) into the PMOS diode ``xmd7``, and half of it
is mirrored into the 150 kohm rhigh resistor at ``sense``. The inverters trip at about 0.75 V,
which is about 10 uA in Q7. That is three times the Q7 current at the unstable point and a third of
it at the running point, so the start-up device is on wherever the core cannot hold itself.
The start-up loop therefore has no balance point, and with pd low the running state is the only
DC solution of the cell.

The supply detector holds the core up until the supply can carry it. The core holds itself
from 1.2 to 1.3 V of supply, depending on the corner. The PMOS diode ``xmvr`` is a replica of a
mirror unit at the same current density, in series with 38 kohm, and its mirror output into
69 kohm (``sok``) passes the threshold of the gate that drives ``vlow`` at 1.396, 1.473, 1.475
and 1.331 V of supply at tt, slow_cold, slow_hot and fast_hot, and at 1.23 to 1.60 V over the
crossings of ss and ff devices with bcs and wcs passives at 0 and 105 C (schematic, DC sweep of
the supply of the detector alone, outside the benches). Both resistors are rppd. With rhigh, whose
resistance falls steeply with temperature, the trip point lay at 1.475 to 1.641 V at the corners
and above 1.71 V at ss with bcs passives and 105 C, where the hold then stayed on. While ``vlow`` is high, the second start-up device
``xmhold`` pulls pgate down as hard as ``xmkick``. On a slow supply ramp the core is therefore
held in a forced state from about 0.6 V up, the run detector sees it running and turns
``xmkick`` off, and ``xmhold`` lets go once, when the supply detector trips. Its gate follows
``vlow`` directly, without a buffer, so the release follows the slow rise of ``sok`` and the
core settles into its own running point without a jump. In power-down the detector draws no current and ``vlow``
is held low, so a wake waits only for the run detector.

.. list-table:: Start-up logic
   :header-rows: 1
   :widths: 20 80

   * - Node
     - Function
   * - start
     - nor(sense_b, pd), the gate of ``xmkick``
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

With pd high, pd_n turns off the cascodes, start and vlow are low, ``xmpu`` pulls pgate to vcc,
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
start-up loop is open at the running point, because start sits at vss. The bench reports the
DC loop gain of each break for information and the largest closed-loop peaking
``peaking_max_db`` of all of them, which the specification bounds at 2.3 dB. The view from the
bases of Q2 shows a mode near 0.6 GHz. The 0.38 pF MIM capacitor ``xcg`` from pgate to vcc
damps it without slowing the wake.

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
   * - xmkick, xmhold
     - 4/1 um each
     - 0.17 to 0.41 mA, against at most 82 uA that the core needs below its unstable point
   * - NMOS sink unit
     - 1.6/1 um, 14 in the diode and 15 at the output
     - 1 um long for the 0.5 V more Vds at the output
   * - xmng
     - 4/0.45 um
     - holds the NMOS gate line low against the copy current that flows while the start-up device is on
   * - xcg
     - cap_cmim 16 x 16 um
     - peaking of the Q2 break below 1.5 dB

Layout
------

The cell is drawn by layout/bias.py from the kit's PCells and its fixed npn13G2 cell, and you
build it with ``$PYTHON_EXE layout/bias.py`` into build/gds/bias.gds. One channel of Metal3
tracks, one track a net, runs along the cell. The row above the channel holds the PMOS mirror,
the HBT block in the middle of it and the PMOS of the logic and detectors. The row below holds
the cascode and clamps under the left half of the mirror, the R2 pair under the HBT block, the
sink mirror under the right half, the NMOS of the logic with the detector resistors among them,
and the MIM capacitor. The row above reaches its tracks on Metal4 and the row below on Metal2,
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
     - ``xmnd`` and ``xmno`` side by side, their sources on a Metal1 and Metal2 bar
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
that extraction.

The cell alone gives these figures at its operating point, with VB held at 0.95 V and VTI at
1.45 V (``signoff run signoff/bias.toml``, resistance extraction, and ``signoff sim
signoff/bias.toml bias_feed --schematic``). The feed and the delta-VBE current move by less than
0.75% from the schematic.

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
     - 254.1, 252.3
     - 231.9, 230.4
     - 275.3, 273.3
   * - ptat_ua
     - 41.41, 41.26
     - 32.00, 31.91
     - 63.18, 62.85
   * - ptat_spread_pct
     - 0.538, 0.526
     - 0.610, 0.564
     - 0.585, 0.613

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
     - currents of ``xmkick``, ``xmhold`` and ``xmpb``
     - copies of the three devices driven by copies of pgate, start, vlow, B and vcc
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

The extracted cell does not wake reliably from a pd release, although its running point is the
schematic's: started from the schematic's running state, its capacitance extraction stays at a
feed of 699.7 uA at tt.
The kick overshoots while the detector chain, slowed by 10 to 30 fF of wiring on each of its
nodes, holds start high for about 4 ns. pgate falls to 0.3 V and the Q4 units saturate. When
start falls, the core drops into a slowly decaying state with Q1 and Q2 off and A held by Q3
and Q4, the detector kicks again, and the cycle repeats for more than 100 ns at tt. The
schematic with 100 fF more on A and on B does the same, and with 50 fF it wakes normally. The
schematic with every named capacitance of the extraction overshoots in the same way and
settles in about 15 ns.

.. list-table:: Wake of the cell alone on its capacitance extraction, tt (``signoff sim`` of a
   wake deck, pd released at 1 ns, VB held at 0.95 V)
   :header-rows: 1
   :widths: 50 50

   * - Variant
     - Feed
   * - as drawn
     - relaxes for more than 100 ns
   * - 100 fF more on sense
     - one more cycle, settles by 40 ns
   * - 250 fF more on sense
     - settles by 20 ns
   * - ``xmkick`` 2/1 um
     - one more cycle, settles by 40 ns
   * - ``xmkick`` 2/2 um
     - stays at the start-up balance point, 252 uA
   * - ``xmkick`` 2/1 um and 100 fF more on sense
     - settles by 15 ns

Until the start-up is made robust against this capacitance, the driver keeps the schematic bias.
The table compares the driver with the bias on its schematic and on its capacitance extraction,
core and terminations extracted in both, at tt (``signoff sim signoff/cocpam.toml BENCH --corner
tt``, and the same on a copy of that configuration with the bias's layout key and
``parasitics = "c"``). The benches that start from an operating point or from a slow ramp agree.
Every bench that wakes the bias from a pd release or a 10 ns ramp does not, and loops stops
with "the feed current has not settled 29 ns after the pd release (541.3 uA)".

.. list-table:: Driver at tt, schematic against extracted bias
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - schematic bias
     - extracted bias
   * - eye20: eye_min_mv, outer_mvppd
     - 128.12, 440.55
     - 127.73, 439.45
   * - eye20: power_mw, iref at start and end (uA)
     - 19.114, 701.52 and 701.95
     - 19.114, 701.45 and 701.95
   * - startup: swing_mvppd, kick_pct
     - 425.06, 3.9e-08
     - 425.06, 3.9e-08
   * - bias_dc: feed_ua, wake_ns
     - 702.2, 4.32
     - none, the feed is 224 uA 25 ns after the release
   * - bias_dc: ramp_slow_feed_ua, ramp_fast_feed_ua
     - 702.0, 702.1
     - 702.0, 633.1
   * - bias_dc: vce_max_v, vce_ramp_v
     - 1.261, 1.076
     - 1.577, 1.579
   * - vce_ramp: vce_ramp_max_v, iterm_max_ma
     - 1.422, 6.83
     - 1.677 on Q7, 8.89
   * - loops: peaking_max_db
     - 1.699
     - none

Results
-------

The loops table comes from the whole CI run with the extracted core. Every other table comes
from the schematic, run once at each corner (CORNER is tt, slow_cold, slow_hot or fast_hot)
by the command that it names, on the bias of this revision before the core was drawn, the
gain cell's keeper raised to 0.39 Mohm and the VTI bypass tied to vcc. In bias_dc the cell drives the
real ``core`` and ``term_in``. It wakes at 5 ns from a pd edge of 50 ps, runs, and is powered
down again at 30 ns. It also starts from a 10 us and a 10 ns supply ramp with pd low, and wakes
again at 0, 27, 55, 80 and 105 C for the temperature coefficient.

.. list-table:: bias_dc, schematic, ``signoff sim signoff/cocpam.toml bias_dc --corner CORNER``
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - feed_ua
     - 701.8
     - 642.7
     - 635.3
     - 764.1
   * - sink_ua
     - 255.2
     - 231.7
     - 223.4
     - 277.3
   * - vb_v
     - 0.906
     - 0.936
     - 0.839
     - 0.827
   * - vti_v, vti_dip_mv (largest dip during the wake)
     - 1.532, 75.1
     - 1.437, 45.1
     - 1.420, 36.3
     - 1.624, 71.4
   * - run_n_on_v, run_n_pd_v
     - -0.000, 1.800
     - -0.000, 1.710
     - -0.000, 1.710
     - 0.000, 1.890
   * - core_branch_ua
     - 118.7
     - 106.3
     - 113.0
     - 136.9
   * - kick_ua (both start-up devices once running)
     - 1e-07
     - 2e-09
     - 1e-05
     - 0.0004
   * - wake_ns (feed within 1% of final)
     - 4.71
     - 5.87
     - 7.12
     - 4.20
   * - ipd_ua (bias supply in power-down)
     - 0.031
     - 0.027
     - 0.039
     - 0.051
   * - feed_pd_ua, sink_pd_ua
     - 0.038, -0.002
     - 0.036, -0.000
     - 0.052, -0.000
     - 0.052, -0.005
   * - vce_max_v (pd, wake, run, pd)
     - 1.20
     - 1.09
     - 1.08
     - 1.29
   * - ramp_slow_feed_ua, ramp_fast_feed_ua
     - 702.0, 702.0
     - 642.9, 642.9
     - 635.4, 635.4
     - 764.2, 764.2
   * - vce_ramp_v (10 ns ramp)
     - 1.01
     - 1.04
     - 1.05
     - 0.98
   * - feed_r_spread_pct (0 to 105 C)
     - 0.16
     - 0.76
     - 0.76
     - 0.20
   * - CPU time (user)
     - 178 s
     - 179 s
     - 187 s
     - 172 s

.. list-table:: loops, extracted core, whole CI run of ``.ci/run`` (one deck a break)
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - core_t0
     - 0.243
     - 0.137
     - 0.234
     - 0.365
   * - pmos_diode_t0, nmos_diode_t0
     - 3.94, 28.7
     - 6.87, 25.6
     - 4.04, 14.4
     - 2.61, 24.1
   * - q3_diode_t0, q2_diode_t0
     - 2.86, -0.52
     - 4.26, -0.53
     - 2.73, -0.50
     - 2.03, -0.50
   * - q7_diode_t0, supply_diode_t0
     - 139, 1.64
     - 166, 1.82
     - 102, 1.29
     - 85.3, 1.15
   * - q2_diode_peaking_db, q3_diode_peaking_db
     - 1.69, 1.08
     - 1.92, 1.25
     - 1.39, 0.80
     - 1.35, 0.75
   * - peaking_max_db
     - 1.69
     - 1.92
     - 1.39
     - 1.35
   * - CPU time, about
     - 150 s
     - 140 s
     - 180 s
     - 300 s

.. list-table:: driver benches, schematic, ``signoff sim signoff/cocpam.toml BENCH --corner CORNER``
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - ac: iref_ua
     - 690.3
     - 627.8
     - 607.2
     - 753.7
   * - ac: msb_bw_ghz, gd_diff_ps
     - 46.5, 0.82
     - 44.2, 1.40
     - 44.1, 1.37
     - 49.3, 0.23
   * - ac: CPU time
     - 10 s
     - 12 s
     - 22 s
     - 14 s
   * - s22: iref_ua, rl_min_db
     - 690.4, 15.0
     - 627.8, 13.9
     - 607.2, 13.9
     - 753.7, 15.9
   * - s22: CPU time
     - 7 s
     - 9 s
     - 16 s
     - 10 s
   * - startup: swing_mvppd, kick_pct
     - 425.1, 1e-07
     - 402.0, 2e-09
     - 381.7, 1e-05
     - 438.1, 0.0003
   * - startup: CPU time
     - 22 s
     - 21 s
     - 25 s
     - 27 s
   * - wake: wake_ns
     - 4.20
     - 4.47
     - 6.23
     - 3.69
   * - wake: CPU time
     - 152 s
     - 144 s
     - 154 s
     - 174 s

kick_ua is the sum of the drain currents of ``xmkick`` and ``xmhold`` (taken from copies of the
two devices on copies of their nets, see Layout), averaged over the last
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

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
     - 0.70 mA at tt from vcc into VB, the node of eight diode-connected reference units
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
The loop gain at the break in front of the cascode is then only 0.14 to 0.37, so the core needs
no compensation and settles within a few nanoseconds of its start.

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
product also holds over the res corners (feed 642 uA at slow_cold with wcs and 764 uA at
fast_hot with bcs, against 701 uA at tt).

Start-up and power-down
-----------------------

The core has a zero state, and its unstable point lies at roughly 65 to 80% of the running
current because R2 takes all the current of A until A reaches one VBE. The start-up device
``xmkick`` pulls pgate down with 0.5 to 0.9 mA while ``start`` is high. The run detector
``xmpr`` copies about half a unit into an 87 kohm rhigh resistor. When its node ``sense``
passes the inverter threshold, ``start`` falls and run_n goes low. Through the RC of the
detector and three gates this happens about 0.6 ns after the currents pass their final value,
so the core always settles from above, where it cannot collapse.

The NMOS gate line of the sink is held at vss by ``xmng`` for as long as run_n is high. The
sink therefore starts together with the VTI switch of the input termination, which run_n
closes, and VTI neither rises toward vcc nor dips during a wake.

With pd high, pd_n turns off the cascode, ``xmpu`` pulls pgate to vcc, run_n holds the NMOS
gate line at vss and ``xmcl`` holds the Q4 collectors at vss. A and B fall to vss through R2,
so no HBT keeps its collector near vcc with its emitter at vss, and every static CMOS gate
sits at a rail. The cell then draws only leakage.

Below about 1.35 V the core cannot hold itself, because the gate line no longer leaves room
for the cascode and Q4. During a slow supply ramp with pd low, the start-up device then kicks
the core every 40 ns or so, and the core collapses again each time, until the supply passes
that level. This does no harm, but ngspice can stall on it in the HBT self-heating. The slow
ramp in bias_dc therefore runs with a time step of at most 1 ns.

Stability
---------

The loops bench measures the loop gain T by Tian's double injection (a series voltage source
and a shunt current source at one break, two AC runs) at five breaks: in front of the cascode
(the core loop), at the gates of the PMOS and NMOS diodes, and at the bases of Q3 and Q2. It
reports the DC loop gain of each break for information and the largest closed-loop peaking
``peaking_max_db`` of all of them, which the specification bounds at 2.3 dB. The view from the
bases of Q2 shows a mode near 0.6 GHz. The 0.38 pF MIM capacitor ``xcg`` from pgate to vcc
damps it from 3.1 dB to at most 1.4 dB without slowing the wake.

The bench is a command bench, ``python3 scripts/loops.py``. It copies the subcircuit from the
netlist that signoff supplies, makes one probed copy for each break and first wakes the
unprobed cell from power-down to take its settled state. Each probed copy is then held at that
state by a 1 GH inductor from a voltage source to pgate, because the cell has more than one
operating point. The inductor is open at the lowest AC frequency (100 kHz). The bench gives no
figure unless every copy reproduces the woken feed current within 1% and every hold carries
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
   * - Q1, Q2, Q3, Q4, Q5, Q6
     - 1, 8, 2, 8, 3 and 1 npn13G2 units, Nx=1
     - each unit its own instance
   * - xmcas
     - 40/0.45 um
     - Q4 keeps 0.45 V of Vce at slow_cold
   * - xmkick
     - 6/0.5 um
     - the core also starts at every corner with 3 and with 16 um
   * - NMOS sink unit
     - 1.6/1 um, 14 in the diode and 15 at the output
     - 1 um long for the 0.5 V more Vds at the output
   * - xmng
     - 4/0.45 um
     - holds the NMOS gate line low against the copy current that flows while the start-up device is on
   * - xcg
     - cap_cmim 16 x 16 um
     - peaking of the Q2 break below 1.5 dB

Results
-------

All figures come from the schematic. The first table is from ``signoff sim
signoff/cocpam.toml bias_dc --corner CORNER`` and the second from the loops bench at the same
corners, run as the command bench described above. In bias_dc the cell wakes at 5 ns from a pd
edge of 50 ps, runs, and is powered down again at 30 ns. It also starts from a 10 us and a
10 ns supply ramp with pd low, and wakes again at 0, 27, 55, 80 and 105 C for the temperature
coefficient.

.. list-table:: bias_dc, schematic
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - feed_ua
     - 701.4
     - 642.1
     - 633.5
     - 763.7
   * - sink_ua
     - 254.9
     - 231.6
     - 223.1
     - 277.1
   * - vb_v
     - 0.913
     - 0.944
     - 0.849
     - 0.833
   * - vti_v, vti_dip_mv (largest dip during the wake)
     - 1.519, 0.10
     - 1.429, 0.05
     - 1.430, 0.07
     - 1.610, 0.20
   * - run_n_on_v, run_n_pd_v
     - 0.000, 1.800
     - 0.000, 1.710
     - 0.000, 1.710
     - 0.000, 1.890
   * - core_branch_ua
     - 118.7
     - 106.3
     - 112.7
     - 136.8
   * - kick_ua (start-up device once running)
     - 6e-8
     - 9e-10
     - 4e-6
     - 5e-5
   * - wake_ns (feed within 1% of final)
     - 2.81
     - 3.24
     - 3.45
     - 2.49
   * - ipd_ua (bias supply in power-down)
     - 0.032
     - 0.030
     - 0.044
     - 0.049
   * - feed_pd_ua, sink_pd_ua
     - 0.040, -0.001
     - 0.041, -0.000
     - 0.060, -0.000
     - 0.049, -0.005
   * - vce_max_v (pd, wake, run, pd)
     - 1.01
     - 1.04
     - 1.05
     - 1.19
   * - ramp_slow_feed_ua, ramp_fast_feed_ua
     - 701.2, 701.3
     - 641.9, 642.0
     - 633.3, 633.4
     - 763.4, 763.5
   * - vce_ramp_v (10 ns ramp)
     - 1.01
     - 1.04
     - 1.05
     - 0.98
   * - feed_r_spread_pct (0 to 105 C)
     - 0.05
     - 0.58
     - 0.58
     - 0.28

.. list-table:: loops, schematic
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - core_t0
     - 0.247
     - 0.142
     - 0.244
     - 0.369
   * - pmos_diode_t0, nmos_diode_t0
     - 3.87, 28.7
     - 6.63, 25.6
     - 3.88, 14.5
     - 2.59, 24.1
   * - q3_diode_t0, q2_diode_t0
     - 2.82, -0.52
     - 4.16, -0.53
     - 2.65, -0.50
     - 2.01, -0.49
   * - peaking_max_db (q2_diode in each case)
     - 1.21
     - 1.37
     - 0.91
     - 0.96

kick_ua is the drain current of the start-up device, ``@n.xbias.xmkick.nsg13_hv_nmos[ids]``
for an instance named ``xbias``. It is averaged over the last 5 ns of the run, and it stays
below 1e-4 % of the core branch current.

The wake was also run once outside the benches at eight crossings of process, supply,
temperature and resistor corner, among them ff at 1.71 V and 105 C and ss at 1.89 V and 0 C.
The feed settled within 2.3 to 3.6 ns in each. The core also started at all four corners with
start-up devices of 3 and 16 um instead of 6 um. No mismatch run and no extracted run of the
cell has been made.

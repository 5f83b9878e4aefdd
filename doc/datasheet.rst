cocpam datasheet
================

cocpam is a clockless PAM-4 line driver hard macro in IHP SG13G2. It combines a serializer's
MSB and LSB streams into one 20 GBaud (40 Gb/s) PAM-4 eye of at least 300 mVppd into a
modulator driver's input of 50 ohm per side. Two npn13G2 differential pairs tap lumped
artificial input lines, and a shared output line adds their collector currents, so no clock
and no summing node are needed. The MSB pair carries about twice the LSB tail current, which
sets the 6 dB between the paths. Each tail is a 4-bit DAC whose code is a pin, so the level
spacing can be trimmed for the modulator. A power-down pin parks the driver between bursts.

.. code-block:: text

    msb_p/n ->[L/2]-+-[L/2]-> term_in          lsb_p/n ->[L]->[L/2]-+-[L/2]-> term_in
                    |                                               |
               MSB pair bases                                  LSB pair bases
     +--------------|-----------------------------------------------|-----------+
     | core         v                                               v           |
     |   gain_cell MSB <- tail_dac MSB               tail_dac LSB -> gain_cell LSB
     |              |   one unit array, one VB node (8 reference units)          |
     +--------------|-----------------------------------------------|-----------+
                    v collectors                                    v collectors
    term_out <-[L/2]-+---------------------[L]----------------------+-[L/2]-> out_p/n
    bias (PTAT + VBE, start-up, supply detector, pd gating) -> VB feed, VTI sink, run_n

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Direction
     - Description
   * - vcc, vss
     - supply
     - 1.71 to 1.89 V
   * - msb_p, msb_n
     - input
     - MSB stream, 50 ohm per side, 400 mVppd differential on the terminated line, common mode
       vcc - 0.25 V within 50 mV
   * - lsb_p, lsb_n
     - input
     - LSB stream, as the MSB stream
   * - out_p, out_n
     - output
     - PAM-4 output, back-terminated, into 50 ohm per side to vcc
   * - pd
     - input
     - power-down, active high, static CMOS at vcc levels
   * - msb_code[3:0], lsb_code[3:0]
     - input
     - tail trim codes, static CMOS at vcc levels, 8 is nominal

Output level k is symbol 2 msb + lsb, and level 3 is the most positive out_p - out_n.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Note
   * - supply vcc
     - 1.71 to 1.89 V
     -
   * - junction temperature
     - 0 to 105 C
     -
   * - symbol rate
     - 20 GBaud
     - 25 GBaud with reduced eye height
   * - input common mode
     - vcc - 0.25 V within 50 mV
     - set by the input terminations
   * - load
     - 50 ohm per side to vcc, 60 fF per side
     - the modulator driver's input
   * - trim codes
     - 0 to 15 on each path
     - static while the stream runs

Electrical characteristics
--------------------------

Each row of the specification is listed with its limit and its least, typical (tt) and
greatest value, from run P of the README, over the corners (tt; ss at 1.71 V and 0 C; ss at 1.71 V and 105 C;
ff at 1.89 V and 105 C) and, for RLM under mismatch, over 12 fixed-seed mismatch samples at tt.
The core (gain cells, tail DACs and reference units), the bias generator and both terminations
are simulated from their capacitance extraction, and the lines from their schematics. The table
is generated from the run it names, and the README shows the same table. RLM is computed from
the four static output levels, which IEEE 802.3 Annex 120D, section 120D.3.1.2, takes from long
runs of one symbol. On the 20 GBaud PRBS-7 eye it is lower (see the model table).

.. include:: characteristics.rst

Run N is ``.ci/run`` on revision db9f2cc in a fresh clone with an empty HOME, held to two
cores. It ended SIGNOFF PASS for the drawn blocks' own configurations and for the driver after
61.8 minutes wall and 116.4 CPU minutes. In the row of the model, the real-number model is
compared with the transistors, whose drawn blocks are extracted. The model bench of the same run
gave these figures at codes 8 and 8 on the 20 GBaud PRBS-7 stream (model, and transistors with
the core, terminations and bias extracted):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - outer error (%)
     - 2.978
     - 2.776
     - 0.796
     - 2.496
   * - outer, model (mVppd)
     - 425.7
     - 402.2
     - 381.7
     - 441.5
   * - outer, transistors (mVppd)
     - 438.8
     - 413.6
     - 378.6
     - 452.8
   * - eye, model (mV)
     - 140.3
     - 132.3
     - 125.9
     - 143.3
   * - eye, transistors (mV)
     - 127.5
     - 117
     - 112.5
     - 130.6
   * - RLM, model
     - 0.9883
     - 0.9777
     - 0.9831
     - 0.9996
   * - RLM, transistors
     - 0.9726
     - 0.9463
     - 0.9531
     - 0.9731
   * - MSB natural frequency (GHz)
     - 35.92
     - 35.49
     - 35.64
     - 36.61
   * - MSB damping
     - 0.496
     - 0.539
     - 0.545
     - 0.446
   * - wake time, model (ns)
     - 7.761
     - 9.963
     - 10.1
     - 6.454
   * - power-down supply current, model (uA)
     - 2.656
     - 1.879
     - 2.585
     - 4.668

The model's eye is 10 to 13% taller than the transistors' (run N) and its RLM is higher, because its
second-order paths settle within 0.6 UI while the transistors' outer levels still ring. Use
the model for levels, timing and power-down behaviour, and the transistors for eye margins.

Curves
------

.. figure:: eye20_tt.png

   PAM-4 eye at 20 GBaud on PRBS-7, codes 8 and 8, extracted core, terminations and bias, tt (``make eye`` on revision e45c99e).

.. figure:: response_tt.png

   Frequency response of the MSB and LSB paths and their group delay from 1 to 16 GHz,
   extracted core, terminations and bias, tt (``make plots`` on revision e45c99e).

.. figure:: levels_tt.png

   The four static output levels against each path's code with the other code at 8,
   extracted core, terminations and bias, tt (``make plots`` on revision e45c99e, from the trim bench's DC
   sweep).

.. figure:: wake_tt.png

   The four output levels after the pd release, with the 5% band about each final value,
   extracted core, terminations and bias, tt (``make plots`` on revision e45c99e).

.. figure:: s22_tt.png

   Output return loss into a 100 ohm differential port, extracted core, terminations and bias, tt (``make plots`` on revision e45c99e).

.. figure:: layout.png

   Layout of the drawn blocks: the core (888.8 x 137.3 um) on top, then the bias generator,
   term_in and term_out (``make picture``).

Power-up and power-down
-----------------------

The bias starts by itself as the supply rises. A supply detector holds the bias core up
until the supply can carry it, and small start-up currents into the core fade out once a run
detector sees the core running, so a supply ramp of any speed gives one clean start. You may
ramp the supply with pd high or low.

Assert pd to park the driver. The output decays with a time constant of 0.23 to 0.33 ns after
pd rises (model bench of run N, fitted to the extracted blocks), and the supply current drops to
4.67 uA at fast_hot (run N, extracted blocks). That figure counts the load's 50 ohm per side on
the same supply: the tail keepers hold both pairs conducting at about 1.25 uA each there (a copy of pdcur with an
ammeter in each keeper, schematic core, revision 060581d), and
half of that current enters through out_p and out_n. The streams may keep toggling or stay idle while pd is
high. Keep both streams within the input common-mode range whenever vcc is up, while it ramps
and while pd is high. A stream pulled toward vss, as by a serializer that is not yet powered,
puts more than 1.5 V across the gain-cell HBTs. After you release pd, every output level settles within 5% of its final value within
the wake-up time of the table. The levels rise in two steps, to about three fifths of their
final values within 1 ns of leaving zero and then to their final values as the start-up
currents fade, without overshoot (wake plot, ``make plots`` on revision e45c99e). A receiver
should wait for the wake-up time before it samples.

Choosing the trim codes
-----------------------

Each tail has 24 fixed units and segments of 1, 2, 4 and 8 units, so one code step moves
that path's output amplitude by about 3.1% of its value at code 8, and the codes span 0.754
to 0.759 (code 0) and 1.204 to 1.213 (code 15) of the MSB step at code 8 over the corners
(trim bench of run E, extracted core). The output levels are close to
``±A_M(msb_code) ± A_L(lsb_code)``, less a small compression of the outer levels. Raising the
MSB code widens the middle eye, and raising the LSB code widens the two outer eyes.

To match a modulator's transfer curve, first measure the four static levels at codes 8 and 8
and the step of each path against its code (the trim bench, ``scripts/trim.py``, does this
from one DC sweep). Then choose the pair of codes whose predicted levels, passed through the
modulator's curve, give equal optical spacing while the outer swing stays above 300 mVppd.
For a linear modulator the trim bench chose codes 8 and 8 at tt, slow_hot and fast_hot, and
8 and 9 at slow_cold (trim bench of run E, extracted core).

The real-number model
---------------------

model/cocpam.sv models the whole macro for chip simulation. It has the macro's pins, with
the streams as logic, pd, both codes, and the differential output and the supply current as
reals; the supply current counts the load's terminations on the same supply, as the power rows do, and it runs at a fixed time step of 1 ps. Its static levels follow the DAC's unit
amplitudes with a second- and third-order term, which carry the split of each path's
current in the line and the compression of the outer levels. Each path then has a
low-frequency gain, a second-order response and a delay. After pd rises the output decays
to its power-down value, and after pd falls it follows the measured wake-up form.

The parameters come from one file a corner. The model bench writes it from block runs at
that corner (a DC sweep over codes, the AC response of each path, a wake transient and
supply operating points)::

    signoff sim signoff/cocpam.toml model --corner tt --out build/model_tt

and leaves ``model_tt.params`` in ``build/model_tt/spec/model/tt/``. Point the model at it
with ``+params=FILE``. scripts/model_fit.py lists every parameter with its unit and meaning.
The model bench also runs the model and the transistors on the same 20 GBaud PRBS-7 stream
and reports the error of the model's outer eye amplitude, which the row model_agreement
holds to 5%.

Known limits
------------

- At code 15 on both paths and 1.89 V, each back-termination resistor carries up to the
  figure of the term_current row against the 9.6 mA that the kit's rppd rule allows on its
  8 um. At code 0 the swing drops to about three quarters of nominal. Scaled from the static
  swing of run E (381.6 mVppd at slow_hot, extracted core), the outer swing at codes 0 and 0
  would be about 290 mVppd there, below 300 mVppd. This estimate was not simulated.
- At the top of the input common-mode range (vcc - 0.2 V) the HBTs see their largest
  collector-emitter voltage, the figure of the hbt_vce row. Keep the common mode within
  50 mV of vcc - 0.25 V.
- The model's eye sits close to the static levels, while the transistors' outer levels
  ring for more than half a unit interval after each edge. The model's outer eye amplitude
  is therefore up to 3.0% below the transistors' (0.8% above at slow_hot, run N), and its eye
  height and RLM are optimistic.
- The crossings of process, passives and temperature outside the sign-off corners are
  recorded in doc/crossings.rst, with the faults still open.

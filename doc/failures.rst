Design failures
===============

Each entry is a failure met while the driver was built, with its cause and the fix that is
now in the project.

Eye folded right after the hold
-------------------------------

The first eye20 run ended 0.1 ns after the second PRBS-7 period. The output arrives about
25 ps after the source edges, so the last whole period at the output ran past the end of the
data, and the eye was folded from the first period after the 20 ns hold. Its first bits
follow a long run of one symbol, which the steady pattern never has. The transient now ends
0.3 ns after the last source edge (33 ns at 20 GBaud, 30.5 ns at 25 GBaud).

LSB path had no differential drive
----------------------------------

In the first ac bench the LSB n source had no 180 degree phase, so both LSB inputs moved
together and the LSB response was common mode only. Every source of a differential pair now
carries its phase in the netlist, and the second sweep only changes magnitudes.

MSB bandwidth above the sweep
-----------------------------

The MSB path of the schematic is still 3.5 dB above its low-frequency gain at 40 GHz, so a
sweep to 40 GHz holds no -3 dB point and no bandwidth could be given. The sweep now runs to
100 GHz, past the 50 GHz Bragg cutoff of the lines.

Two drivers in one vce transient
--------------------------------

The first vce bench held the pd sequence with PRBS-7 and the 10 ns supply ramp as two
drivers in one transient. The static driver shares every time step of the switching one,
which doubled the run to more than 12 CPU minutes at tt. The supply ramp is now its own
bench (vce_ramp, with its own row at the same 1.5 V limit), and vce holds one driver.

Trim chose far codes for a small RLM gain
-----------------------------------------

With the best RLM as the only criterion, the trim search at tt chose codes 14 and 15 for an
RLM of 0.985 against 0.981 at codes 8 and 8, a 40% rise in tail current for nothing that a
receiver would see. Pairs within 0.005 of the best RLM now count as equal, and the one
nearest codes 8 and 8 is taken.

Ideal bias stand-in on a supply ramp
------------------------------------

Before the bias generator existed, its place was taken by ideal current sources in a
scratch copy. On a supply ramp they forced 0.7 mA into VB with every switch still off, and
VB rose to 16 V. The vce_ramp figure from that copy is meaningless. Every figure in the
results comes from the bias generator in design/bias.sp.

Bias operating point lands in a starved state
---------------------------------------------

A plain operating point of the whole driver found the bias generator carrying 100 uA of
reference current instead of 690 uA at tt, and 91 uA and 160 uA at slow_hot and fast_hot.
In a transient from power-down the start-up device always brings the bias to its running
state, so every transient bench is unaffected. The ac and s22 benches now seed the
operating point with the running state of the bias nodes, which fixes tt and slow_cold. At
slow_hot and fast_hot the solver still ends in the starved state after gmin stepping, and
both benches refuse to give a figure there. The cause is a DC solution of the bias
generator in which the run detector and the start-up device balance each other: the
detector copied the unit current and let the start-up device go at about 15% of it, below
the unstable point of the core. The detector now copies the delta-VBE current through Q7,
which is under 3 uA at the unstable point and 34 to 65 uA once the core runs, and it trips
at about 10 uA. A plain operating point then lands on the running state at every corner
(see the bias design note), and the seeds were removed from both benches.

Bias relaxes during a slow supply ramp
--------------------------------------

On the 10 us supply ramp of the startup bench, the bias generator switches in and out of
its running state between about 0.8 V and 1.35 V of supply. The core cannot hold its
current there, so the run detector releases the start-up device, the core falls back, and
the start-up device kicks it again. Above 1.35 V the bias runs and the driver delivers
424.8 mVppd at tt. The relaxation costs 15,000 time steps, and at slow_cold the solver
stalls on the MSB pair HBT during it ("timestep too small" near 7.9 us), so the startup and
kick rows give no figure there. An earlier bias revision stalled at tt and fast_hot too. A keeper of 1 uA on the pair
did not remove the stall at slow_cold. A maximum time step of 1 ns did: the slow_cold run
then reached the end with 401.6 mVppd (signoff sim, schematic). The fix is in the circuit:
a supply detector holds the core up through a second start-up device until the supply can
carry it, and lets go once, so the ramp is one clean event and the bench keeps its own step.

Supply gate that held the start-up device off
---------------------------------------------

The first supply detector held the start-up device off while the supply was low. A plain
operating point then failed at slow_hot and fast_hot with gmin stepping, source stepping and
the transient operating point alike, because the solver's path folded where the core could
not hold itself. The detector now holds the core up instead of holding the kick off.

Abrupt release at the end of the slow ramp
------------------------------------------

When the forced core was released by a sharp logic edge at the end of the 10 us ramp,
ngspice stopped with "timestep too small" on the MSB pair HBT, and which corner failed
changed with small edits. It also stalled when the VTI switch closed at the same moment.
The hold device is now driven straight from the detector's first gate, so it lets go
gradually, and run_n stays on the run detector alone.

Slow supply detector buffer
---------------------------

A weak buffer after the supply detector pushed the wake to 19 ns at tt, because the
detector starts from its low state after every pd release. The buffer was removed and the
detector's output is held in its released state during power-down.

Loop bench on the real loads
----------------------------

With the real core and input termination on the bias, the state at the end of the 30 ns
wake differed from DC by 1.7 uA at the gate hold, so the loop bench now holds the gate line
at the level of a plain operating point. Seven probed copies of the bias, each with a whole
core, in one deck took 560 CPU seconds at tt and did not finish at slow_hot. Seeding every
node of such a deck made each operating point fall back to gmin stepping, 57 CPU seconds for
one copy against 6 without seeds. Each break now has a deck of its own with one copy, and
its plain operating point needs no seeds, because the bias has one DC solution.

Trim sweep fell into the starved state
--------------------------------------

Separate DC sweeps, and whole-code steps inside one sweep, landed on 101.6 uA of reference
current at some points even at tt, before the run detector was reworked. The sweep now
moves every gate and input level linearly between its points in two substeps, starts from a
checked operating point, and seeds its later decks with that point.

VB lifts the idle tail at the pd release
----------------------------------------

At slow_hot with the input common mode 50 mV high, the tail of the MSB pair rose from
1.295 V to 1.480 V between 2.0 and 2.7 ns after the pd release, while VB rose from 0.17 V
to 0.60 V with the unit switches already on and the units still off (vce, schematic). The
0.3 uA keeper could not hold it. The keeper is now 0.39 Mohm, about 3 uA, which gives
1.437 V there. Power-down current rose from 2.72 uA to 7.21 uA at fast_hot (pdcur,
schematic).

VTI lags a fast supply ramp with idle inputs
--------------------------------------------

With the inputs idle on the 10 ns supply ramp, VTI follows the supply only through its
1.1 Mohm divider, about 0.2 us, so it was 0.2 to 0.7 V when the bias started. The DACs then
pulled the tails to vss and a pair HBT saw 1.85 to 1.88 V (vce_ramp, schematic, every
corner). The VTI bypass capacitor is now tied to vcc instead of vss, so VTI rises with a
fast ramp, and the idle case gives 1.25 to 1.35 V at the four corners (vce_ramp, extracted
core, whole CI run of .ci/run).

Emitter count parameter resolved against the device
---------------------------------------------------

When the pair and unit devices were first written as single-emitter cells with
``m={nx}``, ngspice resolved ``nx`` against the instance's own ``Nx=1``, because names are
not case sensitive. Every device then ran with one emitter, and the ac bench at tt fell onto
the starved state. The subcircuit parameter is now called ``emitters``.

Straight keeper in the drawn core
---------------------------------

The keeper was first lengthened as one straight rhigh of 120 um. The layout script draws it
from the netlist's sizes, and the straight body ran across the tail rails, so the extraction
shorted both tails to vss. LVS refused it, but a ``signoff sim`` of kind models simulated the
broken extraction without complaint and eye20 stopped at its first time point. The keeper is
now folded (40 um, two bends, the same 0.39 Mohm), and ``make signoff`` runs the core's own
configuration first, so that a layout fault stops the run before the long benches.

Looser tolerance in the eye bench
---------------------------------

A trial of reltol = 1e-3 halved the CPU time of eye20 with the extracted core, but moved
the inner levels by 5 mV and the RLM from 0.980 to 0.920 at tt. The benches keep
reltol = 1e-4. The eye is instead folded after 19 lead bits rather than a whole first period,
which cut eye20 from 590 to 365 CPU seconds at tt with the extracted core.

Eye folded while the reference current overshot
-----------------------------------------------

With the reworked start-up, a pd release drives the reference current to 1.0 to 1.6 mA for
3 to 7 ns before it settles near 0.7 mA (eye20, every corner, extracted core). The eye
benches, which then folded from 2.95 ns after a 2 ns hold, refused every figure because the
current moved by up to 45% across the folded period. They now hold their inputs for 10 ns,
and at slow_hot the current moves by 0.08% across the period (634.5 to 635.0 uA). The
overshoot itself is listed as open.

Seeded trim decks
-----------------

The trim's confirming deck was seeded with every node of its first operating point. With
the extracted core each seeded operating point fell back to gmin stepping, and a mismatch
sample took about 4 CPU minutes, 3 of them in four DC points. The later decks now take a
plain operating point, which the bias reaches on its own, and the check of the reference
current at every point stays.

Failed measure printed as a figure
----------------------------------

In the first run of the crossings, bias_dc printed ``ramp_slow_feed_ua = 0`` where the slow
ramp had stopped with "timestep too small", because a failed measure keeps a value. Both
ramps now print their figure only when the transient reached its end.

Start-up ramp stalled again on the drawn core
---------------------------------------------

With the extracted core, the 0.39 Mohm keeper and the VTI bypass on vcc, the startup bench
stopped at tt with "timestep too small" on the bias HBT xq1 at 6.4 us of its 10 us ramp, in
the whole sign-off run before the CI run, while it had reached the end at every corner on the
schematic. Its maximum time step is now 2 ns at every corner, and startup and kick are met at
all four (381.6 mVppd worst, slow_hot) in 2.8 to 3 CPU minutes a corner.

Trim sweep stalled at 105 C
---------------------------

The trim's DC sweep took 15 minutes at slow_hot and 6.5 at fast_hot in the CI run, against
20 seconds at tt. Its requests changed up to five DAC gates and an input state between two
points, and at 105 C ngspice fell back to dynamic gmin stepping at 31 of its 127 points. The
sweep now walks the codes in Gray order and bridges any other jump one gate bit or one input
state at a time. The same sweep at slow_hot then takes about 4 minutes, with the same RLM
(0.98178) and codes (`signoff sim signoff/cocpam.toml trim --corner slow_hot --samples 0`,
extracted core).

Midpoint read as a whole code
-----------------------------

In a first trial of the Gray walk, the sweep's half step from code 4 to code 12 read as code 8
with both gate levels halfway, and the level table took it for the code 8 level (15 mV off at
slow_hot). The table now keeps only points at whole steps of the sweep source.

Reference current overshoot at the pd release
---------------------------------------------

The start-up and supply-hold devices were 6/0.5 um and sank 0.5 to 1.2 mA from the PMOS gate
line. After every pd release they drove the reference current to about twice its value for 3
to 7 ns, and the outputs of the wake bench peaked at 1.93 times their final levels at tt
(410 mV against 212 mV on the outer level). Both devices are now 4/1 um and sink 0.17 to
0.41 mA, still twice or more the 82 uA that the core needs to leave its unstable point. The
peak is now 1.20 times the final level at tt and 1.14 at slow_hot, and the wake time fell from
4.26 to 3.87 ns at tt (`signoff sim signoff/cocpam.toml wake`, extracted core).

Icarus and Verilator on the model
---------------------------------

Icarus refused task ports with unpacked array dimensions, so the parameter reader writes the
module's arrays itself. vvp crashed on a ``case`` over strings, so names are matched by string
equality in a loop. Verilator flagged ``always @(msb)`` with msb also read as data
(SYNCASYNCNET), so the model polls its inputs in its stepping loop, half a step off the unit
boundaries, which also keeps a bit that changes on a boundary from racing the step.

Damped fit biased by its reference point
----------------------------------------

The first AC fit normalised every candidate response by the measured gain at 1 GHz, which put
an overdamped response 3% off its natural frequency (29.0 against 30 GHz at a damping of 1.3
in the fit's own tests). Each candidate is now compared relative to its own value at 1 GHz,
and the gain is taken at DC.

Wake form read before it settled
--------------------------------

The fit first read the final output of the wake run from a window where the output was still
rising. It now refuses a final window that drifts by more than 1%.

Model run ended before the folded period
----------------------------------------

The model's stream player stopped at the end of the last bit, and the eye measurement then
had no whole period to fold, because the model's output lags its input by about 25 ps. The
bits file holds the last bit for one more unit interval, as the transistor stream does.

Model sweep at 105 C
--------------------

The model bench's first level sweep visited the code pairs in the fit's order, so a step could
switch five DAC gates and both inputs, and at fast_hot the sweep had not ended after 10 minutes.
It now takes the nearest remaining request next and bridges every step one gate bit or one
input state at a time, as the trim sweep does.

Table without a header
----------------------

ngspice's wrdata writes no header line unless wr_vecnames is set, and the project's table
reader refuses such a table. The s22 bench sets it before it writes its return loss table.

Two DC points a sweep step
--------------------------

Even when each step of the trim and model sweeps changed one gate bit or one input state, two
DC points a step left ngspice in gmin stepping for minutes at fast_hot: the trim's sweep had not
ended after 3.5 minutes, against 42 seconds with four points a step and 52 seconds with eight,
which gave the same levels within 0.02 uV (ngspice on the trim deck alone, extracted core).
Both sweeps now take four points a step.

Model sweep started at code 0
-----------------------------

The model bench's sweep first took its operating point at MSB code 0, and at fast_hot ngspice
failed dynamic gmin stepping, true gmin stepping and source stepping there and fell back to a
transient operating point. The walk now starts at codes 8 and 8, where the trim's operating
point converges at every corner.

Ammeter in the supply pin
-------------------------

The model bench first measured the macro's supply current through a 0 V source between the
supply and the macro's vcc pin. With it, the sweep's operating point at fast_hot failed dynamic
gmin stepping, true gmin stepping and source stepping, while the same deck without it converged
in 10 seconds. The bench now takes the macro's current as the supply's less the two load
resistors' and the common-mode source's.

Operating points at 105 C
-------------------------

With a 1 Tohm shunt on every node, the whole driver's DC problem is poorly conditioned at
105 C, and ngspice's choice between converging and failing dynamic gmin stepping, true gmin
stepping, source stepping and its transient operating point flips with changes far below
any circuit effect. Seen in this revision (ngspice on single decks, extracted core):

- The loop bench's deck for the core break at fast_hot never left the transient operating
  point in a CI run and was stopped after 15 minutes. The same deck from the earlier CI run
  converged, and the two differ only in the held gate level, by 0.3 uV.
- With the supply detector's rppd resistors 0.5 um wide, the ac bench hung at the crossings
  ff_hot_low and ff_slowpass_hot. At 1 um width it converged there, but a CI run then failed
  the operating points of ac, trim and the model bench at fast_hot and slow_hot.
- Removing the four dummy HBTs of the core from the netlist, a gmin of 1e-11 and a 1 Gohm
  shunt each mended some of these decks and broke others.

The detector keeps its 0.5 um resistors, with which every bench of the CI run but the loops
converged at every sign-off corner. With a 10 Gohm shunt the loop deck of the core break
converged at four held levels 10 uV apart, but the Q2 deck still failed; with 1 Gohm every
loop deck converges at every corner. The loop decks therefore shunt every node by 1 Gohm,
which moves a loop gain by less than 0.05%. The conditioning itself stays open.

Stream check left at the old hold
---------------------------------

After the eye streams' hold fell from 10 ns to 0.5 ns, the pytest check that ngspice reads the
25 GBaud stream still sampled it after 10 ns, and the first CI run of this revision stopped in
pytest after 47 seconds. The check now takes its hold from the stream's new 0.5 ns and runs the
stream for 6.7 ns.

Looser step control and KLU in the eye bench
--------------------------------------------

Two faster settings of the eye bench were tried at tt and rejected (signoff sim of eye20,
extracted core). A transient tolerance (trtol) of 20 or 70 took the eye from 131.5 mV to 127.9
and 124.1 mV and the RLM from 0.959 to 0.904, against 132.1 to 133.2 mV with a 1 ps maximum
step. The KLU solver failed the operating point ("timestep too small"), as the kit's own
ngspice set-up warns. The bench keeps trtol at its default and the Sparse solver, and takes the
trapezoidal rule, which gave 132.5 mV in 22% less time.

Looser tolerance broke an operating point at fast_hot
-----------------------------------------------------

Set before the transients, ngspice's default reltol of 1e-3 halved the time of the eye runs, but
each transient solves its own operating point at that tolerance, and in a CI rehearsal of
revision 07f7dbf the operating points of eye20, eye25 and the model bench's transistor eye
failed every stepping method at fast_hot. The transients now keep reltol 1e-4 and loosen only
the step control (trtol 70), which leaves every DC solution as it was; at tt the eye and the
steps came out the same as with reltol 1e-3 (129.867 against 129.864 mV, 3991 time points;
ngspice on run C's eye20 deck, extracted core).

Step control with the trapezoidal rule
--------------------------------------

The trial above with trtol 70 was made with gear. With the trapezoidal rule, which the eye
benches took afterwards, trtol 70 gave a smallest eye of 129.9 mV at tt, against 132.5 mV at the
default trtol and 133.3 mV at reltol 1e-5, an outer swing of 445.0 against 444.3 and 443.8 mVppd
and an eye RLM of 0.9593 against 0.9604 and 0.9592, in 94 against 193 and 365 CPU seconds
(ngspice on run C's eye20 deck at tt, extracted core). The eye benches, the trim's and the model
bench's PRBS-7 runs, vce and the wake runs now take trtol 70; the coarser eye is the lower one.

Source current read after an AC run
-----------------------------------

To spare each loop deck its separate operating point, its feed and hold currents were first
read as ``@vfeed[i]`` after the first AC run. That is the small-signal current, and the loops
bench refused fast_hot (156.6 uA against the woken 764.4 uA; signoff sim of loops, extracted core). Each current is now multiplied
by a node that is 0 V in DC and 1 V in AC, whose product's small-signal value is the DC
current; the deck for the core break at tt printed the same currents as with the separate op
(702.215 uA), and the peaking was unchanged (1.698 dB; signoff sim of loops at tt on revision
edcc90e, extracted core).

Faster solves tried at slow_hot
-------------------------------

The trim and model sweeps take 4 to 6 minutes at slow_hot against half a minute elsewhere, the
slow points being MSB codes 0 to 6. Tried on the trim's sweep deck (ngspice alone, extracted
core): the KLU solver gave the same levels within 30 nV in 2.6 times less time, but failed the
first operating point at fast_hot and the transient of every eye run; a shunt of 10 or 1 Gohm,
a gmin of 1e-11 or 1e-13, an itl2 of 20, 200 or 1000, a pivrel of 1e-2 and eight points a step
were each slower than the plain sweep. Seeding the loop decks from the woken state with .nodeset
took 187 instead of 18 CPU seconds at tt. On eye20 at tt, device bypass (bypass=1) took 127
against 122 CPU seconds, and the streams as B-source tables of time took 111 against 108 CPU
seconds in 16% fewer steps. None of these was kept.

Start-up step and tolerance together
------------------------------------

A 4 ns largest step with reltol 1e-3 stalled the startup bench at fast_hot ("timestep too
small" at 5.85 us), while either change alone reached the end there (ngspice on run C's startup
deck, extracted core). The bench takes the 4 ns
step at reltol 1e-4, which gave the same swing and kick as 2 ns at all four corners.

Tail straps beside VB
---------------------

The first TopMetal1 straps of the core ran VB, tail_l and tail_m side by side over the top of
the row with 1.7 um gaps, and Metal3 rails of full length stayed under them. The tails' wiring
capacitance doubled (tail_l 148 to 324 fF, 86 fF of it to VB and 77 fF to tail_m), and eye20
fell from 122.1 to 112.7 mV at slow_cold and from 129.9 to 124.8 mV at tt (signoff sim of eye20,
extracted core, against run E). Tail swings that reach VB move every unit of both DACs. The VB
strap now lies over the units, 9.5 um from the nearest tail strap, the tails stand 5.4 um apart,
and the Metal3 under each strap is only a pad at each riser. That took the coupling to VB down
to 7.4 fF and the eye back to 118.4 mV at slow_cold and 127.9 mV at tt (the same runs on
revision 8c7d4a4).

Large via arrays
----------------

The gain cells' tail drops first carried 7 x 5 arrays of Via2 and Via3, which the kit's deck
refuses (V2.b1 and V3.b1 ask for 0.29 um spacing in arrays of more than three rows and
columns). They are 7 x 3 arrays now. A keeper's drop to the Metal3 ground rail first stacked
up to TopMetal1 as if that rail had a strap, which left a TopMetal1 pad narrower than TM1.a.

Single vias in the units' emitter legs
--------------------------------------

With wire resistance the core's tail ratio fell from 1.066 on the schematic to 1.052 at tt, and
eye20 lost 1.4% of its outer swing at tt and 2.2% at fast_hot with codes 15 against the same core
with capacitance only (revision 8c7d4a4, signoff sim of core_ratio, and of eye20 from a copy of
the driver's configuration with parasitics "rc" for the core). The drawn rails were not the
cause. Each unit's emitter leg reached its resistor heads and its switch drain through single
Via1 cuts of about 9 ohm each and 0.4 um Metal2, about 30 ohm in all. That is 3% of the LSB
unit's 1.1 kohm and 6% of the MSB unit's 0.52 kohm, so the MSB tail lost more. The resistor heads
now take two (LSB) or five (MSB) vias, each drain stripe five, and the leads are 0.8 um wide.
core_ratio with wire resistance then gave 1.0654 against 1.0663 on the schematic at tt.

Via stacks in series with the terminations
------------------------------------------

The first drawing of term_out strapped each resistor head up to TopMetal1 and put the vcc pin
there. Its resistance extraction found 0.84 ohm at each line-end pin and 1.5 to 2.2 ohm from vcc
to each head, because the kit's extraction rules count about 9 ohm a cut. Both pins now sit on
the Metal1 heads and the vias only run in parallel, which leaves 0.26 ohm a side at tt
(``signoff run signoff/term_out.toml``, extracted).

VTI rail short of its bus
-------------------------

LVS refused the first term_in ("port vti lacks 2 rhigh end, 1 rppd end"), because the Metal3
rail stopped 20 nm short of the Metal1 bus. It now overlaps the bus by 1 um.

Single cuts in the VTI generator
--------------------------------

One cut at each end of the VTI resistor's risers added about 40 ohm to the 1 kohm path, so the
drop across the generator was 0.2085 V against 0.2002 V on the schematic (term_in_dc at tt,
extracted). Rows of four cuts and 4 x 3 arrays give 0.2020 V.

Off-grid substrate ties
-----------------------

The termination's substrate ties were placed at a computed spacing and broke the kit's 5 nm
grid rule in 32 places. They are now rounded to 0.1 um.

Emitter wiring through via stacks in the bias
---------------------------------------------

The first drawing of the bias took each emitter down to a resistor block below the routing
channel. That put about 70 ohm of vias in series with each 0.57 kohm emitter resistor (31 ohm
with R1), which raised the delta-VBE current by 3.6% and the feed by up to 1.6% on the resistance
extraction. The resistors now sit in slots beside their HBTs, and the path is about 7 ohm.

Long detector tracks in the bias
--------------------------------

In the first drawing of the bias, sense, sok, vr and vrs ran across the block and carried about
40 fF each (150 kohm on sense makes 5.5 ns). bias_dc drifted, and the termination current of
vce_ramp peaked at 11.1 mA. The detector resistors now sit next to the gates they drive, which
leaves about 10 fF on each of these nets.

Dummy mirror fingers kept by LVS
--------------------------------

The bias's dummy PMOS fingers first had their gates on pgate and their drains and sources on
vcc, so LVS kept them, and one pgate riser landed on a dummy bar and shorted pgate to vcc. Each
dummy's gate is now tied to its drain.

A feed row that could not see thin rails
----------------------------------------

A first row on the bias alone took the feed current from a wake transient. It moved by only
0.1% with rails cut to a fraction of their width, and the transient did not settle on the
extraction. The bench (bias_feed) now runs at the operating point, with the driver's 1 Tohm
shunts, and its row holds the spread of the delta-VBE current over Q1 and its replicas, which
the thin rails raised from 0.53 to 0.61% to 0.77 to 1.05%.

Drawn bias does not wake in one event
-------------------------------------

With the drawn bias's capacitance extraction in the driver, the start-up kick overshoots while
the slower detector chain holds start high for about 4 ns, so pgate and c4 fall to about 0.3 V
and Q4 saturates. Once start drops, the core sits in a slowly decaying state (Q1 and Q2 off, A
held by Q3 and Q4), is kicked again, and cycles for more than 100 ns. At tt, vce_ramp then gave
1.677 V on Q7 and the loop bench no figure. The schematic with 100 fF more on A and B behaves
the same, and the layout already cut their wiring from 163 to 77 fF. The start-up was rebuilt
(see below).

Small-signal operating point at two crossings
---------------------------------------------

At ff_hot_low and ff_slowpass_hot, with both streams at balance, the plain operating point of ac
and s22 fails every stepping method, and ngspice's transient operating point does not end. A
transient operating point (``optran``) gave 49.43 GHz and 0.215 ps at ff_hot_low against 49.11
GHz and 0.194 ps at DC, because the emitters of the switched-off DAC units float and the pair
HBTs have not reached their temperature rise, so it is not used. The crossings now take a
nodeset on every node from a 15 ns start-up transient at the same corner, and gmin stepping then
reaches the DC running point (scripts/running_point.py). Nodesets from the exact solution still
cost 20 to 34 CPU seconds against 4 at tt, so the sign-off keeps the plain decks, which converge
at its four corners.

Second ac run in the zero state
-------------------------------

In a trial at ff_hot_low the first operating point ran at 750.3 uA, and both ac runs then solved
their own operating points by gmin stepping into the zero state of the bias (MSB gain 1e-4
against 0.62), while the deck had checked only the first. ac and s22 now read the reference
current after each run, and ac refuses an LSB run more than 1% off the MSB run.

Start-up rework for the drawn bias
----------------------------------

Three causes act together on the extracted bias. The supply detector starts from its tripped
state, so vlow is high for 3 to 5 ns after every pd release and the supply hold pulls the gate
line down together with the kick, although the bias note says that the hold stays off at a
wake. The drawn cell's wiring on B leaves the mode of B and the gate line underdamped. start
falls within 0.3 ns, so the gate line snaps back before Q4 carries the diode current, and the
core lands just below its unstable point. On the schematic, 200 fF more on A alone still woke,
while 200 fF more on B cycled. Three attempts were run on a copy of the driver's configuration
with the bias extracted (signoff sim of bias_dc, startup, wake, vce, vce_ramp, loops and eye20):

1. The detector held released in power-down and a kick that fades over 3 to 6 ns gave one kick
   at every corner, but the loop bench gave 6.28 dB at tt and 5.04 dB at slow_hot against 2.3 dB.
2. A 0.29 pF MIM from the gate line to A, with an 8/1 um kick, took the peaking to 1.96 dB, but
   pulled A to -0.5 V at each wake, and the schematic with 100 fF more on A and B fell back once
   at slow_cold.
3. The same with a 6/1 um kick woke once at all four corners and held every row that was run,
   but the wake took 7.0 to 16.35 ns (3.5 to 5.0 ns in run E, 20 ns limit), 13.35 ns at slow_hot
   even on the schematic bias, A still fell to -0.4 to -0.6 V for about 2 ns at each wake, and
   bias_dc gave no running figure at slow_hot.

None of them is in the project. A fourth start-up, which feeds bounded currents into A and B
instead of pulling the gate line (bias note, "Start-up with wiring capacitance"), replaced them,
and the driver now simulates the bias from its extraction.

Fully grounded dummy HBTs
-------------------------

The reserved slots of the FFE tap first held a whole dummy unit each, with an HBT whose four
terminals all sat on vss, so the core carried 34 such HBTs against 4 before. In run G
(``.ci/run`` on revision c396ac2 in a fresh clone, held to two cores), with the terminations
extracted in the driver, the trim's DC sweep at slow_hot failed every stepping method, and the
transient operating point stopped with "timestep too small" on one of those HBTs. The reserved
slots now hold only a dummy resistor and switch, and only the two end dummies keep their HBTs.
That alone did not mend the sweep: without those HBTs it still failed, now on an MSB unit, while
the same sweep with the terminations on the schematic converged (rlm 0.98178, signoff sim of
trim at slow_hot on copies of the configuration). The driver therefore simulates the
terminations from their schematics (signoff/pending, terms_extracted_in_driver).

Trim sweep at the logic threshold
---------------------------------

With both terminations extracted, the trim's DC sweep at slow_hot still failed every stepping
method, at the points 21.5 and 7.5 of its 68 requests in two trials. Both are half steps, where
the sweep sets a code input to half the supply. There the gate logic sits at its threshold, with
every switch of the segment half on, and the emitters of those units move by tenths of a volt
within one Newton step. Four points a step hold that midpoint, and so did two. On copies of the
sweep deck at slow_hot (ngspice alone), a 1 Gohm shunt, Newton limits of 500 and 1000
iterations, and a core without its four grounded dummy HBTs each still fell back to gmin
stepping for minutes, and whole steps alone fell back 16 times. Five points a step (0.2, 0.4,
0.6 and 0.8 of the way) finished in 31 CPU seconds with gmin stepping at the first point only,
and the trim at slow_hot then took 2.7 CPU minutes with the same RLM as on the schematic
terminations (0.98178). The model bench's sweep takes the same steps. Because 0.2 is not exact
in binary, the summed steps first passed the last request and dropped it, so the sweep now ends
half a step beyond it.

Operating points from a start-up transient in the sign-off
----------------------------------------------------------

Under the planted fault lsb_line_short with both terminations extracted, the plain operating
point of ac at slow_hot had not converged after 9 CPU minutes, and in run G it failed, so the
fault gave an error instead of a failing row. The same plain operating point failed eye25 at
fast_hot in run H, and eye20 at the crossing ff_hot_low. ac, s22 and eye25 in the sign-off, and
ac, s22 and eye20 in the crossings, now take their operating point from the nodesets of a 15 ns
start-up transient (scripts/running_point.py). That transient first began at the deck's own
operating point, because ngspice gives a source with a DC value that value for a transient's
operating point. The eye decks hold pd low there, and eye20 failed the same way at ff_hot_low.
The start-up transient now replaces the pd source by one that asserts pd at its operating point
and releases it at 0.15 ns. Then ac under the fault gave 8.323 ps at slow_hot, eye25 111.09 mV at
fast_hot and eye20 130.04 mV at ff_hot_low (``signoff sim`` of each bench alone, 47, 160 and 124
seconds). ac at tt takes 39 seconds that way, against 6.8 CPU seconds for ngspice alone on the
plain deck (corner crossings note).

Start-up injection into A alone
-------------------------------

A bounded current into A that fades after the run detector trips woke the schematic bias but
not its extraction. The core's own regeneration took pgate to 0.15 V and B to 1.06 V before Q1
followed, and B then held Q1 on while the mirror current fell below its unstable point. B now
has an injector of its own, at half the current into A.

Injector gates on the detector node
-----------------------------------

With the injector gates straight on ``sense``, their capacitance held ``sense`` at 0.5 V after
the release, decaying over about 15 ns. When it tripped it cut the injection at B's overshoot,
and the core fell back to a feed of 528 uA at tt and 475 uA at slow_cold. The gates now sit on
``fade`` behind a 20 kohm resistor.

Start-up balance with a strong injection into B
-----------------------------------------------

With A and B fed 1.5 to 1 through one shared node and no step on the gate line, the extracted
cell settled at a feed of 164 uA at tt and 41 uA at slow_cold, because the current into B alone
raised Q7 to the fade point while the mirror was still off. B now gets half of A's current, the
fade is slow, and the pd edge steps the gate line down through ``xck``.

pd-gated injectors pulled A below vss
-------------------------------------

16/1 and 8/1 um injectors switched at their gates by pd coupled the pd edge into A, which fell to
-0.18 V at tt and -0.20 V at fast_hot on the schematic. The current is now set at vcc, and only
small switches sit at A and B. A stays above -0.13 V at every wake.

Gate line underdamped with the drawn wiring
-------------------------------------------

On the extraction the Q2 and Q3 loops peaked at 6.8 dB at tt with ``xcg`` alone, and at 2.6 dB
with 1 pF more, against 1.8 dB on the schematic. The gate line now carries 2.1 pF of MIM in all
(``xcg``, ``xck`` and ``xcs``), which gives 0.87 to 1.53 dB at the four corners.

Gate-line capacitor to vcc slowed the fast ramp
-----------------------------------------------

A 0.7 pF capacitor from pgate to vcc held the mirror off during the 10 ns supply ramp, and the
cell woke 50 ns after the ramp at slow_cold. The capacitor (``xcs``) now goes to vss, and the
cell wakes 3 to 5 ns after the ramp.

Slow power-down entry
---------------------

The 4/0.45 um ``xmpu`` lifted the enlarged gate line with a time constant of about 9 ns, so the
bias still drew 2 to 7 uA 25 ns after pd (bias_dc ``ipd_ua``). ``xmpu`` is now 12/0.45 um, and
the figure is 0.16 to 0.29 uA.

Detector fault on the schematic alone
-------------------------------------

Once the driver simulated the bias from its extraction, the planted fault
detector_switch_tied_high, a patch of design/bias.sp alone, changed nothing that the driver
simulated, and the CI run on revision e75f3c0 reported it as not caught. The patch now ties the
switch gate high in layout/bias.py as well, and the fault rebuilds the layouts before its run.
pdcur at fast_hot then gave 39.8 uA (``signoff sim`` on a patched copy).

vce window and integration after the slower wake
------------------------------------------------

The vce bench released pd at 1 ns, started the stream at 4 ns and asserted pd again at 5.6 ns,
which the bias's first start-up reached running. With the injection start-up the wake takes 7 to
11 ns, so that window held the driver still waking. In the same CI run the bench stopped at tt
with "timestep too small" on the bias HBT xq6_0 at 5.2 ns, in the middle of the wake, under the
trapezoidal rule. The stream now starts at 12 ns and pd is asserted at 13.6 ns, and the bench
integrates with gear at the same truncation error. It gave 1.2226 V at tt and 1.298 V at fast_hot
in 135 and 144 seconds (``signoff sim signoff/cocpam.toml vce``). At tt the earlier window gave
1.2226 V under gear and 1.2227 V with a 5 ps step under the trapezoidal rule.

Typical figure of a row with several cases
------------------------------------------

The characteristics table took the first value at tt as the typical figure. The vce and vce_ramp
rows run three input cases at each corner, so the table of run K first gave 1.055 V as the tt
figure of hbt_vce_ramp, the least of the three cases, while the worst at tt was 1.323 V. The
table now takes the worst of a row's tt values against its limit.

Power-down current that the bench did not count
-----------------------------------------------

pdcur read the macro's vcc pin only and tied the load's terminations straight to the source.
In power-down the two 0.39 Mohm tail keepers held both pairs conducting from their bases at
VTI, and half of that collector current entered through out_p and out_n, so the bench missed
it. Counted with the load on the ammetered supply, the power-down current was 11.73 uA at
fast_hot (``signoff sim signoff/cocpam.toml pdcur --corner fast_hot`` on revision 597cf65,
extracted blocks) against 10 uA, while the bench had printed 7.16 uA. pdcur now feeds the load from its
ammetered supply, and the model bench counts the load's share the same way.

The keepers are now 1.6 Mohm, twelve 40 um legs, which gives 4.67 uA at fast_hot (run N of
the README, extracted blocks). With ``signoff sim`` on copies of the driver's configuration
that take the core from its schematic, pdcur at fast_hot gave 7.09, 5.50 and
4.70 uA with keepers two, three and four times as long, and hbt_vce at slow_hot rose from
1.390 V to 1.416, 1.428 and 1.436 V, since a lower keeper current leaves the idle tail higher
when VB couples into it at the pd release. A 0.39 Mohm keeper switched on with the DAC beside
a fourfold one gave 1.416 V, no better than the twofold keeper, because the idle tail's level
before the release sets most of the figure, so it was not kept. With the extracted blocks,
hbt_vce at slow_hot is 1.375 V against 1.327 V before (run N of the README).

Latch-up tie distance in the bias
---------------------------------

The sink mirror's ``xmno`` in the bias has 21.0 um of active area in one row of 15 fingers,
and its only body tie stood on its left, so in the drawing of revision 01fed25 its far 2.8 um
lay up to 22.8 um from a substrate tie, beyond the 20 um of rule LU.b (SG13G2 layout rules, section 7.2). The kit's
deck in the blocks' sign-off passed it, because it keeps a whole N+Activ shape that reaches
a tie anywhere. Every MOS of the bias wider than 16 um now has a second tie on its right,
and ``make latchup`` checks the rule as written on every drawn block (doc/layout.rst). The
bias's ``ptat_spread`` is 0.526 to 0.611% with the added ties (``signoff run
signoff/bias.toml`` in run P of the README, extracted bias with wire resistance), as before.


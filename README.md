# cocpam

cocpam is a clockless PAM-4 line driver hard macro in IHP SG13G2. It turns the serializer's MSB and LSB streams into one 20 GBaud (40 Gb/s) PAM-4 eye of at least 300 mVppd into a modulator driver's 50 ohm per side. No clock and no summing node are needed: two npn13G2 differential pairs tap lumped artificial input and output lines, and the output line adds their collector currents as a distributed power combiner. The MSB pair carries twice the LSB tail current, which gives the 6 dB between the paths. The LSB input line has one extra section, so both paths cross exactly two sections and arrive together.

```
 msb_p/n ->[L/2]-+-[L/2]-> term_in          lsb_p/n ->[L]->[L/2]-+-[L/2]-> term_in
                 |                                               |
            MSB pair bases                                  LSB pair bases
  +--------------|-----------------------------------------------|-----------+
  | core         v                                               v           |
  |   gain_cell MSB (Nx=4) <- tail_dac MSB     tail_dac LSB -> gain_cell LSB (Nx=2)
  |              |   one unit array, one VB node (8 reference units)          |
  +--------------|-----------------------------------------------|-----------+
                 v collectors                                    v collectors
 term_out <-[L/2]-+---------------------[L]----------------------+-[L/2]-> out_p/n -> load
 bias (PTAT + VBE, start-up, pd gating) -> VB feed, VTI sink, run_n;  pd, codes -> tail_dac
```

Each tail is a binary-weighted DAC of 24 fixed units plus segments of 1, 2, 4 and 8 units, so the code spans 0.75 to 1.22 of nominal in 3.1% steps and the level spacing can be predistorted for the modulator. All units mirror one VB node, which is the base-collector node of eight diode-connected reference units fed with 0.7 mA by the bias generator.

## Results

The core (both gain cells, both tail DACs and the reference units) is drawn by layout/core.py and every figure below is simulated with its capacitance extraction, while the bias, terminations and lines stay schematic. Two runs made them, both on the circuit of this revision:

- run A, `signoff run signoff/cocpam.toml` in a clean clone, whole, at the four corners of the specification and 12 mismatch samples at tt;
- run B, `signoff sim signoff/cocpam.toml BENCH --corner C` of eye20, eye25, startup and trim after the eye benches' hold was lengthened to 10 ns and the start-up ramp's time step cut to 2 ns;
- run C, the whole `.ci/run` in a fresh clone of this revision with an empty HOME, which ended SIGNOFF PASS for the core and SIGNOFF OPEN for the driver with model_agreement alone open, in 25.8 minutes wall and 180 CPU minutes on 8 cores, and again on the final revision in 32.9 minutes and 222 CPU minutes. Every figure of runs A and B above came out the same in run C.

Worst means the worst corner, or the worst of the 12 mismatch samples for RLM under mismatch.

| Row | Limit | tt | Worst | Where | Run | Status |
|---|---|---|---|---|---|---|
| eyes open at 20 GBaud (eye_min_mv) | at least 1 mV | 131.6 mV | 113.1 mV | slow_hot | B | met |
| outer swing at 20 GBaud | at least 300 mVppd | 444.5 mVppd | 389.2 mVppd | slow_hot | B | met |
| supply power at 20 GBaud | at most 40 mW | 19.1 mW | | tt only | B | met |
| MSB path bandwidth | at least 16 GHz | 46.2 GHz | 43.9 GHz | slow_hot | A | met |
| MSB-to-LSB group delay difference, 1 to 16 GHz | at most 3 ps | 0.90 ps | 1.49 ps | slow_cold | A | met |
| RLM after trim | at least 0.95 | 0.982 | 0.982 | tt | A | met |
| RLM after trim, 12 mismatch samples | at least 0.95 | | 0.981 | tt sample 9 | A | met |
| wake-up to 5% of every level | at most 20 ns | 4.27 ns | 6.24 ns | slow_hot | A | met |
| power-down current | at most 10 uA | | 7.16 uA | fast_hot only | A | met |
| largest HBT Vce at 1.89 V | at most 1.5 V | 1.28 V | 1.39 V | slow_hot | A | met |
| static swing after a 10 us supply ramp | at least 300 mVppd | 425.1 mVppd | 381.6 mVppd | slow_hot | B | met |
| largest closed-loop peaking of any loop | at most 2.3 dB | 1.69 dB | 1.92 dB | slow_cold | A | met |
| model against transistors | at most 5% | | | | | not built |
| eyes at 25 GBaud (stretch) | at least 40 mV | 112.1 mV | 106.5 mV | slow_hot | B | met |
| output return loss to 16 GHz (stretch) | at least 10 dB | 15.1 dB | 14.1 dB | slow_cold | A | met |
| start-up device current (project row) | at most 1% | 1.2e-7 % | 3.1e-4 % | fast_hot | B | met |
| outer swing at the trimmed codes (project row) | at least 300 mVppd | 444.4 mVppd | 389.0 mVppd | slow_hot | A | met |
| smallest eye at the trimmed codes (project row) | at least 1 mV | 131.5 mV | 113.2 mV | slow_hot | A | met |
| largest HBT Vce on a 10 ns supply ramp (project row) | at most 1.5 V | 1.31 V | 1.35 V | slow_cold | A | met |
| back-termination current at code 15 (project row) | at most 9.6 mA | 7.85 mA | 8.76 mA | slow_cold | C | met |

The core's own configuration, signoff/core.toml, passes DRC in the kit's deck, LVS (316 devices, 20 ports) and its extraction (2923 fF of wiring), and holds its project row, the MSB tail over twice the LSB tail at code 8, to 1.02 to 1.09: 1.0666 at tt, 1.0683 at slow_cold and 1.0620 at fast_hot (`signoff run signoff/core.toml`, extracted). The core measures 666.8 x 130.35 um.

The schematic of the same revision was run for the small-signal rows alone (`signoff sim signoff/cocpam.toml ac s22 --schematic`, four corners):

| Row | Schematic, tt | Extracted, tt | Schematic, worst | Extracted, worst |
|---|---|---|---|---|
| MSB path bandwidth | 47.6 GHz | 46.2 GHz | 45.1 GHz (slow_hot) | 43.9 GHz (slow_hot) |
| MSB-to-LSB group delay difference | 0.55 ps | 0.90 ps | 1.12 ps (slow_cold) | 1.49 ps (slow_cold) |
| output return loss | 15.3 dB | 15.1 dB | 14.3 dB (slow_cold) | 14.1 dB (slow_cold) |

The group delay difference moves by more than 5%, because it is the small difference of two delays of 15 to 17 ps: the core's wiring adds about 0.35 ps to it, 2% of either path's delay. The other rows were not run on the schematic of this revision. On an earlier revision with the first bias, the extracted eye at tt was 2.9% below the schematic's (129.3 against 133.2 mV, `signoff sim` of eye20 at tt).

![PAM-4 eye at 20 GBaud, extracted core, tt, codes 8 and 8, from the eye20 run of run B](doc/eye20_tt.png)

![Layout of the drawn core, drawn by layout/picture.py](doc/core_layout.png)

The open items, among them the corner crossings where the bias misbehaves and the CPU time of the sign-off, are listed with their reasons in signoff/pending, which CI prints. The trimmed codes at tt are 8 and 8, and the DAC spans 0.754 to 1.213 of code 8 on the MSB path at tt (run B, trim).

## Ports

| Port | Direction | Description |
|---|---|---|
| vcc, vss | supply | 1.71 to 1.89 V |
| msb_p, msb_n | input | MSB stream, 50 ohm per side, 400 mVppd on the terminated line, common mode vcc - 0.25 V +- 50 mV |
| lsb_p, lsb_n | input | LSB stream, as MSB |
| out_p, out_n | output | PAM-4, back-terminated, into 50 ohm per side to vcc |
| pd | input | power-down, active high, static CMOS at vcc levels |
| msb_code0..3, lsb_code0..3 | input | tail trim codes, static CMOS at vcc levels, 8 is nominal |

Level k of the output is symbol 2 msb + lsb, and level 3 is the most positive out_p - out_n.

## Use

You build the stimulus and check the project's copy of the locked limits with `make`, and the core's GDS with `make layout` (into build/gds, never committed). `make eye` runs the 20 GBaud eye at the typical corner, prints its figures and draws doc/eye20_tt.png. `make test` runs the measurement tests and then `signoff run` on every configuration in signoff/, the core's own first. `make crossings JOBS=2` runs the block benches at the corner crossings, outside continuous integration (see doc/crossings.rst), and `make picture` draws the layout picture. Each target that runs Python installs the packages of requirements.txt first. Continuous integration runs `.ci/run`, which calls `make test`.

While you design, run one bench at one corner:

```
signoff sim signoff/cocpam.toml eye20 --corner tt
```

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every bench |
| the IHP SG13G2 kit (ihp-sg13g2) under PDK_ROOT | device models, cells and PCells of the core |
| KLayout's Python module (in $PYTHON_EXE) | layout/core.py and the layout picture |
| signoff | sign-off of every row of the specification over corners and mismatch, and DRC, LVS and extraction of the core |
| Python 3 with numpy and pytest | stimulus, measurements and their tests |
| matplotlib | the eye plot of `make eye` only |

`signoff` is the project's sign-off command and must be installed. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, which CI prints.

## Files

| Path | Contents |
|---|---|
| design/ | one subcircuit a file: cocpam (top), core, gain_cell, tail_dac, bias, term_in, term_out, line_section |
| layout/ | the core's layout script and its picture |
| bench/ | ngspice testbenches, one per figure group |
| scripts/ | PRBS-7 stimulus generator, eye, group delay, RLM, wake time, loop gain and trim search |
| tests/ | pytest tests of the scripts; tests/cases holds the generated stimulus, tests/faults the planted faults |
| signoff/ | sign-off configurations of the driver and of the core, the copy of the locked limits, and the pending list |
| crossings/ | the configuration of the corner crossings, outside sign-off |
| doc/ | design review, design failures, corner crossings and block notes |

* bias generator
.subckt bias vcc vss pd feed vti_sink run_n

* pd complement
xmi1p pd_n pd vcc vcc sg13_hv_pmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ drives the 40 um cascode gate and the other pd_n loads within 0.3 ns of release
xmi1n pd_n pd vss vss sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ half the PMOS width for a mid-rail threshold

* PMOS mirror, unit 11.4/0.5 um in 6 fingers for about 120 uA
* The unit runs at about 0.35 V of overdrive. The feed then stays 0.35 V out of triode with VB at 1.0 V, 1.71 V and 0 C,
* and the gate line is small enough for the core to settle within 3 ns.
xmpd pgate pgate vcc vcc sg13_hv_pmos w=22.8u l=0.5u ng=12 as=4.902p ad=4.332p ps=31.76u pd=27.36u $ 2 units, carries the return current of Q4
xmpa a pgate vcc vcc sg13_hv_pmos w=17.1u l=0.5u ng=9 as=3.534p ad=3.534p ps=22.72u pd=22.72u $ 1.5 units, one for the A branch and 0.5 for Q3
xmpb b pgate vcc vcc sg13_hv_pmos w=11.4u l=0.5u ng=6 as=2.736p ad=2.166p ps=18.08u pd=13.68u $ 1 unit, sets the branch current
xmpf feed pgate vcc vcc sg13_hv_pmos w=79.8u l=0.5u ng=42 as=15.73p ad=15.16p ps=100.2u pd=95.76u $ 7 units, 0.70 mA into VB after the Q5 trim
xmps ngate pgate vcc vcc sg13_hv_pmos w=26.6u l=0.5u ng=14 as=5.624p ad=5.054p ps=36.32u pd=31.92u $ 7/3 units, so one Q6 trims it like three Q5 trim the feed
xcg pgate vcc cap_cmim w=16u l=16u $ 0.38 pF, damps the 0.6 GHz mode of the core to under 1.5 dB of peaking

* delta-VBE pair
xq1 a b e1 vss npn13G2 Nx=1 $ 1x sensing device
xre1 e1 vss vss rppd w=1u l=1.94u b=0 $ 0.57 kohm degeneration, keeps Q1 from pulling A to ground on a start-up overshoot
xq2_0 b b e2 vss npn13G2 Nx=1 $ eight separate units for the 1:8 ratio
xq2_1 b b e2 vss npn13G2 Nx=1 $ as xq2_0
xq2_2 b b e2 vss npn13G2 Nx=1 $ as xq2_0
xq2_3 b b e2 vss npn13G2 Nx=1 $ as xq2_0
xq2_4 b b e2 vss npn13G2 Nx=1 $ as xq2_0
xq2_5 b b e2 vss npn13G2 Nx=1 $ as xq2_0
xq2_6 b b e2 vss npn13G2 Nx=1 $ as xq2_0
xq2_7 b b e2 vss npn13G2 Nx=1 $ as xq2_0
xr1 e2 vss vss rppd w=1u l=7.5u b=0 $ R1, 2.0 kohm, sets the delta-VBE current of about 40 uA with RE1
xr2a a vss vss rppd w=1u l=39u b=0 $ R2, 10.2 kohm, VBE current of both branches
xr2b b vss vss rppd w=1u l=39u b=0 $ R2 of branch B, equal to branch A

* A-node diode and its mirror to the gate line
xq3_0 a a e3_0 vss npn13G2 Nx=1 $ two units take the 0.5 unit of current fed into A
xre3_0 e3_0 vss vss rppd w=1u l=1.94u b=0 $ same degeneration as Q1, so A sits at the level of B
xq3_1 a a e3_1 vss npn13G2 Nx=1 $ as xq3_0
xre3_1 e3_1 vss vss rppd w=1u l=1.94u b=0 $ as xre3_0
xq4_0 c4 a e4_0 vss npn13G2 Nx=1 $ eight units, four times Q3, return the 2-unit diode current
xre4_0 e4_0 vss vss rppd w=1u l=1.94u b=0 $ RE as on Q1, so Q4 copies Q3 four times
xq4_1 c4 a e4_1 vss npn13G2 Nx=1 $ as xq4_0
xre4_1 e4_1 vss vss rppd w=1u l=1.94u b=0 $ as xre4_0
xq4_2 c4 a e4_2 vss npn13G2 Nx=1 $ as xq4_0
xre4_2 e4_2 vss vss rppd w=1u l=1.94u b=0 $ as xre4_0
xq4_3 c4 a e4_3 vss npn13G2 Nx=1 $ as xq4_0
xre4_3 e4_3 vss vss rppd w=1u l=1.94u b=0 $ as xre4_0
xq4_4 c4 a e4_4 vss npn13G2 Nx=1 $ as xq4_0
xre4_4 e4_4 vss vss rppd w=1u l=1.94u b=0 $ as xre4_0
xq4_5 c4 a e4_5 vss npn13G2 Nx=1 $ as xq4_0
xre4_5 e4_5 vss vss rppd w=1u l=1.94u b=0 $ as xre4_0
xq4_6 c4 a e4_6 vss npn13G2 Nx=1 $ as xq4_0
xre4_6 e4_6 vss vss rppd w=1u l=1.94u b=0 $ as xre4_0
xq4_7 c4 a e4_7 vss npn13G2 Nx=1 $ as xq4_0
xre4_7 e4_7 vss vss rppd w=1u l=1.94u b=0 $ as xre4_0
xmcas pgate pd_n c4 vss sg13_hv_nmos w=40u l=0.45u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ wide, so Q4 keeps 0.45 V of Vce at 1.71 V and 0 C. It opens in power-down.

* PTAT trim of the outputs
* Each Q1 replica takes one delta-VBE current from its output, which sets the output mix for a flat current x rppd.
xq5_0 feed b e5_0 vss npn13G2 Nx=1 $ three replicas on seven feed units
xre5_0 e5_0 vss vss rppd w=1u l=1.94u b=0 $ RE as on Q1, so each replica carries the delta-VBE current
xq5_1 feed b e5_1 vss npn13G2 Nx=1 $ as xq5_0
xre5_1 e5_1 vss vss rppd w=1u l=1.94u b=0 $ as xre5_0
xq5_2 feed b e5_2 vss npn13G2 Nx=1 $ as xq5_0
xre5_2 e5_2 vss vss rppd w=1u l=1.94u b=0 $ as xre5_0
xq6_0 ngate b e6_0 vss npn13G2 Nx=1 $ one replica on 7/3 units
xre6_0 e6_0 vss vss rppd w=1u l=1.94u b=0 $ RE as on Q1

* VTI sink mirror, unit 1.6/1 um
xmnd ngate ngate vss vss sg13_hv_nmos w=22.4u l=1u ng=14 as=4.736p ad=4.256p ps=31.52u pd=27.72u $ 14 units for the trimmed 7/3-unit copy
xmno vti_sink ngate vss vss sg13_hv_nmos w=24u l=1u ng=15 as=4.8p ad=4.8p ps=31.6u pd=31.6u $ 15 units, 250 uA, 1 um long for the 0.5 V more Vds than the diode sees

* power-down clamps
* The sink mirror waits for run_n, so the sink starts together with the VTI switch of the input termination.
xmpu pgate pd_n vcc vcc sg13_hv_pmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ holds the PMOS gates at vcc, wide enough to lift the gate line with its 2.1 pF of MIM within about 2 ns
xmng ngate run_n vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ holds the NMOS gates at vss until the core runs, against the copy current of the start-up
xmcl c4 pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ keeps the Q4 collectors from floating while the cascode is open

* start-up injection
* Bounded currents into A and B replace a kick on the gate line, which overshot with the drawn
* wiring. They fade through an RC once the run detector trips, slowly enough that the core settles
* on its own. A and B have separate injectors, since one shared node joined them while running.
xmfa inja fade vcc vcc sg13_hv_pmos w=16u l=1u ng=4 as=3.52p ad=3.04p ps=24.4u pd=19.52u $ 80 to 140 uA into A at full gate drive, about the R2 current of A at one VBE
xmfb injb fade vcc vcc sg13_hv_pmos w=8u l=1u ng=2 as=2.04p ad=1.52p ps=12.68u pd=9.52u $ half of xmfa, holds B near its VBE without turning Q1 on
xmija a pd inja vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ switch into A, small, so that the pd edge couples little charge into A
xmijb b pd injb vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ switch into B, as xmija
xrfade sense fade vss rhigh w=0.5u l=7.5u b=0 $ 20 kohm, with the gates of xmfa and xmfb a fade of about 3 ns
xmfl fade pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clears the fade in power-down, so a wake soon after gets the whole injection
xck pgate pd cap_cmim w=26u l=26u $ 1.0 pF, the pd edge takes the gate line 0.65 V down, to about the mirror threshold
xcs pgate vss cap_cmim w=22u l=22u $ 0.72 pF, with xck and xcg keeps the peaking of the Q2 and Q3 loops under 2 dB with the drawn wiring on A and B

* supply hold
* A second start-up device holds the core up while the supply detector sees too little supply.
* Its gate follows vlow without a buffer, so it lets go gradually on a slow ramp. A fast release
* there stalled ngspice in the self-heating of the core HBTs.
xmhold pgate vlow vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1 um long, sinks 0.17 to 0.41 mA, twice or more what the core needs below its unstable point

* run detector
* Q7 copies the delta-VBE current, which is below 3 uA at the unstable point of the core and 34 to 65 uA
* once it runs. The detector trips at about 10 uA, where the core already holds itself, so the start-up
* loop has no balance point and the running state is the only DC solution with pd low.
xq7 c7 b e7 vss npn13G2 Nx=1 $ replica of Q1
xre7 e7 vss vss rppd w=1u l=1.94u b=0 $ RE as on Q1
xmq7 d7 pd_n c7 vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ cascode as xmcas, keeps Q7 below the Vce of Q4 while its current is small
xmcl7 c7 pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ keeps the Q7 collector from floating while the cascode is open
xmd7 d7 d7 vcc vcc sg13_hv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ half a mirror unit, leaves Q7 0.5 V of Vce at 1.71 V
xmu7 d7 pd_n vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ takes the diode gate to vcc in power-down
xmpr sense d7 vcc vcc sg13_hv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ half the Q7 current into the run detector
xrdet sense vss vss rhigh w=0.5u l=55u b=0 $ 150 kohm, so sense reaches the 0.75 V threshold at about 10 uA in Q7
xms1p sense_n sense vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ weak PMOS puts the threshold near 0.75 V at every corner
xms1n sense_n sense vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the PMOS width, see xms1p
xms2p sense_b sense_n vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ buffer for the two gates below
xms2n sense_b sense_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half the PMOS width

* supply detector
* The replica carries the density of a mirror unit at the trip point, so the trip point follows the VSG
* that the gate line needs. It lies at 1.33 to 1.48 V at the corners and at 1.23 to 1.60 V over the
* crossings of process, passives and temperature (DC sweep of the detector alone), and the core holds
* itself from 1.2 to 1.3 V up. With rhigh it rose past 1.71 V at ss with bcs passives and 105 C.
xmvr vr vr vcc vcc sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ replica of a mirror unit at 1/24 of its width
xrvs vr vrs vss rppd w=0.5u l=75u b=0 $ 38 kohm of rppd, whose small temperature coefficient holds the trip point
xmvs vrs pd_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ opens the detector in power-down
xmvu vr pd_n vcc vcc sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ takes the replica gates to vcc in power-down
xmvo sok vr vcc vcc sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the replica
xrvd sok vss vss rppd w=0.5u l=135u b=0 $ 69 kohm, sok reaches the inverter threshold at about 4 uA in the replica
* vlow = nor(sok, pd)
xmv1p vlow_mid sok vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ series pair as strong as one 2 um PMOS
xmv4p vlow pd vlow_mid vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xmv1p
xmv1n vlow sok vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ a quarter of the PMOS width, for the series pair
xmv4n vlow pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds the supply hold off in power-down

* run_n = nand(sense_b, pd_n)
xma1p run_n sense_b vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ drives the VTI switch gate
xma2p run_n pd_n vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xma1p
xma1n run_n sense_b nand_mid vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ series pair as strong as one PMOS
xma2n nand_mid pd_n vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xma1n
.ends bias

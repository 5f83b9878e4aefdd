* tail current DAC
* 24 fixed units and binary segments of 1, 2, 4 and 8 units, each unit its own
* instance so that mismatch draws apart. Code 8 gives 32 units, the nominal tail.
.subckt tail_dac tail vb c0 c1 c2 c3 pd vcc vss emitters=1 wr=1u wsw=8u ngsw=2
.param wf={wsw/ngsw}
.param asw={wf*(0.34u+(ngsw-1)/2*0.38u)}
.param psw={2*(wf*((ngsw-1)/2+1)+0.34u+(ngsw-1)/2*0.38u)}

* enable, low in power-down
xpen en pd vcc vcc sg13_hv_pmos w=24u l=0.45u ng=6 as=4.2p ad=4.2p ps=31u pd=31u ; 24 switch gates in well under 1 ns
xnen en pd vss vss sg13_hv_nmos w=8u l=0.45u ng=2 as=1.36p ad=1.36p ps=9.4u pd=9.4u

* segment 0 gate, code bit and not power-down
xpcb0 cb0 c0 vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.7u pd=8.7u
xncb0 cb0 c0 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
xpga0 ga0 pd vcc vcc sg13_hv_pmos w=16u l=0.45u ng=4 as=3.2p ad=3.2p ps=21u pd=21u ; series pair, eight MSB switch gates in under 1 ns
xpgb0 g0 cb0 ga0 vcc sg13_hv_pmos w=16u l=0.45u ng=4 as=3.2p ad=3.2p ps=21u pd=21u
xnga0 g0 pd vss vss sg13_hv_nmos w=6u l=0.45u ng=2 as=1.1p ad=1.1p ps=8u pd=8u
xngb0 g0 cb0 vss vss sg13_hv_nmos w=6u l=0.45u ng=2 as=1.1p ad=1.1p ps=8u pd=8u

* segment 1 gate, code bit and not power-down
xpcb1 cb1 c1 vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.7u pd=8.7u
xncb1 cb1 c1 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
xpga1 ga1 pd vcc vcc sg13_hv_pmos w=16u l=0.45u ng=4 as=3.2p ad=3.2p ps=21u pd=21u ; series pair, eight MSB switch gates in under 1 ns
xpgb1 g1 cb1 ga1 vcc sg13_hv_pmos w=16u l=0.45u ng=4 as=3.2p ad=3.2p ps=21u pd=21u
xnga1 g1 pd vss vss sg13_hv_nmos w=6u l=0.45u ng=2 as=1.1p ad=1.1p ps=8u pd=8u
xngb1 g1 cb1 vss vss sg13_hv_nmos w=6u l=0.45u ng=2 as=1.1p ad=1.1p ps=8u pd=8u

* segment 2 gate, code bit and not power-down
xpcb2 cb2 c2 vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.7u pd=8.7u
xncb2 cb2 c2 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
xpga2 ga2 pd vcc vcc sg13_hv_pmos w=16u l=0.45u ng=4 as=3.2p ad=3.2p ps=21u pd=21u ; series pair, eight MSB switch gates in under 1 ns
xpgb2 g2 cb2 ga2 vcc sg13_hv_pmos w=16u l=0.45u ng=4 as=3.2p ad=3.2p ps=21u pd=21u
xnga2 g2 pd vss vss sg13_hv_nmos w=6u l=0.45u ng=2 as=1.1p ad=1.1p ps=8u pd=8u
xngb2 g2 cb2 vss vss sg13_hv_nmos w=6u l=0.45u ng=2 as=1.1p ad=1.1p ps=8u pd=8u

* segment 3 gate, code bit and not power-down
xpcb3 cb3 c3 vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.7u pd=8.7u
xncb3 cb3 c3 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
xpga3 ga3 pd vcc vcc sg13_hv_pmos w=16u l=0.45u ng=4 as=3.2p ad=3.2p ps=21u pd=21u ; series pair, eight MSB switch gates in under 1 ns
xpgb3 g3 cb3 ga3 vcc sg13_hv_pmos w=16u l=0.45u ng=4 as=3.2p ad=3.2p ps=21u pd=21u
xnga3 g3 pd vss vss sg13_hv_nmos w=6u l=0.45u ng=2 as=1.1p ad=1.1p ps=8u pd=8u
xngb3 g3 cb3 vss vss sg13_hv_nmos w=6u l=0.45u ng=2 as=1.1p ad=1.1p ps=8u pd=8u

* fixed units
* The resistor drops 0.1 V for matching, the switch 0.03 V at full gate drive.
* The emitter count and both widths scale with the unit current, so every unit has equal density.
* The two emitters of an MSB unit share one mismatch draw through m, which overstates
* its HBT mismatch by about 1.4 against the two drawn cells.
xqf01 tail vb ef01 vss npn13G2 Nx=1 m={emitters} ; one emitter per 87.5 uA, drawn as parallel single-emitter cells
xrf01 ef01 sf01 vss rppd w={wr} l=4u b=0 ; 0.1 V for matching
xmf01 sf01 en vss vss sg13_hv_nmos w={wsw} l=0.45u ng={ngsw} as={asw} ad={asw} ps={psw} pd={psw}
xqf02 tail vb ef02 vss npn13G2 Nx=1 m={emitters}
xrf02 ef02 sf02 vss rppd w={wr} l=4u b=0
xmf02 sf02 en vss vss sg13_hv_nmos w={wsw} l=0.45u ng={ngsw} as={asw} ad={asw} ps={psw} pd={psw}
xqf03 tail vb ef03 vss npn13G2 Nx=1 m={emitters}
xrf03 ef03 sf03 vss rppd w={wr} l=4u b=0
xmf03 sf03 en vss vss sg13_hv_nmos w={wsw} l=0.45u ng={ngsw} as={asw} ad={asw} ps={psw} pd={psw}
xqf04 tail vb ef04 vss npn13G2 Nx=1 m={emitters}
xrf04 ef04 sf04 vss rppd w={wr} l=4u b=0
xmf04 sf04 en vss vss sg13_hv_nmos w={wsw} l=0.45u ng={ngsw} as={asw} ad={asw} ps={psw} pd={psw}
xqf05 tail vb ef05 vss npn13G2 Nx=1 m={emitters}
xrf05 ef05 sf05 vss rppd w={wr} l=4u b=0
xmf05 sf05 en vss vss sg13_hv_nmos w={wsw} l=0.45u ng={ngsw} as={asw} ad={asw} ps={psw} pd={psw}
xqf06 tail vb ef06 vss npn13G2 Nx=1 m={emitters}
xrf06 ef06 sf06 vss rppd w={wr} l=4u b=0
xmf06 sf06 en vss vss sg13_hv_nmos w={wsw} l=0.45u ng={ngsw} as={asw} ad={asw} ps={psw} pd={psw}
xqf07 tail vb ef07 vss npn13G2 Nx=1 m={emitters}
xrf07 ef07 sf07 vss rppd w={wr} l=4u b=0
xmf07 sf07 en vss vss sg13_hv_nmos w={wsw} l=0.45u ng={ngsw} as={asw} ad={asw} ps={psw} pd={psw}
xqf08 tail vb ef08 vss npn13G2 Nx=1 m={emitters}
xrf08 ef08 sf08 vss rppd w={wr} l=4u b=0
xmf08 sf08 en vss vss sg13_hv_nmos w={wsw} l=0.45u ng={ngsw} as={asw} ad={asw} ps={psw} pd={psw}
xqf09 tail vb ef09 vss npn13G2 Nx=1 m={emitters}
xrf09 ef09 sf09 vss rppd w={wr} l=4u b=0
xmf09 sf09 en vss vss sg13_hv_nmos w={wsw} l=0.45u ng={ngsw} as={asw} ad={asw} ps={psw} pd={psw}
xqf10 tail vb ef10 vss npn13G2 Nx=1 m={emitters}
xrf10 ef10 sf10 vss rppd w={wr} l=4u b=0
xmf10 sf10 en vss vss sg13_hv_nmos w={wsw} l=0.45u ng={ngsw} as={asw} ad={asw} ps={psw} pd={psw}
xqf11 tail vb ef11 vss npn13G2 Nx=1 m={emitters}
xrf11 ef11 sf11 vss rppd w={wr} l=4u b=0
xmf11 sf11 en vss vss sg13_hv_nmos w={wsw} l=0.45u ng={ngsw} as={asw} ad={asw} ps={psw} pd={psw}
xqf12 tail vb ef12 vss npn13G2 Nx=1 m={emitters}
xrf12 ef12 sf12 vss rppd w={wr} l=4u b=0
xmf12 sf12 en vss vss sg13_hv_nmos w={wsw} l=0.45u ng={ngsw} as={asw} ad={asw} ps={psw} pd={psw}
xqf13 tail vb ef13 vss npn13G2 Nx=1 m={emitters}
xrf13 ef13 sf13 vss rppd w={wr} l=4u b=0
xmf13 sf13 en vss vss sg13_hv_nmos w={wsw} l=0.45u ng={ngsw} as={asw} ad={asw} ps={psw} pd={psw}
xqf14 tail vb ef14 vss npn13G2 Nx=1 m={emitters}
xrf14 ef14 sf14 vss rppd w={wr} l=4u b=0
xmf14 sf14 en vss vss sg13_hv_nmos w={wsw} l=0.45u ng={ngsw} as={asw} ad={asw} ps={psw} pd={psw}
xqf15 tail vb ef15 vss npn13G2 Nx=1 m={emitters}
xrf15 ef15 sf15 vss rppd w={wr} l=4u b=0
xmf15 sf15 en vss vss sg13_hv_nmos w={wsw} l=0.45u ng={ngsw} as={asw} ad={asw} ps={psw} pd={psw}
xqf16 tail vb ef16 vss npn13G2 Nx=1 m={emitters}
xrf16 ef16 sf16 vss rppd w={wr} l=4u b=0
xmf16 sf16 en vss vss sg13_hv_nmos w={wsw} l=0.45u ng={ngsw} as={asw} ad={asw} ps={psw} pd={psw}
xqf17 tail vb ef17 vss npn13G2 Nx=1 m={emitters}
xrf17 ef17 sf17 vss rppd w={wr} l=4u b=0
xmf17 sf17 en vss vss sg13_hv_nmos w={wsw} l=0.45u ng={ngsw} as={asw} ad={asw} ps={psw} pd={psw}
xqf18 tail vb ef18 vss npn13G2 Nx=1 m={emitters}
xrf18 ef18 sf18 vss rppd w={wr} l=4u b=0
xmf18 sf18 en vss vss sg13_hv_nmos w={wsw} l=0.45u ng={ngsw} as={asw} ad={asw} ps={psw} pd={psw}
xqf19 tail vb ef19 vss npn13G2 Nx=1 m={emitters}
xrf19 ef19 sf19 vss rppd w={wr} l=4u b=0
xmf19 sf19 en vss vss sg13_hv_nmos w={wsw} l=0.45u ng={ngsw} as={asw} ad={asw} ps={psw} pd={psw}
xqf20 tail vb ef20 vss npn13G2 Nx=1 m={emitters}
xrf20 ef20 sf20 vss rppd w={wr} l=4u b=0
xmf20 sf20 en vss vss sg13_hv_nmos w={wsw} l=0.45u ng={ngsw} as={asw} ad={asw} ps={psw} pd={psw}
xqf21 tail vb ef21 vss npn13G2 Nx=1 m={emitters}
xrf21 ef21 sf21 vss rppd w={wr} l=4u b=0
xmf21 sf21 en vss vss sg13_hv_nmos w={wsw} l=0.45u ng={ngsw} as={asw} ad={asw} ps={psw} pd={psw}
xqf22 tail vb ef22 vss npn13G2 Nx=1 m={emitters}
xrf22 ef22 sf22 vss rppd w={wr} l=4u b=0
xmf22 sf22 en vss vss sg13_hv_nmos w={wsw} l=0.45u ng={ngsw} as={asw} ad={asw} ps={psw} pd={psw}
xqf23 tail vb ef23 vss npn13G2 Nx=1 m={emitters}
xrf23 ef23 sf23 vss rppd w={wr} l=4u b=0
xmf23 sf23 en vss vss sg13_hv_nmos w={wsw} l=0.45u ng={ngsw} as={asw} ad={asw} ps={psw} pd={psw}
xqf24 tail vb ef24 vss npn13G2 Nx=1 m={emitters}
xrf24 ef24 sf24 vss rppd w={wr} l=4u b=0
xmf24 sf24 en vss vss sg13_hv_nmos w={wsw} l=0.45u ng={ngsw} as={asw} ad={asw} ps={psw} pd={psw}

* segment 0
xqs0 tail vb es0 vss npn13G2 Nx=1 m={emitters}
xrs0 es0 ss0 vss rppd w={wr} l=4u b=0
xms0 ss0 g0 vss vss sg13_hv_nmos w={wsw} l=0.45u ng={ngsw} as={asw} ad={asw} ps={psw} pd={psw}

* segment 1
xqs1a tail vb es1a vss npn13G2 Nx=1 m={emitters}
xrs1a es1a ss1a vss rppd w={wr} l=4u b=0
xms1a ss1a g1 vss vss sg13_hv_nmos w={wsw} l=0.45u ng={ngsw} as={asw} ad={asw} ps={psw} pd={psw}
xqs1b tail vb es1b vss npn13G2 Nx=1 m={emitters}
xrs1b es1b ss1b vss rppd w={wr} l=4u b=0
xms1b ss1b g1 vss vss sg13_hv_nmos w={wsw} l=0.45u ng={ngsw} as={asw} ad={asw} ps={psw} pd={psw}

* segment 2
xqs2a tail vb es2a vss npn13G2 Nx=1 m={emitters}
xrs2a es2a ss2a vss rppd w={wr} l=4u b=0
xms2a ss2a g2 vss vss sg13_hv_nmos w={wsw} l=0.45u ng={ngsw} as={asw} ad={asw} ps={psw} pd={psw}
xqs2b tail vb es2b vss npn13G2 Nx=1 m={emitters}
xrs2b es2b ss2b vss rppd w={wr} l=4u b=0
xms2b ss2b g2 vss vss sg13_hv_nmos w={wsw} l=0.45u ng={ngsw} as={asw} ad={asw} ps={psw} pd={psw}
xqs2c tail vb es2c vss npn13G2 Nx=1 m={emitters}
xrs2c es2c ss2c vss rppd w={wr} l=4u b=0
xms2c ss2c g2 vss vss sg13_hv_nmos w={wsw} l=0.45u ng={ngsw} as={asw} ad={asw} ps={psw} pd={psw}
xqs2d tail vb es2d vss npn13G2 Nx=1 m={emitters}
xrs2d es2d ss2d vss rppd w={wr} l=4u b=0
xms2d ss2d g2 vss vss sg13_hv_nmos w={wsw} l=0.45u ng={ngsw} as={asw} ad={asw} ps={psw} pd={psw}

* segment 3
xqs3a tail vb es3a vss npn13G2 Nx=1 m={emitters}
xrs3a es3a ss3a vss rppd w={wr} l=4u b=0
xms3a ss3a g3 vss vss sg13_hv_nmos w={wsw} l=0.45u ng={ngsw} as={asw} ad={asw} ps={psw} pd={psw}
xqs3b tail vb es3b vss npn13G2 Nx=1 m={emitters}
xrs3b es3b ss3b vss rppd w={wr} l=4u b=0
xms3b ss3b g3 vss vss sg13_hv_nmos w={wsw} l=0.45u ng={ngsw} as={asw} ad={asw} ps={psw} pd={psw}
xqs3c tail vb es3c vss npn13G2 Nx=1 m={emitters}
xrs3c es3c ss3c vss rppd w={wr} l=4u b=0
xms3c ss3c g3 vss vss sg13_hv_nmos w={wsw} l=0.45u ng={ngsw} as={asw} ad={asw} ps={psw} pd={psw}
xqs3d tail vb es3d vss npn13G2 Nx=1 m={emitters}
xrs3d es3d ss3d vss rppd w={wr} l=4u b=0
xms3d ss3d g3 vss vss sg13_hv_nmos w={wsw} l=0.45u ng={ngsw} as={asw} ad={asw} ps={psw} pd={psw}
xqs3e tail vb es3e vss npn13G2 Nx=1 m={emitters}
xrs3e es3e ss3e vss rppd w={wr} l=4u b=0
xms3e ss3e g3 vss vss sg13_hv_nmos w={wsw} l=0.45u ng={ngsw} as={asw} ad={asw} ps={psw} pd={psw}
xqs3f tail vb es3f vss npn13G2 Nx=1 m={emitters}
xrs3f es3f ss3f vss rppd w={wr} l=4u b=0
xms3f ss3f g3 vss vss sg13_hv_nmos w={wsw} l=0.45u ng={ngsw} as={asw} ad={asw} ps={psw} pd={psw}
xqs3g tail vb es3g vss npn13G2 Nx=1 m={emitters}
xrs3g es3g ss3g vss rppd w={wr} l=4u b=0
xms3g ss3g g3 vss vss sg13_hv_nmos w={wsw} l=0.45u ng={ngsw} as={asw} ad={asw} ps={psw} pd={psw}
xqs3h tail vb es3h vss npn13G2 Nx=1 m={emitters}
xrs3h es3h ss3h vss rppd w={wr} l=4u b=0
xms3h ss3h g3 vss vss sg13_hv_nmos w={wsw} l=0.45u ng={ngsw} as={asw} ad={asw} ps={psw} pd={psw}
.ends tail_dac

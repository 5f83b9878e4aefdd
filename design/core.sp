* driver core
.subckt core msb_bp msb_bn lsb_bp lsb_bn msb_cp msb_cn lsb_cp lsb_cn vb pd
+ msb_code0 msb_code1 msb_code2 msb_code3 lsb_code0 lsb_code1 lsb_code2 lsb_code3 vcc vss

* MSB path, twice the LSB transconductance
xgm msb_cp msb_cn msb_bp msb_bn tail_m vss gain_cell emitters=4
xdm tail_m vb msb_code0 msb_code1 msb_code2 msb_code3 pd vcc vss tail_dac emitters=2 wr=2.2u wsw=16.8u ngsw=4 ; unit of 2.1 LSB units, for the line's 48.7/51.3 split

* LSB path
xgl lsb_cp lsb_cn lsb_bp lsb_bn tail_l vss gain_cell emitters=2
xdl tail_l vb lsb_code0 lsb_code1 lsb_code2 lsb_code3 pd vcc vss tail_dac emitters=1 wr=1u wsw=8u ngsw=2 ; 87.5 uA unit

* reference units, diode connected, 87.5 uA each from the 0.7 mA feed
* Their switches stay on, so VB falls to vss with the feed in power-down.
xqr1 vb vb er1 vss npn13G2 Nx=1 ; same unit as the LSB DAC
xrr1 er1 sr1 vss rppd w=1u l=4u b=0 ; 1.1 kohm, 0.1 V
xmr1 sr1 vcc vss vss sg13_hv_nmos w=8u l=0.45u ng=2 as=1.36p ad=1.36p ps=9.4u pd=9.4u ; the DAC switch, 0.03 V
xqr2 vb vb er2 vss npn13G2 Nx=1
xrr2 er2 sr2 vss rppd w=1u l=4u b=0
xmr2 sr2 vcc vss vss sg13_hv_nmos w=8u l=0.45u ng=2 as=1.36p ad=1.36p ps=9.4u pd=9.4u
xqr3 vb vb er3 vss npn13G2 Nx=1
xrr3 er3 sr3 vss rppd w=1u l=4u b=0
xmr3 sr3 vcc vss vss sg13_hv_nmos w=8u l=0.45u ng=2 as=1.36p ad=1.36p ps=9.4u pd=9.4u
xqr4 vb vb er4 vss npn13G2 Nx=1
xrr4 er4 sr4 vss rppd w=1u l=4u b=0
xmr4 sr4 vcc vss vss sg13_hv_nmos w=8u l=0.45u ng=2 as=1.36p ad=1.36p ps=9.4u pd=9.4u
xqr5 vb vb er5 vss npn13G2 Nx=1
xrr5 er5 sr5 vss rppd w=1u l=4u b=0
xmr5 sr5 vcc vss vss sg13_hv_nmos w=8u l=0.45u ng=2 as=1.36p ad=1.36p ps=9.4u pd=9.4u
xqr6 vb vb er6 vss npn13G2 Nx=1
xrr6 er6 sr6 vss rppd w=1u l=4u b=0
xmr6 sr6 vcc vss vss sg13_hv_nmos w=8u l=0.45u ng=2 as=1.36p ad=1.36p ps=9.4u pd=9.4u
xqr7 vb vb er7 vss npn13G2 Nx=1
xrr7 er7 sr7 vss rppd w=1u l=4u b=0
xmr7 sr7 vcc vss vss sg13_hv_nmos w=8u l=0.45u ng=2 as=1.36p ad=1.36p ps=9.4u pd=9.4u
xqr8 vb vb er8 vss npn13G2 Nx=1
xrr8 er8 sr8 vss rppd w=1u l=4u b=0
xmr8 sr8 vcc vss vss sg13_hv_nmos w=8u l=0.45u ng=2 as=1.36p ad=1.36p ps=9.4u pd=9.4u
.ends core

* HBT differential pair
.subckt gain_cell cp cn bp bn tail vss emitters=4

* pair, 1.4 mA per emitter unit when fully switched, near peak fT
xqp cn bp tail vss npn13G2 Nx=1 m={emitters} ; 4 (MSB) or 2 (LSB) single-emitter cells for equal current density
xqn cp bn tail vss npn13G2 Nx=1 m={emitters}

* tail keeper, about 3 uA, holds the emitters below the bases in power-down
xrk tail vss vss rhigh w=0.5u l=40u b=2 ; 0.39 Mohm, about 3 uA that lowers the idle tail by 75 mV against the coupling of VB at the pd release
.ends gain_cell

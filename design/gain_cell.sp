* HBT differential pair
.subckt gain_cell cp cn bp bn tail vss emitters=4

* pair, 1.4 mA per emitter unit when fully switched, near peak fT
xqp cn bp tail vss npn13G2 Nx=1 m={emitters} ; 4 (MSB) or 2 (LSB) single-emitter cells for equal current density
xqn cp bn tail vss npn13G2 Nx=1 m={emitters}

* tail keeper, holds the emitters below the bases in power-down
* Its current flows from vcc through the terminations and the pair, so it sets most of the
* power-down supply current; a lower current lets VB's coupling at the pd release lift the idle tail further.
xrk tail vss vss rhigh w=0.5u l=40u b=11 ; 1.6 Mohm in twelve 40 um legs: 0.65 uA at tt and 1.25 uA at fast_hot in power-down (a copy of pdcur with an ammeter in each keeper, schematic core)
.ends gain_cell

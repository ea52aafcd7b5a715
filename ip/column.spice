.subckt column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 eq eq_b sae sae_b sae2 sae2_b full nbias vblp vsl csel wen wdata dl vdd vss
* CELLS ON BLT
xcell0 blt wl0 vss bitcell
xcell1 blt wl1 vss bitcell
xcell2 blt wl2 vss bitcell
xcell3 blt wl3 vss bitcell
xcell4 blt wl4 vss bitcell
xcell5 blt wl5 vss bitcell
xcell6 blt wl6 vss bitcell
xcell7 blt wl7 vss bitcell
xcell8 blt wl8 vss bitcell
xcell9 blt wl9 vss bitcell
xcell10 blt wl10 vss bitcell
xcell11 blt wl11 vss bitcell
xcell12 blt wl12 vss bitcell
xcell13 blt wl13 vss bitcell
xcell14 blt wl14 vss bitcell
xcell15 blt wl15 vss bitcell

* MATCHED DUMMIES ON BLB
xdummy blb vss dummy

* PERIPHERY
xprecharge blt blb eq eq_b vblp vdd vss precharge
xamp blt blb sae sae_b sae2 sae2_b full nbias eq eq_b vsl vdd vss sense_amp
xio blt blb dl csel wen wdata vdd vss column_io

.ends column

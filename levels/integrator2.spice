* second integrator
.subckt integrator2 i1p i1n vrefp vrefn vcm vcmi i2p i2n bin0 bin1 bin2 bin3
+ ib phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd vss

* input sampler and feedback DAC on shared top plates
xs2 i1p i1n vcm vcmi topp topn vgp vgn phi1 phi1d phi1db phi2 phi2d phi2db vdd vss sampler2
xdac2 vrefp vrefn vcm topp topn bin0 bin1 bin2 bin3 phi1d phi1db phi2d vdd vss dac2

* amplifier
xota vgn vgp i2p i2n cmfb vbcm ib vdd vss ota
xcmfb i2p i2n cmfb vcm vbcm phi1 phi1b phi2 phi2b vdd vss cmfb

* integrating capacitors
xcip vgp i2p cap_cmim w=25.77u l=25.77u   $ CI2 = 1 pF
xcin vgn i2n cap_cmim w=25.77u l=25.77u

* output capacitors
* The flash shows OTA2 only its switched input capacitors, and none in phase
* 1, so these hold the phase 1 crossover.
xcop i2p vss cap_cmim w=19.15u l=19.15u   $ 0.55 pF
xcon i2n vss cap_cmim w=19.15u l=19.15u

* wiring
cw_vgp vgp vss 20f    $ estimated virtual-ground route
cw_vgn vgn vss 20f
cw_i2p i2p vss 50f    $ estimated route along the flash
cw_i2n i2n vss 50f
.ends integrator2

* ==============================================================================
* lna_lowgain.sp  low-gain path from GATE to DRAIN
* ==============================================================================

.subckt lna_lowgain GATE DRAIN LG VSS

* ------------------------------------------------------------------------------
* Path from GATE to DRAIN
* ------------------------------------------------------------------------------
* In low gain M1 has no current (lna_mode takes its cascode gate to VSS), so
* this path carries the signal to the follower and gives the input match its
* real part. Both ends are DC-blocked, so the switch channel sits at VSS
* through 19 kohm and has the whole supply as overdrive at every corner, and
* its gate is fed from LG through 19 kohm so that it follows the signal.
xcx1  GATE   TAP                sky130_fd_pr__cap_mim_m3_1  w=30 l=30  $ 3.6 pF in all, blocks the gate bias; larger blocks leave less susceptance on GATE for the match
xcx2  GATE   TAP                sky130_fd_pr__cap_mim_m3_1  w=30 l=30
xrtap TAP    VSS    VSS         sky130_fd_pr__res_high_po   w=0.35 l=18.5  $ 19 kohm, channel at VSS
xmf   TAP    FBG    FBSW   VSS  sky130_fd_pr__nfet_01v8  w=20 l=0.15 nf=10   ad=2.9 as=4.64 pd=22.9 ps=36.64     $ 39 ohm on at tt, 20 um keeps the load on GATE small in high gain
xrfg  LG     FBG    VSS         sky130_fd_pr__res_high_po   w=0.35 l=18.5  $ 19 kohm, gate follows the channel
xrsw  FBSW   VSS    VSS         sky130_fd_pr__res_high_po   w=0.35 l=18.5  $ 19 kohm, channel at VSS
* Two resistors in parallel, because one of the widest stripe is 73 ohm
* from its end regions alone. L is 0.51 um here and in xrsh, because the
* generator draws the body 0.16 um shorter than l and xhrpoly must be
* 0.35 um across (P+poly.1a).
xrfl1 FBSW   FBC    VSS         sky130_fd_pr__res_high_po   w=5.73 l=0.51  $ 102 ohm each, 51 ohm with the other, sets low-gain S21 near -6.6 dB
xrfl2 FBSW   FBC    VSS         sky130_fd_pr__res_high_po   w=5.73 l=0.51
* DRAIN takes the top plates, so that the bottom plates' substrate
* capacitance does not load the tank.
xcy1  DRAIN  FBC                sky130_fd_pr__cap_mim_m3_1  w=30 l=30  $ 3.6 pF in all
xcy2  DRAIN  FBC                sky130_fd_pr__cap_mim_m3_1  w=30 l=30

* ------------------------------------------------------------------------------
* Gate shunt
* ------------------------------------------------------------------------------
* 420 ohm from the blocked gate to VSS in low gain adds the conductance that
* the path alone cannot give through the tank's 116 ohm.
xrsh  TAP    SHN    VSS         sky130_fd_pr__res_high_po   w=1.41 l=0.51  $ 420 ohm, S11 -11.1 dB against -10.4 dB without it (schematic, tt)
xmsh  SHN    FBG    VSS    VSS  sky130_fd_pr__nfet_01v8  w=10 l=0.15 nf=5    ad=1.45 as=2.32 pd=11.45 ps=18.32   $ 80 ohm, under a fifth of the shunt

.ends lna_lowgain

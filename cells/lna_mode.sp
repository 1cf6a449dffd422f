* ==============================================================================
* lna_mode.sp  EN and LOWGAIN inputs and bias power-down
* ==============================================================================

.subckt lna_mode EN LOWGAIN IREF IREFI ICORE ICAS IBUF LG VDD VSS

* ------------------------------------------------------------------------------
* EN inverter pair
* ------------------------------------------------------------------------------
xenp1   ENB     EN      VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum inverter
xenn1   ENB     EN      VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenp2   ENI     ENB     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenn2   ENI     ENB     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Reference power-down
* ------------------------------------------------------------------------------
* In power-down the sink is cut off from the DAC and the mirror gate line is
* pulled to VDD, so that every DAC unit, and through them M1, M2, the replica
* and the follower, carries no current.
xiren   IREF    ENI     IREFI   VSS  sky130_fd_pr__nfet_01v8  w=4 l=0.5     ad=1.16 as=1.16 pd=8.58 ps=8.58   $ L 0.5 um for leakage in power-down, 20 uA with the channel near 0.6 V at ss_cold
xirup   IREFI   ENI     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum, charges the 6 pF gate line in 0.1 us

* bias lines
* ICAS to VSS turns M2 and the replica's cascode off at once. ICORE, and with
* it the gate and RFIN through the 12.9 kohm bias resistor, goes to VDD,
* because with RFIN pulled low the protection pfet leaked 4.5 uA at ff, 1.98 V
* and 85 C, and with both lines left open the cascode gate discharged through
* its own diode in subthreshold and M1 and M2 still drew 5 uA 36 us after EN
* fell.
xpucore ICORE   ENI     VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum, carries no current in power-down
xpdcas  ICAS    ENB     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, carries no current in power-down
xpdbuf  IBUF    ENB     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* LOWGAIN inverter and EN gate
* ------------------------------------------------------------------------------
* The second stage is a NOR with ENB, so that LG is low in power-down
* whatever LOWGAIN does.
xlgp1   LGN     LOWGAIN VDD     VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlgn1   LGN     LOWGAIN VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlgp2   LGS     ENB     VDD     VDD  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15  ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ series pair at twice the width
xlgp3   LG      LGN     LGS     VDD  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15  ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xlgn2   LG      LGN     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlgn3   LG      ENB     VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42


* ------------------------------------------------------------------------------
* M1 off in low gain
* ------------------------------------------------------------------------------
* The cascode gate goes to VSS, so M1 and M2 carry no current, and a diode
* the size of the replica takes ICORE in its place, which holds the gate
* bias and RFIN at their high-gain level. The diode's switch sits under its
* source, because a switch at ICORE's 0.86 V had no overdrive at ss, 1.62 V
* and -40 C, and RFIN rose to 1.59 V.
xlgcas  ICAS    LG      VSS     VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, ICAS is 40 uA
xsd     ICORE   ICORE   SDN     VSS  sky130_fd_pr__nfet_01v8  w=14 l=0.15 nf=7   ad=2.32 as=2.32 pd=18.32 ps=18.32  $ 7 fingers of M1, as the replica
xsdsw   SDN     LG      VSS     VSS  sky130_fd_pr__nfet_01v8  w=20 l=0.15 nf=10  ad=2.9 as=3.48 pd=22.9 ps=27.48  $ 8 mV at 400 uA, code 15

.ends lna_mode

* ==============================================================================
* lna_amp.sp  cascode LNA core with replica bias
* ==============================================================================

.subckt lna_amp GATE SOURCE DRAIN IBIAS ICAS VDD VSS

* ------------------------------------------------------------------------------
* Input device and cascode
* ------------------------------------------------------------------------------
* Fingers of 2 um are contacted at both ends of the poly, two contacts an
* end. Their gate resistance (0.57 ohm with the contacts) is placed as Rg in
* the macro, because neither the models nor a capacitance-only extraction
* make it.
xm1   CASN   GATE  SOURCE VSS  sky130_fd_pr__nfet_01v8  w=420 l=0.15 nf=210  ad=60.9 as=63.8 pd=480.9 ps=503.8     $ 6 mA at 14 uA/um, gm/Id 12, best NF for the Cex match
xm2   DRAIN  VCAS  CASN   VSS  sky130_fd_pr__nfet_01v8  w=180 l=0.15 nf=90   ad=26.1 as=27.84 pd=206.1 ps=219.84   $ half of M1, less drain capacitance on the tank

* input match
xcex  GATE   SOURCE             sky130_fd_pr__cap_mim_m3_1  w=7 l=7     $ 0.10 pF; with Cgs, the drawn gate wiring and the low-gain leaf it resonates with Lg at 2.44 GHz and sets Re(Zin) with Ls

* shunt-shunt feedback
xrf   DRAIN  FB     VSS         sky130_fd_pr__res_high_po   w=1.41 l=8.905  $ 2.3 kohm, flattens the input Q and the gain against current
xcf   FB     GATE               sky130_fd_pr__cap_mim_m3_1  w=20 l=20   $ 0.8 pF, blocks DC between VDD and the gate bias

* ------------------------------------------------------------------------------
* Peaked load
* ------------------------------------------------------------------------------
* The tank is tuned on chip and de-Q'd by RL, so the off-chip Ld sets neither
* the centre frequency nor the gain on its own.
xcd   DRAIN  VDD                sky130_fd_pr__cap_mim_m3_1  w=18.6 l=18.6  $ 0.73 pF, centres Ld (4 nH) at 2.44 GHz with the drawn DRAIN wiring and the buffer input
xrl   DRAIN  VDD    VSS         sky130_fd_pr__res_high_po   w=5.73 l=1.255  $ 144 ohm at tt, sets G* near 15.5 dB on the schematic

* ------------------------------------------------------------------------------
* Replica bias, 1:30 of M1
* ------------------------------------------------------------------------------
* The replica is cascoded by M2R from the same VCAS, so its Vds equals the
* Vds of M1 at every supply and code.
xm1r  RREP   IBIAS  VSS   VSS   sky130_fd_pr__nfet_01v8  w=14 l=0.15 nf=7   ad=2.32 as=2.32 pd=18.32 ps=18.32   $ 7 fingers of M1
xm2r  IBIAS  VCAS   RREP  VSS   sky130_fd_pr__nfet_01v8  w=6 l=0.15 nf=3    ad=1.16 as=1.16 pd=9.16 ps=9.16       $ 3 fingers of M2
xcrep IBIAS  VSS                sky130_fd_pr__cap_mim_m3_1  w=30 l=30   $ 1.8 pF, shunts the replica and DAC noise
xrb   IBIAS  GATE   VSS         sky130_fd_pr__res_high_po   w=0.35 l=12 $ 12.9 kohm at tt, keeps the bias noise off the gate

* ------------------------------------------------------------------------------
* Cascode gate from ICAS
* ------------------------------------------------------------------------------
* VCAS is Vgs of an M2 replica plus ICAS times RS, so M1 sits at about 0.4 V
* Vds whatever VDD does.
xms   ICAS   ICAS   STACK VSS   sky130_fd_pr__nfet_01v8  w=1.2 l=0.15       ad=0.348 as=0.348 pd=2.98 ps=2.98     $ M2 current density at 40 uA
xrs   STACK  VSS    VSS         sky130_fd_pr__res_high_po   w=1.41 l=42.75  $ 10 kohm, 0.4 V at 40 uA
xrcas ICAS   VCAS   VSS         sky130_fd_pr__res_high_po   w=1.41 l=20.185 $ Rb 5 kohm
* Cb is four units of 22.5 um, because the MIM generator stops at 30 um a side.
xccas1 VCAS  VSS                sky130_fd_pr__cap_mim_m3_1  w=22.5 l=22.5  $ Cb 4 pF in all, 16 ohm at 2.44 GHz against 1/gm of M2
xccas2 VCAS  VSS                sky130_fd_pr__cap_mim_m3_1  w=22.5 l=22.5
xccas3 VCAS  VSS                sky130_fd_pr__cap_mim_m3_1  w=22.5 l=22.5
xccas4 VCAS  VSS                sky130_fd_pr__cap_mim_m3_1  w=22.5 l=22.5

.ends lna_amp

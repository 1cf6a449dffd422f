* ==============================================================================
* lna_trim_dac.sp  4-bit binary-weighted PMOS bias DAC
* ==============================================================================

.subckt lna_trim_dac IREF TRIM0 TRIM1 TRIM2 TRIM3 ICORE ICAS IBUF VDD VSS

* ------------------------------------------------------------------------------
* Reference and fixed outputs
* ------------------------------------------------------------------------------
* Every mirror device is one 20 uA unit on its own instance, so that each one
* draws its own mismatch.

* reference diode
xref        IREF    IREF    VDD       VDD  sky130_fd_pr__pfet_01v8  w=16 l=2  ad=4.64 as=4.64 pd=32.58 ps=32.58     $ L 2 um for 1.3 %/V output slope, W 16 um to stay saturated at 0.32 V, ss_cold

* core, 5 fixed units
xcore1      ICORE   IREF    VDD       VDD  sky130_fd_pr__pfet_01v8  w=16 l=2  ad=4.64 as=4.64 pd=32.58 ps=32.58     $ unit
xcore2      ICORE   IREF    VDD       VDD  sky130_fd_pr__pfet_01v8  w=16 l=2  ad=4.64 as=4.64 pd=32.58 ps=32.58
xcore3      ICORE   IREF    VDD       VDD  sky130_fd_pr__pfet_01v8  w=16 l=2  ad=4.64 as=4.64 pd=32.58 ps=32.58
xcore4      ICORE   IREF    VDD       VDD  sky130_fd_pr__pfet_01v8  w=16 l=2  ad=4.64 as=4.64 pd=32.58 ps=32.58
xcore5      ICORE   IREF    VDD       VDD  sky130_fd_pr__pfet_01v8  w=16 l=2  ad=4.64 as=4.64 pd=32.58 ps=32.58

* cascode bias, 2 units
xcas1       ICAS    IREF    VDD       VDD  sky130_fd_pr__pfet_01v8  w=16 l=2  ad=4.64 as=4.64 pd=32.58 ps=32.58
xcas2       ICAS    IREF    VDD       VDD  sky130_fd_pr__pfet_01v8  w=16 l=2  ad=4.64 as=4.64 pd=32.58 ps=32.58

* buffer bias, 5 units
xbuf1       IBUF    IREF    VDD       VDD  sky130_fd_pr__pfet_01v8  w=16 l=2  ad=4.64 as=4.64 pd=32.58 ps=32.58
xbuf2       IBUF    IREF    VDD       VDD  sky130_fd_pr__pfet_01v8  w=16 l=2  ad=4.64 as=4.64 pd=32.58 ps=32.58
xbuf3       IBUF    IREF    VDD       VDD  sky130_fd_pr__pfet_01v8  w=16 l=2  ad=4.64 as=4.64 pd=32.58 ps=32.58
xbuf4       IBUF    IREF    VDD       VDD  sky130_fd_pr__pfet_01v8  w=16 l=2  ad=4.64 as=4.64 pd=32.58 ps=32.58
xbuf5       IBUF    IREF    VDD       VDD  sky130_fd_pr__pfet_01v8  w=16 l=2  ad=4.64 as=4.64 pd=32.58 ps=32.58

* ------------------------------------------------------------------------------
* Trim inputs
* ------------------------------------------------------------------------------
* Two minimum inverters a bit, so that a pin sees one small gate and the unit
* switches get sharp edges.

* bit 0
xinp0       TRIMB0  TRIM0   VDD       VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum inverter
xinn0       TRIMB0  TRIM0   VSS       VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenp0       ON0     TRIMB0  VDD       VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenn0       ON0     TRIMB0  VSS       VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1
xinp1       TRIMB1  TRIM1   VDD       VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinn1       TRIMB1  TRIM1   VSS       VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenp1       ON1     TRIMB1  VDD       VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenn1       ON1     TRIMB1  VSS       VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2
xinp2       TRIMB2  TRIM2   VDD       VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinn2       TRIMB2  TRIM2   VSS       VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenp2       ON2     TRIMB2  VDD       VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenn2       ON2     TRIMB2  VSS       VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 3
xinp3       TRIMB3  TRIM3   VDD       VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinn3       TRIMB3  TRIM3   VSS       VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenp3       ON3     TRIMB3  VDD       VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenn3       ON3     TRIMB3  VSS       VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Switched core units
* ------------------------------------------------------------------------------
* Each unit gate is switched between the mirror gate and VDD, which costs no
* headroom. A series pfet switch would sit near the ICORE pin, where a |Vth| of
* about 1 V leaves it weakly on. At 1.05 V, 1.62 V and ss_cold, a w 2 l 0.15
* switch drops 0.19 V of the 0.57 V headroom at 20 uA. The pass device is an
* nfet for the same reason, as the mirror gate sits 0.24 to 0.77 V above VSS.

* bit 0, 1 unit
xpass0_1    IREF    ON0     GATE0_1   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, carries no DC current
xoff0_1     GATE0_1 ON0     VDD       VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, pulls the unit gate to VDD when the bit is 0
xunit0_1    ICORE   GATE0_1 VDD       VDD  sky130_fd_pr__pfet_01v8  w=16 l=2  ad=4.64 as=4.64 pd=32.58 ps=32.58     $ unit

* bit 1, 2 units
xpass1_1    IREF    ON1     GATE1_1   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff1_1     GATE1_1 ON1     VDD       VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit1_1    ICORE   GATE1_1 VDD       VDD  sky130_fd_pr__pfet_01v8  w=16 l=2  ad=4.64 as=4.64 pd=32.58 ps=32.58
xpass1_2    IREF    ON1     GATE1_2   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff1_2     GATE1_2 ON1     VDD       VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit1_2    ICORE   GATE1_2 VDD       VDD  sky130_fd_pr__pfet_01v8  w=16 l=2  ad=4.64 as=4.64 pd=32.58 ps=32.58

* bit 2, 4 units
xpass2_1    IREF    ON2     GATE2_1   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff2_1     GATE2_1 ON2     VDD       VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit2_1    ICORE   GATE2_1 VDD       VDD  sky130_fd_pr__pfet_01v8  w=16 l=2  ad=4.64 as=4.64 pd=32.58 ps=32.58
xpass2_2    IREF    ON2     GATE2_2   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff2_2     GATE2_2 ON2     VDD       VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit2_2    ICORE   GATE2_2 VDD       VDD  sky130_fd_pr__pfet_01v8  w=16 l=2  ad=4.64 as=4.64 pd=32.58 ps=32.58
xpass2_3    IREF    ON2     GATE2_3   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff2_3     GATE2_3 ON2     VDD       VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit2_3    ICORE   GATE2_3 VDD       VDD  sky130_fd_pr__pfet_01v8  w=16 l=2  ad=4.64 as=4.64 pd=32.58 ps=32.58
xpass2_4    IREF    ON2     GATE2_4   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff2_4     GATE2_4 ON2     VDD       VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit2_4    ICORE   GATE2_4 VDD       VDD  sky130_fd_pr__pfet_01v8  w=16 l=2  ad=4.64 as=4.64 pd=32.58 ps=32.58

* bit 3, 8 units
xpass3_1    IREF    ON3     GATE3_1   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff3_1     GATE3_1 ON3     VDD       VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit3_1    ICORE   GATE3_1 VDD       VDD  sky130_fd_pr__pfet_01v8  w=16 l=2  ad=4.64 as=4.64 pd=32.58 ps=32.58
xpass3_2    IREF    ON3     GATE3_2   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff3_2     GATE3_2 ON3     VDD       VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit3_2    ICORE   GATE3_2 VDD       VDD  sky130_fd_pr__pfet_01v8  w=16 l=2  ad=4.64 as=4.64 pd=32.58 ps=32.58
xpass3_3    IREF    ON3     GATE3_3   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff3_3     GATE3_3 ON3     VDD       VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit3_3    ICORE   GATE3_3 VDD       VDD  sky130_fd_pr__pfet_01v8  w=16 l=2  ad=4.64 as=4.64 pd=32.58 ps=32.58
xpass3_4    IREF    ON3     GATE3_4   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff3_4     GATE3_4 ON3     VDD       VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit3_4    ICORE   GATE3_4 VDD       VDD  sky130_fd_pr__pfet_01v8  w=16 l=2  ad=4.64 as=4.64 pd=32.58 ps=32.58
xpass3_5    IREF    ON3     GATE3_5   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff3_5     GATE3_5 ON3     VDD       VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit3_5    ICORE   GATE3_5 VDD       VDD  sky130_fd_pr__pfet_01v8  w=16 l=2  ad=4.64 as=4.64 pd=32.58 ps=32.58
xpass3_6    IREF    ON3     GATE3_6   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff3_6     GATE3_6 ON3     VDD       VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit3_6    ICORE   GATE3_6 VDD       VDD  sky130_fd_pr__pfet_01v8  w=16 l=2  ad=4.64 as=4.64 pd=32.58 ps=32.58
xpass3_7    IREF    ON3     GATE3_7   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff3_7     GATE3_7 ON3     VDD       VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit3_7    ICORE   GATE3_7 VDD       VDD  sky130_fd_pr__pfet_01v8  w=16 l=2  ad=4.64 as=4.64 pd=32.58 ps=32.58
xpass3_8    IREF    ON3     GATE3_8   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff3_8     GATE3_8 ON3     VDD       VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xunit3_8    ICORE   GATE3_8 VDD       VDD  sky130_fd_pr__pfet_01v8  w=16 l=2  ad=4.64 as=4.64 pd=32.58 ps=32.58

.ends lna_trim_dac

=======================
komet-lna design notes
=======================

1. Design failures
==================

Each failure met while the first cut was built is listed with its cause and fix. Figures are schematic simulations at tt, 25 C, 1.80 V and code 5 unless a corner is named.

1.1 Load resonance above the band
---------------------------------

With Ld alone on the drain, the load resonated with about 260 fF of drain capacitance at 4 to 5 GHz, where S21 peaked at 23 to 28 dB while it was only 9 to 13 dB at 2.44 GHz. A tank capacitor (Cd, 0.8 pF MIM from DRAIN to VDD) now centres the 4 nH Ld at 2.44 GHz, and RL (about 120 ohm of res_high_po across the tank) sets G* near 15.5 dB, so the gain is set by kit parts and not by the lumped inductor's Q.

1.2 Noise figure of a large Cex
-------------------------------

The first match used a 1.15 pF Cex with a 3 nH Lg. S11 was -21 dB but NF was 3.4 dB, because the large gate-source capacitance lowers the effective transit frequency of the input stage and M1's channel noise alone took 0.85 of the noise factor. Cex was cut to 0.29 pF, M1 widened to 420 um and Lg raised to 4.5 nH with Ls 0.4 nH. NF fell to 2.3 dB with S11 of -20.7 dB.

1.3 Replica ratio lost when M1 was widened
------------------------------------------

While M1 was swept, the replica stayed at 10 um, so at 420 um the mirror was 1:42 and the core drew 8 mA (21.6 mW in all). The replica is now written as 7 fingers of M1 and 3 fingers of M2, so the ratio follows the finger count.

1.4 Cascode stack out of the DAC's compliance
---------------------------------------------

A stack of two diodes (an M1 and an M2 replica) puts VCAS near 1.5 V, which a PMOS mirror cannot reach from 1.62 V. The stack is now one M2 replica diode over 10 kohm (VCAS 1.34 V and M1 Vds 0.43 V at tt), and the bias replica is cascoded by its own M2 replica from the same VCAS, so that its Vds equals that of M1 at every supply and code.

1.5 Power-law trim shape against the circuit
--------------------------------------------

The first-cut shape (gain as the 0.6 power of the core current) predicts a 5.4 dB step between codes 1 and 12. The circuit gives 2.9 dB because the shunt feedback and the de-Q'd load flatten gain against current, which puts the typical part at 0.53 times the shape's step, at the edge of the refusal. The trim now uses the shape and G* of a typical run, written by komet_lna/typical.py into komet_lna/typical_gain.py (from the model since the model was built, Section 9). The trim authority is -2.44 dB at code 0 and +1.43 dB at code 15, less than the plan's 3.5 dB either way, and it is enough only because the spread before trim is -0.82 to +0.44 dB over the corners.

1.6 ngspice control language in the benches
-------------------------------------------

`.meas` after an `.sp` analysis crashed ngspice-45 (segmentation fault), so the S-parameter benches compute with `let`, `vecmin` and `wrdata` instead. In `.control`, braces are not expanded, `sum()` does not exist, and scalars made before `linearize` stay in the old plot, so the tran bench uses literal times, `mean()` over a window mask and defines its constants after `linearize`. ngspice exits 0 after an error in `.control`, so the command benches fail on any log line that starts with Error or Fatal.

1.7 Clamp driver leakage
------------------------

With L of 0.15 um the clamp's driver pfet leaked 1.75 uA at ff and 85 C, a thousand times the clamp itself. L of 0.18 um cut the whole clamp to 7.7 nA. The clamp device itself keeps L of 0.15 um, because the halo implant makes the shortest channel the least leaky in these models (2.7 pA/um at 0.15 um against 12.7 pA/um at 0.18 um).

1.8 Peak sample of the clamp share
----------------------------------

clamp_share read 0 at ff_hot, because the waveform was compared with the measured maximum, which differs from the sample in its last digit. The peak sample is now found within 1 uV of the maximum.

1.9 Trim DAC switching and settling
-----------------------------------

A series pfet switch in each DAC branch dropped 0.19 to 0.55 V at ss_cold and 1.62 V, because the pfet threshold is about 1 V. The DAC now switches the unit gates between the mirror gate line (through an nfet) and VDD, which costs no headroom. In the DAC bench the voltage-held outputs rang with trapezoidal integration and never appeared settled, and Gear integration shows the true settling of 0.15 us. When the 8-unit bit turns on, the charge on its gates pulls ICAS to about 3 uA and IBUF to about 8 uA for 0.15 us, which a static trim allows.

1.10 RFIN pulse in the junction model
-------------------------------------

A 1.33 A pulse into RFIN drives the pad to 44 V at tt (benches/esd_rfin.sp). The kit's MOS models use rbodymod 1 with fixed 50 ohm body resistances that do not scale with width, so a 120 um junction conducts only about 0.15 A at 3 V forward. The same run does not converge on the falling edge, so it stops on the flat top, where the peak is. This is open (signoff/pending, rfin_esd).

1.11 Trim refused slow parts with low resistors
-----------------------------------------------

At ss transistors with res_high_po and MIM low, the tester read 12.31 and 15.01 dB at codes 1 and 12 (typical 13.80 and 16.68 dB), and the trim predicted 15.23 dB at code 15, 0.26 dB under G* of 15.49 dB. The old rule refused any target more than half a step beyond an end code, so the part was refused and the rf and trim rows had no figure. The cause is the reach of the trim above code 5 (+1.43 dB at typical), which the shunt feedback and the input match limit, not M1's headroom: at code 15 and ss -40 C, 1.62 V, M1 still has 0.17 V of Vds above Vdsat. Two attempts at more reach were simulated on the tester step (schematic, 25 C, 1.80 V): RS raised from 10 to 14 kohm, which lifts CASN by 0.1 V, gave +1.50 dB at typical and +1.42 dB at ss with low resistors (from +1.43 and +1.24 dB), and Rf raised 1.5 times gave +1.47 and +1.28 dB. Neither moves the reach by the 0.26 dB needed, so neither was kept. The refusal is now tied to the predicted residual: a target beyond an end code is reached while the predicted residual stays within 0.50 dB, which is the specification's 1.0 dB after-trim limit less the budget's fit, supply, temperature and mismatch terms. Both parts now trim to code 15 and meet every after-trim row (Section 5), and signoff/komet_lna_crossings.toml keeps both corners in CI. The reach stays under the architecture's 1.56 dB budget line.

1.12 ASCII readings in the trim
-------------------------------

The trim accepted `12=1_6.68`, full-width digits and non-ASCII digits as codes, because Python's int(), float() and str.isdecimal() read them. Codes and readings are now matched against ASCII patterns before conversion, and each refusal is tested on both tester codes.

1.13 Tone step and the lossless NF run
--------------------------------------

The 2 ns maximum step of the tran bench read the tone gain 0.11 dB low at tt against a 5 ps step. A pulse source on a dummy node now puts breakpoints at most 10 ps apart from the start of the tone, and the gain reads 15.45 dB at tt (schematic, `signoff sim ... tran --corner tt`), with 23 s of run time. The lossless replacement of the junctions in the rf bench removed their leakage as well (0.81 uA at ff_hot), which moved the gate bias by 9.5 mV and the core current by 0.7 mA. A DC sink equal to the junctions' leakage at the bias now stands beside the capacitor, and the bench prints both gate biases and fails if they differ by more than 1 mV (0.30 mV at ff_hot, schematic).

1.14 Floating node in the model's noise fixture
-----------------------------------------------

The first source networks of the model's noise runs had their own DC block in series with the 1 uF block of the port, which left a node with no DC path. ngspice reported a singular matrix and failed gmin and source stepping as warnings only, went on from another operating point with the core off, and the block's input noise read 11 times too high with no error. Each source network now has one capacitor, which is its DC block, and the block runs fail on any operating-point warning (tests/test_blocks.py).

1.15 Noise of ngspice's S-parameter analysis
--------------------------------------------

The first model took each block's noise from ngspice's S-parameter analysis with noise (`sp ... 1`, the Cy matrices). The blocks cascaded within 0.004 dB of the same analysis on the whole macro, but both read 0.11 dB below the .noise run that the specification's NF row uses (2.36 against 2.47 dB at tt, code 5, extracted). The same difference appears on one nfet of M1's size at 10 mA (1.05 against 1.29 dB) and vanishes at 0.13 mA, so the S-parameter noise leaves out part of the kit's channel noise model (tnoimod 1) at high current. These were scratch runs of the fixture and the macro outside the project's benches. The model now takes each block's noise from .noise at five source impedances (Section 9).

2. Noise at tt
==============

The contributions below come from `make noise` (tools/noise_breakdown.py), an ngspice .noise run of the schematic macro at tt, 25 C, 1.80 V and code 5 with a noiseless 50 ohm source and termination, with Rg at the 0.57 ohm of the drawn fingers. The breakdown needs the schematic, because the extracted leaves have numbered devices. NF is 2.32 dB on the schematic, so the noise factor less one is 0.706. The same run with the five leaves extracted gives 2.48 dB, the difference being the drawn gate wiring.

.. list-table::
   :header-rows: 1

   * - Source
     - Share of F - 1
     - Plan budget
   * - M1
     - 0.304
     - 0.55
   * - Lg loss
     - 0.151
     - 0.09
   * - Rf
     - 0.079
     - 0.05
   * - load (Ld loss and RL)
     - 0.063
     - 0.25 with the buffer
   * - buffer follower and sink
     - 0.042
     -
   * - M2 (cascode)
     - 0.029
     -
   * - Ls loss
     - 0.013
     -
   * - Rg
     - 0.013
     - 0.02
   * - bias paths (replica, stack, Rb, buffer diode and filter, DAC)
     - 0.011
     - 0.02
   * - protection junctions
     - 0.001
     - 0.03

Lg and Rf are above their budget lines and M1 well below, because the smaller Cex raised Lg to 4.5 nH. The total is under the plan's 1.01.

3. Stability
============

The least mu of the stab bench (1.0001 to 1.0003 over the corners) lies at 10 MHz, where the 22 pF input block and the 5 pF output coupling make the macro nearly lossless and mu tends to 1 from above. mu rises to about 2.2 at 2.44 GHz and stays between 2.1 and 2.7 from 1.6 to 16 GHz at codes 0 and 15 (stab bench at tt, before the clamp rail estimate was added).

4. Sizes against the architecture
=================================

The design differs from the architecture in these places. The load carries an on-chip tank capacitor and a de-Q resistor beside Ld (Section 1.1). The cascode stack is a diode over a resistor, and the replica has its own cascode (Section 1.4). The macro carries the clamp's rail resistance computed from the drawn clamp (Section 6), and Rg is 0.57 ohm, not 0.27 ohm, because the drawn fingers' end contacts add to the poly. The trim reach above code 5 is 1.52 dB on the extracted macro, under the architecture's 1.56 dB line, and the refusal rule of the trim covers the rest (Section 1.11). The clamp has 64 fingers (640 um), not 600 um. The VDD decoupling that the architecture first put in lna_amp is its own leaf, lna_decap, beside the clamp (Section 10). The protection junctions' nfet has 96 um of junction, not 120 um, to hold the 150 fF budget after the latch-up repairs (Section 11).

5. Crossings
============

Each block's shortest bench was run once at the crossing corners below with `make crossings` (benches/crossings.toml, `signoff sim` of the rf, trim, stab, esd, powerup and dac benches). The run was made on the schematic of every leaf, before any leaf was drawn, and after the trim fix of Section 1.11. Before that fix, the rf and trim benches stopped at both ss corners with low resistors. Every other bench worked at every crossing. The sign-off corner ss at -40 C and 1.62 V is ss_cold itself and is not repeated.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code
     - S21 (dB)
     - NF (dB)
     - S11 (dB)
     - Tone gain (dB)
     - Error after trim (dB)
     - Spread (dB)
     - mu
     - VDD peak (V)
     - Leakage (uA)
   * - ss, -40 C, 1.98 V
     - 4
     - 16.72
     - 1.84
     - -20.1
     - 16.67
     - +0.50
     - +0.80
     - 1.0002
     - 2.66
     - 0.00001
   * - ff, 85 C, 1.62 V
     - 9
     - 14.87
     - 2.54
     - -22.5
     - 14.82
     - -0.14
     - -0.98
     - 1.0002
     - 2.75
     - 0.0047
   * - ss, res and cap low, -40 C, 1.62 V
     - 15
     - 15.85
     - 1.64
     - -16.7
     - 15.80
     - -0.38
     - -1.62
     - 1.0001
     - 2.66
     - 0.000004
   * - ss, res and cap low, 85 C, 1.62 V
     - 15
     - 14.32
     - 2.63
     - -19.9
     - 14.27
     - -0.69
     - -1.78
     - 1.0002
     - 2.93
     - 0.0020
   * - ff, res and cap high, -40 C, 1.98 V
     - 2
     - 16.42
     - 1.83
     - -19.8
     - 16.37
     - +0.20
     - +1.28
     - 1.0002
     - 2.28
     - 0.00004
   * - ff, res and cap high, 85 C, 1.98 V
     - 2
     - 15.53
     - 2.78
     - -17.7
     - 15.48
     - +0.52
     - +1.61
     - 1.0003
     - 2.74
     - 0.0077

At ff_hot, the least current, NF at 2.44 GHz is 3.59 dB at code 0, 3.19 dB at code 2 and 2.46 dB at code 15 (.noise of the rf bench's fixture, all five leaves extracted), under the 4.0 dB budget at codes 0 to 2. The NF penalty of the junctions was 0.004 to 0.010 dB and the least DAC step 19.8 to 19.95 uA at every crossing. The worst after-trim error is -0.69 dB at ss with low resistors and 85 C, where the part trims to code 15 with a predicted residual of 0.26 dB.

6. Clamp rails from the drawn clamp
===================================

The clamp's rail, finger and contact resistance is computed from the drawn layout (layout/lna_esd_clamp.tcl, nf 64), from each port label over the clamp to the diffusion, with the sheet and contact resistances of the kit's Magic technology file (extract section). The high set (variants hrhc and hrlc) is used, because the slow corners run with resistors high, and it agrees within 1% with the contact and sheet values of the kit's res_high corner cards. Cut counts were read from the GDS.

.. list-table::
   :header-rows: 1

   * - Element (VDD side)
     - Count or squares
     - Ohm each (nominal / high)
     - Ohm total (nominal / high)
   * - metal3 sheet
     - 0.187 sq
     - 0.047 / 0.056
     - 0.009 / 0.011
   * - via2
     - 352
     - 3.41 / 8
     - 0.010 / 0.023
   * - metal1 and metal2 strips, distributed feed
     - 32 strips, 33.3 sq a layer
     - 0.195 / 0.226 a strip
     - 0.006 / 0.007
   * - via1
     - 992
     - 4.5 / 15
     - 0.005 / 0.015
   * - mcon
     - 864
     - 9.3 / 23
     - 0.011 / 0.027
   * - local interconnect, licon to mcon
     - 928
     - 7.8 / 10.3
     - 0.008 / 0.011
   * - licon on n+ diffusion
     - 928
     - 185 / 280
     - 0.199 / 0.302
   * - total
     -
     -
     - 0.248 / 0.395

The VSS side has 957 licon, 891 mcon, 1023 via1 and 363 via2 cuts, and gives 0.244 / 0.389 ohm. The macro carries 0.395 and 0.389 ohm (rw_clamp_vdd and rw_clamp_vss) at every corner, which is conservative at tt and ff. The licon cuts dominate. A Magic resistance extraction of the same layout read about 12% higher with the nominal values (0.279 / 0.275 ohm), because it counts fewer licon cuts a finger than the GDS holds. With the high values, nf 60 read 3.107 V at ss_hot on the clamp alone, over the 3.0 V budget, so the clamp was widened to nf 64 (640 um), which reads 2.96 V on the clamp alone (signoff/lna_esd_clamp.toml, extracted) and 2.958 V in the macro (esd bench at ss_hot, extracted clamp). Its leakage at ff_hot is 0.008 uA. The rails add about 0.009 ohm for each um of rail between the core's supply connection and the clamp.

7. RF input protection at 2 kV HBM
==================================

A 2 kV HBM discharge peaks at 1.33 A (A Wideband Low Noise Amplifier With 4 kV HBM ESD Protection in 65 nm RF CMOS, Section III.B). No compact model of the kit gives a junction's voltage at that current: the MOS junctions sit behind fixed 50 ohm body resistors, and the diode cards roll off far below an ampere, so the full-macro pulse of the first circuit read 44 V on the pad. The esd_rfin bench therefore simulates only the clamp path (1.33 A into the unpowered VDD of the macro, drawn clamp and computed rails) and adds a lower bound of the junction's forward drop: a 0.6 V knee plus the licon cuts on the PAD diffusion at the kit's contact resistance (585 ohm a cut on p+, 185 ohm on n+, from the extract section of the kit's Magic technology file), with the 174 cuts drawn on each device's six drain stripes. Well spreading and metal are left out, so the true drop is higher.

M1's gate oxide is 4.148 nm (toxe of the kit's nfet_01v8 cards). The limit taken is 4.15 V, the DC breakdown of that oxide at 10 MV/cm. Nanosecond pulses break thin oxide at higher voltage (Gate Oxide Reliability Under ESD-Like Pulse Stress, IEEE Transactions on Electron Devices, July 2004, on 2.2 to 4.7 nm oxides), and no credit is taken for that.

The estimates below come from the esd_rfin bench on the extracted leaves, in the CI run of `signoff run signoff/komet_lna.toml` (row rfin_gate_estimate, printed). They are estimates, not simulations of the junctions.

.. list-table::
   :header-rows: 1

   * - Corner
     - Clamp path at 1.33 A, simulated (V)
     - M1 gate-source, positive pulse to VSS, estimate (V)
   * - tt
     - 6.81
     - 11.9
   * - ss_cold
     - 5.83
     - 10.9
   * - ss_hot
     - 6.81
     - 11.9
   * - ff_cold
     - 33.2
     - 38.3
   * - ff_hot
     - 8.90
     - 14.0

The pfet junction's lower bound is 5.07 V and the nfet's 2.01 V at every corner, so the negative pulse to VDD puts 2.0 V on M1. At ff_cold the clamp path runs away once VDD passes about 6 V, 0.96 A into the ramp, where the 1.8 V device models are far outside their range, so that figure says only that the clamp is far too small for 1.33 A.

The positive pulse to VSS misses the 4.15 V limit by 7.7 V at tt. The pfet's 174 p+ contacts alone drop 4.5 V at 1.33 A, and the clamp, sized for 0.5 A into VDD, reaches 6.8 V at 1.33 A.

The figures of this section are those of the junctions as first drawn, with the PAD contacts alone counted. Section 11 gives the repaired junctions and the estimate that counts both sides of each junction and the metal, which puts attempt 2 over the limit as well.

7.1 Attempts
------------

Three changes of the protection were simulated in scratch copies of the project, each with the changed leaf as its schematic and the other leaves extracted. They are listed below with the RFIN estimate of the esd_rfin bench and what they cost.

.. list-table::
   :header-rows: 1

   * - Attempt
     - RFIN estimate, five corners (V)
     - Cost
   * - 1. Clamp five times wider (320 fingers, its driver five times wider, rails a fifth)
     - 6.70 to 7.05
     - The clamp path falls to 1.63 to 1.98 V, but the pfet's 174 p+ cuts still drop 4.47 V. The clamp grows to about five times its drawn area (97 x 25 um now).
   * - 2. Attempt 1 with the pfet junction three times wider (522 cuts)
     - 3.72 to 4.07, a lower bound
     - The junctions reach 161 fF at ff_cold on the schematic (94 fF before), over the 150 fF junction budget. Against a scratch copy with the drawn junctions' schematic, S21 moves by 0.03 dB at most and NF by 0.011 dB at most at tt, ss_hot and ff_cold, and S11 improves by 0.7 to 2.8 dB (model bench, transistor figures). The core grows by the clamp's area.
   * - 3. Second stage at GATE: a series resistor after Rg and small junctions at GATE
     - not simulated
     - The model at tt puts NF at 3.37 dB with 10 ohm and 4.53 dB with 25 ohm (2.47 dB without), and S21 1.0 and 2.2 dB lower. With 10 ohm the second stage would carry about 0.8 A from the pad, as much as the first.

Attempt 2 brings the estimate under 4.15 V, by 0.08 V at ss_hot, but the estimate is a lower bound of the junction drop, because the well spreading and the metal are left out, and the kit has no model that gives the true drop at 1.33 A. A lower bound under the limit does not show that the limit is met, so no design here can be signed off against it, and the item stays open (signoff/pending, rfin_esd) with the drawn protection and its best figure of 10.9 V at ss_cold. Attempt 2 is the change to make once a junction model or a measurement at ESD currents is at hand. It needs the architecture's junction budget raised and the core enlarged, and the match held in attempt 2's scratch runs.

8. Layout
=========

Each leaf is drawn by one Magic Tcl script in layout/ from the kit's device generators, and has its own kind analog configuration with one row on the block alone. The core (layout/lna_core.tcl) reads the six leaves' GDS, places them and wires them. The figures below are from `signoff run` on each configuration, extracted, worst of the five corners.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Row on the block alone
     - Worst
   * - lna_amp
     - 149.3 x 75.1
     - gain from the source's EMF to DRAIN, at least 10.3 dB
     - 12.31 dB, ff_hot
   * - lna_buffer
     - 98.2 x 63.1
     - IN to OUT into 50 ohm, at least -5.0 dB
     - -4.91 dB, ss_hot
   * - lna_trim_dac
     - 48.7 x 115.9
     - least ICORE step, at least 10 uA
     - 19.85 uA, ss_cold
   * - lna_esd_diodes
     - 23.5 x 14.5
     - junction capacitance at 0.85 V, at most 150 fF
     - 143.0 fF, ss_hot
   * - lna_esd_clamp
     - 97.4 x 24.6
     - VDD peak of the clamp alone with its rails, at most 3.3 V
     - 2.96 V, ss_hot
   * - lna_decap
     - 169.0 x 54.1
     - capacitance at least 50 pF, series resistance at most 0.5 ohm, at 2.44 GHz
     - 57.9 pF and 0.474 ohm, ff_hot
   * - lna_core
     - 253.1 x 175.5
     - S21 at code 5 before trim, at least 11 dB
     - 14.10 dB, ff_hot

8.1 Matching and RF wiring
--------------------------

M1 is five rows of 42 fingers with a poly contact at both ends of every finger, two contacts an end, and its replica (7 fingers) sits level with the middle row on the gate-feed side in the same geometry and orientation. The DAC's 28 units form one common-centroid array of 4 rows by 7 with a ring of dummy units, and bits 1 to 3 and the cascode pair are point-symmetric about the centre. The follower is two instances of 50 fingers with both gate rows strapped. In the core the RF pins are labelled on the leaves' own pins, and the amp's DRAIN and the buffer's IN sit side by side, so the core adds 0.2 fF to GATE and 2.2 fF to DRAIN.

8.2 Extracted wiring in the sign-off
------------------------------------

The leaves are simulated from their own extractions in every bench of the macro, and the wiring that the core adds between them is a generated file, cells/lna_core_wiring.sp, written by komet_lna/wiring.py (`make wiring`) from the core's extraction less each leaf's, one capacitor a net to VSS. This was chosen over simulating the flattened core because the macro keeps the five leaves as the listed cells, so every bench, the planted faults and the trim searches stay on the same netlists as the leaves' own sign-off, and the undrawn parts (pad, inductors, Rg, clamp rails) stay in one place. The file holds RFIN 0.0, GATE 0.2, SOURCE 0.0, DRAIN 2.2, RFOUT 0.0, ICORE 4.3, ICAS 2.3 and IBUF 15.0 fF. It replaced estimated loads of 10 fF on GATE, 15 fF on DRAIN and 10 fF on RFOUT, which were too high for the core as drawn. The leaves themselves carry far more: 185 fF of wiring on GATE inside lna_amp and 42 fF on IN inside lna_buffer.

8.3 Re-centring after extraction
--------------------------------

With the leaves extracted the tank resonated at 2.33 GHz, because DRAIN gained 111 fF inside lna_amp and the buffer's input 36 fF. The tank MIM was cut from 20 to 18.6 um a side (0.73 pF), which puts the S21 peak at 2.45 GHz. The drawn gate wiring moved the S11 null from 2.68 GHz on the schematic to 2.45 GHz, so the match needed no change (S11 -21.6 dB worst in the band at tt and code 5). The extraction costs 0.4 dB of S21 at tt (15.50 to 15.06 dB at code 5), above the 0.3 dB budget line, mostly in M1's gate wiring (0.26 dB from GATE to CASN). G* was regenerated from the extracted macro (15.06 dB) and the trim reach above code 5 is now 1.52 dB.

8.4 Layout failures
-------------------

Each failure met while the leaves and the core were drawn is listed with its cause and fix.

.. list-table::
   :header-rows: 1

   * - Block
     - Failure
     - Cause and fix
   * - all
     - box coordinates off by a factor
     - Magic read them in lambda; the scripts set `units microns` (or give um) and `snap internal`.
   * - lna_esd_clamp
     - LVS read the trigger resistor as res_generic_po
     - a `drc check` before `gds write` left the res_high_po marker out of the GDS; the scripts run no DRC.
   * - lna_esd_clamp, lna_amp, lna_buffer
     - metal3 and MIM spacing (met3.3d, capm.11, capm.2b_a)
     - wide metal3 sheets 0.3 um apart and metal3 within 1.34 um of a MIM; gaps widened.
   * - lna_amp
     - 2592 via1 enclosure errors (via.5a)
     - 0.26 um via1 on the generator's 0.23 um strips; metal1 painted 0.26 um wide past each via.
   * - lna_amp
     - mcon errors at guard-ring corners
     - vias on all four ring sides overlap at the corners; vias on two sides only.
   * - lna_amp
     - GATE to CASN coupling of 37 fF
     - buses split half and half beside the gate straps; SOURCE outside and CASN in the middle (26 fF).
   * - lna_amp
     - Cb and the foot of RS reached VSS only through the substrate
     - a metal1 strap stopped 4 um short of the VSS bar, and LVS merged the substrate; the strap now reaches the bar. Cb, RS and their diode now stand on an isosub island (81/53) of their own, so LVS sees the strap missing (planted fault amp_cb_strap, caught by LVS in signoff/lna_amp.toml).
   * - lna_esd_diodes
     - 152.6 to 170.3 fF on the pad, over the 150 fF budget
     - metal1 on the rail stripes beside the PAD stripes; the rail stripes carry local interconnect only (148.3 fF at ss_hot).
   * - lna_esd_clamp
     - 3.107 V at ss_hot with the high contact values
     - the rails computed from the drawn clamp; the clamp widened from 60 to 64 fingers (2.96 V).
   * - lna_core
     - every pin read wrong and a 30 MB GDS
     - `findlabel` leaves the box in place when a label is missing; the box is reset after each load and a missing label stops the script.
   * - lna_core
     - met3.3c at the clamp rail ends
     - the junctions sat 0.3 um below the clamp; moved to 0.8 um.

9. Model
========

komet_lna/model.py is a cascade of noisy two-ports: the bench's 22 pF DC block, the pad, the junctions, Lg, Rg, the core, Ld and the buffer. The lumped parts are written from their equations, with the values that komet_lna/blocks.py reads from cells/komet_lna.sp and models/lna_passives.sp after checking every instance of the macro against the model's topology. The junctions, the core (lna_amp with Ls) and the buffer come from two block runs at the corner. Both hold the macro's DC network with the DAC, clamp and wiring, with the junctions, the buffer and Ld fed from the core through 1 H chokes, so each block sits at the macro's own bias and is measured alone at its ports. One run takes the S-parameters of five ports. The other takes each block's input-referred .noise at five source impedances (about 50, 10 and 200 ohm, and 50 ohm with +j100 and -j100 ohm), and fits the four real noise parameters of its ABCD correlation matrix. The fit must meet the two-port law within 1e-3 at every frequency, and it met it within 3e-7 at tt (`signoff sim signoff/komet_lna.toml model --corner tt`).

9.1 Agreement
-------------

The model bench (benches/model.py) trims the part from the transistors' tester readings, builds the model at the corner and the trimmed code, and runs the same macro on transistors. The figures below are from the CI run of commit ae02b76, extracted, at the five corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - NF model / transistors (dB)
     - NF error (dB)
     - S21 error (dB)
     - S11 error (dB)
     - NF penalty model / transistors (dB)
   * - tt
     - 5
     - 2.471 / 2.467
     - +0.004
     - -0.044
     - +0.25
     - 0.0007 / -0.0001
   * - ss_cold
     - 3
     - 2.097 / 2.092
     - +0.005
     - -0.066
     - +0.21
     - 0.0007 / 0.0001
   * - ss_hot
     - 3
     - 3.377 / 3.368
     - +0.008
     - -0.071
     - +0.11
     - 0.0009 / 0.0002
   * - ff_cold
     - 9
     - 1.711 / 1.709
     - +0.002
     - -0.020
     - -0.03
     - 0.0005 / -0.0002
   * - ff_hot
     - 9
     - 2.623 / 2.620
     - +0.003
     - -0.024
     - +0.40
     - 0.0017 / 0.0025

The junctions' loss term of the model (its NF less its NF with the junctions as their own susceptance) is printed beside the transistors' stretch-row figure. Both are under 0.003 dB at every corner and agree within 0.0008 dB, so the loss of the drawn junctions costs no measurable noise figure.

9.2 Trim shape from the model
-----------------------------

komet_lna/typical.py writes the trim's shape and G* from the model at tt, 25 C and 1.80 V (S-parameter run alone, 16 codes, 25 s). G* is 15.020 dB, 0.044 dB under the transistors' 15.064 dB, and the shape is within 0.006 dB of the transistors' at every code. The lower G* moved the ss corners from code 4 to code 3, because their predicted gains at codes 3 and 4 lie 0.18 and 0.22 dB from G*. The ss_hot part now trims to 14.03 dB instead of 14.45 dB, its error after trim is -0.55 dB against the typical part at 85 C, its NF rose from 3.24 to 3.37 dB and its S11 from -17.0 to -15.8 dB (CI run of commit ae02b76). Both codes meet every row, and the choice between them is the procedure's own half-step quantisation.

9.3 Supply coupling
-------------------

The model has no supply node, and Ld returns to an ideal ground in it. In the macro, Ld, RL and Cd return to VDD, which the benches feed through 1 ohm, and the buffer's drain current flows through the same 1 ohm. In the block run's five-port S-matrix, the buffer's output reaches the core's drain at -38.6 dB through it. This coupling is the model's S21 error (-0.044 dB at tt, -0.073 dB at ss and 85 C) and most of its S11 error. With the feed at 1 uohm in both the fixture and the macro, the model and the transistors agree within 0.0001 dB in S21 and NF at tt. These were scratch runs outside the project's benches. The model's S21 and S11 errors are held by rows of the project (within 0.3 and 1.0 dB), beside the NF row of the specification.

9.4 Records
-----------

`make records` runs the model at every code on the process and supply of each sign-off corner at -40, 25 and 85 C (benches/records.toml, nine corners, about 3 minutes on 8 cores) and tools/records.py writes doc/records/model_against_code.csv. Its extremes are listed below.

.. list-table::
   :header-rows: 1

   * - Process, supply
     - Temperature (C)
     - S21 code 0 / 5 / 15 (dB)
     - NF code 0 / 5 / 15 (dB)
   * - tt, 1.80 V
     - -40 / 25 / 85
     - 13.32 / 15.77 / 17.25, 12.46 / 15.02 / 16.53, 11.81 / 14.53 / 16.09
     - 2.40 / 1.89 / 1.60, 3.16 / 2.47 / 2.08, 3.86 / 2.99 / 2.52
   * - ss, 1.62 V
     - -40 / 25 / 85
     - 13.63 / 16.19 / 17.71, 12.66 / 15.28 / 16.79, 11.98 / 14.72 / 16.19
     - 2.50 / 1.95 / 1.64, 3.31 / 2.58 / 2.16, 4.05 / 3.14 / 2.64
   * - ff, 1.98 V
     - -40 / 25 / 85
     - 12.65 / 15.00 / 16.40, 11.79 / 14.32 / 15.80, 11.67 / 14.09 / 15.44
     - 2.34 / 1.86 / 1.59, 3.08 / 2.42 / 2.05, 3.57 / 2.85 / 2.45

The worst NF in the records is 4.05 dB at code 0 on ss at 85 C, under the 4.5 dB limit, so no code misses it at these nine points.


10. Supply decoupling and package
=================================

The macro sits on a die whose supply and ground come through bond wires. The package bench (benches/package.sp) and the package figures of the rf bench model it as below, and every other bench keeps the 1 ohm supply feed.

.. list-table::
   :header-rows: 1

   * - Connection
     - Model
   * - VDD
     - ideal supply, then 0.1 ohm and 1.0 nH in series
   * - VSS
     - 0.2 nH to the board ground, shared by every return of the macro
   * - RFIN
     - 50 ohm source to the board ground through the 22 pF block
   * - RFOUT
     - 50 ohm to the macro's own VSS, because the mixer is on the same die
   * - IREF, TRIM0 to TRIM3
     - sink and drivers referenced to the macro's own VSS

Without decoupling of its own the drawn macro was unstable in that package. The package bench at tt on the extracted leaves (`signoff sim signoff/komet_lna.toml package --corner tt`, commit 6133697) gave a least mu of 0.56 at 2.63 GHz at code 15 and 0.74 at 4.17 GHz at code 0, and the rf bench's package figures at tt were S21 17.10 dB (regeneration), S11 -11.1 dB and NF 2.53 dB. The drain current of M1 and the follower's current closed their loops through the bond wires, and the shared VSS inductance fed the output back into the input loop.

With the decoupling in place, the CI run of commit 5fde682 (extracted leaves, five corners) gave the package figures below, beside the same figures on the 1 ohm feed.

.. list-table::
   :header-rows: 1

   * - Figure
     - Package, worst
     - 1 ohm feed, worst
   * - Least mu above 100 MHz, codes 0 and 15
     - 1.015 (ff_cold, at 100 MHz)
     - 1.0002 from 10 MHz (ff_cold)
   * - S21 at 2.44 GHz after trim
     - 14.39 dB (ss_hot)
     - 14.46 dB (ss_hot)
   * - NF at 2.44 GHz after trim
     - 3.20 dB (ss_hot)
     - 3.24 dB (ss_hot)
   * - S11, 2.40 to 2.48 GHz, after trim
     - -16.4 dB (ss_hot)
     - -17.0 dB (ss_hot)

At tt the package gives S21 15.01 dB, NF 2.43 dB and S11 -19.8 dB. Above 200 MHz the package's mu stays at 1.06 or more at every corner (least near 0.2 GHz, read from the package bench's S-parameter files of that run), so the bond wire's resonance with the decoupling is damped. The rows that the decoupling touches moved as follows between the CI run of commit ae02b76 and that of commit 5fde682, which also holds the junction repairs of Section 11: VDD peak in the esd bench 2.96 to 2.95 V, clamp leakage 0.008 uA and clamp current in the ramp 0.001 mA unchanged (the powerup bench holds the clamp alone), wake-up after the ramp with 47 pF 0.47 us and after a code step 1.40 us unchanged, power 18.33 mW unchanged, S21 after trim at ss_hot 14.03 to 14.46 dB and NF 3.37 to 3.24 dB, with the typical gain G* up from 15.02 to 15.08 dB.

10.1 Decoupling leaf
--------------------

lna_decap (cells/lna_decap.sp, layout/lna_decap.tcl) holds five rows of 127 nfet_01v8 fingers, each 8 um wide and 1.02 um long and contacted at both ends, gate on VDD and source, drain and body on VSS, so the channel is inverted at every supply. L of 1.02 um is the shortest that fits three licon cuts in each gate contact. Twelve cap_mim_m3_1 units of 25.2 x 21.9 um sit above the rows, with their top plates on VDD. The cell is 169.0 x 54.1 um with VDD and VSS rails along its long sides. The simulated gate capacitance is 7.4 fF/um2 at ss_hot and 7.9 fF/um2 at ff_hot, below the 8.3 fF/um2 of the plan, because the ss cards carry a 4.30 nm oxide, so the MIM makes up the rest.

The extraction is capacitance only and the MOS cards are quasi-static, so a simulation leaves out the resistance of the inverted channel, the gate poly, the contacts and the metal. That resistance is computed from the drawn layout at the kit's high resistance values (extract section of the kit's Magic technology file), with the cut counts read from the GDS, and written into the block's bench and the macro as a series resistor. The computation takes the supply in at one short end and every ampere through the MOS path, although the MIM carries about a quarter of it, so it is an upper bound.

.. list-table::
   :header-rows: 1

   * - Part
     - Computation
     - Ohm
   * - Inverted channel
     - Rsq L / (12 W), Rsq 5114 ohm at ss 85 C (slope of the model's linear-region resistance over L), L 1.02 um, W 5080 um
     - 0.086
   * - Gate poly and its edge to the contacts
     - 55.8 ohm/sq x 8 um / (12 x 1.02 um x 635 fingers), plus 0.19 um of poly at each of 1270 ends
     - 0.066
   * - licon on poly and on the source and drain
     - 252 ohm / 3810 cuts and 280 ohm / 14720 cuts
     - 0.085
   * - mcon, via1, via2 and via3 of the straps and rails
     - cut counts of the drawn block
     - 0.035
   * - metal2 straps, VDD and VSS
     - 127 and 128 straps fed from the rails
     - 0.054
   * - spreading along the rails from one end
     - rail stacks and the metal4 and metal3 plate sheets
     - 0.145
   * - Total in the block
     -
     - 0.471

The row on the block alone (signoff/lna_decap.toml, benches/decap_z.sp) holds the capacitance at 2.44 GHz to at least 50 pF and the series resistance (the computed 0.471 ohm plus the simulated real part) to at most 0.5 ohm at the five corners. The extracted block reads 57.9 to 61.0 pF and 0.474 ohm.

The kit's nfet cards set igcmod and igbmod to 0, so no run shows the gate tunnelling current of the 5180 um2 of gate. No measured figure for a 4.1 nm oxide could be read here. BSIM4's own gate tunnelling model with its default parameters (BSIM4 MOSFET Model User's Manual, gate direct tunnelling current) gives 1.5e-8 A/cm2 at 1.98 V and 85 C for a 4.148 nm oxide, which is 0.8 pA for the block, in a scratch deck outside the project. The decoupling stays under the 1 uA of the architecture's power-down budget for any density under 2e-2 A/cm2, six orders of magnitude above that estimate. The figure is a model's estimate, not a measurement.

10.2 Placement in the core
--------------------------

The decoupling stands right of the clamp and the buffer, turned so that its VDD rail faces the clamp's VDD sheet, and the core grows from 198.3 x 175.5 um to 253.1 x 175.5 um. A metal3 bridge 97 um long and 24 um wide joins the clamp's VDD sheet to the decoupling's VDD rail. VSS comes back from the far rail on a metal5 sheet that covers the whole decoupling (54.1 x 169.0 um) and runs on 34 um wide over the clamp, with 105 via4 cuts along the whole of the decoupling's VSS rail (which carries metal4 for it) and a metal4 landing with 220 via4 and 504 via3 cuts onto the clamp's VSS sheet, where the clamp has no metal4. The counts are read from the GDS that `make layout` writes (KLayout).

The core's terms at the kit's high values (metal5 36 mohm/sq, via4 0.891 ohm and via3 8.0 ohm a cut, metal3 56 mohm/sq) are below. The metal5 term is a finite-difference solution of the drawn sheet on a 0.25 um grid, with the current entering evenly along the rail's via4 column and leaving at the landing's cuts (a scratch computation outside the project). The block's 0.471 ohm still takes the VSS current in at one short end, so with the via4 along the whole rail it is an upper bound.

.. list-table::
   :header-rows: 1

   * - Part
     - Computation
     - Ohm
   * - metal5 sheet, rail to landing
     - finite differences over the drawn sheet
     - 0.068
   * - via4 onto the decoupling's VSS rail
     - 0.891 ohm / 105 cuts
     - 0.008
   * - landing onto the clamp's VSS sheet
     - 0.891 ohm / 220 via4 and 8.0 ohm / 504 via3
     - 0.020
   * - metal3 VDD bridge
     - 56 mohm/sq x 24 um / 97 um
     - 0.014
   * - Total in the core
     -
     - 0.110

The macro therefore carries 0.58 ohm in series with the decoupling (rw_decap in cells/komet_lna.sp), 0.471 ohm of the block and 0.11 ohm of the core. Before the via4 ran along the whole rail, the core's terms were 0.179 ohm and not the 0.16 ohm written then (metal5 sheet about 0.10, one column of 20 via4 0.045, landing 0.020 and bridge 0.014), so rw_decap should have read 0.65 ohm.

Magic's extraction joins two nets that both tap the substrate, as it did for the amplifier's Cb (Section 8.4), so with the via4 onto the decoupling's VSS rail left out the core still matched its schematic. Every leaf but the clamp now stands on an isosub island (GDS 81/53) drawn in layout/lna_core.tcl over its outline (`signoff help drawn`, Traps). Each island's substrate node reaches the clamp's VSS only through the leaf's own VSS metal and the core's, so LVS sees a missing cut or strap on any leaf's return. The amplifier's island stops 1 um short of the buffer's outline, which overlaps it, and of the amplifier's own island under Cb. The clamp keeps the chip's substrate. The planted fault decap_vss_via leaves the via4 onto the rail out of a copy of layout/lna_core.tcl, and `signoff run signoff/lna_core.toml` caught it by LVS: "48 nets in the layout, 47 in the schematic; in the layout, port VSS lacks 1 cap_mim_m3_1 bottom plate, 1 nfet_01v8 body, 2 nfet_01v8 source/drain". No slip was planted on the buffer's, the DAC's or the junctions' return.

With the islands, the core's extraction gives GATE, SOURCE and RFIN 1.6, 2.1 and 0.7 fF more to VSS than before, while the leaves alone carry the same, so cells/lna_core_wiring.sp moved by those amounts (`make wiring`). The cause in Magic's capacitance rules was not read further.

10.3 Failures on the way
------------------------

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause and fix
   * - m1.3ab and met1.3b at the top gate bar
     - the bar ran into the 3 um VDD rail and became wide metal1, which needs 0.28 um to the source and drain strips; the top and bottom bars stand apart from the rail and are fed by via1 from the VDD straps.
   * - 5120 via.5a and via.4a errors
     - 0.26 um via1 on the generator's 0.23 um source and drain metal1; metal1 widened to 0.30 um under the via1.
   * - m4.5ab and met4.5b
     - the metal4 band under the VDD rail was 0.36 um from the MIM plate stubs, where wide metal4 needs 0.4 um; the band moved up 0.1 um.
   * - no way to reach the VSS rail from above
     - the MIM top plates (VDD, metal4) lay over the VSS rail, so VSS could not cross the VDD rail in the core; the MIM units were shortened from 23.4 to 21.9 um and moved clear, and the rail carries metal4 with via3 (capacitance 57.9 pF at ff_hot, from 58.8 pF).
   * - the core's VSS via4 onto the decoupling left out, LVS still clean
     - the substrate joins the two VSS nets in Magic's extraction; the leaves stand on isosub islands, and LVS catches the slip (Section 10.2).
   * - the core's series resistance of the decoupling written as 0.16 ohm
     - its terms add to 0.179 ohm; the via4 now runs along the whole rail and the terms are recomputed from the drawn counts (0.11 ohm, rw_decap 0.58 ohm).

10.4 Cost in simulation
-----------------------

The decoupling extracts as 635 MOS instances, which nearly doubles the macro's 677. A power-up tone run of the rf bench at ss_hot took 12 min 58 s with it and 6 min 23 s without it (the same deck, one thread each, outside the project). CI therefore runs the sign-off configurations side by side, so that the macro's and the crossings' tone runs overlap. Even so, the CI run of commit 3d78b84 timed out, and the macro now simulates the leaves with their parallel fingers merged (Section 13).

11. ESD and latch-up layout repairs
===================================

A measurement of the drawn GDS found five faults in the RF input protection and the power clamp. Each was repaired in layout/lna_esd_diodes.tcl, layout/lna_esd_clamp.tcl or layout/lna_core.tcl, and the figures below were read from the GDS that `make layout` writes (KLayout, cuts counted on each net). Resistances use the kit's Magic extraction values (licon on p+ 585 ohm, on n+ 185 ohm, mcon 9.3 ohm, via1 4.5 ohm, via2 and via3 3.41 ohm a cut).

11.1 Junction layout
--------------------

Each junction is now three generator units of four fingers with a tap stripe between units, so every PAD stripe has one rail stripe and then a tap stripe beside it. The taps run round each device, two contact rows wide on the outer sides and the tap rows. PAD is a metal3 and metal4 plate over both devices, landed on every PAD stripe along its whole length, and the RFIN pin is the metal4 plate. The nfet is surrounded by an n-well ring tied to VDD and the pfet's well by a p+ ring tied to VSS. The junctions' metal3 collectors run up into the clamp's metal3 sheets and rails at their full width.

The taps, plate and guard rings added about 13 fF to PAD, which put the junctions at 161.5 fF at ss_hot with both devices at 120 um, over the 150 fF budget. The nfet's fingers were cut from 10 to 8 um (96 um in all), because the pfet carries the positive pulse into the clamp, which sets the RFIN figure. The cell is 23.5 x 14.5 um and lies under the clamp, between the DAC and x 175.1 in the core, so the area right of the clamp stays free.

The table below gives the measured figures before and after the repairs.

.. list-table::
   :header-rows: 1

   * - Fault
     - Before
     - After
   * - L1, PAD metal
     - one 2.0 um metal3 bar across twelve 0.33 um stripes, 665 mA/um at 1.33 A; pin 1.0 x 1.0 um with no via3
     - metal3 and metal4 plate 19.45 um wide (8.0 um over the nfet, 10.0 um over the pfet), 68 mA/um; 959 via3 under the plate, 891 under the 19.45 x 8.0 um pin
   * - L2, junction collectors to the clamp
     - two 3.0 um columns on the clamp's rails (metal1 to metal3)
     - metal3 over 12.1 um for VSS and for VDD, into the 9.1 um sheets and the 3.0 um rails, about 0.012 ohm a side
   * - L3, nfet contacts
     - PAD 174 n+ cuts (1.06 ohm), ring 100 p+ cuts (5.85 ohm)
     - PAD 138 n+ cuts (1.34 ohm), taps 268 p+ cuts (2.18 ohm)
   * - L3, pfet contacts
     - PAD 174 p+ cuts (3.36 ohm), ring 100 n+ cuts (1.85 ohm)
     - PAD 174 p+ cuts (3.36 ohm), taps 304 n+ cuts (0.61 ohm)
   * - L3, metal from PAD plate to clamp sheets
     - not counted
     - 0.33 ohm (pfet), 0.35 ohm (nfet)
   * - L4, nearest PAD n+ stripe to the pfet's n-well
     - 1.89 um from stripe centre, 0.17 um p+ ring between
     - 3.67 um, with the nfet's p+ tap, an n-well ring to VDD and a p+ ring to VSS between
   * - L5, clamp shunt's guard ring
     - 86 mcon on the VSS side only, far side about 1 kohm through li
     - 86 + 86 + 30 + 28 mcon with metal1 on all four sides, the far side on metal1 tied to both sides' straps

The metal of L3 is the sum of the cut resistances of via3, via2, via1 and mcon on PAD and of mcon, via1 and via2 on the rail, with 0.10 to 0.11 ohm for the tap stripes' metal1 fed from both ends and the collectors. The far side of the clamp's ring now reaches VSS through its metal1 strap, about 10 ohm at mid-side by hand from metal1's sheet resistance.

11.2 RFIN estimate
------------------

The esd_rfin bench now adds to the simulated clamp path, for each junction, a 0.6 V knee and 1.33 A through the licon cuts on both sides of the junction and the metal above. The counts are parameters of the deck (benches/esd_rfin.sp). Spreading in the well and the substrate is still left out, so the figure remains a lower bound. With the former layout counted the same way (the rings included, metal left out) the junctions read 7.53 V (pfet) and 9.80 V (nfet), against 5.07 V and 2.01 V printed before. Adding the single ring's 1.85 ohm of n+ contacts alone raises the bound of attempt 2 in Section 7.1 by 2.5 V, above the limit.

The estimates below come from the esd_rfin bench in the CI run of commit 8ec3293 (leaves extracted, parallel fingers merged in all but the clamp, Section 13). The run of commit 0f19fa6 on Magic's finger-by-finger netlists read the same at every corner within 0.01 V but ff_cold, where it read a clamp path of 33.2 V (39.5 V on M1); the cause of that one difference was not looked into.

.. list-table::
   :header-rows: 1

   * - Corner
     - Clamp path at 1.33 A, simulated (V)
     - pfet junction, estimate (V)
     - nfet junction, estimate (V)
     - M1 gate-source, positive pulse to VSS, estimate (V)
   * - tt
     - 6.80
     - 6.32
     - 5.75
     - 13.1
   * - ss_cold
     - 5.83
     - 6.32
     - 5.75
     - 12.2
   * - ss_hot
     - 6.81
     - 6.32
     - 5.75
     - 13.1
   * - ff_cold
     - 27.9
     - 6.32
     - 5.75
     - 34.2
   * - ff_hot
     - 8.90
     - 6.32
     - 5.75
     - 15.2

The negative pulse to VDD puts 5.75 V on M1. The item stays open in signoff/pending (rfin_esd).

M1 is not the only thin oxide that the pulse reaches. The decoupling puts 5182 um2 of 4.1 nm gate oxide (lna_decap, Section 10.1) directly across VDD and VSS, so during a positive RFIN pulse it sees the whole clamp path's voltage of the table, 5.83 to 27.9 V, against the same 4.15 V oxide limit, and during a pulse into VDD it sees the clamp's own VDD peak (2.96 V at ss_hot in the esd bench). The rfin_esd row names both.

The ff_cold figure is the kit's MOS card far outside its range, not the layout. The esd_rfin bench at ff_cold (`signoff sim signoff/komet_lna.toml esd_rfin --corner ff_cold`, tree of commit 9980dde, with the clamp merged too, Section 13.3) read a clamp path of 27.6 V, and 27.9 V with the clamp's fingers kept (tree of commit 07ce28c). A scratch copy of the first deck that saved the clamp's nodes showed why: VDD rose to 26.9 V at 15 ns, 5 ns after the edge, with the shunt's gate at 23.5 V, then settled to 6.0 V at 80 to 110 ns. A DC sweep of the shunt alone (nfet_01v8, w 640 um, l 0.15 um, 64 fingers, gate on drain, outside the project) gives the reason. Its current tops out near 1.0 A at ff -40 C (1.008 A at 8 V, 0.97 A at 16 V, 1.09 A at 30 V as one instance; 0.955, 0.970 and 1.086 A as 64 instances of 10 um), against 1.31 A at ff 25 C, 1.64 A at ff 85 C, 2.5 A at tt 25 C and 3.2 A at ss 85 C. Below 2 V the ff card is the strongest, as it should be; above about 4 V it falls under the tt and ss cards. At ff_cold the shunt cannot carry 1.33 A at any voltage under 30 V, so the pulse charges the decoupling until the rest of the macro takes the difference. The kit's cards are fitted to 1.8 V and hold no snapback, so none of these figures is a prediction at 1.33 A. The row stays printed as the model gives it.

11.3 Sign-off after the repairs
-------------------------------

The table below gives the runs made after the repairs, each on extracted layouts.

.. list-table::
   :header-rows: 1

   * - Run
     - Row
     - Worst
   * - `signoff run signoff/lna_esd_diodes.toml`
     - junction capacitance at 0.85 V, at most 150 fF
     - 143.0 fF, ss_hot (127.4 to 143.0 fF), SIGNOFF PASS
   * - `signoff run signoff/lna_esd_clamp.toml`
     - VDD peak of the clamp alone, at most 3.3 V
     - 2.964 V, ss_hot, SIGNOFF PASS
   * - `signoff run signoff/lna_core.toml`
     - core S21 at code 5, at least 11 dB
     - 14.11 dB, ff_hot, DRC and LVS clean, SIGNOFF PASS
   * - `signoff sim signoff/komet_lna.toml esd --corner ss_hot`
     - VDD peak, at most 3.3 V
     - 2.958 V
   * - `signoff sim signoff/komet_lna.toml esd_rfin --corner C`, five corners
     - M1 gate-source estimate, at most 4.15 V (printed, pending)
     - 39.5 V, ff_cold (12.2 V at ss_cold)
   * - `signoff sim signoff/komet_lna.toml rf --corner tt`
     - S21 after trim, NF, S11
     - 15.06 dB (code 5), 2.47 dB, -21.5 dB
   * - `signoff sim signoff/komet_lna.toml rf --corner ss_hot`
     - S21 after trim, NF, S11
     - 14.03 dB (code 3), 3.37 dB, -15.8 dB

The clamp's rails from its port labels to the diffusion did not change, so rw_clamp_vdd and rw_clamp_vss stay at 0.395 and 0.389 ohm. `make wiring` left cells/lna_core_wiring.sp unchanged, and `make typical` moved G* from 15.0200 to 15.0194 dB.

11.4 Failures on the way
------------------------

Each failure met during the repairs is listed with its cause and fix.

.. list-table::
   :header-rows: 1

   * - Block
     - Failure
     - Cause and fix
   * - lna_esd_clamp
     - met1.5 at the ends of the ring's right-side mcon column
     - metal1 only 0.03 um past the cuts; widened to 0.06 um on the outer side.
   * - lna_esd_diodes
     - the nfet's p+ taps read as n+ taps (diff/tap.10, nsdm.1)
     - n-well painted as a full rectangle and then erased inside turns psd into nsd; the n-well ring is painted in four pieces.
   * - lna_esd_diodes
     - licon.7 and li.5 at tap corners
     - contact areas of rows and columns met at the corners; the contacts stop short of each other and li covers the whole tap.
   * - lna_esd_diodes
     - 161.5 fF at ss_hot with both devices at 120 um
     - taps, plate and guard rings add about 13 fF (metal4 3.3 fF, tap metal1 3.7 fF); the nfet's fingers cut to 8 um (143.0 fF).

12. Measurement repairs
=======================

bench.run now refuses a failed operating point itself, so that every command bench inherits the check that the block runs made alone. ngspice reports such a failure as warnings (singular matrix, failed gmin or source stepping, timestep too small, iteration limit, no convergence) and goes on from a transient operating point, which gave 0.5 V on a floating node. The lines refused are exactly those that the block runs refused before, and the rf, trim, model and linearity benches still run at tt.

The trim refuses a part whenever the chosen code's predicted residual exceeds 0.50 dB. The limit was applied beyond the end codes only, but a part whose step is near twice typical can fall between codes 0, 1 and 2 by more than this (readings of 15.791 and 21.859 dB gave code 0 with a residual of -0.77 dB). Such a part is now refused with the two codes it falls between.

The trim takes a reading as a tuple or list of exactly two items. A bare string of two characters was read as a pair, so that the reading '19' became code 1 at 9 dB.

The model bench models a part that the trim refuses for its residual at the code it came nearest at, and prints trim_refused = 1, so that the model is still compared with its transistors there. The rf and trim benches refuse such a part. With G* at 15.08 dB, the pad written as 1.61 pF (a planted fault) left the ff parts 0.56 dB short at code 15, and the model's rows had no figure at ff_cold and ff_hot, which signoff does not count as a catch. Modelled at code 15, the model's S11 reads -5.7 dB at ff_cold under that fault.

13. Merged fingers and sign-off time
====================================

13.1 Merged netlists
--------------------

The six drawn leaves extract as 1285 MOS fingers (lna_decap 635, lna_amp 311, lna_buffer 141, lna_trim_dac 100, lna_esd_clamp 74, lna_esd_diodes 24), nearly all of them parallel fingers on the same four nets, and with them the macro's power-up tone runs outlasted signoff's time-out. `make merged` (komet_lna/merge.py) takes each leaf's extraction from `signoff extract` and writes it into build/merged/ with every set of fingers on the same four nets, with the same model, L and finger W, merged into one instance: W, AD, AS, PD and PS summed and nf set to the finger count. m is never written, because copies made with m share one mismatch draw, while the kit's mismatch scales with 1/sqrt(l w mult), so a bank with its W summed keeps its statistics. The leaves become 151 instances: lna_amp 5, lna_buffer 3, lna_trim_dac 66, lna_esd_diodes 2 and lna_decap 1, and lna_esd_clamp keeps its 74 fingers (Section 13.3). benches/macro.toml names these files as the leaves' extracted netlists, so signoff requires each to match its schematic and to hold at least half of Magic's capacitance. The leaves' own configurations keep Magic's finger-by-finger netlists, and benches/compare.toml is the macro's configuration on them.

13.2 Merged against finger by finger
------------------------------------

`make -j5 compare` runs the tran, rf, stab, esd and package benches at tt and ss_hot on both netlists and prints every figure with its difference (tools/compare.py); it took 16 min 30 s on five cores, on the tree of commit d342457. The merged side was run again on the tree of commit 07ce28c, where the clamp keeps its fingers, against the same finger-by-finger runs, and the table gives that run. A difference marked * is over the bound that the issue set (0.02 dB in S21, tone gain and NF, 0.2 dB in S11, 0.001 in mu, 10 mV in the VDD peak); 16 of the 72 figures are. The rf bench trims each part from its own tester readings, so at ss_hot the two netlists chose codes 4 and 3, and their S21, tone gain and S11 after trim differ by that code step as well.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - tt, merged
     - tt, fingers
     - tt, difference
     - ss_hot, merged
     - ss_hot, fingers
     - ss_hot, difference
   * - tran
     - gain_db
     - 14.909
     - 15.025
     - -0.1154 *
     - 14.644
     - 14.737
     - -0.0932 *
   * - tran
     - power_mw
     - 18.331
     - 18.331
     - -0.0004
     - 16.325
     - 16.156
     - +0.1692
   * - rf
     - tester_gain_code1_db
     - 13.158
     - 13.273
     - -0.1155
     - 13.668
     - 13.734
     - -0.0654
   * - rf
     - tester_gain_code12_db
     - 16.212
     - 16.331
     - -0.1187
     - 16.768
     - 16.874
     - -0.1056
   * - rf
     - trim_code
     - 5
     - 5
     - +0
     - 4
     - 3
     - +1
   * - rf
     - s21_db
     - 14.952
     - 15.068
     - -0.1158 *
     - 14.358
     - 14.034
     - +0.3238 *
   * - rf
     - s11_db
     - -20.807
     - -21.436
     - +0.6297 *
     - -16.593
     - -15.76
     - -0.8331 *
   * - rf
     - nf_db
     - 2.5601
     - 2.4694
     - +0.0907 *
     - 3.3371
     - 3.3726
     - -0.0355 *
   * - rf
     - junction_ff
     - 135.28
     - 135.29
     - -0.01
     - 143.02
     - 143.05
     - -0.03
   * - rf
     - junction_leak_na
     - -0.9794
     - -0.9811
     - +0.0017
     - -4.3726
     - -4.3478
     - -0.0248
   * - rf
     - rfin_bias_v
     - 0.82353
     - 0.82353
     - +0
     - 0.81447
     - 0.80952
     - +0.00495
   * - rf
     - rfin_bias_lossless_v
     - 0.82353
     - 0.82353
     - +0
     - 0.81447
     - 0.80952
     - +0.00495
   * - rf
     - lossless_bias_shift_mv
     - 0
     - 0
     - +0
     - 0.001
     - 0.001
     - +0
   * - rf
     - nf_penalty_db
     - 0.0024
     - -0.0001
     - +0.0025
     - 0.0036
     - 0.0001
     - +0.0035
   * - rf
     - tran_gain_db
     - 14.909
     - 15.025
     - -0.1154 *
     - 14.309
     - 13.987
     - +0.3214 *
   * - rf
     - package_s21_db
     - 14.891
     - 15.007
     - -0.1162 *
     - 14.296
     - 13.972
     - +0.3241 *
   * - rf
     - package_s11_db
     - -19.323
     - -19.811
     - +0.4877 *
     - -16.014
     - -15.265
     - -0.7493 *
   * - rf
     - package_nf_db
     - 2.5257
     - 2.4351
     - +0.0906 *
     - 3.2957
     - 3.3277
     - -0.032 *
   * - stab
     - mu_code0
     - 1.0002
     - 1.0002
     - +0
     - 1.0003
     - 1.0003
     - -2e-06
   * - stab
     - mu_code0_above_100mhz
     - 1.0224
     - 1.0224
     - +0
     - 1.0315
     - 1.0317
     - -0.000216
   * - stab
     - mu_code0_above_100mhz_ghz
     - 0.1
     - 0.1
     - +0
     - 0.1
     - 0.1
     - +0
   * - stab
     - mu_code15
     - 1.0002
     - 1.0002
     - +0
     - 1.0003
     - 1.0003
     - -2e-06
   * - stab
     - mu_code15_above_100mhz
     - 1.0222
     - 1.0222
     - +0
     - 1.0312
     - 1.0314
     - -0.000216
   * - stab
     - mu_code15_above_100mhz_ghz
     - 0.1
     - 0.1
     - +0
     - 0.1
     - 0.1
     - +0
   * - stab
     - mu_min
     - 1.0002
     - 1.0002
     - +0
     - 1.0003
     - 1.0003
     - -2e-06
   * - stab
     - mu_min_above_100mhz
     - 1.0222
     - 1.0222
     - +0
     - 1.0312
     - 1.0314
     - -0.000216
   * - esd
     - vdd_peak_v
     - 2.7386
     - 2.7386
     - +0
     - 2.9547
     - 2.9547
     - +0
   * - esd
     - clamp_share
     - 0.99999
     - 0.99999
     - +0
     - 0.99999
     - 0.99999
     - +0
   * - package
     - mu_code0
     - 1.0002
     - 1.0002
     - +0
     - 1.0003
     - 1.0003
     - -2e-06
   * - package
     - mu_code0_above_100mhz
     - 1.0219
     - 1.0219
     - +0
     - 1.0308
     - 1.031
     - -0.000216
   * - package
     - mu_code0_above_100mhz_ghz
     - 0.1
     - 0.1
     - +0
     - 0.1
     - 0.1
     - +0
   * - package
     - mu_code15
     - 1.0002
     - 1.0002
     - +0
     - 1.0003
     - 1.0003
     - -3e-06
   * - package
     - mu_code15_above_100mhz
     - 1.0218
     - 1.0218
     - +0
     - 1.0307
     - 1.0309
     - -0.000216
   * - package
     - mu_code15_above_100mhz_ghz
     - 0.1
     - 0.1
     - +0
     - 0.1
     - 0.1
     - +0
   * - package
     - mu_min
     - 1.0002
     - 1.0002
     - +0
     - 1.0003
     - 1.0003
     - -3e-06
   * - package
     - mu_min_above_100mhz
     - 1.0218
     - 1.0218
     - +0
     - 1.0307
     - 1.0309
     - -0.000216

13.3 Causes of the differences
------------------------------

Two terms of the kit's MOS cards depend on the instance and not on the device, so a bank and its fingers are not the same to them. Neither can be removed from a bank without m or an edit of the kit, so both are stated here, and the one leaf where the first of them matters at ESD currents keeps its fingers.

- Body resistance. The cards set rbodymod = 1 with rbdb, rbsb, rbpb, rbpd and rbps fixed at 50 ohm an instance, whatever its nf. Magic's netlist puts one such network on each finger, so a bank of N fingers carries 50/N ohm in its body, while the merged bank, like the schematic's single instance, carries 50 ohm. The rf bench's S-parameter and noise decks at tt, run again outside the project on a scratch copy of the kit's models_fet.spice with rbodymod = 0, read the same on both netlists to four digits (S21 15.0689 dB, S11 -21.4420 dB, NF 2.4687 dB), against merged less finger by finger of -0.1158 dB, +0.6297 dB and +0.0906 dB with the kit as it is. The finger-by-finger netlist sits within 0.001 dB of the run without the body network, so the merged one is the pessimistic of the two, by 0.12 dB in S21 and 0.09 dB in NF at tt.
- Threshold shift. The kit's subcircuit computes delvto from the corner's swx_vth through factors in 1/l, 1/w and 1/(w l) of the instance, so a 2 um finger and a 420 um bank get different shifts. swx_vth is zero at tt and non-zero at ss and ff. The merged bank takes the shift of its whole W, as the schematic's instance (w=420 nf=210 for M1) does. At ss_hot with both parts at code 4 and rbodymod = 0, the merged netlist still reads S21 +0.067 dB, S11 -0.148 dB and NF -0.017 dB from the fingers, with the gate bias 6.3 mV lower, and the same 6.3 mV with the kit as it is. With the kit as it is, the two terms add to -0.091 dB, +0.363 dB and +0.095 dB at code 4.

- The clamp. A run of esd_rfin at tt (1.33 A into VDD for 100 ns) with all six leaves merged had not finished after 18 minutes in the CI run of commit 19a8b34, which was then stopped, while the same deck took 28 s with Magic's finger-by-finger netlists, 2.2 s with the merged ones on the scratch kit with rbodymod = 0, and 2.9 s with the merged ones but the clamp's 74 fingers kept (a scratch copy of the deck, one thread each, outside the project). The last two read a clamp path of 6.811 and 6.805 V, the finger-by-finger netlists 6.805 V. The shunt's 64 fingers carry the pulse, and with them merged their body current flows through one 50 ohm network instead of 64 in parallel, which the solver follows in very small steps. komet_lna/merge.py therefore keeps the clamp finger by finger (KEPT), and `signoff sim signoff/komet_lna.toml esd_rfin --corner tt` takes 17 s, the leaves' extraction included.

The tone gain and the tester readings follow S21 (merged lower by 0.115 dB at tt). The tone-gain difference that the issue measured outside the project on commit 3d78b84 was 0.057 dB; the tree has changed since (the isosub islands, the decoupling's via4 and the core's wiring), and 3d78b84 was not run again, so the two figures are not compared here. Power moves 0.17 mW at ss_hot with the threshold shift, the mu-factors stay inside their bound, and the VDD peak of the esd bench, where the clamp keeps its fingers, is the same on both. G* was regenerated from the merged netlists (`make typical`, 14.969 dB), so that the trim aims at the typical gain of the netlist that is signed off.

13.4 Magic's DRC of the core
----------------------------

In the CI run of commit 3d78b84, Magic's DRC of the flattened core exited with -11 after 69 warnings "Cell flat_layout boundary was redefined". The 27 boundary shapes (GDS 235/4) in the core were the FIXED_BBOX properties that the kit's device generators give each device cell; 75 more had been flattened. layout/lna_amp.tcl, lna_buffer.tcl, lna_decap.tcl, lna_esd_clamp.tcl and lna_trim_dac.tcl now remove the property before `gds write`, the GDS holds no 235/4 shape, and a KLayout XOR of every other layer against the former GDS is empty. The warnings are gone, but the crash is not. With the same GDS each time, `signoff run signoff/lna_core.toml` crashed in 2 of 3 runs made while `make compare` ran on five other cores (tree of commit d342457) and in 2 of the 3 CI runs of commits 19a8b34, 8ec3293 and 51a6835 (the first was stopped by hand after the core's configuration had ended, because its esd_rfin runs with the clamp merged had not finished, Section 13.3), and `signoff run signoff/lna_core.toml --only drc` in 5 of 11 runs: 9 crashes in 17 runs.

Core dumps of four crashing runs (gdb on Magic 8.3.629, which carries its debug information) put the fault in DBSrPaintArea called from drcTile (DRCbasic.c, line 1135), on the same edge each time: the decoupling's VSS rail and MIM bottom-plate sheet, metal3 over 3 um wide, facing out at x 253.12 um from y 0.16 to 168.84 um, where the cap1 plane beside it is cut into strips by the MIM units. On that edge the met3.3d wide-spacing trigger leaves a list of one rectangle, the capm.11 trigger then finds ten, and the capm.11 rule reads the first list with the second count, so it searches a rectangle built from memory past the list's end (its top was -1876587095 in one dump). Whether that rectangle crashes depends on what the memory holds, which differs from run to run. Every run that finished was clean, the layout is legal, and a crash of the same kind is open at Magic's maintainer (RTimothyEdwards/magic issue 398, a crash in DBSrPaintArea from areaCheck with a MIM cap in sky130). The crash is Magic's, and the pending row lna_core:drc, whose reason starts with 'tool:', says what was seen. No own check stands in for a DRC; the core's LVS and every leaf's own DRC and LVS still run in every CI run.

The CI run of commit e6c7c93 crashed as well (10 of 18). With the two mode leaves placed, the core's configuration ran eleven times on the grown core, and Magic's DRC crashed in one of them (a run made beside other sign-off runs) and finished clean in the other ten, the three CI runs of this change among them (Section 14.4).

13.5 Mismatch on both netlists
------------------------------

The trim row's 30 fixed mismatch samples at tt were run once on each netlist, on the tree of commit d342457 (`signoff sim signoff/komet_lna.toml trim --corner tt --samples 30`, 53 s, and the same with benches/compare.toml, 4 min 1 s, eight runs in parallel each).

.. list-table::
   :header-rows: 1

   * - Netlist
     - Gain after trim less typical (dB)
     - Gain at code 5 less typical, before trim (dB)
     - Codes chosen
   * - merged
     - -0.130 to +0.146, sigma 0.079
     - -0.312 to +0.255, sigma 0.143
     - 4 to 6
   * - finger by finger
     - -0.271 to +0.041, sigma 0.090
     - -0.271 to +0.212, sigma 0.129
     - 4 to 5

The spreads before trim agree within what 30 samples can tell (a sigma from 30 samples is uncertain by about 13%), and the draws are not paired, because the two netlists hold different instances. The finger-by-finger parts read about 0.12 dB over G*, which comes from the merged netlist, so they trim to lower codes and their errors sit lower. Both are inside the 1.0 dB limit.

13.6 Sign-off time
------------------

The CI run of commit 8ec3293 (`bash .ci/run` in a fresh clone with an empty HOME, 8 cores, nothing else running) took 5 min 16 s, tests and layouts included, against 64 minutes and a time-out for commit 3d78b84, and the CI run of commit 51a6835, which changed only documents, plots and records, took 4 min 52 s with every configuration at SIGNOFF PASS, the core's included, because Magic's DRC finished that time. The configurations run side by side; the seconds of each configuration's checks, from its report, are below. The slowest single bench run was the rf bench at ff_cold, about 57 s from its first file to its last (the rf runs of both macro configurations took 51 to 57 s each, the tran and linearity runs at tt about 51 s), and the rf bench at ss_cold, 60 s, in the run of commit 51a6835, under a third of signoff's 30-minute time-out. The esd_rfin runs, which with the clamp merged had not finished after 18 minutes, took 2.5 to 3.4 s each in the run of commit 51a6835.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Verdict
     - Seconds of its checks
   * - signoff/komet_lna.toml
     - SIGNOFF PASS
     - 213 (spec 175, faults 38)
   * - signoff/komet_lna_crossings.toml
     - SIGNOFF PASS
     - 86
   * - signoff/lna_core.toml
     - SIGNOFF OPEN (Magic's DRC crashed, Section 13.4)
     - 172 (DRC 48, LVS 29, extraction 27, spec 41, faults 27)
   * - signoff/lna_decap.toml
     - SIGNOFF PASS
     - 96
   * - signoff/lna_amp.toml
     - SIGNOFF PASS
     - 56
   * - signoff/lna_trim_dac.toml
     - SIGNOFF PASS
     - 44
   * - signoff/lna_esd_clamp.toml
     - SIGNOFF PASS
     - 37
   * - signoff/lna_buffer.toml
     - SIGNOFF PASS
     - 29
   * - signoff/lna_esd_diodes.toml
     - SIGNOFF PASS
     - 25

13.7 Failures on the way
------------------------

Each failure met while the sign-off was brought inside its time is listed with its cause and fix.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause and fix
   * - CI timed out after 64 minutes (commit 3d78b84)
     - 1285 MOS fingers in the six leaves; the macro simulates them merged into banks (Section 13.1).
   * - esd_rfin at tt, ss_cold and ss_hot had not finished after 18 minutes with all leaves merged
     - the clamp's 64 shunt fingers shared one 50 ohm body network; the clamp keeps its fingers (Section 13.3).
   * - Magic's DRC of the core exited with -11 after "boundary was redefined" warnings
     - the generator cells' FIXED_BBOX shapes caused the warnings and were removed; the crash stayed, and is Magic's own (Section 13.4, 'tool:' row).
   * - merged figures 0.12 dB under the finger-by-finger ones in S21 at tt
     - the kit's body network of 50 ohm an instance, stated, not removed (Section 13.3); G* regenerated from the merged netlists.


14. Low-gain and power-down modes
=================================

The macro has two static CMOS mode pins, EN and LOWGAIN, each buffered by one inverter pair in the drawn leaf lna_mode. With EN low the bias is cut off and the macro draws leakage alone. With EN high and LOWGAIN high, M1 is cut off at its cascode and a switched path in the drawn leaf lna_lowgain carries the signal from M1's gate to the follower and sets the input match. The production trim is done in high gain, and the same code serves both modes.

14.1 Technique
--------------

Three techniques were built as first-cut transistors and simulated at tt, 25 C, 1.80 V and code 5 on the schematic leaves, in scratch copies of the project outside its benches. The first two are the candidates of the architecture's Section 9. The third was built after the first two had shown where each falls short. The figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure (schematic, tt, code 5)
     - Passive bypass: RFIN to DRAIN through a switched 5.9 pF, gate shunted by 10.3 pF, DRAIN shunted by 50 ohm, M1's current steered from CASN to VDD
     - Steering: M1's current steered from CASN to VDD by a second cascode of 360 um, switched path from GATE to DRAIN
     - M1 cut off at its cascode, replica held by a stand-in diode, switched path from GATE to DRAIN with a gate shunt (chosen)
   * - Low-gain S21 at 2.44 GHz
     - -6.95 dB
     - -6.66 dB
     - -6.41 dB
   * - Low-gain S11, worst of 2.40 to 2.48 GHz
     - -14.1 dB
     - -21.8 dB
     - -13.3 dB
   * - Low-gain input P1dB at 2.44 GHz
     - +4.5 dBm
     - +3.7 dBm (+1.4 dBm at ss, 1.62 V, -40 C)
     - +4.4 dBm
   * - M1's gate-source swing at +3 dBm
     - 0.12 V peak
     - 0.51 V peak, and M1 rectifies
     - 0.68 V peak with no current in M1
   * - Low-gain NF
     - 10.7 dB
     - 12.2 dB
     - 12.0 dB
   * - Low-gain supply power, small signal
     - 21.3 mW
     - 21.8 mW (52 mW at +3 dBm)
     - 7.6 mW (7.7 mW at +3 dBm)
   * - High-gain S21 less the same without the mode circuit
     - -0.03 dB
     - -0.15 dB
     - -0.10 dB
   * - High-gain NF less the same without the mode circuit
     - +0.09 dB
     - +0.08 dB
     - +0.04 dB
   * - Capacitance added on RFIN in high gain
     - 19.9 fF
     - none
     - none
   * - Series switch on-resistance over a +3 dBm cycle, ss, 1.62 V, -40 C
     - 1.53 times its resting value
     - 1.26 times
     - see Section 14.4
   * - Drawn leaves changed
     - lna_amp gains a CASN port
     - lna_amp gains a CASN port
     - none

The last column comes from the project's own benches (benches/lowgain.py and benches/stab.sp, `signoff sim --schematic` at tt), the first two from scratch decks of the same fixtures. The chosen technique is the third. The steering technique leaves M1 biased with a gate-source swing of 0.5 V at +3 dBm, so M1 rectifies and the supply power more than doubles under a strong signal, which the architecture's hazard list rules out. The passive bypass meets that hazard and has the lowest noise figure, but it puts a switch and 5.9 pF on RFIN at the limit of the 20 fF budget before any wiring, routes RFIN across the core to DRAIN, needs 13 MIM units of 27 um, and draws 21.3 mW because M1's current rises with its Vds once it is steered. The chosen technique cuts M1 off instead: lna_mode takes ICAS to VSS, so M2 and the replica's cascode carry no current, and a diode of the replica's size takes ICORE in the replica's place, so the gate bias and RFIN stay within 15 mV of their high-gain level. M1's gate then swings with no current behind it. The path from GATE to DRAIN supplies the real part of the input match that M1's gm gave. Its two 3.6 pF blocks keep the path's own susceptance off the gate, because the 0.9 pF of M1's gate in triode already leaves less than the match needs: with 1.8 pF blocks S11 was -10.4 dB, and the 420 ohm gate shunt adds the conductance that the path alone cannot give through the tank's 116 ohm. Nothing is added on RFIN, and no drawn leaf but the two new ones changes. Low-gain NF misses its 10 dB budget line by 2 dB in every technique that was tried; it is printed, and the load and the path's resistors dominate it.

14.2 Power-down
---------------

With EN low, lna_mode opens the reference switch between the IREF pin and the DAC, pulls the DAC's mirror gate line and ICORE to VDD and takes ICAS and IBUF to VSS. Every DAC unit then has no gate drive, M2 and the replica's cascode are off, and the follower's sink is off. The gate and RFIN go to VDD through the 12.9 kohm bias resistor, not to VSS as the architecture first assumed. With RFIN pulled low instead, the protection pfet leaked 4.5 uA at ff, 1.98 V and 85 C through its channel, and with ICORE and ICAS both left open, the cascode gate discharged through its own diode in subthreshold and M1 and M2 still drew 5 uA 36 us after EN fell (scratch runs of the schematic macro at ff_hot). The LOWGAIN path is gated by EN, so that LG is low in power-down whatever LOWGAIN does.

The powerdown bench holds the part at code 15 with LOWGAIN high and lets EN fall at 1 us, and takes the supply current over the last 5 us of a 40 us run. Its reference sink is an nfet mirror, as in the radio, because an ideal 20 uA sink drove the IREF pin below VSS and forced its current through the open switch (24 uA in the first run). The supply current was 0.28 uA at ff, 1.98 V and 85 C (schematic leaves of the modes, the others extracted). Of it, the DAC's pfets with no gate drive took 148 nA, lna_mode's gates 109 nA, the clamp 8 nA and M1 and M2 8 nA (a scratch run with a 0 V source in each leaf's VDD). The decoupling's gate tunnelling is not in the kit's cards. Its estimate of 1.5e-8 A/cm2 over 5182 um2 (Section 10.1) adds 0.8 pA, which the bench adds to its figure by hand.

Wake-up from an EN edge is read by the wake bench: a -30 dBm tone in windows of 9.8 ns every 0.5 us after the edge, with the 47 pF block. The gate starts from VDD and falls to its bias through the 12.9 kohm resistor, so wake-up is the same 0.61 us time constant as the architecture's discharged gate, from the other side. It read 3.0 us at tt and 3.5 us at ss_cold (schematic).

14.3 LOWGAIN edges
------------------

The lowgain_edges bench reads a -30 dBm tone in windows after each LOWGAIN edge, at code 5 with the 22 pF block. Into low gain the tone is within 0.5 dB of its final value at the first window (0.25 us), because M1's current stops as soon as the cascode gate falls. Back into high gain it took 1.0 to 1.5 us at tt, ss_cold, ss_hot and ff_cold (schematic), over the architecture's 1 us budget and under the 2 us row. The replica's cascode gate needs 0.13 us to rise again on ICAS's 40 uA into Cb, and in that time ICORE charges the replica's 1.8 pF towards VDD once the stand-in diode is switched off. The gate follows through the 12.9 kohm bias resistor and comes back with its 0.28 us time constant, so the tone first overshoots by 1.4 dB. The high-gain tone after the round trip read within 0.003 dB of before at every corner that was run.

14.4 Layout of the modes
------------------------

Both mode leaves are drawn by their own Magic scripts and signed off alone (signoff/lna_mode.toml and signoff/lna_lowgain.toml, zero DRC errors in both decks and an LVS match). lna_mode (33.5 x 12.1 um) holds its pfets in a row under the VDD rail and its nfets on the VSS rail with a metal2 channel between them, the reference switch at the DAC's end and the stand-in diode and its switch in an extension at the other end. It lies 2 um under the DAC, mirrored so that its rails face the DAC, with IREFI, ICORE, ICAS, IBUF and VDD taken up over the DAC on metal4. Its own row holds the reference switch's drop at 20 uA, 11.7 to 25.5 mV against 50 mV. lna_lowgain (64.9 x 71.9 um) holds the two 3.6 pF blocks as two MIM columns over one row of devices, and stands 4 um above the amplifier, mirrored, so that its GATE and DRAIN pins face the amplifier's. GATE and DRAIN reach the amplifier's pins on metal5, which nothing else uses there, and LG runs from lna_mode along the gap under the DAC and up the core's west edge. The core grew to 259.1 x 215.5 um. Its extracted wiring (cells/lna_core_wiring.sp) now puts 14.6 fF on GATE, 7.0 fF on DRAIN and 32.6 fF on LG.

The low-gain path's series switch is held by the leaf's own row at ss, 1.62 V and -40 C: its on-resistance over a +3 dBm cycle rose to 1.58 times its resting value of 39.6 ohm (signoff/lna_lowgain.toml, extracted), against twice.

14.5 Cost in high gain
----------------------

On the schematic the low-gain path cost 0.10 dB of S21 and 0.04 dB of NF at tt. Drawn, it cost more: the tone gain at code 5 fell from 14.91 to 14.11 dB at tt, S11 from -20.8 to -15.4 dB and NF rose from 2.56 to 2.75 dB (rf, tran and model benches at tt on the extracted leaves, before and after the leaf was placed, and the CI run of commit a36977e). Each block's bottom plate carries about 34 fF to VSS, which the 3.6 pF in series passes on to GATE and DRAIN, and the metal5 route adds 12.8 fF to GATE, so the gate resonated lower with Lg. Cex was cut from 12 to 7 um a side (0.29 to 0.10 pF) to bring the input back to 2.44 GHz. On the extracted macro at tt and code 5 the scratch sweep of Cex read as below, and the drawn Cex of 7 um gave S21 14.92 dB, S11 -21.7 dB and NF 2.43 dB after trim (rf bench at tt), which is the high-gain performance from before the leaf.

.. list-table::
   :header-rows: 1

   * - Cex side
     - High-gain S21
     - High-gain S11
     - High-gain NF
     - Low-gain S11
   * - 12 um
     - 14.16 dB
     - -15.4 dB
     - 2.75 dB
     - -8.6 dB
   * - 10 um
     - 14.50 dB
     - -18.6 dB
     - 2.59 dB
     - -10.2 dB
   * - 8 um
     - 14.78 dB
     - -21.1 dB
     - 2.48 dB
     - -11.8 dB
   * - 7 um
     - 14.89 dB
     - -21.6 dB
     - 2.44 dB
     - -12.6 dB

The model's core block carries the switched-off path as well (komet_lna/blocks.py), so the model agrees with the transistors (0.03 dB of S21 at tt, against 0.80 dB without it), and G* was regenerated from it, 14.95 dB.

14.6 Low-gain match
-------------------

The low-gain S11 row is held at -8 dB, with -12 dB as the architecture's typical budget. The path's own resistance cannot raise the input's real part enough while the gate carries much capacitance, because M1 in triode carries more than in saturation. The attempts are recorded below, each simulated at tt unless a corner is named.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Low-gain S11, worst of 2.40 to 2.48 GHz
     - Low-gain S21
   * - 1. Blocks of 1.8 pF, no gate shunt (schematic)
     - -10.4 dB
     - -5.6 dB
   * - 2. Blocks of 3.6 pF and a 420 ohm gate shunt (schematic)
     - -13.3 dB
     - -6.4 dB
   * - 2, drawn and extracted, Cex 12 um (CI run of commit a36977e)
     - -8.6 dB at tt, -7.7 dB at ss_cold, the row missed at ss_cold and ss_hot
     - -7.6 dB
   * - 3. One or two more 30 um units on each block, a gate shunt of 100 to 200 ohm, or one or three path resistors (the extracted netlist of attempt 2 with the changes written into its lna_lowgain subcircuit, scratch runs)
     - -8.3 to -8.8 dB
     - -7.6 to -9.6 dB
   * - 4. Cex cut to 7 um (Section 14.5), drawn and extracted
     - -12.6 dB at tt (scratch run), -11.6 dB at ss_cold (lowgain bench)
     - -6.8 dB

The extracted gate carried 1.25 pF in low gain with Cex at 12 um, against 0.93 pF on the schematic, because the amplifier's own gate wiring (185 fF) and the low-gain leaf's bottom plates and route come in. Attempt 3 showed that the path and the gate shunt cannot make up for that susceptance, and attempt 4 removes it at its cause, which the high-gain match needed as well.

14.7 The modes at the five corners
----------------------------------

The figures below come from the CI run of commit 270b4a0 (`bash .ci/run` in a fresh clone with an empty HOME, 7 min 30 s on 8 cores), every leaf extracted, and the CI run of commit 7926df1 (7 min 37 s) gave the same, at the code that the trim returns in high gain. Power-down current is taken at 1.98 V and 85 C on each corner's process.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Trim code
     - 5
     - 4
     - 4
     - 9
     - 9
   * - Gain step (dB)
     - 21.68
     - 22.24
     - 21.64
     - 22.15
     - 21.95
   * - Low-gain S21 (dB)
     - -6.76
     - -6.60
     - -7.47
     - -6.43
     - -7.09
   * - Low-gain S11, worst in band (dB)
     - -12.9
     - -11.6
     - -12.1
     - -12.8
     - -13.4
   * - Low-gain input P1dB (dBm)
     - +4.61
     - +4.41
     - +4.65
     - +4.41
     - +4.76
   * - Low-gain NF (dB)
     - 12.2
     - 11.2
     - 13.8
     - 10.8
     - 13.1
   * - Low-gain supply power (mW)
     - 7.68
     - 6.80
     - 6.75
     - 8.64
     - 8.67
   * - RFIN DC level, high and low gain (V)
     - 0.824, 0.807
     - 0.874, 0.858
     - 0.815, 0.807
     - 0.857, 0.826
     - 0.826, 0.804
   * - Low-gain least mu above 100 MHz, 1 ohm feed and package
     - 1.023, 1.022
     - 1.025, 1.025
     - 1.032, 1.031
     - 1.016, 1.015
     - 1.019, 1.018
   * - Settling after a LOWGAIN edge, into low and into high gain (us)
     - 0.25, 1.5
     - 0.25, 1.5
     - 0.25, 1.5
     - 0.25, 1.0
     - 0.25, 1.0
   * - High-gain tone after a round trip less before (dB)
     - +0.0001
     - +0.0018
     - +0.0034
     - -0.0014
     - +0.0003
   * - Power-down supply current (uA)
     - 0.056
     - 0.018
     - 0.018
     - 0.280
     - 0.280
   * - Wake-up from EN, 47 pF (us)
     - 3.5
     - 3.5
     - 3.5
     - 3.0
     - 3.0

Every row is met. Three budget lines of the architecture are missed while their rows hold: low-gain NF is 10.8 to 13.8 dB against 10 dB, because the path's 50 ohm and the tank's loss sit ahead of the follower; settling back into high gain takes 1.5 us against 1 us (Section 14.3); and the power-down current at ff is 0.28 uA against 0.2 uA for the leaves other than the clamp and the decoupling, mostly the DAC's pfets with no gate drive (148 nA) and lna_mode's gates (109 nA). The RFIN DC level stays in 0.6 to 1.0 V in both gains, so neither junction conducts below +5 dBm.

The RFIN estimate (esd_rfin, printed) reads 12.2 to 37.2 V in the same run. Its ff_cold figure rose from 34.2 V in the CI run of commit e6c7c93, while the other corners moved by less than 0.1 V. At ff_cold the clamp path is far outside the kit's card range (Section 11.2), and the cause of the 3 V was not isolated. The low-gain path's switches are bounded by the same figure, as the bench states.

14.8 Crossings in low gain
--------------------------

The crossings of `make crossings` were run once in low gain, with the lowgain and stab benches (`make crossings CROSSING_BENCHES="lowgain stab"`, on commit 270b4a0's tree, every leaf extracted). Every bench ran at every crossing, and every figure stays inside the rows of the five corners.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code
     - Gain step (dB)
     - Low-gain S11 (dB)
     - Low-gain P1dB (dBm)
     - Low-gain NF (dB)
     - Low-gain power (mW)
     - Low-gain least mu above 100 MHz
   * - ss, 1.98 V, -40 C
     - 4
     - 22.22
     - -11.5
     - +4.52
     - 10.9
     - 8.59
     - 1.025
   * - ff, 1.62 V, 85 C
     - 9
     - 21.87
     - -13.5
     - +4.58
     - 13.4
     - 6.87
     - 1.019
   * - ss, res and cap low, -40 C
     - 15
     - 22.62
     - -12.6
     - +4.70
     - 11.4
     - 7.15
     - 1.016
   * - ss, res and cap low, 85 C
     - 15
     - 21.98
     - -13.2
     - +4.92
     - 14.1
     - 7.10
     - 1.020
   * - ff, res and cap high, -40 C
     - 2
     - 21.56
     - -12.0
     - +4.08
     - 10.5
     - 8.36
     - 1.024
   * - ff, res and cap high, 85 C
     - 2
     - 21.35
     - -12.1
     - +4.45
     - 12.9
     - 8.40
     - 1.030

The high-gain least mu above 100 MHz of the same stab runs is 1.016 to 1.029.

14.9 Failures on the way
------------------------

Each failure met while the modes were built is listed with its cause and fix.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause and fix
   * - Power-down current of 24 uA in the first run
     - the bench's ideal 20 uA sink drove IREF below VSS and turned the cut-off switch on from its source; the power-down and wake benches sink the reference through an nfet mirror, as the radio does.
   * - 4.5 uA in power-down with ICORE pulled to VSS
     - the protection pfet's channel leaks with RFIN low at ff, 1.98 V and 85 C; ICORE, and with it the gate and RFIN, is pulled to VDD instead.
   * - 5 uA still drawn 36 us after EN fell, with the bias lines left open
     - the cascode gate discharged through its own diode in subthreshold; ICAS is taken to VSS in power-down.
   * - RFIN at 1.59 V in low gain at ss_cold
     - the stand-in diode's switch sat at ICORE's 0.86 V with no overdrive at 1.62 V and -40 C; the switch moved under the diode's source, whose channel sits at VSS.
   * - The passive-bypass candidate drew 15 uA through its channel bias divider whenever LG and LGB differed, power-down included
     - recorded in the comparison (Section 14.1); the chosen technique has no divider, and LGB was dropped from lna_mode.
   * - The core's LVS found the low-gain leaf's GATE, DRAIN and LG unconnected, while DRC passed
     - in Magic, metal painted over a via replaces the via, and a via area smaller than one cut and its border writes no cut; the core's routes paint every metal before the vias, and each via area holds one cut.
   * - High-gain S21 0.8 dB low and the model 0.80 dB off after the low-gain leaf was placed
     - the blocks' bottom plates and the GATE route load the gate; Cex cut to 7 um re-centres the match, and the model's core block carries the switched-off path (Section 14.5).
   * - Low-gain S11 -7.7 dB at ss_cold on the drawn macro (CI run of commit a36977e)
     - the extracted gate carried 1.25 pF in low gain; the same Cex cut gives -11.6 dB (Section 14.6).
   * - The linearity bench stopped with "a product stands 10.9 dB above the numerical floor" after the low-gain leaf was placed
     - the numerical floor now reads about 103 dB under the tones at every level instead of near -150 dBm; the floor is compared with each level's own products (22 dB at the least), not the highest floor with the lowest product.

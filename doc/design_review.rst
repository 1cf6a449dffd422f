===========================
komet-lna design review
===========================

1. Plan review
==============

The plan was reviewed before design work by reading and hand calculation. Each finding below has its failing case, its severity, the fix taken into the plan and the bench, row or test that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 1 nF bench DC block charges through the 10 kohm gate resistor with a 10.5 us time constant, so the gate is still low when the tone starts and tone gain and power read far too low.
     - serious
     - 22 pF DC block in every bench (tau 0.23 us with 10 kohm), tone from 3 us after the ramp, application block of 47 pF or less, tester waits 10 tau after a code change.
     - tran.gain_db and tran.power_mw at tt, rf.tran_gain_db at every corner
   * - R2
     - VCAS taken from VDD moves the Vds of M1 with supply while the diode replica's Vds stays, an error of 0.35 to 0.7 dB that the trim at 1.80 V cannot see.
     - serious
     - VCAS is an M2 replica diode over 10 kohm fed by ICAS (40 uA), and the replica is cascoded by its own M2 replica, so its Vds equals that of M1. DAC units and buffer sink have L of 0.5 um or more.
     - trim.gain_error_db at ss_cold, ss_hot (1.62 V), ff_cold, ff_hot (1.98 V)
   * - R3
     - A fixed G* of 14.0 dB leaves the typical part with its own residual and pushes the fast corners to the coarse low codes.
     - serious
     - G* is the typical S21 at code 5, 25 C and 1.80 V (stored in komet_lna/typical_gain.py). Tester codes 1 and 12.
     - trim.gain_error_db at every corner, gain_trim_error_mismatch (30 seeds at tt), trim.spread_db printed
   * - R4
     - The 1:40 buffer sink mirror with no gate filter copies diode and DAC noise into the output with a power gain near 1000.
     - serious
     - RC filter on the sink gate (res_high_po 23 kohm, MIM 2.4 pF).
     - rf.nf_db at every corner; bias paths are 0.010 of the noise factor at tt (design notes, Section 2)
   * - R5
     - A clamp sized for 2.9 V at tt reaches 3.4 to 3.6 V at ss_hot.
     - serious
     - Clamp sized at ss_hot (2.68 V on its own, 2.93 V with the estimated 0.5 ohm of rails), leakage checked at ff and 85 C.
     - esd.vdd_peak_v at every corner, powerup.clamp_leak_ua at 1.98 V and 85 C
   * - R6
     - A 1 ohm supply in the esd bench shunts the pulse, and an ideal IREF sink with no supply pulls VDD negative.
     - moderate
     - The esd bench has no supply source, IREF is held by a 0 A sink with a 1 Gohm bleed, TRIM pins are tied low through 1 kohm, and the clamp's share of the pulse is printed. The planted fault with the clamp gate held low is not built yet.
     - esd bench; the fault is listed in signoff/pending
   * - R7
     - The trim accepted equal readings, an unsettled code-12 reading and a dead part.
     - moderate
     - The procedure refuses a step outside 0.5 to 2 times the stored step and a G* that no code reaches within half a step.
     - tests/test_trim.py (equal, falling, x0.1 and x10 steps, unreachable targets at both ends, both orders, missing and garbled readings)
   * - R8
     - The S21 budget left out the typical drift from 25 to 85 C.
     - moderate
     - Drift budgeted, G* raised. The circuit's G* is 15.49 dB and its after-trim S21 at ss_hot is 14.88 dB.
     - rf.s21_db at every corner
   * - R9
     - The noise terms did not add up, left out the load, and named the wrong worst corner.
     - moderate
     - Load and buffer budgeted, worst case at ff_hot and low codes.
     - rf.nf_db at ff_hot and ff_cold; NF at code 0 at ff_hot is 3.59 dB with the leaves extracted (design notes, Section 5)
   * - R10
     - Fingers contacted at one end give 2 to 4 ohm of gate resistance that neither the models nor a capacitance-only extraction simulate.
     - moderate
     - M1 fingers of 2 um contacted at both ends, and Rg placed in the macro in series with GATE. The drawn fingers give 0.57 ohm with their end contacts, which the first estimate (0.27 ohm, poly alone) left out.
     - rf.nf_db; tests/test_gate_resistance.py computes Rg from the drawn fingers of layout/lna_amp.tcl and the kit's poly and contact resistances (0.57 ohm, with two contacts at each finger end)

2. Second review
================

A second reading of the plan gave four more cases. Each was run as the shortest simulation that shows it, where one exists.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - #
     - Failing case
     - State
     - Fix or reason
     - Covered by
   * - S1
     - The 0.3 V margin of the VDD peak equals 0.6 ohm of clamp rail, finger and contact metal, which a capacitance-only extraction never shows.
     - fixed
     - The macro carries 0.395 and 0.389 ohm computed from the drawn clamp, and the clamp was widened to 64 fingers for 3.0 V at ss_hot (2.96 V, extracted clamp).
     - esd.vdd_peak_v; design notes, Section 6
   * - S2
     - Five leaves drawn apart and joined only by estimated wire loads never make a placeable core, and a long DRAIN wire detunes the load unseen.
     - fixed
     - layout/lna_core.tcl places and wires the five drawn leaves as one core (DRC and LVS clean in signoff/lna_core.toml), and komet_lna/wiring.py writes the core's extracted inter-block capacitance into cells/lna_core_wiring.sp, which the macro includes in place of the estimates. The amp's DRAIN and the buffer's IN sit side by side (2.2 fF of core wiring on DRAIN).
     - signoff/lna_core.toml (core_s21 row, planted fault core_ibuf_via); every row of signoff/komet_lna.toml
   * - S3
     - A trim that fits a shape taken at the part's own corner passes in CI while the tester, which knows no process, picks another code.
     - fixed
     - The trim stores one typical shape and G* (komet_lna/typical_gain.py, generated at tt, 25 C, 1.80 V) and uses them unchanged at every corner, in the benches and on the tester.
     - trim.gain_error_db at every corner, tests/test_trim.py
   * - S4
     - The RF input protection can shrink to nothing and still pass every row, because no bench pulses RFIN.
     - open, listed
     - The esd_rfin bench simulates the clamp path at the 1.33 A of a 2 kV HBM pulse and adds a lower bound of the junction drop from the drawn junctions. M1's gate-source was estimated at 10.9 to 38.3 V over the corners against a 4.15 V oxide limit, and at 12.2 to 39.5 V once the tap side of each junction and the metal were counted (L3 below). Of three recorded attempts, a five times wider clamp with a three times wider pfet junction brings the lower bound to 4.07 V, which cannot show the limit met without a junction model at ESD currents (design notes, Sections 7 and 7.1).
     - esd_rfin bench; signoff/pending row rfin_esd

3. Review of the first circuit
==============================

The first circuit was read as netlists and waveforms, its benches were run at crossings outside the five corners, and its Python and benches were read for measurement faults. Each case below is listed with what was done and the run or test that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - #
     - Failing case
     - State
     - Fix or reason
     - Covered by
   * - C1
     - At ss transistors with res and cap low the trim predicted 15.23 dB at code 15, under G* of 15.49 dB, and refused the part, so the rf and trim rows had no figure there.
     - fixed
     - Two attempts at more reach above code 5 (RS 14 kohm, Rf 1.5 times) moved it by 0.07 dB at most, because the feedback and the match, not M1's headroom, flatten gain at high current. The refusal is now tied to the predicted residual (0.50 dB, the 1.0 dB limit less the budget's other terms), beyond an end code and, since the review of the drawn macro (K4), between codes as well. Both parts trim to code 15, with errors of -0.38 and -0.69 dB (schematic). The reach stays under the 1.56 dB budget line (design notes, Section 1.11).
     - signoff/komet_lna_crossings.toml in CI; tests/test_trim.py (residual boundary at both ends and both orders, the slow part itself)
   * - T1
     - mu_min was deck arithmetic that no test covered, and its minimum sat at 10 MHz, so deleting the feedback term changed nothing.
     - fixed
     - The stab deck writes its S-parameters, and benches/stab_mu.py computes mu with the tested measure.mu_factor, printing the least mu over the sweep and above 100 MHz.
     - stab bench; tests/test_stab_mu.py (known mu, the feedback term, worst code in either file, missing and garbled files)
   * - T2
     - The tone gain and power arithmetic of the tran bench had no known-answer test, and the 2 ns step read 0.11 dB low.
     - fixed
     - The bench's own control block is run on a 6 dB and a 12 dB matched pad and a resistive supply load. Breakpoints every 10 ps bound the step over the tone.
     - tests/test_tran_measure.py; tran.gain_db 15.45 dB at tt (schematic)
   * - T3
     - The lossless replacement of the junctions also removed their leakage and moved the bias, so the penalty read -0.04 dB at ff_hot.
     - fixed
     - A DC sink equal to the leakage stands beside the capacitor, and the bench fails if the two gate biases differ by more than 1 mV (0.30 mV at ff_hot).
     - rf bench (lossless_bias_shift_mv)
   * - T4
     - The trim accepted `12=1_6.68`, full-width digits and non-ASCII digit codes, and one test checked a shape the test file itself defined.
     - fixed
     - ASCII patterns for codes and readings; the test that could not fail was dropped.
     - tests/test_trim.py (each refusal on both codes, and on the command line)
   * - T5
     - The VDD peak margin rested on an estimated 0.25 ohm on each clamp rail.
     - fixed
     - 0.395 and 0.389 ohm computed from the drawn clamp with the kit's high contact values are in the macro. The clamp was widened from 60 to 64 fingers to hold 3.0 V at ss_hot.
     - esd.vdd_peak_v on the extracted clamp; signoff/lna_esd_clamp.toml; planted fault clamp_gate_low
   * - T6
     - A 1.33 A RFIN pulse reads 44 V in the kit's junction model.
     - open, listed
     - No compact model of the kit gives a junction's voltage at an ampere. The esd_rfin bench simulates the clamp path at the RFIN current and adds a junction drop estimated from the drawn geometry, against the oxide limit in the design notes.
     - esd_rfin bench; signoff/pending row rfin_esd

4. Review of the model
======================

The model, its block runs, its bench and their tests were read by a reviewer who had no part in them, with scratch runs of the fixture and the macro at tt and at ss, 85 C. The reviewer confirmed that the model and the transistors agree within 0.0001 dB in S21 and NF at tt when the supply feed is ideal, and reported the cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - #
     - Failing case
     - State
     - Fix or reason
     - Covered by
   * - M1
     - An inductor line with its own Q (Ld with q=5) was read with the file's default Q of 10. The transistors then read S21 1.2 dB and S11 1.6 dB lower than the model, while the model's NF moved 0.07 dB, so the NF agreement row still passed and the model's own rows judged a wrong model.
     - fixed
     - The macro reading refuses an inductor that sets anything but l (q, f0 or m). The model's S21 and S11 errors are now held by rows of the project, within 0.3 and 1.0 dB.
     - tests/test_blocks.py; model bench rows model_s21_agreement and model_s11_agreement
   * - M2
     - The model has no supply node. The benches feed VDD through 1 ohm, which couples the buffer's current into the tank's return, so the model reads S21 0.044 dB low and S11 0.25 dB high at tt, and the trim's G* from the model sits 0.044 dB under the transistors' typical gain.
     - kept
     - The coupling belongs to the bench's supply feed, not to a block. The errors are printed at every corner and held by the agreement rows, and the lower G* is in the design notes (Section 9.2).
     - model bench; design notes, Section 9.3
   * - M3
     - The macro reading refused legal SPICE: a + continuation line, blanks around =, a ; note, and c= on the pad capacitor.
     - fixed
     - Continuation lines are joined, notes dropped and blanks around = removed before the lines are matched.
     - tests/test_blocks.py
   * - M4
     - While M2 was examined, the VDD decoupling MIM that the architecture puts in lna_amp was found missing from the drawn macro, so VDD is held at RF only by the supply network.
     - open
     - Not drawn. The free area of the core holds about 10 pF of MIM (5400 um2 at 2 fF/um2), which would hold VDD near 10 ohm at 2.44 GHz behind a 1 nH bond wire, not near the 1 ohm that every bench feeds it through. The datasheet asks the chip's supply network for 1 ohm or less at 2.44 GHz (about 65 pF), which is the chip's decoupling, not the macro's.
     - datasheet, Section 3; design notes, Section 4

5. Review of the drawn macro
============================

The signed-off macro was run in a package model (design notes, Section 10), its GDS was measured for the ESD current paths and latch-up, and its Python was mutated against its tests. Each case is listed with what was done and the run or test that covers it now. The mutations of K1 to K5 and of bench.py were each applied to a scratch copy of the project, and each made the named test fail.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - #
     - Failing case
     - State
     - Fix or reason
     - Covered by
   * - P1
     - With VDD through 0.1 ohm and 1.0 nH and VSS through 0.2 nH, the least mu was 0.56 at 2.63 GHz (code 15) and S21 rose to 17.1 dB with S11 at -11.1 dB at tt (package bench, extracted leaves).
     - fixed
     - New leaf lna_decap, 57.9 to 61.0 pF with 0.474 ohm computed series resistance, placed beside the clamp's supply sheets. The macro carries 0.58 ohm with the core's route (first written as 0.63 ohm, Section 6, S4). The decoupling stands on an isosub island in the core, so LVS sees a slip that leaves the core's via4 onto its VSS rail out (Section 6, S2).
     - package rows package_mu (1.015 worst), package_s21 (14.39 dB), package_nf (3.20 dB), package_s11 (-16.4 dB) in signoff/komet_lna.toml, all met at the five corners in the CI run of commit 5fde682; signoff/lna_decap.toml; the planted fault decap_vss_via, caught by LVS in signoff/lna_core.toml
   * - L1
     - The PAD net was one 2.0 um metal3 bar with a 1 um pin, 665 mA per um at 1.33 A.
     - fixed
     - A metal3 and metal4 plate 19.45 um wide over both junctions, fed from both ends of the stripes, with the pin as the plate (68 mA per um, 959 via3 under the plate).
     - signoff/lna_esd_diodes.toml (DRC, LVS, 143.0 fF at ss_hot); design notes, Section 11.1
   * - L2
     - The junctions reached the clamp through two 3.0 um columns, 9 um of metal for 1.33 A.
     - fixed
     - The junction cell sits under the clamp and its metal3 collectors, 12.1 um wide a rail, run into the clamp's sheets (about 0.012 ohm a side).
     - signoff/lna_core.toml (DRC, LVS); design notes, Section 11.1
   * - L3
     - Single 0.17 um tap rings added 5.85 ohm (p+) and 1.85 ohm (n+) that the RFIN estimate left out.
     - fixed, still open as a limit
     - Every PAD stripe faces a tap stripe (268 p+ and 304 n+ tap cuts, 2.18 and 0.61 ohm), and the estimate counts both sides of each junction and the metal. It rises to 12.2 to 39.5 V against 4.15 V, so rfin_esd stays open.
     - esd_rfin bench; signoff/pending row rfin_esd; design notes, Section 11.2
   * - L4
     - The nearest PAD n+ stripe was 1.75 um from the pfet junction's n-well with single rings only.
     - fixed
     - An n-well collector ring on VDD round the nfet and a p+ ring on VSS round the pfet's well, with 3.67 um from the PAD n+ stripe to the n-well.
     - signoff/lna_esd_diodes.toml and signoff/lna_core.toml (DRC, LVS); design notes, Section 11.1
   * - L5
     - The clamp's p+ ring had mcon on its VSS side only, about 1 kohm mid-side on the far side.
     - fixed
     - mcon and metal1 on all four sides (86, 86, 30 and 28 cuts), about 10 ohm mid-side.
     - signoff/lna_esd_clamp.toml (DRC, LVS, 2.96 V at ss_hot)
   * - K1
     - bench.run returned figures from a failed operating point.
     - fixed
     - bench.run refuses the operating-point warnings that the block runs refused, so every bench inherits the check.
     - tests/test_bench.py::test_a_failed_operating_point_fails_every_bench
   * - K2
     - Seven wrong cascades of the model passed every test.
     - fixed
     - A hand ABCD product of the whole macro, noise carried stage by stage, at 85 C on a non-reciprocal synthetic core, checked against macro() and figures().
     - tests/test_model.py::test_macro_matches_the_hand_cascade, test_figures_match_the_hand_cascade
   * - K3
     - The block readers' tests could not see swapped core ports, a wrong junction-noise scaling or moved deck ports.
     - fixed
     - Non-reciprocal core fixture, a 1 kohm shunt resistor's known noise current, and the decks' port nodes checked against the leaves' pins.
     - tests/test_blocks.py
   * - K4
     - trim_code returned code 0 with a -0.77 dB predicted residual for readings of 15.791 and 21.859 dB.
     - fixed
     - A part is refused whenever the chosen code's predicted residual exceeds 0.50 dB, between codes as beyond the ends. Every sign-off and crossing corner still trims (largest residual 0.18 dB at ss).
     - tests/test_trim.py::test_residual_limit_between_codes (plus and minus 0.49 and 0.51 dB round codes 0, 1 and 2, both orders), test_worked_example_between_codes_0_and_1
   * - K5
     - A bare two-character string was read as a (code, gain) pair.
     - fixed
     - A reading must be a tuple or list of exactly two items.
     - tests/test_trim.py::test_a_reading_that_is_not_a_pair_is_refused
   * - K6
     - bench.py had no tests: trim bits MSB first, header_at leaving .temp, gain_table under the last key, a 100 mV bias-shift limit, the leakage sink's sign, worst S11 on S21 and NF against 100 ohm all passed.
     - fixed
     - A linear stand-in macro and junction cell in tests/cases/ with known gain, S11, NF, bias, capacitance and leakage.
     - tests/test_bench.py

6. Review of the sign-off
=========================

A review of the drawn macro with its package and repairs measured the GDS (cut counts, widths, ring continuity) and ran the package rows, and found the sign-off itself could no longer finish. It also mutated the Python that the package work added, and eight mutations survived every test. Each case is listed below with its severity, what was done and the run or test that covers it now. Each mutation of K7 to K14 was applied to a scratch copy of the project, and the tests named beside it failed on that copy (a scratch runner outside the project, tests/test_bench.py, tests/test_model.py and tests/test_trim.py).

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 8 26 20

   * - #
     - Failing case
     - Severity
     - State
     - Fix or reason
     - Covered by
   * - S1
     - `bash .ci/run` of commit 3d78b84 ended SIGNOFF FAIL after 64 minutes: the tran bench at tt and the rf bench at all five corners gave no value in signoff/komet_lna.toml ("ngspice had not finished after 30 minutes"), and the rf bench at ss_rlow_cold timed out in signoff/komet_lna_crossings.toml. The six leaves extracted as 1285 MOS fingers.
     - serious
     - fixed
     - `make merged` (komet_lna/merge.py) writes each leaf's extraction with parallel fingers merged into build/merged/, 151 MOS instances with W, AD, AS, PD and PS summed and nf the finger count, never m, and the clamp's 74 fingers kept because their body networks carry the ESD current; benches/macro.toml names them as the leaves' extracted netlists. The leaves' own configurations keep Magic's netlists. `make compare` holds the merged against the finger-by-finger netlists at tt and ss_hot; every difference over its bound has a stated cause (design notes, Section 13).
     - `bash .ci/run` in a fresh clone with an empty HOME: 5 min 16 s for commit 8ec3293 and 4 min 52 s for commit 51a6835, slowest bench run about 57 s (design notes, Section 13.6); `make compare` (design notes, Sections 13.2 and 13.3); tests/test_merge.py
   * - S2
     - The pending row decap_vss_path said that LVS cannot see the decoupling's VSS return, while `signoff help drawn` (Traps) gives 81/53 over one of two grounds that both tap the substrate as the remedy; the amplifier's Cb, which Magic had also joined through the substrate, had no such guard.
     - moderate
     - fixed
     - isosub islands (81/53) over every leaf but the clamp in layout/lna_core.tcl, and one under the amplifier's Cb, RS and their diode in layout/lna_amp.tcl. The planted fault decap_vss_via is now written with fails = "lvs", and a new fault amp_cb_strap shortens the Cb strap. tools/core_vias.py, komet_lna/layout_check.py, their tests, the CI line and the pending row are gone.
     - `signoff run signoff/lna_core.toml`: LVS, faults 2 of 2 (decap_vss_via caught by LVS: "48 nets in the layout, 47 in the schematic; in the layout, port VSS lacks 1 cap_mim_m3_1 bottom plate, 1 nfet_01v8 body, 2 nfet_01v8 source/drain"); `signoff run signoff/lna_amp.toml`: amp_cb_strap caught by LVS
   * - S3
     - Magic's DRC of the core exited with -11 after 69 warnings "Cell flat_layout boundary was redefined", while the same check passed alone.
     - serious
     - open, 'tool:' row
     - The 27 boundary shapes (235/4) were the generator cells' FIXED_BBOX properties, and are no longer written (layout/lna_amp.tcl, lna_buffer, lna_decap, lna_esd_clamp and lna_trim_dac remove them before `gds write`); the warnings are gone, but the crash is not. Core dumps of the crashing runs show it in Magic's drcTile: at the decoupling's VSS rail edge, x 253.12 um, the capm.11 rule reads the met3.3d wide-spacing rule's one-entry rectangle list with its own trigger's ten-entry count, and searches a rectangle made from memory past the list. It is Magic's, with a legal layout, and it struck 9 of 17 runs of the same GDS, 2 of them in the 3 CI runs; every run that finished was clean.
     - signoff/pending row lna_core:drc, starting 'tool:'; design notes, Section 13.4
   * - S4
     - The core's terms of the decoupling's series resistance added to 0.179 ohm, not the 0.16 ohm written, so rw_decap should have been 0.65 ohm, with one column of 20 via4 at x 251.6 as the largest term.
     - minor
     - fixed
     - The metal5 sheet covers the whole decoupling with 105 via4 cuts along its VSS rail; the core's terms, recomputed from the drawn counts, add to 0.110 ohm, and rw_decap is 0.58 ohm in cells/komet_lna.sp.
     - tests/test_blocks.py (rw_decap 0.58); design notes, Section 10.2; package rows in signoff/komet_lna.toml
   * - S5
     - The RFIN estimate named M1 only, while the decoupling's 5182 um2 of 4.1 nm oxide sees the whole clamp path during an RFIN pulse; the clamp path at 1.33 A read 33.2 V at ff_cold and 5.8 to 8.9 V elsewhere, without a cause.
     - moderate
     - fixed, still open as a limit
     - The rfin_esd row and the design notes name the decoupling's oxide beside M1. One esd_rfin run at ff_cold and a DC sweep of the shunt alone show the cause: the kit's ff card, far above its 1.8 V range, tops out near 1.0 A at -40 C, so the shunt cannot carry 1.33 A and the pulse charges the decoupling.
     - esd_rfin bench; signoff/pending row rfin_esd; design notes, Section 11.2
   * - K7
     - gain_table without `option temp=` passed every test.
     - moderate
     - fixed
     - A stand-in macro whose gain depends on temperature is tabled at 85, -40 and 25 C in one run, and each step must read its own temperature's gain.
     - tests/test_bench.py::test_gain_table_runs_each_step_at_its_own_temperature
   * - K8
     - tester_trim reading at 85 C passed every test.
     - moderate
     - fixed
     - With the header of ss_hot (85 C, 1.62 V), the readings must be the temperature stand-in's gains at 25 C and 1.80 V.
     - tests/test_bench.py::test_tester_reads_at_25_c_and_1v80_at_a_hot_corner
   * - K9
     - The lossless NF run taking the full macro, so the penalty read 0, passed every test, because the stand-in noise figure ignored its keywords.
     - moderate
     - fixed
     - The test's junction stand-in carries a known 5 kohm shunt, and the lossless NF must be that of the part without it, at the same bias.
     - tests/test_bench.py::test_lossless_noise_figure_runs_without_the_junctions
   * - K10
     - The package noise fixture's source returned to the macro's VSS, or the macro's VSS put on board ground, passed every test.
     - moderate
     - fixed
     - The package NF of a stand-in is held to its hand value with the source on board ground, and the package rails to VSS behind 0.2 nH.
     - tests/test_bench.py::test_package_noise_source_returns_to_the_board, test_package_rails_hold_the_bond_wires
   * - K11
     - Bias, capacitance and leakage swapped in the lossless run's returned figures passed every test.
     - minor
     - fixed
     - A test gives the three figures unequal known values and holds each by its name.
     - tests/test_bench.py::test_lossless_figures_keep_their_names
   * - K12
     - run() ignoring an Error line when ngspice exits 0 (for example `alter vnosuch dc=2` in .control) passed every test.
     - serious
     - fixed
     - A test runs a deck whose .control alters a source that does not exist, and requires the bench to fail.
     - tests/test_bench.py::test_an_error_line_fails_a_run_that_exits_0
   * - K13
     - The worst S11 taken at the first point, or the band shrunk to its low edge, passed every test, because both tests had their worst S11 at 2.40 GHz.
     - moderate
     - fixed
     - Stand-ins with the worst S11 in the band's middle and at its high edge for the bench, and at the low edge, the middle and the high edge for the model.
     - tests/test_bench.py::test_sparameters_find_the_worst_s11_anywhere_in_the_band; tests/test_model.py::test_figures_take_the_worst_s11_anywhere_in_the_band
   * - K14
     - A part refused between codes named the neighbour as its nearest code, and the test accepted either code.
     - minor
     - fixed
     - The refusal must name the chosen code as nearest, 0.51 dB to either side of codes 0, 1 and 2, with the tester's readings in both orders.
     - tests/test_trim.py::test_residual_limit_between_codes

7. Review of the package and modes plan
=======================================

The package and modes sections of the plan were read by a reviewer who had no part in them, by hand calculation with the kit's model cards, and the plan was fixed before the modes were built. The cases are listed below with what was built and the row or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 8 26 20

   * - #
     - Failing case
     - Severity
     - State
     - Fix or reason
     - Covered by
   * - D1
     - A power-down budget of 1 uA beside a clamp budgeted at 8 uA cannot hold, and a MOS decoupling's gate leakage does not simulate with the kit's cards.
     - serious
     - fixed
     - The budget starts from the drawn clamp's 0.008 uA. lna_mode cuts the reference off, pulls the DAC's gate line and ICORE to VDD and takes ICAS and IBUF to VSS, so the gate and RFIN rise to VDD, where the protection pfet stops leaking. The decoupling's estimate (1.5e-8 A/cm2 over 5182 um2) is added by hand in the bench.
     - powerdown_current row at 1.98 V and 85 C on every process corner; design notes, Section 14.2; the planted fault mode_nor_enable
   * - D2
     - An nMOS series switch with its channel at mid-rail has almost no overdrive at ss, 1.62 V, -40 C, and a transmission gate does not help.
     - serious
     - fixed
     - The low-gain path's switch sits between two DC blocks with its channel at VSS through 19 kohm and its gate fed from LG through 19 kohm, so it has the whole supply as overdrive and its gate follows the signal. The stand-in diode's switch moved under the diode's source, because at ICORE's 0.86 V it had no overdrive at ss_cold and RFIN rose to 1.59 V in low gain.
     - switch_ron row of signoff/lna_lowgain.toml at ss_cold; lowgain_p1db row at every corner
   * - D3
     - With the follower at 4 mA, -5 dB of low-gain S21 gives +2.4 dBm input P1dB; a bypass that leaves M1 on does not attenuate ahead of it.
     - moderate
     - fixed
     - M1 is cut off at its cascode in low gain, so it carries no current whatever its gate swing, and the low-gain S21 is near -6.5 dB. The power falls to the follower's and the bias's.
     - gain_step, lowgain_p1db and lowgain_power rows; design notes, Section 14.1
   * - D4
     - "RFIN at 0.6 to 1.0 V in every mode" contradicts a power-down in which the gate discharges.
     - moderate
     - fixed
     - The DC level holds in high and low gain, where the stand-in diode keeps the gate bias within 20 mV. In power-down the gate and RFIN go to VDD, and wake-up starts from there through the same 12.9 kohm and 47 pF.
     - wakeup_en row at every corner; lowgain bench's printed RFIN levels
   * - D5
     - A low-gain mu budget of 1.5 from 100 MHz is unreachable, because the output's 5 pF coupling holds mu near 1.02 there.
     - moderate
     - fixed
     - The row holds at least 1 from 100 MHz, on the 1 ohm feed and in the package.
     - lowgain_stability and package_lowgain_mu rows at codes 0 and 15
   * - D6
     - Found after the build: power-down current stated for any CMOS level; pins 0.2 V below VDD open their inverters' pfets.
     - moderate
     - documented
     - Datasheet and README name LOWGAIN and TRIM at VSS or VDD.
     - none; bench holds high pins at VDD

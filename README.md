# komet-lna

komet-lna is the 2.44 GHz receive low-noise amplifier of a SKY130 wireless microcontroller, delivered as a hard macro. The RF pin, its ground-shielded pad (161 fF) and two protection junctions form the shunt arm of the input match, and the gate inductor is its series arm, so the protection is part of the match rather than a load in front of it. A cascode common-source core with RC shunt-shunt feedback drives a tuned, de-Q'd load, and a source follower drives the 50 ohm input of the mixer. Gain is trimmed in production by the core bias current, which a 4-bit PMOS mirror DAC sets from a 20 uA reference. An RC-triggered, gate-driven clamp protects VDD, and a 58 pF MOS and MIM decoupling beside it closes the RF loops on the die, so the macro is stable behind bond wires. Two static pins set the mode: EN low powers the macro down to leakage, and LOWGAIN high cuts the input device off at its cascode and carries the signal from its gate to the follower through a switched path, which gives a gain about 22 dB lower for inputs up to 0 dBm. The eight blocks are drawn in Magic from the kit's device generators and placed and wired as one core, and the lumped inductors and the pad sit outside it.

```
                                    VDD
                                     |
                                    Ld  (Q 10)
                                     |
 RFIN --+-- Lg -- Rg -- GATE [lna_amp] DRAIN ----- IN [lna_buffer] OUT --- RFOUT --- 50 ohm
        |                 |  SOURCE  IBIAS ICAS     |     IBIAS
  pad 161 fF              |    |       ^    ^       |       ^
  [lna_esd_diodes]        +-[lna_lowgain]-----------+       |
        |                    Ls      |    |         LG      |
       VSS                   |     ICORE ICAS       |      IBUF
                            VSS    [lna_trim_dac] <-+-- IREF, TRIM[3:0]
                                   [lna_mode]     <--- EN, LOWGAIN
                                   [lna_esd_clamp] from VDD to VSS
                                   [lna_decap]     from VDD to VSS
```

## 1. Results

The table below gives the worst figure over the five sign-off corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) from `signoff run signoff/komet_lna.toml` in a run of `bash .ci/run` in a fresh clone of commit 7926df1 with an empty HOME, where every row passed and every configuration ended SIGNOFF PASS. The whole run took 7 min 37 s on 8 cores, and a run of commit 270b4a0, which differs in the linearity bench and the documents, gave the same figures in 7 min 30 s. Every figure is simulated with the eight leaves extracted from their drawn layouts (Magic, capacitance only) and the core's extracted wiring, beside the parts that are not drawn: the pad model, the lumped inductors, M1's gate resistance and the series resistance of the clamp's rails and of the decoupling, all computed from the layout. The leaves' parallel fingers are merged into banks, all but the clamp's (`make merged`, doc/design_notes.rst, Section 13, which holds them against Magic's finger-by-finger netlists). Rows marked model come from the Python model, built from block runs of the same extracted leaves. The package rows use the package model of Section 2, the other rows feed VDD through 1 ohm. Every row of the specification is taken with EN high and LOWGAIN low.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Tone gain from power-up, code 5 (tran) | at least 11 dB | 14.87 dB | tt | extracted |
| Tone gain from power-up, trimmed (rf) | at least 11 dB | 14.11 dB | ss_hot | extracted |
| Power, typical (tran) | at most 22 mW | 18.33 mW | tt | extracted |
| S21 at 2.44 GHz after trim (rf) | at least 11 dB | 14.17 dB | ss_hot | extracted |
| Noise figure at 2.44 GHz (rf) | at most 4.5 dB | 3.11 dB | ss_hot | extracted |
| S11, 2.40 to 2.48 GHz (rf) | at most -8 dB | -17.6 dB | ss_hot | extracted |
| S11, stretch (rf) | at most -12 dB | -17.6 dB | ss_hot | extracted |
| NF penalty of the junctions, stretch (rf) | at most 0.3 dB | 0.005 dB | ff_hot | extracted |
| Least mu, 10 MHz to 20 GHz, codes 0 and 15 (stab) | at least 1 | 1.0002 | ff_cold | extracted |
| Gain after trim less typical (trim) | within 1.0 dB | +0.41 dB | ff_hot | extracted |
| Same, 30 mismatch samples at tt (trim) | within 1.0 dB | -0.10 to +0.16 dB | tt | extracted |
| Gain at code 5 less typical, before trim (trim) | printed | -0.68 to +0.28 dB | | extracted |
| VDD peak, 0.5 A into unpowered VDD (esd) | at most 3.3 V | 2.95 V | ss_hot | extracted |
| Clamp leakage at 1.98 V, 85 C (powerup) | at most 10 uA | 0.008 uA | ff | extracted |
| Clamp peak current in a 10 us ramp (powerup) | printed | 0.001 mA | | extracted |
| M1 gate-source, 2 kV HBM into RFIN, stretch (esd_rfin) | at most 4.15 V | 37.2 V (12.2 V at ss_cold) | ff_cold | estimate |
| Model NF less transistor NF (model) | within 0.3 dB | -0.001 dB | ff_hot | model, extracted |
| Least mu in the package, 100 MHz to 20 GHz, codes 0 and 15 (package, project row) | at least 1 | 1.015 | ff_cold | extracted |
| S21 after trim in the package (rf, project row) | at least 11 dB | 14.13 dB | ss_hot | extracted |
| NF in the package (rf, project row) | at most 4.5 dB | 3.06 dB | ss_hot | extracted |
| S11 in the package (rf, project row) | at most -8 dB | -18.5 dB | ss_hot | extracted |
| Model S21 less transistor S21 (model, project row) | within 0.3 dB | +0.037 dB | ff_hot | model, extracted |
| Model S11 less transistor S11 (model, project row) | within 1.0 dB | +0.38 dB | ff_cold | model, extracted |
| Model S21 after trim (model, project row) | at least 11 dB | 14.19 dB | ss_hot | model |
| Model NF after trim (model, project row) | at most 4.5 dB | 3.12 dB | ss_hot | model |
| Model S11 after trim (model, project row) | at most -8 dB | -17.6 dB | ss_hot | model |

The modes' rows are the project's, held at the five corners on the drawn macro in the same run. The low-gain rows are taken at the code that the trim returns in high gain.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Supply current with EN low, 1.98 V and 85 C, LOWGAIN and TRIM0 to TRIM3 at VSS or VDD, decoupling estimate added (powerdown) | at most 1 uA | 0.28 uA | ff | extracted, plus estimate |
| Wake-up from an EN edge to within 0.5 dB, 47 pF block (wake) | at most 5 us | 3.5 us | tt, ss | extracted |
| Gain step, high-gain S21 after trim less low-gain S21 (lowgain) | 16 to 24 dB | 21.64 to 22.24 dB | ss_hot, ss_cold | extracted |
| Low-gain input P1dB at 2.44 GHz (lowgain) | at least 0 dBm | +4.41 dBm | ff_cold | extracted |
| Low-gain S11, 2.40 to 2.48 GHz (lowgain) | at most -8 dB | -11.6 dB | ss_cold | extracted |
| Low-gain power, typical (lowgain) | at most 22 mW | 7.68 mW | tt | extracted |
| Low-gain NF at 2.44 GHz (lowgain) | printed | 10.8 to 13.8 dB | ss_hot worst | extracted |
| Low-gain S21 at 2.44 GHz (lowgain) | printed | -7.47 to -6.43 dB | ss_hot lowest | extracted |
| Low-gain least mu, 100 MHz to 20 GHz, codes 0 and 15 (stab) | at least 1 | 1.016 | ff_cold | extracted |
| Low-gain least mu in the package (package) | at least 1 | 1.015 | ff_cold | extracted |
| Settling after a LOWGAIN edge, either way, to within 0.5 dB (lowgain_edges) | at most 2 us | 1.5 us | tt, ss | extracted |
| High-gain tone after a round trip through low gain, less before (lowgain_edges) | within 0.1 dB | +0.003 dB | ss_hot | extracted |

The RFIN figure is an estimate, not a simulation of the junctions, because the kit's models give no junction voltage at an ampere (doc/design_notes.rst, Sections 7 and 11). It counts the contacts on both sides of each junction and the metal, misses the oxide limit and stays open in signoff/pending, which also names the decoupling's thin oxide across the clamp path and the low-gain path's switches on GATE, whose oxide the same estimate bounds.

The same run prints the datasheet's figures beyond the specification, at tt and code 5: S22 -7.0 dB and S12 -50.4 dB, and at every corner the supply current settles within 0.56 us of the end of a 10 us ramp (47 pF block) and within 1.64 us of a trim code step. The input P1dB is -17.5 dBm and IIP3 -5.8 dBm at tt and code 5 (linearity bench of the same run). The datasheet is doc/datasheet.rst, with its plots in doc/plots/ and the model's gain, S11 and NF against code at three temperatures in doc/records/.

Each drawn block has its own configuration, with zero DRC errors in the kit's KLayout deck and Magic's full rules, an LVS match, and one row on the block alone, simulated on its extraction at the five corners (the low-gain leaf's at ss_cold alone), all from the same CI run. Magic's DRC of the core finished in that run and in every other run of the grown core but one of eleven, whose crash is Magic's own (a 'tool:' row in signoff/pending, doc/design_notes.rst, Section 13.4).

| Configuration | Row | Limit | Worst | Where |
|---|---|---|---|---|
| signoff/lna_amp.toml | gain from the source's EMF to DRAIN | at least 10.3 dB | 12.76 dB | ff_hot |
| signoff/lna_buffer.toml | IN to OUT into 50 ohm | at least -5.0 dB | -4.91 dB | ss_hot |
| signoff/lna_trim_dac.toml | least ICORE step | at least 10 uA | 19.85 uA | ss_cold |
| signoff/lna_esd_diodes.toml | junction capacitance at 0.85 V | at most 150 fF | 143.0 fF | ss_hot |
| signoff/lna_esd_clamp.toml | VDD peak of the clamp alone with its rails | at most 3.3 V | 2.96 V | ss_hot |
| signoff/lna_decap.toml | VDD to VSS capacitance at 2.44 GHz | at least 50 pF | 57.9 pF | ff_hot |
| signoff/lna_decap.toml | series resistance at 2.44 GHz, computed from the layout | at most 0.5 ohm | 0.474 ohm | ff_hot |
| signoff/lna_core.toml | S21 at code 5, before trim | at least 11 dB | 14.20 dB | ff_hot |
| signoff/lna_mode.toml | reference switch drop at 20 uA | at most 50 mV | 25.5 mV | ff_hot |
| signoff/lna_lowgain.toml | switch on-resistance over a +3 dBm cycle, to its resting value, ss_cold | at most 2 | 1.58 | ss_cold |

signoff/komet_lna_crossings.toml keeps the two crossing corners where the trim once refused the part (ss transistors with res_high_po and MIM low, at -40 and 85 C) with the after-trim rows and the specification's limits. The other crossings were run once with `make crossings`, and their results are in doc/design_notes.rst, Section 5.

Six faults are planted by the sign-off in copies of the project: the clamp's gate strapped to VSS (tests/faults/clamp_gate_low.patch, caught by the esd row), the pad model written as 1.61 pF (tests/faults/pad_capacitance_units.patch, caught by the model's S11 row), a via left out of the core's IBUF route (tests/faults/core_ibuf_via.patch, caught by LVS of the core), the via4 onto the decoupling's VSS rail left out of the core (tests/faults/decap_vss_via.patch, caught by LVS of the core) the amplifier's Cb strap stopped short of its VSS bar (tests/faults/amp_cb_strap.patch, caught by LVS of the amplifier) and the NOR that gates LOWGAIN with EN wired to the buffered EN in place of its complement, in the mode leaf's schematic and layout (tests/faults/mode_nor_enable.patch, caught by the power-down row). The two ground slips are seen because the leaves stand on isosub islands (GDS 81/53), which keep Magic's extraction from joining two grounds through the substrate. The generated files (the trim's typical gain and the core's wiring) are built again in CI and held equal to the committed ones. signoff/pending, which CI prints, lists the RFIN protection, a crash of Magic's DRC of the core that is Magic's own (a 'tool:' row, doc/design_notes.rst, Section 13.4), and what of the modes is not built yet: their model, Touchstone and LEF views and the datasheet's full characterisation.

The macro holds no synthesised logic. The trim code comes in on four static pins and is decoded by one inverter pair a bit inside the DAC, and EN and LOWGAIN enter through one inverter pair each in lna_mode, where a NOR with EN keeps the low-gain controls off in power-down. The project therefore has no logic bench and no digital flow.

## 2. Use

The macro is cells/komet_lna.sp (subckt komet_lna).

| Pin | Function |
|---|---|
| RFIN | RF input, at the gate bias of the input device; AC-couple with 47 pF or less |
| RFOUT | RF output, AC-coupled, drives a 50 ohm load |
| IREF | bias reference, 20 uA sunk from the pin; the sink must work down to 0.2 V |
| TRIM0 to TRIM3 | trim code, TRIM3 the MSB, CMOS levels from VDD, at VSS or VDD for the power-down figure |
| EN | enable, CMOS levels from VDD; low powers the macro down |
| LOWGAIN | low-gain mode, CMOS levels from VDD, high for low gain; ignored while EN is low |
| VDD, VSS | 1.62 to 1.98 V supply, bond-wired (package model below) |

EN low powers the macro down to 0.28 uA at most (1.98 V, 85 C, with LOWGAIN and TRIM0 to TRIM3 at VSS or VDD), and after EN rises the gain is within 0.5 dB of its final value in 3.5 us with a 47 pF block. LOWGAIN high gives 21.6 to 22.2 dB less gain and an input P1dB of +4.4 dBm or more, and the gain settles within 1.5 us of either edge. The trim is done in high gain, and its code serves both modes (doc/datasheet.rst, Section 12). After power-up or a code change the gate settles with the time constant of its 12.9 kohm bias resistor and the coupling capacitor, and the supply current settles within 1.40 us of a code step with 22 pF (doc/datasheet.rst, Section 7). The production trim is in komet_lna/trim.py. The tester reads S21 at 2.44 GHz, 25 C and 1.80 V at codes 1 and 12, and the procedure returns the code:

```
python3 -m komet_lna.trim 1=13.22 12=16.09
```

It refuses, with exit code 2, a missing or garbled reading, a step between the two codes outside 0.5 to 2 times the typical one, and a part whose predicted gain at the chosen code misses the target by more than 0.50 dB.

The macro decouples its own supply (lna_decap, 58 pF), so it needs no low-impedance supply network at RF. It is signed off stable and within the specification's limits in the package model below, as well as on the 1 ohm feed of the other benches.

| Connection | Model |
|---|---|
| VDD | ideal supply, then 0.1 ohm and 1.0 nH in series |
| VSS | 0.2 nH to the board ground, shared by every return of the macro |
| RFIN | 50 ohm source to the board ground, through the 22 pF block |
| RFOUT | 50 ohm to the macro's own VSS (the mixer is on the same die) |
| IREF, TRIM0 to TRIM3, EN, LOWGAIN | sink and drivers referenced to the macro's own VSS |

The Python model (komet_lna/model.py, with its block runs in komet_lna/blocks.py) gives S21, S11 and NF from 2.40 to 2.48 GHz against code at any corner from runs of the drawn blocks. `make records` tabulates it at three temperatures on every corner's process and supply.

The drawn core is build/gds/lna_core.gds (cell lna_core, 259 x 216 um), built by `make layout`. Its pins RFIN, GATE, SOURCE and DRAIN are labelled on the leaves' own pins inside the core, where the pad, Lg with Rg, Ls and Ld connect from above. RFOUT, IREF, TRIM0 to TRIM3, EN, LOWGAIN, VDD and VSS are labelled likewise, VDD and VSS on the clamp's rails where the supply enters, EN, LOWGAIN and IREF on the mode leaf under the DAC. The decoupling stands right of the clamp, its VSS returned on a metal5 sheet over the clamp, and the low-gain leaf stands over the amplifier.

## 3. Set-up, tests and sign-off

The project needs ngspice, Magic, Netgen, KLayout's Python module and the sky130A kit under `$PDK_ROOT`, and the `signoff` command, which is the project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

On a fresh machine, set up and run the tests, then the sign-off:

```
python3 -m pip install -r requirements.txt && python3 -m pytest -q
make signoff
```

`make signoff` builds the layouts and the merged netlists into build/ first (`make layout merged`). `bash .ci/run` does all of it, as CI does, with the configurations run side by side. It took 7 min 37 s on 8 cores in the run of the results table; the slowest single bench runs were the LOWGAIN edge bench, about 80 s a corner, and the EN wake-up bench, about 70 s (read from the times of their run folders' files). One bench at one corner runs with `make sim BENCH=rf CORNER=ss_hot`. Other targets are listed below.

| Target | Does |
|---|---|
| layout | draws each leaf and the core with Magic into build/gds/ |
| crossings | runs the shortest bench of each block at the crossing corners, outside CI |
| typical | regenerates the trim's stored typical gain shape and G* from the model at tt |
| rebuilt | builds the generated files again into build/rebuilt/, where sign-off compares them with the committed ones |
| records | runs the model at every code at -40, 25 and 85 C on each corner's process and supply, into doc/records/ |
| plots | remakes the datasheet's plots in doc/plots/ |
| wiring | regenerates the core's inter-block wiring from its extraction |
| merged | writes each drawn leaf's extraction with its parallel fingers merged into build/merged/, the netlists the macro's configurations simulate |
| compare | runs the macro's tran, rf, stab, esd and package benches at tt and ss_hot on the merged and on Magic's finger-by-finger netlists and prints every figure with its difference, outside CI (`make -j5 compare`, about 17 minutes) |
| noise | prints the noise factor terms of the schematic macro at tt |

| Folder | Contents |
|---|---|
| cells/ | the eight leaf blocks, the core and the macro, hand-written SPICE; the core's extracted wiring, generated |
| layout/ | one Magic Tcl script for each leaf and one for the core |
| models/ | lumped inductors (Q of 10) and the pad model |
| benches/ | ngspice decks (the package bench among them), the command benches (rf, trim, model, linearity), the macro's cells and benches for the sign-off configurations, the records configuration, the macro on finger-by-finger netlists for `make compare` |
| komet_lna/ | production trim, the model and its block runs, measurements, deck helpers, stored typical gain, core wiring generator, merge of the leaves' parallel fingers |
| tests/ | pytest cases; test inputs in tests/cases/, planted faults in tests/faults/ |
| tools/ | noise breakdown of the macro, datasheet plots, model records, the merged against finger-by-finger comparison |
| doc/ | datasheet with its plots and the model's records, design review and design notes |
| signoff/ | sign-off configurations of the macro, its crossings, each drawn block and the core, the locked limits and the pending list |

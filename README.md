# komet-lna

komet-lna is the 2.44 GHz receive low-noise amplifier of a SKY130 wireless microcontroller, delivered as a hard macro. The RF pin, its ground-shielded pad (161 fF) and two protection junctions form the shunt arm of the input match, and the gate inductor is its series arm, so the protection is part of the match rather than a load in front of it. A cascode common-source core with RC shunt-shunt feedback drives a tuned, de-Q'd load, and a source follower drives the 50 ohm input of the mixer. Gain is trimmed in production by the core bias current, which a 4-bit PMOS mirror DAC sets from a 20 uA reference. An RC-triggered, gate-driven clamp protects VDD.

```
                                    VDD
                                     |
                                    Ld  (Q 10)
                                     |
 RFIN --+-- Lg -- Rg -- GATE [lna_amp] DRAIN ----- IN [lna_buffer] OUT --- RFOUT --- 50 ohm
        |                  SOURCE  IBIAS ICAS          IBIAS
  pad 161 fF                 |       ^    ^              ^
  [lna_esd_diodes]           Ls      |    |              |
        |                    |     ICORE ICAS           IBUF
       VSS                  VSS    [lna_trim_dac] <--- IREF, TRIM[3:0]
                                   [lna_esd_clamp] from VDD to VSS
```

## 1. Results

The table below gives the worst figure over the five sign-off corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) from `signoff run signoff/komet_lna.toml`. Every figure is a schematic simulation. No block is drawn yet, so no row is signed off on an extracted layout.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Tone gain from power-up, code 5 (tran) | at least 11 dB | 15.34 dB | tt | schematic |
| Tone gain from power-up, trimmed (rf) | at least 11 dB | 14.62 dB | ss_hot | schematic |
| Power, typical (tran) | at most 22 mW | 18.33 mW | tt | schematic |
| S21 at 2.44 GHz after trim (rf) | at least 11 dB | 14.88 dB | ss_hot | schematic |
| Noise figure at 2.44 GHz (rf) | at most 4.5 dB | 2.97 dB | ss_hot | schematic |
| S11, 2.40 to 2.48 GHz (rf) | at most -8 dB | -17.2 dB | ss_hot | schematic |
| S11, stretch (rf) | at most -12 dB | -17.2 dB | ss_hot | schematic |
| NF penalty of the junctions, stretch (rf) | at most 0.3 dB | 0.009 dB | ss_hot | schematic |
| Least mu, 10 MHz to 20 GHz, codes 0 and 15 (stab) | at least 1 | 1.0001 | ff_cold | schematic |
| Gain after trim less typical (trim) | within 1.0 dB | +0.27 dB | ff_hot | schematic |
| Same, 30 mismatch samples at tt (trim) | within 1.0 dB | -0.13 to +0.15 dB | tt | schematic |
| Gain at code 5 less typical, before trim (trim) | printed | -0.82 to +0.44 dB | ff_cold, ss_cold | schematic |
| VDD peak, 0.5 A into unpowered VDD (esd) | at most 3.3 V | 2.93 V | ss_hot | schematic |
| Clamp leakage at 1.98 V, 85 C (powerup) | at most 10 uA | 0.008 uA | ff | schematic |
| Clamp peak current in a 10 us ramp (powerup) | printed | 0.001 mA | ff_hot | schematic |
| Model NF less transistor NF (model) | within 0.3 dB | not built | | |

The model, the layouts and the planted faults are not built yet. They are listed, with every other open item, in signoff/pending, which CI prints.

## 2. Use

The macro is cells/komet_lna.sp (subckt komet_lna).

| Pin | Function |
|---|---|
| RFIN | RF input, at the gate bias of the input device; AC-couple with 47 pF or less |
| RFOUT | RF output, AC-coupled, drives a 50 ohm load |
| IREF | bias reference, 20 uA sunk from the pin; the sink must work down to 0.2 V |
| TRIM0 to TRIM3 | trim code, TRIM3 the MSB, CMOS levels from VDD |
| VDD, VSS | 1.62 to 1.98 V supply |

The gate settles within 10 x 10 kohm x C of the coupling capacitor after power-up or a code change. The production trim is in komet_lna/trim.py. The tester reads S21 at 2.44 GHz, 25 C and 1.80 V at codes 1 and 12, and the procedure returns the code:

```
python3 -m komet_lna.trim 1=13.80 12=16.68
```

## 3. Set-up, tests and sign-off

The project needs ngspice, Magic, Netgen and the sky130A kit under `$PDK_ROOT`, and the `signoff` command, which is the project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

On a fresh machine, set up and run the tests, then the sign-off:

```
python3 -m pip install -r requirements.txt && python3 -m pytest -q
make signoff
```

`bash .ci/run` does both, as CI does. One bench at one corner runs with `make sim BENCH=rf CORNER=ss_hot`.

| Folder | Contents |
|---|---|
| cells/ | the five leaf blocks and the macro, hand-written SPICE |
| models/ | lumped inductors (Q of 10) and the pad model |
| benches/ | ngspice decks and the rf and trim command benches |
| komet_lna/ | production trim, measurements, deck helpers, stored typical gain |
| tests/ | pytest cases; test inputs in tests/cases/ |
| tools/ | noise breakdown of the macro |
| doc/ | design review and design notes |
| signoff/ | sign-off configuration, locked limits and the pending list |

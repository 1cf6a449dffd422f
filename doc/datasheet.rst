=====================
komet-lna datasheet
=====================

1. Description
==============

komet-lna is the 2.44 GHz receive low-noise amplifier of a SKY130 wireless microcontroller, delivered as a hard macro. The RF pin, its ground-shielded pad and two protection junctions form the shunt arm of the input match, and the gate inductor Lg is its series arm, so the protection is part of the match and costs almost no noise figure. A cascode common-source core with RC shunt-shunt feedback and source degeneration drives a tuned, de-Q'd load, and a source follower drives the 50 ohm input of the mixer. Gain is trimmed in production by the core bias current, which a 4-bit PMOS mirror DAC sets from a 20 uA reference. An RC-triggered, gate-driven clamp protects VDD, and a 58 pF decoupling beside it closes the RF loops on the die, so the macro is stable behind bond wires.

::

                                    VDD
                                     |
                                    Ld  4.0 nH
                                     |
 RFIN --+-- Lg 4.5 nH -- Rg -- GATE [lna_amp] DRAIN ----- IN [lna_buffer] OUT --- RFOUT
        |                        SOURCE  IBIAS ICAS          IBIAS
  pad 161 fF                       |       ^    ^              ^
  [lna_esd_diodes]                 Ls      |    |              |
        |                        0.4 nH  ICORE ICAS           IBUF
       VSS                         |     [lna_trim_dac] <--- IREF, TRIM[3:0]
                                  VSS    [lna_esd_clamp] from VDD to VSS
                                         [lna_decap]     from VDD to VSS

The six blocks in brackets are drawn as one core of 253.1 x 175.5 um. The pad, the three inductors (Q of 10 at 2.44 GHz) and the package sit outside it. The macro holds no synthesised logic: the trim code comes in on four static pins and the DAC decodes it with one inverter pair a bit, so the macro has no logic bench or flow.

The main figures at the typical corner (tt, 1.80 V, 25 C, trim code 5) are given below, from the transistors with the drawn core extracted and the leaves' parallel fingers merged, in the CI run of Section 11.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Typical
   * - Transducer gain S21 at 2.44 GHz
     - 15.0 dB
   * - Noise figure at 2.44 GHz, pad and protection included
     - 2.56 dB
   * - Input match S11, 2.40 to 2.48 GHz
     - -20.8 dB
   * - Supply power
     - 18.3 mW
   * - Input 1 dB compression point
     - -17.5 dBm
   * - Input third-order intercept
     - -6.4 dBm

2. Pins
=======

The macro is the subcircuit komet_lna in cells/komet_lna.sp, and its pins are listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - RFIN
     - input
     - RF input, at the gate bias of the input device (about 0.82 V). AC-couple with 47 pF or less.
   * - RFOUT
     - output
     - RF output, AC-coupled inside the macro, drives a 50 ohm load.
   * - IREF
     - input
     - Bias reference, 20 uA sunk from the pin. The sink must work down to 0.2 V.
   * - TRIM0 to TRIM3
     - input
     - Trim code, TRIM3 the most significant bit, CMOS levels from VDD. Static in operation.
   * - EN
     - input
     - Enable, CMOS levels from VDD, high in operation. Low powers the macro down: the reference is cut off from IREF and every bias current stops.
   * - LOWGAIN
     - input
     - Low-gain mode for strong signals, CMOS levels from VDD, high for low gain. Ignored while EN is low.
   * - VDD
     - supply
     - 1.62 to 1.98 V.
   * - VSS
     - supply
     - Ground.

3. Operating conditions
=======================

Every figure of this datasheet holds over the conditions below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - Supply VDD
     - 1.62
     - 1.80
     - 1.98
     - V
   * - Temperature
     - -40
     - 25
     - 85
     - C
   * - Reference current sunk from IREF
     -
     - 20
     -
     - uA
   * - RFIN coupling capacitor
     -
     - 22
     - 47
     - pF
   * - RFOUT load
     -
     - 50
     -
     - ohm
   * - EN and LOWGAIN, high level
     - VDD - 0.2
     -
     - VDD
     - V
   * - EN and LOWGAIN, low level
     - 0
     -
     - 0.2
     - V
   * - VDD bond wire and pad, in series
     -
     - 0.1 ohm, 1.0 nH
     -
     -
   * - VSS down-bonds to the board ground
     -
     - 0.2 nH
     -
     -

The macro decouples its own supply with lna_decap (57.9 to 61.0 pF at 2.44 GHz with 0.58 ohm in series, the core's route included), so it asks nothing of the chip's supply network at RF. It is signed off in the package model below as well as on the 1 ohm supply feed that the other benches use, and the specification's S21, NF and S11 limits and a least mu of 1 above 100 MHz hold in both.

.. list-table::
   :header-rows: 1

   * - Connection
     - Package model
   * - VDD
     - ideal supply, then 0.1 ohm and 1.0 nH in series
   * - VSS
     - 0.2 nH to the board ground, shared by every return of the macro
   * - RFIN
     - 50 ohm source to the board ground, through the 22 pF block
   * - RFOUT
     - 50 ohm to the macro's own VSS, because the mixer is on the same die
   * - IREF, TRIM0 to TRIM3, EN, LOWGAIN
     - sink and drivers referenced to the macro's own VSS

4. Absolute ratings and ESD
===========================

The ratings below are the ones simulated for the macro. No stress beyond the operating conditions was simulated.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Rating or figure
     - Source and run
   * - Supply VDD
     - 1.98 V, the top of the operating range
     - the kit's 1.8 V devices; nothing above 1.98 V was simulated
   * - 0.5 A, 100 ns pulse with 10 ns edges into unpowered VDD
     - VDD peaks at 2.95 V at most (limit 3.3 V)
     - extracted, esd bench, worst of the five corners (ss_hot)
   * - Clamp leakage at 1.98 V and 85 C
     - 0.008 uA at most (limit 10 uA)
     - extracted, powerup bench (ff)
   * - 2 kV HBM pulse into RFIN (1.33 A)
     - not rated: M1's gate-source is estimated at 12.2 to 34.2 V against an oxide limit of 4.15 V, and the decoupling's oxide sees the clamp path, 5.8 to 27.9 V
     - estimate, not a simulation of the junctions, esd_rfin bench

The RFIN figure is an estimate because no compact model of the kit gives a junction's voltage at an ampere. It is built from the clamp path simulated at 1.33 A and a lower bound of the junction drop from the contacts on both sides of each drawn junction and the metal (design notes, Sections 7 and 11). RFIN must therefore be protected at the package or board for 2 kV HBM, or handled as a 0 V HBM pin.

5. Electrical characteristics
=============================

The table below gives each figure's minimum, typical and maximum over the five sign-off corners: tt (1.80 V, 25 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 85 C), with slow resistors and capacitors on ss and fast ones on ff. Typical is tt. Every figure comes from the transistors with the six drawn leaves extracted (Magic, capacitance only, with parallel fingers merged in all but the clamp, design notes, Section 13) and the core's extracted wiring, beside the undrawn pad, inductors, Rg and the computed resistance of the clamp rails and the decoupling, in the CI run of `signoff run signoff/komet_lna.toml` named in Section 11. The rows after trim use the code that the production trim returns at each corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Limit
     - Bench
   * - S21 at 2.44 GHz after trim
     - 14.36
     - 14.95
     - 15.86
     - at least 11 dB
     - rf
   * - Tone gain from power-up, after trim
     - 14.31
     - 14.91
     - 15.80
     - at least 11 dB
     - rf
   * - Noise figure at 2.44 GHz, after trim
     - 1.79
     - 2.56
     - 3.34
     - at most 4.5 dB
     - rf
   * - S11, worst from 2.40 to 2.48 GHz, after trim
     - -27.8
     - -20.8
     - -16.6
     - at most -8 dB
     - rf
   * - NF less NF with lossless junctions
     - 0.0014
     - 0.0024
     - 0.0046
     - at most 0.3 dB (stretch)
     - rf
   * - Gain after trim less typical gain at the same temperature
     - -0.11
     - 0.00
     - +0.32
     - within 1.0 dB
     - trim
   * - Gain at code 5 less typical gain, before trim
     - -0.83
     - 0.00
     - +0.48
     - printed
     - trim
   * - Least mu-factor, 10 MHz to 20 GHz, codes 0 and 15
     - 1.0002
     - 1.0002
     - 1.0003
     - at least 1
     - stab
   * - Supply power at code 5
     -
     - 18.33
     -
     - at most 22 mW
     - tran
   * - Model NF less transistor NF, after trim
     - -0.0005
     -
     - +0.0015
     - within 0.3 dB
     - model
   * - S21 at 2.44 GHz after trim, in the package
     - 14.30
     - 14.89
     - 15.79
     - at least 11 dB
     - rf
   * - Noise figure at 2.44 GHz after trim, in the package
     - 1.77
     - 2.53
     - 3.30
     - at most 4.5 dB
     - rf
   * - S11, worst from 2.40 to 2.48 GHz, after trim, in the package
     - -22.9
     - -19.3
     - -16.0
     - at most -8 dB
     - rf
   * - Least mu-factor in the package, 100 MHz to 20 GHz, codes 0 and 15
     - 1.015
     - 1.022
     - 1.031
     - at least 1
     - package

Units are dB unless a row names another. The gain error after trim was also run on 30 fixed mismatch samples of the trim DAC at tt, where it spans -0.13 to +0.15 dB.

6. Production trim
==================

The tester measures S21 with a 2.44 GHz tone at 25 C and 1.80 V at codes 1 and 12, and waits at least 10 gate-settling time constants after each code change (Section 7). The procedure, komet_lna/trim.py, fits the two readings to the stored gain-against-code shape and returns the code whose predicted gain is nearest G*:

::

   python3 -m komet_lna.trim 1=13.16 12=16.21
   code = 5

The shape and G* (14.97 dB) are generated from the Python model of Section 10 at tt, 25 C and 1.80 V into komet_lna/typical_gain.py, which sign-off holds equal to a fresh build. The trim reaches -2.57 dB at code 0 and +1.51 dB at code 15 from code 5. It refuses, with exit code 2, a missing, non-finite or non-ASCII reading, a reading outside -10 to 40 dB, a step between the two codes outside 0.5 to 2 times the stored step, and a part whose predicted gain at the chosen code misses G* by more than 0.50 dB. The codes that the trim returns at the sign-off corners are listed below, from the runs of tools/plots.py (`make plots`) on the transistors with the drawn leaves extracted. They equal the codes of the CI run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tester, code 1 (dB)
     - Tester, code 12 (dB)
     - Code
     - S21 after trim (dB)
     - S21 at code 5 (dB)
   * - tt
     - 13.16
     - 16.21
     - 5
     - 14.95
     - 14.95
   * - ss_cold
     - 13.67
     - 16.77
     - 4
     - 15.86
     - 16.18
   * - ss_hot
     - 13.67
     - 16.77
     - 4
     - 14.36
     - 14.70
   * - ff_cold
     - 12.24
     - 15.30
     - 9
     - 15.69
     - 14.87
   * - ff_hot
     - 12.24
     - 15.30
     - 9
     - 14.78
     - 13.96

7. Wake-up
==========

The gate bias of the input device is set through Rb (12.9 kohm) and settles with the RFIN coupling capacitor, and the core current follows it. The wakeup bench gives the time for the supply current to come within 1% of its final value and stay there, after the end of a 10 us VDD ramp with 22 pF and 47 pF blocks at code 5, and after a trim code step from 5 to 12 with the 22 pF block. The figures below are from the transistors with the drawn core extracted, in the CI run of Section 11.

.. list-table::
   :header-rows: 1

   * - Corner
     - After the ramp, 22 pF (us)
     - After the ramp, 47 pF (us)
     - After a code step, 22 pF (us)
   * - tt
     - 0
     - 0.07
     - 1.22
   * - ss_cold
     - 0
     - 0
     - 1.33
   * - ss_hot
     - 0
     - 0.01
     - 1.40
   * - ff_cold
     - 0
     - 0
     - 1.06
   * - ff_hot
     - 0
     - 0.46
     - 1.07

During a 10 us ramp the gate follows the bias through Rb, so with 22 pF the part is awake when the ramp ends, and with 47 pF it needs at most 0.46 us more. A faster ramp was not simulated. The gate then settles with the time constant of Rb and the coupling capacitor, 0.28 us with 22 pF and 0.61 us with 47 pF. The tester's wait of 10 time constants after a code change is longer than the 1.40 us that a step from code 5 to 12 takes at any corner.

8. Figures beyond the specification
===================================

The figures below are printed rows of the sign-off at tt and code 5, from the transistors with the drawn core extracted, in the CI run of Section 11. They have no limit.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Typical
     - Bench
   * - Output match S22, worst from 2.40 to 2.48 GHz
     - -6.8 dB
     - ports
   * - Reverse isolation S12 at 2.44 GHz
     - -52.3 dB
     - ports
   * - Input 1 dB compression point at 2.44 GHz, available power
     - -17.5 dBm
     - linearity
   * - Input third-order intercept, tones at 2.44 and 2.46 GHz
     - -6.4 dBm
     - linearity

The follower's output is only loosely matched to 50 ohm, because its 1/gm and the 5 pF coupling capacitor are sized for gain into the mixer and not for S22. The intercept is fitted to tones of -45, -40 and -35 dBm, where the third-order products rise with a slope of 3.03. Compression is read on a single-tone sweep from -40 to -12 dBm.

9. Typical curves
=================

Each plot is made by tools/plots.py (`make plots`) from simulations of the transistors with the drawn leaves extracted, except the dashed curves of Figure 2, which come from the model's records (Section 10).

.. figure:: plots/sparameters.png

   Figure 1. S21, S11, S22 and noise figure from 1 to 5 GHz at tt, 25 C, 1.80 V and code 5.

.. figure:: plots/gain_vs_code.png

   Figure 2. S21 at 2.44 GHz against trim code at -40, 25 and 85 C (tt, 1.80 V), transistors and model. The model is within 0.08 dB of the transistors at every code.

.. figure:: plots/gain_after_trim.png

   Figure 3. S21 at 2.44 GHz at each sign-off corner after trim and at code 5.

.. figure:: plots/vdd_esd_pulse.png

   Figure 4. VDD of the unpowered macro during the 0.5 A, 100 ns pulse, at ss_hot and tt.

.. figure:: plots/core_layout.png

   Figure 5. The drawn core, lna_core.

10. Model
=========

komet_lna/model.py models the macro as a cascade of noisy two-ports: the tester's 22 pF DC block, the pad, the protection junctions, Lg with its loss, Rg, the core (lna_amp with Ls), Ld, and the buffer into 50 ohm. Each two-port carries its noise as the ABCD correlation matrix of a series voltage and a shunt current at its input, and scikit-rf cascades them. The pad and the inductors are written from their equations with the values read from the macro's own files. The junctions, the core and the buffer come from block runs at the corner (komet_lna/blocks.py), which bias every block as in the macro and measure it alone at its own ports: S-parameters from ngspice's S-parameter analysis, and noise from .noise at five source impedances, fitted to the four noise parameters. No parameter is fitted to the macro's own S21 or NF.

The model bench runs at every sign-off corner at the trimmed code, against the same macro on transistors. Its agreement is listed below (CI run of Section 11).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - NF, model (dB)
     - NF error (dB)
     - S21 error (dB)
     - S11 error (dB)
   * - tt
     - 5
     - 2.560
     - +0.000
     - +0.016
     - +0.11
   * - ss_cold
     - 4
     - 2.099
     - +0.001
     - +0.008
     - +0.13
   * - ss_hot
     - 4
     - 3.339
     - +0.002
     - +0.007
     - +0.04
   * - ff_cold
     - 9
     - 1.787
     - -0.001
     - +0.028
     - +0.20
   * - ff_hot
     - 9
     - 2.715
     - -0.001
     - +0.026
     - +0.25

The model has no supply node. Nearly all of its S21 and S11 error is the coupling of the buffer's current into the tank's return through the 1 ohm supply feed of the benches, which the cascade leaves out. Gain, S11 and NF against code at -40, 25 and 85 C on each corner's process and supply are recorded in doc/records/model_against_code.csv, made by `make records` (about 3 minutes on 8 cores).

11. Sign-off
============

The figures of this datasheet come from one run of `bash .ci/run` in a fresh clone with an empty HOME, which builds the layouts and the generated files and runs `signoff run` on every configuration in signoff/. The run is named below with its verdicts.

The run was made on commit 8ec3293 and took 5 min 16 s on 8 cores, with the configurations side by side and the macro's leaves simulated with their parallel fingers merged (design notes, Section 13). Its results are listed below. A second run, of commit 51a6835, which changed documents, plots and records only, took 4 min 52 s and ended SIGNOFF PASS in every configuration, the core's included.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Verdict
     - Checks
   * - (tests)
     - passed
     - 382 pytest cases
   * - signoff/komet_lna.toml
     - SIGNOFF PASS
     - lock 2 of 2, rebuilt 2 of 2, spec 21 of 21 at the five corners and 30 mismatch samples, faults 2 of 2
   * - signoff/komet_lna_crossings.toml
     - SIGNOFF PASS
     - spec at ss with res and cap low, -40 and 85 C
   * - signoff/lna_amp.toml
     - SIGNOFF PASS
     - DRC, LVS and the row on the block alone, extracted, five corners, faults 1 of 1
   * - signoff/lna_buffer.toml, lna_trim_dac.toml, lna_esd_diodes.toml, lna_esd_clamp.toml, lna_decap.toml
     - SIGNOFF PASS
     - DRC, LVS and the rows on the block alone, extracted, five corners
   * - signoff/lna_core.toml
     - SIGNOFF OPEN
     - LVS, the S21 row, faults 2 of 2; Magic's DRC crashed (signoff/pending, lna_core:drc, a fault of Magic's own)

The planted faults were caught as follows: the clamp's gate strapped to VSS by the esd bench, the pad model written as 1.61 pF by the model's S11 row, a via left out of the core's IBUF route and the via4 onto the decoupling's VSS rail left out by the core's LVS, and the amplifier's Cb strap stopped short of its VSS bar by the amplifier's LVS. The last two are seen because the leaves stand on isosub islands, which keep Magic's extraction from joining two grounds through the substrate. The items still open are the RFIN protection at 2 kV HBM (Section 4), the crash of Magic's DRC of the core, and the modes, listed in signoff/pending.

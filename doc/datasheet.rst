=====================
komet-lna datasheet
=====================

1. Description
==============

komet-lna is the 2.44 GHz receive low-noise amplifier of a SKY130 wireless microcontroller, delivered as a hard macro. The RF pin, its ground-shielded pad and two protection junctions form the shunt arm of the input match, and the gate inductor Lg is its series arm, so the protection is part of the match and costs almost no noise figure. A cascode common-source core with RC shunt-shunt feedback and source degeneration drives a tuned, de-Q'd load, and a source follower drives the 50 ohm input of the mixer. Gain is trimmed in production by the core bias current, which a 4-bit PMOS mirror DAC sets from a 20 uA reference. An RC-triggered, gate-driven clamp protects VDD, and a 58 pF decoupling beside it closes the RF loops on the die, so the macro is stable behind bond wires. Two static pins set the mode (Section 12): EN low powers the macro down to leakage, and LOWGAIN high cuts the input device off at its cascode and carries the signal from its gate to the follower through a switched path, about 22 dB below high gain, for inputs up to 0 dBm.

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
                                         [lna_mode]      <--- EN, LOWGAIN
                                         [lna_lowgain]   GATE to DRAIN, switched by LG

The eight blocks in brackets are drawn as one core of 259.1 x 215.5 um. The pad, the three inductors (Q of 10 at 2.44 GHz) and the package sit outside it. The macro holds no synthesised logic: the trim code comes in on four static pins and the DAC decodes it with one inverter pair a bit, and EN and LOWGAIN enter through one inverter pair each, so the macro has no logic bench or flow.

The main figures at the typical corner (tt, 1.80 V, 25 C, trim code 5) are given below, from the transistors with the drawn core extracted and the leaves' parallel fingers merged, in the CI run of Section 11.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Typical
   * - Transducer gain S21 at 2.44 GHz
     - 14.9 dB
   * - Noise figure at 2.44 GHz, pad and protection included
     - 2.43 dB
   * - Input match S11, 2.40 to 2.48 GHz
     - -21.7 dB
   * - Supply power
     - 18.3 mW
   * - Input 1 dB compression point
     - -17.5 dBm
   * - Input third-order intercept
     - -5.8 dBm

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
     - Trim code, TRIM3 the most significant bit, CMOS levels from VDD, at VSS or VDD for the power-down figure. Static in operation.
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
     - not rated: M1's gate-source is estimated at 12.2 to 37.2 V against an oxide limit of 4.15 V, the low-gain path's switches on GATE see at most the same, and the decoupling's oxide sees the clamp path
     - estimate, not a simulation of the junctions, esd_rfin bench

The RFIN figure is an estimate because no compact model of the kit gives a junction's voltage at an ampere. It is built from the clamp path simulated at 1.33 A and a lower bound of the junction drop from the contacts on both sides of each drawn junction and the metal (design notes, Sections 7 and 11). RFIN must therefore be protected at the package or board for 2 kV HBM, or handled as a 0 V HBM pin.

5. Electrical characteristics
=============================

The table below gives each figure's minimum, typical and maximum over the five sign-off corners: tt (1.80 V, 25 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 85 C), with slow resistors and capacitors on ss and fast ones on ff. Typical is tt. Every figure comes from the transistors with the eight drawn leaves extracted (Magic, capacitance only, with parallel fingers merged in all but the clamp, design notes, Section 13) and the core's extracted wiring, beside the undrawn pad, inductors, Rg and the computed resistance of the clamp rails and the decoupling, in the CI run of `signoff run signoff/komet_lna.toml` named in Section 11. The rows after trim use the code that the production trim returns at each corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Limit
     - Bench
   * - S21 at 2.44 GHz after trim
     - 14.17
     - 14.92
     - 15.73
     - at least 11 dB
     - rf
   * - Tone gain from power-up, after trim
     - 14.11
     - 14.87
     - 15.68
     - at least 11 dB
     - rf
   * - Noise figure at 2.44 GHz, after trim
     - 1.73
     - 2.43
     - 3.11
     - at most 4.5 dB
     - rf
   * - S11, worst from 2.40 to 2.48 GHz, after trim
     - -31.3
     - -21.7
     - -17.6
     - at most -8 dB
     - rf
   * - NF less NF with lossless junctions
     - 0.0015
     - 0.0025
     - 0.0047
     - at most 0.3 dB (stretch)
     - rf
   * - Gain after trim less typical gain at the same temperature
     - -0.28
     - 0.00
     - +0.41
     - within 1.0 dB
     - trim
   * - Gain at code 5 less typical gain, before trim
     - -0.68
     - 0.00
     - +0.28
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
     - -0.0010
     -
     - +0.0009
     - within 0.3 dB
     - model
   * - S21 at 2.44 GHz after trim, in the package
     - 14.13
     - 14.87
     - 15.68
     - at least 11 dB
     - rf
   * - Noise figure at 2.44 GHz after trim, in the package
     - 1.70
     - 2.39
     - 3.06
     - at most 4.5 dB
     - rf
   * - S11, worst from 2.40 to 2.48 GHz, after trim, in the package
     - -24.8
     - -22.1
     - -18.5
     - at most -8 dB
     - rf
   * - Least mu-factor in the package, 100 MHz to 20 GHz, codes 0 and 15
     - 1.015
     - 1.022
     - 1.031
     - at least 1
     - package

Units are dB unless a row names another. The gain error after trim was also run on 30 fixed mismatch samples of the trim DAC at tt, where it spans -0.10 to +0.16 dB.

6. Production trim
==================

The tester measures S21 with a 2.44 GHz tone at 25 C and 1.80 V at codes 1 and 12, and waits at least 10 gate-settling time constants after each code change (Section 7). The procedure, komet_lna/trim.py, fits the two readings to the stored gain-against-code shape and returns the code whose predicted gain is nearest G*:

::

   python3 -m komet_lna.trim 1=13.22 12=16.09
   code = 5

The shape and G* (14.95 dB) are generated from the Python model of Section 10 at tt, 25 C and 1.80 V into komet_lna/typical_gain.py, which sign-off holds equal to a fresh build. The trim reaches -2.45 dB at code 0 and +1.40 dB at code 15 from code 5. It refuses, with exit code 2, a missing, non-finite or non-ASCII reading, a reading outside -10 to 40 dB, a step between the two codes outside 0.5 to 2 times the stored step, and a part whose predicted gain at the chosen code misses G* by more than 0.50 dB. The codes that the trim returns at the sign-off corners are listed below, from the runs of tools/plots.py (`make plots`) on the transistors with the drawn leaves extracted. They equal the codes of the CI run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tester, code 1 (dB)
     - Tester, code 12 (dB)
     - Code
     - S21 after trim (dB)
     - S21 at code 5 (dB)
   * - tt
     - 13.22
     - 16.09
     - 5
     - 14.92
     - 14.92
   * - ss_cold
     - 13.56
     - 16.45
     - 4
     - 15.64
     - 15.93
   * - ss_hot
     - 13.56
     - 16.45
     - 4
     - 14.17
     - 14.48
   * - ff_cold
     - 12.41
     - 15.33
     - 9
     - 15.73
     - 14.96
   * - ff_hot
     - 12.41
     - 15.33
     - 9
     - 14.86
     - 14.08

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
     - 0.12
     - 1.41
   * - ss_cold
     - 0
     - 0
     - 1.56
   * - ss_hot
     - 0
     - 0.05
     - 1.64
   * - ff_cold
     - 0
     - 0
     - 1.20
   * - ff_hot
     - 0.02
     - 0.56
     - 1.22

During a 10 us ramp the gate follows the bias through Rb, so with 22 pF the part is awake within 0.02 us of the ramp's end, and with 47 pF it needs at most 0.56 us more. A faster ramp was not simulated. The gate then settles with the time constant of Rb and the coupling capacitor, 0.28 us with 22 pF and 0.61 us with 47 pF. The tester's wait of 10 time constants after a code change is longer than the 1.64 us that a step from code 5 to 12 takes at any corner.

8. Figures beyond the specification
===================================

The figures below are printed rows of the sign-off at tt and code 5, from the transistors with the drawn core extracted, in the CI run of Section 11. They have no limit.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Typical
     - Bench
   * - Output match S22, worst from 2.40 to 2.48 GHz
     - -7.0 dB
     - ports
   * - Reverse isolation S12 at 2.44 GHz
     - -50.4 dB
     - ports
   * - Input 1 dB compression point at 2.44 GHz, available power
     - -17.5 dBm
     - linearity
   * - Input third-order intercept, tones at 2.44 and 2.46 GHz
     - -5.8 dBm
     - linearity

The follower's output is only loosely matched to 50 ohm, because its 1/gm and the 5 pF coupling capacitor are sized for gain into the mixer and not for S22. The intercept is fitted to tones of -45, -40 and -35 dBm, where the third-order products rise with a slope of 3.30, so a fifth-order part is already in them. Each level's products stand at least 22 dB above the numerical floor, read at the seventh-order frequencies at the same level. Compression is read on a single-tone sweep from -40 to -12 dBm.

9. Typical curves
=================

Each plot is made by tools/plots.py (`make plots`) from simulations of the transistors with the drawn leaves extracted, except the dashed curves of Figure 2, which come from the model's records (Section 10).

.. figure:: plots/sparameters.png

   Figure 1. S21, S11, S22 and noise figure from 1 to 5 GHz at tt, 25 C, 1.80 V and code 5.

.. figure:: plots/gain_vs_code.png

   Figure 2. S21 at 2.44 GHz against trim code at -40, 25 and 85 C (tt, 1.80 V), transistors and model. The model is within 0.18 dB of the transistors at every code.

.. figure:: plots/gain_after_trim.png

   Figure 3. S21 at 2.44 GHz at each sign-off corner after trim and at code 5.

.. figure:: plots/vdd_esd_pulse.png

   Figure 4. VDD of the unpowered macro during the 0.5 A, 100 ns pulse, at ss_hot and tt.

.. figure:: plots/core_layout.png

   Figure 5. The drawn core, lna_core.

10. Model
=========

komet_lna/model.py models the macro as a cascade of noisy two-ports: the tester's 22 pF DC block, the pad, the protection junctions, Lg with its loss, Rg, the core (lna_amp with Ls), Ld, and the buffer into 50 ohm. Each two-port carries its noise as the ABCD correlation matrix of a series voltage and a shunt current at its input, and scikit-rf cascades them. The pad and the inductors are written from their equations with the values read from the macro's own files. The core's block carries the switched-off low-gain path from GATE to DRAIN, as high gain leaves it. The junctions, the core and the buffer come from block runs at the corner (komet_lna/blocks.py), which bias every block as in the macro and measure it alone at its own ports: S-parameters from ngspice's S-parameter analysis, and noise from .noise at five source impedances, fitted to the four noise parameters. No parameter is fitted to the macro's own S21 or NF.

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
     - 2.428
     - +0.000
     - +0.027
     - +0.07
   * - ss_cold
     - 4
     - 1.951
     - +0.001
     - +0.020
     - -0.03
   * - ss_hot
     - 4
     - 3.116
     - +0.001
     - +0.020
     - -0.00
   * - ff_cold
     - 9
     - 1.726
     - -0.001
     - +0.036
     - +0.38
   * - ff_hot
     - 9
     - 2.620
     - -0.001
     - +0.037
     - +0.23

The model has no supply node. Nearly all of its S21 and S11 error is the coupling of the buffer's current into the tank's return through the 1 ohm supply feed of the benches, which the cascade leaves out. Gain, S11 and NF against code at -40, 25 and 85 C on each corner's process and supply are recorded in doc/records/model_against_code.csv, made by `make records` (about 3 minutes on 8 cores).

11. Sign-off
============

The figures of this datasheet come from one run of `bash .ci/run` in a fresh clone with an empty HOME, which builds the layouts and the generated files and runs `signoff run` on every configuration in signoff/. The run is named below with its verdicts.

The run was made on commit 7926df1 and took 7 min 37 s on 8 cores, with the configurations side by side and the macro's leaves simulated with their parallel fingers merged (design notes, Section 13). Its results are listed below. The run of commit 270b4a0, which differs in the linearity bench and the documents, gave the same figures, with the linearity rows not measured (design notes, Section 14.9).

.. list-table::
   :header-rows: 1

   * - Configuration
     - Verdict
     - Checks
   * - (tests)
     - passed
     - 405 pytest cases
   * - signoff/komet_lna.toml
     - SIGNOFF PASS
     - lock 2 of 2, rebuilt 2 of 2, spec 31 of 31 at the five corners and 30 mismatch samples, faults 3 of 3
   * - signoff/komet_lna_crossings.toml
     - SIGNOFF PASS
     - spec at ss with res and cap low, -40 and 85 C
   * - signoff/lna_amp.toml
     - SIGNOFF PASS
     - DRC, LVS and the row on the block alone, extracted, five corners, faults 1 of 1
   * - signoff/lna_buffer.toml, lna_trim_dac.toml, lna_esd_diodes.toml, lna_esd_clamp.toml, lna_decap.toml, lna_mode.toml
     - SIGNOFF PASS
     - DRC, LVS and the rows on the block alone, extracted, five corners
   * - signoff/lna_lowgain.toml
     - SIGNOFF PASS
     - DRC, LVS and the switch's on-resistance row at ss_cold, extracted
   * - signoff/lna_core.toml
     - SIGNOFF PASS
     - DRC, LVS, the S21 row, faults 2 of 2

The planted faults were caught as follows: the clamp's gate strapped to VSS by the esd bench, the pad model written as 1.61 pF by the model's S11 row, a via left out of the core's IBUF route and the via4 onto the decoupling's VSS rail left out by the core's LVS, the amplifier's Cb strap stopped short of its VSS bar by the amplifier's LVS, and the NOR that gates LOWGAIN with EN wired to the buffered EN by the power-down row. The two ground slips are seen because the leaves stand on isosub islands, which keep Magic's extraction from joining two grounds through the substrate. The items still open are the RFIN protection at 2 kV HBM (Section 4), the intermittent crash of Magic's DRC of the core, and the modes' model, Touchstone and LEF views and full characterisation, listed in signoff/pending.

12. Modes
=========

EN and LOWGAIN set the macro's mode as listed below. The production trim is done in high gain, and the code it returns serves both modes. The pins are static CMOS inputs, each buffered by one inverter pair in the drawn leaf lna_mode.

.. list-table::
   :header-rows: 1

   * - EN
     - LOWGAIN
     - Mode
     - Use
   * - 0
     - x
     - power-down
     - between packets
   * - 1
     - 0
     - high gain
     - every figure of Sections 1 to 11
   * - 1
     - 1
     - low gain
     - strong signals, up to 0 dBm at RFIN

In power-down the reference is cut off from IREF, the DAC's mirror gate line and ICORE are pulled to VDD and ICAS and IBUF to VSS, so no bias current flows, and RFIN rises to VDD through the gate bias resistor. In low gain the input device's cascode gate is taken to VSS, so the input device carries no current, a diode in the replica's place holds the gate bias, and a switched path from the gate to the follower's input carries the signal and sets the match. The figures of the modes are listed below, from the CI run of Section 11 (transistors, every leaf extracted), over the five sign-off corners at the code the trim returns, unless a row names another code.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Limit
     - Bench
   * - Gain step, high-gain S21 after trim less low-gain S21 (dB)
     - 21.64
     - 21.68
     - 22.24
     - 16 to 24
     - lowgain
   * - Low-gain S21 at 2.44 GHz (dB)
     - -7.47
     - -6.76
     - -6.43
     - printed
     - lowgain
   * - Low-gain S11, worst from 2.40 to 2.48 GHz (dB)
     - -13.4
     - -12.9
     - -11.6
     - at most -8
     - lowgain
   * - Low-gain input 1 dB compression at 2.44 GHz, available power (dBm)
     - +4.41
     - +4.61
     - +4.76
     - at least 0
     - lowgain
   * - Low-gain noise figure at 2.44 GHz (dB)
     - 10.8
     - 12.2
     - 13.8
     - printed
     - lowgain
   * - Low-gain supply power (mW)
     - 6.75
     - 7.68
     - 8.67
     - at most 22 at tt
     - lowgain
   * - Low-gain least mu, 100 MHz to 20 GHz, codes 0 and 15, 1 ohm feed and package
     - 1.015
     - 1.022
     - 1.032
     - at least 1
     - stab, package
   * - Settling after a LOWGAIN edge to within 0.5 dB, code 5, 22 pF (us)
     - 1.0
     - 1.5
     - 1.5
     - at most 2
     - lowgain_edges
   * - High-gain tone after a round trip through low gain, less before (dB)
     - -0.0014
     - +0.0001
     - +0.0034
     - within 0.1
     - lowgain_edges
   * - Supply current with EN low, 1.98 V and 85 C (uA)
     - 0.018
     - 0.056
     - 0.280
     - at most 1
     - powerdown
   * - Wake-up from an EN edge to within 0.5 dB, code 5, 47 pF (us)
     - 3.0
     - 3.5
     - 3.5
     - at most 5
     - wake

The power-down figure is simulated with the reference sink as an nfet mirror, which leaves the pin once the macro cuts it off, and adds 0.8 pA for the decoupling's gate tunnelling, which the kit's cards do not carry (an estimate from BSIM4's default gate tunnelling parameters, design notes, Section 10.1). It holds with LOWGAIN and TRIM0 to TRIM3 at VSS or VDD. A pin held high below VDD draws more current through its input inverter, and with the four TRIM pins 0.2 V below VDD the power-down current misses its 1 uA limit. The settling and wake-up figures are read in tone windows 0.25 and 0.5 us apart, so each is the time of the first window from which the tone stays within 0.5 dB. Low gain is for strong signals only: its noise figure is that of a passive path in front of the follower. The model, Touchstone and LEF views of the modes and their full characterisation against code, temperature and supply are not made yet (signoff/pending).

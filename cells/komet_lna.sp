* ==============================================================================
* komet_lna.sp  2.44 GHz receive LNA macro
* ==============================================================================
* The leaves come from cells/ through the netlister or the bench, not
* from an include here, so that sign-off can swap in their extracted views.

.include ../models/lna_passives.sp
.include lna_core_wiring.sp

.subckt komet_lna RFIN RFOUT IREF TRIM0 TRIM1 TRIM2 TRIM3 EN LOWGAIN VDD VSS

* ------------------------------------------------------------------------------
* RF input: pad and junctions form the shunt arm of the match
* ------------------------------------------------------------------------------
xpad    RFIN   VSS           lna_pad
xesd    RFIN   VDD    VSS    lna_esd_diodes
xlg     RFIN   LGOUT         lna_inductor  l=4.5n
rg      LGOUT  GATE          0.57                 $ M1's drawn fingers and end contacts, tests/test_gate_resistance.py

* ------------------------------------------------------------------------------
* Core, load and buffer
* ------------------------------------------------------------------------------
xamp    GATE   SOURCE DRAIN  ICORE  ICAS  VDD  VSS  lna_amp
xls     SOURCE VSS           lna_inductor  l=0.4n
xld     VDD    DRAIN         lna_inductor  l=4.0n
xbuf    DRAIN  RFOUT  IBUF   VDD    VSS   lna_buffer

* ------------------------------------------------------------------------------
* Bias and supply protection
* ------------------------------------------------------------------------------
xdac    IREFI  TRIM0  TRIM1  TRIM2  TRIM3  ICORE  ICAS  IBUF  VDD  VSS  lna_trim_dac
xclamp  CLAMPVDD  CLAMPVSS   lna_esd_clamp
xdecap  DECAPVDD  VSS        lna_decap

* ------------------------------------------------------------------------------
* Mode inputs and power-down
* ------------------------------------------------------------------------------
xmode   EN     LOWGAIN IREF  IREFI  ICORE  ICAS  IBUF  LG  VDD  VSS  lna_mode
xlow    GATE   DRAIN  LG     VSS    lna_lowgain

* ------------------------------------------------------------------------------
* Wiring between the drawn leaves, extracted from the drawn core
* ------------------------------------------------------------------------------
xwiring RFIN   GATE   SOURCE DRAIN  RFOUT ICORE ICAS IBUF IREFI LG  VSS  lna_core_wiring

* Clamp rails, fingers and contacts, from the port labels of the drawn clamp
* to its diffusion, with the kit's high contact and sheet resistances (design
* notes, Section 6). Neither the models nor a capacitance-only extraction
* make them.
rw_clamp_vdd  VDD       CLAMPVDD  0.395
rw_clamp_vss  CLAMPVSS  VSS       0.389

* Decoupling's series resistance at the high resistance values: 0.471 ohm in
* the drawn block (channel at ss 85 C, gate poly, contacts, straps and rails
* fed from one end) and 0.11 ohm in the core: the metal5 VSS sheet 0.068, its
* 105 via4 onto the block's VSS rail 0.008, the landing's 220 via4 and 504
* via3 onto the clamp 0.020 and the metal3 VDD bridge 0.014. The MOS cards
* are quasi-static and the extraction holds no resistance (design notes,
* Section 10).
rw_decap      VDD       DECAPVDD  0.58

.ends komet_lna

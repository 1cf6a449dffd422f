* ==============================================================================
* lna_core.sp  drawn core of the macro, seven leaves
* ==============================================================================
* The schematic that the core layout is compared with. The macro places the
* same seven leaves with the same nets, beside the parts that are not drawn
* (pad model, lumped inductors, Rg and the computed resistance of the clamp's
* rails and of the decoupling).

.include lna_amp.sp
.include lna_buffer.sp
.include lna_trim_dac.sp
.include lna_esd_diodes.sp
.include lna_esd_clamp.sp
.include lna_decap.sp
.include lna_mode.sp
.include lna_lowgain.sp

.subckt lna_core RFIN GATE SOURCE DRAIN RFOUT IREF TRIM0 TRIM1 TRIM2 TRIM3 EN LOWGAIN VDD VSS

xesd    RFIN   VDD    VSS    lna_esd_diodes
xamp    GATE   SOURCE DRAIN  ICORE  ICAS  VDD  VSS  lna_amp
xbuf    DRAIN  RFOUT  IBUF   VDD    VSS   lna_buffer
xdac    IREFI  TRIM0  TRIM1  TRIM2  TRIM3  ICORE  ICAS  IBUF  VDD  VSS  lna_trim_dac
xclamp  VDD    VSS    lna_esd_clamp
xdecap  VDD    VSS    lna_decap
xmode   EN     LOWGAIN IREF  IREFI  ICORE  ICAS  IBUF  LG  VDD  VSS  lna_mode
xlow    GATE   DRAIN  LG     VSS    lna_lowgain

.ends lna_core

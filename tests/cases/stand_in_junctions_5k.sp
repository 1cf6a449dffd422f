* ==============================================================================
* stand_in_junctions_5k.sp  lossy stand-in for lna_esd_diodes
* ==============================================================================
* 100 fF and 5 kohm from PAD to VSS, lossy enough that the noise figure
* penalty of the junctions is some hundredths of a dB.

.subckt lna_esd_diodes PAD VDD VSS
cjunction  PAD  VSS  100f
rleak      PAD  VSS  5k
.ends lna_esd_diodes

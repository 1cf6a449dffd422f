* ==============================================================================
* stand_in_s11_notch.sp  stand-in for komet_lna with a trap at 2.44 GHz
* ==============================================================================
* Input 75 ohm with a series 5 ohm, 10 nH and 425.46 fF trap across it,
* which resonates at 2.44 GHz, so that S11 is worst mid-band. Output 50 ohm,
* driven by RFIN.

.subckt komet_lna RFIN RFOUT IREF TRIM0 TRIM1 TRIM2 TRIM3 EN LOWGAIN VDD VSS
rref    IREF   VSS    10k
rin     RFIN   VSS    75
rtrap   RFIN   trap1  5
ltrap   trap1  trap2  10n
ctrap   trap2  VSS    425.46f
eout    mid    VSS    RFIN   VSS    1
rout    mid    RFOUT  50
.ends komet_lna

* ==============================================================================
* stand_in_s11_rising.sp  stand-in for komet_lna whose match worsens upward
* ==============================================================================
* Input 3 nH in series with 75 ohm, so that behind the 22 pF block S11 is
* worst at the top of the band. Output 50 ohm, driven by RFIN.

.subckt komet_lna RFIN RFOUT IREF TRIM0 TRIM1 TRIM2 TRIM3 EN LOWGAIN VDD VSS
rref    IREF   VSS    10k
lin     RFIN   inner  3n
rin     inner  VSS    75
eout    mid    VSS    RFIN   VSS    1
rout    mid    RFOUT  50
.ends komet_lna

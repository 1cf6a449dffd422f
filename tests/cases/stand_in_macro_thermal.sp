* ==============================================================================
* stand_in_macro_thermal.sp  stand-in for komet_lna with a thermal output
* ==============================================================================
* As stand_in_macro.sp, except that the 50 ohm output resistor has a first
* order coefficient of 1 %/K about 27 C, so that S21 scales by
* 100 / (50 + 50 (1 + 0.01 (T - 27))).

.subckt komet_lna RFIN RFOUT IREF TRIM0 TRIM1 TRIM2 TRIM3 EN LOWGAIN VDD VSS

* reference pin sinks its 20 uA into VSS
rref    IREF   VSS    10k

* input
rin     RFIN   VSS    75
ibias   VSS    RFIN   dc 4m
ccouple RFIN   sense  1u
rsense  sense  VSS    1g noisy=0

* trim bits read against the supply, LSB on TRIM0
bgain   mid    VSS    v = v(sense, VSS) * (1 + v(TRIM0)/v(VDD) + 2*v(TRIM1)/v(VDD)
+                         + 4*v(TRIM2)/v(VDD) + 8*v(TRIM3)/v(VDD)) * v(VDD) / 28.8
rout    mid    RFOUT  50 tc1=0.01 noisy=0

.ends komet_lna

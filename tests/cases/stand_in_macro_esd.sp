* ==============================================================================
* stand_in_macro_esd.sp  stand-in for komet_lna with protection junctions
* ==============================================================================
* As stand_in_macro.sp, with the protection junctions on RFIN as the macro
* places them. With stand_in_junctions_5k.sp the input is 75 ohm in parallel
* with 5 kohm and 100 fF, biased at 4 mA times 75 || 5000 ohm.

.subckt komet_lna RFIN RFOUT IREF TRIM0 TRIM1 TRIM2 TRIM3 EN LOWGAIN VDD VSS

* reference pin sinks its 20 uA into VSS
rref    IREF   VSS    10k

* input and its protection
rin     RFIN   VSS    75
ibias   VSS    RFIN   dc 4m
xesd    RFIN   VDD    VSS    lna_esd_diodes
ccouple RFIN   sense  1u
rsense  sense  VSS    1g noisy=0

* trim bits read against the supply, LSB on TRIM0
bgain   mid    VSS    v = v(sense, VSS) * (1 + v(TRIM0)/v(VDD) + 2*v(TRIM1)/v(VDD)
+                         + 4*v(TRIM2)/v(VDD) + 8*v(TRIM3)/v(VDD)) * v(VDD) / 28.8
rout    mid    RFOUT  50 noisy=0

.ends komet_lna

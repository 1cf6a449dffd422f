* ==============================================================================
* stand_in_macro.sp  linear stand-in for komet_lna in the bench tests
* ==============================================================================
* Known answers at every code c and supply V:
*   input    75 ohm to VSS, biased at 0.3 V by a 4 mA source
*   voltage  gain from RFIN to the unloaded output (1 + c) V / 28.8
*   output   50 ohm, noiseless
* Only the 75 ohm input resistor makes noise.

.subckt komet_lna RFIN RFOUT IREF TRIM0 TRIM1 TRIM2 TRIM3 EN LOWGAIN VDD VSS

* reference pin sinks its 20 uA into VSS
rref    IREF   VSS    10k

* input
rin     RFIN   VSS    75
ibias   VSS    RFIN   dc 4m

* The gain reads RFIN through a 1 uF coupling, so that it has no DC part and
* neither the trim pins' resistors nor the supply's add noise through it.
ccouple RFIN   sense  1u
rsense  sense  VSS    1g noisy=0

* trim bits read against the supply, LSB on TRIM0
bgain   mid    VSS    v = v(sense, VSS) * (1 + v(TRIM0)/v(VDD) + 2*v(TRIM1)/v(VDD)
+                         + 4*v(TRIM2)/v(VDD) + 8*v(TRIM3)/v(VDD)) * v(VDD) / 28.8
rout    mid    RFOUT  50 noisy=0

.ends komet_lna

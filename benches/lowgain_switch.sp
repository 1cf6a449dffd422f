* lna_lowgain switch on-resistance testbench
* ==============================================================================
* lowgain_switch.sp  switch drain-source voltage and current over a +3 dBm cycle
* ==============================================================================

* The switch's current is read in DRAIN's return, which carries all of it
* but the 19 kohm bias resistor's share and the charge of FBSW and FBC.
* The current into GATE would include the gate shunt.

.param amplitude=0.70

* ------------------------------------------------------------------------------
* Drive and loads
* ------------------------------------------------------------------------------
* GATE at M1's gate bias with its swing at +3 dBm in the macro, DRAIN on the
* tank's 116 ohm at resonance
vlg      DRIVELG    0        {vdd}
rlg      DRIVELG    LG       1k
vgate    DRIVEGATE  0        dc 0.82 sin(0.82 {amplitude} 2.44g)
rgate    DRIVEGATE  GATE     10
vtank    TANK       0        {vdd}
rtank    TANK       RETURN   116
vsense   RETURN     DRAIN    0

xlow     GATE       DRAIN    LG    0    lna_lowgain

.control
set num_threads=1
save v(xlow.tap) v(xlow.fbsw) i(vsense)
tran 1p 20n 0 5p
let vds = v(xlow.tap) - v(xlow.fbsw)
let ids = -i(vsense)
wrdata lowgain_switch_large.txt vds ids

alterparam amplitude=0.001
reset
tran 1p 20n 0 5p
let vds = v(xlow.tap) - v(xlow.fbsw)
let ids = -i(vsense)
wrdata lowgain_switch_rest.txt vds ids
.endc

.end

* komet_lna supply ESD testbench
* ==============================================================================
* esd.sp  0.5 A pulse into the unpowered VDD of the macro
* ==============================================================================
* VDD has no supply during the pulse, so the deck does not use the corner's
* vdd parameter.

.include ../cells/komet_lna.sp

xdut     RFIN  RFOUT  IREF  TRIM0  TRIM1  TRIM2  TRIM3  EN  LOWGAIN  VDD  0  komet_lna

* pulse into VDD, 10 ns edges and 100 ns top
ipulse   0       VDD     pwl(0 0 10n 0.5 110n 0.5 120n 0)

* RF ports
cblock   RFIN    SOURCE  22p
rsource  SOURCE  0       50
rload    RFOUT   0       50

* control pins
* IREF is left open through a 0 A sink, as the unpowered reference would
* leave it. Tied low through 1 kohm, it would turn on the DAC's pfet mirrors
* and carry pulse current beside the clamp. The 1 Gohm bleed keeps the node
* defined if the DAC gives it no DC path.
iref     IREF    0       0
rbleed   IREF    0       1g
rtrim0   TRIM0   0       1k
rtrim1   TRIM1   0       1k
rtrim2   TRIM2   0       1k
rtrim3   TRIM3   0       1k
ren      EN      0       1k
rlowgain LOWGAIN 0       1k

.save v(VDD) @r.xdut.rw_clamp_vdd[i]
* Gear integration, so that a part whose clamp does not turn on still
* converges and reads high, rather than stopping the run with an error.
.option method=gear
.tran 0.1n 400n

.control
* A part whose clamp does not turn on climbs into junction breakdown, which
* simulates for minutes a corner. The run stops once VDD passes 10 V, three
* times the limit, and the peak is read up to there.
stop when v(VDD) > 10
run
let vdd_node = v(VDD)
* The clamp current is read in its VDD rail resistor, because the extracted
* clamp has no named devices.
let iclamp = @r.xdut.rw_clamp_vdd[i]
let vdd_max = vecmax(vdd_node)
let at_peak = vdd_node ge vdd_max
let clamp_share = vecmax(at_peak*iclamp)/0.5
echo "vdd_peak_v = $&vdd_max"
echo "clamp_share = $&clamp_share"
.endc

.end

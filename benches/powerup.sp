* lna_esd_clamp power-up testbench
* ==============================================================================
* powerup.sp  power clamp current at a supply ramp
* ==============================================================================


* supply ramp through 1 ohm
vsupply  SUPPLY  0    pwl(0 0 10u {vdd} 40u {vdd})
rsupply  SUPPLY  VDD  1

xclamp   VDD     0    lna_esd_clamp

* The trigger settles within 30 time constants of the ramp's end, so the
* leakage is the average over the last 2 us of the 40 us run.
.save i(vsupply)
.tran 10n 40u

.control
run
let iclamp = -i(vsupply)
meas tran clamp_peak  max iclamp  from=0    to=10u
meas tran clamp_leak  avg iclamp  from=38u  to=40u
let clamp_peak_ma = clamp_peak*1e3
let clamp_leak_ua = clamp_leak*1e6
echo "clamp_peak_ma = $&clamp_peak_ma"
echo "clamp_leak_ua = $&clamp_leak_ua"
.endc

.end

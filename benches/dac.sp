komet-lna trim DAC bench

* ==============================================================================
* dac.sp  trim DAC currents through all 16 codes
* ==============================================================================

* Gear integration, because the trapezoidal rule leaves the capacitive current
* of the held output pins ringing from one time point to the next.
.option method=gear

* ------------------------------------------------------------------------------
* Supply, reference and trim code
* ------------------------------------------------------------------------------
vsupply  SUPPLY  0      {vdd}
rsupply  SUPPLY  VDD    1
iref     IREF    0      20u

* Each code is held 2 us, counting 0 to 15 and back to 0 at 32 us.
vtrim0   DRIVE0  0      pulse(0 {vdd}  2u 1n 1n  1.999u  4u)
vtrim1   DRIVE1  0      pulse(0 {vdd}  4u 1n 1n  3.999u  8u)
vtrim2   DRIVE2  0      pulse(0 {vdd}  8u 1n 1n  7.999u 16u)
vtrim3   DRIVE3  0      pulse(0 {vdd} 16u 1n 1n 15.999u 32u)
rtrim0   DRIVE0  TRIM0  1k
rtrim1   DRIVE1  TRIM1  1k
rtrim2   DRIVE2  TRIM2  1k
rtrim3   DRIVE3  TRIM3  1k

* ------------------------------------------------------------------------------
* Outputs held at typical pin voltages
* ------------------------------------------------------------------------------
* Override the pin voltages with --at to check compliance.
.param core_pin=0.85 cas_pin=1.20 buf_pin=0.80
vcore    ICORE   0      {core_pin}
vcas     ICAS    0      {cas_pin}
vbuf     IBUF    0      {buf_pin}

xdac  IREF TRIM0 TRIM1 TRIM2 TRIM3 ICORE ICAS IBUF VDD 0  lna_trim_dac

.control
save i(vsupply) i(vcore) i(vcas) i(vbuf)
tran 2n 34u 0 5n

* slot averages
* The run is resampled every 2 ns, and each slot is averaged over its last
* 0.2 us. Slot 16 is code 0 again, after the full-scale step down.
linearize i(vsupply) i(vcore) i(vcas) i(vbuf)
let settled = vector(17)
let code = 0
while code < 17
  let last = 1000 * code + 994
  let first = last - 100
  let settled[code] = mean(i(vcore)[$&first,$&last])
  let code = code + 1
end
let first = 5894
let last = 5994
let icas_ua = 1e6 * mean(i(vcas)[$&first,$&last])
let ibuf_ua = 1e6 * mean(i(vbuf)[$&first,$&last])
let idd_ua = -1e6 * mean(i(vsupply)[$&first,$&last]) - settled[5] * 1e6 - icas_ua - ibuf_ua

* error and steps
let icore_ua = 1e6 * settled[0,15]
let ideal = 20 * (5 + vector(16))
let error = 100 * abs(icore_ua - ideal) / ideal
let steps = icore_ua[1,15] - icore_ua[0,14]

* settling to 1%
* Settling ends at the last time point, after the edge, where ICORE lies
* outside 1% of its value at the end of the slot.
let settle = vector(16)
let code = 1
while code < 17
  let edge = 2u * code
  let final = settled[code]
  let outside = (abs(i(vcore) - final) gt 0.01 * final) * (time gt edge) * (time lt edge + 1.99u)
  let settle[code - 1] = vecmax(outside * (time - edge))
  let code = code + 1
end

* results
let code = 0
while code < 16
  let value = icore_ua[code]
  echo "icore_ua_code$&code = $&value"
  let code = code + 1
end
let icore_error_pct = vecmax(error)
let icore_min_step_ua = vecmin(steps)
let icore_settle_us = 1e6 * vecmax(settle)
echo "icas_ua = $&icas_ua"
echo "ibuf_ua = $&ibuf_ua"
echo "icore_error_pct = $&icore_error_pct"
echo "icore_min_step_ua = $&icore_min_step_ua"
echo "icore_settle_us = $&icore_settle_us"
echo "idd_ua = $&idd_ua"
.endc

.end

* wakeup: komet_lna supply current settling after power-up and a code step
* ==============================================================================
* wakeup.sp  wake-up and trim step settling of the macro
* ==============================================================================

.include ../cells/komet_lna.sp

.param tramp = 10u
.param tstep = 30u

* ------------------------------------------------------------------------------
* Trim codes
* ------------------------------------------------------------------------------
* Part a (22 pF block) steps from code 5 to code 12 at 30 us, part b (47 pF
* block) stays at code 5.
.param code = 5
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8)}
.param stepcode = 12
.param step0 = {stepcode - 2*floor(stepcode/2)}
.param step1 = {floor(stepcode/2) - 2*floor(stepcode/4)}
.param step2 = {floor(stepcode/4) - 2*floor(stepcode/8)}
.param step3 = {floor(stepcode/8)}

* ------------------------------------------------------------------------------
* Part a: 22 pF block, code 5 then 12
* ------------------------------------------------------------------------------
* The dc values are the settled state, which the op before the transient
* reads; the transient starts from the PWL values at time 0.
vsup_a   supply_a  0        dc {vdd}  pwl(0 0 {tramp} {vdd})
rsup_a   supply_a  vdd_a    1
* The reference follows the supply ramp, as the bias generator that feeds it does.
iref_a   iref_a    0        dc 20u    pwl(0 0 {tramp} 20u)
vtrim0_a t0_a      0        dc {vdd*step0}  pwl(0 0 {tramp} {vdd*bit0} {tstep} {vdd*bit0} {tstep+1n} {vdd*step0})
vtrim1_a t1_a      0        dc {vdd*step1}  pwl(0 0 {tramp} {vdd*bit1} {tstep} {vdd*bit1} {tstep+1n} {vdd*step1})
vtrim2_a t2_a      0        dc {vdd*step2}  pwl(0 0 {tramp} {vdd*bit2} {tstep} {vdd*bit2} {tstep+1n} {vdd*step2})
vtrim3_a t3_a      0        dc {vdd*step3}  pwl(0 0 {tramp} {vdd*bit3} {tstep} {vdd*bit3} {tstep+1n} {vdd*step3})
rtrim0_a t0_a      trim0_a  1k
rtrim1_a t1_a      trim1_a  1k
rtrim2_a t2_a      trim2_a  1k
rtrim3_a t3_a      trim3_a  1k
ven_a    en_a      0        dc {vdd}    pwl(0 0 {tramp} {vdd})
ren_a    en_a      enpin_a  1k
rlg_a    0         lgpin_a  1k
vsrc_a   src_a     0        dc 0
rsrc_a   src_a     blk_a    50
cblk_a   blk_a     rfin_a   22p
rload_a  rfout_a   0        50

xdut_a   rfin_a rfout_a iref_a trim0_a trim1_a trim2_a trim3_a enpin_a lgpin_a vdd_a 0 komet_lna

* ------------------------------------------------------------------------------
* Part b: 47 pF block, code 5
* ------------------------------------------------------------------------------
vsup_b   supply_b  0        dc {vdd}  pwl(0 0 {tramp} {vdd})
rsup_b   supply_b  vdd_b    1
iref_b   iref_b    0        dc 20u    pwl(0 0 {tramp} 20u)
vtrim0_b t0_b      0        dc {vdd*bit0}  pwl(0 0 {tramp} {vdd*bit0})
vtrim1_b t1_b      0        dc {vdd*bit1}  pwl(0 0 {tramp} {vdd*bit1})
vtrim2_b t2_b      0        dc {vdd*bit2}  pwl(0 0 {tramp} {vdd*bit2})
vtrim3_b t3_b      0        dc {vdd*bit3}  pwl(0 0 {tramp} {vdd*bit3})
rtrim0_b t0_b      trim0_b  1k
rtrim1_b t1_b      trim1_b  1k
rtrim2_b t2_b      trim2_b  1k
rtrim3_b t3_b      trim3_b  1k
ven_b    en_b      0        dc {vdd}    pwl(0 0 {tramp} {vdd})
ren_b    en_b      enpin_b  1k
rlg_b    0         lgpin_b  1k
vsrc_b   src_b     0        dc 0
rsrc_b   src_b     blk_b    50
cblk_b   blk_b     rfin_b   47p
rload_b  rfout_b   0        50

xdut_b   rfin_b rfout_b iref_b trim0_b trim1_b trim2_b trim3_b enpin_b lgpin_b vdd_b 0 komet_lna

.option method=gear
.save v(rfin_a) v(rfin_b) i(vsup_a) i(vsup_b)

.control
* settled gate bias
op
let gate_a = v(rfin_a)
let gate_b = v(rfin_b)

tran 10n 60u 0 20n
linearize v(rfin_a) v(rfin_b) i(vsup_a) i(vsup_b)
let idd_a = -i(vsup_a)
let idd_b = -i(vsup_b)

* settling criterion
* The run is resampled every 10 ns, so index k is k*10 ns. A window settles at
* the last point where the supply current lies outside 1% of its final value,
* which is the mean over the window's last 2 us. A number is printed only if
* that point comes before the last 4 us, and the mean over 2 us ending 4 us
* before the window's end is within 0.1% of the final value, so that a current
* still drifting at the end prints no figure.

* wake-up, 22 pF
let current = idd_a[1000,2999]
let elapsed = 10n * vector(2000)
let final = mean(idd_a[2800,2999])
let drift = abs(mean(idd_a[2400,2599]) - final) / final
let outside = abs(current - final) gt 0.01 * final
let wake_22p_us = 1e6 * vecmax(outside * elapsed)
if (wake_22p_us lt 16) & (drift lt 1e-3)
  echo "wake_22p_us = $&wake_22p_us"
else
  echo "wake_22p: supply current not settled by 30 us"
end

* wake-up, 47 pF
let current = idd_b[1000,2999]
let final = mean(idd_b[2800,2999])
let drift = abs(mean(idd_b[2400,2599]) - final) / final
let outside = abs(current - final) gt 0.01 * final
let wake_47p_us = 1e6 * vecmax(outside * elapsed)
if (wake_47p_us lt 16) & (drift lt 1e-3)
  echo "wake_47p_us = $&wake_47p_us"
else
  echo "wake_47p: supply current not settled by 30 us"
end

* code step, 22 pF
let current = idd_a[3000,6000]
let elapsed = 10n * vector(3001)
let final = mean(idd_a[5800,6000])
let drift = abs(mean(idd_a[5400,5599]) - final) / final
let outside = abs(current - final) gt 0.01 * final
let code_step_us = 1e6 * vecmax(outside * elapsed)
if (code_step_us lt 26) & (drift lt 1e-3)
  echo "code_step_us = $&code_step_us"
else
  echo "code_step: supply current not settled by 60 us"
end

* gate bias error at the end
let error_a = 1e3 * (mean(v(rfin_a)[5900,6000]) - op1.gate_a)
let error_b = 1e3 * (mean(v(rfin_b)[5900,6000]) - op1.gate_b)
let settle_gate_mv = error_a
if abs(error_b) gt abs(error_a)
  let settle_gate_mv = error_b
end
echo "settle_gate_mv = $&settle_gate_mv"
.endc
.end

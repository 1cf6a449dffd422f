* tran: komet_lna from a supply ramp, -30 dBm tone at 2.44 GHz, nominal code
* ==============================================================================
* tran.sp  power-up and tone gain of the whole macro
* ==============================================================================

.include ../cells/komet_lna.sp

.param ftone = 2.44e9
.param vtone = 0.02          $ EMF amplitude of -30 dBm available from 50 ohm
.param tramp = 10u
.param ttone = {tramp + 3u}

* ------------------------------------------------------------------------------
* Supply, reference and trim code
* ------------------------------------------------------------------------------
.param code = 5
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8)}

vsup   supply  0     pwl(0 0 {tramp} {vdd})
rsup   supply  vdd   1
* The reference follows the supply ramp, as the bias generator that feeds it does.
iref   iref    0     pwl(0 0 {tramp} 20u)
vtrim0 t0      0     pwl(0 0 {tramp} {vdd*bit0})
vtrim1 t1      0     pwl(0 0 {tramp} {vdd*bit1})
vtrim2 t2      0     pwl(0 0 {tramp} {vdd*bit2})
vtrim3 t3      0     pwl(0 0 {tramp} {vdd*bit3})
rtrim0 t0      trim0 1k
rtrim1 t1      trim1 1k
rtrim2 t2      trim2 1k
rtrim3 t3      trim3 1k
ven    enpin   0     pwl(0 0 {tramp} {vdd})
ren    enpin   en    1k
rlowg  0       lowgain 1k

* ------------------------------------------------------------------------------
* 50 ohm source through the 22 pF block, 50 ohm load
* ------------------------------------------------------------------------------
vsrc   src     0     dc 0 sin(0 {vtone} {ftone} {ttone})
rsrc   src     blk   50
cblk   blk     rfin  22p
rload  rfout   0     50

* time-step bound over the tone
* The pulse's edges are breakpoints at most 10 ps apart from the start of the
* tone, so the 2 ns step of the ramp never spans a tone period there. With the
* 2 ns step alone the tone gain read 0.11 dB low at tt. The node loads nothing.
vstep  stepmark 0    pulse(0 1m {ttone} 1p 1p 9p 20p)
rstep  stepmark 0    1k

xdut   rfin rfout iref trim0 trim1 trim2 trim3 en lowgain vdd 0 komet_lna

.option method=gear
.save v(rfout) v(supply) i(vsup)

.control
* The tone starts at 13 us; 32 ns of it are simulated.
tran 10p 13.032u 0 2n

* Fundamental over the last 48 periods of the tone, by a plain DFT on a 10 ps grid.
linearize v(rfout) v(supply) i(vsup)
let tperiod = 1/2.44e9
let twin = 48*tperiod
let tend = 13.032e-6
let tnow = time
let inwin = (tnow ge (tend - twin)) * (tnow le tend)
let share = mean(inwin)
let wt = 2*pi*2.44e9*tnow
let vout = v(rfout)
let re = 2*mean(vout*cos(wt)*inwin)/share
let im = 2*mean(vout*sin(wt)*inwin)/share
let vamp = sqrt(re*re + im*im)
let gain = 20*log10(2*vamp/0.02)
let pwr = -1000*mean(v(supply)*i(vsup)*inwin)/share
echo "gain_db = $&gain"
echo "power_mw = $&pwr"
.endc
.end

* powerdown: komet_lna supply current with EN low
* ==============================================================================
* powerdown.sp  supply current in power-down
* ==============================================================================

.include ../cells/komet_lna.sp

* ------------------------------------------------------------------------------
* Supply, reference sink and pins
* ------------------------------------------------------------------------------
* The part runs at code 15 with LOWGAIN high, which switches on every DAC
* unit and the low-gain controls, and EN falls at 1 us.
vsup     supply   0        dc {vdd}
rsup     supply   vdd      1
vtrim    high     0        dc {vdd}
rtrim0   high     trim0    1k
rtrim1   high     trim1    1k
rtrim2   high     trim2    1k
rtrim3   high     trim3    1k
rlowgain high     lowgain  1k
ven      enpin    0        dc {vdd}  pwl(0 {vdd} 1u {vdd} 1.001u 0)
ren      enpin    en       1k

* reference sink
* The radio's reference is an nfet mirror output, which leaves the pin once
* the macro cuts it off. An ideal sink would drive the pin below VSS and
* force its 20 uA through the cut-off switch.
vsink    sinksup  0        dc 1.8
isink    sinksup  sinkd    20u
xsinkd   sinkd    sinkd    0  0  sky130_fd_pr__nfet_01v8  w=4 l=1  ad=1.16 as=1.16 pd=8.58 ps=8.58
xsinko   iref     sinkd    0  0  sky130_fd_pr__nfet_01v8  w=4 l=1  ad=1.16 as=1.16 pd=8.58 ps=8.58

* RF ports
vsrc     src      0        dc 0
rsrc     src      blk      50
cblk     blk      rfin     22p
rload    rfout    0        50

xdut     rfin rfout iref trim0 trim1 trim2 trim3 en lowgain vdd 0 komet_lna

* ------------------------------------------------------------------------------
* Decoupling leakage, estimate
* ------------------------------------------------------------------------------
* The kit's nfet cards carry no gate tunnelling current, so the decoupling's
* 5182 um2 of 4.148 nm oxide leaks nothing in any run. Its estimate, 1.5e-8
* A/cm2 at 1.98 V and 85 C (design notes, Section 10.1), is added by hand.
.csparam decap_leak = {1.5e-8 * 5182e-8}

.option method=gear
.save i(vsup) v(rfin)

.control
tran 10n 40u
* The gate and RFIN charge to VDD in about 3 us, so the last 5 us are taken.
meas tran supply_avg avg i(vsup) from=35u to=40u
meas tran rfin_end   avg v(rfin) from=35u to=40u
let decap_ua = 1e6*decap_leak
let simulated_ua = -1e6*supply_avg
let pd_current_ua = simulated_ua + decap_ua
echo "pd_simulated_ua = $&simulated_ua"
echo "pd_decap_estimate_ua = $&decap_ua"
echo "pd_current_ua = $&pd_current_ua"
echo "pd_rfin_v = $&rfin_end"
.endc
.end

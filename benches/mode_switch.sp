komet-lna mode leaf reference switch bench

* ==============================================================================
* mode_switch.sp  drop across the reference power-down switch
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and mode pins
* ------------------------------------------------------------------------------
vsupply  SUPPLY   0        {vdd}
rsupply  SUPPLY   VDD      1
ven      DRIVEEN  0        {vdd}
ren      DRIVEEN  EN       1k
vlow     DRIVELOW 0        0
rlow     DRIVELOW LOWGAIN  1k

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* the trim DAC's reference diode on IREFI, the bench's sink on IREF
xdiode   IREFI    IREFI    VDD      VDD  sky130_fd_pr__pfet_01v8  w=16 l=2  ad=4.64 as=4.64 pd=32.58 ps=32.58
iref     IREF     0        20u

rcore    ICORE    0        100k
rcas     ICAS     0        100k
rbuf     IBUF     0        100k
clg      LG       0        10f

xmode  EN LOWGAIN IREF IREFI ICORE ICAS IBUF LG VDD 0  lna_mode

.control
set num_threads=1
save v(IREF) v(IREFI)
op
let iref_switch_drop_mv = 1000 * (v(IREFI) - v(IREF))
echo "iref_switch_drop_mv = $&iref_switch_drop_mv"
.endc

.end

* package: two-port stability of komet_lna in its package at codes 0 and 15, both gains
* ==============================================================================
* package.sp  mu-factor with bond-wired supply and ground
* ==============================================================================
* Each part has its own package: VDD through 0.1 ohm and 1.0 nH from the
* ideal supply, and the macro's VSS through 0.2 nH to the board ground,
* shared by every return of the macro. The 50 ohm load at RFOUT returns to
* the macro's own VSS, because the mixer is on the same die, while the
* source returns to the board. Reference sink and trim pins are tied to the
* macro's own rails.

.include ../cells/komet_lna.sp

vsup    supply  0      {vdd}

* ------------------------------------------------------------------------------
* Part at code 0, ports 1 and 2
* ------------------------------------------------------------------------------
rpkga   supply  bonda  0.1
lpkga   bonda   vdda   1.0n
lgnda   vssa    0      0.2n
irefa   irefa   vssa   20u
rta0    vssa    ta0    1k
rta1    vssa    ta1    1k
rta2    vssa    ta2    1k
rta3    vssa    ta3    1k
rena    vdda    ena    1k
rlga    vssa    lga    1k
vp1     p1      0      dc 0 ac 1 portnum 1 z0 50
cblka   p1      rfina  22p
xa      rfina   p2     irefa ta0 ta1 ta2 ta3 ena lga vdda vssa komet_lna
vp2     p2      vssa   dc 0 ac 0 portnum 2 z0 50

* ------------------------------------------------------------------------------
* Part at code 15, ports 3 and 4
* ------------------------------------------------------------------------------
rpkgb   supply  bondb  0.1
lpkgb   bondb   vddb   1.0n
lgndb   vssb    0      0.2n
irefb   irefb   vssb   20u
rtb0    vddb    tb0    1k
rtb1    vddb    tb1    1k
rtb2    vddb    tb2    1k
rtb3    vddb    tb3    1k
renb    vddb    enb    1k
rlgb    vssb    lgb    1k
vp3     p3      0      dc 0 ac 1 portnum 3 z0 50
cblkb   p3      rfinb  22p
xb      rfinb   p4     irefb tb0 tb1 tb2 tb3 enb lgb vddb vssb komet_lna
vp4     p4      vssb   dc 0 ac 0 portnum 4 z0 50

* ------------------------------------------------------------------------------
* Low gain: part at code 0, ports 5 and 6, and at code 15, ports 7 and 8
* ------------------------------------------------------------------------------
rpkgc   supply  bondc  0.1
lpkgc   bondc   vddc   1.0n
lgndc   vssc    0      0.2n
irefc   irefc   vssc   20u
rtc0    vssc    tc0    1k
rtc1    vssc    tc1    1k
rtc2    vssc    tc2    1k
rtc3    vssc    tc3    1k
renc    vddc    enc    1k
rlgc    vddc    lgc    1k
vp5     p5      0      dc 0 ac 1 portnum 5 z0 50
cblkc   p5      rfinc  22p
xc      rfinc   p6     irefc tc0 tc1 tc2 tc3 enc lgc vddc vssc komet_lna
vp6     p6      vssc   dc 0 ac 0 portnum 6 z0 50

rpkgd   supply  bondd  0.1
lpkgd   bondd   vddd   1.0n
lgndd   vssd    0      0.2n
irefd   irefd   vssd   20u
rtd0    vddd    td0    1k
rtd1    vddd    td1    1k
rtd2    vddd    td2    1k
rtd3    vddd    td3    1k
rend    vddd    end    1k
rlgd    vddd    lgd    1k
vp7     p7      0      dc 0 ac 1 portnum 7 z0 50
cblkd   p7      rfind  22p
xd      rfind   p8     irefd td0 td1 td2 td3 end lgd vddd vssd komet_lna
vp8     p8      vssd   dc 0 ac 0 portnum 8 z0 50

.control
* mu comes from benches/stab_mu.py, which reads these files after the run.
sp dec 50 10meg 20g
wrdata stab_code0.txt  s_1_1 s_2_1 s_1_2 s_2_2
wrdata stab_code15.txt s_3_3 s_4_3 s_3_4 s_4_4
wrdata stab_lowgain_code0.txt  s_5_5 s_6_5 s_5_6 s_6_6
wrdata stab_lowgain_code15.txt s_7_7 s_8_7 s_7_8 s_8_8
.endc
.end

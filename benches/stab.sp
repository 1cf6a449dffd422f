* stab: two-port stability of komet_lna at trim codes 0 and 15, both gains
* ==============================================================================
* stab.sp  mu-factor from 10 MHz to 20 GHz
* ==============================================================================

.include ../cells/komet_lna.sp

* ------------------------------------------------------------------------------
* Supply and reference, shared by both parts
* ------------------------------------------------------------------------------
vsup    supply  0      {vdd}
rsup    supply  vdd    1
vhigh   high    0      {vdd}

* ------------------------------------------------------------------------------
* Part at code 0, ports 1 and 2
* ------------------------------------------------------------------------------
irefa   irefa   0      20u
rta0    0       ta0    1k
rta1    0       ta1    1k
rta2    0       ta2    1k
rta3    0       ta3    1k
rena    high    ena    1k
rlga    0       lga    1k
vp1     p1      0      dc 0 ac 1 portnum 1 z0 50
cblka   p1      rfina  22p
xa      rfina   p2     irefa ta0 ta1 ta2 ta3 ena lga vdd 0 komet_lna
vp2     p2      0      dc 0 ac 0 portnum 2 z0 50

* ------------------------------------------------------------------------------
* Part at code 15, ports 3 and 4
* ------------------------------------------------------------------------------
irefb   irefb   0      20u
rtb0    high    tb0    1k
rtb1    high    tb1    1k
rtb2    high    tb2    1k
rtb3    high    tb3    1k
renb    high    enb    1k
rlgb    0       lgb    1k
vp3     p3      0      dc 0 ac 1 portnum 3 z0 50
cblkb   p3      rfinb  22p
xb      rfinb   p4     irefb tb0 tb1 tb2 tb3 enb lgb vdd 0 komet_lna
vp4     p4      0      dc 0 ac 0 portnum 4 z0 50

* ------------------------------------------------------------------------------
* Low gain: part at code 0, ports 5 and 6, and at code 15, ports 7 and 8
* ------------------------------------------------------------------------------
irefc   irefc   0      20u
rtc0    0       tc0    1k
rtc1    0       tc1    1k
rtc2    0       tc2    1k
rtc3    0       tc3    1k
renc    high    enc    1k
rlgc    high    lgc    1k
vp5     p5      0      dc 0 ac 1 portnum 5 z0 50
cblkc   p5      rfinc  22p
xc      rfinc   p6     irefc tc0 tc1 tc2 tc3 enc lgc vdd 0 komet_lna
vp6     p6      0      dc 0 ac 0 portnum 6 z0 50

irefd   irefd   0      20u
rtd0    high    td0    1k
rtd1    high    td1    1k
rtd2    high    td2    1k
rtd3    high    td3    1k
rend    high    end    1k
rlgd    high    lgd    1k
vp7     p7      0      dc 0 ac 1 portnum 7 z0 50
cblkd   p7      rfind  22p
xd      rfind   p8     irefd td0 td1 td2 td3 end lgd vdd 0 komet_lna
vp8     p8      0      dc 0 ac 0 portnum 8 z0 50

.control
* mu comes from benches/stab_mu.py, which reads these files after the run.
sp dec 50 10meg 20g
wrdata stab_code0.txt  s_1_1 s_2_1 s_1_2 s_2_2
wrdata stab_code15.txt s_3_3 s_4_3 s_3_4 s_4_4
wrdata stab_lowgain_code0.txt  s_5_5 s_6_5 s_5_6 s_6_6
wrdata stab_lowgain_code15.txt s_7_7 s_8_7 s_7_8 s_8_8
.endc
.end

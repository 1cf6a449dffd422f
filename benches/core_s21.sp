komet-lna drawn core S21 bench

* ==============================================================================
* core_s21.sp  S21 of the drawn core at 2.44 GHz, code 5
* ==============================================================================

.include ../models/lna_passives.sp

* ------------------------------------------------------------------------------
* Supply, reference and code 5
* ------------------------------------------------------------------------------
vsup    supply  0      {vdd}
rsup    supply  vdd    1
iref    iref    0      20u
rtrim0  vdd     trim0  1k
rtrim1  0       trim1  1k
rtrim2  vdd     trim2  1k
rtrim3  0       trim3  1k
ren     vdd     en     1k
rlowg   0       lowgain 1k

* ------------------------------------------------------------------------------
* 50 ohm source through the 22 pF block, pad, Lg and Rg
* ------------------------------------------------------------------------------
vp1     p1      0      dc 0 ac 1 portnum 1 z0 50
cblk    p1      rfin   22p
xpad    rfin    0      lna_pad
xlg     rfin    lgout  lna_inductor  l=4.5n
rg      lgout   gate   0.57

* ------------------------------------------------------------------------------
* Core with Ls and Ld, RFOUT into 50 ohm
* ------------------------------------------------------------------------------
xdut    rfin  gate  source  drain  rfout  iref  trim0  trim1  trim2  trim3  en  lowgain  vdd  0  lna_core
xls     source  0      lna_inductor  l=0.4n
xld     vdd     drain  lna_inductor  l=4.0n
vp2     rfout   0      dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
sp lin 1 2.44g 2.44g
let s21_db = db(s_2_1)
echo "s21_db = $&s21_db"
.endc

.end

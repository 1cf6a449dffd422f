* ports: output match and reverse isolation of komet_lna at the nominal code
* ==============================================================================
* ports.sp  S22 over the band and S12 at 2.44 GHz
* ==============================================================================

.include ../cells/komet_lna.sp

* ------------------------------------------------------------------------------
* Supply, reference and code 5
* ------------------------------------------------------------------------------
vsup    supply  0      {vdd}
rsup    supply  vdd    1
vhigh   high    0      {vdd}
iref    iref    0      20u
rtrim0  high    trim0  1k
rtrim1  0       trim1  1k
rtrim2  high    trim2  1k
rtrim3  0       trim3  1k
ren     high    en     1k
rlowg   0       lowgain 1k

* ------------------------------------------------------------------------------
* 50 ohm ports, input through the 22 pF block
* ------------------------------------------------------------------------------
vp1     p1      0      dc 0 ac 1 portnum 1 z0 50
cblk    p1      rfin   22p
xdut    rfin    p2     iref trim0 trim1 trim2 trim3 en lowgain vdd 0 komet_lna
vp2     p2      0      dc 0 ac 0 portnum 2 z0 50

.control
* 10 MHz steps, so that both band edges are points
sp lin 9 2.40g 2.48g
let s22_band = db(s_2_2)
let s22 = vecmax(s22_band)
echo "s22_db = $&s22"

sp lin 1 2.44g 2.44g
let s12 = db(s_1_2)
echo "s12_db = $&s12"
.endc
.end

ota_cal open-loop gain in stage 1's network, configuration a

* inputs held at vcmi, each output loaded by its 4 feedback units, the next stage's 8 and two comparators
.param vcmi=0.30 cu_side=5.77u

.subckt load out far
xu1 out far cap_cmim w={cu_side} l={cu_side}
xu2 out far cap_cmim w={cu_side} l={cu_side}
xu3 out far cap_cmim w={cu_side} l={cu_side}
xu4 out far cap_cmim w={cu_side} l={cu_side}
.ends

vsup vsup 0 {vdd}
rsup vsup s1 1
lsup s1 vdda 1n
vdsup vddd 0 {vddd}
rphi1 0 phi1 200
rphi2 vddd phi2 200
vrefp refp 0 0.8
vrefn refn 0 0.4
vcm vcm 0 0.6
vcmi vcmi 0 {vcmi}
iref vdda nref 20u
xmref nref nref 0 0 sg13_lv_nmos w=8u l=4u
xmsink ib nref 0 0 sg13_lv_nmos w=8u l=4u

vip inp 0 dc {vcmi} ac 0.5
vin inn 0 dc {vcmi} ac 0.5 180
xdut inp inn outp outn refp refn ib phi1 phi2 vdda 0 ota_cal

xfbp outp inn load
xfbn outn inp load
xnext1p outp nextp load
xnext2p outp nextp load
xnext1n outn nextn load
xnext2n outn nextn load
rnextp nextp vcmi 300
rnextn nextn vcmi 300
ccmpp outp 0 10f
ccmpn outn 0 10f

* cmfb is capacitive only in amplify, so it is held through 10 megohm at the level the refresh reaches
bref cmref 0 v = v(ib) + 0.5*(v(outp) + v(outn)) - v(vcm)
rref cmref xdut.cmfb 10meg

.control
set num_threads=1
ac dec 10 1e3 1e6
let gain = db((v(outp) - v(outn))/(v(inp) - v(inn)))
let gain_db = gain[0]
echo "gain_db = $&gain_db"
let common = 0.5*(v(outp) + v(outn))
let cm_out = real(common[0])
echo "output common mode $&cm_out V"
.endc
.end

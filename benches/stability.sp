ota loop gain in every mdac configuration

.param vcmi=0.30 cu_side=5.77u

* unit capacitors, one instance each
.subckt units a b n=1
xu1 a b cap_cmim w={cu_side} l={cu_side}
.if (n >= 2)
xu2 a b cap_cmim w={cu_side} l={cu_side}
.endif
.if (n >= 3)
xu3 a b cap_cmim w={cu_side} l={cu_side}
.endif
.if (n >= 4)
xu4 a b cap_cmim w={cu_side} l={cu_side}
.endif
.if (n >= 5)
xu5 a b cap_cmim w={cu_side} l={cu_side}
.endif
.if (n >= 6)
xu6 a b cap_cmim w={cu_side} l={cu_side}
.endif
.if (n >= 7)
xu7 a b cap_cmim w={cu_side} l={cu_side}
.endif
.if (n >= 8)
xu8 a b cap_cmim w={cu_side} l={cu_side}
.endif
.ends

* amplify-phase half circuit and next-stage load
.subckt half out sum ref vcmi vlow nf=4 ns=4 nl=8 ncmp=2
xcf out sum units n={nf}
xcs sum dac units n={ns}
rdac dac ref 300
csum sum 0 5f
rnext out next 300
.if (nl > 0)
xnext next far units n={nl}
.endif
rfar far vcmi 200
ccmp out 0 {5f*ncmp}
cwire out 0 2f

* the summing node is capacitive only while amplifying, so these give it its
* dc (vcmi with the outputs at vcm) and fall away by 100 khz
rfb out sum 100meg
rlow sum vlow 100meg
.ends

* one amplifier in its network, with its own supply feed and bias sink
.subckt loop vsup vdsup vcmsrc vcmisrc vlowsrc plain=0 ibias=20u nf=4 ns=4 nl=8 ncmp=2
+ vinj=0 iinj=0 icm=0 force=0
rsup vsup s1 1
lsup s1 vdda 1n
rdsup vdsup d1 1
ldsup d1 vddd 1n
rphi1 0 phi1 200
rphi2 vddd phi2 200
rvcm vcmsrc vcm 100
vrefp refp 0 0.8
vrefn refn 0 0.4
iref vdda nref {ibias}
xmref nref nref 0 0 sg13_lv_nmos w=8u l=4u
xmsink ib nref 0 0 sg13_lv_nmos w=8u l=4u

.if (plain == 1)
xdut inp inn op on refp refn ib phi1 phi2 vdda 0 ota_plain
.else
xdut inp inn op on refp refn ib phi1 phi2 vdda 0 ota_cal
.endif
xhp bp inn vcm vcmisrc vlowsrc half nf={nf} ns={ns} nl={nl} ncmp={ncmp}
xhn bn inp vcm vcmisrc vlowsrc half nf={nf} ns={ns} nl={nl} ncmp={ncmp}

* differential injection at the outputs
vzp op bp dc 0 ac {vinj}
vzn on bn dc 0 ac {vinj} 180
izp 0 bp dc 0 ac {iinj}
izn 0 bn dc 0 ac {iinj} 180

* common-mode test current beside the load sources
icp vdda op dc 0 ac {icm}
icn vdda on dc 0 ac {icm}

* cmfb is capacitive only, so it is held through 10 megohm at the balance
* that the refresh reaches (ib plus output common mode less vcm)
bref cmref 0 v = v(ib) + 0.5*(v(op) + v(on)) - v(vcm)
rref cmref xdut.cmfb 10meg

* load source transconductance: cmfb driven, outputs shorted to vdda
.if (force == 1)
vforce fsrc 0 dc 0 ac 1
cforce fsrc xdut.cmfb 1
cshortp op sp 1
vshortp sp vdda 0
cshortn on sn 1
vshortn sn vdda 0
.endif
.ends

vsup vsup 0 {vdd}
vdsup vdsup 0 {vddd}
vcmsrc vcmsrc 0 0.6
vcmisrc vcmisrc 0 {vcmi}
vlowsrc vlowsrc 0 {2*vcmi - 0.6}

* every case runs as four copies on their own supply feeds: v and i inject at
* the outputs, c carries the common-mode test current and g measures the
* load-source transconductance

* stage 1 ota_cal driving stage 2
xa20v vsup vdsup vcmsrc vcmisrc vlowsrc loop ibias=20u nf=4 ns=4 nl=8 vinj=0.5
xa20i vsup vdsup vcmsrc vcmisrc vlowsrc loop ibias=20u nf=4 ns=4 nl=8 iinj=1
xa20c vsup vdsup vcmsrc vcmisrc vlowsrc loop ibias=20u nf=4 ns=4 nl=8 icm=1
xa20g vsup vdsup vcmsrc vcmisrc vlowsrc loop ibias=20u nf=4 ns=4 nl=8 force=1
xb20v vsup vdsup vcmsrc vcmisrc vlowsrc loop ibias=20u nf=1 ns=1 nl=8 vinj=0.5
xb20i vsup vdsup vcmsrc vcmisrc vlowsrc loop ibias=20u nf=1 ns=1 nl=8 iinj=1
xb20c vsup vdsup vcmsrc vcmisrc vlowsrc loop ibias=20u nf=1 ns=1 nl=8 icm=1
xb20g vsup vdsup vcmsrc vcmisrc vlowsrc loop ibias=20u nf=1 ns=1 nl=8 force=1
xc20v vsup vdsup vcmsrc vcmisrc vlowsrc loop ibias=20u nf=4 ns=5 nl=8 vinj=0.5
xc20i vsup vdsup vcmsrc vcmisrc vlowsrc loop ibias=20u nf=4 ns=5 nl=8 iinj=1
xc20c vsup vdsup vcmsrc vcmisrc vlowsrc loop ibias=20u nf=4 ns=5 nl=8 icm=1
xc20g vsup vdsup vcmsrc vcmisrc vlowsrc loop ibias=20u nf=4 ns=5 nl=8 force=1
xd20v vsup vdsup vcmsrc vcmisrc vlowsrc loop ibias=20u nf=4 ns=6 nl=8 vinj=0.5
xd20i vsup vdsup vcmsrc vcmisrc vlowsrc loop ibias=20u nf=4 ns=6 nl=8 iinj=1
xd20c vsup vdsup vcmsrc vcmisrc vlowsrc loop ibias=20u nf=4 ns=6 nl=8 icm=1
xd20g vsup vdsup vcmsrc vcmisrc vlowsrc loop ibias=20u nf=4 ns=6 nl=8 force=1

* stage 3 ota_cal driving stage 4
xa12v vsup vdsup vcmsrc vcmisrc vlowsrc loop ibias=12u nf=4 ns=4 nl=2 vinj=0.5
xa12i vsup vdsup vcmsrc vcmisrc vlowsrc loop ibias=12u nf=4 ns=4 nl=2 iinj=1
xa12c vsup vdsup vcmsrc vcmisrc vlowsrc loop ibias=12u nf=4 ns=4 nl=2 icm=1
xa12g vsup vdsup vcmsrc vcmisrc vlowsrc loop ibias=12u nf=4 ns=4 nl=2 force=1
xb12v vsup vdsup vcmsrc vcmisrc vlowsrc loop ibias=12u nf=1 ns=1 nl=2 vinj=0.5
xb12i vsup vdsup vcmsrc vcmisrc vlowsrc loop ibias=12u nf=1 ns=1 nl=2 iinj=1
xb12c vsup vdsup vcmsrc vcmisrc vlowsrc loop ibias=12u nf=1 ns=1 nl=2 icm=1
xb12g vsup vdsup vcmsrc vcmisrc vlowsrc loop ibias=12u nf=1 ns=1 nl=2 force=1
xc12v vsup vdsup vcmsrc vcmisrc vlowsrc loop ibias=12u nf=4 ns=5 nl=2 vinj=0.5
xc12i vsup vdsup vcmsrc vcmisrc vlowsrc loop ibias=12u nf=4 ns=5 nl=2 iinj=1
xc12c vsup vdsup vcmsrc vcmisrc vlowsrc loop ibias=12u nf=4 ns=5 nl=2 icm=1
xc12g vsup vdsup vcmsrc vcmisrc vlowsrc loop ibias=12u nf=4 ns=5 nl=2 force=1
xd12v vsup vdsup vcmsrc vcmisrc vlowsrc loop ibias=12u nf=4 ns=6 nl=2 vinj=0.5
xd12i vsup vdsup vcmsrc vcmisrc vlowsrc loop ibias=12u nf=4 ns=6 nl=2 iinj=1
xd12c vsup vdsup vcmsrc vcmisrc vlowsrc loop ibias=12u nf=4 ns=6 nl=2 icm=1
xd12g vsup vdsup vcmsrc vcmisrc vlowsrc loop ibias=12u nf=4 ns=6 nl=2 force=1

* ota_plain driving the next plain stage, then the flash
xp10v vsup vdsup vcmsrc vcmisrc vlowsrc loop plain=1 ibias=10u nf=1 ns=1 nl=2 vinj=0.5
xp10i vsup vdsup vcmsrc vcmisrc vlowsrc loop plain=1 ibias=10u nf=1 ns=1 nl=2 iinj=1
xp10c vsup vdsup vcmsrc vcmisrc vlowsrc loop plain=1 ibias=10u nf=1 ns=1 nl=2 icm=1
xp10g vsup vdsup vcmsrc vcmisrc vlowsrc loop plain=1 ibias=10u nf=1 ns=1 nl=2 force=1
xf10v vsup vdsup vcmsrc vcmisrc vlowsrc loop plain=1 ibias=10u nf=1 ns=1 nl=0 ncmp=3 vinj=0.5
xf10i vsup vdsup vcmsrc vcmisrc vlowsrc loop plain=1 ibias=10u nf=1 ns=1 nl=0 ncmp=3 iinj=1
xf10c vsup vdsup vcmsrc vcmisrc vlowsrc loop plain=1 ibias=10u nf=1 ns=1 nl=0 ncmp=3 icm=1
xf10g vsup vdsup vcmsrc vcmisrc vlowsrc loop plain=1 ibias=10u nf=1 ns=1 nl=0 ncmp=3 force=1

* At slow the operating point of the repaired common-mode loop failed gmin and source stepping and hung
* in the transient operating point; a 10 Gohm shunt on every node lets it converge.
.option rshunt=1e10

.control
set num_threads=1

op
foreach c a20 a12 p10
  let supply = (i(l.x{$c}v.lsup) - @i.x{$c}v.iref[dc])*1e6
  let output = v(x{$c}v.op)
  echo "$c draws $&supply uA from vdda, output common mode $&output V"
end

* with the extracted amplifier at slow, ac failed to solve its operating point after op (singular matrix,
* then timestep too small in the transient operating point); reset makes it start afresh, as op did
reset
ac dec 30 1e5 1e10
let pm_dm = 1000
let pm_cm = 1000
foreach c a20 b20 c20 d20 a12 b12 c12 d12 p10 f10

  * differential: voltage and current injection combined
  let vdm = v(x{$c}v.op) - v(x{$c}v.on)
  let tv = -vdm/(v(x{$c}v.bp) - v(x{$c}v.bn))
  let idm = (i(v.x{$c}i.vzp) - i(v.x{$c}i.vzn))/2
  let ti = -idm/(1 + idm)
  let tdm = (tv*ti - 1)/(tv + ti + 2)
  let aol = db(vdm/(v(x{$c}v.inp) - v(x{$c}v.inn)))
  let a0 = aol[0]

  * common mode: the cmfb loop closes inside the cell, so it is opened at the
  * load-source transconductance (bode return ratio from the c and g copies)
  let vsgf = v(x{$c}g.vdda)[0] - v(x{$c}g.xdut.cmfb)[0]
  let gload = real(i(v.x{$c}g.vshortp)[0]/vsgf) + real(i(v.x{$c}g.vshortn)[0]/vsgf)
  let vsg = v(x{$c}c.vdda) - v(x{$c}c.xdut.cmfb)
  let tcm = -gload*vsg/(2 + gload*vsg)

  * crossings and margins
  foreach mode dm cm
    let mag = db(t{$mode})
    let ph = 180/pi*cph(t{$mode})
    let f = real(frequency)
    let n = length(mag)
    if mag[0] < 6
      echo "error: $c $mode loop gain starts below 6 dB"
      quit 1
    end
    if abs(ph[0]) > 30
      echo "error: $c $mode loop phase starts at $&ph[0] deg"
      quit 1
    end
    if mag[n-1] > 0
      echo "error: $c $mode loop gain has not fallen below 0 dB"
      quit 1
    end
    let lo = mag[0, n - 2]
    let hi = mag[1, n - 1]
    let down = (lo gt 0)*(hi le 0)
    if vecmax(down) < 1
      echo "error: $c $mode loop has no crossover"
      quit 1
    end
    let w = lo/(lo - hi + 1 - down)
    let phlo = ph[0, n - 2]
    let phhi = ph[1, n - 1]
    let flo = f[0, n - 2]
    let fhi = f[1, n - 1]
    let each = (180 + phlo + w*(phhi - phlo))*down + 1000*(1 - down)
    let margin = vecmin(each)
    if (margin gt -180)*(margin lt 999) < 1
      echo "error: $c $mode margin is not a number"
      quit 1
    end
    let worst = each le margin
    let crossover = vecmax(worst*flo*(fhi/flo)^w)/1e6
    let m_{$mode} = margin
    let f_{$mode} = crossover
  end
  echo "$c: gain $&a0 dB, differential crossover $&f_dm MHz margin $&m_dm deg, common-mode crossover $&f_cm MHz margin $&m_cm deg"
  let pm_dm = min(pm_dm, m_dm)
  let pm_cm = min(pm_cm, m_cm)
end

echo "pm_dm_deg = $&pm_dm"
echo "pm_cm_deg = $&pm_cm"
.endc
.end

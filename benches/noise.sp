stage 1 input-referred noise, estimated from .noise and kt/c

.param vcmi=0.30 cu_side=5.77u boost={5*vddd/6}

.subckt four a b
xu1 a b cap_cmim w={cu_side} l={cu_side}
xu2 a b cap_cmim w={cu_side} l={cu_side}
xu3 a b cap_cmim w={cu_side} l={cu_side}
xu4 a b cap_cmim w={cu_side} l={cu_side}
.ends

* boosted switch held on
* A dc operating point cannot charge the bootstrap capacitor, so a source of
* the voltage it holds across the gate (five sixths of vddd) stands in for it.
.subckt boosted a y
vboost gate a {boost}
xsw a gate y 0 sg13_lv_nmos w=8u l=0.13u ng=4
.ends

* stage 1 half circuit amplifying in configuration a, d = 0
.subckt half out sum zero vcmi vddd
xfeedback out bot1 boosted
xc1 bot1 top four
xc2 top bot2 four
xzero zero bot2 boosted
xtop top vddd sum 0 sg13_lv_nmos w=8u l=0.13u ng=2
cwsum sum 0 3f
cwtop top 0 2f
cwout out 0 5f

* stage 2 sampling and two comparators
* Its switches are noiseless here because the noise they leave on its
* capacitors is the kt/c load term added in the control block.
rin out next 300 noisy=0
xnext1 next far four
xnext2 next far four
rfar far vcmi 200 noisy=0
ccmp out 0 10f

* dc paths for the capacitive summing node
* They are noiseless, and in the ratio of c1 to c2 plus the summing node's own
* load so that the noise gain stays flat through their corner near 800 khz.
* They are kept low because switch gate leakage shot noise would otherwise
* pile up on the summing node, which the real reset clears every period.
rfb out sum 1meg noisy=0
rlow sum vlow 770k noisy=0
vlow vlow 0 {vcmi - 0.77*(0.6 - vcmi)}
.ends

* supplies
vsupa supa 0 {vdd}
rsupa supa supa_r 1
lsupa supa_r vdda 1n
vsupd supd 0 {vddd}
rsupd supd supd_r 1
lsupd supd_r vddd 1n

* common mode, references, phases at amplify and bias sink
vcmsrc vcmsrc 0 0.6
rvcm vcmsrc vcm 100
vcmisrc vcmi 0 {vcmi}
rphi1 0 phi1 200
rphi2 vddd phi2 200
iref vdda nref 20u
xmref nref nref 0 0 sg13_lv_nmos w=8u l=4u
xmsink ib nref 0 0 sg13_lv_nmos w=8u l=4u

* amplifier and network
vrefp refp 0 0.8
vrefn refn 0 0.4
xdut inp inn op on refp refn ib phi1 phi2 vdda 0 ota_cal
vtest zerop vcm dc 0 ac 1
xhp op inn zerop vcmi vddd half
xhn on inp vcm vcmi vddd half

* cmfb hold
* The cmfb node is capacitive only, so it is held through 10 megohm at the
* balance the refresh reaches (ib plus output common mode less vcm).
bref cmref 0 v = v(ib) + 0.5*(v(op) + v(on)) - v(vcm)
rref cmref xdut.cmfb 10meg noisy=0

* temperature and unit capacitor at this corner
btemp tsense 0 v = temper
rtemp tsense 0 1meg
vcu cutest 0 dc 0 ac 1
xcu cutest 0 cap_cmim w={cu_side} l={cu_side}

.control
set num_threads=1
echo "estimate: .noise of the amplify phase plus sampled kT/C"

op
let celsius = v(tsense)
let kt = boltz*(celsius - kelvin)
set kt = $&kt
set celsius = $&celsius
let common = (v(op) + v(on))/2
let offset = v(op) - v(on)
let summing = (v(inp) + v(inn))/2
if (abs(common - 0.6) > 0.1) | (abs(offset) > 0.02) | (abs(summing - 0.3) > 0.1)
  echo "error: operating point off, outputs at $&common V and $&offset V apart, summing nodes at $&summing V"
  quit 1
end

ac lin 1 1meg 1meg
let cu = abs(i(vcu))/(2*pi*1e6)
if (cu < 40f) | (cu > 60f)
  echo "error: unit capacitor reads $&cu F"
  quit 1
end
set cu = $&cu

* amplify-phase noise
* Integrating the amplifier output to 10 GHz overstates what stage 2 holds
* when the 23 ns amplify phase ends, since its switch and capacitors cut the
* top GHz. The zero stays if the noise run fails, and trips the check.
let amplify = 0
noise v(op,on) vtest dec 20 1k 10g
let amplify = onoise_total/2
if (amplify < 1e-6) | (amplify > 1e-2)
  echo "error: amplify-phase noise reads $&amplify V"
  quit 1
end

* kt/c terms
* Input sampling leaves kt/c on the 8 cu of each side. When amplifying ends,
* stage 2 takes kt/c on its own 8 cu per side through its switches, which
* counts at the input divided by the gain of 2.
let sampled = sqrt(2*$kt/(8*$cu))
let load = sampled/2
let ktc = sqrt(sampled^2 + load^2)
let total = sqrt(amplify^2 + ktc^2)*1e6

let amplify_uv = amplify*1e6
let sampled_uv = sampled*1e6
let load_uv = load*1e6
let cu_ff = $cu*1e15
echo "input-referred rms in uV: amplify $&amplify_uv, input sampling $&sampled_uv, stage 2 sampling $&load_uv (cu $&cu_ff fF at $celsius C)"
echo "input_uv_rms = $&total"
.endc
.end

bias start-up from a fast and a slow supply ramp

.param tramp=10n

* supply
vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply feed 1
lsupply feed vdda 1n

xbias vdda 0 ib1 ib2 ib3 ib4 ib5 ib6 vcmi bias

* ota reference diodes
vsense vdda load1 0
xl1 ib1 ib1 load1 load1 sg13_lv_pmos w=4u l=0.5u ng=1 m=1
xl2 ib2 ib2 vdda vdda sg13_lv_pmos w=4u l=0.5u ng=1 m=1
xl3 ib3 ib3 vdda vdda sg13_lv_pmos w=2.4u l=0.5u ng=1 m=1
xl4 ib4 ib4 vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1 m=1
xl5 ib5 ib5 vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1 m=1
xl6 ib6 ib6 vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1 m=1

* summing nodes of six stages
csumming vcmi 0 2p

.option noinit

.control
set num_threads=1
save i(vsense) vcmi
let worst = 0
let current = 0
let common = 0

* 20 us record after each ramp end
foreach ramp 10n 100u
  alterparam tramp=$ramp
  reset
  let tend = $ramp + 20u
  let tstep = tend / 4000
  tran $&tstep $&tend 0 20n

  * final value and last sample outside 2%
  let iload = i(vsense)
  let length = length(iload)
  let final = iload[length - 1]
  let error = abs(iload / final - 1)
  let outside = time * (error gt 0.02)
  let settle = (vecmax(outside) - $ramp) / 1u
  if settle lt 0
    let settle = 0
  end

  * a stopped run or a generator that stayed off scores the whole record
  if time[length - 1] lt tend * 0.999
    echo "ramp $ramp: transient stopped early"
    let settle = 20
  end
  if final lt 12u or final gt 28u
    echo "ramp $ramp: final ib1 $&final A is outside 12 to 28 uA, the generator did not start"
    let settle = 20
  end
  echo "ramp $ramp: ib1 settled $&settle us after the ramp"

  if settle gt const.worst
    let const.worst = settle
  end
  let const.current = final / 1u
  let const.common = vcmi[length - 1]
end

echo "time_us = $&const.worst"
echo "ib1_ua = $&const.current"
echo "vcmi_v = $&const.common"
.endc

.end

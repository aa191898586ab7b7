offset of the stage 1 comparators by successive approximation

* supplies
vsupa supa 0 {vdd}
lsupa supa supa_l 1n
rsupa supa_l vdda 1
vsupd supd 0 {vddd}
lsupd supd supd_l 1n
rsupd supd_l vddd 1

* reference and ladder
vrefp refp_src 0 0.8
rrefp refp_src refp 10
vrefn refn_src 0 0.4
rrefn refn_src refn 10
xladder refp refn vcm t50 t55 t65 t70 0 ladder

* signal sources
* each comparator has its own 50 ohm differential source so that both searches share one
* transient. they still share the ladder taps, which carry the kickback that matters.
vinp_high sigp_high 0 0.6
rinp_high sigp_high inp_high 50
vinn_high sign_high 0 0.6
rinn_high sign_high inn_high 50
vinp_low sigp_low 0 0.6
rinp_low sigp_low inp_low 50
vinn_low sign_low 0 0.6
rinn_low sign_low inn_low 50

* latch, high 26 ns a period
vclk clk 0 pulse(0 {vddd} 2n 150p 150p 25.8n 50n)
xdrive latch clk vddd 0 sg13g2_buf_1

* comparators at +vref/4 and -vref/4
xhigh inp_high inn_high t65 t55 latch outp_high outn_high vdda 0 cmp
xlow inp_low inn_low t55 t65 latch outp_low outn_low vdda 0 cmp

* stage logic loads
xloadph yph outp_high vddd vddd 0 sg13g2_nand2_1
xloadnh ynh outn_high vddd vddd 0 sg13g2_nand2_1
xloadpl ypl outp_low vddd vddd 0 sg13g2_nand2_1
xloadnl ynl outn_low vddd vddd 0 sg13g2_nand2_1

.control
set num_threads=1
set noinit
save outp_high outn_high outp_low outn_low

* two decisions a step, read at the end of the second hold and 1.5 ns into the reset after it
let step = 0.5n
let end_hold = floor(77n/step + 0.5)
let end_reset = floor(79.5n/step + 0.5)

* search windows, nominal +/-150 mV
let center_high = 100
let center_low = -100
let bottom_high = center_high - 150
let top_high = center_high + 150
let bottom_low = center_low - 150
let top_low = center_low + 150
let failed = 0
let held = 0
let final = 0

* binary search, 10 steps
let count = 0
while count < 10
  let middle_high = (bottom_high + top_high)/2
  let middle_low = (bottom_low + top_low)/2
  let value = 0.6 + middle_high/2000
  alter vinp_high dc = $&value
  let value = 0.6 - middle_high/2000
  alter vinn_high dc = $&value
  let value = 0.6 + middle_low/2000
  alter vinp_low dc = $&value
  let value = 0.6 - middle_low/2000
  alter vinn_low dc = $&value
  tran $&step 80n
  linearize outp_high outn_high outp_low outn_low

  foreach side high low
    let held = 0
    let final = 0
    let difference = outp_$side - outn_$side
    if length(difference) > end_reset
      let held = difference[end_hold]
      let final = difference[end_reset]
    end
    if abs(final) < 0.8
      echo "error: $side comparator undecided in step $&count"
      let failed = 1
    end
    if held*final < 0
      echo "error: $side comparator changed its decision in reset in step $&count"
      let failed = 1
    end
    if final > 0
      let top_$side = middle_$side
    else
      let bottom_$side = middle_$side
    end
  end

  destroy all
  let count = count + 1
end

* error against the nominal threshold
if failed = 0
  let error_high = (bottom_high + top_high)/2 - center_high
  let error_low = (bottom_low + top_low)/2 - center_low
  echo "high_mv = $&error_high"
  echo "low_mv = $&error_low"
else
  echo "error: thresholds not reported"
end
.endc

.end

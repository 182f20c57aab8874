* Body of the overdrive benches. The deck that includes it gives the clock source clk_src and each
* trial's stop time, 0.05 ns before the second rising edge.

* SUPPLY
vdd vdd 0 {vdd}

* INPUTS
vcm cm 0 {vdd/2}
vdiff_p inp_src cm 0
vdiff_n cm inn_src 0

* TIA output impedance and route
rsrc_p inp_src inp 300
rsrc_n inn_src inn 300
cw_inp inp 0 10f
cw_inn inn 0 10f

* CLOCK
rclk clk_src clk 200

* COMPARATOR AND LATCH
xdut inp inn clk s_n r_n vdd 0 comparator
cw_s_n s_n 0 3f
cw_r_n r_n 0 3f
xlatch s_n r_n data data_n vdd 0 sr_latch
cdata data 0 10f
cdata_n data_n 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* OFFSET SEARCH
* As bench/offset.sp: one decision from a fresh operating point for each trial, read 0.1 ns
* before the second rising edge, with the trial table in the const plot.
let trial = vector(14) * 0
let level = vector(14) * 0
let level_n = vector(14) * 0
let supply = vector(14) * 0
let low = -0.04
let high = 0.04
let k = 0
while k < 14
  if k = 0
    let input = low
  else
    if k = 1
      let input = high
    else
      let input = (low + high) / 2
    end
  end
  alter vdiff_p dc = input / 2
  alter vdiff_n dc = input / 2
  save v(data) v(data_n) v(vdd)
  tran 10p $&stop
  let last = length(time) - 1
  let data_at = v(data)[last]
  let data_n_at = v(data_n)[last]
  let vdd_at = v(vdd)[last]
  let const.trial[k] = input
  let const.level[k] = data_at
  let const.level_n[k] = data_n_at
  let const.supply[k] = vdd_at
  if k > 1
    if data_at > data_n_at
      let high = input
    else
      let low = input
    end
  end
  let k = k + 1
end
let offset = (low + high) / 2
set offset = "$&offset"

* TRIAL TABLE
setplot const
setscale trial
wrdata overdrive_trials.txt level level_n supply

* DECISIONS
* One decision from a fresh operating point for each overdrive and side, inp above inn by the
* offset plus the overdrive, then by the offset less it.
foreach millivolts 3 5 10 20 50 100
  let polarity = 1
  foreach side above below
    let input = $offset + polarity * $millivolts * 1e-3
    alter vdiff_p dc = input / 2
    alter vdiff_n dc = input / 2
    save v(clk) v(inp_src) v(inn_src) v(s_n) v(r_n) v(data) v(data_n) v(vdd) v(xlatch.q) v(xlatch.qb)
    tran 5p $&stop 0 10p
    wrdata overdrive_{$millivolts}mv_{$side}.txt v(clk) v(inp_src) v(inn_src) v(s_n) v(r_n) v(data) v(data_n) v(vdd) v(xlatch.q) v(xlatch.qb)
    let polarity = -1
  end
end
.endc

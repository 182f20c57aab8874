Khurail slice decision threshold at DAC code 10, photocurrent flip point found by binary search on one mismatch sample
.include $ROOT/netlist/khurail.sp

* SUPPLY
vdd vdd 0 {vdd}

* PHOTODIODE
ipd pd_in 0 dc 0
cpd pd_in 0 200f

* CLOCK
vclk clk_source 0 pulse(0 {vdd} 2n 100p 100p 1.9n 4n)
rclk clk_source clk 200

* REFERENCE CURRENT
iref vdd iref 10u

* SLICE AT CODE 10
x1 pd_in clk iref vdd 0 vdd 0 vdd data data_n vdd 0 khurail
cdata data 0 10f
cdata_n data_n 0 10f

.control
set num_threads=1

* SEARCH
* Each trial is one decision from a fresh operating point, read at the end of the run, 0.1 ns
* before the second rising edge. The trial table lives in the const plot, because every tran opens a new plot.
* Trials 0 and 1 sit at the ends of the range, so that a threshold outside it gives no flip point.
* Thirteen halvings of 50 uA leave a bracket of 6 nA.
let trial = vector(15) * 0
let level = vector(15) * 0
let level_n = vector(15) * 0
let supply = vector(15) * 0
let low = 0
let high = 50e-6
let k = 0
while k < 15
  if k = 0
    let input = low
  else
    if k = 1
      let input = high
    else
      let input = (low + high) / 2
    end
  end
  alter ipd dc = input
  save v(data) v(data_n) v(vdd)
  tran 10p 5.95n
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

* TRIAL TABLE
setplot const
setscale trial
set wr_singlescale
set wr_vecnames
wrdata threshold.txt level level_n supply
.endc
.end

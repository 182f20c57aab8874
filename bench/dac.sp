Bias mirror and threshold DAC, output current at all 16 codes

* The DAC output is held at 0.7 V, the lowest TIA input voltage, at every corner.
.param vout=0.7

* SUPPLY
vdd vdd 0 {vdd}

* REFERENCE CURRENT
iref vdd iref 10u

* CODE PINS
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0

* BIAS AND DAC
xbias iref nbias ncas vdd 0 vdd 0 bias
xdac out d3 d2 d1 d0 nbias ncas vdd vdd 0 dac
vhold hold 0 {vout}
rhold hold out 100

.control
set num_threads=1

* CODES
* The table lives in the const plot, because every op opens a new plot.
let code = vector(16) * 0
let idac = vector(16) * 0
let supply = @vdd[dc]
let k = 0
foreach b3 0 1
  foreach b2 0 1
    foreach b1 0 1
      foreach b0 0 1
        let level = $b3 * supply
        alter vd3 dc = level
        let level = $b2 * supply
        alter vd2 dc = level
        let level = $b1 * supply
        alter vd1 dc = level
        let level = $b0 * supply
        alter vd0 dc = level
        op
        let const.code[k] = 8 * $b3 + 4 * $b2 + 2 * $b1 + $b0
        let const.idac[k] = -i(vhold)
        let k = k + 1
      end
    end
  end
end

* CODE TABLE
setplot const
setscale code
set wr_singlescale
set wr_vecnames
wrdata dac.txt idac
.endc
.end

Khurail drawn TIA alone: transimpedance bandwidth with the photodiode and the post-amplifier's input as load

* SUPPLY
vdd vdd 0 {vdd}

* PHOTODIODE AT MID-EYE
ipd in 0 dc 25u ac 1
cpd in 0 200f

* TIA
* in and gate joined, as in the slice; en high.
xdut in in out vdd vdd 0 tia

* POST-AMPLIFIER INPUT
* 155 fF at tt (127 fF at ss_cold, 153 fF at ff_hot): the imaginary part of the AC current into inp of the
* schematic limamp at 100 MHz, both inputs at 0.95 V, its bias from the bias cell and the extracted comparator
* as its load. w = l = 8.64 gives 155 fF at typical cap.
xcin out 0 sky130_fd_pr__cap_mim_m3_1 w=8.64 l=8.64

.control
set num_threads=1
ac dec 40 1meg 100g
let zt = db(v(out))
meas ac zt_dbohm find zt at=1meg
let edge = zt_dbohm - 3
meas ac fall when zt=edge fall=1
let bw_mhz = 1e-6 * fall
print zt_dbohm bw_mhz
.endc
.end

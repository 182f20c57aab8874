Khurail limiting post-amplifier, schematic: tail margins over the input common mode

.include $ROOT/bench/limamp_circuit.inc

.control
set num_threads=1
let mv = 1e3

* TAIL MARGINS OVER THE INPUT COMMON MODE, +10 MV
* A tail counts where its pair carries the gain, that is where its pair's gm is the larger.
save @m.xdut.xn1a.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdut.xp1a.msky130_fd_pr__pfet_01v8_lvt[gm]
+ @m.xdut.xtn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xtn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xtc.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xtc.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xtp.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xtp.msky130_fd_pr__pfet_01v8[vdsat]
alter vd dc = 0.01
dc vcm 0.75 1.15 0.05
let gm_n = @m.xdut.xn1a.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm_p = @m.xdut.xp1a.msky130_fd_pr__pfet_01v8_lvt[gm]
let margin_n = mv * min(@m.xdut.xtn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xtn.msky130_fd_pr__nfet_01v8[vdsat], @m.xdut.xtc.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xtc.msky130_fd_pr__nfet_01v8[vdsat])
let margin_p = mv * (@m.xdut.xtp.msky130_fd_pr__pfet_01v8[vdsat] - @m.xdut.xtp.msky130_fd_pr__pfet_01v8[vds])
let carries_n = gm_n ge gm_p
let carries_p = gm_p gt gm_n
let tail_margin_n_mv = vecmin(margin_n * carries_n + 1e4 * (1 - carries_n))
let tail_margin_p_mv = vecmin(margin_p * carries_p + 1e4 * (1 - carries_p))
let tail_margin_mv = min(tail_margin_n_mv, tail_margin_p_mv)
print tail_margin_n_mv tail_margin_p_mv tail_margin_mv
print margin_n margin_p gm_n gm_p
.endc
.end

Bias mirror and threshold DAC at codes 0, 10 and 15

* The DAC output is held at 0.7 V, the lowest TIA input voltage, at every corner.
.param vout=0.7

* SUPPLIES
vdd0 vdd0 0 {vdd}
vdd10 vdd10 0 {vdd}
vdd15 vdd15 0 {vdd}

* REFERENCE CURRENTS
* Each copy has its own supply, so supply_ua counts one bias and one DAC.
iref0 vdd0 iref0 10u
iref10 vdd10 iref10 10u
iref15 vdd15 iref15 10u

* CODE 0
xbias0 iref0 nbias0 ncas0 vdd0 0 vdd0 0 bias
xdac0 out0 0 0 0 0 nbias0 ncas0 vdd0 vdd0 0 dac
vhold0 hold0 0 {vout}
rhold0 hold0 out0 100

* CODE 10
xbias10 iref10 nbias10 ncas10 vdd10 0 vdd10 0 bias
xdac10 out10 vdd10 0 vdd10 0 nbias10 ncas10 vdd10 vdd10 0 dac
vhold10 hold10 0 dc {vout} ac 1
rhold10 hold10 out10 100

* CODE 15
xbias15 iref15 nbias15 ncas15 vdd15 0 vdd15 0 bias
xdac15 out15 vdd15 vdd15 vdd15 vdd15 nbias15 ncas15 vdd15 vdd15 0 dac
vhold15 hold15 0 {vout}
rhold15 hold15 out15 100

.control
set num_threads=1
op

* DAC CURRENTS
let idac0 = -i(vhold0)
let idac10 = -i(vhold10)
let idac15 = -i(vhold15)
let step = (idac15 - idac0) / 15
let supply = -i(vdd10) + idac10

* HEADROOM
let headroom = v(vdd0) - v(iref0)
if v(vdd10) - v(iref10) < headroom
  let headroom = v(vdd10) - v(iref10)
end
if v(vdd15) - v(iref15) < headroom
  let headroom = v(vdd15) - v(iref15)
end

* SATURATION MARGINS
* Every unit sink and cascode counts, and of each steering pair only the switch that carries the current.
let margin = 1
foreach copy 0 10 15
  foreach unit xbit3_1 xbit3_2 xbit3_3 xbit3_4 xbit3_5 xbit3_6 xbit3_7 xbit3_8 xbit2_1 xbit2_2 xbit2_3 xbit2_4 xbit1_1 xbit1_2 xbit0_1
    let vn = @m.xdac{$copy}.{$unit}.xsink.msky130_fd_pr__nfet_01v8[vds] - @m.xdac{$copy}.{$unit}.xsink.msky130_fd_pr__nfet_01v8[vdsat]
    if vn < margin
      let margin = vn
    end
    let vn = @m.xdac{$copy}.{$unit}.xcascode.msky130_fd_pr__nfet_01v8[vds] - @m.xdac{$copy}.{$unit}.xcascode.msky130_fd_pr__nfet_01v8[vdsat]
    if vn < margin
      let margin = vn
    end
    let ion = @m.xdac{$copy}.{$unit}.xon.msky130_fd_pr__nfet_01v8_lvt[id]
    if ion > 1u
      let vn = @m.xdac{$copy}.{$unit}.xon.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdac{$copy}.{$unit}.xon.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    else
      let vn = @m.xdac{$copy}.{$unit}.xoff.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdac{$copy}.{$unit}.xoff.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    end
    if vn < margin
      let margin = vn
    end
  end
  foreach device xrefcas1 xrefcas2 xrefcas3 xrefcas4 xrefsink1 xrefsink2 xrefsink3 xrefsink4 xfeed1 xfeed2 xfeed3 xfeed4 xlevel1 xlevel2 xlevel3 xlevel4
    let vn = @m.xbias{$copy}.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.xbias{$copy}.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
    if vn < margin
      let margin = vn
    end
  end
  foreach device xpdiode xpmirror
    let vn = abs(@m.xbias{$copy}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias{$copy}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    if vn < margin
      let margin = vn
    end
  end
end

* FIGURES
echo "iref_headroom_v = $&headroom"
let margin_mv = margin * 1e3
echo "cascode_margin_mv = $&margin_mv"
let step_ua = step * 1e6
echo "step_ua = $&step_ua"
let idac0_ua = idac0 * 1e6
let idac10_ua = idac10 * 1e6
let idac15_ua = idac15 * 1e6
let supply_ua = supply * 1e6
echo "idac_code0_ua = $&idac0_ua"
echo "idac_code10_ua = $&idac10_ua"
echo "idac_code15_ua = $&idac15_ua"
echo "supply_ua = $&supply_ua"

* OUTPUT CAPACITANCE AT CODE 10
ac lin 1 100meg 100meg
let cout_ff = -imag(i(vhold10)) / (2 * pi * 100e6) * 1e15

echo "cout_code10_ff = $&cout_ff"
.endc
.end

Lomtide lna_bias operating point and cold start
.include cells/lna_bias.spice

* SUPPLY AND REFERENCE
vsupply VDD 0 dc {vdd} pwl(0 0 1u {vdd})
iref VDD IREF dc 100u pwl(0 0 1u 100u)

* MODE PIN
vlogain LOGAIN_DRIVE 0 dc 0
rdrive LOGAIN_DRIVE LOGAIN 1k
ropen LOGAIN 0 1G

xdut IREF LOGAIN IB1 IB2 IB3 VCAS VBB LGEN HGEN VDD 0 lna_bias

* REPLICA LOADS
vmeas1 IB1 LOAD1 dc 0
xload1 LOAD1 LOAD1 0 0 sky130_fd_pr__nfet_01v8 w=12.5 l=0.15 nf=5 ad=2.175 as=2.175 pd=16.74 ps=16.74
vmeas2 IB2 LOAD2 dc 0
xload2 LOAD2 LOAD2 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
vmeas3 IB3 LOAD3 dc 0
xload3 LOAD3 LOAD3 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16

* WELL LOAD
* The well draws no DC, so the far end of its 10 kohm resistor carries only
* a 0.5 pF estimate of the well capacitance. The resistor body is at 0 V.
xrwell VBB WELL 0 sky130_fd_pr__res_high_po w=0.69 l=20
xcwell WELL 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

.control
save vsupply#branch vmeas1#branch vmeas2#branch vmeas3#branch vlogain#branch
save vdd vcas vbb hgen lgen logain xdut.pgate xdut.gate_ib1 xdut.gate_ib2

* HIGH GAIN
op
let supply = v(vdd)
set supply_level = "$&supply"
let ib1_hg_ua = i(vmeas1)*1e6
let ib2_hg_ua = i(vmeas2)*1e6
let ib3_hg_ua = i(vmeas3)*1e6
let vcas_v = v(vcas)
let vbb_v = v(vbb)
let hgen_hg_v = v(hgen)
let idd_bias_hg_ua = -i(vsupply)*1e6 - 100 - ib1_hg_ua - ib2_hg_ua - ib3_hg_ua
let sw_drop_ib1_mv = (v(xdut.pgate) - v(xdut.gate_ib1))*1e3
let sw_drop_ib2_mv = (v(xdut.pgate) - v(xdut.gate_ib2))*1e3
echo "ib1_hg_ua = $&ib1_hg_ua"
echo "ib2_hg_ua = $&ib2_hg_ua"
echo "ib3_hg_ua = $&ib3_hg_ua"
echo "vcas_v = $&vcas_v"
echo "vbb_v = $&vbb_v"
echo "hgen_hg_v = $&hgen_hg_v"
echo "idd_bias_hg_ua = $&idd_bias_hg_ua"
echo "sw_drop_ib1_mv = $&sw_drop_ib1_mv"
echo "sw_drop_ib2_mv = $&sw_drop_ib2_mv"

* LOW GAIN
* The pin is driven to the supply of the corner, which is 1.8 V at tt.
alter vlogain dc = $supply_level
op
let ib1_lg_ua = i(vmeas1)*1e6
let ib2_lg_ua = i(vmeas2)*1e6
let ib3_lg_ua = i(vmeas3)*1e6
let lgen_lg_v = v(lgen)
let pulldown_lg_ua = -i(vlogain)*1e6
echo "ib1_lg_ua = $&ib1_lg_ua"
echo "ib2_lg_ua = $&ib2_lg_ua"
echo "ib3_lg_ua = $&ib3_lg_ua"
echo "lgen_lg_v = $&lgen_lg_v"
echo "pulldown_lg_ua = $&pulldown_lg_ua"

* OPEN PIN
* The driver stays high behind 1e15 ohm, so only the pull-down and the
* 1 Gohm stand-in hold the pin.
alter rdrive = 1e15
op
let open_pin_v = v(logain)
let open_hgen_v = v(hgen)
echo "open_pin_v = $&open_pin_v"
echo "open_hgen_v = $&open_hgen_v"

* COLD START
* One ramp in each mode. vbb_max_v is the higher of the two peaks.
alter rdrive = 1k
alter vlogain dc = 0
tran 5n 10u
let vbb_peak = vecmax(v(vbb))
set vbb_peak_hg = "$&vbb_peak"
alter vlogain dc = $supply_level
tran 5n 10u
let vbb_max_v = vecmax(v(vbb))
if vbb_max_v < $vbb_peak_hg
  let vbb_max_v = $vbb_peak_hg
end
echo "vbb_max_v = $&vbb_max_v"
.endc

.end

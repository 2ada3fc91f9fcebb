Nisref bias start-up from a supply ramp

* SUPPLY AND ENABLE
* After the start-up window, cmp_en falls at 1.0 ms, rises again at 1.5 ms and falls at 2.0 ms, the last
* two with 10 ns edges as from a logic gate. The supply then steps to 1.62 V and 1.98 V.
Vsupply supply 0 PWL(0 0 100u {vdd} 2.5m {vdd} 2.51m 1.62 3.0m 1.62 3.01m 1.98 3.5m 1.98)
Rsupply supply vdd_bus 10
Vbias_meter vdd_bus vdd_bias 0
Vmatrix_meter vdd_bus vdd_matrix 0
Vheadroom_meter vdd_bus vdd_headroom 0
Venable enable_source 0 PWL(0 0 100u {vdd} 1.0m {vdd} 1.001m 0 1.5m 0 1.50001m {vdd} 2.0m {vdd} 2.00001m 0)
Renable enable_source cmp_en 1k

* DEVICE UNDER TEST
Xdut vdd_bias 0 vbp vbc ibuf icmp cmp_en start_return nisref_bias
Vstart_meter start_return 0 0

* MATRIX SOURCE PAIR INTO A 0.8 V LOAD
Xmatrix_mirror matrix_mid vbp vdd_matrix vdd_matrix sky130_fd_pr__pfet_01v8 w=12.3 l=5.5 ad=3.567 as=3.567 pd=25.18 ps=25.18
Xmatrix_cascode matrix_top vbc matrix_mid vdd_matrix sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vload_meter matrix_top matrix_load 0
Xmatrix_load matrix_load 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=2712

* SECOND PAIR INTO A 1.10 V LOAD
Xheadroom_mirror headroom_mid vbp vdd_headroom vdd_headroom sky130_fd_pr__pfet_01v8 w=12.3 l=5.5 ad=3.567 as=3.567 pd=25.18 ps=25.18
Xheadroom_cascode headroom_top vbc headroom_mid vdd_headroom sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xheadroom_load headroom_top 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=3729

* BUFFER AND COMPARATOR DIODES
Vibuf_meter ibuf ibuf_load 0
Xibuf_load ibuf_load ibuf_load 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vicmp_meter icmp icmp_load 0
Xicmp_load icmp_load icmp_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
* Trapezoidal integration rang on the meter currents for microseconds after the fast edges.
option method=gear
tran 0.5u 3.5m

* SETTLING
meas tran vdd_set find v(supply) at=500u
let t0 = 100e-6*1.62/vdd_set
meas tran im_end avg i(vmatrix_meter) from=950u to=1000u
let im = i(vmatrix_meter)
let early = time lt 1e-3
let outside = abs(im - im_end) gt 0.05*im_end
let last_out = vecmax(outside*early*time)
let start_us = (last_out - t0)*1e6

* CURRENTS AT THE END OF THE WINDOW
meas tran ibuf_end avg i(vibuf_meter) from=950u to=1000u
meas tran icmp_end avg i(vicmp_meter) from=950u to=1000u
meas tran idd_end avg i(vbias_meter) from=950u to=1000u
let im_na = im_end*1e9
let ibuf_na = ibuf_end*1e9
let icmp_na = icmp_end*1e9
let idd_bias_na = (idd_end - ibuf_end - icmp_end)*1e9

* COMPARATOR GATED OFF
meas tran im_off avg i(vmatrix_meter) from=1400u to=1500u
meas tran icmp_off avg i(vicmp_meter) from=1400u to=1500u
meas tran idd_off avg i(vbias_meter) from=1400u to=1500u
meas tran ibuf_off avg i(vibuf_meter) from=1400u to=1500u
let cmp_step_pct = (im_off - im_end)/im_end*100
let icmp_off_na = icmp_off*1e9
let idd_off_na = (idd_off - ibuf_off - icmp_off)*1e9

* COMPARATOR WAKE-UP
* The excursion is read where the current enters the load, since the supply meter also carries the
* gate currents of the copy while vbp moves.
meas tran il_off avg i(vload_meter) from=1400u to=1500u
meas tran vbp_off avg v(vbp) from=1400u to=1500u
let excursion = abs(i(vload_meter) - il_off)/il_off*100
let wake = (time gt 1500e-6)*(time lt 2000e-6)
let cmp_rise_peak_pct = vecmax(excursion*wake)
let cmp_rise_vbp_mv = vecmax(abs(v(vbp) - vbp_off)*wake)*1e3
meas tran cmp_rise_area integ excursion from=1500u to=2000u
let cmp_rise_area_pct_us = cmp_rise_area*1e6
let disturbed = (excursion gt 0.1)*wake
let cmp_rise_settle_us = 0
if vecmax(disturbed) > 0
  let cmp_rise_settle_us = (vecmax(disturbed*time) - 1500e-6)*1e6
end
let asleep = (time gt 2000e-6)*(time lt 2500e-6)
let cmp_fall_peak_pct = vecmax(excursion*asleep)
meas tran cmp_fall_area integ excursion from=2000u to=2500u
let cmp_fall_area_pct_us = cmp_fall_area*1e6

* LINE
meas tran im_low avg i(vmatrix_meter) from=2950u to=3000u
meas tran im_high avg i(vmatrix_meter) from=3450u to=3500u
meas tran ih_low avg i(vheadroom_meter) from=2950u to=3000u
let im_line_pct_per_v = (im_high - im_low)/im_off/0.36*100
let headroom_pct = (ih_low - im_low)/im_low*100

* NODES
meas tran v_ngate find v(xdut.ngate) at=990u
meas tran v_ncasc find v(xdut.ncasc) at=990u
meas tran v_nsource find v(xdut.nsource) at=990u
meas tran v_ndrain find v(xdut.ndrain) at=990u
meas tran v_vbp find v(vbp) at=990u
meas tran v_vbc find v(vbc) at=990u
meas tran v_pdrain_a find v(xdut.pdrain_a) at=990u
meas tran v_vbc_low find v(vbc) at=2990u
meas tran v_ngate_low find v(xdut.ngate) at=2990u
meas tran v_pdrain_low find v(xdut.pdrain_a) at=2990u
meas tran v_matrix_mid find v(matrix_mid) at=990u
meas tran v_sense find v(xdut.sense) at=990u
meas tran v_restart find v(xdut.restart) at=1490u
meas tran v_running find v(xdut.running) at=1490u
meas tran v_headroom_mid find v(headroom_mid) at=2990u
meas tran v_headroom_top find v(headroom_top) at=2990u

echo start_us = $&start_us
echo im_na = $&im_na
echo ibuf_na = $&ibuf_na
echo icmp_na = $&icmp_na
echo idd_bias_na = $&idd_bias_na
echo cmp_step_pct = $&cmp_step_pct
echo icmp_off_na = $&icmp_off_na
echo idd_off_na = $&idd_off_na
echo im_line_pct_per_v = $&im_line_pct_per_v
echo headroom_pct = $&headroom_pct
echo cmp_rise_peak_pct = $&cmp_rise_peak_pct
echo cmp_rise_vbp_mv = $&cmp_rise_vbp_mv
echo cmp_rise_settle_us = $&cmp_rise_settle_us
echo cmp_rise_area_pct_us = $&cmp_rise_area_pct_us
echo cmp_fall_peak_pct = $&cmp_fall_peak_pct
echo cmp_fall_area_pct_us = $&cmp_fall_area_pct_us

* START-UP DRAW
* Taken with the comparator off. The start-up and restart devices return to ground through their own port.
meas tran startup_return avg i(vstart_meter) from=1400u to=1500u
let startup_na = startup_return*1e9
echo startup_na = $&startup_na
.endc

.end

Nisref bias restart from its zero-current state

* SUPPLY AND ENABLE
Vsupply supply 0 {vdd}
Rsupply supply vdd_bus 10
Vbias_meter vdd_bus vdd_bias 0
Vmatrix_meter vdd_bus vdd_matrix 0
Venable enable_source 0 {vdd}
Renable enable_source cmp_en 1k

* DEVICE UNDER TEST
Xdut vdd_bias 0 vbp vbc ibuf icmp cmp_en 0 nisref_bias

* MATRIX SOURCE PAIR INTO A 0.8 V LOAD
Xmatrix_mirror matrix_mid vbp vdd_matrix vdd_matrix sky130_fd_pr__pfet_01v8 w=12.3 l=5.5 ad=3.567 as=3.567 pd=25.18 ps=25.18
Xmatrix_cascode matrix_top vbc matrix_mid vdd_matrix sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmatrix_load matrix_top 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=2712

* BUFFER AND COMPARATOR DIODES
Xibuf_load ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xicmp_load icmp icmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ZERO-CURRENT STATE
* Every pMOS node of the bias starts at the supply and every nMOS node at ground, so that no
* device conducts at t = 0 and only the start-up can leave this state. The supply nets are set too,
* because with uic any node left out starts at 0 V, and the supply then steps within nanoseconds
* and starts the bias through the capacitive path.
.ic v(vdd_bus)={vdd} v(vdd_bias)={vdd} v(vdd_matrix)={vdd} v(enable_source)={vdd} v(cmp_en)={vdd}
.ic v(vbp)={vdd} v(vbc)={vdd} v(xdut.pdrain_a)={vdd} v(xdut.pstack_b)={vdd} v(xdut.pdrain_b)={vdd}
.ic v(xdut.pdrain_f)={vdd} v(xdut.pdrain_k)={vdd} v(matrix_mid)={vdd}
.ic v(xdut.ngate)=0 v(xdut.ncasc)=0 v(xdut.ndrain)=0 v(xdut.nsource)=0 v(ibuf)=0 v(icmp)=0 v(matrix_top)=0
.ic v(xdut.sense)=0 v(xdut.restart)=0 v(xdut.running)=0

.control
save v(vbp) v(xdut.ngate) v(xdut.restart) v(xdut.running) i(vmatrix_meter) i(vbias_meter)
* Trapezoidal integration made the meter currents alternate by tens of percent from one point to the next.
option method=gear
tran 0.5u 1m uic

* SETTLING
* A bias that never leaves zero current also holds still, so its time is the whole run.
meas tran im_final avg i(vmatrix_meter) from=900u to=990u
let im = i(vmatrix_meter)
let outside = abs(im - im_final) gt 0.05*im_final
let restart_us = vecmax(outside*time)*1e6
if im_final < 10e-9
  let restart_us = 1000
end
let im_na = im_final*1e9
meas tran idd_final avg i(vbias_meter) from=900u to=990u
let idd_na = idd_final*1e9

echo restart_us = $&restart_us
echo im_na = $&im_na
echo idd_na = $&idd_na
.endc

.end

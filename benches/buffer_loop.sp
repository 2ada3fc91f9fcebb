Nisref buffer loop gain in unity gain with 5 pF and the comparator input

.param vcm=0.5

* SUPPLY
vsupply vdd 0 {vdd}
venable cmp_en 0 {vdd}

* BIAS
* The bias also has a zero-current solution, so the operating point is steered into the running
* state. The check below stops the loop figures if it lands anywhere else.
xbias vdd 0 vbp vbc bias_out icmp cmp_en 0 nisref_bias
vsense bias_out ibias 0
* KLU, which the configurations choose for their transients, let this operating point diverge through the
* resistors' voltage-dependent bodies at fast and vcm = 0.5 V, so this deck solves with the sparse solver.
.option sparse
.nodeset v(vbp)={vdd-0.95} v(vbc)={vdd-1.03}

* The bias current is PTAT, 10 nA to the buffer at 27 C
btemperature kelvin 0 v='temper + 273.15'

* BUFFER WITH THE LOOP BROKEN AT INN
* The inductor closes the loop at DC and the capacitor injects the test signal.
vinput input_source 0 {vcm}
rinput input_source inp 1meg
vbuffer vdd buffer_vdd 0
xbuffer buffer_vdd 0 ibias inp inn vref nisref_buffer
lbreak vref inn 1e12
cinject inject inn 1
vinject inject 0 dc 0 ac 1

* LOAD
cload vref 0 5p
vtarget target_source 0 {vcm}
rtarget target_source vtarget 10k
xcomparator vdd 0 icmp vref vtarget cmp_en cmp nisref_comparator
cpin_cmp cmp 0 2f

.control
op
let ibias_na = i(vsense)*1e9
echo ibias_na = $&ibias_na

let design_na = 10*v(kelvin)/300.15
echo design_na = $&design_na

let buffer_na = i(vbuffer)*1e9
echo buffer_na = $&buffer_na

* The loop figures stand only on a bias within 20 percent of its design value
if abs(ibias_na/design_na - 1) < 0.2
  set bias_ok
end

ac dec 20 0.1 100meg
let loop = -v(vref)/v(inn)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_ugf find loop_deg at=ugf_hz
let phase_margin = 180 + phase_ugf
let ugf_khz = ugf_hz/1e3
let dc_gain_db = loop_db[0]

if $?bias_ok
  echo phase_margin_deg = $&phase_margin
  echo ugf_khz = $&ugf_khz
  echo dc_gain_db = $&dc_gain_db
else
  echo bias current out of range, no loop figures
end
.endc

.end

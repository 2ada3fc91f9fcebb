matrix leakage from the bank with every parallel branch off

* FEED
* The matrix's own source is held off and an ideal 40 nA enters vmat. With every coarse and fine element bypassed
* it reaches the bank, and whatever of it the cornerstone does not carry leaks away through the off branches.
Vsupply vdd 0 {vdd}
Ifeed 0 vmat 40n

Xdut vdd 0 vdd vdd vmat 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 nisref_matrix

* CORNERSTONE COPY
* A copy of the cornerstone held at the bank's voltage carries what the drawn one carries.
Ecopy copy 0 xdut.bank 0 1
Vcopy copy copy_drain 0
Xcopy copy_drain copy_drain 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* The difference of two near-equal currents needs a tight tolerance: 1 pA of 40 nA is 2.5e-5.
.option reltol=1e-7

.control
op
let bank_v = v(xdut.bank)
let gap_mv = 1000*(v(vmat) - bank_v)
echo bank_v = $&bank_v
echo gap_mv = $&gap_mv
* A bank outside this window means the probe or the feed went wrong, and no figure is printed.
if bank_v gt 0.05 and bank_v lt 0.8 and gap_mv lt 20
  let leakage_pa = (40e-9 - i(vcopy))*1e12
  echo leakage_pa = $&leakage_pa
end
.endc
.end

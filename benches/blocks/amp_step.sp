* residue amplifier small-step time constant and settling at 32 and 48 MHz

* supply and bias
vsup vdd_source 0 {vdd}
rsup vdd_source vdd 1
vgnd vss 0 0
ibias vdd ibias_source 25u
rbias ibias_source ibias 1k

* differential input around vcmt
* The 10 mV step at 5 ns stays in the linear range and gives tau. The overload
* recovery at 100 ns is read one 32 MHz clock and one 48 MHz clock later.
vcm cm 0 {0.7 + 0}
vdiff diff 0 dc 0 pwl(0 0 5n 0 5.1n 0.01 60n 0.01 60.1n 0.8 100n 0.8 100.1n 0.05 200n 0.05)
epos inp_source cm diff 0 0.5
eneg inn_source cm diff 0 -0.5
rinp inp_source inp 100
rinn inn_source inn 100

* comparator half of the core idle, clock low and inputs at a fine-phase common mode
vidle idle 0 {0.7 + 0}
xdut inp inn outp outn ibias idle idle vss decision decision_b vdd vss core

* fine array load
cloadp outp vss 0.8p
cloadn outn vss 0.8p

.control
save v(outp) v(outn)

tran 20p 200n 0 50p
let vout = v(outp) - v(outn)

* small step
meas tran vout_start find vout at=5n
meas tran vout_small find vout at=55n
let target = vout_start + 0.632 * (vout_small - vout_start)
set target_volts = $&target
meas tran crossing when vout=$target_volts rise=1
let tau_ns = (crossing - 5.05n) * 1e9
echo "tau_ns = $&tau_ns"

* overload recovery
meas tran vout_final find vout at=199n
meas tran vout_32m find vout at=131.35n
meas tran vout_48m find vout at=120.93n
let settle_err_32m_mv = abs(vout_32m - vout_final) * 1000
let settle_err_48m_mv = abs(vout_48m - vout_final) * 1000
echo "settle_err_32m_mv = $&settle_err_32m_mv"
echo "settle_err_48m_mv = $&settle_err_48m_mv"
.endc

.end

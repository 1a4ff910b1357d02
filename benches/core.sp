yq_core alone at I_B = 5 uA, free-running from the start kick

* SUPPLY AND BIAS
* I_B comes from a source with the output resistance and capacitance of a cascoded mirror.
Vdd VDD 0 {vdd}
Iib VDD IB 5u
Rib IB 0 50Meg
Cib IB 0 100f

* STEERING
* VK sits 15 mV under VKR, where the loop gain is a little over one at tt. The core then grows by
* about 2% a cycle from the kick, and its frequency is read long before it clips.
Vsteer VS 0 0.75
Rkr VS VKR 20k
Ik VS VK -0.75u
Rk VS VK 20k
Ckr VKR 0 1p
Ck VK 0 1p

* HOLD
Vhold HOLDS 0 pwl(0 {vdd} 2u {vdd} 2.005u 0)
Rhold HOLDS HOLD 1k

* CORE AND LOADS
Xcore VDD 0 IB VK VKR HOLD XA XB yq_core
Vxa XA LA 0
Rxa LA MID 1k
Vxb XB LB 0
Rxb LB MID 1k
Vmid MID 0 0.9

.control
set num_threads=1
save i(Vxa) i(Vxb) v(HOLD)
tran 0.5n 5u 0 0.5n

* FREQUENCY
* Four cycles of XA about its mean, from the second upward crossing after the release, while the
* core is still well inside its class-A range at every corner but the fast one.
meas tran xa_dc avg i(Vxa) from=1.5u to=1.95u
let level = xa_dc
meas tran tfirst when i(Vxa)=level rise=2 td=2.05u
meas tran tlast when i(Vxa)=level rise=6 td=2.05u
let f_mhz = 4 / (tlast - tfirst) / 1e6
echo "f_mhz = $&f_mhz"
meas tran xa_max max i(Vxa) from=2.05u to=5u
meas tran xa_min min i(Vxa) from=2.05u to=5u
let xa_dc_ua = xa_dc * 1e6
let xa_peak_ua = (xa_max - xa_min) * 0.5e6
echo "xa_dc_ua = $&xa_dc_ua"
echo "xa_peak_ua = $&xa_peak_ua"
set wr_singlescale
set wr_vecnames
let ixa = i(Vxa)
let ixb = i(Vxb)
wrdata waves.txt ixa ixb
.endc
.end

yamquad core halves, sensitivity to each device's mismatch
* Run by python3 -m yamquad.matching, which writes kit.inc, cells.inc and cases.inc beside it.
.include kit.inc
.include cells.inc
.option reltol=1e-6 vntol=1e-9 abstol=1e-15
.param ib=2.8u

* WHOLE CORE
* As in the cells bench, with VK free of VKR so the halves can be compared at the settled k.
Vdd VDD 0 1.8
Iibc VDD IBC {ib}
Vsteer VK 0 0.75
Vsteerref VKR 0 0.75
Vhold HOLD 0 0
Xcore VDD 0 IBC VK VKR HOLD XCA XCB yq_core
Vxa XCA 0 0.9
Vxb XCB 0 0.9
Iinja 0 xcore.vca dc 0 ac 0
Iinjb 0 xcore.vcb dc 0 ac 0

.control
set num_threads=1
set numdgt=10
.include cases.inc

foreach vk $steers
  alter Vsteer dc = $vk

  * OPERATING POINT
  op
  foreach device $devices
    set asked_gm = @{$device}[gm]
    set asked_id = @{$device}[id]
    let gm = $asked_gm
    let id = $asked_id
    echo "op $vk $device $&gm $&id"
  end
  destroy all

  * HALVES, ONE CASE AT A TIME
  * Case 1 is the nominal circuit. Every other case moves one parameter by a step and puts it back.
  foreach n $cases
    set target = $targets[$n]
    set step = $steps[$n]
    op
    set asked = @{$target}
    let nominal = $asked
    let moved = nominal + $step
    set nominal = "$&nominal"
    alter @{$target} = $&moved

    alter Iinja ac = 1
    alter Iinjb ac = 0
    ac lin $points $fstart $fstop
    let half_b = i(Vxb) / i(Vxa)
    set half_b_plot = $curplot
    alter Iinja ac = 0
    alter Iinjb ac = 1
    ac lin $points $fstart $fstop
    let half_a = -i(Vxa) / i(Vxb)
    let half_b = {$half_b_plot}.half_b
    let loop_deg = 180 / pi * cph(half_a * half_b)
    let lag_a = 180 / pi * cph(half_a)
    let lag_b = 180 / pi * cph(half_b)
    let mag_a = mag(half_a)
    let mag_b = mag(half_b)
    meas ac f_loop when loop_deg=-180
    meas ac phase_a find lag_a at=f_loop
    meas ac phase_b find lag_b at=f_loop
    meas ac gain_a find mag_a at=f_loop
    meas ac gain_b find mag_b at=f_loop
    echo "case $vk $n $target $step $nominal $&f_loop $&gain_a $&gain_b $&phase_a $&phase_b"

    alter @{$target} = $nominal
    destroy all
  end
end
.endc
.end

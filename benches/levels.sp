kavra levels: no load, enable at the lower level, both level changes, disable and re-enable
.include $ROOT/cells/kavra_core.sp
.include $ROOT/cells/kavra.sp

* the change back to 2.4 v skips until the divider alone has taken the rail down, up to 31 us
.param tenable=1u traise=10u tlower=20u tdisable=58u treenable=63u tstop=70u

* supplies and inputs
vdd vdd 0 {vdd}
vss vss 0 0
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})
rclock clock_source clk 1k
venable enable_source 0 pwl(0 0 {tenable} 0 {tenable+1n} {vdd} {tdisable} {vdd} {tdisable+1n} 0 {treenable} 0 {treenable+1n} {vdd})
renable enable_source en 1k
vreference reference_source 0 {vref}
rreference reference_source vref 10k
vlevel level_source 0 pwl(0 {vdd} {traise} {vdd} {traise+1n} 0 {tlower} 0 {tlower+1n} {vdd})
rlevel level_source level 1k

xkavra vdd vss clk en level vref vout trip kavra

* load-switch gates, and no load current in the rows
* the datasheet's change times at 4 uA come from runs with --at load=4e-6
.param load=0
cgates vout 0 2p
iload vout 0 {load}

.save v(vdd) v(en) v(level) v(trip) v(vout)

* gear at 0.5 ns with trtol=1, as in stress
.options method=gear trtol=1

.control
set num_threads=1
tran 0.5n 70u
let half = v(vdd)[0]/2
let stop = 70e-6
meas tran en_rise when v(en)=$&half rise=1
meas tran level_fall when v(level)=$&half fall=1
meas tran level_rise when v(level)=$&half rise=1
meas tran en_fall when v(en)=$&half fall=1
meas tran en_rise_again when v(en)=$&half rise=2

* start-up at each level, and the skip after the change back to 2.4 v
meas tran trip_low when v(trip)=$&half rise=1 from=$&en_rise
meas tran trip_high when v(trip)=$&half rise=1 from=$&level_fall
* trip may be mid-pulse at the change, so the skip's end is the first fall once the raised tap has
* held trip high
let skip_start = level_rise + 0.3e-6
meas tran skip_end when v(trip)=$&half fall=1 from=$&skip_start
meas tran trip_again when v(trip)=$&half rise=1 from=$&en_rise_again
let startup_first_us = (trip_low - en_rise)*1e6
let startup_again_us = (trip_again - en_rise_again)*1e6
let startup_low_us = max(startup_first_us, startup_again_us)
let startup_high_us = (trip_high - level_fall)*1e6
let skip_us = (skip_end - level_rise)*1e6

* regulation over the 5 us before each change and before the disable
let low_start = level_fall - 5e-6
let high_start = level_rise - 5e-6
let again_start = en_fall - 5e-6
meas tran vout_avg_first_v avg v(vout) from=$&low_start to=$&level_fall
meas tran vout_avg_high_v avg v(vout) from=$&high_start to=$&level_rise
meas tran vout_avg_second_v avg v(vout) from=$&again_start to=$&en_fall
let vout_avg_low_v = vout_avg_first_v
if abs(vout_avg_second_v - 2.4) > abs(vout_avg_low_v - 2.4)
  let vout_avg_low_v = vout_avg_second_v
end

* output peak, and the largest output after the change to 3.0 v
meas tran vout_peak_v max v(vout) from=$&en_rise to=$&stop
meas tran vout_after_raise_v max v(vout) from=$&level_fall to=$&level_rise

let after = time ge en_rise
let before = 1 - after
.endc

* every terminal pair of every 1.8 v mosfet and every junction, per block and whole
.include $ROOT/benches/levels_probes.inc

.control

* stage 2's p-well junction
let v1_over = (v(xkavra.xcore.v1) - v(vout))*after - 10*before
let v1_over_vout_v = vecmax(v1_over)

* stage switches by phase
meas tran startup_first max switch_forward from=$&en_rise to=$&trip_low
meas tran startup_again max switch_forward from=$&en_rise_again to=$&trip_again
meas tran regulation_first max switch_forward from=$&trip_low to=$&level_fall
meas tran switches_restart_v max switch_forward from=$&level_fall to=$&trip_high
meas tran switches_regulation_high_v max switch_forward from=$&trip_high to=$&level_rise
meas tran switches_skip_v max switch_forward from=$&level_rise to=$&skip_end
meas tran regulation_second max switch_forward from=$&skip_end to=$&en_fall
meas tran switches_parked_v max switch_forward from=$&en_fall to=$&en_rise_again
meas tran regulation_third max switch_forward from=$&trip_again to=$&stop
let switches_startup_v = max(startup_first, startup_again)
let switches_regulation_low_v = max(regulation_first, max(regulation_second, regulation_third))
let switches_difference_v = switches_regulation_low_v - switches_regulation_high_v

print startup_low_us startup_high_us skip_us vout_avg_low_v vout_avg_high_v vout_peak_v vout_after_raise_v
print pair_max_v junction_forward_v junction_switches_v junction_other_v v1_over_vout_v
print switches_startup_v switches_restart_v switches_regulation_low_v switches_regulation_high_v switches_difference_v
print switches_skip_v switches_parked_v
print pair_clockgen_v pair_drivers_v pair_stage1_v pair_stage2_v pair_park_v pair_divider_v pair_comparator_v pair_monitor_v
print junction_clockgen_v junction_drivers_v junction_stage1_v junction_stage2_v junction_park_v junction_divider_v junction_comparator_v junction_monitor_v
.endc
.end

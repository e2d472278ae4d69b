kavra testmode_low: start-up count of the sequencer against the transistors at the lower level
.include $ROOT/cells/kavra_core.sp
.include $ROOT/cells/kavra.sp

.param tenable=1u

* supplies and inputs
vdd vdd 0 {vdd}
vss vss 0 0
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})
rclock clock_source clk 1k
venable enable_source 0 pwl(0 0 {tenable} 0 {tenable+1n} {vdd})
renable enable_source en 1k
vreference reference_source 0 {vref}
rreference reference_source vref 10k
vlevel level 0 {vdd}

xkavra vdd vss clk en level vref vout trip kavra

* load-switch gates and the load current
cgates vout 0 2p
iload vout 0 {iload}

* sequencer under test mode, reset released before enable
vseq_rst rst_n 0 pwl(0 0 100n 0 101n {vdd})
vseq_test test_en 0 {vdd}
vseq_low seq_low 0 0
vseq_high seq_high 0 {vdd}
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model seq_out dac_bridge out_low=0 out_high={vdd}
.model kavra_sequencer d_cosim simulation="$ROOT/build/rtl/kavra_sequencer.so"
aseq_in [clk rst_n en test_en trip seq_low seq_high] [seq_clk seq_rst_n seq_en seq_test_en seq_trip seq_0 seq_1] seq_in

* window 14 to 150 cycles
* 14 cycles (1.4 us) lies above the ready delay at fast (1.28 us) and below the start-up at 2.4 v
* there (1.61 us), so at fast a trip at ready on a rail that never started reads as a fail
aseq [seq_clk seq_rst_n seq_en seq_test_en seq_trip seq_0 seq_0 seq_0 seq_0 seq_0 seq_0 seq_1 seq_1 seq_1 seq_0 seq_0 seq_0 seq_1 seq_0 seq_0 seq_1 seq_0 seq_1 seq_1 seq_0]
+ [seq_count9 seq_count8 seq_count7 seq_count6 seq_count5 seq_count4 seq_count3 seq_count2 seq_count1 seq_count0 seq_done seq_pass] kavra_sequencer
aseq_out [seq_count9 seq_count8 seq_count7 seq_count6 seq_count5 seq_count4 seq_count3 seq_count2 seq_count1 seq_count0 seq_done seq_pass]
+ [count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 done pass] seq_out

.save v(en) v(trip) v(done) v(pass) v(count9) v(count8) v(count7) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)

.tran 1n 17u

* start-up and the count read when done rises
.meas tran t_en when v(en)='vdd/2' rise=1
.meas tran t_trip when v(trip)='vdd/2' rise=1
.meas tran bit0 find v(count0) when v(done)='vdd/2' rise=1
.meas tran bit1 find v(count1) when v(done)='vdd/2' rise=1
.meas tran bit2 find v(count2) when v(done)='vdd/2' rise=1
.meas tran bit3 find v(count3) when v(done)='vdd/2' rise=1
.meas tran bit4 find v(count4) when v(done)='vdd/2' rise=1
.meas tran bit5 find v(count5) when v(done)='vdd/2' rise=1
.meas tran bit6 find v(count6) when v(done)='vdd/2' rise=1
.meas tran bit7 find v(count7) when v(done)='vdd/2' rise=1
.meas tran bit8 find v(count8) when v(done)='vdd/2' rise=1
.meas tran bit9 find v(count9) when v(done)='vdd/2' rise=1
.meas tran count param='(bit0 + 2*bit1 + 4*bit2 + 8*bit3 + 16*bit4 + 32*bit5 + 64*bit6 + 128*bit7 + 256*bit8 + 512*bit9)/vdd'
.meas tran window_pass find v(pass) when v(done)='vdd/2' rise=1
.meas tran count_error_cycles param='abs(count - (t_trip - t_en)*fclk)'

.control
set num_threads=1

* done rises once the count is held, so the run ends there; quit keeps batch mode from running
* the analysis again, where the param measures fail
stop when v(done) > 1.2
run
quit
.endc
.end

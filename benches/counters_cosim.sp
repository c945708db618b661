Counters through d_cosim into kit buffers

* Defaults for a run by hand
.param vdd=1.8 vddd=1.8 n=71 tfp=3.2n edge=60p

* Counter output delay, Liberty
* fp to the counters' output pin: clkbuf_4 + dfrtp_1 + buf_2, mean of both
* edges, from python3 rtl/liberty_delays.py (ss_n40C_1v60, tt_025C_1v80,
* ff_n40C_1v95): 1.365 ns at 1.62 V, 0.726 ns at 1.80 V, 0.461 ns at 1.98 V.
* The output ramp is buf_2's 20-80 % slew over 0.6: 0.160, 0.093, 0.066 ns.
* vddd stands for the corner here, because no .param can follow the temperature.
.param counter_delay={1e-9*(0.7265 - 2.5118*(vddd-1.8) + 5.7467*(vddd-1.8)*(vddd-1.8))}
.param counter_ramp={1e-9*(0.0930 - 0.2597*(vddd-1.8) + 0.6256*(vddd-1.8)*(vddd-1.8))}
.param sample_delay=1p

* Supplies
vsupply_a vdda 0 {vdd}
vsupply_d vddd 0 {vddd}

* fp stand-in from 50 ohm
vclock clock_source 0 pulse(0 {vddd} {tfp/2} {edge} {edge} {tfp/2-edge} {tfp})
rclock clock_source fp 50

* Clock root of the counters as fp's load
xroot fp 0 0 vddd vddd clock_tree sky130_fd_sc_hd__clkbuf_4
cload_tree clock_tree 0 33f $ 13 clock pins and wire, estimated

* Reset, released mid-cycle after three fp cycles
vreset reset 0 pwl(0 0 {3.4*tfp} 0 {3.4*tfp+100p} {vddd})

* Division ratio as static levels
vn8 n8 0 {vddd*(floor(n/256)-2*floor(n/512))}
vn7 n7 0 {vddd*(floor(n/128)-2*floor(n/256))}
vn6 n6 0 {vddd*(floor(n/64)-2*floor(n/128))}
vn5 n5 0 {vddd*(floor(n/32)-2*floor(n/64))}
vn4 n4 0 {vddd*(floor(n/16)-2*floor(n/32))}
vn3 n3 0 {vddd*(floor(n/8)-2*floor(n/16))}
vn2 n2 0 {vddd*(floor(n/4)-2*floor(n/8))}
vn1 n1 0 {vddd*(floor(n/2)-2*floor(n/4))}
vn0 n0 0 {vddd*(floor(n/1)-2*floor(n/2))}

* Sample at mid-supply
asample [n8 n7 n6 n5 n4 n3 n2 n1 n0 reset fp] [dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dreset dfp] sampler
.model sampler adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay={sample_delay} fall_delay={sample_delay}

* Counters in Icarus
* The first node of each vector is the most significant bit of din and dout.
* Icarus runs once a process, so the deck has one analysis and no reset.
acounters [dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dreset dfp] [dtc dmc] counters
.model counters d_cosim simulation="ivlng" delay={counter_delay-counter_ramp/2-sample_delay} sim_args=["$ROOT/build/rtl/dobet_counters_cosim.vvp"]

* Counter output pins
adrive [dtc dmc] [tc_logic mc_logic] driver
.model driver dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise={counter_ramp} t_fall={counter_ramp}

* Interface buffers and their loads
xbuffer_mc mc_logic 0 0 vdda vdda mc sky130_fd_sc_hd__buf_2
xbuffer_tc tc_logic 0 0 vdda vdda tc sky130_fd_sc_hd__buf_2
cload_mc mc 0 5f $ modulus gate and wire, estimated
cload_tc tc 0 5f $ retiming flip-flop and wire, estimated

.save v(fp) v(mc) v(tc) v(mc_logic) v(tc_logic)
.tran 5p {tfp*(9+4*floor(n/8))}

* Period and swallow count
* The mc window spans two whole periods of P cycles, so its area does not
* depend on where it starts.
.meas tran tc_second WHEN v(tc)={vdd/2} RISE=2
.meas tran tc_fourth WHEN v(tc)={vdd/2} RISE=4
.meas tran tc_period_cycles PARAM='(tc_fourth-tc_second)/(2*tfp)'
.meas tran mc_area INTEG v(mc) FROM={tfp*(8+floor(n/8))} TO={tfp*(8+3*floor(n/8))}
.meas tran mc_cycles PARAM='mc_area/(vdd*2*tfp)'

* Delays from fp
* Each delay is taken from the fp edge before the output edge, which holds
* while the delay is shorter than one fp cycle.
.meas tran fp_first WHEN v(fp)={vddd/2} RISE=1
.meas tran tc_fall WHEN v(tc)={vdd/2} FALL=2
.meas tran tc_logic_rise WHEN v(tc_logic)={vddd/2} RISE=2
.meas tran mc_rise WHEN v(mc)={vdd/2} RISE=2
.meas tran mc_fall WHEN v(mc)={vdd/2} FALL=2
.meas tran counter_delay_ns PARAM='counter_delay*1e9'
.meas tran bridge_delay_ns PARAM='1e9*(tc_logic_rise-fp_first-tfp*floor((tc_logic_rise-fp_first)/tfp))'
.meas tran fp_to_tc_rise_ns PARAM='1e9*(tc_second-fp_first-tfp*floor((tc_second-fp_first)/tfp))'
.meas tran fp_to_tc_fall_ns PARAM='1e9*(tc_fall-fp_first-tfp*floor((tc_fall-fp_first)/tfp))'
.meas tran fp_to_mc_rise_ns PARAM='1e9*(mc_rise-fp_first-tfp*floor((mc_rise-fp_first)/tfp))'
.meas tran fp_to_mc_fall_ns PARAM='1e9*(mc_fall-fp_first-tfp*floor((mc_fall-fp_first)/tfp))'

.control
set num_threads=1
.endc

.end

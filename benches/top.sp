Top bench: whole divider with the counters and the modulator through d_cosim
.include ../spice/dobet_presc.spice
.include ../spice/dobet_core.spice
.include ../spice/dobet.spice

.param n=64 fin=2.5e9 vin_pp=0.4
.param vddd=1.8
* fractional mode: word F, order (0 runs as 3), dither
.param frac_en=0 frac=0 order=0 dither_en=0
* the counters take an N below 64 as 64, and so do the expected count and the run length; an N
* above 511 does not fit the counters' nine bits and is refused in the control block
.param n_run={max(n, 64)}
.csparam n_asked={n}
* a fractional run is judged from the reset release on, so the buffer's bias settles first
.param treset={frac_en > 0.5 ? 40e-9 : 10e-9}
.param tsettle={treset + 20e-9 + 2*n_run/fin}
* integer: 9.5 periods after the settling time; fractional: 26 periods of up to N + 4 cycles
* after the synchroniser's three fp cycles, for 24 whole periods after the first output edge
.param tstop={frac_en > 0.5 ? treset + (30 + 26*(n_run + 4))/fin : tsettle + 9.5*n_run/fin}

* counters' own delay, clock pin to output port, from the kit Liberty
* dfrtp_1 + buf_2 fitted against vddd by `python3 rtl/liberty_delays.py`
* (bridge_delay, counter_ramp): 1.030, 0.523, 0.320 ns at 1.62, 1.80, 1.98 V.
* The root clkbuf_4 and the interface buf_2 are transistors inside dobet.
.param bridge_delay={1e-9*(0.5230 - 1.9722*(vddd-1.8) + 4.7069*(vddd-1.8)*(vddd-1.8))}
.param counter_ramp={1e-9*(0.0930 - 0.2597*(vddd-1.8) + 0.6256*(vddd-1.8)*(vddd-1.8))}
.param sample_delay=1p
.param cosim_delay=1p
.param tc_delay={bridge_delay}
.param mc_delay={bridge_delay}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* VCO through its 50 ohm source impedance
vsrc src 0 sin(0 {vin_pp/2} {fin})
rsrc src in 50

xdut in mc tc clk out vdda 0 dobet
cload out 0 50f

* the logic's clock net beyond its root: the counters' 13 clock pins, the two clock gates and the
* routed wire, 59 fF from the flow's SPEF at ss_n40C_1v60 (clk_net_cap_ff of `python3 flow/run.py`)
cw_tree clk 0 59f

* division ratio and reset at vddd levels
vn8 n8 0 {vddd*(floor(n/256)-2*floor(n/512))}
vn7 n7 0 {vddd*(floor(n/128)-2*floor(n/256))}
vn6 n6 0 {vddd*(floor(n/64)-2*floor(n/128))}
vn5 n5 0 {vddd*(floor(n/32)-2*floor(n/64))}
vn4 n4 0 {vddd*(floor(n/16)-2*floor(n/32))}
vn3 n3 0 {vddd*(floor(n/8)-2*floor(n/16))}
vn2 n2 0 {vddd*(floor(n/4)-2*floor(n/8))}
vn1 n1 0 {vddd*(floor(n/2)-2*floor(n/4))}
vn0 n0 0 {vddd*(floor(n/1)-2*floor(n/2))}
vreset reset 0 pwl(0 0 {treset} 0 {treset+100p} {vddd})

* fractional word and mode at vddd levels
vf19 f19 0 {vddd*(floor(frac/524288)-2*floor(frac/1048576))}
vf18 f18 0 {vddd*(floor(frac/262144)-2*floor(frac/524288))}
vf17 f17 0 {vddd*(floor(frac/131072)-2*floor(frac/262144))}
vf16 f16 0 {vddd*(floor(frac/65536)-2*floor(frac/131072))}
vf15 f15 0 {vddd*(floor(frac/32768)-2*floor(frac/65536))}
vf14 f14 0 {vddd*(floor(frac/16384)-2*floor(frac/32768))}
vf13 f13 0 {vddd*(floor(frac/8192)-2*floor(frac/16384))}
vf12 f12 0 {vddd*(floor(frac/4096)-2*floor(frac/8192))}
vf11 f11 0 {vddd*(floor(frac/2048)-2*floor(frac/4096))}
vf10 f10 0 {vddd*(floor(frac/1024)-2*floor(frac/2048))}
vf9 f9 0 {vddd*(floor(frac/512)-2*floor(frac/1024))}
vf8 f8 0 {vddd*(floor(frac/256)-2*floor(frac/512))}
vf7 f7 0 {vddd*(floor(frac/128)-2*floor(frac/256))}
vf6 f6 0 {vddd*(floor(frac/64)-2*floor(frac/128))}
vf5 f5 0 {vddd*(floor(frac/32)-2*floor(frac/64))}
vf4 f4 0 {vddd*(floor(frac/16)-2*floor(frac/32))}
vf3 f3 0 {vddd*(floor(frac/8)-2*floor(frac/16))}
vf2 f2 0 {vddd*(floor(frac/4)-2*floor(frac/8))}
vf1 f1 0 {vddd*(floor(frac/2)-2*floor(frac/4))}
vf0 f0 0 {vddd*(floor(frac/1)-2*floor(frac/2))}
vfen fen 0 {vddd*frac_en}
vo1 o1 0 {vddd*(floor(order/2)-2*floor(order/4))}
vo0 o0 0 {vddd*(floor(order/1)-2*floor(order/2))}
vdith dith 0 {vddd*dither_en}

* sample the logic's inputs at mid-supply
asample [dith o1 o0 fen f19 f18 f17 f16 f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0
+ n8 n7 n6 n5 n4 n3 n2 n1 n0 reset clk]
+ [ddith do1 do0 dfen df19 df18 df17 df16 df15 df14 df13 df12 df11 df10 df9 df8 df7 df6 df5 df4 df3 df2 df1 df0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dreset dclk] sampler
.model sampler adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay={sample_delay} fall_delay={sample_delay}

* counters, clock gates and modulator in Icarus
* The first node of each vector is the most significant bit of din and dout.
alogic [ddith do1 do0 dfen df19 df18 df17 df16 df15 df14 df13 df12 df11 df10 df9 df8 df7 df6 df5 df4 df3 df2 df1 df0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dreset dclk] [dtcq dmcq] logic
.model logic d_cosim simulation="ivlng" delay={cosim_delay}
+ sim_args=["$ROOT/build/rtl/dobet_logic_cosim.vvp"]

* clock pin to output port, mid-swing to mid-swing, for each port
* mc_delay stands apart from tc_delay so that `make mc-window` can sweep it alone.
.param port_lag={sample_delay+cosim_delay+counter_ramp/2}
atcdelay dtcq dtc tcdelay
.model tcdelay d_buffer rise_delay={tc_delay-port_lag} fall_delay={tc_delay-port_lag}
amcdelay dmcq dmc mcdelay
.model mcdelay d_buffer rise_delay={mc_delay-port_lag} fall_delay={mc_delay-port_lag}

* counters' output pins, buf_2 edges at vddd
adrive [dtc dmc] [tc mc] driver
.model driver dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise={counter_ramp} t_fall={counter_ramp}

.save v(src) v(out) i(vdda)
* cap the step at 20 ps: 0.04/fin alone grows past the clock's edges at low frequency (80 ps at 500 MHz)
.tran {0.02/fin} {tstop} 0 {min(0.04/fin, 20e-12)}

.meas tran expect_cycles param='n_run'
.meas tran settle_s param='tsettle'
* what the fractional judge needs: the reset's release at mid-supply and the logic's ports
.meas tran release_s param='treset + 50p'
.meas tran n_port param='n'
.meas tran frac_en_port param='frac_en'
.meas tran frac_port param='frac'
.meas tran order_port param='order'
.meas tran dither_port param='dither_en'

.control
* n_asked is n in floating point (511 reads 511 + 6e-14): compare against a half step
if n_asked > 511.5
  echo "top bench: error: n = $&n_asked is outside the divider's range, 64 to 511"
  quit 1
end
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata wave.dat v(src) v(out) i(vdda)
* batch mode would run the deck's analysis again after this block; quit ends it here
quit
.endc
.end

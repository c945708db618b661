Prescaler bench: buffer and 8/9 core from a 50 ohm sine
.include ../spice/dobet_presc.spice
.include ../spice/dobet_core.spice
.include ../spice/dobet_retime.spice

.param fin=2.5e9 mc=0 vin_pp=0.4
.param tsettle={max(20n, 40/fin)}
.param tstop={tsettle + 11*9/fin}

vdd vdd 0 {vdd}

* VCO through its 50 ohm source impedance
vsrc src 0 sin(0 {vin_pp/2} {fin})
rsrc src in 50

* modulus control from a kit buffer
vmc mcl 0 {mc*vdd}
xbufmc mcl 0 0 vdd vdd mcb sky130_fd_sc_hd__buf_2
cw_mcb mcb 0 5f

xdut in mcb fp vdd 0 dobet_core

* fp load: retiming flip-flop and the counters' clock buffer
xretime mcb fp rq vdd 0 dobet_retime
xclk fp 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
cw_clk clk 0 20f
cw_rq rq 0 2f

.save v(src) v(fp) v(xdut.xbuf.gn) v(xdut.ck)
* cap the step at 20 ps: 0.04/fin alone grows past the clock's edges at low frequency (80 ps at 500 MHz)
.tran {0.02/fin} {tstop} 0 {min(0.04/fin, 20e-12)}

.meas tran expect_cycles param='8+mc'
.meas tran settle_s param='tsettle'
* analog state beside the count: the buffer's self-bias and the clock's mean, which mismatch moves
.meas tran bias_v avg v(xdut.xbuf.gn) from={tsettle} to={tstop}
.meas tran ck_mean_v avg v(xdut.ck) from={tsettle} to={tstop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata wave.dat v(src) v(fp)
* batch mode would run the deck's analysis again after this block; quit ends it here
quit
.endc
.end

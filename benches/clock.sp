Clock bench: the buffer's clock at the 2/3 stage's input, from a 50 ohm sine
.include ../spice/dobet_presc.spice
.include ../spice/dobet_core.spice

.param fin=2.7e9 mc=0 vin_pp=0.3
* 40 periods settle the input high-pass: at 100 MHz (400 ns) the figures hold from 100 ns on
.param tsettle={max(20n, 40/fin)}
.param tstop={tsettle + 20/fin}

vdd vdd 0 {vdd}

* VCO through its 50 ohm source impedance
vsrc src 0 sin(0 {vin_pp/2} {fin})
rsrc src in 50

* modulus control from a kit buffer
vmc mcl 0 {mc*vdd}
xbufmc mcl 0 0 vdd vdd mcb sky130_fd_sc_hd__buf_2
cw_mcb mcb 0 5f

* the core: buffer and prescaler, so ck carries its real load
xdut in mcb fp vdd 0 dobet_core

* fp load: retiming flip-flop and the counters' clock buffer
xretime mcb fp rq vdd 0 dobet_retime
xclk fp 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
cw_clk clk 0 20f
cw_rq rq 0 2f

.save v(xdut.ck)
* 20 ps steps at most, as in the other transient benches. Against 5 ps steps (tt, ss_cold, ff_hot at
* 0.1, 0.3 and 2.7 GHz) the 20-80 % times read 0.2 to 4.4 ps long (up to 12 %, at 300 MHz), the
* levels within 5 mV and the high share within 0.1 %; 5 ps steps cost four times the CPU time
.tran {0.01/fin} {tstop} 0 {min(0.02/fin, 20e-12)}

.meas tran vdd_v param='vdd'
.meas tran settle_s param='tsettle'

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata wave.dat v(xdut.ck)
* batch mode would run the deck's analysis again after this block; quit ends it here
quit
.endc
.end

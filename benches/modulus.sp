Modulus bench: mode's timing in the 2/3 stage and FFm's setup, from a 50 ohm sine
.include ../spice/dobet_presc.spice
.include ../spice/dobet_core.spice
.include ../spice/dobet_retime.spice

.param fin=2.7e9 mc=1 vin_pp=0.4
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

* the 2/3 stage's clock, FFm's clock qk, its output mode and its input xm
.save v(xdut.ck) v(xdut.xpresc.xdiv23.qk) v(xdut.xpresc.xdiv23.mode) v(xdut.xpresc.xdiv23.xm)
* 5 ps steps: margins within a picosecond of 1 ps steps (20 ps steps: 1.5 ps)
.tran {0.02/fin} {tstop} 0 {min(0.02/fin, 5e-12)}

.meas tran vdd_v param='vdd'
.meas tran settle_s param='tsettle'

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata wave.dat v(xdut.ck) v(xdut.xpresc.xdiv23.qk) v(xdut.xpresc.xdiv23.mode) v(xdut.xpresc.xdiv23.xm)
* batch mode would run the deck's analysis again after this block; quit ends it here
quit
.endc
.end

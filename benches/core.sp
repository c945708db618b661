Core bench: 8/9 prescaler alone from a real-edged clock
.include ../spice/dobet_presc.spice
.include ../spice/dobet_div23.spice
.include ../spice/dobet_div2.spice

.param fin=4e9 mc=0
.param tsettle={max(10n, 40/fin)}
.param tstop={tsettle + 11*9/fin}

vdd vdd 0 {vdd}

* 50 ohm pulse with 25 ps edges, squared by kit inverters
vsrc src 0 pulse(0 {vdd} 0 25p 25p {0.5/fin-25p} {1/fin})
rsrc src pin 50
xinv1 pin 0 0 vdd vdd ckb sky130_fd_sc_hd__inv_4
xinv2 ckb 0 0 vdd vdd ck sky130_fd_sc_hd__inv_4
cw_ck ck 0 3f

vmc mcl 0 {mc*vdd}
xbufmc mcl 0 0 vdd vdd mcb sky130_fd_sc_hd__buf_2
cw_mcb mcb 0 5f

xdut ck mcb fp vdd 0 dobet_presc

xretime mcb fp rq vdd 0 dobet_retime
xclk fp 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
cw_clk clk 0 20f
cw_rq rq 0 2f

.save v(src) v(fp)
* cap the step at 20 ps: 0.04/fin alone grows past the clock's edges at low frequency (80 ps at 500 MHz)
.tran {0.02/fin} {tstop} 0 {min(0.04/fin, 20e-12)}

.meas tran expect_cycles param='8+mc'
.meas tran settle_s param='tsettle'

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

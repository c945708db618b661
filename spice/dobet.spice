* Dobet divider
.subckt dobet in mc tc clk out vdda vssa

* modulus control and terminal count from the counters
xbufmc mc vssa vssa vdda vdda mca sky130_fd_sc_hd__buf_2
xbuftc tc vssa vssa vdda vdda tca sky130_fd_sc_hd__buf_2

xcore in mca fp vdda vssa dobet_core

* counters' clock, as the root of their clock tree
xclk fp vssa vssa vdda vdda clk sky130_fd_sc_hd__clkbuf_4

xretime tca fp rq vdda vssa dobet_retime
xobuf rq out vdda vssa dobet_obuf

* wire, estimated
cw_mca mca vssa 5f
cw_tca tca vssa 3f
cw_fp fp vssa 3f
cw_rq rq vssa 1f
.ends dobet
